import math

import numpy as np
import pytest

from ronhold import measure
from ronhold.measure import MeasurementError
from ronhold.netlist import Hbt
from waves import jittered_grid

TONE_HZ = 4.84375e9


def db(ratio):
    return 20 * math.log10(ratio)


def amplitude(dbc):
    return 10 ** (dbc / 20)


# crossings

def test_crossings_falling_and_rising():
    t = np.linspace(0, 1e-9, 2001)
    x = np.sin(2 * np.pi * 3e9 * t + 0.2)
    falling = measure.crossings(t, x, falling=True)
    rising = measure.crossings(t, x, falling=False)
    period = 1 / 3e9
    first_falling = (np.pi - 0.2) / (2 * np.pi * 3e9)
    assert falling[0] == pytest.approx(first_falling, abs=1e-14)
    assert np.allclose(np.diff(falling), period, atol=1e-14)
    assert rising[0] == pytest.approx(first_falling + period / 2, abs=1e-14)


def test_crossings_reject_nan_and_bad_time():
    t = np.linspace(0, 1, 11)
    x = np.linspace(1, -1, 11)
    x[4] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.crossings(t, x)
    with pytest.raises(MeasurementError, match="does not increase"):
        measure.crossings(t[::-1], np.linspace(1, -1, 11))


def test_step_time_both_signs():
    t = np.linspace(0, 100e-12, 1001)
    ramp = np.clip((t - 40e-12) / 10e-12, 0, 1)
    assert measure.step_time(t, 0.2 + 0.02 * ramp) == pytest.approx(45e-12, abs=1e-15)
    assert measure.step_time(t, 0.2 - 0.02 * ramp) == pytest.approx(45e-12, abs=1e-15)
    with pytest.raises(MeasurementError):
        measure.step_time(t, np.full_like(t, 0.2))


# held SNDR

def held_reads(hd3_dbc=None, noise_rms=0.0, seed=3):
    edges = np.arange(64) * 100e-12 + 7e-12
    times = np.concatenate((edges + 30e-12, edges + 50e-12))
    omega = 2 * np.pi * 1.40625e9
    values = 0.15 * np.cos(omega * times + 0.7) + 0.01
    if hd3_dbc is not None:
        values += 0.15 * amplitude(hd3_dbc) * np.cos(3 * omega * times - 0.4)
    values += noise_rms * np.random.default_rng(seed).standard_normal(len(times))
    return times, values


def test_held_sndr_with_known_distortion():
    times, values = held_reads(hd3_dbc=-40)
    assert measure.held_sndr_db(times, values, 1.40625e9) == pytest.approx(40.0, abs=0.01)


def test_held_sndr_with_known_noise():
    noise_rms = 0.15 / math.sqrt(2) * amplitude(-30)
    times, values = held_reads(noise_rms=noise_rms)
    assert measure.held_sndr_db(times, values, 1.40625e9) == pytest.approx(30.0, abs=1.5)


def test_held_sndr_rejects_short_dead_and_nan_records():
    times, values = held_reads(hd3_dbc=-40)
    with pytest.raises(MeasurementError, match="at least 16"):
        measure.held_sndr_db(times[:15], values[:15], 1.40625e9)
    with pytest.raises(MeasurementError):
        measure.held_sndr_db(times, np.zeros_like(values), 1.40625e9)
    values[5] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.held_sndr_db(times, values, 1.40625e9)


# coherent SFDR

def coherent_tone(hd2_dbc, hd3_dbc, count=64, cycles=31):
    angle = 2 * np.pi * cycles * np.arange(count) / count
    return (0.02 + 0.15 * np.cos(angle + 0.3)
            + 0.15 * amplitude(hd2_dbc) * np.cos(2 * angle + 1.1)
            + 0.15 * amplitude(hd3_dbc) * np.cos(3 * angle - 0.4))


@pytest.mark.parametrize("hd2, hd3, expected", [(-50, -45, 45.0), (-45, -50, 45.0),
                                                (-50, -55, 50.0), (-62, -57, 57.0)])
def test_sfdr_picks_the_largest_spur(hd2, hd3, expected):
    assert measure.coherent_sfdr_db(coherent_tone(hd2, hd3), 31) == pytest.approx(
        expected, abs=0.01)


