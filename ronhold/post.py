"""Figures of one testbench run: python3 -m ronhold.post BENCH [--dir DIR]."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .netlist import find_hbts
from .read_delay import READ_DELAY_PS
from .raw import read_plot

CLOCK_HZ = 10e9
FIRST_READ_PS = 20.0
READ_SPREAD_PS = 10.0
SETTLE_CYCLES = 16
RECORD = 64

FUNCTION_TONE_HZ = 1.40625e9
SFDR_TONE_HZ = 4.84375e9
SFDR_CYCLES = 31
FULL_SCALE_MVPP = 300.0
FULL_SCALE_FLOOR_MVPP = 297.0

# Q1 is judged from 15 ps into hold, once the base's hold step has passed; before that the
# base is still falling and V_BE says nothing about conduction. Its track V_BE is the mean
# over the settled part of the track phase, from 25 ps after the hold-to-track crossing to
# 5 ps before the next track-to-hold crossing, where the steering pair starts to switch.
Q1_HOLD_START_PS = 15.0
Q1_TRACK_SETTLED_PS = 25.0
Q1_TRACK_END_PS = 5.0
DROOP_CROSSINGS = 8
DROOP_WINDOW_PS = (15.0, 40.0)
DROOP_PIN_MV = 150.0
DROOP_PIN_TOLERANCE_MV = 5.0
FT_TRACK_GAP_PS = 20.0
FT_HOLD_GAP_PS = 100.0
FT_PERIODS = 2
NOISE_BAND_HZ = (10e6, 10e9)
TRIM_ENDS = (0, 15)
# Self-heating lifts the gain over the first few hundred MHz, so the track bandwidth is
# referred to the flat band above it, and the sag below it is printed on its own.
FLAT_BAND_HZ = (0.3e9, 1e9)
SAG_HZ = 10e6
ACQ_FINAL_CYCLES = 10
ACQ_MIN_STEP_MV = 100.0

Q1_DEVICES = ("xdut.xcore.xq1p", "xdut.xcore.xq1n")
FT_READ_START_PS = 15.0

# devices whose junctions sfdr prints in each phase of the core clock
CORE_GROUPS = {"q3": ("xdut.xcore.xq3p", "xdut.xcore.xq3n"),
               "q5": ("xdut.xcore.xq5p", "xdut.xcore.xq5n"),
               "q7": ("xdut.xcore.xq7p", "xdut.xcore.xq7n"),
               "qd": ("xdut.xcore.xqdp", "xdut.xcore.xqdn")}
# efdiff's cascodes and the pair below them, which share the swing that the hold step leaves
EFDIFF_GROUPS = {"efc": ("xdut.xef.xqcp", "xdut.xef.xqcn"),
                 "efq": ("xdut.xef.xqdp", "xdut.xef.xqdn")}
LOAD_PAIRS = tuple(f"xload{load}.xq{side}" for load in range(1, 5) for side in (1, 2))

# four channels of the interleaved version on one shared cq, figures over the last frames
DUTY_FRAME = 400e-12
DUTY_TRACK = 50e-12
DUTY_FRAMES = 16
DUTY_CHANNELS = 4
DUTY_OFFSET = 100e-12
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


def q1_windows(t, plot, edges):
    """Q1's hold window after each core track-to-hold crossing, and the track window before it."""
    clock = core_clock(plot)
    rising = measure.crossings(t, clock, falling=False)
    holds, tracks = [], []
    for edge in edges:
        before, after = rising[rising < edge], rising[rising > edge]
        if len(before) == 0 or len(after) == 0:
            raise BenchError(f"no hold-to-track crossing on both sides of the core edge at {edge:.6g} s")
        holds.append((edge + Q1_HOLD_START_PS * PS, after[0]))
        tracks.append((before[-1] + Q1_TRACK_SETTLED_PS * PS, edge - Q1_TRACK_END_PS * PS))
    return holds, tracks


