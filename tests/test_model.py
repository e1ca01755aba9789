import math
import shutil

import numpy as np
import pytest

from ronhold import model, modelbench
from ronhold.raw import read_plot
from rawfile import write_raw

TONE = 4.84375e9
OMEGA = 2 * math.pi * TONE


# track response

def two_pole_response(freq, gain, f0, q):
    ratio = freq / f0
    return gain / (1 - ratio ** 2 + 1j * ratio / q)


def test_two_pole_recovers_gain_frequency_and_q():
    freq = np.logspace(7, np.log10(60e9), 160)
    response = two_pole_response(freq, -1.6, 20e9, 0.68) * np.exp(-2j * np.pi * freq * 5e-12)
    fit = model.two_pole(freq, response, 15e9)
    assert fit["gain"] == pytest.approx(1.6, rel=1e-6)
    assert fit["f0_hz"] == pytest.approx(20e9, rel=1e-6)
    assert fit["q_factor"] == pytest.approx(0.68, rel=1e-6)


def test_two_pole_bandwidth_of_a_butterworth_is_f0():
    assert model.bandwidth_hz(20e9, 1 / math.sqrt(2)) == pytest.approx(20e9)


def test_two_pole_refuses_a_response_that_rises():
    freq = np.logspace(7, 10, 40)
    with pytest.raises(model.ModelError, match="two-pole"):
        model.two_pole(freq, 1 + freq / 1e9, 1e10)


def test_two_pole_refuses_falling_frequencies():
    freq = np.logspace(10, 7, 40)
    with pytest.raises(model.ModelError, match="do not rise"):
        model.two_pole(freq, np.ones(40), 1e10)


# static curves

def test_static_curve_recovers_coefficients_and_hd3():
    x = np.linspace(-0.22, 0.22, 221)
    y = 0.3 - 1.64 * x + 0.456 * x ** 3 + 1.34 * x ** 5
    coefficients = model.static_curve(x, y, 0.2)
    assert coefficients == pytest.approx([-1.64, 0, 0.456, 0, 1.34], abs=1e-9)

    # third harmonic of a 0.15 V sine through the curve, from the sampled sine itself
    theta = 2 * np.pi * np.arange(64) / 64
    out = np.polynomial.polynomial.polyval(0.15 * np.cos(theta), [0] + coefficients)
    spectrum = np.abs(np.fft.rfft(out))
    expected = 20 * math.log10(spectrum[3] / spectrum[1])
    assert model.curve_hd3_db(coefficients, 0.15) == pytest.approx(expected, abs=1e-6)


def test_static_curve_needs_the_span():
    x = np.linspace(-0.1, 0.1, 101)
    with pytest.raises(model.ModelError, match="does not cover"):
        model.static_curve(x, x, 0.2)


# followers

def test_tail_current_and_a_halved_tail():
    assert model.tail_current(6.3e-3, 0.07e-3) == pytest.approx(6.23e-3)
    assert model.tail_current(3.15e-3 + 0.035e-3, 0.035e-3) == pytest.approx(3.15e-3)
    with pytest.raises(model.ModelError, match="I_T1"):
        model.tail_current(0.07e-3, 0.07e-3)


def test_hold_capacitance_and_a_halved_capacitor():
    freq = np.array([1e9, 2e9, 3e9])
    impedance = 1 / (1e-6 + 2j * np.pi * freq * 315e-15)
    assert model.hold_capacitance(freq, impedance) == pytest.approx(315e-15, rel=1e-9)
    assert model.hold_capacitance(freq, 2 * impedance) == pytest.approx(157.5e-15, rel=1e-9)


def test_hold_capacitance_refuses_an_inductive_node():
    freq = np.array([1e9, 2e9])
    with pytest.raises(model.ModelError, match="capacitive"):
        model.hold_capacitance(freq, 2j * np.pi * freq * 1e-9)