def test_sfdr_rejects_bad_records():
    with pytest.raises(MeasurementError, match="power of two"):
        measure.coherent_sfdr_db(coherent_tone(-50, -45)[:63], 31)
    with pytest.raises(MeasurementError, match="coprime"):
        measure.coherent_sfdr_db(coherent_tone(-50, -45, cycles=30), 30)
    with pytest.raises(MeasurementError, match="coprime"):
        measure.coherent_sfdr_db(coherent_tone(-50, -45), 32)
    with pytest.raises(MeasurementError, match="not the largest"):
        measure.coherent_sfdr_db(coherent_tone(3, -45), 31)
    samples = coherent_tone(-50, -45)
    samples[10] = np.inf
    with pytest.raises(MeasurementError, match="NaN or inf"):
        measure.coherent_sfdr_db(samples, 31)


# tone fit and feedthrough

def feedthrough_record(ft_dbc, phase_deg, edge=500e-12):
    t = jittered_grid(1.2e-9, 0.4e-12)
    omega = 2 * np.pi * TONE_HZ
    track = 0.02 + 3e6 * t + 0.15 * np.cos(omega * t + math.radians(40))
    hold = (0.05 - 2e7 * t
            + 0.15 * amplitude(ft_dbc) * np.cos(omega * t + math.radians(40 + phase_deg)))
    return t, np.where(t < edge, track, hold), edge


def test_tone_fit_amplitude_and_phase():
    t, x, edge = feedthrough_record(-40, 150)
    amplitude_fit, phase = measure.tone_fit(t, x, TONE_HZ, 50e-12, 450e-12)
    assert amplitude_fit == pytest.approx(0.15, rel=1e-9)
    assert phase == pytest.approx(40.0, abs=1e-6)
    assert measure.tone_vpp_mv(t, x, TONE_HZ, 50e-12, 450e-12) == pytest.approx(300.0, rel=1e-9)


@pytest.mark.parametrize("ft_dbc, phase", [(-40, 150), (-34, -20)])
def test_feedthrough_ratio_and_phase(ft_dbc, phase):
    t, x, edge = feedthrough_record(ft_dbc, phase)
    span = 2 / TONE_HZ
    ft_db, ft_phase = measure.feedthrough_db(t, x, TONE_HZ,
                                             (edge - 20e-12 - span, edge - 20e-12),
                                             (edge + 100e-12, edge + 100e-12 + span))
    assert ft_db == pytest.approx(ft_dbc, abs=1e-6)
    assert ft_phase == pytest.approx(phase, abs=1e-4)


def test_feedthrough_rejects_window_outside_record():
    t, x, edge = feedthrough_record(-40, 150)
    span = 2 / TONE_HZ
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.feedthrough_db(t, x, TONE_HZ, (edge - 20e-12 - span, edge - 20e-12),
                               (edge + 400e-12, edge + 400e-12 + span))


# droop

def droop_record(slope_sign=-1):
    t = np.arange(0, 150e-12, 0.1e-12)
    crossing = 20e-12
    since = t - crossing
    ramp = slope_sign * 3.0e-3 / 50e-12 * since

    # pedestal from 10 to 12 ps after the crossing, back to track at 50 ps
    edge = np.clip((since - 10e-12) / 2e-12, 0, 1)
    pedestal = -29e-3 * (1 - np.cos(np.pi * edge)) / 2
    back_to_track = np.where(since > 50e-12, 0.1, 0.0)
    return t, 1.2 + ramp + pedestal + back_to_track, crossing


@pytest.mark.parametrize("slope_sign", [-1, 1])
def test_droop_of_a_known_ramp(slope_sign):
    t, v, crossing = droop_record(slope_sign)
    assert measure.droop_mv(t, v, crossing) == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("shift", [-2e-12, 2e-12])
def test_droop_window_shift(shift):
    t, v, crossing = droop_record()
    assert abs(measure.droop_mv(t, v, crossing + shift) - 3.0) < 0.3


def test_droop_rejects_window_past_the_record():
    t, v, crossing = droop_record()
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.droop_mv(t, v, 140e-12)


