"""Tests of the plot script's readers on short hand-written runs."""

import tomllib
from pathlib import Path

import numpy as np
import pytest

from scabgr import plots

CASES = Path(__file__).parent / "cases" / "plots"
ROOT = Path(__file__).resolve().parent.parent


# printed figures

def test_printed_figure_known_answer():
    assert plots.printed_figure(CASES / "tc/command.log", "tc_ppm") == pytest.approx(9.85, rel=1e-12)
    assert plots.printed_figure(CASES / "tc/command.log", "trim_code") == -2


@pytest.mark.parametrize("path, name, message", [
    ("tc_twice/command.log", "trim_code", "2 times"),
    ("tc/command.log", "settle_us", "0 times"),
    ("missing/command.log", "trim_code", "cannot read"),
    ("tc/tc_0_06.txt", "v(vref)", "0 times"),
])
def test_printed_figure_bad_logs(path, name, message):
    with pytest.raises(ValueError, match=message):
        plots.printed_figure(CASES / path, name)


# temperature sweep

def test_tc_curve_reads_the_trimmed_code():
    # code -2 lives in tc_0_06.txt; a factor of 2 or a swapped sign in the code would pick another file
    code, temperature, vref = plots.tc_curve(CASES / "tc")
    assert code == -2
    assert temperature.tolist() == [-40, 15, 70, 125]
    assert vref.tolist() == pytest.approx([1.227, 1.229, 1.2289, 1.2271], rel=1e-12)


def test_tc_curve_reads_each_mode_apart():
    # mode 1 has its own code and its own file, tc_1_11.txt for code 3
    code, temperature, vref = plots.tc_curve(CASES / "tc", 1)
    assert code == 3
    assert vref.tolist() == pytest.approx([1.208, 1.2081, 1.20815, 1.2079], rel=1e-12)


@pytest.mark.parametrize("folder, message", [
    ("tc_short", "not -40 to 125"),
    ("tc_twice", "2 times"),
    ("tc_fraction", "not a code"),
    ("missing", "cannot read"),
])
def test_tc_curve_bad_runs(folder, message):
    with pytest.raises(ValueError, match=message):
        plots.tc_curve(CASES / folder)


# supply

def test_line_curve_known_answer():
    vdd, vref = plots.line_curve(CASES / "line")
    assert vdd.tolist() == pytest.approx([2.7, 3.0, 3.3, 3.6], rel=1e-12)
    assert 1000 * (vref[-1] - vref[0]) == pytest.approx(0.2, rel=1e-6)


def test_line_curve_short_sweep_fails():
    with pytest.raises(ValueError, match="not 2.7 to 3.6"):
        plots.line_curve(CASES / "line_narrow")


def test_supply_curve_known_answer():
    source, vref = plots.supply_curve(CASES / "supply")
    assert source.tolist() == pytest.approx([0, 1.8, 3.6], rel=1e-12)
    assert vref.tolist() == pytest.approx([0, 0.8, 1.229], rel=1e-12)


def test_supply_curve_wrong_table_fails():
    # a ramp to 3.3 V is not the 3.6 V sweep
    with pytest.raises(ValueError, match="not 0 to 3.6"):
        plots.supply_curve(CASES / "supply_short")
    with pytest.raises(ValueError, match="cannot read"):
        plots.supply_curve(CASES / "missing")


# start-up and release

def test_ramp_waveform_known_answer():
    time_s, source, vref, ibias = plots.ramp_waveform(CASES / "ramp")
    assert time_s.tolist() == pytest.approx([0, 5e-6, 10e-6], rel=1e-12)
    assert source[-1] == pytest.approx(3.3, rel=1e-12)
    assert vref[-1] == pytest.approx(1.2, rel=1e-12)
    assert ibias[-1] == pytest.approx(5e-6, rel=1e-12)


def test_ramp_waveform_bad_tables():
    with pytest.raises(ValueError, match="not a number"):
        plots.ramp_waveform(CASES / "ramp_garbled")
    with pytest.raises(ValueError, match="cannot read"):
        plots.ramp_waveform(CASES / "supply")


def test_release_waveform_starts_before_the_release():
    # release at 20 us in the stimulus, table every 5 us to 80 us, window end at 60 us
    time_s, vref, ibias = plots.release_waveform(CASES / "release", CASES / "release/release_stim.inc")
    assert 1e6 * time_s[0] == pytest.approx(-10, abs=1e-9)
    assert 1e6 * time_s[-1] == pytest.approx(40, abs=1e-9)
    assert time_s.size == 11
    assert vref[time_s <= 0].max() == pytest.approx(0.004, rel=1e-9)
    assert vref[time_s > 0].min() == pytest.approx(1.2, rel=1e-12)
    assert ibias[-1] == pytest.approx(5e-6, rel=1e-12)


def test_release_waveform_window_outside_the_table():
    with pytest.raises(ValueError, match="time runs from"):
        plots.release_waveform(CASES / "release", CASES / "release/release_stim.inc", before=30e-6)
    with pytest.raises(ValueError, match="cannot read"):
        plots.release_waveform(CASES / "release", CASES / "release/missing.inc")


# loop gain