def core_edges(t, plot, start, stop, what):
    """Core track-to-hold crossings of the samples taken in [start, stop)."""
    edges = measure.crossings(t, core_clock(plot), falling=True)
    edges = edges[(edges >= start - PERIOD / 2) & (edges < stop - PERIOD / 2)]
    if len(edges) != RECORD:
        raise BenchError(f"{what}: {len(edges)} core hold phases in the record, {RECORD} expected")
    return edges


def pick_hbts(hbts, names, deck):
    """The named devices of a deck's HBTs, in the order given; a missing one is an error."""
    found = {hbt.name: hbt for hbt in hbts}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck} yields no HBT {', '.join(missing)}")
    return [found[name] for name in names]


def stress_figures(plot, hbts, deck):
    """Forward V_BC of the steering, cascode and driver HBTs and of efdiff's cascodes and pair
    in each phase, the drivers' V_CE and the comparator loads' V_CE range."""
    track = core_clock(plot) > 0
    hold = core_clock(plot) < 0
    if not np.any(track) or not np.any(hold):
        raise BenchError("the core clock does not pass through both phases in the record")

    figures, worst = [], []
    for group, names in (CORE_GROUPS | EFDIFF_GROUPS).items():
        devices = pick_hbts(hbts, names, deck)
        names_by_phase = []
        for phase, where in (("track", track), ("hold", hold)):
            value, name = measure.device_extreme(plot, devices, "vbc", where=where)
            figures.append((f"vbc_{phase}_max_{group}_v", value))
            names_by_phase.append(name)
        worst.append(f"largest V_BC of {group}: {names_by_phase[0]} in track, "
                     f"{names_by_phase[1]} in hold")

    drivers = pick_hbts(hbts, CORE_GROUPS["qd"], deck)
    least, least_name = measure.device_extreme(plot, drivers, "vce", largest=False, where=track)
    most, most_name = measure.device_extreme(plot, drivers, "vce", where=hold)
    loads = pick_hbts(hbts, LOAD_PAIRS, deck)
    load, load_name = measure.device_extreme(plot, loads, "vce", largest=False)
    load_top, load_top_name = measure.device_extreme(plot, loads, "vce")
    figures += [("vce_track_min_qd_v", least), ("vce_hold_max_qd_v", most),
                ("vce_min_load_v", load), ("vce_max_load_v", load_top)]
    worst += [f"drivers: least V_CE in track {least_name}, largest V_CE in hold {most_name}",
              f"comparator loads: least V_CE {load_name}, largest {load_top_name}"]
    return figures + worst


def read_feedthrough_figures(plot, pin_edges, core, start, stop):
    """Feedthrough from 15 ps after each core crossing to the read instant, against the pins."""
    t = plot["time"]
    held = plot["v(xdut.holdp)"] - plot["v(xdut.holdn)"]
    pins = plot["v(inp)"] - plot["v(inn)"]
    if np.any(np.abs(core - pin_edges) > PERIOD / 2):
        raise BenchError("the core's crossings do not pair with the pins' crossings")
    reads = pin_edges + READ_DELAY_PS * PS
    gain = measure.sampled_gain(t, pins, SFDR_TONE_HZ, start, stop, core,
                                measure.read_at(t, held, reads))
    ratio = measure.read_feedthrough(t, held, pins, core + FT_READ_START_PS * PS, reads, gain)
    if ratio == 0:
        raise BenchError("the fitted feedthrough at the read instant is exactly zero")
    return [("ft_read_db", 20 * math.log10(abs(ratio))), ("ft_read_ratio", ratio),
            ("track_gain", gain)]


def q1_figures(plot, holds, tracks):
    junctions = [(plot["v(xdut.qbp)"], plot["v(xdut.holdp)"]),
                 (plot["v(xdut.qbn)"], plot["v(xdut.holdn)"])]
    hold, track, margin = measure.q1_off_margin(plot["time"], junctions, holds, tracks)
    return [("q1_vbe_hold_v", hold), ("q1_vbe_track_v", track), ("q1_off_margin_v", margin)]


# benches