def test_peak_current_and_mean_level():
    t = np.linspace(0, 100e-12, 1001)
    small = np.where((t > 20e-12) & (t < 60e-12), 0.4e-6, 2e-3)
    large = np.where((t > 20e-12) & (t < 60e-12), -0.9e-6, -3e-3)
    windows = [(25e-12, 35e-12), (45e-12, 55e-12)]
    assert measure.peak_current_ua(t, [small, large], windows) == pytest.approx(0.9)
    assert measure.peak_current_ua(t, [large, small], windows) == pytest.approx(0.9)
    level = 0.15 + 0.01 * np.sin(2 * np.pi * 1e11 * t)
    assert measure.mean_level_mv(t, level, 0, 100e-12) == pytest.approx(150.0, abs=1e-6)


# Q1 off margin

def q1_record(hold_peak, track_level):
    t = jittered_grid(110e-12, 0.2e-12, seed=3)
    in_hold = t < 50e-12
    vbe = np.where(in_hold, np.where(t < 10e-12, 0.7, 0.3 + (hold_peak - 0.3) * (t > 30e-12) * (t < 32e-12)),
                   track_level + 0.02 * np.sin(2 * np.pi * 40e9 * (t - 75e-12)))
    emitter = 1.9 + 0.1 * np.sin(2 * np.pi * 4.84375e9 * t)
    return t, emitter + vbe, emitter


@pytest.mark.parametrize("order", [0, 1])
def test_q1_off_margin_takes_the_worst_follower(order):
    t, base_a, emitter_a = q1_record(0.38, 0.90)
    _, base_b, emitter_b = q1_record(0.33, 0.86)
    junctions = [(base_a, emitter_a), (base_b, emitter_b)][::1 - 2 * order]
    hold, track, margin = measure.q1_off_margin(t, junctions, [(15e-12, 50e-12)], [(75e-12, 100e-12)])
    assert hold == pytest.approx(0.38, abs=1e-9)
    assert track == pytest.approx(0.86, abs=1e-3)
    assert margin == pytest.approx(0.48, abs=1e-3)


def test_q1_off_margin_rejects_missing_windows_and_bad_vectors():
    t, base, emitter = q1_record(0.38, 0.90)
    with pytest.raises(MeasurementError, match="no followers"):
        measure.q1_off_margin(t, [(base, emitter)], [], [(75e-12, 100e-12)])
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.q1_off_margin(t, [(base, emitter)], [(15e-12, 50e-12)], [(75e-12, 120e-12)])
    with pytest.raises(MeasurementError, match="NaN"):
        measure.q1_off_margin(t, [(base, emitter * np.nan)], [(15e-12, 50e-12)], [(75e-12, 100e-12)])


# S11

FREQ = np.logspace(7, math.log10(5e9), 41)


def pin(impedance, seed=5):
    current = 0.01 * np.exp(1j * np.random.default_rng(seed).uniform(-3, 3, len(FREQ)))
    return impedance * current, current


def test_s11_of_known_impedances():
    assert measure.s11_db(*pin(np.full(len(FREQ), 50.01))) < -60
    assert measure.s11_db(*pin(np.full(len(FREQ), 100.0))) == pytest.approx(db(1 / 3), abs=1e-9)
    assert measure.s11_db(*pin(np.full(len(FREQ), 25.0))) == pytest.approx(db(1 / 3), abs=1e-9)


def test_s11_picks_the_worst_frequency_in_both_orders():
    rising = 50 + 1j * 2 * np.pi * FREQ * 1e-9
    worst = db(abs((rising[-1] - 50) / (rising[-1] + 50)))
    assert measure.s11_db(*pin(rising)) == pytest.approx(worst, abs=1e-9)
    falling = rising[::-1]
    assert measure.s11_db(*pin(falling)) == pytest.approx(worst, abs=1e-9)


def test_sdd11_of_known_impedances():
    for single, expected in ((100.0, db(1 / 3)), (75.0, db(50 / 250))):
        vp, ip = pin(np.full(len(FREQ), single))
        assert measure.sdd11_db(vp, -vp, ip, -ip) == pytest.approx(expected, abs=1e-9)


def test_s11_rejects_missing_current():
    v, i = pin(np.full(len(FREQ), 100.0))
    with pytest.raises(MeasurementError):
        measure.s11_db(v, np.zeros_like(i))


# overshoot

