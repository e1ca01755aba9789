import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rawfile import write_plots, write_raw
from ronhold import post
from waves import PERIOD, clock, jittered_grid, split

ROOT = Path(__file__).resolve().parent.parent
NETLIST_CASE = Path(__file__).parent / "cases" / "netlist"
FIRST_FALL = 47e-12
CORE_DELAY = 8e-12
SFDR_TONE = 4.84375e9
FUNCTION_TONE = 1.40625e9


def amplitude(dbc):
    return 10 ** (dbc / 20)


def run(folder, bench, capsys):
    code = post.main([bench, "--dir", str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(out):
    result = {}
    for line in out.splitlines():
        if "=" in line:
            name, value = line.split("=")
            result[name.strip()] = float(value)
    return result


def truncate(path, stop):
    """Cut a raw file's record at stop seconds, as a run that ended early would leave it."""
    plot = post.read_plot(path)
    kept = plot.scale < stop
    write_raw(path, [(name, plot[name][kept]) for name in plot.names])


def core_phase(t):
    """Time since the core's latest track-to-hold crossing."""
    return np.mod(t - FIRST_FALL - CORE_DELAY, PERIOD)


def clock_vectors(t, prefix, first_fall):
    p, n = split(clock(t, first_fall), 2.5)
    return [(f"v({prefix}p)", p), (f"v({prefix}n)", n)]


# function

def write_function(folder, holds=True, early_spur_dbc=None):
    t = jittered_grid(8.3e-9, 0.5e-12)
    omega = 2 * np.pi * FUNCTION_TONE

    def tone(times):
        return (0.15 * np.cos(omega * times + 0.5)
                + 0.15 * amplitude(-40) * np.cos(3 * omega * times - 1.0))

    def tracked(times):
        # The track phase carries a strong HD2, so reads in the wrong phase show it.
        return tone(times) + 0.15 * amplitude(-15) * np.cos(2 * omega * times)

    if holds:
        sample = t - core_phase(t)
        held = tone(sample)
        if early_spur_dbc is not None:
            # the early part of each hold phase carries a spur that has settled by the second read
            early = core_phase(t) < 30e-12
            held = held + np.where(early, 0.15 * amplitude(early_spur_dbc)
                                   * np.cos(5 * omega * sample + 0.2), 0.0)
        difference = np.where(core_phase(t) < PERIOD / 2, held, tracked(t))
    else:
        difference = 0.15 * np.cos(omega * (t - 3e-12) + 0.5)
    outp, outn = split(difference, 1.6)
    write_raw(folder / "function.raw",
              [("time", t), ("v(outp)", outp), ("v(outn)", outn)]
              + clock_vectors(t, "ckin", FIRST_FALL))


def test_function_held_output(tmp_path, capsys):
    write_function(tmp_path)
    code, out, err = run(tmp_path, "function", capsys)
    assert code == 0, err
    result = figures(out)
    assert result["held_sndr_db"] == pytest.approx(40.0, abs=0.05)
    assert result["held_sndr_first_db"] == pytest.approx(40.0, abs=0.05)
    assert result["held_sndr_second_db"] == pytest.approx(40.0, abs=0.05)
    assert result["reads"] == 128


def test_function_reads_apart_show_settling(tmp_path, capsys):
    write_function(tmp_path, early_spur_dbc=-30)
    code, out, err = run(tmp_path, "function", capsys)
    assert code == 0, err
    result = figures(out)
    assert result["held_sndr_first_db"] == pytest.approx(-10 * math.log10(1e-3 + 1e-4), abs=0.05)
    assert result["held_sndr_second_db"] == pytest.approx(40.0, abs=0.05)
    assert result["held_sndr_db"] == pytest.approx(-10 * math.log10((1.1e-3 + 1e-4) / 2), abs=0.05)


def test_function_tracking_output_scores_low(tmp_path, capsys):
    write_function(tmp_path, holds=False)
    code, out, err = run(tmp_path, "function", capsys)
    assert code == 0, err
    spread = 2 * np.pi * FUNCTION_TONE * post.FIRST_READ_PS * 1e-12 / 2
    assert figures(out)["held_sndr_db"] == pytest.approx(-20 * math.log10(math.tan(spread)),
                                                         abs=0.05)


# sfdr

def q1_junction(t, hold_node, vbe_hold, vbe_track):
    """Q1's base over its hold node: a turn-off transient before 15 ps into hold that must not
    count, a level in hold, and a settled track V_BE with a ripple that averages out."""
    phase = core_phase(t)
    vbe = np.select([phase < 12e-12, phase < PERIOD / 2],
                    [0.6, vbe_hold - 0.02 + 0.02 * np.clip((phase - 15e-12) / 30e-12, 0, 1)],
                    vbe_track + 0.01 * np.sin(2 * np.pi * 50e9 * (phase - PERIOD / 2 - 25e-12)))
    return hold_node + vbe


SFDR_DECK = """* sfdr run folder case, shaped like the chain's run.sp
.lib /pdk/models/cornerHBT.lib hbt_typ
.include cells.spice
vvcc vcc 0 3.3
xdut inp inn ckinp ckinn outp outn vcc 0 ronhold_top
xload1 outp outn vcl 0 ronhold_cmpload
xload2 outp outn vcl 0 ronhold_cmpload
xload3 outp outn vcl 0 ronhold_cmpload
xload4 outp outn vcl 0 ronhold_cmpload
.end
"""

SFDR_CELLS = """* cells of the sfdr case
.subckt ronhold_top inp inn ckinp ckinn outp outn vcc gnd
xef bufp bufn qbp qbn folp foln vcc gnd ronhold_efdiff
xcore qbp qbn holdp holdn ckp ckn vcc gnd ronhold_core
.ends ronhold_top
.subckt ronhold_efdiff inp inn outp outn fp fn vcc gnd
XQCp outn vcas cdp gnd npn13G2 Nx=4
XQCn outp vcas cdn gnd npn13G2 Nx=4
XQDp cdp fp sp gnd npn13G2 Nx=8
XQDn cdn fn sn gnd npn13G2 Nx=8
.ends ronhold_efdiff
.subckt ronhold_core inp inn holdp holdn ckp ckn vcc gnd
XQ1p cq inp holdp gnd npn13g2 nx=6
XQ1n cq inn holdn gnd npn13g2 nx=6
XQ3p holdp ckp tailp gnd npn13g2 nx=6
XQ3n holdn ckp tailn gnd npn13g2 nx=6
XQ5p casp ckn tailp gnd npn13g2 nx=6
XQ5n casn ckn tailn gnd npn13g2 nx=6
XQ7p inp vcas casp gnd npn13g2 nx=6
XQ7n inn vcas casn gnd npn13g2 nx=6
XQDp cdp inn drvp gnd npn13g2 nx=2
XQDn cdn inp drvn gnd npn13g2 nx=2
.ends ronhold_core
.subckt ronhold_cmpload inp inn vcc gnd
XQ1 c1 inp e gnd npn13G2 nx=1
XQ2 c2 inn e gnd npn13G2 nx=1
.ends ronhold_cmpload
"""

# V_BC (track, hold) of the hold-side steering HBTs and (V_BE, V_BC) of the drivers in each
# phase, p then n
STEERING_VBC = ((0.20, 0.60), (0.30, 0.50))
DRIVER_TRACK = ((0.85, 0.55), (0.80, 0.62))
DRIVER_HOLD = ((0.30, -1.00), (0.45, -0.80))
# V_BC (track, hold) of efdiff's pair, p then n; its cascodes' V_BC follows from vcas and the
# Q1 bases
EFDIFF_PAIR_VBC = ((0.15, 0.42), (0.25, 0.35))
# least V_CE of each comparator load pair, xload1.xq1, xload1.xq2, xload2.xq1, ...
LOAD_VCE = (0.50, 0.45, 0.40, 0.35, 0.30, 0.19, 0.33, 0.44)


def write_sfdr(folder, pin_amplitude=0.15, worst_follower="p", q1_larger="n", hd2=-50, hd3=-45,
               ft_ratio=10 ** (-30 / 20), gain=-1.5, droop_mv=2.0, swap_stress=False):
    (folder / "run.sp").write_text(SFDR_DECK)
    (folder / "cells.spice").write_text(SFDR_CELLS)
    t = jittered_grid(8.3e-9, 0.5e-12, seed=2)
    omega = 2 * np.pi * SFDR_TONE
    settled = t >= 1.6e-9

    def tone(times):
        angle = omega * times + 0.3
        return (0.15 * np.cos(angle) + 0.15 * amplitude(hd2) * np.cos(2 * angle + 1.1)
                + 0.15 * amplitude(hd3) * np.cos(3 * angle - 0.4))

    def tracked(times):
        return tone(times) + 0.15 * amplitude(-20) * np.cos(3 * omega * times)

    # the output holds until 5 ps past the core's next edge, so the late read still sees a held value
    difference = np.where(core_phase(t) < PERIOD / 2 + 5e-12, tone(t - core_phase(t)), tracked(t))
    outp, outn = split(difference, 2.2)

    def pins(times):
        return pin_amplitude * np.cos(omega * times)

    inp, inn = split(pins(t), 2.5)

    # supply: a 10 GHz ripple that averages out, and more current while settling
    ripple = 0.01 * np.sin(2 * np.pi * 10e9 * t)
    supply_current = -np.where(settled, 0.07 + ripple, 0.1)
    supply_voltage = 3.3 + 0.001 * np.cos(2 * np.pi * 10e9 * t)

    # Hold nodes: the pins 6 ps late times the gain in track; in hold the sample, a droop of
    # droop_mv per hold phase, and from 15 ps on the pins' movement times ft_ratio and the gain.
    # A deep dip while settling must stay out of the record.
    phase = core_phase(t)
    crossing = t - phase
    start = crossing + 15e-12
    fed = np.where(phase > 15e-12, ft_ratio * gain * (pins(t) - pins(start)), 0.0)
    held = np.where(phase < PERIOD / 2,
                    gain * pins(crossing - 6e-12) + fed - droop_mv * 1e-3 * phase / 50e-12,
                    gain * pins(t - 6e-12))
    common = 1.90 if worst_follower == "p" else 1.92
    holdp = common + held / 2
    holdn = 3.82 - common - held / 2
    holdp = np.where((t > 0.5e-9) & (t < 0.6e-9), 1.0, holdp)

    # Q1: the larger hold V_BE and the smaller track V_BE on the side named by q1_larger
    hold_p, hold_n = (0.30, 0.33) if q1_larger == "n" else (0.33, 0.30)
    track_p, track_n = (0.90, 0.88) if q1_larger == "n" else (0.88, 0.90)
    qbp = q1_junction(t, holdp, hold_p, track_p)
    qbn = q1_junction(t, holdn, hold_n, track_n)

    # steering, cascode and driver junctions, level by phase
    core_clock = clock(t, FIRST_FALL + CORE_DELAY)
    track = core_clock > 0
    ckp, ckn = split(core_clock, 2.5)
    order = (1, 0) if swap_stress else (0, 1)
    steering = [STEERING_VBC[side] for side in order]
    drivers = [(DRIVER_TRACK[side], DRIVER_HOLD[side]) for side in order]
    casp = ckn - np.where(track, steering[0][0], steering[0][1])
    casn = ckn - np.where(track, steering[1][0], steering[1][1])
    (vbe_tp, vbc_tp), (vbe_hp, vbc_hp) = drivers[0]
    (vbe_tn, vbc_tn), (vbe_hn, vbc_hn) = drivers[1]
    cdp = qbn - np.where(track, vbc_tp, vbc_hp)
    drvp = qbn - np.where(track, vbe_tp, vbe_hp)
    cdn = qbp - np.where(track, vbc_tn, vbc_hn)
    drvn = qbp - np.where(track, vbe_tn, vbe_hn)
    vcas = np.full(len(t), 2.55)

    # efdiff: the cascodes' collectors are the Q1 bases, and the pair's bases sit a level by
    # phase over the cascodes' emitters
    pair = [EFDIFF_PAIR_VBC[side] for side in order]
    efdiff_vcas = 2.60 + 0.03 * np.sin(2 * np.pi * 1.3e9 * t)
    efdiff_cdp = efdiff_vcas - 0.85
    efdiff_cdn = efdiff_vcas - 0.86
    folp = efdiff_cdp + np.where(track, pair[0][0], pair[0][1])
    foln = efdiff_cdn + np.where(track, pair[1][0], pair[1][1])

    vectors = [("time", t), ("v(outp)", outp), ("v(outn)", outn), ("v(inp)", inp),
               ("v(inn)", inn), ("v(vcc)", supply_voltage), ("i(vvcc)", supply_current),
               ("v(xdut.holdp)", holdp), ("v(xdut.holdn)", holdn),
               ("v(xdut.qbp)", qbp), ("v(xdut.qbn)", qbn),
               ("v(xdut.xcore.cq)", supply_voltage),
               ("v(xdut.xcore.tailp)", np.full(len(t), 1.0)),
               ("v(xdut.xcore.tailn)", np.full(len(t), 1.0)),
               ("v(xdut.xcore.casp)", casp), ("v(xdut.xcore.casn)", casn),
               ("v(xdut.xcore.vcas)", vcas),
               ("v(xdut.xcore.cdp)", cdp), ("v(xdut.xcore.cdn)", cdn),
               ("v(xdut.xcore.drvp)", drvp), ("v(xdut.xcore.drvn)", drvn),
               ("v(xdut.ckp)", ckp), ("v(xdut.ckn)", ckn),
               ("v(xdut.xef.vcas)", efdiff_vcas),
               ("v(xdut.xef.cdp)", efdiff_cdp), ("v(xdut.xef.cdn)", efdiff_cdn),
               ("v(xdut.folp)", folp), ("v(xdut.foln)", foln),
               ("v(xdut.xef.sp)", folp - 0.85), ("v(xdut.xef.sn)", foln - 0.85)]
    loads = LOAD_VCE[::-1] if swap_stress else LOAD_VCE
    load_ripple = 0.02 * np.sin(2 * np.pi * 3.1e9 * t)
    for load in range(4):
        emitter = outp - 0.9
        vectors += [(f"v(xload{load + 1}.e)", emitter)]
        for side in range(2):
            vectors += [(f"v(xload{load + 1}.c{side + 1})",
                         emitter + loads[2 * load + side] + 0.02 + load_ripple)]
    vectors += clock_vectors(t, "ckin", FIRST_FALL)
    write_raw(folder / "sfdr.raw", vectors)

    first = FIRST_FALL + post.SETTLE_CYCLES * PERIOD
    record = (t >= first) & (t <= first + 64 * PERIOD)

    def largest(values, where):
        return float(np.max(values[record & where]))

    def worse(where):
        """The cascodes' largest V_BC in a phase, and the device that reaches it."""
        p_side, n_side = largest(efdiff_vcas - qbn, where), largest(efdiff_vcas - qbp, where)
        return (p_side, "xdut.xef.xqcp") if p_side > n_side else (n_side, "xdut.xef.xqcn")

    return {"efc_track": worse(track), "efc_hold": worse(~track),
            "vce_p": float(np.max((supply_voltage - holdp)[record])),
            "vce_n": float(np.max((supply_voltage - holdn)[record])),
            "q3_track": max(largest(ckp - holdp, track), largest(ckp - holdn, track)),
            "q3_hold": max(largest(ckp - holdp, ~track), largest(ckp - holdn, ~track)),
            "q7_track": max(largest(vcas - qbp, track), largest(vcas - qbn, track)),
            "q7_hold": max(largest(vcas - qbp, ~track), largest(vcas - qbn, ~track)),
            "load_min": float(np.min((0.19 + 0.02 + load_ripple)[record])),
            "load_max": float(np.max((0.50 + 0.02 + load_ripple)[record]))}


@pytest.mark.parametrize("worst_follower, q1_larger", [("p", "n"), ("n", "p")])
def test_sfdr_figures(tmp_path, capsys, worst_follower, q1_larger):
    expected = write_sfdr(tmp_path, worst_follower=worst_follower, q1_larger=q1_larger)
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code == 0, err
    result = figures(out)
    assert result["sfdr_db"] == pytest.approx(45.0, abs=0.01)
    assert result["power_mw"] == pytest.approx(231.0, rel=2e-3)
    assert result["pin_vpp_mv"] == pytest.approx(300.0, rel=1e-6)
    assert result["sfdr_early_db"] == pytest.approx(45.0, abs=0.01)
    assert result["sfdr_late_db"] == pytest.approx(45.0, abs=0.01)
    assert result["q1_vbe_hold_v"] == pytest.approx(0.33, abs=2e-3)
    assert result["q1_vbe_track_v"] == pytest.approx(0.88, abs=1e-3)
    assert result["q1_off_margin_v"] == pytest.approx(0.55, abs=3e-3)
    assert result["vce_max_v"] == pytest.approx(expected["vce_" + worst_follower], abs=1e-5)
    assert f"worst HBT: xdut.xcore.xq1{worst_follower}" in out.splitlines()


@pytest.mark.parametrize("ratio_db, sign, gain", [(-30, 1, -1.5), (-30, -1, 1.2),
                                                  (-40, 1, 1.2), (-40, -1, -1.5)])
def test_sfdr_feedthrough_at_the_read_instant(tmp_path, capsys, ratio_db, sign, gain):
    write_sfdr(tmp_path, ft_ratio=sign * 10 ** (ratio_db / 20), gain=gain)
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code == 0, err
    result = figures(out)
    assert result["ft_read_db"] == pytest.approx(ratio_db, abs=0.5)
    assert result["ft_read_ratio"] == pytest.approx(sign * 10 ** (ratio_db / 20), rel=0.06)
    assert result["track_gain"] == pytest.approx(gain, rel=0.03)


def test_sfdr_fails_when_the_held_value_does_not_move(tmp_path, capsys):
    write_sfdr(tmp_path, ft_ratio=0.0, droop_mv=0.0)
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code != 0 and out == ""
    assert "does not move" in err


@pytest.mark.parametrize("node", ["v(xdut.holdn)", "v(inn)", "v(xdut.xef.vcas)", "v(xdut.foln)"])
def test_sfdr_fails_without_a_node(tmp_path, capsys, node):
    write_sfdr(tmp_path)
    plot = post.read_plot(tmp_path / "sfdr.raw")
    write_raw(tmp_path / "sfdr.raw", [(name, plot[name]) for name in plot.names if name != node])
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code != 0 and out == ""
    assert node[2:-1] in err


def test_sfdr_fails_on_a_garbled_time_axis(tmp_path, capsys):
    write_sfdr(tmp_path)
    plot = post.read_plot(tmp_path / "sfdr.raw")
    vectors = [(name, plot[name].copy()) for name in plot.names]
    time = vectors[0][1]
    time[5000], time[5001] = time[5001], time[5000]
    write_raw(tmp_path / "sfdr.raw", vectors)
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code != 0 and out == ""
    assert "does not increase" in err


@pytest.mark.parametrize("swap", [False, True])
def test_sfdr_junction_figures(tmp_path, capsys, swap):
    """Each figure is the worse of p and n in its own phase, with the devices in both orders."""
    expected = write_sfdr(tmp_path, swap_stress=swap)
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code == 0, err
    result = figures(out)
    p, n = ("n", "p") if swap else ("p", "n")
    assert result["vbc_track_max_q5_v"] == pytest.approx(0.30, abs=1e-9)
    assert result["vbc_hold_max_q5_v"] == pytest.approx(0.60, abs=1e-9)
    assert result["vbc_track_max_qd_v"] == pytest.approx(0.62, abs=1e-9)
    assert result["vbc_hold_max_qd_v"] == pytest.approx(-0.80, abs=1e-9)
    assert result["vce_track_min_qd_v"] == pytest.approx(0.18, abs=1e-9)
    assert result["vce_hold_max_qd_v"] == pytest.approx(1.30, abs=1e-9)
    for name in ("q3_track", "q3_hold", "q7_track", "q7_hold"):
        group, phase = name.split("_")
        assert result[f"vbc_{phase}_max_{group}_v"] == pytest.approx(expected[name], abs=1e-5)
    assert result["vbc_track_max_q3_v"] != pytest.approx(result["vbc_hold_max_q3_v"], abs=0.05)
    assert result["vce_min_load_v"] == pytest.approx(expected["load_min"], abs=1e-5)
    assert result["vce_min_load_v"] == pytest.approx(0.19, abs=1e-3)

    lines = out.splitlines()
    assert (f"largest V_BC of q5: xdut.xcore.xq5{n} in track, xdut.xcore.xq5{p} in hold"
            in lines)
    assert (f"largest V_BC of qd: xdut.xcore.xqd{n} in track, xdut.xcore.xqd{n} in hold"
            in lines)
    assert (f"drivers: least V_CE in track xdut.xcore.xqd{n}, largest V_CE in hold "
            f"xdut.xcore.xqd{p}" in lines)
    assert result["vce_max_load_v"] == pytest.approx(expected["load_max"], abs=1e-5)
    least, largest = ("xload2.xq1", "xload4.xq2") if swap else ("xload3.xq2", "xload1.xq1")
    assert f"comparator loads: least V_CE {least}, largest {largest}" in lines


@pytest.mark.parametrize("swap, q1_larger", [(False, "n"), (True, "p")])
def test_sfdr_efdiff_junction_figures(tmp_path, capsys, swap, q1_larger):
    """efdiff's cascodes and pair, the worse of p and n in each phase, in both orders."""
    expected = write_sfdr(tmp_path, q1_larger=q1_larger, swap_stress=swap)
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code == 0, err
    result = figures(out)
    (track, track_name), (hold, hold_name) = expected["efc_track"], expected["efc_hold"]
    assert result["vbc_track_max_efc_v"] == pytest.approx(track, abs=1e-5)
    assert result["vbc_hold_max_efc_v"] == pytest.approx(hold, abs=1e-5)
    assert hold > 0.5 and track < 0
    assert track_name != hold_name
    assert result["vbc_track_max_efq_v"] == pytest.approx(0.25, abs=1e-9)
    assert result["vbc_hold_max_efq_v"] == pytest.approx(0.42, abs=1e-9)

    p, n = ("n", "p") if swap else ("p", "n")
    lines = out.splitlines()
    assert f"largest V_BC of efc: {track_name} in track, {hold_name} in hold" in lines
    assert f"largest V_BC of efq: xdut.xef.xqd{n} in track, xdut.xef.xqd{p} in hold" in lines


@pytest.mark.parametrize("line, device", [("XQCn outp", "xdut.xef.xqcn"),
                                          ("XQDp cdp fp", "xdut.xef.xqdp")])
def test_sfdr_fails_without_an_efdiff_device(tmp_path, capsys, line, device):
    write_sfdr(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(text for text in cells.read_text().splitlines()
                               if not text.startswith(line + " ")) + "\n")
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code != 0 and out == ""
    assert "yields no HBT" in err and device in err


@pytest.mark.parametrize("device", ["XQ5n", "XQDp", "XQ2"])
def test_sfdr_fails_without_a_listed_device(tmp_path, capsys, device):
    write_sfdr(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(line for line in cells.read_text().splitlines()
                               if not line.startswith(device + " ")) + "\n")
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code != 0 and out == ""
    assert "yields no HBT" in err and device.lower() in err


def test_sfdr_fails_without_a_load_collector(tmp_path, capsys):
    write_sfdr(tmp_path)
    plot = post.read_plot(tmp_path / "sfdr.raw")
    write_raw(tmp_path / "sfdr.raw",
              [(name, plot[name]) for name in plot.names if name != "v(xload4.c2)"])
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code != 0 and out == ""
    assert "xload4.c2" in err


def test_sfdr_swapped_harmonics(tmp_path, capsys):
    write_sfdr(tmp_path, hd2=-47, hd3=-52)
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code == 0, err
    assert figures(out)["sfdr_db"] == pytest.approx(47.0, abs=0.01)


def test_sfdr_fails_below_full_scale(tmp_path, capsys):
    write_sfdr(tmp_path, pin_amplitude=0.14)
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code != 0 and out == ""
    assert "the pins see 280.0 mVpp, less than the full scale of 300 mVpp" in err


def test_sfdr_fails_without_the_core_clock(tmp_path, capsys):
    write_sfdr(tmp_path)
    plot = post.read_plot(tmp_path / "sfdr.raw")
    kept = [(name, plot[name]) for name in plot.names if name != "v(xdut.ckn)"]
    write_raw(tmp_path / "sfdr.raw", kept)
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code != 0 and out == ""
    assert "v(xdut.ckn)" in err


def test_sfdr_fails_without_the_deck(tmp_path, capsys):
    write_sfdr(tmp_path)
    (tmp_path / "run.sp").unlink()
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code != 0 and out == ""
    assert "run.sp" in err


def test_sfdr_fails_when_the_core_is_not_read(tmp_path, capsys):
    write_sfdr(tmp_path)
    deck = tmp_path / "run.sp"
    deck.write_text(deck.read_text().replace(".include cells.spice",
                                             ".include /elsewhere/cells.spice"))
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code != 0 and out == ""
    assert "no HBT xdut.xcore.xq1p" in err


def test_sfdr_fails_on_a_short_run(tmp_path, capsys):
    write_sfdr(tmp_path)
    truncate(tmp_path / "sfdr.raw", 5e-9)
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code != 0 and out == ""
    assert "crossings" in err


# holdft and coreft

def write_holdft(path, ft_dbc, phase_deg, second_edge=False, edge=520e-12, output="out",
                 vbe_hold=(0.31, 0.36)):
    t = jittered_grid(1.1e-9, 0.25e-12, seed=4)
    omega = 2 * np.pi * SFDR_TONE
    back = -0.2 if second_edge else 0.2
    core = np.interp(t, [0, edge - 10e-12, edge + 10e-12, 1070e-12, 1090e-12, 1093e-12, 1097e-12],
                     [0.2, 0.2, -0.2, -0.2, 0.2, 0.2, back])
    track = 0.02 + 3e6 * t + 0.15 * np.cos(omega * t + math.radians(40))
    hold = (0.05 - 2e7 * t
            + 0.15 * amplitude(ft_dbc) * np.cos(omega * t + math.radians(40 + phase_deg)))
    settling = 0.03 * np.exp(-(t - edge) / 10e-12)
    difference = np.where(t < edge, track, hold + settling)
    outp, outn = split(difference, 1.6)

    # Q1's V_BE: 0.87 and 0.89 in track with a ripple that the fit window averages out, a
    # turn-off transient before 15 ps into hold, and a peak in hold that the window must catch
    since = t - edge
    ripple = 0.01 * np.sin(2 * np.pi * SFDR_TONE * since)

    def junction(track_vbe, hold_vbe):
        vbe = np.select([since < 0, since < 12e-12, since < 300e-12, since < 310e-12],
                        [track_vbe + ripple, 0.6, 0.25, hold_vbe], 0.25)
        hold_node = 1.9 + 0.1 * np.cos(omega * t)
        return hold_node + vbe, hold_node

    qbp, holdp = junction(0.89, vbe_hold[0])
    qbn, holdn = junction(0.87, vbe_hold[1])
    ckp, ckn = split(core, 2.5)
    vectors = [("time", t), ("v(xdut.ckp)", ckp), ("v(xdut.ckn)", ckn), ("v(xdut.qbp)", qbp),
               ("v(xdut.qbn)", qbn)]
    if output == "out":
        vectors += [("v(outp)", outp), ("v(outn)", outn), ("v(xdut.holdp)", holdp),
                    ("v(xdut.holdn)", holdn)]
    else:
        # coreft reads the hold nodes themselves, so they carry the difference
        vectors += [("v(xdut.holdp)", holdp + difference / 2), ("v(xdut.holdn)", holdn - difference / 2)]
        vectors[3] = ("v(xdut.qbp)", qbp + difference / 2)
        vectors[4] = ("v(xdut.qbn)", qbn - difference / 2)
    write_raw(path, vectors)


@pytest.mark.parametrize("bench, output, vbe_hold", [("holdft", "out", (0.31, 0.36)),
                                                     ("holdft", "out", (0.36, 0.31)),
                                                     ("coreft", "hold", (0.31, 0.36))])
def test_feedthrough_figures(tmp_path, capsys, bench, output, vbe_hold):
    """holdft reads the outputs and coreft the hold nodes; Q1's worst side in both orders."""
    write_holdft(tmp_path / f"{bench}.raw", -40, 150, output=output, vbe_hold=vbe_hold)
    write_holdft(tmp_path / f"{bench}0.raw", -31, -30, output=output)
    code, out, err = run(tmp_path, bench, capsys)
    assert code == 0, err
    result = figures(out)
    assert result["ft_db"] == pytest.approx(-40.0, abs=0.01)
    assert result["ft_phase_deg"] == pytest.approx(150.0, abs=0.1)
    assert result["ft_untrimmed_db"] == pytest.approx(-31.0, abs=0.01)
    assert result["q1_vbe_hold_v"] == pytest.approx(0.36, abs=1e-6)
    assert result["q1_vbe_track_v"] == pytest.approx(0.87, abs=1e-3)
    assert result["q1_off_margin_v"] == pytest.approx(0.51, abs=1e-3)


def test_holdft_needs_both_runs(tmp_path, capsys):
    write_holdft(tmp_path / "holdft.raw", -40, 150)
    code, out, err = run(tmp_path, "holdft", capsys)
    assert code != 0 and out == ""
    assert "holdft0.raw" in err


def test_holdft_needs_a_single_edge(tmp_path, capsys):
    write_holdft(tmp_path / "holdft.raw", -40, 150, second_edge=True)
    write_holdft(tmp_path / "holdft0.raw", -31, -30)
    code, out, err = run(tmp_path, "holdft", capsys)
    assert code != 0 and out == ""
    assert "2 track-to-hold crossings, exactly one expected" in err


def test_coreft_needs_the_hold_nodes(tmp_path, capsys):
    write_holdft(tmp_path / "coreft.raw", -38, 100)
    write_holdft(tmp_path / "coreft0.raw", -30, 10)
    plot = post.read_plot(tmp_path / "coreft.raw")
    write_raw(tmp_path / "coreft.raw",
              [(name, plot[name]) for name in plot.names if name != "v(xdut.holdn)"])
    code, out, err = run(tmp_path, "coreft", capsys)
    assert code != 0 and out == ""
    assert "v(xdut.holdn)" in err


# droop

def wiggle(phase, wiggle_mv):
    """A settling wiggle of peak-to-peak wiggle_mv over the 15 to 40 ps window, none outside it."""
    inside = np.clip((phase - 15e-12) / 25e-12, 0, 1)
    return wiggle_mv * 1e-3 / 2 * np.sin(3 * np.pi * inside)


def write_droop(path, differential_mv, common_mv=30.0, pins_mv=150.0, worst_cycle=20,
                wiggle_mv=0.0):
    """Hold nodes that fall together by common_mv and apart by differential_mv per hold phase,
    after a 29 mV pedestal that ends just before the window, with a differential wiggle of
    wiggle_mv in cycle worst_cycle and half of it in the others."""
    t = np.arange(0, 2.7e-9, 0.1e-12)
    phase = core_phase(t)
    cycle = np.floor((t - FIRST_FALL - CORE_DELAY) / PERIOD).astype(int)
    in_hold = phase < PERIOD / 2

    # cycle 5 settles and is left out; cycle worst_cycle is the worst one used
    differential = np.where(cycle == worst_cycle, differential_mv, 0.6 * differential_mv)
    differential = np.where(cycle == 5, 9.0, differential)

    edge = np.clip((phase - 10e-12) / 2e-12, 0, 1)
    pedestal = 29e-3 * (1 - np.cos(np.pi * edge)) / 2
    tracking = 0.05 * np.sin(2 * np.pi * 1.3e9 * t)
    ramp = phase / 50e-12 * 1e-3
    common = 1.85 - pedestal - common_mv * ramp
    shake = wiggle(phase, np.where(cycle == worst_cycle, wiggle_mv, wiggle_mv / 2))
    holdp = np.where(in_hold, common + 0.05 - differential * ramp / 2 + shake / 2, 1.9 + tracking)
    holdn = np.where(in_hold, common - 0.05 + differential * ramp / 2 - shake / 2, 1.8 - tracking)

    pins = np.where(t < 1.5e-9, 0.0, pins_mv * 1e-3 + 0.002 * np.sin(2 * np.pi * 10e9 * t))
    inp, inn = split(pins, 2.5)
    off = (phase > 12e-12) & (phase < 43e-12)
    ic_p = np.where(off, 0.3e-6, 1e-3)
    ic_n = np.where(off, -0.45e-6, 1e-3)
    vectors = [("time", t), ("v(xdut.holdp)", holdp), ("v(xdut.holdn)", holdn), ("v(inp)", inp),
               ("v(inn)", inn), ("i(@q.xdut.xcore.xq3p.qnpn13g2[ic])", ic_p),
               ("i(@q.xdut.xcore.xq3n.qnpn13g2[ic])", ic_n)]
    vectors += clock_vectors(t, "xdut.ck", FIRST_FALL + CORE_DELAY)
    write_raw(path, vectors)


@pytest.mark.parametrize("positive, negative", [(1.0, 0.7), (0.7, 1.0)])
def test_droop_is_differential_and_the_larger_polarity(tmp_path, capsys, positive, negative):
    write_droop(tmp_path / "droop_pos.raw", positive)
    write_droop(tmp_path / "droop_neg.raw", negative, pins_mv=-150.0)
    code, out, err = run(tmp_path, "droop", capsys)
    assert code == 0, err
    result = figures(out)
    assert result["droop_mv"] == pytest.approx(1.0, abs=0.01)
    assert result["droop_pos_mv"] == pytest.approx(positive, abs=0.01)
    assert result["droop_neg_mv"] == pytest.approx(negative, abs=0.01)
    assert result["cm_droop_mv"] == pytest.approx(30.0, abs=0.05)
    assert result["pin_diff_pos_mv"] == pytest.approx(150.0, abs=0.01)
    assert result["pin_diff_neg_mv"] == pytest.approx(-150.0, abs=0.01)
    assert result["offtrack_ua"] == pytest.approx(0.45)
    assert result["droop_pp_mv"] == pytest.approx(0.5, abs=0.005)


@pytest.mark.parametrize("positive, negative", [(0.8, 0.5), (0.5, 0.8)])
def test_droop_peak_to_peak_of_a_wiggle(tmp_path, capsys, positive, negative):
    """A wiggle on a ramp: the slope reads the ramp alone, the peak-to-peak both."""
    write_droop(tmp_path / "droop_pos.raw", 0.4, wiggle_mv=positive)
    write_droop(tmp_path / "droop_neg.raw", 0.3, pins_mv=-150.0, wiggle_mv=negative)
    code, out, err = run(tmp_path, "droop", capsys)
    assert code == 0, err
    result = figures(out)

    # each run's worst cycle over the window, on a fine grid: ramp plus wiggle
    phase = np.linspace(15e-12, 40e-12, 100001)
    expected = max(np.ptp(-ramp * 1e-3 * phase / 50e-12 + wiggle(phase, size))
                   for ramp, size in ((0.4, positive), (0.3, negative))) * 1e3
    assert result["droop_pp_mv"] == pytest.approx(expected, abs=0.01)
    assert result["droop_pp_mv"] > 0.8


@pytest.mark.parametrize("pins_mv", [0.0, 150.0])
def test_droop_fails_when_the_negative_run_misses_its_input(tmp_path, capsys, pins_mv):
    write_droop(tmp_path / "droop_pos.raw", 1.0)
    write_droop(tmp_path / "droop_neg.raw", 1.0, pins_mv=pins_mv)
    code, out, err = run(tmp_path, "droop", capsys)
    assert code != 0 and out == ""
    assert "droop_neg.raw: the pins see" in err


def test_droop_fails_on_too_few_crossings(tmp_path, capsys):
    write_droop(tmp_path / "droop_pos.raw", 1.0)
    write_droop(tmp_path / "droop_neg.raw", 1.0, pins_mv=-150.0)
    truncate(tmp_path / "droop_neg.raw", 2.0e-9)
    code, out, err = run(tmp_path, "droop", capsys)
    assert code != 0 and out == ""
    assert "crossings" in err


# acq

ACQ_STEP = 2.065e-9


def write_acq(folder, first_error_mv, sign=-1, output_step_mv=360.0, pins_step_mv=300.0):
    t = jittered_grid(3.2e-9, 0.5e-12, seed=6)
    pins = -pins_step_mv / 2e3 + pins_step_mv * 1e-3 * np.clip((t - ACQ_STEP + 10e-12) / 20e-12, 0, 1)
    inp, inn = split(pins, 2.4)

    # one held value per pin clock cycle, changing 5 ps after each crossing; the sample after
    # the step is short by first_error_mv and the ones after it settle
    sample = np.floor((t - FIRST_FALL - 5e-12) / PERIOD)
    first = np.floor((ACQ_STEP - FIRST_FALL) / PERIOD) + 1
    final = output_step_mv / 2e3
    held = np.select([sample < first, sample == first, sample == first + 1],
                     [-final, final - first_error_mv * 1e-3, final - 0.3e-3], final)
    outp, outn = split(sign * held, 1.6)
    write_raw(folder / "acq.raw", [("time", t), ("v(outp)", outp), ("v(outn)", outn),
                                   ("v(inp)", inp), ("v(inn)", inn)]
              + clock_vectors(t, "ckin", FIRST_FALL))


@pytest.mark.parametrize("sign", [-1, 1])
def test_acq_error_of_the_first_sample(tmp_path, capsys, sign):
    write_acq(tmp_path, 1.8, sign=sign)
    code, out, err = run(tmp_path, "acq", capsys)
    assert code == 0, err
    result = figures(out)
    assert result["acq_error_pct"] == pytest.approx(0.5, abs=1e-6)
    assert result["pin_step_mv"] == pytest.approx(300.0, abs=1e-6)
    assert result["held_step_mv"] == pytest.approx(sign * 360.0, abs=1e-6)


def test_acq_fails_when_the_output_does_not_move(tmp_path, capsys):
    write_acq(tmp_path, 0.0, output_step_mv=20.0)
    code, out, err = run(tmp_path, "acq", capsys)
    assert code != 0 and out == ""
    assert "did not reach it" in err


def test_acq_fails_on_a_record_too_short_for_the_final_value(tmp_path, capsys):
    write_acq(tmp_path, 1.8)
    truncate(tmp_path / "acq.raw", 2.9e-9)
    code, out, err = run(tmp_path, "acq", capsys)
    assert code != 0 and out == ""
    assert "after it" in err


# track

def write_track(folder, gain, ends=(lambda freq: 1 / (1 + 1j * freq / 20e9),) * 2):
    freq = np.logspace(7, 11, 161)
    for name, response in (("track", gain), ("track0", ends[0]), ("track15", ends[1])):
        outp, outn = split(response(freq), 1.0)
        write_raw(folder / f"{name}.raw", [("frequency", freq.astype(complex)), ("v(outp)", outp),
                                           ("v(outn)", outn)], plotname="AC Analysis")


TRACK_FREQ = np.logspace(7, 11, 161)


def flat_gain(response):
    """Mean gain from 0.3 to 1 GHz on the track bench's grid."""
    band = TRACK_FREQ[(TRACK_FREQ >= 0.3e9) & (TRACK_FREQ <= 1e9)]
    return float(np.mean(np.abs(response(band))))


def test_track_one_pole(tmp_path, capsys):
    def response(freq):
        return 1.2 / (1 + 1j * freq / 14e9)

    write_track(tmp_path, response)
    code, out, err = run(tmp_path, "track", capsys)
    assert code == 0, err
    result = figures(out)
    # |H| = flat / sqrt(2) at f = 14 GHz * sqrt(2 * 1.2^2 / flat^2 - 1)
    flat = flat_gain(response)
    assert result["bw_ghz"] == pytest.approx(14.0 * math.sqrt(2 * 1.44 / flat ** 2 - 1), rel=2e-3)
    assert result["peaking_db"] == 0
    assert result["gain_db"] == pytest.approx(20 * math.log10(1.2), abs=1e-4)
    assert result["lf_sag_db"] == pytest.approx(20 * math.log10(1.2 / flat), abs=1e-4)


@pytest.mark.parametrize("sag_db", [-0.33, 0.5])
def test_track_low_frequency_sag(tmp_path, capsys, sag_db):
    """A thermal step of sag_db, mostly gone by 0.3 GHz, and a pole at 15 GHz; the flat band
    sets the bandwidth, so the sag must not move it."""
    depth = 10 ** (sag_db / 20) - 1

    def response(freq):
        return 0.9 * (1 + depth / (1 + 1j * freq / 60e6)) / (1 + 1j * freq / 15e9)

    write_track(tmp_path, response)
    code, out, err = run(tmp_path, "track", capsys)
    assert code == 0, err
    result = figures(out)
    expected = 20 * math.log10(abs(response(10e6)) / flat_gain(response))
    assert expected == pytest.approx(sag_db, abs=0.03)
    assert result["lf_sag_db"] == pytest.approx(expected, abs=1e-4)
    assert result["bw_ghz"] == pytest.approx(15.0, rel=4e-3)
    assert result["peaking_db"] == 0


def test_track_ends_of_the_array(tmp_path, capsys):
    write_track(tmp_path, lambda freq: 1 / (1 + 1j * freq / 15e9),
                (lambda freq: 1 / (1 + 1j * freq / 16e9), lambda freq: 1 / (1 + 1j * freq / 13e9)))
    code, out, err = run(tmp_path, "track", capsys)
    assert code == 0, err
    result = figures(out)
    assert result["bw_code0_ghz"] == pytest.approx(16.0, rel=2e-3)
    assert result["bw_code15_ghz"] == pytest.approx(13.0, rel=2e-3)


def test_track_needs_both_array_ends(tmp_path, capsys):
    write_track(tmp_path, lambda freq: 1 / (1 + 1j * freq / 15e9))
    (tmp_path / "track15.raw").unlink()
    code, out, err = run(tmp_path, "track", capsys)
    assert code != 0 and out == ""
    assert "track15.raw" in err


def test_track_needs_an_ac_plot(tmp_path, capsys):
    freq = np.logspace(7, 11, 11)
    write_raw(tmp_path / "track.raw", [("frequency", freq), ("v(outp)", freq),
                                       ("v(outn)", freq)])
    code, out, err = run(tmp_path, "track", capsys)
    assert code != 0 and out == ""
    assert "not an AC analysis" in err


# sparam

SPARAM_FREQ = np.logspace(7, math.log10(5e9), 41)


def write_sparam(folder, z_p, z_n, z_single_in_differential):
    rng = np.random.default_rng(7)

    def into_pin():
        return 0.01 * np.exp(1j * rng.uniform(-3, 3, len(SPARAM_FREQ)))

    def ac_file(name, v_p, v_n, i_p, i_n):
        # the sources' currents flow into their + pins, out of the DUT's pins
        write_raw(folder / name, [("frequency", SPARAM_FREQ.astype(complex)), ("v(inp)", v_p),
                                  ("v(inn)", v_n), ("i(vsp)", -i_p), ("i(vsn)", -i_n)],
                  plotname="AC Analysis")

    current = into_pin()
    ac_file("sparam_p.raw", z_p * current, 0.1 * z_p * current, current, -0.1 * current)
    current = into_pin()
    ac_file("sparam_n.raw", 0.1 * z_n * current, z_n * current, -0.1 * current, current)
    current = into_pin()
    z = z_single_in_differential
    ac_file("sparam_d.raw", z * current, -z * current, current, -current)


def reflection_db(impedance, reference=50.0):
    return 20 * math.log10(abs((impedance - reference) / (impedance + reference)))


@pytest.mark.parametrize("z_p, z_n", [(100.0, 40.0), (40.0, 70.0)])
def test_sparam_worst_pin_in_both_orders(tmp_path, capsys, z_p, z_n):
    write_sparam(tmp_path, z_p, z_n, 60.0)
    code, out, err = run(tmp_path, "sparam", capsys)
    assert code == 0, err
    result = figures(out)
    assert result["s11_db"] == pytest.approx(max(reflection_db(z_p), reflection_db(z_n)),
                                             abs=1e-4)
    assert result["sdd11_db"] == pytest.approx(reflection_db(120.0, 100.0), abs=1e-4)


def test_sparam_needs_all_three_runs(tmp_path, capsys):
    write_sparam(tmp_path, 100.0, 40.0, 60.0)
    (tmp_path / "sparam_d.raw").unlink()
    code, out, err = run(tmp_path, "sparam", capsys)
    assert code != 0 and out == ""
    assert "sparam_d.raw" in err


# noise

def write_noise(folder, ac_freq=None):
    freq = np.logspace(6, 11, 51)
    ac_freq = freq if ac_freq is None else ac_freq
    pins = 0.5 * np.exp(-1j * ac_freq / 3e10)
    output = 2.0 * pins * np.exp(-1j * ac_freq / 1e10)
    inp, inn = split(pins, 0.0)
    outp, outn = split(output, 0.0)
    write_plots(folder / "noise.raw", [
        ("Noise Spectral Density Curves",
         [("frequency", freq), ("onoise_spectrum", np.full(len(freq), 20e-9))]),
        ("AC Analysis", [("frequency", ac_freq.astype(complex)), ("v(inp)", inp),
                         ("v(inn)", inn), ("v(outp)", outp), ("v(outn)", outn)]),
    ])


def test_noise_referred_to_the_pins(tmp_path, capsys):
    write_noise(tmp_path)
    code, out, err = run(tmp_path, "noise", capsys)
    assert code == 0, err
    assert figures(out)["vn_uvrms"] == pytest.approx(math.sqrt(1e-16 * (10e9 - 10e6)) * 1e6)
    assert any("estimate from .noise" in line and "=" not in line for line in out.splitlines())


def test_noise_on_a_shifted_ac_grid(tmp_path, capsys):
    write_noise(tmp_path, ac_freq=np.logspace(6, 11, 51) * 1.01)
    code, out, err = run(tmp_path, "noise", capsys)
    assert code == 0, err
    assert figures(out)["vn_uvrms"] == pytest.approx(math.sqrt(1e-16 * (10e9 - 10e6)) * 1e6, rel=1e-3)


def test_noise_needs_an_ac_sweep_over_the_band(tmp_path, capsys):
    write_noise(tmp_path, ac_freq=np.logspace(8, 11, 31))
    code, out, err = run(tmp_path, "noise", capsys)
    assert code != 0 and out == ""
    assert "does not cover" in err


# step

def write_step(folder, gain):
    t = np.arange(0, 600e-12, 0.1e-12)
    pins = 0.02 * np.clip((t - 100e-12) / 5e-12, 0, 1)
    omega, zeta = 2 * np.pi * 20e9, 0.5
    since = np.maximum(t - 102.5e-12, 0)
    response = 1 - np.exp(-zeta * omega * since) / math.sqrt(1 - zeta ** 2) * np.sin(
        omega * math.sqrt(1 - zeta ** 2) * since + math.acos(zeta))
    inp, inn = split(pins, 2.5)
    bufp, bufn = split(gain * pins[0] + gain * 0.02 * response, 2.0)
    write_raw(folder / "step.raw", [("time", t), ("v(inp)", inp), ("v(inn)", inn),
                                    ("v(bufp)", bufp), ("v(bufn)", bufn)])


@pytest.mark.parametrize("gain", [-0.8, 1.3])
def test_step_overshoot_either_sign(tmp_path, capsys, gain):
    write_step(tmp_path, gain)
    code, out, err = run(tmp_path, "step", capsys)
    assert code == 0, err
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75))
    assert figures(out)["overshoot_pct"] == pytest.approx(expected, abs=0.05)