def bench_function(folder):
    plot = read_plot(folder / "function.raw")
    t = plot["time"]
    edges = record_edges(t, pin_clock(plot), "function")
    difference = plot["v(outp)"] - plot["v(outn)"]
    first = measure.read_at(t, difference, edges + (READ_DELAY_PS - FIRST_READ_PS) * PS)
    second = measure.read_at(t, difference, edges + READ_DELAY_PS * PS)

    # Both reads of a hold phase are placed at its sampling instant, so a held
    # output fits one sine and an output that only tracks leaves the 20 ps of
    # movement between its reads in the residual (about 21 dB at this tone).
    return [("held_sndr_db", measure.held_sndr_db(np.concatenate((edges, edges)),
                                                  np.concatenate((first, second)),
                                                  FUNCTION_TONE_HZ)),
            ("held_sndr_first_db", measure.held_sndr_db(edges, first, FUNCTION_TONE_HZ)),
            ("held_sndr_second_db", measure.held_sndr_db(edges, second, FUNCTION_TONE_HZ)),
            ("reads", len(first) + len(second))]


def bench_sfdr(folder):
    plot = read_plot(folder / "sfdr.raw")
    t = plot["time"]
    edges = record_edges(t, pin_clock(plot), "sfdr", settle_cycles())
    difference = plot["v(outp)"] - plot["v(outn)"]

    def sfdr_at(delay_ps):
        return measure.coherent_sfdr_db(measure.read_at(t, difference, edges + delay_ps * PS),
                                        SFDR_CYCLES)

    start, stop = edges[0], edges[0] + RECORD * PERIOD
    pin_vpp = measure.tone_vpp_mv(t, plot["v(inp)"] - plot["v(inn)"], SFDR_TONE_HZ, start, stop)
    if pin_vpp < FULL_SCALE_FLOOR_MVPP:
        raise BenchError(f"the pins see {pin_vpp:.1f} mVpp, less than the full scale of "
                         f"{FULL_SCALE_MVPP:.0f} mVpp")

    # A subcircuit included from outside the run folder is not read, so the
    # deck's HBTs must at least hold the two Q1 devices.
    hbts = find_hbts(folder / "run.sp")
    names = {hbt.name for hbt in hbts}
    for device in Q1_DEVICES:
        if device not in names:
            raise BenchError(f"run.sp yields no HBT {device}, so vce_max_v would miss devices")
    record = plot.window(start, stop)
    vce, worst = measure.max_vce(record, hbts)

    core = core_edges(t, plot, start, stop, "sfdr")
    holds, tracks = q1_windows(t, plot, core)
    return ([("sfdr_db", sfdr_at(READ_DELAY_PS)),
             ("sfdr_early_db", sfdr_at(READ_DELAY_PS - READ_SPREAD_PS)),
             ("sfdr_late_db", sfdr_at(READ_DELAY_PS + READ_SPREAD_PS)),
             ("power_mw", measure.mean_power_mw(t, plot["v(vcc)"], plot["i(vvcc)"], start, stop)),
             ("vce_max_v", vce),
             f"worst HBT: {worst}",
             ("pin_vpp_mv", pin_vpp)]
            + q1_figures(plot, holds, tracks)
            + read_feedthrough_figures(plot, edges, core, start, stop)
            + stress_figures(record, hbts, "run.sp"))


def _holdft_run(path, output):
    plot = read_plot(path)
    t = plot["time"]
    edges = measure.crossings(t, core_clock(plot), falling=True)
    if len(edges) != 1:
        raise BenchError(f"{path}: {len(edges)} track-to-hold crossings, exactly one expected")
    edge = edges[0]
    span = FT_PERIODS / SFDR_TONE_HZ
    track = (edge - FT_TRACK_GAP_PS * PS - span, edge - FT_TRACK_GAP_PS * PS)
    hold = (edge + FT_HOLD_GAP_PS * PS, edge + FT_HOLD_GAP_PS * PS + span)
    ft_db, phase = measure.feedthrough_db(t, plot[f"v({output}p)"] - plot[f"v({output}n)"],
                                          SFDR_TONE_HZ, track, hold)
    q1 = q1_figures(plot, [(edge + Q1_HOLD_START_PS * PS, hold[1])], [track])
    return ft_db, phase, q1


