"""Known-answer tests for the measurements."""

import math

import numpy as np
import pytest

from scabgr.measure import (
    best_trim,
    box_tc_ppm,
    overshoot_pct,
    phase_margin,
    settle_time,
    startup_level,
    supply_start_time,
    trim_search_next,
    trim_steps_pct,
    vref_settle_time,
    window_mean,
    wrap_degrees,
)


# box TC

def test_box_tc_parabola():
    # vertex at 40 C, so V(27) is neither the minimum nor the maximum
    curvature = 1e-6
    temps = [-40, -15, 10, 27, 40, 65, 90, 125]
    volts = [1.2 * (1 + curvature * (t - 40) ** 2) for t in temps]
    expected = curvature * 85**2 / ((1 + curvature * 13**2) * 165) * 1e6
    assert box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-9)


def test_box_tc_order_of_points():
    curvature = 1e-6
    temps = [-40, -15, 10, 27, 40, 65, 90, 125]
    volts = [1.2 * (1 + curvature * (t - 40) ** 2) for t in temps]
    expected = box_tc_ppm(temps, volts)

    # maximum first, then last, then shuffled
    assert box_tc_ppm(temps[::-1], volts[::-1]) == pytest.approx(expected, rel=1e-12)
    order = [3, 7, 0, 5, 1, 6, 4, 2]
    shuffled = box_tc_ppm([temps[i] for i in order], [volts[i] for i in order])
    assert shuffled == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slope", [50e-6, -50e-6])
def test_box_tc_linear_slopes(slope):
    temps = np.arange(-40.0, 126.0, 5.0)
    volts = 1.2 * (1 + slope * (temps - 27))
    assert box_tc_ppm(temps, volts) == pytest.approx(50.0, rel=1e-9)
    assert box_tc_ppm(temps[::-1], volts[::-1]) == pytest.approx(50.0, rel=1e-9)


def test_box_tc_interpolates_reference():
    temps = [-40, 0, 50, 125]
    volts = [1.230, 1.234, 1.238, 1.232]
    v_ref = 1.234 + (1.238 - 1.234) * 27 / 50
    expected = (1.238 - 1.230) / (v_ref * 165) * 1e6
    assert box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize(
    "temps, volts, message",
    [
        ([-40, 125], [1.2, 1.21], "at least 3"),
        ([-40, 27, 27, 125], [1.2, 1.21, 1.22, 1.2], "repeated"),
        ([30, 60, 125], [1.2, 1.21, 1.2], "outside"),
        ([-40, 27, 125], [1.2, math.nan, 1.2], "non-finite"),
        ([-40, 27, 60, 125], [1.2, 1.21, 1.2], "points but"),
        ([-40, 27, 125], [1.2, "x", 1.2], "not numeric"),
    ],
)
def test_box_tc_bad_input(temps, volts, message):
    with pytest.raises(ValueError, match=message):
        box_tc_ppm(temps, volts)


# supply start

def test_startup_level():
    assert startup_level(2.7) == 2.7
    assert startup_level(3.6) == 2.7
    assert startup_level(2.5) == 2.5
    for bad in (0.0, -3.3, math.nan):
        with pytest.raises(ValueError):
            startup_level(bad)


def test_supply_start_ramp_ending_at_level():
    t = np.linspace(0, 100e-6, 1001)
    source = 2.7 * np.minimum(t / 10e-6, 1.0)
    assert supply_start_time(t, source, startup_level(2.7)) == pytest.approx(10e-6, rel=1e-9)


def test_supply_start_ramp_a_rounding_error_short():
    t = np.linspace(0, 100e-6, 1001)
    source = np.where(t < 10e-6, 2.7 * t / 10e-6, 2.7 * (1 - 1e-12))
    assert supply_start_time(t, source, 2.7) == pytest.approx(10e-6, rel=1e-9)


def test_supply_start_interpolates():
    # a 3.3 V supply ramped over 10 us passes 2.7 V at 8.18 us, between the 1 us samples
    t = np.arange(0, 21) * 1e-6
    source = 3.3 * np.minimum(t / 10e-6, 1.0)
    expected = 10e-6 * 2.7 / 3.3
    assert supply_start_time(t, source, startup_level(3.3)) == pytest.approx(expected, rel=1e-9)


