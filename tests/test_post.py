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


def core_phase(t):
    """Time since the core's latest track-to-hold crossing."""
    return np.mod(t - FIRST_FALL - CORE_DELAY, PERIOD)


def clock_vectors(t, prefix, first_fall):
    p, n = split(clock(t, first_fall), 2.5)
    return [(f"v({prefix}p)", p), (f"v({prefix}n)", n)]


# function

def write_function(folder, holds=True):
    t = jittered_grid(8.3e-9, 0.5e-12)
    omega = 2 * np.pi * FUNCTION_TONE

    def tone(times):
        return (0.15 * np.cos(omega * times + 0.5)
                + 0.15 * amplitude(-40) * np.cos(3 * omega * times - 1.0))

    def tracked(times):
        # The track phase carries a strong HD2, so reads in the wrong phase show it.
        return tone(times) + 0.15 * amplitude(-15) * np.cos(2 * omega * times)

    if holds:
        difference = np.where(core_phase(t) < PERIOD / 2, tone(t - core_phase(t)), tracked(t))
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
    assert result["reads"] == 128


def test_function_tracking_output_scores_low(tmp_path, capsys):
    write_function(tmp_path, holds=False)
    code, out, err = run(tmp_path, "function", capsys)
    assert code == 0, err
    spread = 2 * np.pi * FUNCTION_TONE * post.SECOND_READ_PS * 1e-12 / 2
    assert figures(out)["held_sndr_db"] == pytest.approx(-20 * math.log10(math.tan(spread)),
                                                         abs=0.05)


# sfdr

def write_sfdr(folder, pin_amplitude=0.15, worst_follower="p", q1_larger="n", hd2=-50, hd3=-45):
    for path in NETLIST_CASE.iterdir():
        shutil.copy(path, folder)
    t = jittered_grid(8.3e-9, 0.5e-12, seed=2)
    omega = 2 * np.pi * SFDR_TONE
    settled = t >= 1.6e-9

    def tone(times):
        angle = omega * times + 0.3
        return (0.15 * np.cos(angle) + 0.15 * amplitude(hd2) * np.cos(2 * angle + 1.1)
                + 0.15 * amplitude(hd3) * np.cos(3 * angle - 0.4))

    def tracked(times):
        return tone(times) + 0.15 * amplitude(-20) * np.cos(3 * omega * times)

    difference = np.where(core_phase(t) < PERIOD / 2, tone(t - core_phase(t)), tracked(t))
    outp, outn = split(difference, 2.2)
    inp, inn = split(pin_amplitude * np.cos(omega * t), 2.5)

    # supply: a 10 GHz ripple that averages out, and more current while settling
    ripple = 0.01 * np.sin(2 * np.pi * 10e9 * t)
    supply_current = -np.where(settled, 0.07 + ripple, 0.1)
    supply_voltage = 3.3 + 0.001 * np.cos(2 * np.pi * 10e9 * t)

    # hold nodes, with a deep dip while settling that the record must leave out
    swing = 0.06 * np.cos(omega * t)
    holdp = (1.90 if worst_follower == "p" else 1.92) + swing
    holdn = (1.92 if worst_follower == "p" else 1.90) - swing
    holdp = np.where((t > 0.5e-9) & (t < 0.6e-9), 1.0, holdp)

    # Q1 emitter currents: on in track, a spike at turn-off, leakage in hold
    phase = core_phase(t)
    in_hold = (phase > 5e-12) & (phase < 45e-12)
    turn_off = (phase > 1e-12) & (phase < 4e-12)
    leak_p, leak_n = (0.2e-6, 0.35e-6) if q1_larger == "n" else (0.35e-6, 0.2e-6)
    ie_p = np.where(in_hold, -leak_p, np.where(turn_off, -5e-6, -2e-3))
    ie_n = np.where(in_hold, leak_n, np.where(turn_off, -5e-6, -2e-3))

    vectors = [("time", t), ("v(outp)", outp), ("v(outn)", outn), ("v(inp)", inp),
               ("v(inn)", inn), ("v(vcc)", supply_voltage), ("i(vvcc)", supply_current),
               ("v(xdut.holdp)", holdp), ("v(xdut.holdn)", holdn),
               ("v(xdut.bufp)", np.full(len(t), 2.3)), ("v(xdut.bufn)", np.full(len(t), 2.3)),
               ("v(xdut.xcore.tail)", np.full(len(t), 1.0)),
               ("v(xdut.xcore.xarray.drive)", np.full(len(t), 2.0)),
               ("i(@q.xdut.xcore.xq1p.qnpn13g2[ie])", ie_p),
               ("i(@q.xdut.xcore.xq1n.qnpn13g2[ie])", ie_n)]
    vectors += clock_vectors(t, "ckin", FIRST_FALL)
    vectors += clock_vectors(t, "xdut.ck", FIRST_FALL + CORE_DELAY)
    write_raw(folder / "sfdr.raw", vectors)

    start = FIRST_FALL + post.SETTLE_CYCLES * PERIOD
    record = (t >= start) & (t <= start + 64 * PERIOD)
    return {"vce_p": 3.3 + 0.001 - holdp[record].min(), "vce_n": 3.3 + 0.001 - holdn[record].min()}


