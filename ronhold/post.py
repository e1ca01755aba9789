"""Figures of one testbench run: python3 -m ronhold.post BENCH [--dir DIR]."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .netlist import find_hbts
from .raw import canonical_name, read_plot

CLOCK_HZ = 10e9
READ_DELAY_PS = 30.0
SECOND_READ_PS = 20.0
SETTLE_CYCLES = 16
RECORD = 64

FUNCTION_TONE_HZ = 1.40625e9
SFDR_TONE_HZ = 4.84375e9
SFDR_CYCLES = 31
FULL_SCALE_MVPP = 300.0
FULL_SCALE_FLOOR_MVPP = 297.0

# Q1 is judged from 15 ps into hold, once the base's 0.56 V step has passed; before that its
# emitter current is the step's displacement current through C_BE, not conduction.
HOLD_PHASE_PS = (15.0, 45.0)
DROOP_CROSSINGS = 8
DROOP_WINDOW_PS = (15.0, 40.0)
FT_TRACK_GAP_PS = 20.0
FT_HOLD_GAP_PS = 100.0
FT_PERIODS = 2
NOISE_BAND_HZ = (10e6, 10e9)
TRIM_ENDS = (0, 15)

Q1_VECTORS = ("xq1p.qnpn13g2[ie]", "xq1n.qnpn13g2[ie]")
TRACK_HBT_VECTORS = ("xq3p.qnpn13g2[ic]", "xq3n.qnpn13g2[ic]")

PS = 1e-12
PERIOD = 1 / CLOCK_HZ


class BenchError(ValueError):
    pass


# clock edges

def pin_clock(plot):
    return plot["v(ckinp)"] - plot["v(ckinn)"]


def core_clock(plot):
    return plot["v(xdut.ckp)"] - plot["v(xdut.ckn)"]


def settle_cycles():
    """The deck's settle_cycles, which sign-off passes on when a run sets it (--at settle_cycles=150)."""
    text = os.environ.get("SIGNOFF_SETTLE_CYCLES")
    if text is None:
        return SETTLE_CYCLES
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_SETTLE_CYCLES={text!r} is not a number") from None
    if value != int(value) or value < 0:
        raise BenchError(f"SIGNOFF_SETTLE_CYCLES={text!r} is not a whole number of cycles")
    return int(value)


def record_edges(t, clock, what, settle=SETTLE_CYCLES):
    """The RECORD track-to-hold crossings after the settling ones, checked against CLOCK_HZ."""
    edges = measure.crossings(t, clock, falling=True)
    needed = settle + RECORD
    if len(edges) < needed:
        raise BenchError(f"{what}: {len(edges)} track-to-hold crossings, {needed} needed")
    edges = edges[settle:needed]

    # A wrong clock vector or a glitching clock must not pass as coherent sampling.
    spacing = np.diff(edges)
    if np.max(np.abs(spacing - PERIOD)) > 0.02 * PERIOD:
        raise BenchError(f"{what}: crossings are not spaced at the {CLOCK_HZ:.6g} Hz clock")
    return edges


def hold_phases(t, plot, start, stop, what):
    """Core hold phases of the samples taken in [start, stop)."""
    edges = measure.crossings(t, core_clock(plot), falling=True)
    edges = edges[(edges >= start - PERIOD / 2) & (edges < stop - PERIOD / 2)]
    if len(edges) != RECORD:
        raise BenchError(f"{what}: {len(edges)} core hold phases in the record, {RECORD} expected")
    return [(edge + HOLD_PHASE_PS[0] * PS, edge + HOLD_PHASE_PS[1] * PS) for edge in edges]


def q1_currents(plot):
    return [plot[plot.find(vector)] for vector in Q1_VECTORS]


# benches

def bench_function(folder):
    plot = read_plot(folder / "function.raw")
    t = plot["time"]
    edges = record_edges(t, pin_clock(plot), "function")
    reads = np.concatenate((edges + READ_DELAY_PS * PS,
                            edges + (READ_DELAY_PS + SECOND_READ_PS) * PS))
    values = measure.read_at(t, plot["v(outp)"] - plot["v(outn)"], reads)

    # Both reads of a hold phase are placed at its sampling instant, so a held
    # output fits one sine and an output that only tracks leaves the 20 ps of
    # movement between its reads in the residual (about 21 dB at this tone).
    instants = np.concatenate((edges, edges))
    return [("held_sndr_db", measure.held_sndr_db(instants, values, FUNCTION_TONE_HZ)),
            ("reads", len(values))]