def test_equation4_against_a_hand_computed_value():
    # f_in 4.84375 GHz, A 0.118 V a side, C_H 315 fF, I_T1 6.2 mA, 27 C:
    # V_T = 1.380649e-23 * 300.15 / 1.602176634e-19 = 25.865 mV
    # i_CH = 2 pi * 4.84375e9 * 0.118 * 315e-15 = 1.13124 mA
    # A I_T1 = 0.118 * 6.2e-3 = 7.316e-4, V_T i_CH = 0.025865 * 1.13124e-3 = 2.9259e-5
    # D = 0.025865 * 1.13124e-3^3 / (12 * 6.2e-3^2 * (7.316e-4 + 2.9259e-5))
    #   = 3.7443e-11 / (4.6128e-4 * 7.6086e-4) = 1.0669e-4
    value = model.equation4_hd3(4.84375e9, 0.118, 315e-15, 6.2e-3, 27)
    assert value == pytest.approx(1.0669e-4, rel=1e-3)

    # a doubled C_H or a halved I_T1 moves the term by well over 10 dB
    for doubled in (model.equation4_hd3(4.84375e9, 0.118, 630e-15, 6.2e-3, 27),
                    model.equation4_hd3(4.84375e9, 0.118, 315e-15, 3.1e-3, 27)):
        assert 20 * math.log10(doubled / value) > 10


def test_equation4_per_side_matches_the_printed_form_at_the_differential_amplitude():
    # the printed form, A I_T1 / 2 with A the differential amplitude, gives the same term
    vt = model.thermal_voltage(27)
    charge = 2 * math.pi * 4.84375e9 * 0.118 * 315e-15
    printed = vt * charge ** 3 / (12 * 6.2e-3 ** 2 * (0.236 * 6.2e-3 / 2 + vt * charge))
    assert model.equation4_hd3(4.84375e9, 0.118, 315e-15, 6.2e-3, 27) == pytest.approx(printed, rel=1e-12)


# track-to-hold term

def synthetic_samples(gain=0.985, aperture=-0.14, k2=0.0, k3=-0.06, ks=0.58, count=32):
    times = 50e-12 + 100e-12 * np.arange(count)
    x = 0.236 * np.cos(OMEGA * times + 0.3)
    slope = -0.236 * OMEGA * np.sin(OMEGA * times + 0.3)
    held = gain * x + aperture * slope / OMEGA + k2 * x ** 2 + k3 * x ** 3 + ks * x ** 2 * slope / OMEGA + 0.01
    return x, slope, held


def test_track_to_hold_recovers_its_terms():
    x, slope, held = synthetic_samples()
    fit = model.track_to_hold(x, slope, held, OMEGA)
    assert fit["t2h_gain"] == pytest.approx(0.985, rel=1e-6)
    assert fit["t2h_slope"] == pytest.approx(-0.14, rel=1e-6)
    assert fit["t2h_k3"] == pytest.approx(-0.06, rel=1e-5)
    assert fit["t2h_ks"] == pytest.approx(0.58, rel=1e-6)
    assert fit["t2h_residual_v"] < 1e-12


def test_track_to_hold_sees_a_doubled_term():
    single = model.track_to_hold(*synthetic_samples(), OMEGA)
    double = model.track_to_hold(*synthetic_samples(k3=-0.12, ks=1.16), OMEGA)
    change = model.track_to_hold_hd3_db(double, 0.236) - model.track_to_hold_hd3_db(single, 0.236)
    assert change == pytest.approx(20 * math.log10(2), abs=0.01)


def test_track_to_hold_refuses_too_few_samples():
    x, slope, held = synthetic_samples(count=8)
    with pytest.raises(model.ModelError, match="at least 12"):
        model.track_to_hold(x, slope, held, OMEGA)


def test_track_to_hold_refuses_a_garbled_record():
    x, slope, held = synthetic_samples()
    held[5] = np.nan
    with pytest.raises(model.ModelError, match="NaN"):
        model.track_to_hold(x, slope, held, OMEGA)


# EMF referral and gain at the tone

def test_emf_amplitude_from_the_pins_response():
    assert model.emf_amplitude(0.15, 0.48) == pytest.approx(0.3125)
    assert model.emf_amplitude(0.15, 0.48 * np.exp(-0.4j)) == pytest.approx(0.3125)
    with pytest.raises(model.ModelError, match="pins over EMF"):
        model.emf_amplitude(0.15, 0.0)


