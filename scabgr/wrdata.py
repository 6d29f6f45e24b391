"""Reader for the text tables that ngspice's wrdata command writes."""

import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NON_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


def _parse_number(token, where):
    """One table entry as a finite float."""
    if NUMBER.fullmatch(token):
        return float(token)
    if NON_FINITE.fullmatch(token):
        raise ValueError(f"{where}: non-finite value {token!r}")
    raise ValueError(f"{where}: {token!r} is not a number")


def _is_number(token):
    return bool(NUMBER.fullmatch(token) or NON_FINITE.fullmatch(token))


def _check_header(names, columns, single_scale, complex_values, where):
    """Match a wr_vecnames header line against the expected vector names."""
    expected = []
    for index, column in enumerate(columns):
        if index == 0 or not single_scale:
            expected.append(None)
        expected += [column.lower()] * (2 if complex_values else 1)

    if len(names) != len(expected):
        raise ValueError(f"{where}: header has {len(names)} names, expected {len(expected)}")

    scale_names = {name.lower() for name, want in zip(names, expected) if want is None}
    if len(scale_names) != 1:
        raise ValueError(f"{where}: header has differing scale names {sorted(scale_names)}")

    for name, want in zip(names, expected):
        if want is not None and name.lower() != want:
            raise ValueError(f"{where}: header has {name!r} where {want!r} was expected")


def read_wrdata(path, columns, complex_values=False):
    """Read a wrdata table and return (scale, vector, ...) as numpy arrays in the order of columns."""
    if isinstance(columns, str) or not columns:
        raise ValueError("columns must be a non-empty list of vector names")
    columns = [str(column).strip() for column in columns]
    if not all(columns):
        raise ValueError("columns contains an empty name")

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header from wr_vecnames
    header = None
    if not _is_number(lines[0][1][0]):
        header = lines.pop(0)
    if len(lines) < 2:
        raise ValueError(f"{path}: {len(lines)} data row(s), at least 2 are needed")

    # Each vector takes one column, or two (real, imaginary) when complex, and the scale comes
    # once with wr_singlescale or else ahead of every vector. The two widths differ for more
    # than one vector, so the first row tells the layouts apart.
    count = len(columns)
    per_vector = 2 if complex_values else 1
    pairs_width = count * (1 + per_vector)
    single_width = 1 + count * per_vector
    width = len(lines[0][1])
    if width not in (pairs_width, single_width):
        kind = "complex" if complex_values else "real"
        raise ValueError(
            f"{path}:{lines[0][0]}: {width} values in a row, expected {pairs_width} "
            f"or {single_width} for {count} {kind} vector(s)"
        )
    single_scale = width == single_width

    if header is not None:
        _check_header(header[1], columns, single_scale, complex_values, f"{path}:{header[0]}")

    rows = []
    for number, tokens in lines:
        where = f"{path}:{number}"
        if len(tokens) != width:
            raise ValueError(f"{where}: {len(tokens)} values in a row, expected {width}")
        rows.append([_parse_number(token, where) for token in tokens])
    table = np.array(rows, dtype=float)

    # A single-scale table that repeats its scale was written as pairs for fewer vectors than
    # the caller named (four columns fit both two vectors in pairs and three on one scale).
    scale = table[:, 0]
    if single_scale and count > 1:
        for index in range(1, width):
            if np.array_equal(table[:, index], scale):
                raise ValueError(
                    f"{path}: column {index + 1} repeats the scale, "
                    f"so this is not {count} vectors on one scale"
                )

    # split into vectors
    vectors = []
    position = 0
    for index, column in enumerate(columns):
        if index == 0 or not single_scale:
            if not np.array_equal(table[:, position], scale):
                raise ValueError(f"{path}: scale column of {column!r} differs from the first one")
            position += 1
        if complex_values:
            vectors.append(table[:, position] + 1j * table[:, position + 1])
        else:
            vectors.append(table[:, position].copy())
        position += per_vector

    return (scale.copy(), *vectors)