@pytest.mark.parametrize("worst_follower, q1_larger", [("p", "n"), ("n", "p")])
def test_sfdr_figures(tmp_path, capsys, worst_follower, q1_larger):
    expected = write_sfdr(tmp_path, worst_follower=worst_follower, q1_larger=q1_larger)
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code == 0, err
    result = figures(out)
    assert result["sfdr_db"] == pytest.approx(45.0, abs=0.01)
    assert result["power_mw"] == pytest.approx(231.0, rel=2e-3)
    assert result["pin_vpp_mv"] == pytest.approx(300.0, rel=1e-6)
    assert result["q1_hold_ua"] == pytest.approx(0.35)
    assert result["vce_max_v"] == pytest.approx(expected["vce_" + worst_follower], abs=2e-3)
    assert f"worst HBT: xdut.xcore.xq1{worst_follower}" in out.splitlines()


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
    plot = post.read_plot(tmp_path / "sfdr.raw")
    short = plot.scale <= 5e-9
    write_raw(tmp_path / "sfdr.raw", [(name, plot[name][short]) for name in plot.names])
    code, out, err = run(tmp_path, "sfdr", capsys)
    assert code != 0 and out == ""
    assert "crossings" in err


# holdft

def write_holdft(path, ft_dbc, phase_deg, second_edge=False, edge=520e-12):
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

    # Q1 leaks after turn-off; a spike before 5 ps and one after the window must not count
    since = t - edge
    ie_p = np.select([since < 0, since < 3e-12, since < 520e-12, since < 540e-12],
                     [-2e-3, -10e-6, -0.5e-6, -3e-6], -2e-3)
    ie_n = np.select([since < 0, since < 3e-12, since < 520e-12], [-2e-3, -10e-6, 0.8e-6],
                     -2e-3)
    ckp, ckn = split(core, 2.5)
    write_raw(path, [("time", t), ("v(outp)", outp), ("v(outn)", outn), ("v(xdut.ckp)", ckp),
                     ("v(xdut.ckn)", ckn), ("i(@q.xdut.xcore.xq1p.qnpn13g2[ie])", ie_p),
                     ("i(@q.xdut.xcore.xq1n.qnpn13g2[ie])", ie_n)])


def test_holdft_figures(tmp_path, capsys):
    write_holdft(tmp_path / "holdft.raw", -40, 150)
    write_holdft(tmp_path / "holdft0.raw", -31, -30)
    code, out, err = run(tmp_path, "holdft", capsys)
    assert code == 0, err
    result = figures(out)
    assert result["ft_db"] == pytest.approx(-40.0, abs=0.01)
    assert result["ft_phase_deg"] == pytest.approx(150.0, abs=0.1)
    assert result["ft_untrimmed_db"] == pytest.approx(-31.0, abs=0.01)
    assert result["q1_hold_ua"] == pytest.approx(0.8)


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


# droop

