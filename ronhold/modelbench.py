"""The model bench: block runs at one corner, the model's fit, the model in Icarus, and the
transistor-level SFDR record for the comparison.

Run by signoff as a command bench (python3 -m ronhold.modelbench), or on a finished run folder
with --fit-only to redo the fit and the model without ngspice.
"""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model, post
from .raw import read_plot, read_raw
from .read_delay import READ_DELAY_PS

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"

PS = 1e-12
PERIOD = post.PERIOD
TONE_HZ = post.SFDR_TONE_HZ
OMEGA = 2 * math.pi * TONE_HZ
FULL_SCALE_V = post.FULL_SCALE_MVPP / 2e3     # amplitude at the pins, differential

# The static curves are fitted a third beyond full scale, and the track response over the
# flat band up to three times the tone, where its third harmonic lies. Below the flat band
# the chain's gain sags with self-heating, which no two-pole fit can follow.
STATIC_SPAN = 4 / 3
TRACK_FIT_HZ = (0.3e9, 3 * TONE_HZ)

CORE_SETTLE = 2
CORE_SAMPLES = 24
# outbuf's cascode base (1.5 k on 600 fF) and collector drops are still settling through the
# first hold phases of the core run, which leaves 50 to 60 uV in its fit's residual at tt, so
# its fit skips these first reads
OUTBUF_SKIP = 4
# The core block's held value is read in the middle of its hold phase.
CORE_READ_PS = 25.0
# windows of the long hold, placed as in holdft but one tone period long
FT_CODES = (0, 15)
FT_TRACK_GAP_PS = post.FT_TRACK_GAP_PS
FT_HOLD_GAP_PS = post.FT_HOLD_GAP_PS
FT_SPAN = 1 / TONE_HZ

STEP_S = 0.5e-12
NOISE_SEED = 1


# HD3 read at the inbuf output, the Q1 bases, the hold nodes and the outputs: the name in the
# figures, the model's column and the record's node pair
NODES = (("bufs", "buffer"), ("qbs", "base"), ("holds", "hold"), ("outs", "out"))
RECORD_NODES = {"bufs": "xdut.buf", "qbs": "xdut.qb", "holds": "xdut.hold", "outs": "out"}


class BenchError(RuntimeError):
    pass


# decks

