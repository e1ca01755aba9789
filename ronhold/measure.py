"""Figures from simulated waveforms, one function per figure."""

import math

import numpy as np

from .netlist import GROUND_NETS


class MeasurementError(ValueError):
    pass


# input checks

def _vector(name, values, dtype=float, length=None, minimum=2):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a numeric vector") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if length is not None and len(array) != length:
        raise MeasurementError(f"{name} has {len(array)} points, expected {length}")
    if len(array) < minimum:
        raise MeasurementError(f"{name} has {len(array)} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or inf")
    return array


def _time_axis(t, name="time"):
    t = _vector(name, t)
    if np.any(np.diff(t) < 0) or t[-1] == t[0]:
        raise MeasurementError(f"{name} does not increase")
    return t


def _finite_number(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number")
    return float(value)


def _window(t, start, stop, minimum, what):
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasurementError(f"{what}: window {start:.6g} to {stop:.6g} is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(
            f"{what}: window {start:.6g} to {stop:.6g} is outside the record "
            f"{t[0]:.6g} to {t[-1]:.6g}")
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < minimum:
        raise MeasurementError(
            f"{what}: {np.count_nonzero(keep)} samples in the window, at least {minimum} needed")
    return keep


def _trapezoid_weights(t):
    # Least squares on a variable time step would favour the dense parts of the
    # record (the edges), so each sample is weighted by the time it stands for.
    weights = np.empty_like(t)
    steps = np.diff(t)
    weights[0] = steps[0] / 2
    weights[-1] = steps[-1] / 2
    weights[1:-1] = (steps[:-1] + steps[1:]) / 2
    return weights


def _window_integral(t, y, start, stop):
    """Trapezoid integral of y over [start, stop], with interpolated ends."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))


def _fit(t, x, columns, weights, what):
    basis = np.column_stack(columns)
    root = np.sqrt(weights)
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], x * root, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError(f"{what}: the fit is singular (too few or repeated samples)")
    return solution, x - basis @ solution


# crossings and reads

def crossings(t, x, falling=True):
    """Times where x passes through zero, linearly interpolated."""
    t = _time_axis(t)
    x = _vector("signal", x, length=len(t))
    if falling:
        found = np.nonzero((x[:-1] > 0) & (x[1:] <= 0))[0]
    else:
        found = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    fraction = x[found] / (x[found] - x[found + 1])
    return t[found] + fraction * (t[found + 1] - t[found])


def step_time(t, x):
    """Time where x first passes half of its change from the first to the last sample."""
    t = _time_axis(t)
    x = _vector("signal", x, length=len(t))
    change = x[-1] - x[0]
    if change == 0:
        raise MeasurementError("step_time: the signal does not change")
    found = crossings(t, x - (x[0] + change / 2), falling=change < 0)
    if len(found) == 0:
        raise MeasurementError("step_time: the signal never passes half of its change")
    return float(found[0])


def read_at(t, x, times):
    """Values of x at the given times, linearly interpolated."""
    t = _time_axis(t)
    x = _vector("signal", x, length=len(t))
    times = _vector("read times", times, minimum=1)
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasurementError(
            f"reads from {times.min():.6g} to {times.max():.6g} s fall outside the record "
            f"{t[0]:.6g} to {t[-1]:.6g} s")
    return np.interp(times, t, x)


# held samples

def held_sndr_db(times, values, frequency):
    times = _vector("read times", times, minimum=16)
    values = _vector("read values", values, length=len(times), minimum=16)
    frequency = _finite_number("frequency", frequency)
    phase = 2 * np.pi * frequency * times
    solution, residual = _fit(times, values, [np.cos(phase), np.sin(phase), np.ones_like(times)],
                              np.ones_like(times), "held_sndr_db")
    signal = (solution[0] ** 2 + solution[1] ** 2) / 2
    noise = np.mean(residual ** 2)
    if signal == 0 or noise == 0:
        raise MeasurementError("held_sndr_db: no signal or no residual in the reads")
    return 10 * math.log10(signal / noise)


def coherent_sfdr_db(samples, cycles):
    samples = _vector("samples", samples, minimum=8)
    count = len(samples)
    if count & (count - 1):
        raise MeasurementError(f"coherent_sfdr_db: {count} samples is not a power of two")
    if cycles != int(cycles) or not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise MeasurementError(
            f"coherent_sfdr_db: {cycles} cycles is not coprime with {count} samples")
    cycles = int(cycles)

    # one-sided amplitudes, Nyquist bin counted once
    amplitude = np.abs(np.fft.rfft(samples)) / count
    amplitude[1:count // 2] *= 2
    fundamental = amplitude[cycles]
    spurs = np.delete(amplitude[1:], cycles - 1)
    if fundamental <= spurs.max():
        raise MeasurementError(
            f"coherent_sfdr_db: the fundamental in bin {cycles} is not the largest bin")
    return 20 * math.log10(fundamental / spurs.max())


# tones and feedthrough

def tone_fit(t, x, frequency, start, stop):
    """Amplitude and phase (degrees) of x = a cos(2 pi f t + phase) + offset + slope t."""
    t = _time_axis(t)
    x = _vector("signal", x, length=len(t))
    frequency = _finite_number("frequency", frequency)
    keep = _window(t, start, stop, 16, "tone_fit")
    times, values = t[keep], x[keep]
    phase = 2 * np.pi * frequency * times
    middle = (start + stop) / 2
    solution, _ = _fit(times, values,
                       [np.cos(phase), np.sin(phase), np.ones_like(times), times - middle],
                       _trapezoid_weights(times), "tone_fit")
    amplitude = math.hypot(solution[0], solution[1])
    return amplitude, math.degrees(math.atan2(-solution[1], solution[0]))


def tone_vpp_mv(t, x, frequency, start, stop):
    return 2 * tone_fit(t, x, frequency, start, stop)[0] * 1e3


def feedthrough_db(t, x, frequency, track_window, hold_window):
    """Hold over track amplitude in dB, and the hold residual's phase to the track tone."""
    track, track_phase = tone_fit(t, x, frequency, *track_window)
    hold, hold_phase = tone_fit(t, x, frequency, *hold_window)
    if track == 0 or hold == 0:
        raise MeasurementError("feedthrough_db: no tone in the track or the hold window")
    phase = (hold_phase - track_phase + 180) % 360 - 180
    return 20 * math.log10(hold / track), phase


def sampled_gain(t, pins, frequency, start, stop, times, samples):
    """Held samples' amplitude at the tone over the pins' amplitude, negative when inverted.

    The samples are fitted at their sampling instants (times) and the pins over [start, stop].
    """
    times = _vector("sample times", times, minimum=8)
    samples = _vector("held samples", samples, length=len(times), minimum=8)
    pin_amplitude, pin_phase = tone_fit(t, pins, frequency, start, stop)
    angle = 2 * np.pi * frequency * times
    solution, _ = _fit(times, samples, [np.cos(angle), np.sin(angle), np.ones_like(times)],
                       np.ones_like(times), "sampled_gain")
    held_amplitude = math.hypot(solution[0], solution[1])
    if pin_amplitude == 0 or held_amplitude == 0:
        raise MeasurementError("sampled_gain: no tone at the pins or in the held samples")

    # The chain's delay turns the phase by well under 90 degrees at the tone, so the sign is
    # only taken where the phase leaves no doubt.
    phase = (math.degrees(math.atan2(-solution[1], solution[0])) - pin_phase + 180) % 360 - 180
    if 70 < abs(phase) < 110:
        raise MeasurementError(f"sampled_gain: the held samples are {phase:.0f} degrees from "
                               "the pins, so the gain's sign is unknown")
    return math.copysign(held_amplitude / pin_amplitude, 90 - abs(phase))


def read_feedthrough(t, held, pins, starts, reads, gain):
    """Signed ratio of the held value's change from each start to its read, against the pins'
    change over the same interval times the track gain.

    The fit carries an offset, so a droop that is the same in every hold phase does not count.
    """
    t = _time_axis(t)
    held = _vector("held value", held, length=len(t))
    pins = _vector("pins", pins, length=len(t))
    starts = _vector("start times", starts, minimum=8)
    reads = _vector("read times", reads, length=len(starts), minimum=8)
    gain = _finite_number("gain", gain)
    if gain == 0:
        raise MeasurementError("read_feedthrough: the track gain is zero")
    if np.any(reads <= starts):
        raise MeasurementError("read_feedthrough: a read comes before its start")
    held_change = read_at(t, held, reads) - read_at(t, held, starts)
    pin_change = (read_at(t, pins, reads) - read_at(t, pins, starts)) * gain
    # under a nanovolt is rounding, not movement
    if np.ptp(held_change) < 1e-9:
        raise MeasurementError("read_feedthrough: the held value does not move between the "
                               "starts and the reads")
    if np.ptp(pin_change) < 1e-9:
        raise MeasurementError("read_feedthrough: the pins do not move between the starts "
                               "and the reads")
    solution, _ = _fit(starts, held_change, [pin_change, np.ones_like(starts)],
                       np.ones_like(starts), "read_feedthrough")
    return float(solution[0])


# hold node

def droop_mv(t, v, crossing, start=15e-12, stop=40e-12, hold=50e-12):
    t = _time_axis(t)
    v = _vector("hold node", v, length=len(t))
    keep = _window(t, crossing + start, crossing + stop, 8, "droop_mv")
    times = t[keep]
    solution, _ = _fit(times, v[keep], [np.ones_like(times), times - times.mean()],
                       _trapezoid_weights(times), "droop_mv")
    return abs(solution[1] * hold) * 1e3


def excursion_mv(t, v, crossing, start=15e-12, stop=40e-12):
    """Peak-to-peak of v over [crossing + start, crossing + stop], in mV."""
    t = _time_axis(t)
    v = _vector("hold node", v, length=len(t))
    low, high = crossing + start, crossing + stop
    keep = _window(t, low, high, 2, "excursion_mv")
    values = np.concatenate((v[keep], np.interp([low, high], t, v)))
    return float(np.ptp(values)) * 1e3


def q1_off_margin(t, junctions, hold_windows, track_windows):
    """Q1's largest V_BE in hold, its smallest settled track V_BE, and the margin between them (V).

    junctions holds one (base, emitter) pair of voltage vectors per follower. The track V_BE
    of a window is its mean, so the signal's own modulation does not set the figure.
    """
    t = _time_axis(t)
    pairs = [(_vector("base", base, length=len(t)), _vector("emitter", emitter, length=len(t)))
             for base, emitter in junctions]
    if not pairs or len(hold_windows) == 0 or len(track_windows) == 0:
        raise MeasurementError("q1_off_margin: no followers, hold windows or track windows")
    hold, track = -math.inf, math.inf
    for base, emitter in pairs:
        vbe = base - emitter
        for start, stop in hold_windows:
            keep = _window(t, start, stop, 2, "q1_off_margin hold")
            hold = max(hold, float(np.max(vbe[keep])))
        for start, stop in track_windows:
            _window(t, start, stop, 2, "q1_off_margin track")
            track = min(track, _window_integral(t, vbe, start, stop) / (stop - start))
    return hold, track, track - hold


def peak_current_ua(t, currents, windows):
    """Largest |i| of any of the currents inside any of the windows, in uA."""
    t = _time_axis(t)
    currents = [_vector("current", current, length=len(t)) for current in currents]
    if not currents or len(windows) == 0:
        raise MeasurementError("peak_current_ua: no currents or no windows")
    peak = 0.0
    for start, stop in windows:
        keep = _window(t, start, stop, 2, "peak_current_ua")
        for current in currents:
            peak = max(peak, float(np.max(np.abs(current[keep]))))
    return peak * 1e6


def mean_level_mv(t, x, start, stop):
    t = _time_axis(t)
    x = _vector("signal", x, length=len(t))
    _window(t, start, stop, 2, "mean_level_mv")
    return _window_integral(t, x, start, stop) / (stop - start) * 1e3


# ports

def _reflection_db(impedance, reference, what):
    if np.any(impedance == -reference):
        raise MeasurementError(f"{what}: impedance equals minus the reference")
    gamma = np.abs((impedance - reference) / (impedance + reference))
    worst = float(gamma.max())
    if worst == 0:
        raise MeasurementError(f"{what}: no reflection at any frequency")
    return 20 * math.log10(worst)


def s11_db(v, i, z0=50):
    """Worst |S11| in dB from the pin voltage and the current into the pin."""
    v = _vector("pin voltage", v, dtype=complex, minimum=1)
    i = _vector("pin current", i, dtype=complex, length=len(v), minimum=1)
    if np.any(i == 0):
        raise MeasurementError("s11_db: no current into the pin")
    return _reflection_db(v / i, z0, "s11_db")


def sdd11_db(vp, vn, ip, in_, z0=50):
    vp = _vector("p pin voltage", vp, dtype=complex, minimum=1)
    vn = _vector("n pin voltage", vn, dtype=complex, length=len(vp), minimum=1)
    ip = _vector("p pin current", ip, dtype=complex, length=len(vp), minimum=1)
    in_ = _vector("n pin current", in_, dtype=complex, length=len(vp), minimum=1)
    current = (ip - in_) / 2
    if np.any(current == 0):
        raise MeasurementError("sdd11_db: no differential current into the pins")
    return _reflection_db((vp - vn) / current, 2 * z0, "sdd11_db")


# step response

def overshoot_pct(t, x, t_step):
    t = _time_axis(t)
    x = _vector("signal", x, length=len(t))
    final_start = t[-1] - 0.2 * (t[-1] - t[0])
    if not t[0] < t_step < final_start:
        raise MeasurementError(
            f"overshoot_pct: the step at {t_step:.6g} s must fall before the last 20 % of "
            f"the record")
    before = t < t_step
    if np.count_nonzero(before) < 2:
        raise MeasurementError("overshoot_pct: too few samples before the step")
    initial = _window_integral(t, x, t[0], t_step) / (t_step - t[0])
    final = _window_integral(t, x, final_start, t[-1]) / (t[-1] - final_start)
    step = final - initial
    if step == 0:
        raise MeasurementError("overshoot_pct: the output does not step")
    beyond = np.max(np.sign(step) * (x[t >= t_step] - final))
    return max(float(beyond), 0.0) / abs(step) * 100


# frequency response

def _frequency_axis(freq):
    freq = _vector("frequency", np.real(freq), minimum=2)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency must be positive and strictly increasing")
    return freq


def _response(freq, gain):
    freq = _frequency_axis(freq)
    gain = _vector("gain", np.abs(_vector("gain", gain, dtype=complex, length=len(freq))))
    if gain[0] == 0:
        raise MeasurementError("the gain at the first frequency is zero")
    return freq, gain


def gain_db(freq, gain):
    freq, gain = _response(freq, gain)
    return 20 * math.log10(gain[0])


def flat_band(freq, gain, low, high):
    """Mean gain magnitude over the points from low to high."""
    freq, gain = _response(freq, gain)
    keep = (freq >= low) & (freq <= high)
    if np.count_nonzero(keep) < 3:
        raise MeasurementError(f"flat_band: {np.count_nonzero(keep)} points from {low:.4g} to "
                               f"{high:.4g} Hz, at least 3 needed")
    return float(np.mean(gain[keep]))


def gain_at(freq, gain, frequency):
    """Gain magnitude at one frequency, interpolated in log frequency."""
    freq, gain = _response(freq, gain)
    if not freq[0] * (1 - 1e-9) <= frequency <= freq[-1] * (1 + 1e-9):
        raise MeasurementError(f"gain_at: {frequency:.4g} Hz is outside the sweep "
                               f"{freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return float(np.interp(math.log(frequency), np.log(freq), gain))


def bandwidth_ghz(freq, gain, reference=None, above=None):
    """Half-power point relative to reference, the first one above frequency `above`.

    The reference defaults to the gain at the first frequency.
    """
    freq, gain = _response(freq, gain)
    reference = gain[0] if reference is None else _finite_number("reference gain", reference)
    if reference <= 0:
        raise MeasurementError("bandwidth_ghz: the reference gain is not positive")
    relative = 20 * np.log10(np.maximum(gain / reference, 1e-300))
    limit = -10 * math.log10(2)
    below = np.nonzero((relative < limit) & (freq > (freq[0] if above is None else above)))[0]
    if len(below) == 0:
        raise MeasurementError(
            f"bandwidth_ghz: the gain stays within 3 dB up to {freq[-1]:.6g} Hz")
    k = below[0]
    if k == 0 or relative[k - 1] < limit:
        raise MeasurementError(f"bandwidth_ghz: the gain is already 3 dB down at {freq[k]:.6g} Hz")
    fraction = (limit - relative[k - 1]) / (relative[k] - relative[k - 1])
    log_freq = math.log10(freq[k - 1]) + fraction * (math.log10(freq[k]) - math.log10(freq[k - 1]))
    return 10 ** log_freq / 1e9


def peaking_db(freq, gain, reference=None, above=None):
    """Largest gain above frequency `above` against reference, 0 when it never rises above it."""
    freq, gain = _response(freq, gain)
    reference = gain[0] if reference is None else _finite_number("reference gain", reference)
    if reference <= 0:
        raise MeasurementError("peaking_db: the reference gain is not positive")
    if above is not None:
        gain = gain[freq > above]
        if len(gain) == 0:
            raise MeasurementError(f"peaking_db: no point above {above:.4g} Hz")
    return max(20 * math.log10(gain.max() / reference), 0.0)


# noise and power

def integrated_noise_uvrms(freq, density, f_low, f_high):
    """Integral of density^2 (V^2/Hz) over [f_low, f_high], as uVrms."""
    freq = _frequency_axis(freq)
    density = _vector("noise density", np.real(density), length=len(freq))
    if np.any(density < 0):
        raise MeasurementError("integrated_noise_uvrms: negative noise density")
    _window(freq, f_low, f_high, 2, "integrated_noise_uvrms")
    return math.sqrt(_window_integral(freq, density ** 2, f_low, f_high)) * 1e6


def mean_power_mw(t, v, i, start, stop):
    """Mean supply power over [start, stop] in mW.

    ngspice's i(vsource) flows into the source's + pin, so the power drawn is v * (-i).
    """
    t = _time_axis(t)
    v = _vector("supply voltage", v, length=len(t))
    i = _vector("supply current", i, length=len(t))
    _window(t, start, stop, 2, "mean_power_mw")
    return _window_integral(t, -v * i, start, stop) / (stop - start) * 1e3


# device stress

def _terminal(vectors, net, what):
    if net.lower() in GROUND_NETS:
        return 0.0
    try:
        return np.asarray(vectors[f"v({net})"], dtype=float)
    except KeyError:
        raise MeasurementError(f"{what}: no voltage for net {net}") from None


def device_extreme(vectors, devices, quantity, largest=True, where=None):
    """Largest (or least) V_CE or V_BC of the devices, with the worst device's name.

    where, when given, is a boolean vector that picks the samples (a clock phase).
    """
    what = f"{quantity} of the devices"
    if quantity not in ("vce", "vbc"):
        raise MeasurementError(f"device_extreme: unknown quantity {quantity}")
    if not devices:
        raise MeasurementError(f"{what}: no devices")
    worst, worst_name = None, None
    for device in devices:
        collector = _terminal(vectors, device.collector, what)
        if quantity == "vce":
            value = collector - _terminal(vectors, device.emitter, what)
        else:
            if device.base is None:
                raise MeasurementError(f"{what}: {device.name} has no base net")
            value = _terminal(vectors, device.base, what) - collector
        value = np.atleast_1d(value)
        if where is not None:
            mask = np.asarray(where, dtype=bool)
            if value.size == 1:
                value = np.broadcast_to(value, mask.shape)
            if mask.shape != value.shape:
                raise MeasurementError(f"{what}: the phase has {mask.size} samples and "
                                       f"{device.name} {value.size}")
            value = value[mask]
        if value.size == 0 or not np.all(np.isfinite(value)):
            raise MeasurementError(f"{what}: no finite {quantity} for {device.name}")
        extreme = float(np.max(value) if largest else np.min(value))
        if worst is None or (extreme > worst if largest else extreme < worst):
            worst, worst_name = extreme, device.name
    return worst, worst_name


def max_vce(vectors, devices):
    """Largest collector-emitter voltage over the record, with the device's name."""
    return device_extreme(vectors, devices, "vce")
