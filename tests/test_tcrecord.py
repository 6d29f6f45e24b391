"""Known-answer tests for the figures of the TC record over mismatch."""

import numpy as np
import pytest

from scabgr import tcrecord

TEMPS = np.arange(-40.0, 126.0, 5.0)
KELVIN = TEMPS + 273.15


# printed figures

def test_figures_reads_every_line():
    text = "tc_ppm = 25.634\ntrim_code = -2\n\ncurv_step_pct = 0.41\ncurv_step_pct = 0.39\n"
    found = tcrecord.figures(text)
    assert found == {"tc_ppm": [25.634], "trim_code": [-2.0], "curv_step_pct": [0.41, 0.39]}
    assert tcrecord.single(found, "trim_code") == -2.0


def test_figures_refuses_garbled_or_missing_output():
    with pytest.raises(ValueError, match="not a figure"):
        tcrecord.figures("tc_ppm = 25.6\nngspice failed here\n")
    with pytest.raises(ValueError, match="not a number"):
        tcrecord.figures("tc_ppm = nan-ish\n")
    with pytest.raises(ValueError, match="not finite"):
        tcrecord.figures("tc_ppm = nan\n")
    with pytest.raises(ValueError, match="2 times"):
        tcrecord.single(tcrecord.figures("tc_ppm = 1\ntc_ppm = 2\n"), "tc_ppm")
    with pytest.raises(ValueError, match="0 times"):
        tcrecord.single(tcrecord.figures("tc_ppm = 1\n"), "trim_code")
    with pytest.raises(ValueError, match="no figures"):
        tcrecord.figures("\n\n")


# constant and PTAT parts

def test_error_split_known_parts():
    nominal = 1.2287 + 1e-4 * np.sin(TEMPS / 30)
    sample = nominal + 2e-3 - 3e-3 * KELVIN / tcrecord.TNOM
    constant, ptat = tcrecord.error_split(TEMPS, nominal, sample)
    assert constant == pytest.approx(2e-3, abs=1e-9)
    assert ptat == pytest.approx(-3e-3, abs=1e-9)


def test_error_split_sign_follows_the_sample():
    nominal = np.full(len(TEMPS), 1.2287)
    high, _ = tcrecord.error_split(TEMPS, nominal, nominal + 1e-3)
    low, _ = tcrecord.error_split(TEMPS, nominal, nominal - 1e-3)
    assert high == pytest.approx(1e-3, abs=1e-9)
    assert low == pytest.approx(-1e-3, abs=1e-9)
    _, ptat = tcrecord.error_split(TEMPS, nominal, nominal * KELVIN / tcrecord.TNOM)
    assert ptat == pytest.approx(1.2287, rel=1e-9)