def write_droop(folder, larger="p"):
    t = np.arange(0, 2.7e-9, 0.1e-12)
    phase = core_phase(t)
    cycle = np.floor((t - FIRST_FALL - CORE_DELAY) / PERIOD).astype(int)
    in_hold = phase < PERIOD / 2

    # droop in mV per hold phase; cycle 5 settles and cycle 20 is the worst used one
    droop_p = np.where(cycle == 20, 2.9, 2.0)
    droop_n = np.full(len(t), 2.6)
    if larger == "n":
        droop_p, droop_n = droop_n, np.where(cycle == 20, 2.9, 2.0)
    droop_p = np.where(cycle == 5, 9.0, droop_p)

    edge = np.clip((phase - 10e-12) / 2e-12, 0, 1)
    pedestal = 29e-3 * (1 - np.cos(np.pi * edge)) / 2
    tracking = 0.05 * np.sin(2 * np.pi * 1.3e9 * t)

    def hold_node(droop, common):
        held = common - pedestal - droop * 1e-3 * phase / 50e-12
        return np.where(in_hold, held, common + tracking)

    pins = np.where(t < 1.5e-9, 0.0, 0.15 + 0.002 * np.sin(2 * np.pi * 10e9 * t))
    inp, inn = split(pins, 2.5)
    off = (phase > 12e-12) & (phase < 43e-12)
    ic_p = np.where(off, 0.3e-6, 1e-3)
    ic_n = np.where(off, -0.45e-6, 1e-3)
    vectors = [("time", t), ("v(xdut.holdp)", hold_node(droop_p, 1.9)),
               ("v(xdut.holdn)", hold_node(droop_n, 1.8)), ("v(inp)", inp), ("v(inn)", inn),
               ("i(@q.xdut.xcore.xq3p.qnpn13g2[ic])", ic_p),
               ("i(@q.xdut.xcore.xq3n.qnpn13g2[ic])", ic_n)]
    vectors += clock_vectors(t, "xdut.ck", FIRST_FALL + CORE_DELAY)
    write_raw(folder / "droop.raw", vectors)


@pytest.mark.parametrize("larger", ["p", "n"])
def test_droop_figures(tmp_path, capsys, larger):
    write_droop(tmp_path, larger)
    code, out, err = run(tmp_path, "droop", capsys)
    assert code == 0, err
    result = figures(out)
    assert result["droop_mv"] == pytest.approx(2.9, abs=0.01)
    assert result["pin_diff_mv"] == pytest.approx(150.0, abs=0.01)
    assert result["offtrack_ua"] == pytest.approx(0.45)


def test_droop_fails_on_too_few_crossings(tmp_path, capsys):
    write_droop(tmp_path)
    plot = post.read_plot(tmp_path / "droop.raw")
    short = plot.scale < 2.0e-9
    write_raw(tmp_path / "droop.raw", [(name, plot[name][short]) for name in plot.names])
    code, out, err = run(tmp_path, "droop", capsys)
    assert code != 0 and out == ""
    assert "crossings" in err


# track

def write_track(folder, gain, ends=(lambda freq: 1 / (1 + 1j * freq / 20e9),) * 2):
    freq = np.logspace(7, 11, 161)
    for name, response in (("track", gain), ("track0", ends[0]), ("track15", ends[1])):
        outp, outn = split(response(freq), 1.0)
        write_raw(folder / f"{name}.raw", [("frequency", freq.astype(complex)), ("v(outp)", outp),
                                           ("v(outn)", outn)], plotname="AC Analysis")


def test_track_one_pole(tmp_path, capsys):
    write_track(tmp_path, lambda freq: 1.2 / (1 + 1j * freq / 14e9))
    code, out, err = run(tmp_path, "track", capsys)
    assert code == 0, err
    result = figures(out)
    assert result["bw_ghz"] == pytest.approx(14.0, rel=2e-3)
    assert result["peaking_db"] == 0
    assert result["gain_db"] == pytest.approx(20 * math.log10(1.2), abs=1e-4)


def test_track_peaked(tmp_path, capsys):
    write_track(tmp_path, lambda freq: 0.9 / (1 - (freq / 12e9) ** 2 + 1j * freq / 12e9))
    code, out, err = run(tmp_path, "track", capsys)
    assert code == 0, err
    result = figures(out)
    assert result["bw_ghz"] == pytest.approx(12 * 1.27202, rel=2e-3)
    assert result["peaking_db"] == pytest.approx(1.2494, abs=0.02)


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


# every bench

@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_missing_files_fail(tmp_path, capsys, bench):
    code, out, err = run(tmp_path, bench, capsys)
    assert code != 0 and out == ""
    assert "missing" in err and ".raw" in err


@pytest.mark.parametrize("bench", ["function", "droop", "step"])
def test_garbled_files_fail(tmp_path, capsys, bench):
    (tmp_path / f"{bench}.raw").write_bytes(b"Title: x\nPlotname: y\nthis is not a header\n")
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
    assert [line.split(" = ")[0] for line in lines] == ["bw_ghz", "peaking_db", "gain_db", "bw_code0_ghz", "bw_code15_ghz"]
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