def subcircuits(path):
    text = Path(path).read_text()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def inline(path, cells):
    """The deck's text with its includes in place, less the files whose cells signoff supplies."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if not found:
            lines.append(line)
            continue
        target = (path.parent / found.group(1)).resolve()
        defined = subcircuits(target) if target.is_file() else set()
        if defined and defined <= cells:
            lines.append(f"* {line.strip()} comes from the sign-off netlist")
        else:
            lines.extend(inline(target, cells))
    return lines


def deck(name, header, netlist, cells, parameters=None):
    """A self-contained deck: the bench's title, signoff's header and cells, then the bench."""
    lines = inline(BENCHES / name, cells)
    body = lines[1:]
    for key, value in (parameters or {}).items():
        pattern = re.compile(rf"^\.param\s+{key}\s*=", re.I)
        hits = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise BenchError(f"{name}: .param {key} appears {len(hits)} times, once expected")
        body[hits[0]] = f".param {key}={value:.9g}"
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def spiceinit(folder):
    """The kit's OSDI models, which signoff's decks load through its own init file."""
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError("no OSDI models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, name, text):
    """One ngspice run in the run folder; any error in its log voids the bench."""
    (folder / name).write_text(text)
    log = folder / (Path(name).stem + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    errors = [line for line in output.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if done.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit code {done.returncode}"
        raise BenchError(f"ngspice {name}: {shown} (see {log})")
    if "Transient op" in output:
        raise BenchError(f"ngspice {name}: the operating point failed (see {log})")
    return output


# block results

def differential(plot, node):
    return plot[f"v({node}p)"] - plot[f"v({node}n)"]


def at_tone(freq, response):
    """A complex AC response at the tone, interpolated in magnitude and phase."""
    magnitude = np.interp(TONE_HZ, freq, np.abs(response))
    phase = np.interp(TONE_HZ, freq, np.unwrap(np.angle(response)))
    return complex(magnitude * np.exp(1j * phase))


def track_results(folder):
    """Static curves, track response, bias and noise of the whole chain in track.

    inbuf is referred to the source EMF, because the pins carry distortion of their own that the
    EMF does not. inbuf and efdiff are each scaled to their AC gain at the tone, and efdiff's
    scale also takes out the two-pole response's magnitude at the tone, so the model's chain
    has the AC run's gain at the tone.
    """
    static = read_plot(folder / "model_static.raw")
    emf = static["v(sp)"] - static["v(sn)"]
    buffer = differential(static, "xdut.buf")
    base = differential(static, "xdut.qb")

    ac = read_plot(folder / "model_ac.raw")
    if not ac.is_complex:
        raise BenchError("model_ac.raw is not an AC analysis")
    freq = np.real(ac["frequency"])
    emf_ac = ac["v(sp)"] - ac["v(sn)"]
    if np.any(emf_ac == 0):
        raise BenchError("model_ac.raw: no source EMF")
    pins_ac = differential(ac, "in") / emf_ac
    to_buffer = differential(ac, "xdut.buf") / emf_ac
    to_base = differential(ac, "xdut.qb") / emf_ac
    to_hold = differential(ac, "xdut.hold") / emf_ac
    to_out = differential(ac, "out") / emf_ac
    keep = freq >= TRACK_FIT_HZ[0]
    track = model.two_pole(freq[keep], to_base[keep], TRACK_FIT_HZ[1])
    emf_amplitude = model.emf_amplitude(FULL_SCALE_V, at_tone(freq, pins_ac))
    band = freq <= post.CLOCK_HZ

    # each curve over its own input's span at full scale
    def span(x):
        return STATIC_SPAN * abs(np.interp(emf_amplitude, emf, x) - np.interp(-emf_amplitude, emf, x)) / 2

    def centred(y, x):
        return y - y[np.argmin(np.abs(x))]

    buffer_gain = abs(at_tone(freq, to_buffer))
    base_gain = abs(at_tone(freq, to_base))
    shape = model.two_pole_magnitude(TONE_HZ, 1.0, track["f0_hz"], track["q_factor"])
    inbuf_dc = model.static_curve(emf, centred(buffer, emf), STATIC_SPAN * emf_amplitude)
    efdiff_dc = model.static_curve(buffer, centred(base, buffer), span(buffer))
    inbuf = model.scaled_curve(inbuf_dc, buffer_gain)
    efdiff = model.scaled_curve(efdiff_dc, base_gain / buffer_gain / shape)

    op = read_plot(folder / "model_op.raw")
    buffer_cm = float((op["v(xdut.bufp)"][0] + op["v(xdut.bufn)"][0]) / 2)

    noise = read_plot(folder / "model_noise.raw", holding="onoise_spectrum")
    noise_freq = np.real(noise["frequency"])
    gain = np.interp(np.log(noise_freq), np.log(freq), np.abs(to_out / pins_ac))
    density = noise["onoise_spectrum"] / gain
    return {"inbuf": inbuf, "efdiff": efdiff, "track": track, "buffer_cm_v": buffer_cm,
            "emf_amplitude_v": emf_amplitude,
            "pins_over_emf": {"freq_hz": freq[band].tolist(), "magnitude": np.abs(pins_ac[band]).tolist()},
            "inbuf_dc_excess_pct": (inbuf_dc[0] / inbuf[0] - 1) * 100,
            "efdiff_dc_excess_pct": (efdiff_dc[0] / efdiff[0] - 1) * 100,
            "buffer_amplitude_v": buffer_gain * emf_amplitude,
            "base_amplitude_v": base_gain * emf_amplitude,
            "hold_amplitude_v": abs(at_tone(freq, to_hold)) * emf_amplitude,
            "gain_to_hold": abs(at_tone(freq, to_hold / pins_ac)),
            "bw_out_ghz": measure.bandwidth_ghz(freq, to_out / pins_ac),
            "vn_uvrms": measure.integrated_noise_uvrms(noise_freq, density, *post.NOISE_BAND_HZ)}


def currents(log):
    found = re.findall(r"^model_core_currents\s+(\S+)\s+(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"the core run printed {len(found)} model_core_currents lines, one expected")
    try:
        return float(found[0][0]), float(found[0][1])
    except ValueError:
        raise BenchError(f"model_core_currents: {found[0]} are not numbers") from None


def long_holds(folder):
    """Feedthrough (hold over track, complex) and droop rate from one long hold at each of FT_CODES."""
    plots = read_raw(folder / "model_hold.raw")
    if len(plots) != len(FT_CODES):
        raise BenchError(f"model_hold.raw holds {len(plots)} runs, {len(FT_CODES)} expected")
    ratios, rates = [], []
    for code, plot in zip(FT_CODES, plots):
        t = plot["time"]
        edges = clock_edges(plot)
        if len(edges) != 1:
            raise BenchError(f"model_hold.raw, code {code}: {len(edges)} core crossings, one expected")
        hold = differential(plot, "hold")
        track_stop = edges[0] - FT_TRACK_GAP_PS * PS
        hold_start = edges[0] + FT_HOLD_GAP_PS * PS
        track, _, _ = model.hold_window_fit(t, hold, TONE_HZ, track_stop - FT_SPAN, track_stop)
        held, level, slope = model.hold_window_fit(t, hold, TONE_HZ, hold_start, hold_start + FT_SPAN)
        if track == 0:
            raise BenchError(f"model_hold.raw, code {code}: no tone in track")
        ratios.append(held / track)
        rates.append(model.droop_rate(slope, level))
    return ratios, rates


def clock_edges(plot, pins=False):
    clock = plot["v(ckinp)"] - plot["v(ckinn)"] if pins else plot["v(ckp)"] - plot["v(ckn)"]
    return measure.crossings(plot["time"], clock, falling=True)


def core_results(folder, log):
    hold_current, track_current = currents(log)
    z = read_plot(folder / "model_hold_z.raw")
    capacitance = model.hold_capacitance(np.real(z["frequency"]), differential(z, "hold"))

    plot = read_plot(folder / "model_core.raw")
    t = plot["time"]
    pin_edges = clock_edges(plot, pins=True)
    needed = CORE_SETTLE + CORE_SAMPLES
    if len(pin_edges) < needed:
        raise BenchError(f"model_core.raw: {len(pin_edges)} crossings at the pins, {needed} needed")
    pin_edges = pin_edges[:needed]

    # each core crossing within half a period after its pins' crossing; the core clock starts
    # at its own crossing level, where a first crossing can be a wobble at zero
    crossings = clock_edges(plot)
    core = []
    for edge in pin_edges:
        after = crossings[(crossings > edge) & (crossings < edge + PERIOD / 2)]
        if len(after) != 1:
            raise BenchError(f"model_core.raw: {len(after)} core crossings after the pins' at {edge:.6g} s")
        core.append(after[0])
    core = np.array(core)
    delays = core - pin_edges
    if np.ptp(delays) > 1 * PS:
        raise BenchError("model_core.raw: the core's crossings do not follow the pins' at one delay")
    core = core[CORE_SETTLE:needed]
    held = measure.read_at(t, differential(plot, "hold"), core + CORE_READ_PS * PS)

    # outbuf in and out at the read delay after the pins' crossing, as in the sfdr record
    reads = pin_edges[CORE_SETTLE:needed] + READ_DELAY_PS * PS
    held_at_read = measure.read_at(t, differential(plot, "hold"), reads)
    out_at_read = measure.read_at(t, differential(plot, "out"), reads)

    ratios, rates = long_holds(folder)
    return {"i_tail_a": model.tail_current(hold_current, track_current),
            "c_hold_f": capacitance,
            "ft_ratios": ratios,
            "first_edge_s": float(pin_edges[0]),
            "core_delay_s": float(np.mean(delays)),
            "held": held,
            "held_at_read": held_at_read,
            "out_at_read": out_at_read,
            "droop_rate": float(np.mean(rates))}


# the model in Icarus

def compile_model(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on PATH")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"),
                           str(MODEL / "ronhold.sv"), str(MODEL / "ronhold_tb.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog: {done.stdout}{done.stderr}")


# columns of a model run's rows
COLUMNS = ("index", "read_time", "out", "sampled", "sampled_dot", "buffer", "base", "hold")


def run_model(folder, name, parameters, stimulus, mode="chain"):
    """One model run; returns its rows, one a read, in COLUMNS."""
    out = folder / f"{name}.txt"
    arguments = [f"+{key}={value:.12g}" for key, value in {**parameters, **stimulus}.items()]
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+mode={mode}", f"+out={out}"]
                          + arguments,
                          cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "fatal" in (done.stdout + done.stderr).lower():
        raise BenchError(f"model run {name}: {done.stdout}{done.stderr}")
    try:
        rows = np.loadtxt(out, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"model run {name}: {out} is unreadable ({error})") from None
    samples = int(stimulus["samples"])
    if rows.shape != (samples, len(COLUMNS)) or not np.array_equal(rows[:, 0], np.arange(samples)):
        raise BenchError(f"model run {name}: {out} holds {rows.shape[0]} rows of {rows.shape[1]}, "
                         f"{samples} of {len(COLUMNS)} expected")
    return rows


def model_parameters(track, core, temp_c):
    parameters = {"f0_hz": track["track"]["f0_hz"], "q_factor": track["track"]["q_factor"],
                  "temp_c": temp_c, "c_hold_f": core["c_hold_f"], "i_tail_a": core["i_tail_a"],
                  "omega_fit": OMEGA, "trim_code": trim_code(),
                  "droop_rate": core["droop_rate"], "noise_v": 0.0, "seed": NOISE_SEED}
    for block in ("inbuf", "efdiff"):
        parameters.update({f"{block}_c{order + 1}": value for order, value in enumerate(track[block])})
    parameters.update(model.feedthrough_line(FT_CODES, core["ft_ratios"]))
    parameters.update({"t2h_gain": 1.0, "t2h_slope": 0.0, "t2h_k2": 0.0, "t2h_k3": 0.0, "t2h_ks": 0.0})
    parameters.update({"out_gain": 1.0, "out_slope": 0.0, "out_k2": 0.0, "out_k3": 0.0, "out_ks": 0.0})
    return parameters


def trim_code():
    text = (BENCHES / "trim_code.inc").read_text()
    found = re.findall(r"^\.param\s+trim_code\s*=\s*(\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError("benches/trim_code.inc does not set trim_code once")
    return int(found[0])


def stimulus(amplitude, first_edge, core_delay, read_delay, settle, samples, tone=TONE_HZ):
    return {"step_s": STEP_S, "tone_hz": tone, "amplitude_v": amplitude, "period_s": PERIOD,
            "first_edge_s": first_edge, "core_delay_s": core_delay, "read_delay_s": read_delay,
            "settle": settle, "samples": samples}


def full_scale_emf(record, tone_hz):
    """The source EMF that gives full scale at the pins at this tone, from a model run's record."""
    table = record["pins_over_emf"]
    freq = np.asarray(table["freq_hz"], dtype=float)
    if not freq[0] <= tone_hz <= freq[-1]:
        raise BenchError(f"{tone_hz:.6g} Hz lies outside the pins' recorded response")
    return model.emf_amplitude(FULL_SCALE_V, float(np.interp(tone_hz, freq, table["magnitude"])))