# duty

DUTY_DECK = """* duty run folder case, shaped like the duty bench's run.sp
.include cells.spice
.subckt duty_channel bufp bufn cq vcc gnd
xef bufp bufn qbp qbn vcc gnd ronhold_efdiff
xcore qbp qbn holdp holdn cq vcc gnd ronhold_core
xout holdp holdn outp outn vcc gnd ronhold_outbuf
.ends duty_channel
Vvcc vcc 0 3.3
xch0 bufp0 bufn0 cq0 vcc 0 duty_channel
xch1 bufp1 bufn1 cq1 vcc 0 duty_channel
xch2 bufp2 bufn2 cq2 vcc 0 duty_channel
xch3 bufp3 bufn3 cq3 vcc 0 duty_channel
xcq cq vcc 0 ronhold_cqdrop
.end
"""

DUTY_CELLS = """* cells of the duty case
.subckt ronhold_efdiff inp inn outp outn vcc gnd
XQFp cf inp fp gnd npn13G2 nx=4
XQCn outp vcas cdn gnd npn13G2 nx=4
.ends ronhold_efdiff
.subckt ronhold_core inp inn holdp holdn cq vcc gnd
XQ1p cq inp holdp gnd npn13g2 nx=6
XQ1n cq inn holdn gnd npn13g2 nx=6
.ends ronhold_core
.subckt ronhold_outbuf inp inn outp outn vcc gnd
XQFp vcc inp outp gnd npn13G2 nx=4
.ends ronhold_outbuf
.subckt ronhold_cqdrop cq vcc gnd
RQ vcc cq 51
.ends ronhold_cqdrop
"""

