"""Parameters of the ronhold model, fitted from block simulation results."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# largest error of the two-pole fit over its range
TWO_POLE_TOLERANCE_DB = 0.5


class ModelError(ValueError):
    pass


def _array(name, values, length=None, minimum=2, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a numeric vector") from None
    if array.ndim != 1 or len(array) < minimum:
        raise ModelError(f"{name} needs at least {minimum} values")
    if length is not None and len(array) != length:
        raise ModelError(f"{name} has {len(array)} values, {length} expected")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds NaN or inf values")
    return array


def _positive(name, value):
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} = {value} is not a positive number")
    return float(value)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# track response

def two_pole(freq, response, f_max):
    """Gain, natural frequency and Q of |H| = G / |1 - (f/f0)^2 + j f/(f0 Q)| up to f_max.

    1/|H|^2 is a quadratic in f^2, so the fit is linear:
    1/|H|^2 = c0 + c1 f^2 + c2 f^4 with G = c0^-1/2, f0 = (c0/c2)^1/4, 1/Q^2 = 2 + c1 f0^2 / c0.
    """
    freq = _array("AC frequencies", freq, minimum=8)
    response = _array("AC response", response, length=len(freq), dtype=complex)
    if np.any(np.diff(freq) <= 0):
        raise ModelError("AC frequencies do not rise")
    keep = freq <= f_max
    if np.count_nonzero(keep) < 8:
        raise ModelError(f"fewer than 8 AC points up to {f_max:.4g} Hz")
    # frequencies in units of f_max keep the normal equations well conditioned
    f2 = (freq[keep] / f_max) ** 2
    magnitude = np.abs(response[keep])
    if np.any(magnitude == 0):
        raise ModelError("the AC response is zero at some frequency")

    # relative error, so each point counts alike
    target = 1 / magnitude ** 2
    basis = np.column_stack((np.ones_like(f2), f2, f2 ** 2)) / target[:, None]
    (c0, c1, c2), *_ = np.linalg.lstsq(basis, np.ones_like(f2), rcond=None)
    if c0 <= 0 or c2 <= 0:
        raise ModelError(f"the AC response is not a two-pole low-pass (c0 {c0:.3g}, c2 {c2:.3g})")
    f0 = (c0 / c2) ** 0.25
    inverse_q2 = 2 + c1 * f0 ** 2 / c0
    if inverse_q2 <= 0:
        raise ModelError("the AC response peaks beyond any two-pole fit")
    fit = {"gain": float(1 / math.sqrt(c0)), "f0_hz": float(f0 * f_max),
           "q_factor": float(1 / math.sqrt(inverse_q2))}
    error = 20 * np.log10(two_pole_magnitude(freq[keep], **fit) / magnitude)
    if np.max(np.abs(error)) > TWO_POLE_TOLERANCE_DB:
        raise ModelError(f"the AC response is not a two-pole low-pass: the fit is "
                         f"{np.max(np.abs(error)):.2f} dB off up to {f_max:.4g} Hz")
    return fit


def two_pole_magnitude(freq, gain, f0_hz, q_factor):
    ratio = np.asarray(freq, dtype=float) / f0_hz
    return gain / np.abs(1 - ratio ** 2 + 1j * ratio / q_factor)


def bandwidth_hz(f0_hz, q_factor):
    """-3 dB frequency of the two-pole response."""
    b = 2 - 1 / q_factor ** 2
    return f0_hz * math.sqrt((-b + math.sqrt(b * b + 4)) / 2)


# static curves

def static_curve(x, y, span):
    """Coefficients c1..c5 of y - y(0) = c1 x + c2 x^2 + ... + c5 x^5 over |x| <= span."""
    x = _array("sweep input", x, minimum=11)
    y = _array("sweep output", y, length=len(x))
    span = _positive("span", span)
    keep = np.abs(x) <= span
    if np.count_nonzero(keep) < 11 or x[keep].min() > -0.9 * span or x[keep].max() < 0.9 * span:
        raise ModelError(f"the sweep does not cover +-{span:.4g} V")
    coefficients = np.polynomial.polynomial.polyfit(x[keep], y[keep], 5)
    if coefficients[1] == 0:
        raise ModelError("the sweep has no gain")
    return [float(c) for c in coefficients[1:]]


def scaled_curve(coefficients, gain):
    """The curve scaled so that its linear term has the magnitude of gain, its sign kept.

    A buffer's DC sweep carries its self-heating, which the tone does not, so the curve is
    scaled to the AC gain at the tone. Its shape, and so its HD3 in dBc, stays as swept.
    """
    if len(coefficients) != 5 or coefficients[0] == 0:
        raise ModelError("a static curve needs five coefficients and a linear term")
    gain = _positive("gain at the tone", abs(gain))
    factor = gain / abs(coefficients[0])
    return [float(c * factor) for c in coefficients]


def emf_amplitude(pin_amplitude, pins_over_emf):
    """Source EMF that puts pin_amplitude on the pins, from the pins' AC response to the EMF."""
    return _positive("pin amplitude", pin_amplitude) / _positive("pins over EMF", abs(pins_over_emf))