def second_order_step(zeta, sign, t_step=100e-12):
    t = np.arange(0, 600e-12, 0.1e-12)
    omega = 2 * np.pi * 20e9
    since = np.maximum(t - t_step, 0)
    if zeta < 1:
        damped = omega * math.sqrt(1 - zeta ** 2)
        response = 1 - np.exp(-zeta * omega * since) / math.sqrt(1 - zeta ** 2) * np.sin(
            damped * since + math.acos(zeta))
    else:
        response = 1 - (1 + omega * since) * np.exp(-omega * since)
    return t, 0.3 + sign * 0.02 * response, t_step


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_of_a_second_order_step(sign):
    t, x, t_step = second_order_step(0.5, sign)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert measure.overshoot_pct(t, x, t_step) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_no_overshoot_when_critically_damped(sign):
    t, x, t_step = second_order_step(1.0, sign)
    assert measure.overshoot_pct(t, x, t_step) == pytest.approx(0.0, abs=1e-6)


def test_overshoot_rejects_step_in_final_window():
    t, x, _ = second_order_step(0.5, 1)
    with pytest.raises(MeasurementError):
        measure.overshoot_pct(t, x, 550e-12)


# bandwidth and peaking

def test_bandwidth_of_one_pole():
    freq = np.logspace(8, 11, 61)
    gain = 2 / (1 + 1j * freq / 12e9)
    assert measure.bandwidth_ghz(freq, gain) == pytest.approx(12.0, rel=5e-3)
    assert measure.peaking_db(freq, gain) == 0.0
    assert measure.gain_db(freq, gain) == pytest.approx(db(abs(gain[0])), abs=1e-9)
    assert measure.gain_db(freq, gain) == pytest.approx(db(2), abs=1e-3)


def test_bandwidth_and_peaking_of_second_order():
    freq = np.logspace(8, 11, 301)
    quality = 1.0
    x = freq / 10e9
    gain = 1 / (1 - x ** 2 + 1j * x / quality)
    bandwidth = 10 * math.sqrt(1 - 1 / (2 * quality ** 2)
                               + math.sqrt((1 - 1 / (2 * quality ** 2)) ** 2 + 1))
    peaking = -db(math.sqrt(1 - 1 / (4 * quality ** 2)) / quality)
    assert measure.bandwidth_ghz(freq, gain) == pytest.approx(bandwidth, rel=5e-3)
    assert measure.peaking_db(freq, gain) == pytest.approx(peaking, abs=0.02)


def test_bandwidth_needs_a_sweep_past_the_corner():
    freq = np.logspace(8, 10, 41)
    with pytest.raises(MeasurementError, match="within 3 dB"):
        measure.bandwidth_ghz(freq, 1 / (1 + 1j * freq / 50e9))


# noise and power

def test_noise_of_a_flat_density():
    freq = np.logspace(6, 11, 51)
    density = np.full(len(freq), 10e-9)
    expected = math.sqrt(10e-9 ** 2 * (10e9 - 10e6)) * 1e6
    assert measure.integrated_noise_uvrms(freq, density, 10e6, 10e9) == pytest.approx(expected)


def test_noise_with_window_off_the_grid():
    freq = np.logspace(6, 11, 37)
    density = np.sqrt(4e-26 * freq)
    expected = math.sqrt(4e-26 * (10e9 ** 2 - 10e6 ** 2) / 2) * 1e6
    assert measure.integrated_noise_uvrms(freq, density, 10e6, 10e9) == pytest.approx(
        expected, rel=1e-9)
    with pytest.raises(MeasurementError, match="outside"):
        measure.integrated_noise_uvrms(freq, density, 10e6, 1e12)


def test_power_on_a_variable_grid():
    # twice as many points in the first half, where the current is lower
    t = np.concatenate((np.linspace(0, 1e-9, 2001), np.linspace(1e-9, 2e-9, 1001)[1:]))
    current = np.where(t < 1e-9, -0.05, -0.09)
    voltage = np.full(len(t), 3.3)
    assert measure.mean_power_mw(t, voltage, current, 0, 2e-9) == pytest.approx(231.0, rel=1e-3)
    assert measure.mean_power_mw(t, voltage, current, 1.2e-9, 2e-9) == pytest.approx(297.0)


# Vce

