"""Figures taken from simulated waveforms: TC, start-up, settling, overshoot, phase margin and trim."""

import math

import numpy as np

# relative slack on a supply level, for sources that land a rounding error short of it
LEVEL_SLACK = 1e-9

# volts closer than this (relative) count as a tie in the trim search
TIE_SLACK = 1e-12

TRIM_CODES = range(-8, 8)

# range of every VREF row of the specification, in volts
VREF_RANGE = (1.14, 1.26)


def _vector(name, values, min_length=2, dtype=float):
    """A finite 1-D array of at least min_length entries."""
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < min_length:
        raise ValueError(f"{name} has {array.size} points, at least {min_length} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains non-finite values")
    return array


def _same_length(first_name, first, second_name, second):
    if first.size != second.size:
        raise ValueError(f"{first_name} has {first.size} points but {second_name} has {second.size}")


def _increasing(name, values):
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must be strictly increasing")


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _waveform(t, v, v_name):
    t = _vector("t", t)
    v = _vector(v_name, v)
    _same_length("t", t, v_name, v)
    _increasing("t", t)
    return t, v


def box_tc_ppm(temps_c, volts, t_ref=27.0):
    """Box-method TC in ppm/C, normalised to V at t_ref (interpolated)."""
    temps = _vector("temps_c", temps_c, min_length=3)
    volts = _vector("volts", volts, min_length=3)
    _same_length("temps_c", temps, "volts", volts)
    t_ref = _scalar("t_ref", t_ref)

    order = np.argsort(temps, kind="stable")
    temps, volts = temps[order], volts[order]
    if np.any(np.diff(temps) == 0):
        raise ValueError("temps_c contains a repeated temperature")
    if not temps[0] <= t_ref <= temps[-1]:
        raise ValueError(f"t_ref {t_ref} C is outside the swept {temps[0]} to {temps[-1]} C")

    v_ref = float(np.interp(t_ref, temps, volts))
    if v_ref <= 0:
        raise ValueError(f"voltage at t_ref is {v_ref} V, it must be positive")

    return float((volts.max() - volts.min()) / (v_ref * (temps[-1] - temps[0])) * 1e6)


def startup_level(vdd):
    """Supply level that starts the settling clock, min(2.7 V, corner VDD)."""
    vdd = _scalar("vdd", vdd)
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    return min(2.7, vdd)


def supply_start_time(t, v_source, level):
    """First time the source voltage reaches level, interpolated between samples."""
    t, v = _waveform(t, v_source, "v_source")
    level = _scalar("level", level)
    if level <= 0:
        raise ValueError(f"level must be positive, got {level}")

    reached = np.flatnonzero(v >= level * (1 - LEVEL_SLACK))
    if reached.size == 0:
        raise ValueError(f"source never reaches {level} V (peak {v.max():.6g} V)")

    index = reached[0]
    if index == 0:
        return float(t[0])

    # a sample within the slack but under level is taken as the arrival itself
    if v[index] < level:
        return float(t[index])
    fraction = (level - v[index - 1]) / (v[index] - v[index - 1])
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]))


def settle_time(t, v, t_start, tol=0.01, final=None):
    """Time from t_start after which v stays within tol*|final| of final to the end."""
    t, v = _waveform(t, v, "v")
    t_start = _scalar("t_start", t_start)
    tol = _scalar("tol", tol)
    if tol <= 0:
        raise ValueError(f"tol must be positive, got {tol}")
    if not t[0] <= t_start <= t[-1]:
        raise ValueError(f"t_start {t_start} is outside the data ({t[0]} to {t[-1]})")

    final = float(v[-1]) if final is None else _scalar("final", final)
    if final == 0:
        raise ValueError("final value is 0, so the band has no width")
    band = tol * abs(final)
    if abs(v[-1] - final) > band:
        raise ValueError(f"last sample {v[-1]:.6g} is outside the band {final:.6g} +/- {band:.3g}")

    # start the waveform exactly at t_start
    after = t > t_start
    times = np.concatenate(([t_start], t[after]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[after]))

    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return 0.0

    # last sample outside, then its way into the band
    last = outside[-1]
    edge = final + band if values[last] > final else final - band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return float(entry - t_start)


def vref_settle_time(t, v, t_start, tol=0.01):
    """settle_time of VREF, whose final value must lie in VREF_RANGE, so a dead reference cannot pass."""
    t, v = _waveform(t, v, "v")
    low, high = VREF_RANGE
    if not low <= v[-1] <= high:
        raise ValueError(f"VREF ends at {v[-1]:.6g} V, outside {low} to {high} V")
    return settle_time(t, v, t_start, tol)


def overshoot_pct(t, v, t_start, final=None):
    """Largest excursion of v above final after t_start, in percent of final; 0 if v never exceeds it."""
    t, v = _waveform(t, v, "v")
    t_start = _scalar("t_start", t_start)
    if not t[0] <= t_start <= t[-1]:
        raise ValueError(f"t_start {t_start} is outside the data ({t[0]} to {t[-1]})")
    final = float(v[-1]) if final is None else _scalar("final", final)
    if final <= 0:
        raise ValueError(f"final value must be positive, got {final}")

    after = np.concatenate(([np.interp(t_start, t, v)], v[t > t_start]))
    return float(max(0.0, 100 * (after.max() - final) / final))