def test_supply_start_takes_first_arrival():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    source = [0.0, 2.0, 3.0, 2.0, 3.0, 3.0]
    assert supply_start_time(t, source, 2.7) == pytest.approx(1.7, rel=1e-12)


def test_supply_start_never_reached():
    t = np.linspace(0, 100e-6, 101)
    source = 2.69 * np.minimum(t / 10e-6, 1.0)
    with pytest.raises(ValueError, match="never reaches"):
        supply_start_time(t, source, 2.7)


@pytest.mark.parametrize(
    "t, source, message",
    [
        ([0.0, 2.0, 1.0], [0.0, 3.0, 3.0], "increasing"),
        ([0.0, 1.0, 1.0], [0.0, 3.0, 3.0], "increasing"),
        ([0.0], [3.0], "at least 2"),
        ([0.0, 1.0], [0.0, math.inf], "non-finite"),
        ([0.0, 1.0, 2.0], [0.0, 3.0], "points but"),
    ],
)
def test_supply_start_bad_input(t, source, message):
    with pytest.raises(ValueError, match=message):
        supply_start_time(t, source, 2.7)


# settling

def first_order_step(t, t_step, tau, final):
    return np.where(t < t_step, 0.0, final * (1 - np.exp(-(t - t_step) / tau)))


def test_settle_first_order():
    t = np.linspace(0, 60e-6, 6001)
    tau = 2e-6
    v = first_order_step(t, 5e-6, tau, 1.2)
    expected = tau * math.log(100)
    assert settle_time(t, v, 5e-6) == pytest.approx(expected, rel=0.01)
    assert settle_time(t, v, 5e-6, final=1.2) == pytest.approx(expected, rel=0.01)
    assert settle_time(t, v, 5e-6, tol=0.02, final=1.2) == pytest.approx(tau * math.log(50), rel=0.01)


def test_settle_takes_last_entry():
    # inside the band from t = 0.99, out again at t = 3, back at 3.75
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    v = [0.0, 1.0, 1.0, 1.04, 1.0, 1.0, 1.0]
    assert settle_time(t, v, 0.0) == pytest.approx(3.75, rel=1e-12)


def test_settle_overshoot_then_undershoot():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    v = [1.0, 1.05, 1.0, 0.96, 1.0, 1.0, 1.0]
    assert settle_time(t, v, 0.0) == pytest.approx(3.75, rel=1e-12)


def test_settle_undershoot_then_overshoot():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    v = [1.0, 0.95, 1.0, 1.03, 1.0, 1.0, 1.0]
    assert settle_time(t, v, 0.0) == pytest.approx(3 + 2 / 3, rel=1e-12)


def test_settle_counts_from_t_start():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    v = [1.0, 0.95, 1.0, 1.03, 1.0, 1.0, 1.0]
    assert settle_time(t, v, 2.0) == pytest.approx(1 + 2 / 3, rel=1e-12)
    assert settle_time(t, v, 4.5) == 0.0


def test_settle_between_samples():
    # t_start falls between samples, where the interpolated value is still outside
    t = [0.0, 1.0, 2.0]
    v = [0.0, 2.0, 2.0]
    assert settle_time(t, v, 0.5) == pytest.approx(0.49, rel=1e-12)


def test_settle_already_in_band():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [1.0, 1.005, 0.995, 1.0]
    assert settle_time(t, v, 0.0) == 0.0


def test_settle_after_supply_ramp():
    # source reaches exactly 2.7 V at the end of its 10 us ramp
    t = np.linspace(0, 200e-6, 4001)
    source = 2.7 * np.minimum(t / 10e-6, 1.0)
    tau = 3e-6
    vref = first_order_step(t, 10e-6, tau, 1.236)

    start = supply_start_time(t, source, startup_level(2.7))
    assert start == pytest.approx(10e-6, rel=1e-9)
    assert settle_time(t, vref, start) == pytest.approx(tau * math.log(100), rel=0.01)


