"""Tests of the benches' post entries on short hand-written runs."""

import shutil
from pathlib import Path

import pytest

from scabgr import post

CASES = Path(__file__).parent / "cases"


# startup

def test_startup_known_answer():
    # the 3.3 V source passes 2.7 V at 8.18 us, VREF enters 1.2 V +/- 1% at 18.33 us after peaking at 1.26 V
    figures = post.startup(CASES / "post_startup.txt", 3.3)
    assert figures["supply_start_us"] == pytest.approx(5 + 5 * 1.05 / 1.65, rel=1e-9)
    assert figures["settle_us"] == pytest.approx(15 + 5 * 2 / 3 - (5 + 5 * 1.05 / 1.65), rel=1e-9)
    assert figures["vref_final_v"] == pytest.approx(1.2, rel=1e-12)
    assert figures["vref_overshoot_pct"] == pytest.approx(5.0, rel=1e-9)


def test_startup_at_low_supply_counts_from_its_level():
    # at a 2.7 V corner the clock starts where the source reaches 2.7 V of its own level
    figures = post.startup(CASES / "post_startup.txt", 2.7)
    assert figures["supply_start_us"] == pytest.approx(5 + 5 * 1.05 / 1.65, rel=1e-9)
    figures = post.startup(CASES / "post_startup.txt", 2.0)
    assert figures["supply_start_us"] == pytest.approx(5 + 5 * 0.35 / 1.65, rel=1e-9)


def test_startup_dead_reference_fails():
    with pytest.raises(ValueError, match="outside 1.14 to 1.26"):
        post.startup(CASES / "post_startup_dead.txt", 3.3)


@pytest.mark.parametrize("name, message", [("missing.txt", "cannot read"), ("wrdata_garbled.txt", "not a number"),
                                           ("wrdata_short.txt", "at least 2")])
def test_startup_bad_files(name, message):
    with pytest.raises(ValueError, match=message):
        post.startup(CASES / name, 3.3)


# loop

def test_loop_known_answer():
    figures = post.loop(CASES / "post_loop.txt")
    assert figures["pm_deg"] == pytest.approx(60.0, abs=1e-6)
    assert figures["gbw_hz"] == pytest.approx(10**2.5, rel=1e-9)


@pytest.mark.parametrize("name, margin, unity", [("post_loop_worst_first.txt", 30.0, 10**2.5),
                                                 ("post_loop_worst_last.txt", 35.0, 10**4.5)])
def test_loop_worst_crossing_either_end(name, margin, unity):
    figures = post.loop(CASES / name)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1e-6)
    assert figures["gbw_hz"] == pytest.approx(unity, rel=1e-9)


@pytest.mark.parametrize("name, message", [("missing.txt", "cannot read"), ("post_loop_garbled.txt", "not a number"),
                                           ("wrdata_tran_pairs.txt", "values in a row")])
def test_loop_bad_files(name, message):
    with pytest.raises(ValueError, match=message):
        post.loop(CASES / name)


# testmode

def test_release_window():
    assert post.release_window(CASES / "post_release_stim.inc") == pytest.approx((10e-6, 40e-6), rel=1e-12)


def test_release_known_answer():
    # released at 10 us, peak 1.5 V, into 1.2 V +/- 1% at 23.8 us; the spike at 5 us and the drop at 45 us lie outside
    figures = post.testmode(CASES / "post_release.txt", CASES / "post_release_stim.inc")
    assert figures["release_settle_us"] == pytest.approx(13.8, rel=1e-9)
    assert figures["release_overshoot_pct"] == pytest.approx(25.0, rel=1e-9)


def test_release_dead_reference_fails():
    with pytest.raises(ValueError, match="outside 1.14 to 1.26"):
        post.testmode(CASES / "post_release_dead.txt", CASES / "post_release_stim.inc")


def test_release_window_outside_the_data(tmp_path):
    stimulus = tmp_path / "stim.inc"
    stimulus.write_text(".param release_start=1e-05 release_end=6e-05\n")
    with pytest.raises(ValueError, match="miss the release window"):
        post.testmode(CASES / "post_release.txt", stimulus)


@pytest.mark.parametrize("text", ["* nothing\n", ".param release_start=4e-05 release_end=1e-05\n",
                                  ".param release_start=1e-05 release_end=4e-05\n.param release_start=1e-05 release_end=4e-05\n",
                                  ".param release_start=1e-0x5 release_end=4e-05\n"])
def test_release_window_garbled(tmp_path, text):
    stimulus = tmp_path / "stim.inc"
    stimulus.write_text(text)
    with pytest.raises(ValueError):
        post.release_window(stimulus)


@pytest.mark.parametrize("table, stimulus", [("missing.txt", "post_release_stim.inc"),
                                             ("post_release.txt", "post_release_stim_missing.inc"),
                                             ("post_release.txt", "missing.inc"),
                                             ("wrdata_garbled.txt", "post_release_stim.inc")])
def test_release_bad_files(table, stimulus):
    with pytest.raises(ValueError):
        post.testmode(CASES / table, CASES / stimulus)


# command line

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "post_loop.txt", tmp_path / "loop_gain.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["loop"])
    assert capsys.readouterr().out.split("\n")[:2] == ["pm_deg = 60.00", "gbw_hz = 316.2"]


def test_main_startup_needs_supply(tmp_path, monkeypatch):
    shutil.copy(CASES / "post_startup.txt", tmp_path / "startup.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_VDD"):
        post.main(["startup"])
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    post.main(["startup"])


@pytest.mark.parametrize("arguments", [[], ["phase"], ["loop", "startup"]])
def test_main_bad_entry(tmp_path, monkeypatch, arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        post.main(arguments)


def test_main_missing_run_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="cannot read"):
        post.main(["loop"])