DUTY_HOLD_DROPS = (0.08, 0.07, 0.06, 0.09)
DUTY_LIFTS = (0.0, 0.02, 0.01, 0.03)


def write_duty(folder, follower_vce=1.55, follower_channel=1, worst_side="n",
               drops=DUTY_HOLD_DROPS, lifts=DUTY_LIFTS, offsets=(0, 100e-12, 200e-12, 300e-12),
               track=50e-12, frames=20):
    """Four channels in frames of 400 ps, channel k tracking from offsets[k], the first three
    frames before cq has dropped. Each local cq sits drops[k] under vcc in hold and 0.35 V in its
    own track, the join 0.2 V under vcc; the higher hold node of channel k is lifted by lifts[k],
    one efdiff follower sees follower_vce and every outbuf follower 2.3 V. Returns each channel's
    largest and least Q1 V_CE over the last 16 frames."""
    (folder / "run.sp").write_text(DUTY_DECK)
    (folder / "cells.spice").write_text(DUTY_CELLS)
    t = jittered_grid(frames * 400e-12 + 130e-12, 0.5e-12, seed=8)
    vcc = np.full(len(t), 3.3)
    swing = 0.1 * np.sin(2 * np.pi * 4.84375e9 * t)
    low, high = (1.90, 1.95) if worst_side == "n" else (1.95, 1.90)
    join = 3.3 - 0.2 + 0.01 * np.sin(2 * np.pi * 10e9 * t)
    vectors = [("time", t), ("v(vcc)", vcc), ("v(cq)", join)]
    last = (t >= 15e-12 + (frames - 16) * 400e-12) & (t <= 15e-12 + frames * 400e-12)
    q1, q1_least = [], []
    for channel, (drop, lift, offset) in enumerate(zip(drops, lifts, offsets)):
        phase = np.mod(t - 15e-12 - offset, 400e-12)
        edges = [0, 10e-12, track - 10e-12, track + 10e-12, 390e-12, 400e-12]
        ckp, ckn = split(np.interp(phase, edges, [0, 0.2, 0.2, -0.2, -0.2, 0]), 2.5)
        cq = vcc - np.where(t < 3 * 400e-12, 0.0, np.where(phase < track, 0.35, drop))
        holdp, holdn = high + swing, low - swing
        if worst_side == "n":
            holdp = holdp + lift
        else:
            holdn = holdn + lift
        follower = follower_vce if channel == follower_channel else 1.0
        prefix = f"xch{channel}"
        vectors += [(f"v({prefix}.ckp)", ckp), (f"v({prefix}.ckn)", ckn), (f"v(cq{channel})", cq),
                    (f"v({prefix}.holdp)", holdp), (f"v({prefix}.holdn)", holdn),
                    (f"v({prefix}.xef.cf)", np.full(len(t), 3.0)),
                    (f"v({prefix}.xef.fp)", np.full(len(t), 3.0 - follower)),
                    (f"v({prefix}.qbp)", np.full(len(t), 2.6)),
                    (f"v({prefix}.xef.cdn)", np.full(len(t), 1.6)),
                    (f"v({prefix}.outp)", np.full(len(t), 1.0))]
        hold_node, other = (holdn, holdp) if worst_side == "n" else (holdp, holdn)
        q1.append(float(np.max((cq - hold_node)[last])))
        q1_least.append(float(np.min((cq - other)[last])))
    write_raw(folder / "duty.raw", vectors)
    return q1, q1_least