@pytest.mark.parametrize(
    "t_start, final, message",
    [
        (-1.0, None, "outside the data"),
        (7.0, None, "outside the data"),
        (0.0, 0.0, "final value is 0"),
        (0.0, math.nan, "not finite"),
        (0.0, 1.1, "last sample"),
    ],
)
def test_settle_bad_arguments(t_start, final, message):
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    v = [0.0, 1.0, 1.0, 1.04, 1.0, 1.0, 1.0]
    with pytest.raises(ValueError, match=message):
        settle_time(t, v, t_start, final=final)


def test_settle_bad_waveform():
    with pytest.raises(ValueError, match="increasing"):
        settle_time([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], 0.0)
    with pytest.raises(ValueError, match="non-finite"):
        settle_time([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.0)
    with pytest.raises(ValueError, match="at least 2"):
        settle_time([0.0], [1.0], 0.0)


# settling of VREF

def test_vref_settle_first_order():
    t = np.linspace(0, 60e-6, 6001)
    tau = 2e-6
    v = first_order_step(t, 5e-6, tau, 1.2)
    assert vref_settle_time(t, v, 5e-6) == pytest.approx(tau * math.log(100), rel=0.01)
    assert vref_settle_time(t, v, 5e-6, tol=0.02) == pytest.approx(tau * math.log(50), rel=0.01)


def test_vref_settle_dead_reference():
    # a flat 5 mV waveform would settle at once without the range check
    t = np.linspace(0, 60e-6, 61)
    v = np.full(t.size, 0.005)
    assert settle_time(t, v, 5e-6) == 0.0
    with pytest.raises(ValueError, match="outside 1.14 to 1.26"):
        vref_settle_time(t, v, 5e-6)


@pytest.mark.parametrize("final, passes", [(1.1395, False), (1.1405, True), (1.2595, True), (1.2605, False), (2.4, False)])
def test_vref_settle_range_edges(final, passes):
    t = np.linspace(0, 60e-6, 601)
    v = first_order_step(t, 5e-6, 2e-6, final)
    if passes:
        assert vref_settle_time(t, v, 5e-6) == pytest.approx(2e-6 * math.log(100), rel=0.01)
    else:
        with pytest.raises(ValueError, match="outside"):
            vref_settle_time(t, v, 5e-6)


def test_vref_settle_bad_waveform():
    with pytest.raises(ValueError, match="increasing"):
        vref_settle_time([0.0, 2.0, 1.0], [0.0, 1.2, 1.2], 0.0)
    with pytest.raises(ValueError, match="non-finite"):
        vref_settle_time([0.0, 1.0, 2.0], [0.0, math.nan, 1.2], 0.0)


# overshoot

# peaks of 1.26 V at 2 and 1.23 V at 5 over a final 1.2 V, and a dip to 1.1 V at 4
OVERSHOOT_T = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
OVERSHOOT_V = [0.0, 0.9, 1.26, 1.2, 1.1, 1.23, 1.2, 1.2]


@pytest.mark.parametrize(
    "t_start, expected",
    [(0.0, 5.0), (2.0, 5.0), (2.5, 2.5), (3.0, 2.5), (5.5, 1.25), (6.0, 0.0)],
)
def test_overshoot_known_answers(t_start, expected):
    assert overshoot_pct(OVERSHOOT_T, OVERSHOOT_V, t_start) == pytest.approx(expected, abs=1e-9)


def test_overshoot_larger_peak_second():
    v = [0.0, 0.9, 1.23, 1.2, 1.1, 1.26, 1.2, 1.2]
    assert overshoot_pct(OVERSHOOT_T, v, 0.0) == pytest.approx(5.0, abs=1e-9)
    assert overshoot_pct(OVERSHOOT_T, v, 3.0) == pytest.approx(5.0, abs=1e-9)


def test_overshoot_never_above_final():
    # a first-order rise, and an undershoot, both read 0
    t = np.linspace(0, 60e-6, 601)
    assert overshoot_pct(t, first_order_step(t, 5e-6, 2e-6, 1.2), 0.0) == 0.0
    assert overshoot_pct([0.0, 1.0, 2.0, 3.0], [1.2, 1.1, 1.15, 1.2], 0.0) == 0.0


def test_overshoot_against_given_final():
    assert overshoot_pct(OVERSHOOT_T, OVERSHOOT_V, 0.0, final=1.25) == pytest.approx(0.8, abs=1e-9)
    assert overshoot_pct(OVERSHOOT_T, OVERSHOOT_V, 0.0, final=1.3) == 0.0


@pytest.mark.parametrize(
    "t_start, final, message",
    [
        (-1.0, None, "outside the data"),
        (8.0, None, "outside the data"),
        (0.0, 0.0, "positive"),
        (0.0, -1.2, "positive"),
        (0.0, math.nan, "not finite"),
    ],
)
def test_overshoot_bad_arguments(t_start, final, message):
    with pytest.raises(ValueError, match=message):
        overshoot_pct(OVERSHOOT_T, OVERSHOOT_V, t_start, final=final)


def test_overshoot_bad_waveform():
    with pytest.raises(ValueError, match="increasing"):
        overshoot_pct([0.0, 2.0, 1.0], [0.0, 1.3, 1.2], 0.0)
    with pytest.raises(ValueError, match="non-finite"):
        overshoot_pct([0.0, 1.0, 2.0], [0.0, math.inf, 1.2], 0.0)
    with pytest.raises(ValueError, match="points but"):
        overshoot_pct([0.0, 1.0, 2.0], [0.0, 1.2], 0.0)


# phase margin

@pytest.mark.parametrize(
    "angle, wrapped",
    [(-229.0, 131.0), (131.0, 131.0), (180.0, 180.0), (-180.0, 180.0), (-181.0, 179.0), (540.0, 180.0), (-17.0, -17.0), (0.0, 0.0)],
)
def test_wrap_degrees(angle, wrapped):
    assert wrap_degrees(angle) == pytest.approx(wrapped, abs=1e-12)


def two_pole_answer(a0, f1, f2):
    """Exact unity-gain frequency and phase margin of a0 / ((1 + jf/f1)(1 + jf/f2))."""
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1**2 + 1 / f2**2
    c = 1 - a0**2
    f_unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(f_unity / f1)) - math.degrees(math.atan(f_unity / f2))
    return margin, f_unity


