"""Known-answer tests for the model's fits and its comparison with the transistors."""

import numpy as np
import pytest

from scabgr import modelfit

TEMPS = np.arange(-40.0, 126.0, 5.0)


# VBE form

def test_fit_vbe_known_parameters():
    vbe = modelfit.vbe_curve(TEMPS, 1.17, 0.65, 3.5)
    fit = modelfit.fit_vbe(TEMPS, vbe)
    assert fit["vg0"] == pytest.approx(1.17, abs=1e-9)
    assert fit["vbe0"] == pytest.approx(0.65, abs=1e-9)
    assert fit["eta"] == pytest.approx(3.5, abs=1e-6)


def test_fit_vbe_falls_with_temperature():
    vbe = modelfit.vbe_curve(TEMPS, 1.17, 0.65, 3.5)
    assert vbe[0] > vbe[-1]
    assert modelfit.vbe_curve([27.0, 28.0, 29.0, 30.0], 1.17, 0.65, 3.5)[0] == pytest.approx(0.65, abs=1e-12)


def test_fit_vbe_refuses_short_or_garbled_input():
    with pytest.raises(ValueError):
        modelfit.fit_vbe([-40, 27, 125], [0.8, 0.65, 0.45])
    with pytest.raises(ValueError):
        modelfit.fit_vbe(TEMPS, np.full(len(TEMPS), np.nan))
    with pytest.raises(ValueError):
        modelfit.fit_vbe(TEMPS, np.ones(len(TEMPS) - 1))


# polynomials in T - T0

def test_polynomial_round_trip():
    coefficients = {"drop0": 0.5, "drop1": 1.9e-3, "drop2": -2e-7, "drop3": 4e-10}
    values = modelfit.polynomial_curve(TEMPS, coefficients, "drop")
    fit = modelfit.fit_polynomial(TEMPS, values, 3, "drop")
    for key, value in coefficients.items():
        assert fit[key] == pytest.approx(value, rel=1e-6, abs=1e-15)


def test_polynomial_is_taken_about_27c():
    fit = modelfit.fit_polynomial(TEMPS, 2.0 + 0.01 * (TEMPS - 27.0), 1, "offset")
    assert fit["offset0"] == pytest.approx(2.0, abs=1e-9)
    assert fit["offset1"] == pytest.approx(0.01, abs=1e-12)


def test_polynomial_refuses_bad_input():
    with pytest.raises(ValueError):
        modelfit.fit_polynomial(TEMPS[:4], [1, 2, 3, 4], 4, "drop")
    with pytest.raises(ValueError):
        modelfit.fit_polynomial(TEMPS, ["a"] * len(TEMPS), 1, "drop")
    with pytest.raises(ValueError):
        modelfit.polynomial_curve(TEMPS, {"drop0": 1.0, "drop2": 1.0}, "drop")


# supply slope

def test_line_slope_sign_and_order():
    vdd = [3.2, 3.25, 3.3, 3.35, 3.4]
    rising = [1.2 + 2e-3 * (v - 3.3) for v in vdd]
    assert modelfit.line_slope(vdd, rising, "vref") == pytest.approx(2e-3, rel=1e-9)
    assert modelfit.line_slope(vdd[::-1], rising[::-1], "vref") == pytest.approx(2e-3, rel=1e-9)
    falling = [1.2 - 2e-3 * (v - 3.3) for v in vdd]
    assert modelfit.line_slope(vdd, falling, "vref") == pytest.approx(-2e-3, rel=1e-9)


def test_line_slope_refuses_no_span():
    with pytest.raises(ValueError):
        modelfit.line_slope([3.3, 3.3], [1.2, 1.21], "vref")


# model against circuit

def test_largest_difference_either_sign():
    temps = [-40.0, 27.0, 125.0]
    model = [1.2290, 1.2280, 1.2270]
    above = [1.2285, 1.2280, 1.2289]
    below = [1.2301, 1.2280, 1.2270]
    assert modelfit.largest_difference(temps, model, temps, above) == pytest.approx(1.9e-3, abs=1e-12)
    assert modelfit.largest_difference(temps, model, temps, below) == pytest.approx(1.1e-3, abs=1e-12)
    assert modelfit.largest_difference(temps, above, temps, model) == pytest.approx(1.9e-3, abs=1e-12)


def test_largest_difference_needs_every_temperature():
    with pytest.raises(ValueError):
        modelfit.largest_difference([-40.0, 125.0], [1.2, 1.2], [-40.0, 27.0], [1.2, 1.2])


def test_model_card():
    card = modelfit.model_card("fit", "scabgr_model", {"vg0": 1.1, "eta": 4.0})
    assert card.splitlines() == [".model fit scabgr_model", "+ eta=4", "+ vg0=1.1"]
    with pytest.raises(ValueError):
        modelfit.model_card("fit", "scabgr_model", {})


def test_card_values_round_trip():
    card = modelfit.model_card("fit", "scabgr_model", {"vg0": 1.1, "curv_knee0": 273.15, "curv_slope1": -6.9e-5})
    assert modelfit.card_values(card) == {"vg0": 1.1, "curv_knee0": 273.15, "curv_slope1": -6.9e-5}