def test_max_vce_in_both_orders():
    t = np.linspace(0, 1e-9, 11)
    holdp = 1.9 + 0.1 * np.sin(1e10 * t)
    vectors = {"v(vcc)": np.full(len(t), 3.3),
               "v(xdut.holdp)": holdp,
               "v(xdut.tail)": np.full(len(t), 0.8)}
    follower = Hbt("xdut.xq1p", "vcc", "xdut.holdp")
    tail = Hbt("xdut.xtail", "xdut.tail", "0")
    for devices in ([follower, tail], [tail, follower]):
        value, name = measure.max_vce(vectors, devices)
        assert name == "xdut.xq1p"
        assert value == pytest.approx(3.3 - holdp.min())

    vectors["v(xdut.tail)"] = np.full(len(t), 1.6)
    for devices in ([follower, tail], [tail, follower]):
        assert measure.max_vce(vectors, devices) == ("xdut.xtail", pytest.approx(1.6))[::-1]


# junctions by phase

def test_device_extreme_by_phase_in_both_orders():
    t = np.linspace(0, 1e-9, 101)
    track = np.sin(2 * np.pi * 5e9 * t) > 0
    vectors = {"v(ckn)": np.full(len(t), 2.4),
               "v(casp)": np.where(track, 2.2, 1.8),
               "v(casn)": np.where(track, 2.0, 1.9),
               "v(tail)": np.full(len(t), 1.0)}
    steering_p = Hbt("xq5p", "casp", "tail", "ckn")
    steering_n = Hbt("xq5n", "casn", "tail", "ckn")
    for devices in ([steering_p, steering_n], [steering_n, steering_p]):
        assert measure.device_extreme(vectors, devices, "vbc", where=track) == (
            pytest.approx(0.4), "xq5n")
        assert measure.device_extreme(vectors, devices, "vbc", where=~track) == (
            pytest.approx(0.6), "xq5p")
        assert measure.device_extreme(vectors, devices, "vce", largest=False, where=~track) == (
            pytest.approx(0.8), "xq5p")
        assert measure.device_extreme(vectors, devices, "vce", largest=False) == (
            pytest.approx(0.8), "xq5p")


def test_device_extreme_rejects_bad_input():
    t = np.linspace(0, 1e-9, 11)
    vectors = {"v(c)": np.full(len(t), 2.0), "v(b)": np.full(len(t), 1.5)}
    with pytest.raises(MeasurementError, match="no base net"):
        measure.device_extreme(vectors, [Hbt("xq", "c", "0")], "vbc")
    with pytest.raises(MeasurementError, match="no voltage for net e"):
        measure.device_extreme(vectors, [Hbt("xq", "c", "e", "b")], "vce")
    with pytest.raises(MeasurementError, match="phase has 5 samples"):
        measure.device_extreme(vectors, [Hbt("xq", "c", "0", "b")], "vbc",
                               where=np.ones(5, dtype=bool))
    with pytest.raises(MeasurementError, match="no finite"):
        measure.device_extreme(vectors, [Hbt("xq", "c", "0", "b")], "vbc",
                               where=np.zeros(len(t), dtype=bool))
    with pytest.raises(MeasurementError, match="no devices"):
        measure.device_extreme(vectors, [], "vce")


# feedthrough at the read instant

def held_record(ratio, gain=-1.5, droop=2e-3, delay=6e-12):
    """Pins, a held differential with a known feedthrough from 15 ps after each crossing,
    and the crossings and reads of 64 hold phases."""
    t = jittered_grid(7e-9, 0.5e-12, seed=9)
    omega = 2 * np.pi * TONE_HZ

    def pins(times):
        return 0.15 * np.cos(omega * times + 0.4)

    crossings = 0.3e-9 + 100e-12 * np.arange(64)
    phase = np.mod(t - 0.3e-9, 100e-12)
    crossing = t - phase
    fed = np.where(phase > 15e-12, ratio * gain * (pins(t) - pins(crossing + 15e-12)), 0.0)
    held = np.where(phase < 50e-12, gain * pins(crossing - delay) + fed - droop * phase / 50e-12,
                    gain * pins(t - delay))
    return t, held, pins(t), crossings, crossings + 38e-12