def _feedthrough(folder, name, output):
    ft_db, phase, q1 = _holdft_run(folder / f"{name}.raw", output)
    untrimmed_db, _, _ = _holdft_run(folder / f"{name}0.raw", output)
    return [("ft_db", ft_db), ("ft_phase_deg", phase), ("ft_untrimmed_db", untrimmed_db)] + q1


def bench_holdft(folder):
    return _feedthrough(folder, "holdft", "out")


def bench_coreft(folder):
    return _feedthrough(folder, "coreft", "xdut.hold")


def _droop_run(path):
    plot = read_plot(path)
    t = plot["time"]
    edges = measure.crossings(t, core_clock(plot), falling=True)
    needed = SETTLE_CYCLES + DROOP_CROSSINGS
    if len(edges) < needed:
        raise BenchError(f"{path}: {len(edges)} core track-to-hold crossings, {needed} needed")
    edges = edges[SETTLE_CYCLES:needed]

    holdp, holdn = plot["v(xdut.holdp)"], plot["v(xdut.holdn)"]
    start, stop = DROOP_WINDOW_PS[0] * PS, DROOP_WINDOW_PS[1] * PS
    differential = max(measure.droop_mv(t, holdp - holdn, edge, start, stop, PERIOD / 2)
                       for edge in edges)
    excursion = max(measure.excursion_mv(t, holdp - holdn, edge, start, stop) for edge in edges)
    common = max(measure.droop_mv(t, (holdp + holdn) / 2, edge, start, stop, PERIOD / 2)
                 for edge in edges)
    track_hbts = [plot[plot.find(vector)] for vector in TRACK_HBT_VECTORS]
    offtrack = measure.peak_current_ua(t, track_hbts, [(edge + start, edge + stop)
                                                       for edge in edges])
    pins = measure.mean_level_mv(t, plot["v(inp)"] - plot["v(inn)"], edges[0],
                                 edges[0] + DROOP_CROSSINGS * PERIOD)
    return differential, common, offtrack, pins, excursion


def bench_droop(folder):
    """Differential droop at +150 mV and at -150 mV at the pins, the larger of the two."""
    figures = {}
    for polarity, sign in (("pos", 1), ("neg", -1)):
        differential, common, offtrack, pins, excursion = _droop_run(
            folder / f"droop_{polarity}.raw")
        if abs(pins - sign * DROOP_PIN_MV) > DROOP_PIN_TOLERANCE_MV:
            raise BenchError(f"droop_{polarity}.raw: the pins see {pins:.1f} mV, not "
                             f"{sign * DROOP_PIN_MV:+.0f} mV")
        figures[polarity] = (differential, common, offtrack, pins, excursion)
    return [("droop_mv", max(figures["pos"][0], figures["neg"][0])),
            ("droop_pos_mv", figures["pos"][0]),
            ("droop_neg_mv", figures["neg"][0]),
            ("droop_pp_mv", max(figures["pos"][4], figures["neg"][4])),
            ("cm_droop_mv", max(figures["pos"][1], figures["neg"][1])),
            ("offtrack_ua", max(figures["pos"][2], figures["neg"][2])),
            ("pin_diff_pos_mv", figures["pos"][3]),
            ("pin_diff_neg_mv", figures["neg"][3])]