def test_scaled_curve_keeps_its_shape_and_sign():
    curve = [-1.1 * 1.035, 0.02, 0.5 * 1.035, 0.0, -0.3]
    scaled = model.scaled_curve(curve, 1.1)
    assert scaled[0] == pytest.approx(-1.1)
    assert scaled[2] == pytest.approx(0.5)
    assert model.curve_hd3_db(scaled, 0.2) == pytest.approx(model.curve_hd3_db(curve, 0.2), abs=1e-9)
    with pytest.raises(model.ModelError, match="gain at the tone"):
        model.scaled_curve(curve, 0.0)


def write_track_results(folder, pins_cubic=0.0, dc_excess=0.035):
    """Block results of a chain whose inbuf is 1.2 (e - 0.4 e^3) from the EMF e at the tone.

    The pins are 0.48 e + pins_cubic e^3, inbuf's DC gain is dc_excess above its gain at the
    tone, efdiff is 1.5 b - 2 b^3 at the tone (also high by dc_excess at DC), and the track
    response from the EMF to the bases is a two-pole at 30 GHz with Q 0.7.
    """
    emf = np.linspace(-0.44, 0.44, 221)
    pins = 0.48 * emf + pins_cubic * emf ** 3
    buffer = 1.2 * (1 + dc_excess) * (emf - 0.4 * emf ** 3)
    base = (1 + dc_excess) * (1.5 * buffer - 2 * buffer ** 3)
    vectors = [("v-sweep", emf / 2), ("v(sp)", emf / 2), ("v(sn)", -emf / 2)]
    for name, values, common in (("inp", pins, 2.4), ("xdut.bufp", buffer, 2.7), ("xdut.qbp", base, 1.9)):
        vectors += [(f"v({name})", common + values / 2), (f"v({name[:-1]}n)", common - values / 2)]
    write_raw(folder / "model_static.raw", vectors, "DC transfer characteristic")

    freq = np.logspace(7, np.log10(60e9), 160)
    ratio = freq / 30e9
    shape = 1 / (1 - ratio ** 2 + 1j * ratio / 0.7)
    responses = {"inp": 0.48 * np.ones_like(freq), "xdut.bufp": 1.2 * np.ones_like(freq),
                 "xdut.qbp": 1.8 * shape, "xdut.holdp": 1.75 * shape, "outp": 1.8 * shape}
    vectors = [("frequency", freq.astype(complex)), ("v(sp)", 0.5 + 0j * freq), ("v(sn)", -0.5 + 0j * freq)]
    for name, response in responses.items():
        vectors += [(f"v({name})", response / 2 + 0j), (f"v({name[:-1]}n)", -response / 2 + 0j)]
    write_raw(folder / "model_ac.raw", vectors, "AC Analysis")

    write_raw(folder / "model_op.raw", [("v(xdut.bufp)", np.array([2.7])), ("v(xdut.bufn)", np.array([2.7]))],
              "Operating Point")
    noise_freq = np.logspace(np.log10(5e6), np.log10(20e9), 100)
    write_raw(folder / "model_noise.raw", [("frequency", noise_freq), ("onoise_spectrum", 1e-9 * np.ones(100))],
              "Noise Spectral Density Curves")


def test_track_results_refer_inbuf_to_the_emf_at_the_gain_of_the_tone(tmp_path):
    write_track_results(tmp_path, pins_cubic=0.05)
    track = modelbench.track_results(tmp_path)
    # inbuf against the EMF, whatever the pins do, at its gain at the tone
    assert track["emf_amplitude_v"] == pytest.approx(0.15 / 0.48, rel=1e-6)
    assert track["inbuf"] == pytest.approx([1.2, 0, -0.48, 0, 0], abs=1e-6)
    assert track["inbuf_dc_excess_pct"] == pytest.approx(3.5, abs=1e-4)
    assert track["buffer_amplitude_v"] == pytest.approx(1.2 * 0.15 / 0.48, rel=1e-6)

    # efdiff at its gain at the tone, less the two-pole's own magnitude there
    assert track["efdiff"][0] == pytest.approx(1.5, rel=1e-4)
    assert track["efdiff"][2] / track["efdiff"][0] == pytest.approx(-2 / 1.5, rel=1e-4)
    assert track["efdiff_dc_excess_pct"] == pytest.approx(3.5, abs=1e-3)
    assert track["track"]["f0_hz"] == pytest.approx(30e9, rel=1e-6)