@pytest.mark.parametrize("follower_vce, follower_channel, worst_side, drops, lifts",
                         [(1.55, 1, "n", DUTY_HOLD_DROPS, DUTY_LIFTS),
                          (1.20, 3, "p", DUTY_HOLD_DROPS, DUTY_LIFTS[::-1]),
                          (1.20, 0, "n", DUTY_HOLD_DROPS[::-1], DUTY_LIFTS[::-1])])
def test_duty_figures(tmp_path, capsys, follower_vce, follower_channel, worst_side, drops, lifts):
    q1, q1_least = write_duty(tmp_path, follower_vce, follower_channel, worst_side, drops, lifts)
    code, out, err = run(tmp_path, "duty", capsys)
    assert code == 0, err
    result = figures(out)
    lines = out.splitlines()

    # the least hold drop gives the largest Q1 V_CE and the largest ripple
    worst = int(np.argmin(drops))
    deepest = int(np.argmax(drops))
    for channel, drop in enumerate(drops):
        assert q1[channel] == pytest.approx(3.3 - drop - 1.8, abs=2e-3)
        assert result[f"q1_vce_max_ch{channel}_v"] == pytest.approx(q1[channel], abs=1e-5)
    assert result["q1_vce_max_v"] == pytest.approx(q1[worst], abs=1e-5)
    assert f"worst Q1: xch{worst}.xcore.xq1{worst_side}" in lines
    if follower_vce > max(q1):
        assert result["vce_max_v"] == pytest.approx(follower_vce, abs=1e-5)
        assert f"worst HBT: xch{follower_channel}.xef.xqfp" in lines
    else:
        assert result["vce_max_v"] == pytest.approx(q1[worst], abs=1e-5)
        assert f"worst HBT: xch{worst}.xcore.xq1{worst_side}" in lines

    # the highest hold node in track gives the least Q1 V_CE
    least = int(np.argmax(lifts))
    other_side = "p" if worst_side == "n" else "n"
    assert q1_least[least] == pytest.approx(3.3 - 0.35 - 2.05 - lifts[least], abs=2e-3)
    assert result["q1_vce_min_v"] == pytest.approx(min(q1_least), abs=1e-5)
    assert f"least Q1: xch{least}.xcore.xq1{other_side}" in lines

    assert result["cq_drop_v"] == pytest.approx(0.2, abs=1e-3)
    local = drops[deepest] + (0.35 - drops[deepest]) * 50 / 400
    assert result["cq_local_drop_max_v"] == pytest.approx(local, abs=1e-3)
    assert f"largest local cq drop: channel {deepest}" in lines
    assert result["cq_ripple_max_v"] == pytest.approx(0.35 - drops[worst], abs=1e-6)
    assert f"largest local cq ripple: channel {worst}" in lines
    assert result["track_ps"] == pytest.approx(50.0, abs=0.1)
    assert result["frames"] == 16
    assert result["devices"] == 16