def record_sfdr(rows, cycles=post.SFDR_CYCLES):
    return measure.coherent_sfdr_db(rows[:, 2], cycles)


def fit(folder, track, core, temp_c):
    """Every model parameter, the track-to-hold and outbuf terms last, from the core-mode run."""
    parameters = model_parameters(track, core, temp_c)
    compile_model(folder)
    core_run = run_model(folder, "model_core_fit", parameters,
                         stimulus(track["buffer_amplitude_v"], core["first_edge_s"], core["core_delay_s"],
                                  core["core_delay_s"] + CORE_READ_PS * PS, CORE_SETTLE, CORE_SAMPLES),
                         mode="core")
    sampled, slope = core_run[:, COLUMNS.index("sampled")], core_run[:, COLUMNS.index("sampled_dot")]
    residuals = {}
    for name, found in (("t2h", model.track_to_hold(sampled, slope, core["held"], OMEGA)),
                        ("out", model.output_stage(core["held_at_read"][OUTBUF_SKIP:], slope[OUTBUF_SKIP:],
                                                   core["out_at_read"][OUTBUF_SKIP:], OMEGA))):
        residuals[name] = found.pop(f"{name}_residual_v")
        parameters.update(found)
    return parameters, residuals


def figures(folder, track, core, parameters, residuals, temp_c):
    """The model's records and the figures that the bench prints, less the transistor's."""
    chain = stimulus(track["emf_amplitude_v"], core["first_edge_s"], core["core_delay_s"], READ_DELAY_PS * PS,
                     post.SETTLE_CYCLES, post.RECORD)
    quiet = run_model(folder, "model_sfdr", parameters, chain)
    noise_v = model.noise_at_hold(track["vn_uvrms"], track["gain_to_hold"])
    noisy = run_model(folder, "model_sfdr_noise", {**parameters, "noise_v": noise_v}, chain)

    # the followers alone, equation (2), on a coherent record with efdiff made linear
    identity = {**parameters, "t2h_gain": 1.0, "t2h_slope": 0.0, "t2h_k2": 0.0, "t2h_k3": 0.0, "t2h_ks": 0.0,
                "efdiff_c1": 1.0, "efdiff_c2": 0.0, "efdiff_c3": 0.0, "efdiff_c4": 0.0, "efdiff_c5": 0.0}
    followers = run_model(folder, "model_followers", identity,
                          stimulus(track["base_amplitude_v"], core["first_edge_s"], core["core_delay_s"],
                                   core["core_delay_s"] + CORE_READ_PS * PS, post.SETTLE_CYCLES, post.RECORD),
                          mode="core")
    spectrum = np.abs(np.fft.rfft(followers[:, 3]))
    third = (3 * post.SFDR_CYCLES) % post.RECORD
    third = min(third, post.RECORD - third)

    outbuf_hd3 = model.term_hd3(parameters["out_gain"], parameters["out_slope"], parameters["out_k3"],
                                parameters["out_ks"], track["hold_amplitude_v"])
    nodes = []
    for node, column in NODES:
        dbc, degrees = model.node_hd3(quiet[:, COLUMNS.index(column)], post.SFDR_CYCLES)
        nodes += [(f"hd3_model_{node}_dbc", dbc), (f"hd3_model_{node}_deg", degrees)]

    return [("model_sfdr_db", record_sfdr(quiet)),
            ("model_sfdr_noise_db", record_sfdr(noisy)),
            ("track_f0_ghz", parameters["f0_hz"] / 1e9),
            ("track_q", parameters["q_factor"]),
            ("track_bw_ghz", model.bandwidth_hz(parameters["f0_hz"], parameters["q_factor"]) / 1e9),
            ("track_bw_out_ghz", track["bw_out_ghz"]),
            ("emf_amplitude_mv", track["emf_amplitude_v"] * 1e3),
            ("inbuf_dc_excess_pct", track["inbuf_dc_excess_pct"]),
            ("efdiff_dc_excess_pct", track["efdiff_dc_excess_pct"]),
            ("inbuf_hd3_db", model.curve_hd3_db(track["inbuf"], track["emf_amplitude_v"])),
            ("efdiff_hd3_db", model.curve_hd3_db(track["efdiff"], track["buffer_amplitude_v"])),
            ("outbuf_hd3_db", outbuf_hd3[0]),
            ("outbuf_hd3_deg", outbuf_hd3[1]),
            ("outbuf_residual_uv", residuals["out"] * 1e6),
            ("i_tail_ma", parameters["i_tail_a"] * 1e3),
            ("c_hold_ff", parameters["c_hold_f"] * 1e15),
            ("equation4_hd3_db", 20 * math.log10(model.equation4_hd3(
                TONE_HZ, track["base_amplitude_v"] / 2, parameters["c_hold_f"], parameters["i_tail_a"], temp_c))),
            ("followers_hd3_db", 20 * math.log10(spectrum[third] / spectrum[post.SFDR_CYCLES])),
            ("t2h_hd3_db", model.track_to_hold_hd3_db(parameters, track["base_amplitude_v"])),
            ("t2h_residual_uv", residuals["t2h"] * 1e6),
            ("ft_code0_db", model.feedthrough_db(parameters, 0)),
            ("ft_trimmed_db", model.feedthrough_db(parameters, parameters["trim_code"])),
            ("ft_code15_db", model.feedthrough_db(parameters, 15)),
            ("droop_model_mv", core["droop_rate"] * track["base_amplitude_v"] * PERIOD / 2 * 1e3),
            ("vn_model_uvrms", track["vn_uvrms"]),
            ("noise_hold_uv", noise_v * 1e6)] + nodes