def test_card_values_refuse_a_garbled_card():
    with pytest.raises(ValueError, match="model line"):
        modelfit.card_values("+ vg0=1.1")
    with pytest.raises(ValueError, match="not a parameter line"):
        modelfit.card_values(".model fit scabgr_model\n+ vg0=1.1\nvg0 1.2")
    with pytest.raises(ValueError, match="not a number"):
        modelfit.card_values(".model fit scabgr_model\n+ vg0=abc")
    with pytest.raises(ValueError, match="not finite"):
        modelfit.card_values(".model fit scabgr_model\n+ vg0=nan")
    with pytest.raises(ValueError, match="no parameters"):
        modelfit.card_values(".model fit scabgr_model\n")


def test_model_deck_one_instance_a_part():
    deck = modelfit.model_deck(".model scabgr_fit scabgr_model", 3.3, "op", ["part_offset=0.001", "part_offset=-0.002"])
    lines = deck.splitlines()
    instances = [line for line in lines if line.startswith("nmodel")]
    assert [line.split()[3] for line in instances] == ["vref0", "vref1"]
    assert instances[1].endswith("scabgr_fit part_offset=-0.002")
    assert "cload1 vref1 0 10p" in lines and "vsrc vdd 0 3.3" in lines
    assert lines.index("pre_osdi scabgr_model.osdi") < lines.index("op") < lines.index(".endc")
    with pytest.raises(ValueError):
        modelfit.model_deck(".model scabgr_fit scabgr_model", 3.3, "op", [])


# curvature term of mode 1

CURVATURE = {"curv0": 0.012, "curv1": -7e-5, "curv_width": 4.0,
             "curv_knee0": 275.15, "curv_slope0": 6.8e-5, "curv_knee1": 335.15, "curv_slope1": 3.0e-5}


def test_hinge_is_zero_below_and_linear_above():
    below = modelfit.hinge([-40.0, -35.0, -30.0, -25.0], 330.0, 4.0)
    above = modelfit.hinge([100.0, 105.0, 110.0, 115.0], 330.0, 4.0)
    assert np.all(below < 0.2)
    assert np.diff(above) == pytest.approx([5.0, 5.0, 5.0], abs=0.01)
    assert modelfit.hinge([56.85, 60.0, 70.0, 80.0], 330.0, 4.0)[0] == pytest.approx(2.0, abs=1e-9)


def test_fit_curvature_known_hinges():
    delta = modelfit.curvature_curve(TEMPS, CURVATURE, 2)
    fit = modelfit.fit_curvature(TEMPS, delta)
    for key, value in CURVATURE.items():
        assert fit[key] == pytest.approx(value, rel=1e-6, abs=1e-9)


def test_fit_curvature_takes_either_hinge_as_the_larger():
    swapped = {**CURVATURE, "curv_slope0": 3.0e-5, "curv_slope1": 6.8e-5}
    fit = modelfit.fit_curvature(TEMPS, modelfit.curvature_curve(TEMPS, swapped, 2))
    assert fit["curv_knee0"] < fit["curv_knee1"]
    assert fit["curv_slope0"] == pytest.approx(3.0e-5, rel=1e-6)
    assert fit["curv_slope1"] == pytest.approx(6.8e-5, rel=1e-6)


def test_fit_curvature_sign_of_a_falling_term():
    falling = {**CURVATURE, "curv_slope0": -6.8e-5}
    fit = modelfit.fit_curvature(TEMPS, modelfit.curvature_curve(TEMPS, falling, 2))
    assert fit["curv_slope0"] == pytest.approx(-6.8e-5, rel=1e-6)


def test_fit_curvature_one_hinge():
    one = {key: CURVATURE[key] for key in ("curv0", "curv1", "curv_width", "curv_knee0", "curv_slope0")}
    fit = modelfit.fit_curvature(TEMPS, modelfit.curvature_curve(TEMPS, one, 1), count=1)
    assert fit["curv_knee0"] == pytest.approx(275.15, abs=1e-6)
    assert "curv_knee1" not in fit


def test_fit_curvature_refuses_bad_input():
    delta = modelfit.curvature_curve(TEMPS, CURVATURE, 2)
    with pytest.raises(ValueError):
        modelfit.fit_curvature(TEMPS[:4], delta[:4])
    with pytest.raises(ValueError):
        modelfit.fit_curvature(TEMPS, delta[:-1])
    with pytest.raises(ValueError):
        modelfit.fit_curvature(TEMPS, np.full(len(TEMPS), np.nan))
    with pytest.raises(ValueError):
        modelfit.fit_curvature(TEMPS, delta, count=3)


def test_model_deck_curv_pin_is_shared_and_low():
    lines = modelfit.model_deck(".model scabgr_fit scabgr_model", 3.3, "op").splitlines()
    assert "vcurv curv 0 0" in lines
    instance = next(line for line in lines if line.startswith("nmodel0"))
    assert instance.split()[11:13] == ["trim3", "curv"]