def bench_sfdr(folder):
    plot = read_plot(folder / "sfdr.raw")
    t = plot["time"]
    edges = record_edges(t, pin_clock(plot), "sfdr", settle_cycles())
    samples = measure.read_at(t, plot["v(outp)"] - plot["v(outn)"], edges + READ_DELAY_PS * PS)
    start, stop = edges[0], edges[0] + RECORD * PERIOD

    pin_vpp = measure.tone_vpp_mv(t, plot["v(inp)"] - plot["v(inn)"], SFDR_TONE_HZ, start, stop)
    if pin_vpp < FULL_SCALE_FLOOR_MVPP:
        raise BenchError(f"the pins see {pin_vpp:.1f} mVpp, less than the full scale of "
                         f"{FULL_SCALE_MVPP:.0f} mVpp")

    # A subcircuit included from outside the run folder is not read, so the
    # deck's HBTs must at least hold the two Q1 devices that the run saved.
    hbts = find_hbts(folder / "run.sp")
    names = {hbt.name for hbt in hbts}
    for vector in Q1_VECTORS:
        device = canonical_name(plot.find(vector))[len("@q."):-len(".qnpn13g2[ie]")]
        if device not in names:
            raise BenchError(f"run.sp yields no HBT {device}, so vce_max_v would miss devices")
    vce, worst = measure.max_vce(plot.window(start, stop), hbts)

    phases = hold_phases(t, plot, start, stop, "sfdr")
    return [("sfdr_db", measure.coherent_sfdr_db(samples, SFDR_CYCLES)),
            ("power_mw", measure.mean_power_mw(t, plot["v(vcc)"], plot["i(vvcc)"], start, stop)),
            ("vce_max_v", vce),
            f"worst HBT: {worst}",
            ("pin_vpp_mv", pin_vpp),
            ("q1_hold_ua", measure.peak_current_ua(t, q1_currents(plot), phases))]


def _holdft_run(path):
    plot = read_plot(path)
    t = plot["time"]
    edges = measure.crossings(t, core_clock(plot), falling=True)
    if len(edges) != 1:
        raise BenchError(f"{path}: {len(edges)} track-to-hold crossings, exactly one expected")
    edge = edges[0]
    span = FT_PERIODS / SFDR_TONE_HZ
    track = (edge - FT_TRACK_GAP_PS * PS - span, edge - FT_TRACK_GAP_PS * PS)
    hold = (edge + FT_HOLD_GAP_PS * PS, edge + FT_HOLD_GAP_PS * PS + span)
    ft_db, phase = measure.feedthrough_db(t, plot["v(outp)"] - plot["v(outn)"], SFDR_TONE_HZ,
                                          track, hold)
    q1 = measure.peak_current_ua(t, q1_currents(plot),
                                 [(edge + HOLD_PHASE_PS[0] * PS, hold[1])])
    return ft_db, phase, q1


def bench_holdft(folder):
    ft_db, phase, q1 = _holdft_run(folder / "holdft.raw")
    untrimmed_db, _, _ = _holdft_run(folder / "holdft0.raw")
    return [("ft_db", ft_db),
            ("ft_phase_deg", phase),
            ("ft_untrimmed_db", untrimmed_db),
            ("q1_hold_ua", q1)]


def bench_droop(folder):
    plot = read_plot(folder / "droop.raw")
    t = plot["time"]
    edges = measure.crossings(t, core_clock(plot), falling=True)
    needed = SETTLE_CYCLES + DROOP_CROSSINGS
    if len(edges) < needed:
        raise BenchError(f"droop: {len(edges)} core track-to-hold crossings, {needed} needed")
    edges = edges[SETTLE_CYCLES:needed]

    nodes = [plot["v(xdut.holdp)"], plot["v(xdut.holdn)"]]
    start, stop = DROOP_WINDOW_PS[0] * PS, DROOP_WINDOW_PS[1] * PS
    droop = max(measure.droop_mv(t, node, edge, start, stop, PERIOD / 2)
                for edge in edges for node in nodes)
    track_hbts = [plot[plot.find(vector)] for vector in TRACK_HBT_VECTORS]
    offtrack = measure.peak_current_ua(t, track_hbts, [(edge + start, edge + stop)
                                                       for edge in edges])
    pin_diff = measure.mean_level_mv(t, plot["v(inp)"] - plot["v(inn)"], edges[0],
                                     edges[0] + DROOP_CROSSINGS * PERIOD)
    return [("droop_mv", droop), ("pin_diff_mv", pin_diff), ("offtrack_ua", offtrack)]


