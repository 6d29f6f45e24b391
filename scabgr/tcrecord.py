"""Figures of the TC record over mismatch: each sample's printed figures, its error split and the spread."""

import re

import numpy as np

from scabgr.measure import _same_length, _vector

TNOM = 300.15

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