def test_track_results_without_the_emf_fail(tmp_path):
    write_track_results(tmp_path)
    plot = read_plot(tmp_path / "model_static.raw")
    write_raw(tmp_path / "model_static.raw", [(name, plot[name]) for name in plot.names
                                              if name not in ("v(sp)", "v(sn)")], "DC transfer characteristic")
    with pytest.raises(ValueError, match="v\\(sp\\)"):
        modelbench.track_results(tmp_path)


# output stage

def synthetic_outputs(gain=1.02, aperture=0.05, k2=0.01, k3=-0.35, ks=0.2, count=24):
    times = 50e-12 + 100e-12 * np.arange(count)
    held = 0.25 * np.cos(OMEGA * times + 0.3)
    slope = -0.25 * OMEGA * np.sin(OMEGA * times + 0.3)
    output = gain * held + aperture * slope / OMEGA + k2 * held ** 2 + k3 * held ** 3 \
        + ks * held ** 2 * slope / OMEGA - 0.02
    return held, slope, output


def test_output_stage_recovers_a_cubic_and_its_phase():
    fit = model.output_stage(*synthetic_outputs(), OMEGA)
    assert fit["out_gain"] == pytest.approx(1.02, rel=1e-6)
    assert fit["out_k3"] == pytest.approx(-0.35, rel=1e-5)
    assert fit["out_ks"] == pytest.approx(0.2, rel=1e-5)
    assert fit["out_residual_v"] < 1e-12

    # third harmonic A^3 (k3 + j ks) / 4 against A (g + j s) + A^3 (3 k3 + j ks) / 4
    dbc, degrees = model.term_hd3(fit["out_gain"], fit["out_slope"], fit["out_k3"], fit["out_ks"], 0.25)
    third = complex(-0.35, 0.2) * 0.25 ** 3 / 4
    fundamental = complex(1.02, 0.05) * 0.25 + complex(-1.05, 0.2) * 0.25 ** 3 / 4
    assert dbc == pytest.approx(20 * math.log10(abs(third / fundamental)), abs=1e-6)
    assert degrees == pytest.approx(math.degrees(np.angle(third) - 3 * np.angle(fundamental)) % 360, abs=1e-6)


def test_output_stage_term_reads_true_on_a_sampled_tone():
    # the same term on a coherent record read sample by sample gives the same HD3 and phase
    theta = 2 * np.pi * 31 * np.arange(64) / 64 + 0.7
    held, slope = 0.25 * np.cos(theta), -0.25 * OMEGA * np.sin(theta)
    output = 1.02 * held + 0.05 * slope / OMEGA - 0.35 * held ** 3 + 0.2 * held ** 2 * slope / OMEGA
    assert model.node_hd3(output, 31) == pytest.approx(model.term_hd3(1.02, 0.05, -0.35, 0.2, 0.25), abs=0.05)


def test_output_stage_refuses_swapped_inputs():
    held, slope, output = synthetic_outputs()
    with pytest.raises(model.ModelError, match="swapped"):
        model.output_stage(slope, held, output, OMEGA)


def test_output_stage_refuses_missing_input():
    held, slope, output = synthetic_outputs()
    with pytest.raises(model.ModelError, match="values, 24 expected"):
        model.output_stage(held, slope, output[:-3], OMEGA)
    with pytest.raises(model.ModelError, match="at least 12"):
        model.output_stage([], [], [], OMEGA)
    output[4] = np.nan
    with pytest.raises(model.ModelError, match="NaN"):
        model.output_stage(held, slope, output, OMEGA)


# HD3 at a node

def test_node_hd3_reads_a_known_third_harmonic_and_its_phase():
    n = np.arange(64)
    theta = 2 * np.pi * 31 * n / 64 + 1.1
    for degrees in (0.0, 35.0, 144.0, 192.0, 300.0):
        samples = 0.3 + 0.24 * np.cos(theta) + 0.24 * 10 ** (-52 / 20) * np.cos(3 * theta + math.radians(degrees)) \
            + 1e-4 * np.cos(2 * theta)
        dbc, found = model.node_hd3(samples, 31)
        assert dbc == pytest.approx(-52, abs=1e-6)
        assert (found - degrees + 180) % 360 - 180 == pytest.approx(0, abs=1e-6)