def transistor_sfdr(folder):
    found = dict(item for item in post.bench_sfdr(folder) if not isinstance(item, str))
    return found["sfdr_db"]


def record_hd3(folder):
    """HD3 of the transistor record at each of NODES, read at the record's own instants."""
    plot = read_plot(folder / "sfdr.raw")
    t = plot["time"]
    edges = post.record_edges(t, post.pin_clock(plot), "sfdr", post.settle_cycles())
    found = []
    for node, _ in NODES:
        samples = measure.read_at(t, differential(plot, RECORD_NODES[node]), edges + READ_DELAY_PS * PS)
        dbc, degrees = model.node_hd3(samples, post.SFDR_CYCLES)
        found += [(f"hd3_record_{node}_dbc", dbc), (f"hd3_record_{node}_deg", degrees)]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ronhold.modelbench")
    parser.add_argument("--fit-only", action="store_true",
                        help="refit and rerun the model on a finished run folder, without ngspice")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        print(f"ronhold.modelbench: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 1
    except ValueError:
        print("ronhold.modelbench: SIGNOFF_TEMP is not a number", file=sys.stderr)
        return 1

    try:
        cells = subcircuits(netlist)
        if not arguments.fit_only:
            spiceinit(folder)
            ngspice(folder, "model_track.sp", deck("model_track.sp", header, netlist, cells))
        track = track_results(folder)
        if not arguments.fit_only:
            ngspice(folder, "model_core.sp",
                    deck("model_core.sp", header, netlist, cells,
                         {"buf_cm": track["buffer_cm_v"], "buf_amp": track["buffer_amplitude_v"]}))
        core = core_results(folder, (folder / "model_core.log").read_text())
        parameters, residuals = fit(folder, track, core, temp_c)
        results = figures(folder, track, core, parameters, residuals, temp_c)
        if not arguments.fit_only:
            ngspice(folder, "run.sp", deck("sfdr.sp", header, netlist, cells))
        sfdr = transistor_sfdr(folder)
        model_sfdr = results[0][1]
        results = [("sfdr_error_db", abs(model_sfdr - sfdr)), results[0], ("sfdr_db", sfdr)] + results[1:] \
            + record_hd3(folder)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        lines = post.format_lines(results + [
            "model_sfdr_db has the noise term off, as the transistor record has no device noise; "
            "model_sfdr_noise_db has it on",
            f"ngspice and Icarus used {(children.ru_utime + children.ru_stime) / 60:.2f} CPU-minutes"])
    except (BenchError, ValueError, OSError) as error:
        print(f"ronhold.modelbench: {error}", file=sys.stderr)
        return 1

    # for make spectra and the datasheet's plots
    record = {"parameters": parameters,
              "clock": {"first_edge_s": core["first_edge_s"], "core_delay_s": core["core_delay_s"],
                        "read_delay_s": READ_DELAY_PS * PS},
              "noise_v": model.noise_at_hold(track["vn_uvrms"], track["gain_to_hold"]),
              "pins_over_emf": track["pins_over_emf"],
              "feedthrough": {"codes": list(FT_CODES),
                              "ratios": [[ratio.real, ratio.imag] for ratio in core["ft_ratios"]]},
              "figures": {name: value for name, value in results if not isinstance(value, str)}}
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