@pytest.mark.parametrize("f2", [2e5, 4e4])
def test_phase_margin_two_poles(f2):
    freq = np.logspace(0, 8, 801)
    gain = 1000 / ((1 + 1j * freq / 100) * (1 + 1j * freq / f2))
    expected_margin, expected_unity = two_pole_answer(1000, 100, f2)

    margin, unity = phase_margin(freq, gain)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert unity == pytest.approx(expected_unity, rel=1e-3)


def test_phase_margin_wraps_through_minus_180():
    # a pure delay pushes the phase to about -197 degrees at crossover
    freq = np.logspace(0, 6, 601)
    delay = 3e-6
    gain = 100 / (1 + 1j * freq / 1e3) * np.exp(-2j * np.pi * freq * delay)

    expected_unity = 1e3 * math.sqrt(100**2 - 1)
    expected_margin = 180 - math.degrees(math.atan(expected_unity / 1e3)) - 360 * expected_unity * delay
    assert expected_margin < 0

    margin, unity = phase_margin(freq, gain)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert unity == pytest.approx(expected_unity, rel=1e-3)


def test_phase_margin_unwrapped_past_minus_360():
    # a delay takes the unwrapped phase at crossover to -409 degrees, a margin of 131, not -229
    freq = np.logspace(0, 6, 6001)
    expected_unity = 1e3 * math.sqrt(100**2 - 1)
    delay = (409 - math.degrees(math.atan(expected_unity / 1e3))) / (360 * expected_unity)
    gain = 100 / (1 + 1j * freq / 1e3) * np.exp(-2j * np.pi * freq * delay)

    margin, unity = phase_margin(freq, gain)
    assert margin == pytest.approx(131.0, abs=0.05)
    assert unity == pytest.approx(expected_unity, rel=1e-3)