def test_node_hd3_phase_does_not_move_with_the_sampling_instants():
    # a pure delay of the whole record leaves the phase alone; an inversion too
    n = np.arange(64)
    readings = []
    for delay, sign in ((0.0, 1), (0.37, 1), (1.9, -1)):
        theta = 2 * np.pi * 31 * n / 64 - delay
        readings.append(model.node_hd3(sign * (np.cos(theta) - 0.003 * np.cos(3 * theta)), 31))
    for dbc, degrees in readings:
        assert dbc == pytest.approx(20 * math.log10(0.003), abs=1e-6)
        assert degrees == pytest.approx(180, abs=1e-6)


def test_node_hd3_refuses_a_garbled_record():
    n = np.arange(64)
    with pytest.raises(model.ModelError, match="not the largest"):
        model.node_hd3(0.01 * np.cos(2 * np.pi * 31 * n / 64) + np.cos(2 * np.pi * 5 * n / 64), 31)
    with pytest.raises(model.ModelError, match="power of two"):
        model.node_hd3(np.cos(2 * np.pi * 31 * np.arange(60) / 64), 31)
    with pytest.raises(model.ModelError, match="coprime"):
        model.node_hd3(np.cos(2 * np.pi * 32 * n / 64), 32)


# hold

def test_feedthrough_line():
    codes = np.array([0, 5, 10, 15])
    ratios = (0.037 - 0.028j) + codes * (-0.006 + 0.0035j)
    line = model.feedthrough_line(codes, ratios)
    assert line["ft0_re"] == pytest.approx(0.037)
    assert line["ft1_im"] == pytest.approx(0.0035)
    assert model.feedthrough_db(line, 0) == pytest.approx(20 * math.log10(abs(0.037 - 0.028j)))


def test_feedthrough_needs_two_codes():
    with pytest.raises(model.ModelError, match="two different codes"):
        model.feedthrough_line([3, 3], [0.01, 0.02])


def test_droop_rate_and_noise():
    assert model.droop_rate(-2e6, 0.2) == pytest.approx(1e7)
    with pytest.raises(model.ModelError, match="non-zero"):
        model.droop_rate(-2e6, 0.0)
    assert model.noise_at_hold(320, -1.6) == pytest.approx(512e-6)


# block results read by the bench

def test_missing_block_result_fails_clearly(tmp_path):
    with pytest.raises(ValueError, match="missing or unreadable raw file .*model_static.raw"):
        modelbench.track_results(tmp_path)


def test_garbled_block_result_fails_clearly(tmp_path):
    (tmp_path / "model_static.raw").write_text("Title: garbled\nNo. Variables: x\n")
    with pytest.raises(ValueError):
        modelbench.track_results(tmp_path)


def test_core_currents_line():
    assert modelbench.currents("x\nmodel_core_currents 0.0063 7.4E-05\n") == (0.0063, 7.4e-05)
    with pytest.raises(modelbench.BenchError, match="0 model_core_currents lines"):
        modelbench.currents("the core run stopped early\n")
    with pytest.raises(modelbench.BenchError, match="not numbers"):
        modelbench.currents("model_core_currents 0.0063 nan(ind)\n")