def test_error_split_refuses_bad_sweeps():
    nominal = np.full(len(TEMPS), 1.2287)
    with pytest.raises(ValueError):
        tcrecord.error_split(TEMPS, nominal, nominal[:-1])
    with pytest.raises(ValueError):
        tcrecord.error_split([20.0, 27.0, 30.0], [1.0, 1.0, 1.0], [1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        tcrecord.error_split(TEMPS, nominal, np.full(len(TEMPS), np.nan))


# spread

def test_spread_known_answer():
    result = tcrecord.spread([20.0, 24.0, 22.0])
    assert result["mean"] == pytest.approx(22.0)
    assert result["sigma"] == pytest.approx(2.0)
    assert result["mean_3sigma"] == pytest.approx(28.0)
    assert result["worst"] == pytest.approx(24.0)


def test_spread_worst_in_either_order():
    assert tcrecord.spread([30.0, 18.0])["worst"] == 30.0
    assert tcrecord.spread([18.0, 30.0])["worst"] == 30.0


def test_largest_magnitude_keeps_sign_in_either_order():
    assert tcrecord.largest_magnitude([0.1, -0.3]) == -0.3
    assert tcrecord.largest_magnitude([-0.3, 0.1]) == -0.3
    assert tcrecord.largest_magnitude([0.25, -0.2]) == 0.25


def test_spread_refuses_short_or_garbled_input():
    with pytest.raises(ValueError):
        tcrecord.spread([20.0])
    with pytest.raises(ValueError):
        tcrecord.spread(["a", "b"])


# knee shifts of the mode-1 term

CURVATURE = {"curv0": -0.0225, "curv1": -7.8e-5, "curv_width": 2.0,
             "curv_knee0": 273.15, "curv_slope0": 6.6e-5, "curv_knee1": 331.15, "curv_slope1": 7.0e-5}


def test_knee_change_moves_the_part_above_the_knee():
    change = tcrecord.knee_change(TEMPS, CURVATURE, [5.0, 0.0])
    assert np.all(np.abs(change[TEMPS < -20]) < 1e-6)
    assert change[TEMPS > 20] == pytest.approx(-5.0 * 6.6e-5, abs=1e-6)
    later = tcrecord.knee_change(TEMPS, CURVATURE, [0.0, -3.0])
    assert later[TEMPS > 80] == pytest.approx(3.0 * 7.0e-5, abs=1e-6)
    assert np.all(np.abs(later[TEMPS < 40]) < 1e-6)


@pytest.mark.parametrize("shifts", [(3.0, -2.0), (-2.0, 3.0), (6.5, 4.0)])
def test_knee_shifts_known_answer(shifts):
    departure = 2e-3 - 3e-3 * KELVIN / tcrecord.TNOM + tcrecord.knee_change(TEMPS, CURVATURE, shifts)
    found, constant, ptat, rms = tcrecord.knee_shifts(TEMPS, departure, CURVATURE)
    assert found == pytest.approx(shifts, abs=1e-4)
    assert constant == pytest.approx(2e-3, abs=1e-8)
    assert ptat == pytest.approx(-3e-3, abs=1e-8)
    assert rms < 1e-9


def test_knee_shifts_take_no_line_for_a_knee():
    departure = -4e-3 + 1e-3 * KELVIN / tcrecord.TNOM
    found, constant, _, _ = tcrecord.knee_shifts(TEMPS, departure, CURVATURE)
    assert found == pytest.approx([0.0, 0.0], abs=1e-6)
    assert constant == pytest.approx(-4e-3, abs=1e-9)


def test_knee_shifts_leave_what_is_not_a_knee():
    bow = 1e-4 * np.cos(np.pi * (TEMPS - 42.5) / 165)
    _, _, _, rms = tcrecord.knee_shifts(TEMPS, bow, CURVATURE)
    assert rms > 1e-5
    assert tcrecord.line_rms(TEMPS, bow) > rms


def test_knee_shifts_refuse_bad_input():
    departure = tcrecord.knee_change(TEMPS, CURVATURE, [1.0, 1.0])
    with pytest.raises(ValueError, match="curv_slope1"):
        tcrecord.knee_shifts(TEMPS, departure, {key: value for key, value in CURVATURE.items() if key != "curv_slope1"})
    with pytest.raises(ValueError, match="outside the sweep"):
        tcrecord.knee_shifts(TEMPS, departure, {**CURVATURE, "curv_knee1": 420.0})
    with pytest.raises(ValueError, match="no slope"):
        tcrecord.knee_shifts(TEMPS, departure, {**CURVATURE, "curv_slope0": 0.0})
    with pytest.raises(ValueError):
        tcrecord.knee_shifts(TEMPS, departure[:-1], CURVATURE)
    with pytest.raises(ValueError):
        tcrecord.knee_shifts(TEMPS, np.full(len(TEMPS), np.nan), CURVATURE)
    with pytest.raises(ValueError):
        tcrecord.knee_change(TEMPS, {**CURVATURE, "curv_width": float("nan")}, [1.0, 1.0])


def test_line_rms_known_answer():
    assert tcrecord.line_rms(TEMPS, 1e-3 + 2e-3 * KELVIN / tcrecord.TNOM) < 1e-12
    wiggle = 1e-4 * (-1.0) ** np.arange(len(TEMPS))
    assert tcrecord.line_rms(TEMPS, wiggle) == pytest.approx(1e-4, rel=0.01)
    with pytest.raises(ValueError):
        tcrecord.line_rms(TEMPS, wiggle[:2])


# correlation between draws

def test_correlation_significant_either_sign():
    assert tcrecord.correlation_significant(0.5, 30)
    assert tcrecord.correlation_significant(-0.5, 30)
    assert not tcrecord.correlation_significant(0.3, 30)
    assert not tcrecord.correlation_significant(-0.3, 30)
    assert tcrecord.correlation_significant(0.3, 60)


def test_correlation_significant_refuses_bad_input():
    with pytest.raises(ValueError):
        tcrecord.correlation_significant(1.0, 30)
    with pytest.raises(ValueError):
        tcrecord.correlation_significant(0.5, 3)
    with pytest.raises(ValueError):
        tcrecord.correlation_significant(float("nan"), 30)


# knees drawn after the split

def test_conditional_normal_known_answer():
    covariance = [[4.0, -1.2], [-1.2, 1.0]]
    means, spread_left = tcrecord.conditional_normal([1.0, 3.0], covariance, [[3.0], [-1.0]])
    assert means[:, 0] == pytest.approx([3.0 - 0.3 * 2.0, 3.0 + 0.3 * 2.0])
    assert spread_left[0, 0] == pytest.approx(1.0 - 1.2**2 / 4.0)
    rising, _ = tcrecord.conditional_normal([1.0, 3.0], [[4.0, 1.2], [1.2, 1.0]], [[3.0]])
    assert rising[0, 0] == pytest.approx(3.6)


def test_conditional_normal_two_given_two_left():
    sigmas = np.array([5.9, 4.3, 2.4, 4.1])
    correlation = np.array([[1, -0.25, -0.7, -0.35], [-0.25, 1, -0.25, -0.45],
                            [-0.7, -0.25, 1, 0.78], [-0.35, -0.45, 0.78, 1]])
    covariance = np.outer(sigmas, sigmas) * correlation
    means, spread_left = tcrecord.conditional_normal([0, 0, 0, 0], covariance, [[0.0, 0.0], [5.9, 0.0]])
    assert means[0] == pytest.approx([0.0, 0.0])
    assert means[1, 0] < 0
    assert spread_left[0, 0] < 2.4**2 and spread_left[1, 1] < 4.1**2
    assert spread_left[0, 1] == pytest.approx(spread_left[1, 0])


def test_conditional_normal_refuses_bad_input():
    with pytest.raises(ValueError, match="semi-definite"):
        tcrecord.conditional_normal([0.0, 0.0], [[1.0, 2.0], [2.0, 1.0]], [[0.0]])
    with pytest.raises(ValueError, match="symmetric"):
        tcrecord.conditional_normal([0.0, 0.0], [[1.0, 0.5], [0.2, 1.0]], [[0.0]])
    with pytest.raises(ValueError, match="2 x 2"):
        tcrecord.conditional_normal([0.0, 0.0], [[1.0]], [[0.0]])
    with pytest.raises(ValueError, match="known"):
        tcrecord.conditional_normal([0.0, 0.0], np.eye(2), [[0.0, 0.0]])
    with pytest.raises(ValueError, match="known"):
        tcrecord.conditional_normal([0.0, 0.0], np.eye(2), [[np.nan]])