def bench_acq(folder):
    """First held sample after a full-scale step at the pins, against the settled held value."""
    plot = read_plot(folder / "acq.raw")
    t = plot["time"]
    pins = plot["v(inp)"] - plot["v(inn)"]
    step = measure.step_time(t, pins)
    edges = measure.crossings(t, pin_clock(plot), falling=True)
    before, after = edges[edges < step], edges[edges > step]
    if len(before) == 0 or len(after) <= ACQ_FINAL_CYCLES:
        raise BenchError(f"acq: {len(before)} samples before the step and {len(after)} after it, "
                         f"at least 1 and {ACQ_FINAL_CYCLES + 1} needed")
    difference = plot["v(outp)"] - plot["v(outn)"]
    reads = np.array([before[-1], after[0], after[ACQ_FINAL_CYCLES]]) + READ_DELAY_PS * PS
    previous, first, final = measure.read_at(t, difference, reads)
    output_step = final - previous
    if abs(output_step) * 1e3 < ACQ_MIN_STEP_MV:
        raise BenchError(f"acq: the held output moves by {output_step * 1e3:.1f} mV, so the step "
                         "did not reach it")
    pin_step = (measure.read_at(t, pins, [after[ACQ_FINAL_CYCLES]])[0]
                - measure.read_at(t, pins, [before[-1]])[0])
    return [("acq_error_pct", abs(first - final) / abs(output_step) * 100),
            ("pin_step_mv", pin_step * 1e3),
            ("held_step_mv", output_step * 1e3)]


def _ac_plot(path):
    plot = read_plot(path)
    if not plot.is_complex:
        raise BenchError(f"{path}: plot '{plot.plotname}' is not an AC analysis")
    return plot


def _track_response(path):
    plot = _ac_plot(path)
    return plot["frequency"], plot["v(outp)"] - plot["v(outn)"]


def bench_track(folder):
    """Bandwidth and peaking against the flat band, and the low-frequency gain against it."""
    freq, gain = _track_response(folder / "track.raw")
    flat = measure.flat_band(freq, gain, *FLAT_BAND_HZ)
    figures = [("bw_ghz", measure.bandwidth_ghz(freq, gain, flat, FLAT_BAND_HZ[0])),
               ("peaking_db", measure.peaking_db(freq, gain, flat, FLAT_BAND_HZ[1])),
               ("gain_db", measure.gain_db(freq, gain)),
               ("lf_sag_db", 20 * math.log10(measure.gain_at(freq, gain, SAG_HZ) / flat))]

    # both ends of the trim array, to show that the code does not move the bandwidth
    for code in TRIM_ENDS:
        freq, gain = _track_response(folder / f"track{code}.raw")
        flat = measure.flat_band(freq, gain, *FLAT_BAND_HZ)
        figures.append((f"bw_code{code}_ghz",
                        measure.bandwidth_ghz(freq, gain, flat, FLAT_BAND_HZ[0])))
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


def duty_clock(plot, channel):
    return plot[f"v(xch{channel}.ckp)"] - plot[f"v(xch{channel}.ckn)"]


def duty_frames(plot):
    """Channel 0's last DUTY_FRAMES frames, from one hold-to-track crossing to the next."""
    rising = measure.crossings(plot["time"], duty_clock(plot, 0), falling=False)
    if len(rising) < DUTY_FRAMES + 1:
        raise BenchError(f"duty: {len(rising)} hold-to-track crossings of channel 0 in the "
                         f"record, {DUTY_FRAMES + 1} needed")
    rising = rising[-(DUTY_FRAMES + 1):]
    if np.max(np.abs(np.diff(rising) - DUTY_FRAME)) > 0.02 * DUTY_FRAME:
        raise BenchError(f"duty: channel 0's frames are not {DUTY_FRAME / PS:.0f} ps apart")
    return rising


