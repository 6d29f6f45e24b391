"""Fits of the Verilog-A model's parameters to block runs over temperature, and its comparison with the transistors."""

import re

import numpy as np

from scabgr.measure import _same_length, _vector

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TNOM = 300.15


def kelvin(temps_c):
    return _vector("temps_c", temps_c, min_length=4) + 273.15


def fit_vbe(temps_c, vbe):
    """vg0, vbe0 and eta of VBE = vg0 - (vg0 - vbe0) T/T0 - (eta - 1) VT ln(T/T0), by least squares."""
    temps = kelvin(temps_c)
    vbe = _vector("vbe", vbe, min_length=4)
    _same_length("temps_c", temps, "vbe", vbe)
    if len(np.unique(temps)) < 4:
        raise ValueError("fit_vbe needs four distinct temperatures")

    # linear in vg0, vbe0 and eta - 1
    ratio = temps / TNOM
    vt = BOLTZMANN * temps / CHARGE
    basis = np.column_stack([1 - ratio, ratio, -vt * np.log(ratio)])
    (vg0, vbe0, eta_less_one), *_ = np.linalg.lstsq(basis, vbe, rcond=None)
    return {"vg0": float(vg0), "vbe0": float(vbe0), "eta": float(eta_less_one + 1)}


def vbe_curve(temps_c, vg0, vbe0, eta):
    temps = kelvin(temps_c)
    ratio = temps / TNOM
    return vg0 - (vg0 - vbe0) * ratio - (eta - 1) * BOLTZMANN * temps / CHARGE * np.log(ratio)


def fit_polynomial(temps_c, values, degree, name):
    """Coefficients {name0: c0, name1: c1, ...} of values as a polynomial in T - T0, in kelvin."""
    temps = kelvin(temps_c)
    values = _vector(name, values, min_length=4)
    _same_length("temps_c", temps, name, values)
    if not 0 <= degree < len(np.unique(temps)):
        raise ValueError(f"degree {degree} needs more than {degree} distinct temperatures")
    coefficients = np.polynomial.polynomial.polyfit(temps - TNOM, values, degree)
    return {f"{name}{power}": float(value) for power, value in enumerate(coefficients)}


def polynomial_curve(temps_c, coefficients, name):
    powers = sorted(int(key[len(name):]) for key in coefficients if key.startswith(name) and key[len(name):].isdigit())
    if powers != list(range(len(powers))) or not powers:
        raise ValueError(f"coefficients of {name} are not {name}0, {name}1, ...")
    return np.polynomial.polynomial.polyval(kelvin(temps_c) - TNOM, [coefficients[f"{name}{power}"] for power in powers])


def line_slope(vdd, values, name):
    """Slope of values against the supply, V/V, by a straight-line fit."""
    vdd = _vector("vdd", vdd, min_length=2)
    values = _vector(name, values, min_length=2)
    _same_length("vdd", vdd, name, values)
    if np.ptp(vdd) <= 0:
        raise ValueError("the supply sweep has no span")
    return float(np.polyfit(vdd, values, 1)[0])


def largest_difference(temps_model, volts_model, temps_circuit, volts_circuit):
    """Largest |model - circuit| over the circuit's temperatures, which the model's sweep must contain exactly."""
    temps_model = _vector("temps_model", temps_model)
    temps_circuit = _vector("temps_circuit", temps_circuit)
    volts_model = _vector("volts_model", volts_model)
    volts_circuit = _vector("volts_circuit", volts_circuit)
    _same_length("temps_model", temps_model, "volts_model", volts_model)
    _same_length("temps_circuit", temps_circuit, "volts_circuit", volts_circuit)

    worst = 0.0
    for temp, volt in zip(temps_circuit, volts_circuit):
        match = np.flatnonzero(np.abs(temps_model - temp) < 1e-6)
        if len(match) != 1:
            raise ValueError(f"the model's sweep has no single point at {temp} C")
        worst = max(worst, abs(float(volts_model[match[0]]) - float(volt)))
    return worst


def model_card(name, module, parameters):
    """A .model line for the compiled module, one parameter a continuation line."""
    if not parameters:
        raise ValueError("no parameters for the model card")
    lines = [f".model {name} {module}"]
    lines += [f"+ {key}={value:.10g}" for key, value in sorted(parameters.items())]
    return "\n".join(lines)