def wrap_degrees(angle):
    """An angle in degrees brought into (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def phase_margin(freq_hz, loop_gain):
    """Phase margin in degrees and unity-gain frequency in Hz, (pm_deg, f_unity_hz), worst crossing."""
    freq = _vector("freq_hz", freq_hz)
    gain = _vector("loop_gain", loop_gain, dtype=complex)
    _same_length("freq_hz", freq, "loop_gain", gain)
    if freq[0] <= 0:
        raise ValueError("freq_hz must be positive")
    _increasing("freq_hz", freq)

    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ValueError("loop_gain is zero at some frequency")
    if gain[0].real <= 0:
        raise ValueError("loop_gain is not positive at the lowest frequency, check its sign")

    log_freq = np.log10(freq)
    log_mag = np.log10(magnitude)
    if log_mag[0] <= 0:
        raise ValueError(f"|loop_gain| starts at {magnitude[0]:.4g}, not above 1")

    # np.angle wraps at -180 degrees, so unwrap from the lowest frequency up
    phase = np.degrees(np.unwrap(np.angle(gain)))

    above = log_mag >= 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        raise ValueError(f"|loop_gain| never crosses 1 (lowest {magnitude.min():.4g})")

    worst = None
    for index in crossings:
        fraction = -log_mag[index] / (log_mag[index + 1] - log_mag[index])
        log_cross = log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index])
        phase_cross = phase[index] + fraction * (phase[index + 1] - phase[index])
        # the unwrapped phase may have gone round more than once
        margin = wrap_degrees(180.0 + phase_cross)
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(10**log_cross))
    return worst


def _trim_table(codes, volts, min_points=2):
    """Codes and volts checked as a trim sweep, sorted by code."""
    try:
        code_values = np.asarray(codes)
    except (TypeError, ValueError):
        raise ValueError("codes is not numeric") from None
    if code_values.ndim != 1 or code_values.size < min_points:
        raise ValueError(f"at least {min_points} trim codes are needed")
    if code_values.dtype.kind not in "iu":
        raise ValueError("trim codes must be integers")

    # Raw 4-bit words (0..15) would pass as codes and put 8..15 on the wrong side of 0.
    if np.any((code_values < TRIM_CODES.start) | (code_values >= TRIM_CODES.stop)):
        raise ValueError("trim codes must be two's complement values from -8 to 7")
    if np.unique(code_values).size != code_values.size:
        raise ValueError("trim codes contain a duplicate")

    volts = _vector("volts", volts, min_length=min_points)
    _same_length("codes", code_values, "volts", volts)

    order = np.argsort(code_values)
    return code_values[order].astype(int), volts[order]


def best_trim(codes, volts, target):
    """Code whose VREF is nearest target, and its error in percent, (best_code, err_pct)."""
    codes, volts = _trim_table(codes, volts)
    target = _scalar("target", target)
    if target <= 0:
        raise ValueError(f"target must be positive, got {target}")

    # ties, to a rounding error, go to the code nearer 0
    distance = np.abs(volts - target)
    candidates = np.flatnonzero(distance <= distance.min() + TIE_SLACK * target)
    best = min(candidates, key=lambda index: (abs(codes[index]), codes[index]))

    return int(codes[best]), float(100 * (volts[best] - target) / target)


def trim_steps_pct(codes, volts):
    """VREF step per code in percent of the lower code's VREF, between neighbours in code order."""
    codes, volts = _trim_table(codes, volts)
    if np.any(volts <= 0):
        raise ValueError("volts must be positive")
    return 100 * np.diff(volts) / volts[:-1] / np.diff(codes)


def trim_search_next(points, target, step):
    """Codes still to simulate before the code nearest target is known, for VREF rising with the code.

    points maps each code simulated so far to its VREF, and step is the expected VREF step per code, used
    until two points give the slope. The answer is [] once two neighbouring codes straddle target, or an end
    code lies on the near side of it. Points that do not rise with the code ask for every code still missing,
    so that best_trim then sees the whole sweep.
    """
    codes, volts = _trim_table(list(points), list(points.values()), min_points=1)
    target, step = _scalar("target", target), _scalar("step", step)
    if target <= 0 or step <= 0:
        raise ValueError("target and step must be positive")
    missing = [code for code in TRIM_CODES if code not in points]
    if np.any(np.diff(volts) <= 0):
        return missing

    # the bracket so far: the highest code at or below target and the lowest above it
    below, above = codes[volts <= target], codes[volts > target]
    low = int(below.max()) if below.size else TRIM_CODES.start - 1
    high = int(above.min()) if above.size else TRIM_CODES.stop
    if high == low + 1:
        return []

    # next guess from the point nearest target and the slope of all points
    slope = np.polyfit(codes, volts, 1)[0] if codes.size > 1 else step
    nearest = int(np.argmin(np.abs(volts - target)))
    position = codes[nearest] + (target - volts[nearest]) / slope
    guess = math.floor(position)
    wanted = sorted({min(max(code, low + 1), high - 1) for code in (guess, guess + 1)})
    return [code for code in wanted if code in missing]


def window_mean(t, v, start, stop):
    """Mean of v from start to stop, as a tester averages a reading, with the window's ends interpolated."""
    t, v = _waveform(t, v, "v")
    start, stop = _scalar("start", start), _scalar("stop", stop)
    if stop <= start:
        raise ValueError(f"window {start} to {stop} is empty")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start} to {stop} is outside the data ({t[0]} to {t[-1]})")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))