# three crossings at 10**2.667, 10**3.5 and 10**4.333 Hz
CROSSING_DECADES = np.arange(7.0)
CROSSING_LOG_MAGNITUDE = np.array([3, 2, 1, -0.5, 0.5, -1, -2])
CROSSING_POINTS = np.array([2 + 1 / 1.5, 3.5, 4 + 1 / 3])


@pytest.mark.parametrize(
    "phase_deg, worst",
    [
        ([-10, -30, -60, -120, -140, -160, -170], 2),
        ([-10, -60, -120, -163, -120, -100, -90], 0),
    ],
)
def test_phase_margin_worst_of_several_crossings(phase_deg, worst):
    freq = 10**CROSSING_DECADES
    gain = 10**CROSSING_LOG_MAGNITUDE * np.exp(1j * np.radians(phase_deg))
    margins = 180 + np.interp(CROSSING_POINTS, CROSSING_DECADES, phase_deg)
    assert np.argmin(margins) == worst

    margin, unity = phase_margin(freq, gain)
    assert margin == pytest.approx(margins[worst], abs=1e-9)
    assert unity == pytest.approx(10 ** CROSSING_POINTS[worst], rel=1e-9)


def test_phase_margin_no_crossing():
    freq = np.logspace(0, 3, 31)
    gain = 10 / (1 + 1j * freq / 1e3)
    with pytest.raises(ValueError, match="never crosses"):
        phase_margin(freq, gain)


def test_phase_margin_starts_below_one():
    freq = np.logspace(0, 6, 61)
    gain = 0.5 / (1 + 1j * freq / 1e3)
    with pytest.raises(ValueError, match="not above 1"):
        phase_margin(freq, gain)


def test_phase_margin_inverted_loop():
    freq = np.logspace(0, 8, 81)
    gain = -1000 / ((1 + 1j * freq / 100) * (1 + 1j * freq / 2e5))
    with pytest.raises(ValueError, match="sign"):
        phase_margin(freq, gain)


def test_phase_margin_bad_arrays():
    freq = np.logspace(0, 8, 81)
    gain = 1000 / ((1 + 1j * freq / 100) * (1 + 1j * freq / 2e5))
    with pytest.raises(ValueError, match="increasing"):
        phase_margin(freq[::-1], gain[::-1])
    with pytest.raises(ValueError, match="positive"):
        phase_margin(np.concatenate(([0.0], freq[1:])), gain)
    bad = gain.copy()
    bad[40] = complex(math.nan, 0)
    with pytest.raises(ValueError, match="non-finite"):
        phase_margin(freq, bad)
    with pytest.raises(ValueError, match="points but"):
        phase_margin(freq[:-1], gain)


# trim search

TRIM_CODES = list(range(-8, 8))


def trim_ramp(step=0.004, offset=-0.0075, nominal=1.236):
    return [nominal * (1 + step * code + offset) for code in TRIM_CODES]


def test_best_trim_linear_ramp():
    code, error = best_trim(TRIM_CODES, trim_ramp(), 1.236)
    assert code == 2
    assert error == pytest.approx(0.05, abs=1e-9)

    code, error = best_trim(TRIM_CODES, trim_ramp(offset=0.0123), 1.236)
    assert code == -3
    assert error == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("position, expected_code", [(0.7, 3), (0.3, 2)])
@pytest.mark.parametrize("reverse", [False, True])
def test_best_trim_between_codes(position, expected_code, reverse):
    volts = trim_ramp()
    lower, upper = volts[TRIM_CODES.index(2)], volts[TRIM_CODES.index(3)]
    target = lower + position * (upper - lower)
    expected_error = 100 * (volts[TRIM_CODES.index(expected_code)] - target) / target

    codes = TRIM_CODES[::-1] if reverse else TRIM_CODES
    volts = volts[::-1] if reverse else volts
    code, error = best_trim(codes, volts, target)
    assert code == expected_code
    assert error == pytest.approx(expected_error, abs=1e-9)
    assert (error > 0) == (expected_code == 3)