def duty_track(plot, channel, frames):
    """Channel's mean track time over the frames, after checking that it tracks once in each
    frame, DUTY_OFFSET after the channel before it."""
    t = plot["time"]
    clock = duty_clock(plot, channel)
    rising = measure.crossings(t, clock, falling=False)
    falling = measure.crossings(t, clock, falling=True)
    margin = DUTY_OFFSET / 2
    rising = rising[(rising >= frames[0] - margin) & (rising < frames[-1] - margin)]
    if len(rising) != DUTY_FRAMES:
        raise BenchError(f"duty: channel {channel} crosses into track {len(rising)} times in "
                         f"the record, {DUTY_FRAMES} expected")

    # Each channel must follow the one before it, so a swapped pair fails as well.
    offset = rising - frames[:-1]
    expected = channel * DUTY_OFFSET
    if np.max(np.abs(offset - expected)) > 0.02 * DUTY_FRAME:
        raise BenchError(f"duty: channel {channel} tracks {np.mean(offset) / PS:.1f} ps after "
                         f"channel 0, not {expected / PS:.0f}")

    tracks = []
    for begin in rising:
        inside = falling[(falling > begin) & (falling < begin + DUTY_FRAME)]
        if len(inside) != 1:
            raise BenchError(f"duty: channel {channel} has {len(inside)} track-to-hold crossings "
                             f"in the frame at {begin:.6g} s, exactly one expected")
        tracks.append(inside[0] - begin)
    track = float(np.mean(tracks))
    if abs(track - DUTY_TRACK) > 0.2 * DUTY_TRACK:
        raise BenchError(f"duty: channel {channel} tracks for {track / PS:.1f} ps, "
                         f"not {DUTY_TRACK / PS:.0f}")
    return track


def bench_duty(folder):
    """Largest V_CE of the four cores and efdiffs, and the shared cq's level, over the last
    frames of four channels that track 50 ps in every 400 ps, one after another."""
    plot = read_plot(folder / "duty.raw")
    t = plot["time"]
    frames = duty_frames(plot)
    tracks = [duty_track(plot, channel, frames) for channel in range(DUTY_CHANNELS)]

    hbts = find_hbts(folder / "run.sp")
    start, stop = frames[0], frames[-1]
    record = plot.window(start, stop)
    vcc = plot["v(vcc)"]
    devices, followers = [], []
    q1_figures, drops, ripples = [], [], []
    for channel in range(DUTY_CHANNELS):
        core = f"xch{channel}.xcore."
        pair = pick_hbts(hbts, (core + "xq1p", core + "xq1n"), "run.sp")
        blocks = [hbt for hbt in hbts if hbt.name.startswith((core, f"xch{channel}.xef."))]
        devices += blocks
        followers += pair
        q1, _ = measure.max_vce(record, pair)
        q1_figures.append((f"q1_vce_max_ch{channel}_v", q1))

        cq = plot[f"v(cq{channel})"]
        drops.append(measure.mean_level_mv(t, vcc - cq, start, stop) / 1e3)
        kept = (t >= start) & (t <= stop)
        ripples.append(float(np.ptp(cq[kept])))

    vce, worst = measure.max_vce(record, devices)
    q1, q1_worst = measure.max_vce(record, followers)
    # The local bypasses ring through the straps, which takes cq down as well as up.
    q1_least, q1_least_name = measure.device_extreme(record, followers, "vce", largest=False)
    join = measure.mean_level_mv(t, vcc - plot["v(cq)"], start, stop) / 1e3
    deepest, roughest = int(np.argmax(drops)), int(np.argmax(ripples))
    return ([("vce_max_v", vce), f"worst HBT: {worst}",
             ("q1_vce_max_v", q1), f"worst Q1: {q1_worst}"]
            + q1_figures
            + [("q1_vce_min_v", q1_least), f"least Q1: {q1_least_name}"]
            + [("cq_drop_v", join),
               ("cq_local_drop_max_v", drops[deepest]), f"largest local cq drop: channel {deepest}",
               ("cq_ripple_max_v", ripples[roughest]), f"largest local cq ripple: channel {roughest}",
               ("track_ps", float(np.mean(tracks)) / PS), ("frames", DUTY_FRAMES),
               ("devices", len(devices))])


BENCHES = {
    "function": bench_function,
    "sfdr": bench_sfdr,
    "holdft": bench_holdft,
    "coreft": bench_coreft,
    "droop": bench_droop,
    "acq": bench_acq,
    "track": bench_track,
    "sparam": bench_sparam,
    "noise": bench_noise,
    "step": bench_step,
    "duty": bench_duty,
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