def curve_hd3_db(coefficients, amplitude):
    """Third harmonic over the fundamental of a sine of this amplitude through the curve."""
    c1, _, c3, _, c5 = coefficients
    fundamental = c1 * amplitude + 3 / 4 * c3 * amplitude ** 3 + 5 / 8 * c5 * amplitude ** 5
    third = 1 / 4 * c3 * amplitude ** 3 + 5 / 16 * c5 * amplitude ** 5
    if third == 0:
        raise ModelError("the curve has no third-order term")
    return 20 * math.log10(abs(third / fundamental))


# switched emitter followers

def tail_current(hold_current, track_current):
    """I_T1: the bases' source current in hold (I_T1 through the cascode) less that in track."""
    current = hold_current - track_current
    return _positive("I_T1 from the hold and track source currents", current)


def hold_capacitance(freq, impedance):
    """C from the differential impedance of the hold nodes in hold: Im(1/Z) = 2 pi f C."""
    freq = _array("hold AC frequencies", freq, minimum=1)
    impedance = _array("hold impedance", impedance, length=len(freq), minimum=1, dtype=complex)
    if np.any(impedance == 0):
        raise ModelError("the hold impedance is zero")
    capacitance = np.imag(1 / impedance) / (2 * np.pi * freq)
    if np.any(capacitance <= 0):
        raise ModelError("the hold nodes do not look capacitive in hold")
    if np.ptp(capacitance) > 0.1 * np.mean(capacitance):
        raise ModelError(f"the hold capacitance moves with frequency ({capacitance.min():.4g} to "
                         f"{capacitance.max():.4g} F)")
    return float(np.mean(capacitance))


def equation4_hd3(f_in, amplitude, c_hold, i_tail, temp_c):
    """Equation (4) of the reference paper with the per-side amplitude:
    D_HD3 = V_T i^3 / (12 I_T1^2 (A I_T1 + V_T i)), with i = 2 pi f_in A C_H from equation (3).

    The paper's A I_T1 / 2 holds for the differential amplitude. A here is the amplitude at one
    follower, half the differential, so A I_T1 stands in its place.
    """
    f_in = _positive("f_in", f_in)
    amplitude = _positive("amplitude", amplitude)
    c_hold = _positive("C_H", c_hold)
    i_tail = _positive("I_T1", i_tail)
    vt = thermal_voltage(temp_c)
    charge = 2 * math.pi * f_in * amplitude * c_hold
    return vt * charge ** 3 / (12 * i_tail ** 2 * (amplitude * i_tail + vt * charge))


# track-to-hold term

