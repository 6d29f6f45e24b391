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