def test_duty_fails_at_half_duty(tmp_path, capsys):
    write_duty(tmp_path, track=200e-12)
    code, out, err = run(tmp_path, "duty", capsys)
    assert code != 0 and out == ""
    assert "channel 0 tracks for 200.0 ps" in err


def test_duty_fails_on_a_short_record(tmp_path, capsys):
    write_duty(tmp_path, frames=12)
    code, out, err = run(tmp_path, "duty", capsys)
    assert code != 0 and out == ""
    assert "17 needed" in err


@pytest.mark.parametrize("offsets, message", [
    ((0, 200e-12, 100e-12, 300e-12), "channel 1 tracks 200.0 ps after channel 0, not 100"),
    ((0, 100e-12, 200e-12, 250e-12), "channel 3 tracks 250.0 ps after channel 0, not 300"),
    ((0, 100e-12, 200e-12, 0), "channel 3 tracks 0.0 ps after channel 0, not 300")])
def test_duty_fails_on_a_wrong_phase_order(tmp_path, capsys, offsets, message):
    write_duty(tmp_path, offsets=offsets)
    code, out, err = run(tmp_path, "duty", capsys)
    assert code != 0 and out == ""
    assert message in err


@pytest.mark.parametrize("file, line, message", [
    ("run.sp", "xch2 bufp2 bufn2 cq2 vcc 0 duty_channel\n", "no HBT xch2.xcore.xq1p"),
    ("cells.spice", "XQ1n cq inn holdn gnd npn13g2 nx=6\n", "no HBT xch0.xcore.xq1n")])
