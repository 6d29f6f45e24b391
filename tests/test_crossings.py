import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

TOP_ROWS = [
    {"name": "supply_current", "figure": "top.iq_ua", "unit": "uA", "corners": ["tt"]},
    {"name": "vref_typical", "figure": "top.vref_v", "unit": "V", "corners": ["tt"]},
    {"name": "vref_corners", "figure": "top.vref_v", "unit": "V"},
    {"name": "ibias_typical", "figure": "top.ibias_ua", "unit": "uA", "corners": ["tt"]},
    {"name": "ibias_ptat", "figure": "top.ibias_ptat_err_pct", "unit": "%"},
    {"name": "trim_pins_span", "figure": "top.trim_span_codes", "unit": "codes"},
]
PSRR_ROWS = [{"name": "psrr_10k", "figure": "psrr.psrr_db", "unit": "dB", "stretch": True}]
LINE_ROWS = [{"name": "line", "figure": "line.vref_change_mv"}, {"name": "core_saturation", "figure": "line.sat_margin_mv"}]


def text(name):
    return (CASES / f"crossings_{name}.txt").read_text()


def test_figures_and_verdicts():
    figures, verdicts = crossings.parse(text("top"), 1, "top", "ss_rlow_cold", TOP_ROWS)
    assert figures["trim_span_codes"] == 8.0003
    assert figures["idd"] == -5.0004e-05
    assert verdicts["ibias_ptat"] == {"met": False, "value": 22.24268, "limit": "at least -20, at most 20"}
    assert verdicts["supply_current"]["met"] and verdicts["supply_current"]["value"] == 31.01312


def test_missed_row_needs_exit_1():
    with pytest.raises(crossings.RunFailed):
        crossings.parse(text("top"), 0, "top", "ss_rlow_cold", TOP_ROWS)


def test_stretch_miss_exits_0():
    _, verdicts = crossings.parse(text("psrr"), 0, "psrr", "fs_cold", PSRR_ROWS)
    assert not verdicts["psrr_10k"]["met"]
    with pytest.raises(crossings.RunFailed):
        crossings.parse(text("psrr"), 1, "psrr", "fs_cold", PSRR_ROWS)


@pytest.mark.parametrize("case", ["crash", "silent"])
def test_failed_run_raises(case):
    with pytest.raises(crossings.RunFailed):
        crossings.parse(text(case), 1, "line", "ss_hot_2v7", LINE_ROWS)


def test_empty_output_raises():
    with pytest.raises(crossings.RunFailed, match="no figures"):
        crossings.parse("", 1, "line", "ss_hot_2v7", LINE_ROWS)


def test_garbled_figure_raises():
    garbled = text("psrr").replace("psrr_db=40.913", "psrr_db=40.9.13")
    with pytest.raises(crossings.RunFailed):
        crossings.parse(garbled, 0, "psrr", "fs_cold", PSRR_ROWS)


def test_missing_row_raises():
    lines = [line for line in text("top").splitlines() if not line.startswith("row ibias_ptat")]
    with pytest.raises(crossings.RunFailed, match="expected"):
        crossings.parse("\n".join(lines), 1, "top", "ss_rlow_cold", TOP_ROWS)


def test_other_crossing_raises():
    with pytest.raises(crossings.RunFailed):
        crossings.parse(text("psrr"), 0, "psrr", "fs_hot", PSRR_ROWS)


def test_typical_rows_are_not_counted():
    figures, verdicts = crossings.parse(text("top"), 1, "top", "ss_rlow_cold", TOP_ROWS)
    verdicts["ibias_typical"]["met"] = False
    bench = crossings.Bench("top", "bias_out", "")
    case = crossings.Case(bench, "ss_rlow_cold", [], figures=figures, verdicts=verdicts)
    section = crossings.bench_section(bench, [case], TOP_ROWS)
    assert "| 2 of 3 | ibias_ptat 22.243 |" in section
    binding, stretch, failed = crossings.misses([case], {"top": TOP_ROWS})
    assert len(binding) == 1 and "ibias_ptat" in binding[0] and not stretch and not failed


def test_failed_run_is_listed():
    bench = crossings.Bench("line", "ptat_core", "")
    case = crossings.Case(bench, "ss_hot_2v7", [], failure="no figures printed (exit 1)")
    assert "run failed: no figures printed" in crossings.bench_section(bench, [case], LINE_ROWS)
    assert crossings.misses([case], {"line": LINE_ROWS})[2]


