"""Figures of the TC record over mismatch: each sample's printed figures, its error split, its knee shifts and the spread."""

import math
import re

import numpy as np

from scabgr.measure import _same_length, _vector
from scabgr.modelfit import hinge

TNOM = 300.15

# two-sided 5 % point of the normal, for Fisher's z of a sample correlation
Z_5PCT = 1.959964

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(text, where="log"):
    """Every 'name = number' line of a bench's output, {name: [values in order]}; any other non-blank line is an error."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise ValueError(f"{where}:{number}: not a figure: {line.strip()!r}")
        name, value = match[1], match[2]
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"{where}:{number}: {name} is not a number: {value!r}") from None
        if not np.isfinite(value):
            raise ValueError(f"{where}:{number}: {name} is not finite")
        found.setdefault(name, []).append(value)
    if not found:
        raise ValueError(f"{where}: no figures")
    return found


def single(found, name, where="log"):
    """The one value printed under name."""
    values = found.get(name, [])
    if len(values) != 1:
        raise ValueError(f"{where}: {name} printed {len(values)} times, expected once")
    return values[0]


def error_split(temps_c, nominal, sample):
    """A sample's departure from the nominal part as a constant plus a PTAT part, (constant_v, ptat_at_tnom_v).

    The departure is fitted by least squares as a + b T/TNOM, so b is the PTAT part at 27 C and the
    error there is a + b.
    """
    temps = _vector("temps_c", temps_c, min_length=3) + 273.15
    nominal = _vector("nominal", nominal, min_length=3)
    sample = _vector("sample", sample, min_length=3)
    _same_length("temps_c", temps, "nominal", nominal)
    _same_length("temps_c", temps, "sample", sample)
    if np.ptp(temps) < 50:
        raise ValueError("the temperature sweep spans less than 50 K, too little to split the error")
    basis = np.column_stack([np.ones_like(temps), temps / TNOM])
    (constant, ptat), *_ = np.linalg.lstsq(basis, sample - nominal, rcond=None)
    return float(constant), float(ptat)


def spread(values, name="values"):
    """Mean, sigma, mean + 3 sigma, and the worst (largest) value of a set of samples."""
    values = _vector(name, values, min_length=2)
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "mean_3sigma": mean + 3 * sigma, "worst": float(values.max())}


def largest_magnitude(values, name="values"):
    """The value farthest from zero, with its sign."""
    values = _vector(name, values, min_length=1)
    return float(values[np.argmax(np.abs(values))])


def _hinges(curvature, count):
    """(knee_k, slope_v_per_k) of each hinge of a fitted mode-1 term, and its width."""
    try:
        hinges = [(float(curvature[f"curv_knee{k}"]), float(curvature[f"curv_slope{k}"])) for k in range(count)]
        width = float(curvature["curv_width"])
    except KeyError as missing:
        raise ValueError(f"the curvature term has no {missing.args[0]}") from None
    if not all(map(math.isfinite, [width, *(value for pair in hinges for value in pair)])) or width <= 0:
        raise ValueError("the curvature term has a non-finite knee, slope or width")
    return hinges, width


def knee_change(temps_c, curvature, shifts_k):
    """What the mode-1 term gains when each hinge's knee moves by its shift, the slopes unchanged, in volts."""
    shifts = _vector("shifts_k", shifts_k, min_length=1)
    hinges, width = _hinges(curvature, len(shifts))
    temps = _vector("temps_c", temps_c, min_length=1)
    total = np.zeros_like(temps)
    for (knee, slope), shift in zip(hinges, shifts):
        total += slope * (hinge(temps, knee + shift, width) - hinge(temps, knee, width))
    return total