def track_to_hold(sampled, sampled_slope, held, omega):
    """Fit held = g x + s x' + k2 x^2 + k3 x^3 + ks x^2 x' + c, with x' the slope over omega.

    sampled and sampled_slope are the model's followers at each sampling instant, run on the
    core block's own input; held is the core block's hold value read in the same hold phase.
    """
    x = _array("sampled values", sampled, minimum=12)
    slope = _array("sampled slopes", sampled_slope, length=len(x)) / _positive("omega", omega)
    held = _array("held values", held, length=len(x))
    basis = np.column_stack((x, slope, x ** 2, x ** 3, x ** 2 * slope, np.ones_like(x)))
    solution, _, rank, _ = np.linalg.lstsq(basis, held, rcond=None)
    if rank < basis.shape[1]:
        raise ModelError("the track-to-hold fit is singular (too few or repeated samples)")
    residual = held - basis @ solution
    gain, aperture, k2, k3, ks, _ = (float(value) for value in solution)
    return {"t2h_gain": gain, "t2h_slope": aperture, "t2h_k2": k2, "t2h_k3": k3, "t2h_ks": ks,
            "t2h_residual_v": float(np.sqrt(np.mean(residual ** 2)))}


def track_to_hold_hd3_db(parameters, amplitude):
    """Third harmonic of the fitted term for a tone of this amplitude at the fitted frequency."""
    third = math.hypot(parameters["t2h_k3"], parameters["t2h_ks"]) * amplitude ** 3 / 4
    fundamental = math.hypot(parameters["t2h_gain"], parameters["t2h_slope"]) * amplitude
    if third == 0:
        raise ModelError("the track-to-hold term has no third-order part")
    return 20 * math.log10(third / fundamental)


# output stage

# The output stage follows its input's value, so a fit whose slope term outweighs its gain has
# its inputs swapped or garbled.
def output_stage(held, sampled_slope, output, omega):
    """Fit out = g h + s x' + k2 h^2 + k3 h^3 + ks h^2 x' + c, with x' the slope over omega.

    held is the hold nodes' differential at the read instant, sampled_slope the model's
    followers' slope at the sampling instant of the same hold phase, and output the outputs'
    differential at the read instant. The slope terms carry what is left of the track phase in
    the outputs at the read, which sets the phase of the stage's third harmonic.
    """
    h = _array("held values", held, minimum=12)
    slope = _array("sampled slopes", sampled_slope, length=len(h)) / _positive("omega", omega)
    output = _array("output values", output, length=len(h))
    basis = np.column_stack((h, slope, h ** 2, h ** 3, h ** 2 * slope, np.ones_like(h)))

    # columns at unit rms, so that a wrongly scaled input shows as a bad fit, not as lost rank
    scale = np.sqrt(np.mean(basis ** 2, axis=0))
    if np.any(scale == 0):
        raise ModelError("the output stage fit has an input that stays at zero")
    solution, _, rank, _ = np.linalg.lstsq(basis / scale, output, rcond=None)
    if rank < basis.shape[1]:
        raise ModelError("the output stage fit is singular (too few or repeated samples)")
    solution = solution / scale
    gain, aperture, k2, k3, ks, _ = (float(value) for value in solution)
    if abs(aperture) >= abs(gain):
        raise ModelError(f"the output stage fit has a slope term of {aperture:.4g} against a gain of "
                         f"{gain:.4g}; the held values and slopes look swapped")
    residual = output - basis @ solution
    return {"out_gain": gain, "out_slope": aperture, "out_k2": k2, "out_k3": k3, "out_ks": ks,
            "out_residual_v": float(np.sqrt(np.mean(residual ** 2)))}