def test_duty_fails_without_a_channel_or_a_follower(tmp_path, capsys, file, line, message):
    write_duty(tmp_path)
    netlist = tmp_path / file
    netlist.write_text(netlist.read_text().replace(line, ""))
    code, out, err = run(tmp_path, "duty", capsys)
    assert code != 0 and out == ""
    assert message in err


@pytest.mark.parametrize("vector", ["v(cq)", "v(cq3)", "v(xch2.ckp)"])
def test_duty_fails_without_a_vector(tmp_path, capsys, vector):
    write_duty(tmp_path)
    plot = post.read_plot(tmp_path / "duty.raw")
    write_raw(tmp_path / "duty.raw", [(name, plot[name]) for name in plot.names if name != vector])
    code, out, err = run(tmp_path, "duty", capsys)
    assert code != 0 and out == ""
    assert vector[2:-1] in err


# every bench

@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_missing_files_fail(tmp_path, capsys, bench):
    code, out, err = run(tmp_path, bench, capsys)
    assert code != 0 and out == ""
    assert "missing" in err and ".raw" in err


@pytest.mark.parametrize("bench, name", [("function", "function"), ("droop", "droop_pos"),
                                         ("step", "step"), ("acq", "acq")])
def test_garbled_files_fail(tmp_path, capsys, bench, name):
    (tmp_path / f"{name}.raw").write_bytes(b"Title: x\nPlotname: y\nthis is not a header\n")
    code, out, err = run(tmp_path, bench, capsys)
    assert code != 0 and out == ""
    assert "garbled" in err


