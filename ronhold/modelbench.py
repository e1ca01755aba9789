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

# The static curves are fitted a third beyond full scale, and the track response up to
# three times the tone, where its third harmonic lies.
STATIC_SPAN = 4 / 3
TRACK_FIT_HZ = 3 * TONE_HZ

CORE_SETTLE = 2
CORE_SAMPLES = 24
# The core block's held value is read in the middle of its hold phase.
CORE_READ_PS = 25.0
# windows of the long hold, placed as in holdft but one tone period long
FT_CODES = (0, 15)
FT_TRACK_GAP_PS = post.FT_TRACK_GAP_PS
FT_HOLD_GAP_PS = post.FT_HOLD_GAP_PS
FT_SPAN = 1 / TONE_HZ

STEP_S = 0.5e-12
NOISE_SEED = 1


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


def track_results(folder):
    """Static curves, track response, bias and noise of the whole chain in track."""
    static = read_plot(folder / "model_static.raw")
    pins = differential(static, "in")
    buffer = differential(static, "xdut.buf")
    base = differential(static, "xdut.qb")
    hold = differential(static, "xdut.hold")
    out = differential(static, "out")

    # each curve over its own input's span, from the pins' full scale through the chain
    def span(x):
        return STATIC_SPAN * abs(np.interp(FULL_SCALE_V, pins, x) - np.interp(-FULL_SCALE_V, pins, x)) / 2

    def centred(y, x):
        return y - y[np.argmin(np.abs(x))]

    inbuf = model.static_curve(pins, centred(buffer, pins), STATIC_SPAN * FULL_SCALE_V)
    efdiff = model.static_curve(buffer, centred(base, buffer), span(buffer))
    back = model.static_curve(hold, centred(out, hold), span(hold))

    ac = read_plot(folder / "model_ac.raw")
    if not ac.is_complex:
        raise BenchError("model_ac.raw is not an AC analysis")
    freq = np.real(ac["frequency"])
    pins_ac = differential(ac, "in")
    if np.any(pins_ac == 0):
        raise BenchError("model_ac.raw: no signal at the pins")
    to_base = differential(ac, "xdut.qb") / pins_ac
    to_out = differential(ac, "out") / pins_ac
    track = model.two_pole(freq, to_base, TRACK_FIT_HZ)

    op = read_plot(folder / "model_op.raw")
    buffer_cm = float((op["v(xdut.bufp)"][0] + op["v(xdut.bufn)"][0]) / 2)

    noise = read_plot(folder / "model_noise.raw", holding="onoise_spectrum")
    noise_freq = np.real(noise["frequency"])
    gain = np.interp(np.log(noise_freq), np.log(freq), np.abs(to_out))
    density = noise["onoise_spectrum"] / gain
    return {"inbuf": inbuf, "efdiff": efdiff, "back": back, "track": track, "buffer_cm_v": buffer_cm,
            "buffer_amplitude_v": float(np.interp(TONE_HZ, freq, np.abs(differential(ac, "xdut.buf") / pins_ac)))
            * FULL_SCALE_V,
            "base_amplitude_v": float(np.interp(TONE_HZ, freq, np.abs(to_base))) * FULL_SCALE_V,
            "gain_to_hold": float(np.interp(TONE_HZ, freq, np.abs(differential(ac, "xdut.hold") / pins_ac))),
            "bw_out_ghz": measure.bandwidth_ghz(freq, to_out),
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

    ratios, rates = long_holds(folder)
    return {"i_tail_a": model.tail_current(hold_current, track_current),
            "c_hold_f": capacitance,
            "ft_ratios": ratios,
            "first_edge_s": float(pin_edges[0]),
            "core_delay_s": float(np.mean(delays)),
            "held": held,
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


def run_model(folder, name, parameters, stimulus, mode="chain"):
    """One model run; returns the rows (index, read time, output, sampled, slope)."""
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
    if rows.shape != (samples, 5) or not np.array_equal(rows[:, 0], np.arange(samples)):
        raise BenchError(f"model run {name}: {out} holds {rows.shape[0]} rows, {samples} expected")
    return rows


def model_parameters(track, core, temp_c):
    parameters = {"f0_hz": track["track"]["f0_hz"], "q_factor": track["track"]["q_factor"],
                  "temp_c": temp_c, "c_hold_f": core["c_hold_f"], "i_tail_a": core["i_tail_a"],
                  "omega_fit": OMEGA, "trim_code": trim_code(),
                  "droop_rate": core["droop_rate"], "noise_v": 0.0, "seed": NOISE_SEED}
    for block in ("inbuf", "efdiff", "back"):
        parameters.update({f"{block}_c{order + 1}": value for order, value in enumerate(track[block])})
    parameters.update(model.feedthrough_line(FT_CODES, core["ft_ratios"]))
    parameters.update({"t2h_gain": 1.0, "t2h_slope": 0.0, "t2h_k2": 0.0, "t2h_k3": 0.0, "t2h_ks": 0.0})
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


def record_sfdr(rows, cycles=post.SFDR_CYCLES):
    return measure.coherent_sfdr_db(rows[:, 2], cycles)


def fit(folder, track, core, temp_c):
    """Every model parameter, the track-to-hold term last, from the core-mode run."""
    parameters = model_parameters(track, core, temp_c)
    compile_model(folder)
    core_run = run_model(folder, "model_core_fit", parameters,
                         stimulus(track["buffer_amplitude_v"], core["first_edge_s"], core["core_delay_s"],
                                  core["core_delay_s"] + CORE_READ_PS * PS, CORE_SETTLE, CORE_SAMPLES),
                         mode="core")
    parameters.update({key: value for key, value in
                       model.track_to_hold(core_run[:, 3], core_run[:, 4], core["held"], OMEGA).items()
                       if key != "t2h_residual_v"})
    return parameters


def figures(folder, track, core, parameters, temp_c):
    """The model's records and the figures that the bench prints, less the transistor SFDR."""
    chain = stimulus(FULL_SCALE_V, core["first_edge_s"], core["core_delay_s"], READ_DELAY_PS * PS,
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

    return [("model_sfdr_db", record_sfdr(quiet)),
            ("model_sfdr_noise_db", record_sfdr(noisy)),
            ("track_f0_ghz", parameters["f0_hz"] / 1e9),
            ("track_q", parameters["q_factor"]),
            ("track_bw_ghz", model.bandwidth_hz(parameters["f0_hz"], parameters["q_factor"]) / 1e9),
            ("track_bw_out_ghz", track["bw_out_ghz"]),
            ("inbuf_hd3_db", model.curve_hd3_db(track["inbuf"], FULL_SCALE_V)),
            ("efdiff_hd3_db", model.curve_hd3_db(track["efdiff"], track["buffer_amplitude_v"])),
            ("outbuf_hd3_db", model.curve_hd3_db(track["back"], track["base_amplitude_v"])),
            ("i_tail_ma", parameters["i_tail_a"] * 1e3),
            ("c_hold_ff", parameters["c_hold_f"] * 1e15),
            ("equation4_hd3_db", 20 * math.log10(model.equation4_hd3(
                TONE_HZ, track["base_amplitude_v"] / 2, parameters["c_hold_f"], parameters["i_tail_a"], temp_c))),
            ("followers_hd3_db", 20 * math.log10(spectrum[third] / spectrum[post.SFDR_CYCLES])),
            ("t2h_hd3_db", model.track_to_hold_hd3_db(parameters, track["base_amplitude_v"])),
            ("ft_code0_db", model.feedthrough_db(parameters, 0)),
            ("ft_trimmed_db", model.feedthrough_db(parameters, parameters["trim_code"])),
            ("ft_code15_db", model.feedthrough_db(parameters, 15)),
            ("droop_model_mv", core["droop_rate"] * track["base_amplitude_v"] * PERIOD / 2 * 1e3),
            ("vn_model_uvrms", track["vn_uvrms"]),
            ("noise_hold_uv", noise_v * 1e6)]


def transistor_sfdr(folder):
    found = dict(item for item in post.bench_sfdr(folder) if not isinstance(item, str))
    return found["sfdr_db"]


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
        parameters = fit(folder, track, core, temp_c)
        results = figures(folder, track, core, parameters, temp_c)
        if not arguments.fit_only:
            ngspice(folder, "run.sp", deck("sfdr.sp", header, netlist, cells))
        sfdr = transistor_sfdr(folder)
        model_sfdr = results[0][1]
        results = [("sfdr_error_db", abs(model_sfdr - sfdr)), results[0], ("sfdr_db", sfdr)] + results[1:]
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
              "feedthrough": {"codes": list(FT_CODES),
                              "ratios": [[ratio.real, ratio.imag] for ratio in core["ft_ratios"]]},
              "figures": {name: value for name, value in results if not isinstance(value, str)}}
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