def card_values(card):
    """The parameters of a card that model_card wrote, {name: value}."""
    lines = [line.strip() for line in card.splitlines() if line.strip()]
    if not lines or not lines[0].startswith(".model "):
        raise ValueError("the card does not begin with a .model line")
    values = {}
    for line in lines[1:]:
        match = re.fullmatch(r"\+ (\w+)=(\S+)", line)
        if not match:
            raise ValueError(f"not a parameter line of the card: {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{match[1]} of the card is not a number: {match[2]!r}") from None
        if not np.isfinite(value):
            raise ValueError(f"{match[1]} of the card is not finite")
        values[match[1]] = value
    if not values:
        raise ValueError("the card has no parameters")
    return values


def model_deck(card, vdd, control, parts=("",)):
    """A deck of the compiled model at its pins at 27 C: one instance a part, each with its own VREF and 10 pF.

    parts holds each instance's own parameters, such as "part_offset=1e-3"; the TRIM pin sources
    vtrim0 to vtrim3, the CURV pin source vcurv (low, mode 0) and the supply vsrc are shared.
    """
    if not parts:
        raise ValueError("no part to simulate")
    lines = ["* scabgr model at its pins", card, f"vsrc vdd 0 {vdd}", "vib ibias 0 1",
             *[f"vtrim{bit} trim{bit} 0 0" for bit in range(4)], "vcurv curv 0 0"]
    for index, own in enumerate(parts):
        lines.append(f"nmodel{index} vdd 0 vref{index} ibias ibias ibias ibias trim0 trim1 trim2 trim3 curv scabgr_fit {own}".rstrip())
        lines.append(f"cload{index} vref{index} 0 10p")
    return "\n".join(lines + [".temp 27", ".control", "pre_osdi scabgr_model.osdi", "set num_threads=1",
                              control, ".endc", ".end", ""])


def hinge(temps_c, knee_k, width_k):
    """A smooth hinge in kelvin, 0 well below the knee and T - knee well above it."""
    excess = kelvin(temps_c) - knee_k
    return 0.5 * (excess + np.sqrt(excess**2 + width_k**2))


def curvature_curve(temps_c, parameters, count):
    """The mode-1 term: curv0 + curv1 (T - T0) plus each hinge's slope times its hinge."""
    dt = kelvin(temps_c) - TNOM
    total = parameters["curv0"] + parameters["curv1"] * dt
    for k in range(count):
        total = total + parameters[f"curv_slope{k}"] * hinge(temps_c, parameters[f"curv_knee{k}"], parameters["curv_width"])
    return total


def fit_curvature(temps_c, delta, count=2, widths=(2.0, 4.0, 8.0), step_k=1.0):
    """Knees, slopes, width and a line of the mode-1 term, fitted to its difference from mode 0 over temperature.

    Every set of knees on a grid of step_k over the swept range is tried with each width, the
    line and slopes by least squares, and the set with the least largest residual is kept.
    """
    temps = kelvin(temps_c)
    delta = _vector("delta", delta, min_length=4)
    _same_length("temps_c", temps, "delta", delta)
    if count not in (1, 2):
        raise ValueError("the curvature term has one or two hinges")
    if len(np.unique(temps)) < count + 3:
        raise ValueError(f"{count} hinges need at least {count + 3} distinct temperatures")

    grid = np.arange(temps.min(), temps.max() + step_k / 2, step_k)
    sets = [(knee,) for knee in grid] if count == 1 else [(a, b) for i, a in enumerate(grid) for b in grid[i + 1:]]
    best = None
    for width in widths:
        for knees in sets:
            basis = np.column_stack([np.ones_like(temps), temps - TNOM]
                                    + [0.5 * (temps - knee + np.sqrt((temps - knee)**2 + width**2)) for knee in knees])
            coefficients, *_ = np.linalg.lstsq(basis, delta, rcond=None)
            worst = float(np.max(np.abs(basis @ coefficients - delta)))
            if best is None or worst < best[0]:
                best = (worst, width, knees, coefficients)
    worst, width, knees, coefficients = best
    parameters = {"curv0": float(coefficients[0]), "curv1": float(coefficients[1]), "curv_width": float(width)}
    for k, knee in enumerate(knees):
        parameters[f"curv_knee{k}"] = float(knee)
        parameters[f"curv_slope{k}"] = float(coefficients[2 + k])
    return parameters
