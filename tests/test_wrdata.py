"""Tests for the wrdata reader."""

from pathlib import Path

import numpy as np
import pytest

from scabgr.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"


def test_real_pairs():
    t, vdd, vref = read_wrdata(CASES / "wrdata_tran_pairs.txt", ["v(vdd)", "v(vref)"])
    assert t.tolist() == [0.0, 1e-6, 2e-6, 3e-6]
    assert vdd.tolist() == [0.0, 2.7, 2.7, 2.7]
    assert vref.tolist() == [0.0, 0.15, 0.98, 1.236]


def test_single_scale_with_names():
    t, vdd, vref = read_wrdata(CASES / "wrdata_tran_names.txt", ["v(vdd)", "v(vref)"])
    assert t[-1] == 3e-6
    assert vdd[1] == 2.7
    assert vref[-1] == 1.236


def test_header_names_must_match():
    with pytest.raises(ValueError, match="v\\(vref\\)"):
        read_wrdata(CASES / "wrdata_tran_names.txt", ["v(vdd)", "v(out)"])


def test_swapped_columns_are_caught_by_header():
    with pytest.raises(ValueError, match="header"):
        read_wrdata(CASES / "wrdata_tran_names.txt", ["v(vref)", "v(vdd)"])


def test_complex_single_scale_with_names():
    freq, out, fb = read_wrdata(CASES / "wrdata_ac_names.txt", ["v(out)", "v(fb)"], complex_values=True)
    assert freq.tolist() == [10.0, 1e3, 1e5]
    assert out[1] == complex(707, -707)
    assert out[2] == complex(1, -10)
    assert np.all(fb == 1)


def test_complex_pairs():
    freq, out = read_wrdata(CASES / "wrdata_ac_pairs.txt", ["v(out)"], complex_values=True)
    assert freq[-1] == 1e5
    assert out[0] == 1000
    assert out[2].imag == -10


def test_complex_file_read_as_real_fails():
    with pytest.raises(ValueError, match="expected 4 or 3"):
        read_wrdata(CASES / "wrdata_ac_names.txt", ["v(out)", "v(fb)"])


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        read_wrdata(CASES / "wrdata_garbled.txt", ["v(vdd)", "v(vref)"])


def test_non_finite_value_fails():
    with pytest.raises(ValueError, match="non-finite"):
        read_wrdata(CASES / "wrdata_nan.txt", ["v(vdd)", "v(vref)"])


def test_short_file_fails():
    with pytest.raises(ValueError, match="at least 2"):
        read_wrdata(CASES / "wrdata_short.txt", ["v(vdd)", "v(vref)"])


def test_ragged_row_fails():
    with pytest.raises(ValueError, match=":3: 2 values"):
        read_wrdata(CASES / "wrdata_ragged.txt", ["v(vdd)", "v(vref)"])


def test_differing_scales_fail():
    with pytest.raises(ValueError, match="scale column"):
        read_wrdata(CASES / "wrdata_two_scales.txt", ["v(vdd)", "v(vref)"])


def test_wrong_vector_count_fails():
    with pytest.raises(ValueError, match="repeats the scale"):
        read_wrdata(CASES / "wrdata_tran_pairs.txt", ["v(vdd)", "v(vref)", "v(vbe)"])


def test_empty_file_fails():
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(CASES / "wrdata_empty.txt", ["v(vref)"])


def test_missing_file_fails():
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(CASES / "no_such_file.txt", ["v(vref)"])


def test_columns_must_be_a_list():
    with pytest.raises(ValueError, match="list"):
        read_wrdata(CASES / "wrdata_tran_pairs.txt", "v(vref)")
