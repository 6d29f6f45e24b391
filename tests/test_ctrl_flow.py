"""Tests for the figures of the controller's flow run."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from scabgr.ctrl_flow import areas, corner_slacks, klayout_violations, route_violations, worst

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


# Router count

def test_route_count_is_the_last_one():
    assert route_violations(CASES / "ctrl_route.log") == 0


def test_route_count_neither_first_nor_least():
    assert route_violations(CASES / "ctrl_route_left.log") == 3


@pytest.mark.parametrize("name", ["ctrl_route_garbled.log", "ctrl_route_cut.log", "ctrl_route_absent.log"])
def test_route_count_unreadable(name):
    with pytest.raises(ValueError):
        route_violations(CASES / name)


# Slack of one corner

def test_slacks_of_the_slow_corner():
    assert corner_slacks(CASES / "ctrl_sta_slow.log") == (38.3077, 0.9811)


def test_negative_slacks_keep_their_sign():
    assert corner_slacks(CASES / "ctrl_sta_negative.log") == (-1.25, -0.0421)


@pytest.mark.parametrize(
    "name", ["ctrl_sta_warning.log", "ctrl_sta_cut.log", "ctrl_sta_inf.log", "ctrl_sta_absent.log"]
)
def test_slacks_unreadable(name):
    with pytest.raises(ValueError):
        corner_slacks(CASES / name)


def test_worst_corner_in_both_orders():
    assert worst({"slow": 0.98, "fast": 0.31}) == 0.31
    assert worst({"slow": 0.31, "fast": 0.98}) == 0.31
    assert worst({"slow": -0.2, "fast": 0.4}) == -0.2


def test_worst_of_nothing():
    with pytest.raises(ValueError):
        worst({})


# KLayout markers

def test_klayout_clean():
    assert klayout_violations(CASES / "ctrl_drc_clean.rpt", CASES / "ctrl_drc_clean.lyrdb") == 0


def test_klayout_two_markers():
    assert klayout_violations(CASES / "ctrl_drc_two.rpt", CASES / "ctrl_drc_two.lyrdb") == 2


@pytest.mark.parametrize(
    "count, database",
    [
        ("ctrl_drc_one.rpt", "ctrl_drc_two.lyrdb"),
        ("ctrl_drc_clean.rpt", "ctrl_drc_two.lyrdb"),
        ("ctrl_drc_empty.rpt", "ctrl_drc_clean.lyrdb"),
        ("ctrl_drc_clean.rpt", "ctrl_drc_cut.lyrdb"),
        ("ctrl_drc_clean.rpt", "ctrl_drc_absent.lyrdb"),
    ],
)
def test_klayout_unreadable(count, database):
    with pytest.raises(ValueError):
        klayout_violations(CASES / count, CASES / database)


# Area

def test_areas_of_the_final_report():
    assert areas(CASES / "ctrl_report.json") == {
        "die_area_um2": 2752.64,
        "core_area_um2": 1721.65,
        "instance_area_um2": 812.029,
        "cell_count": 67,
    }


@pytest.mark.parametrize(
    "name",
    ["ctrl_report_missing.json", "ctrl_report_text.json", "ctrl_report_twice.json", "ctrl_report_cut.json"],
)
def test_areas_unreadable(name):
    with pytest.raises(ValueError):
        areas(CASES / name)


# Whole command

def run_figures(*sta):
    arguments = [sys.executable, "-m", "scabgr.ctrl_flow"]
    for entry in sta:
        arguments += ["--sta", entry]
    arguments += [
        "--route-log", str(CASES / "ctrl_route_left.log"),
        "--drc-count", str(CASES / "ctrl_drc_two.rpt"),
        "--drc-database", str(CASES / "ctrl_drc_two.lyrdb"),
        "--report", str(CASES / "ctrl_report.json"),
    ]
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT, env=environment)


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines())


def test_command_prints_the_worse_corner():
    slow = f"slow={CASES / 'ctrl_sta_slow.log'}"
    negative = f"fast={CASES / 'ctrl_sta_negative.log'}"
    for order in ((slow, negative), (negative, slow)):
        result = run_figures(*order)
        assert result.returncode == 0, result.stderr
        printed = figures(result.stdout)
        assert printed["setup_slack_ns"] == "-1.2500"
        assert printed["hold_slack_ns"] == "-0.0421"
        assert printed["setup_slack_slow_ns"] == "38.3077"
        assert printed["drc_violations"] == "5"
        assert printed["cell_count"] == "67"


def test_command_fails_on_a_bad_corner():
    result = run_figures(f"slow={CASES / 'ctrl_sta_slow.log'}", f"fast={CASES / 'ctrl_sta_warning.log'}")
    assert result.returncode != 0
    assert "STA-0366" in result.stderr
    assert "drc_violations" not in result.stdout