def knee_shifts(temps_c, departure, curvature, count=2, rounds=40, tolerance_k=1e-6):
    """Knee shifts in kelvin that, with a line a + b T/TNOM, fit a departure of the mode-1 term from the nominal's.

    The fit is least squares by Gauss-Newton, starting from no shift. Returns (shifts_k, constant_v,
    ptat_at_tnom_v, rms_v), the last being what the fit leaves.
    """
    temps = _vector("temps_c", temps_c, min_length=count + 3)
    departure = _vector("departure", departure, min_length=count + 3)
    _same_length("temps_c", temps, "departure", departure)
    hinges, width = _hinges(curvature, count)
    kelvin = temps + 273.15
    for k, (knee, slope) in enumerate(hinges):
        if not kelvin.min() < knee < kelvin.max():
            raise ValueError(f"knee {k} at {knee:g} K lies outside the sweep")
        if abs(slope) < 1e-9:
            raise ValueError(f"hinge {k} has no slope, so its knee can't be seen")

    line = np.column_stack([np.ones_like(kelvin), kelvin / TNOM])
    shifts = np.zeros(count)
    for _ in range(rounds):
        rest = departure - knee_change(temps, curvature, shifts)
        # a knee moved up by dk takes slope * dk off everything above it
        steps = [-slope * 0.5 * (1 + (kelvin - knee - shift) / np.hypot(kelvin - knee - shift, width))
                 for (knee, slope), shift in zip(hinges, shifts)]
        update = np.linalg.lstsq(np.column_stack([line, *steps]), rest, rcond=None)[0][2:]
        shifts += update
        if np.max(np.abs(update)) < tolerance_k:
            break
    else:
        raise ValueError(f"the knee fit did not settle in {rounds} rounds")

    rest = departure - knee_change(temps, curvature, shifts)
    (constant, ptat), *_ = np.linalg.lstsq(line, rest, rcond=None)
    left = rest - line @ [constant, ptat]
    return shifts.tolist(), float(constant), float(ptat), float(np.sqrt(np.mean(left**2)))


def line_rms(temps_c, departure):
    """The rms of what the line a + b T/TNOM leaves of a departure, in its units."""
    temps = _vector("temps_c", temps_c, min_length=3)
    departure = _vector("departure", departure, min_length=3)
    constant, ptat = error_split(temps, np.zeros_like(departure), departure)
    left = departure - constant - ptat * (temps + 273.15) / TNOM
    return float(np.sqrt(np.mean(left**2)))


def correlation_significant(correlation, count):
    """Whether a sample correlation of count pairs differs from zero at 5 %, by Fisher's z."""
    correlation = float(correlation)
    if not -1 < correlation < 1:
        raise ValueError(f"correlation {correlation} is not inside -1 to 1")
    if count < 4:
        raise ValueError(f"{count} pairs are too few to judge a correlation")
    return abs(math.atanh(correlation)) * math.sqrt(count - 3) > Z_5PCT


def conditional_normal(means, covariance, known):
    """Means and covariance of the last entries of a joint normal once its first entries are known.

    known holds one row a draw of the first entries; returns (means, one row a draw, and the covariance
    of the rest, the same for every draw).
    """
    means = _vector("means", means, min_length=2)
    covariance = np.asarray(covariance, dtype=float)
    count = means.size
    if covariance.shape != (count, count) or not np.all(np.isfinite(covariance)):
        raise ValueError(f"the covariance must be a finite {count} x {count} matrix")
    if not np.allclose(covariance, covariance.T, rtol=1e-12, atol=0):
        raise ValueError("the covariance is not symmetric")
    known = np.atleast_2d(np.asarray(known, dtype=float))
    first = known.shape[1]
    if not 0 < first < count or not np.all(np.isfinite(known)):
        raise ValueError(f"known must hold finite rows of 1 to {count - 1} entries")
    if np.min(np.linalg.eigvalsh(covariance)) < -1e-12 * np.max(np.abs(covariance)):
        raise ValueError("the covariance is not positive semi-definite")

    given, cross, rest = covariance[:first, :first], covariance[first:, :first], covariance[first:, first:]
    gain = np.linalg.solve(given, cross.T).T
    return means[first:] + (known - means[:first]) @ gain.T, rest - gain @ cross.T