def test_shortened_figure_line():
    rows = [{"name": "release_overshoot", "figure": "testmode.release_overshoot_pct", "unit": "%"},
            {"name": "release_settle", "figure": "testmode.release_settle_us", "unit": "us"}]
    figures, verdicts = crossings.parse(text("shortened"), 1, "testmode", "ff_cold_3v6", rows)
    assert figures == {"vref_pins": 1.2053, "trim_span_codes": 7.9984, "dropout_vref_mv": 13.456}
    assert verdicts["release_overshoot"] == {"met": False, "value": 9.494, "limit": "at most 5"}
    assert verdicts["release_settle"]["met"]


def test_modes_table_takes_the_pair_for_tc():
    tc = crossings.Bench("tc", "out_branch", "")
    line = crossings.Bench("line", "ptat_core", "")
    cases = [crossings.Case(tc, "sf_cold", [], figures={"trim_code": 1, "tc_ppm": 26.4, "curv_trim_code": 0, "curv_tc_ppm": 3.7}),
             crossings.Case(line, "sf_hot", [], figures={"vref_change_mv": 0.2, "curv_vref_change_mv": 6.2}),
             crossings.Case(line, "sf_cold", [], failure="no figures printed (exit 1)")]
    rows = {line.split(" | ")[0].lstrip("| "): line for line in crossings.modes_table(cases).splitlines()}
    assert rows["sf_hot"] == "| sf_hot | 1 | 26.4 | 0.2 | 0 | 3.7 | 6.2 |"
    assert rows["sf_cold"] == "| sf_cold | 1 | 26.4 | run failed | 0 | 3.7 | run failed |"
    assert rows["fs_cold"].count("not run") == 6


def test_parse_takes_each_variant_of_a_run():
    lines = ["startup sf_cold ramp=10u: settle_us=19.3, vref_final_v=1.2062",
             "startup sf_cold curv_b=1 ramp=10u: settle_us=19.2, vref_final_v=1.1888",
             "row startup, met on the schematic: 19.3 us (at most 50) at sf_cold ramp=10u",
             "row curv_startup, met on the schematic: 19.2 us (at most 50) at sf_cold curv_b=1 ramp=10u"]
    rows = [{"name": "startup", "figure": "startup.settle_us"}, {"name": "curv_startup", "figure": "startup.settle_us"}]
    figures, verdicts = crossings.parse("\n".join(lines), 0, "startup", "sf_cold", rows)
    assert figures == {"settle_us": 19.3, "vref_final_v": 1.2062, "settle_us (curv_b=1)": 19.2,
                       "vref_final_v (curv_b=1)": 1.1888}
    assert verdicts["curv_startup"]["value"] == 19.2
    with pytest.raises(crossings.RunFailed, match="two figure lines"):
        crossings.parse("\n".join(lines[:1] * 2 + lines[2:]), 0, "startup", "sf_cold", rows)


def test_parse_reads_a_ranged_figure():
    lines = ["tc sf_cold: tc_ppm=26.4, curv_step_pct=0.4006..0.4244",
             "row tc_box, met on the schematic: 26.4 ppm/C (at most 60) at sf_cold"]
    figures, _ = crossings.parse("\n".join(lines), 0, "tc", "sf_cold", [{"name": "tc_box", "figure": "tc.tc_ppm"}])
    assert figures == {"tc_ppm": 26.4, "curv_step_pct": (0.4006, 0.4244)}
    assert crossings.number(figures["curv_step_pct"]) == "0.4006 to 0.4244"
    for bad in ("0.4244..0.4006", "0.1..0.2..0.3", "0.4..x"):
        with pytest.raises(crossings.RunFailed, match="unreadable"):
            crossings.parse(f"tc sf_cold: curv_step_pct={bad}\n" + lines[1], 0, "tc", "sf_cold",
                            [{"name": "tc_box", "figure": "tc.tc_ppm"}])


def test_parse_reads_a_row_with_several_values():
    lines = ["tc ss_hot_2v7: tc_ppm=19.64, curv_step_pct=0.4006..0.4244",
             "row curv_trim_step, met on the schematic: 0.4244 % (at least 0.36, at most 0.44) at ss_hot_2v7; 15 values from 0.4006 to 0.4244"]
    _, verdicts = crossings.parse("\n".join(lines), None, "tc", "ss_hot_2v7", [{"name": "curv_trim_step", "figure": "tc.curv_step_pct"}])
    assert verdicts["curv_trim_step"] == {"met": True, "value": 0.4244, "limit": "at least 0.36, at most 0.44"}