@pytest.mark.parametrize("lower_code, expected_code", [(-1, 0), (3, 3), (-4, -3)])
def test_best_trim_tie_goes_toward_zero(lower_code, expected_code):
    volts = [1.2 + 0.005 * code for code in TRIM_CODES]
    target = 1.2 + 0.005 * (lower_code + 0.5)
    assert best_trim(TRIM_CODES, volts, target)[0] == expected_code
    assert best_trim(TRIM_CODES[::-1], volts[::-1], target)[0] == expected_code


def test_best_trim_non_monotonic():
    codes = [-2, -1, 0, 1, 2]
    volts = [1.230, 1.241, 1.233, 1.2355, 1.228]
    code, error = best_trim(codes, volts, 1.236)
    assert code == 1
    assert error == pytest.approx(100 * (1.2355 - 1.236) / 1.236, abs=1e-12)


@pytest.mark.parametrize(
    "codes, volts, target, message",
    [
        ([0], [1.236], 1.236, "at least 2"),
        ([0, 1, 1], [1.23, 1.24, 1.25], 1.236, "duplicate"),
        ([0, 1, 2], [1.23, 1.24], 1.236, "points but"),
        ([0, 1], [1.23, math.nan], 1.236, "non-finite"),
        ([0.0, 1.0], [1.23, 1.24], 1.236, "integers"),
        ([7, 8], [1.23, 1.24], 1.236, "-8 to 7"),
        ([0, 1], [1.23, 1.24], 0.0, "target"),
    ],
)
def test_best_trim_bad_input(codes, volts, target, message):
    with pytest.raises(ValueError, match=message):
        best_trim(codes, volts, target)


# the trim search over a few codes

STEP = 1.236 * 0.004


def searched(curve, target, first=0):
    """The points that the search asks for, starting from one code, and how many it took."""
    points = {first: curve[first]}
    while wanted := trim_search_next(points, target, STEP):
        points |= {code: curve[code] for code in wanted}
    return points


def test_trim_search_first_guess():
    # code 0 sits 2.3 steps below target, so 2 and 3 straddle it
    assert trim_search_next({0: 1.236 - 2.3 * STEP}, 1.236, STEP) == [2, 3]
    assert trim_search_next({0: 1.236 + 2.3 * STEP}, 1.236, STEP) == [-3, -2]
    # a guess past the end of the codes is held to the end code
    assert trim_search_next({0: 1.236 - 12 * STEP}, 1.236, STEP) == [7]


@pytest.mark.parametrize("offset", np.linspace(-0.045, 0.045, 61))
def test_trim_search_finds_the_sweep_code(offset):
    curve = dict(zip(TRIM_CODES, trim_ramp(offset=offset)))
    points = searched(curve, 1.236)
    assert len(points) <= 4
    assert best_trim(list(points), list(points.values()), 1.236) == best_trim(TRIM_CODES, list(curve.values()), 1.236)


def test_trim_search_done_when_straddled():
    lower, upper = 1.236 - 0.3 * STEP, 1.236 + 0.7 * STEP
    assert trim_search_next({2: lower, 3: upper, 0: lower - 2 * STEP}, 1.236, STEP) == []
    assert trim_search_next({3: upper, 0: lower - 2 * STEP, 2: lower}, 1.236, STEP) == []
    assert trim_search_next({7: 1.2, 0: 1.1}, 1.236, STEP) == []
    assert trim_search_next({-8: 1.3, 0: 1.35}, 1.236, STEP) == []


def test_trim_search_uses_the_measured_slope():
    # steps of twice the expected size: from codes 0 and 2 the target lies between 1 and 2
    points = {0: 1.236 - 3 * STEP, 2: 1.236 + STEP}
    assert trim_search_next(points, 1.236, STEP) == [1]


def test_trim_search_not_rising_asks_for_every_code():
    points = {0: 1.230, 1: 1.228, 2: 1.240}
    assert trim_search_next(points, 1.236, STEP) == [code for code in TRIM_CODES if code not in points]


@pytest.mark.parametrize(
    "points, target, step, message",
    [
        ({}, 1.236, STEP, "at least 1"),
        ({0.0: 1.23}, 1.236, STEP, "integers"),
        ({8: 1.23}, 1.236, STEP, "-8 to 7"),
        ({0: math.nan}, 1.236, STEP, "non-finite"),
        ({0: 1.23}, 1.236, 0.0, "positive"),
        ({0: 1.23}, "x", STEP, "not a number"),
    ],
)
def test_trim_search_bad_input(points, target, step, message):
    with pytest.raises(ValueError, match=message):
        trim_search_next(points, target, step)