def term_hd3(gain, aperture, k3, ks, amplitude):
    """HD3 in dB and degrees of g x + s x' + k3 x^3 + ks x^2 x' for x = A cos(theta).

    The fundamental is A (g + j s) + A^3 (3 k3 + j ks) / 4 and the third harmonic
    A^3 (k3 + j ks) / 4, and the phase is the third's less three times the fundamental's, so
    180 degrees is a compressive curve.
    """
    fundamental = complex(gain, aperture) * amplitude + complex(3 * k3, ks) * amplitude ** 3 / 4
    third = complex(k3, ks) * amplitude ** 3 / 4
    if third == 0 or fundamental == 0:
        raise ModelError("the term has no fundamental or no third-order part")
    degrees = math.degrees(np.angle(third) - 3 * np.angle(fundamental)) % 360
    return 20 * math.log10(abs(third) / abs(fundamental)), degrees


# HD3 at a node

def node_hd3(samples, cycles):
    """HD3 of a coherent record of samples, in dBc and in degrees.

    The third harmonic is read in the bin where it aliases, from the full FFT so that its phase
    is not conjugated, and its phase less three times the fundamental's does not move with the
    sampling instants. 0 degrees is an expansive curve, 180 a compressive one.
    """
    samples = _array("node samples", samples, minimum=8)
    count = len(samples)
    if count & (count - 1):
        raise ModelError(f"{count} samples is not a power of two")
    if cycles != int(cycles) or not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise ModelError(f"{cycles} cycles is not coprime with {count} samples")
    cycles = int(cycles)
    spectrum = np.fft.fft(samples - np.mean(samples))
    fundamental, third = spectrum[cycles], spectrum[(3 * cycles) % count]
    if np.argmax(np.abs(spectrum[1:count // 2 + 1])) != cycles - 1 or third == 0:
        raise ModelError(f"the tone in bin {cycles} is not the largest, or there is no third harmonic")
    degrees = math.degrees(np.angle(third) - 3 * np.angle(fundamental)) % 360
    return 20 * math.log10(abs(third) / abs(fundamental)), degrees


# hold

def hold_window_fit(t, x, frequency, start, stop):
    """x = a cos(2 pi f t) + b sin(2 pi f t) + offset + slope (t - middle) over [start, stop].

    Returns the tone as a complex amplitude (a - j b), the offset and the slope.
    """
    t = _array("time", t, minimum=16)
    x = _array("signal", x, length=len(t))
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 16:
        raise ModelError(f"fewer than 16 points from {start:.6g} to {stop:.6g} s")
    times, values = t[keep], x[keep]
    phase = 2 * np.pi * frequency * times
    middle = (start + stop) / 2
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(times), times - middle))
    (a, b, offset, slope), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(a, -b), float(offset), float(slope)


def feedthrough_line(codes, ratios):
    """Feedthrough (hold over track, complex) as ft0 + ft1 code, least squares over the codes."""
    codes = _array("trim codes", codes, minimum=2)
    ratios = _array("feedthrough ratios", ratios, length=len(codes), dtype=complex)
    if len(set(codes.tolist())) < 2:
        raise ModelError("feedthrough needs at least two different codes")
    basis = np.column_stack((np.ones_like(codes), codes))
    (ft0, ft1), *_ = np.linalg.lstsq(basis.astype(complex), ratios, rcond=None)
    return {"ft0_re": ft0.real, "ft0_im": ft0.imag, "ft1_re": ft1.real, "ft1_im": ft1.imag}


def feedthrough_db(parameters, code):
    ratio = complex(parameters["ft0_re"], parameters["ft0_im"]) + \
        code * complex(parameters["ft1_re"], parameters["ft1_im"])
    if ratio == 0:
        return -math.inf
    return 20 * math.log10(abs(ratio))


def droop_rate(slope_v_per_s, level_v):
    """Fractional droop per second from the hold slope at a held level."""
    if level_v == 0:
        raise ModelError("droop needs a non-zero held level")
    return float(-slope_v_per_s / level_v)


def noise_at_hold(input_uvrms, gain):
    """Held-sample noise: the input-referred noise times the gain from the pins to the hold nodes."""
    return _positive("input noise", input_uvrms) * 1e-6 * abs(gain)