def test_loop_response_three_poles():
    # 1000 / (1 + j f / 1 kHz)^3: 51 dB and -135 degrees at 1 kHz, and -252.9 degrees at 10 kHz,
    # which only comes out unwrapped
    frequency, gain_db, phase, _ = plots.loop_response(CASES / "loop")
    at_pole = np.argmin(abs(frequency - 1e3))
    at_decade = np.argmin(abs(frequency - 1e4))
    assert gain_db[0] == pytest.approx(60, abs=0.01)
    assert gain_db[at_pole] == pytest.approx(60 - 30 * np.log10(2), abs=1e-6)
    assert phase[at_pole] == pytest.approx(-135, abs=1e-6)
    assert phase[at_decade] == pytest.approx(-3 * np.degrees(np.arctan(10)), abs=1e-6)
    assert np.all(np.diff(phase) < 0)


def test_loop_response_bad_tables():
    with pytest.raises(ValueError, match="zero"):
        plots.loop_response(CASES / "loop_zero")
    with pytest.raises(ValueError, match="values in a row"):
        plots.loop_response(CASES / "loop_real")


# mismatch samples

def test_sample_figures_in_sample_order():
    # the ss_cold sample beside them is left out
    errors = plots.sample_figures(CASES / "samples", "tt", "vref_err_pct", 3)
    assert errors.tolist() == [0.5, -1.25, 0.75]


@pytest.mark.parametrize("folder, count, log, message", [
    ("samples", 4, "run.log", r"expected 1 to 4"),
    ("samples", 2, "run.log", r"expected 1 to 2"),
    ("samples_gap", 3, "run.log", r"\[1, 3\]"),
    ("samples_gap", 2, "run.log", r"\[1, 3\]"),
    ("samples_trim", 2, "command.log", "0 times"),
    ("samples_trim", 2, "run.log", "cannot read"),
])
def test_sample_figures_bad_runs(folder, count, log, message):
    with pytest.raises(ValueError, match=message):
        plots.sample_figures(CASES / folder, "tt", "vref_err_pct", count, log)


def test_sample_figures_of_a_command_bench_at_a_temperature():
    errors = plots.sample_figures(CASES / "samples_trim", "tt", "trim_code", 2, "command.log")
    assert errors.tolist() == [2, -1]


# extracted core

def test_extracted_core():
    plots.extracted_core(CASES / "extracted")
    with pytest.raises(ValueError, match="not an extracted netlist of ptat_core"):
        plots.extracted_core(CASES / "schematic")
    with pytest.raises(ValueError, match="vref_buffer.spice: cannot read"):
        plots.extracted_core(CASES / "extracted_core_only")
    with pytest.raises(ValueError, match="cannot read"):
        plots.extracted_core(CASES / "missing")


# configuration and document

def test_corner_labels():
    corners, rows = plots.load_limits()
    assert plots.corner_label("ss_cold", corners) == "ss_cold 2.7 V -40 C"
    assert plots.corner_label("ff_hot", corners, "temp") == "ff_hot 3.6 V"
    assert plots.corner_label("tt", corners, "vdd") == "tt 27 C"
    assert rows["vref_trimmed"]["samples"] > 1


def test_plot_config_adds_new_benches_only():
    added = tomllib.loads(plots.PLOT_CONFIG_TEXT)
    assert added["include"] == plots.CONFIG
    own = {bench["name"] for bench in tomllib.loads((ROOT / plots.CONFIG).read_text())["bench"]}
    names = [bench["name"] for bench in added["bench"]]
    assert len(names) == len(set(names)) and not own & set(names)
    for bench in added["bench"]:
        assert (ROOT / bench["deck"]).is_file()


def test_document_lists_every_plot(tmp_path):
    corners, _ = plots.load_limits()
    path = tmp_path / "plots.md"
    plots.write_document(corners, path)
    text = path.read_text()
    assert text.startswith("<!-- Generated by scabgr/plots.py")
    for plot in plots.PLOTS:
        assert f"| [{plot.png}]({plot.png}) |" in text
        for run in plot.runs:
            assert plots.RUNS[run].text() in text


# CURV switched while running

def test_curv_settling_exponential_edges():
    # VREF falls 20 mV after the first edge with a 2 us time constant and rises back with 4 us,
    # so it stays within 0.1 % (1.2 mV) after 2 ln(20/1.2) and 4 ln(20/1.2) us
    time_s = np.linspace(0, 140e-6, 140001)
    high, low = 1.2287, 1.2087
    vref = np.full_like(time_s, high)
    falling = (time_s >= 20e-6) & (time_s < 80e-6)
    vref[falling] = low + (high - low) * np.exp(-(time_s[falling] - 20e-6) / 2e-6)
    rising = time_s >= 80e-6
    start = vref[rising.argmax() - 1]
    vref[rising] = high - (high - start) * np.exp(-(time_s[rising] - 80e-6) / 4e-6)
    fall, rise = plots.curv_settling(time_s, vref)
    assert 1e6 * fall == pytest.approx(2 * np.log(0.02 / (1e-3 * low)), rel=1e-3)
    assert 1e6 * rise == pytest.approx(4 * np.log(0.02 / (1e-3 * high)), rel=1e-3)


def test_curv_waveform_short_table():
    with pytest.raises(ValueError, match="time runs from"):
        plots.curv_waveform(CASES / "curv_short")
    with pytest.raises(ValueError, match="cannot read"):
        plots.curv_waveform(CASES / "missing")