def test_trim_steps_linear_ramp():
    volts = trim_ramp(offset=0.0)
    steps = trim_steps_pct(TRIM_CODES[::-1], volts[::-1])
    expected = [0.4 / (1 + 0.004 * code) for code in TRIM_CODES[:-1]]
    assert steps == pytest.approx(expected, rel=1e-9)


def test_trim_steps_show_a_reversal():
    steps = trim_steps_pct([1, -1, 0], [1.2400, 1.2300, 1.2280])
    assert steps == pytest.approx([100 * (1.228 - 1.23) / 1.23, 100 * (1.24 - 1.228) / 1.228], rel=1e-12)
    assert steps[0] < 0 < steps[1]


def test_trim_steps_per_code_when_sparse():
    volts = [1.236 * (1 + 0.004 * code) for code in (-8, 0, 7)]
    steps = trim_steps_pct([-8, 0, 7], volts)
    assert steps == pytest.approx([0.4 / (1 - 0.032), 0.4], rel=1e-9)


def test_trim_steps_bad_input():
    with pytest.raises(ValueError, match="at least 2"):
        trim_steps_pct([0], [1.236])
    with pytest.raises(ValueError, match="duplicate"):
        trim_steps_pct([0, 0], [1.236, 1.24])


# tester's reading over a window

def test_window_mean_of_a_ramp_is_its_midpoint():
    t = np.linspace(0, 10e-6, 101)
    v = 1.2 + 1e3 * t
    assert window_mean(t, v, 2e-6, 6e-6) == pytest.approx(1.2 + 1e3 * 4e-6, abs=1e-12)


def test_window_mean_interpolates_the_ends():
    # samples at 0, 1 and 2 us; the window from 0.5 to 1.5 us holds one sample
    t = [0.0, 1e-6, 2e-6]
    v = [1.0, 2.0, 4.0]
    expected = (0.5 * (1.5 + 2.0) / 2 + 0.5 * (2.0 + 3.0) / 2) / 1.0
    assert window_mean(t, v, 0.5e-6, 1.5e-6) == pytest.approx(expected, rel=1e-12)


def test_window_mean_sees_only_its_window():
    # a step from 1.20 to 1.25 V at 5 us: before, after and across it
    t = [0.0, 5e-6, 5.001e-6, 10e-6]
    v = [1.20, 1.20, 1.25, 1.25]
    assert window_mean(t, v, 1e-6, 4e-6) == pytest.approx(1.20, abs=1e-12)
    assert window_mean(t, v, 6e-6, 9e-6) == pytest.approx(1.25, abs=1e-12)
    assert window_mean(t, v, 3e-6, 7e-6) == pytest.approx(1.225, abs=1e-5)


@pytest.mark.parametrize(
    "t, v, start, stop, message",
    [
        ([0, 1e-6, 2e-6], [1, 1, 1], 1e-6, 1e-6, "empty"),
        ([0, 1e-6, 2e-6], [1, 1, 1], 1.5e-6, 0.5e-6, "empty"),
        ([0, 1e-6, 2e-6], [1, 1, 1], 0.5e-6, 3e-6, "outside"),
        ([0, 1e-6, 2e-6], [1, 1, 1], -1e-6, 1e-6, "outside"),
        ([0, 1e-6, 2e-6], [1, math.nan, 1], 0.5e-6, 1.5e-6, "non-finite"),
        ([0, 2e-6, 1e-6], [1, 1, 1], 0.5e-6, 1.5e-6, "increasing"),
        ([0, 1e-6], [1, 1, 1], 0.2e-6, 0.5e-6, "points but"),
        ([0, 1e-6, 2e-6], [1, 1, 1], "soon", 1.5e-6, "not a number"),
    ],
)
def test_window_mean_bad_input(t, v, start, stop, message):
    with pytest.raises(ValueError, match=message):
        window_mean(t, v, start, stop)