def _ac_plot(path):
    plot = read_plot(path)
    if not plot.is_complex:
        raise BenchError(f"{path}: plot '{plot.plotname}' is not an AC analysis")
    return plot


def bench_track(folder):
    plot = _ac_plot(folder / "track.raw")
    freq, gain = plot["frequency"], plot["v(outp)"] - plot["v(outn)"]
    figures = [("bw_ghz", measure.bandwidth_ghz(freq, gain)),
               ("peaking_db", measure.peaking_db(freq, gain)),
               ("gain_db", measure.gain_db(freq, gain))]

    # both ends of the trim array, to show that the code does not move the bandwidth
    for code in TRIM_ENDS:
        plot = _ac_plot(folder / f"track{code}.raw")
        figures.append((f"bw_code{code}_ghz", measure.bandwidth_ghz(plot["frequency"], plot["v(outp)"] - plot["v(outn)"])))
    return figures


def bench_sparam(folder):
    p_run = _ac_plot(folder / "sparam_p.raw")
    n_run = _ac_plot(folder / "sparam_n.raw")
    differential = _ac_plot(folder / "sparam_d.raw")
    s11 = max(measure.s11_db(p_run["v(inp)"], -p_run["i(vsp)"]),
              measure.s11_db(n_run["v(inn)"], -n_run["i(vsn)"]))
    sdd11 = measure.sdd11_db(differential["v(inp)"], differential["v(inn)"],
                             -differential["i(vsp)"], -differential["i(vsn)"])
    return [("s11_db", s11), ("sdd11_db", sdd11)]


def bench_noise(folder):
    path = folder / "noise.raw"
    spectrum = read_plot(path, holding="onoise_spectrum")
    response = read_plot(path, holding="v(outp)")
    freq = np.real(spectrum["frequency"])
    ac_freq = np.real(response["frequency"])

    # ngspice spaces .noise and .ac points a little differently, so the gain is
    # interpolated in log frequency onto the noise points.
    if ac_freq[0] > NOISE_BAND_HZ[0] * (1 + 1e-9) or ac_freq[-1] < NOISE_BAND_HZ[1] * (1 - 1e-9):
        raise BenchError(f"{path}: the AC sweep {ac_freq[0]:.4g} to {ac_freq[-1]:.4g} Hz does not cover "
                         f"the noise band {NOISE_BAND_HZ[0]:.4g} to {NOISE_BAND_HZ[1]:.4g} Hz")
    if np.any(np.diff(ac_freq) <= 0):
        raise BenchError(f"{path}: the AC frequencies do not rise")
    pins = response["v(inp)"] - response["v(inn)"]
    if np.any(pins == 0):
        raise BenchError(f"{path}: no differential signal at the pins")
    gain = np.abs((response["v(outp)"] - response["v(outn)"]) / pins)
    if np.any(gain == 0):
        raise BenchError(f"{path}: no gain from the pins to the output")
    gain = np.interp(np.log(freq), np.log(ac_freq), gain)
    density = spectrum["onoise_spectrum"] / gain
    return [("vn_uvrms", measure.integrated_noise_uvrms(freq, density, *NOISE_BAND_HZ)),
            "vn_uvrms is an estimate from .noise in track mode, referred to the pins"]


def bench_step(folder):
    plot = read_plot(folder / "step.raw")
    t = plot["time"]
    t_step = measure.step_time(t, plot["v(inp)"] - plot["v(inn)"])
    return [("overshoot_pct", measure.overshoot_pct(t, plot["v(bufp)"] - plot["v(bufn)"], t_step))]


BENCHES = {
    "function": bench_function,
    "sfdr": bench_sfdr,
    "holdft": bench_holdft,
    "droop": bench_droop,
    "track": bench_track,
    "sparam": bench_sparam,
    "noise": bench_noise,
    "step": bench_step,
}


# output

def format_lines(results):
    lines = []
    for item in results:
        if isinstance(item, str):
            if "=" in item:
                raise BenchError(f"text line '{item}' contains '='")
            lines.append(item)
            continue
        name, value = item
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        elif math.isfinite(value):
            lines.append(f"{name} = {float(value):.6g}")
        else:
            raise BenchError(f"{name} is not a finite number")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ronhold.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else the current one)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.dir or os.environ.get("SIGNOFF_DIR") or ".")

    # Figures are printed only once every figure of the bench has been measured.
    try:
        lines = format_lines(BENCHES[arguments.bench](folder))
    except ValueError as error:
        print(f"ronhold.post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