def test_bench_without_signoff_says_so(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main(["--fit-only"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_inline_drops_the_cells_that_signoff_supplies(tmp_path):
    (tmp_path / "block.spice").write_text(".subckt block a b\nR1 a b 1\n.ends block\n")
    (tmp_path / "top.spice").write_text("* top\n.include block.spice\n.subckt top a\nxb a 0 block\n.ends top\n")
    (tmp_path / "deck.sp").write_text("* deck\n.include top.spice\nxt n top\n.end\n")
    lines = modelbench.inline(tmp_path / "deck.sp", {"block"})
    assert not any("R1" in line for line in lines)
    assert ".subckt top a" in lines


# the model in Icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")


def linear_parameters():
    parameters = {"f0_hz": 20e9, "q_factor": 0.7, "temp_c": 27.0, "c_hold_f": 1e-18, "i_tail_a": 6e-3,
                  "omega_fit": OMEGA, "trim_code": 3, "droop_rate": 0.0, "noise_v": 0.0, "seed": 1,
                  "t2h_gain": 1.0, "t2h_slope": 0.0, "t2h_k2": 0.0, "t2h_k3": 0.0, "t2h_ks": 0.0,
                  "ft0_re": 0.0, "ft0_im": 0.0, "ft1_re": 0.0, "ft1_im": 0.0,
                  "out_gain": 1.0, "out_slope": 0.0, "out_k2": 0.0, "out_k3": 0.0, "out_ks": 0.0}
    for block in ("inbuf", "efdiff"):
        parameters.update({f"{block}_c1": 1.0, f"{block}_c2": 0.0, f"{block}_c3": 0.0,
                           f"{block}_c4": 0.0, f"{block}_c5": 0.0})
    return parameters


def chain_stimulus():
    return modelbench.stimulus(0.15, 50e-12, 8.7e-12, 47.5e-12, 16, 64)


@needs_icarus
def test_model_with_no_distortion_has_no_spur(tmp_path):
    modelbench.compile_model(tmp_path)
    rows = modelbench.run_model(tmp_path, "linear", linear_parameters(), chain_stimulus())
    assert modelbench.record_sfdr(rows) > 100


@needs_icarus
def test_model_carries_inbufs_third_order_term(tmp_path):
    modelbench.compile_model(tmp_path)
    parameters = {**linear_parameters(), "inbuf_c3": -0.3, "f0_hz": 30e9}
    rows = modelbench.run_model(tmp_path, "inbuf", parameters, chain_stimulus())

    # the curve comes before the track response, which passes the third harmonic a little less
    response = model.two_pole_magnitude([TONE, 3 * TONE], 1.0, 30e9, 0.7)
    expected = -model.curve_hd3_db([1.0, 0.0, -0.3, 0.0, 0.0], 0.15) - 20 * math.log10(response[1] / response[0])
    assert modelbench.record_sfdr(rows) == pytest.approx(expected, abs=0.05)


@needs_icarus
def test_model_refuses_a_step_too_coarse_for_its_track_response(tmp_path):
    modelbench.compile_model(tmp_path)
    with pytest.raises(modelbench.BenchError, match="too coarse"):
        modelbench.run_model(tmp_path, "coarse", {**linear_parameters(), "f0_hz": 1e12}, chain_stimulus())


@needs_icarus
def test_model_refuses_a_missing_parameter(tmp_path):
    modelbench.compile_model(tmp_path)
    parameters = linear_parameters()
    del parameters["c_hold_f"]
    with pytest.raises(modelbench.BenchError, match="c_hold_f is missing"):
        modelbench.run_model(tmp_path, "missing", parameters, chain_stimulus())


@needs_icarus
def test_model_reads_each_node_and_carries_outbufs_term(tmp_path):
    modelbench.compile_model(tmp_path)
    parameters = {**linear_parameters(), "inbuf_c3": -0.3, "out_k3": -0.2, "out_ks": 0.1, "f0_hz": 30e9}
    rows = modelbench.run_model(tmp_path, "nodes", parameters, chain_stimulus())
    columns = {name: rows[:, modelbench.COLUMNS.index(name)] for name in ("buffer", "base", "hold", "out")}

    # inbuf's curve alone at its output, compressive
    dbc, degrees = model.node_hd3(columns["buffer"], 31)
    assert dbc == pytest.approx(model.curve_hd3_db([1.0, 0.0, -0.3, 0.0, 0.0], 0.15), abs=0.01)
    assert degrees == pytest.approx(180, abs=0.1)

    # outbuf's term on top of the hold nodes, which carry inbuf's third harmonic through the
    # track response: the outputs' HD3 is the sum of the two
    hold_dbc, hold_degrees = model.node_hd3(columns["hold"], 31)
    amplitude = np.sqrt(2 * np.mean((columns["hold"] - np.mean(columns["hold"])) ** 2))
    out_dbc, out_degrees = model.term_hd3(1.0, 0.0, -0.2, 0.1, amplitude)
    expected = 10 ** (hold_dbc / 20) * np.exp(1j * math.radians(hold_degrees)) \
        + 10 ** (out_dbc / 20) * np.exp(1j * math.radians(out_degrees))
    dbc, degrees = model.node_hd3(columns["out"], 31)
    assert dbc == pytest.approx(20 * math.log10(abs(expected)), abs=0.1)
    assert degrees == pytest.approx(math.degrees(np.angle(expected)) % 360, abs=1)