@pytest.mark.parametrize("ratio", [0.0316, -0.0316, 0.01, -0.01])
def test_read_feedthrough_known_ratio(ratio):
    t, held, pins, crossings, reads = held_record(ratio)
    gain = measure.sampled_gain(t, pins, TONE_HZ, 0.3e-9, 6.7e-9, crossings,
                                measure.read_at(t, held, reads))
    assert gain == pytest.approx(-1.5, rel=0.03)
    found = measure.read_feedthrough(t, held, pins, crossings + 15e-12, reads, gain)
    assert db(abs(found)) == pytest.approx(db(abs(ratio)), abs=0.5)
    assert math.copysign(1, found) == math.copysign(1, ratio)
    # with the true gain, only the interpolation across the kink at 15 ps is left
    assert measure.read_feedthrough(t, held, pins, crossings + 15e-12, reads, -1.5) == (
        pytest.approx(ratio, rel=0.01))


def test_sampled_gain_sign():
    t, held, pins, crossings, reads = held_record(0.0, gain=1.2)
    assert measure.sampled_gain(t, pins, TONE_HZ, 0.3e-9, 6.7e-9, crossings,
                                measure.read_at(t, held, reads)) == pytest.approx(1.2, rel=1e-3)
    # a quarter period late, the sign cannot be told
    t, held, pins, crossings, reads = held_record(0.0, delay=0.25 / TONE_HZ)
    with pytest.raises(MeasurementError, match="sign is unknown"):
        measure.sampled_gain(t, pins, TONE_HZ, 0.3e-9, 6.7e-9, crossings,
                             measure.read_at(t, held, reads))


def test_read_feedthrough_rejects_a_still_hold_and_swapped_reads():
    t, held, pins, crossings, reads = held_record(0.0, droop=0.0)
    with pytest.raises(MeasurementError, match="does not move"):
        measure.read_feedthrough(t, held, pins, crossings + 15e-12, reads, -1.5)
    t, held, pins, crossings, reads = held_record(0.01)
    with pytest.raises(MeasurementError, match="before its start"):
        measure.read_feedthrough(t, held, pins, reads, crossings + 15e-12, -1.5)
    with pytest.raises(MeasurementError, match="does not increase"):
        measure.read_feedthrough(t[::-1], held, pins, crossings + 15e-12, reads, -1.5)
    with pytest.raises(MeasurementError, match="NaN"):
        measure.read_feedthrough(t, np.where(t > 1e-9, np.nan, held), pins,
                                 crossings + 15e-12, reads, -1.5)


# hold excursion

def test_excursion_of_a_wiggle_on_a_ramp():
    t = jittered_grid(200e-12, 0.1e-12, seed=5)
    crossing = 50e-12
    since = t - crossing
    inside = np.clip((since - 15e-12) / 25e-12, 0, 1)
    v = 1.2 - 2e-3 * since / 50e-12 + 0.4e-3 * np.sin(2 * np.pi * inside) + 0.1 * (since < 12e-12)
    fine = np.linspace(0, 1, 100001)
    expected = np.ptp(-2e-3 * (15e-12 + 25e-12 * fine) / 50e-12 + 0.4e-3 * np.sin(2 * np.pi * fine))
    assert measure.excursion_mv(t, v, crossing) == pytest.approx(expected * 1e3, abs=2e-3)
    assert measure.excursion_mv(t, -v, crossing) == pytest.approx(expected * 1e3, abs=2e-3)
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.excursion_mv(t, v, 180e-12)


# flat band

def test_flat_band_and_gain_at():
    freq = np.logspace(7, 11, 161)
    gain = np.where(freq < 0.1e9, 0.95, 1.0) / (1 + 1j * freq / 20e9)
    assert measure.flat_band(freq, gain, 0.3e9, 1e9) == pytest.approx(0.9994, abs=3e-4)
    assert measure.gain_at(freq, gain, 10e6) == pytest.approx(0.95, abs=1e-6)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        measure.gain_at(freq, gain, 1e6)
    with pytest.raises(MeasurementError, match="at least 3 needed"):
        measure.flat_band(freq, gain, 0.3e9, 0.31e9)
    with pytest.raises(MeasurementError, match="already 3 dB down"):
        measure.bandwidth_ghz(freq, np.where(freq < 0.1e9, 0.5, 1.0), reference=1.0, above=0)