def test_nan_in_a_used_vector_fails(tmp_path, capsys):
    write_step(tmp_path, 1.0)
    plot = post.read_plot(tmp_path / "step.raw")
    vectors = [(name, plot[name].copy()) for name in plot.names]
    vectors[3][1][2000] = np.nan
    write_raw(tmp_path / "step.raw", vectors)
    code, out, err = run(tmp_path, "step", capsys)
    assert code != 0 and out == ""
    assert "v(bufp)" in err and "NaN" in err


def test_command_line_with_signoff_dir(tmp_path):
    write_track(tmp_path, lambda freq: 1.2 / (1 + 1j * freq / 14e9))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "ronhold.post", "track"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["bw_ghz", "peaking_db", "gain_db", "lf_sag_db", "bw_code0_ghz",
                                                  "bw_code15_ghz"]
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)

    environment["SIGNOFF_DIR"] = str(tmp_path / "elsewhere")
    result = subprocess.run([sys.executable, "-m", "ronhold.post", "track"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == ""
    result = subprocess.run([sys.executable, "-m", "ronhold.post", "track", "--dir",
                             str(tmp_path)], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr


def test_sfdr_settle_cycles_from_the_run(tmp_path, capsys, monkeypatch):
    """A run with settle_cycles=150 skips that many cycles; a record too short for it must fail."""
    write_sfdr(tmp_path)
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code == 0, err
    monkeypatch.setenv("SIGNOFF_SETTLE_CYCLES", "150")
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code != 0 and out == ""
    assert "crossings" in err
    monkeypatch.setenv("SIGNOFF_SETTLE_CYCLES", "15.5")
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code != 0 and out == ""
    assert "whole number" in err
