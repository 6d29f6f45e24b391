import pytest

from scabgr import deck


def test_trim_bits_two_complement():
    assert deck.trim_bits(-5) == [1, 1, 0, 1]
    assert deck.trim_bits(3) == [1, 1, 0, 0]
    assert deck.trim_bits(-8) == [0, 0, 0, 1]
    assert deck.trim_bits(7) == [1, 1, 1, 0]


@pytest.mark.parametrize("code", [-9, 8])
def test_trim_bits_out_of_range(code):
    with pytest.raises(ValueError):
        deck.trim_bits(code)


def test_set_code_moves_only_the_pin_sources():
    lines = deck.set_code(-5, 3.3).split("\n")
    assert lines == ["alter vtrim0 dc = 3.3", "alter vtrim1 dc = 3.3", "alter vtrim2 dc = 0", "alter vtrim3 dc = 3.3"]


def test_printed_in_order():
    text = "trim_vref = 1.2\nnoise\ntrim_vref = 1.25e+00\nother = 3\n"
    assert deck.printed(text, "trim_vref") == [1.2, 1.25]


def test_printed_missing_name_fails():
    with pytest.raises(SystemExit):
        deck.printed("other = 3\n", "trim_vref")


def test_printed_garbled_value_fails():
    with pytest.raises(ValueError):
        deck.printed("trim_vref = 1.2.3\n", "trim_vref")


def test_flatten_skips_cells_under_test(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt core a b\nr1 a b 1k\n.ends core\n")
    (tmp_path / "top.spice").write_text("* top\n.include cell.spice\nx1 n1 n2 core\n.end\n")
    text = deck.flatten(tmp_path / "top.spice", {"core"})
    assert "x1 n1 n2 core" in text
    assert ".subckt" not in text and ".end\n" not in text
    assert ".subckt core" in deck.flatten(tmp_path / "top.spice", set())


def test_build_needs_signoff_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        deck.build("benches/macro_static.spice", "op", "title")


def test_build_adds_netlist_lines_and_fills_in_root(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(".subckt core a b\n.ends core\n")
    (tmp_path / "bench.spice").write_text('* bench\n.model ctrl d_cosim sim_args=["$ROOT/build/ctrl.vvp"]\n')
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    lines = deck.build("bench.spice", "tran 1n 1u", "title", [".param curv_b=1", "vsck sck 0 0"]).split("\n")
    model = f'.model ctrl d_cosim sim_args=["{tmp_path}/build/ctrl.vvp"]'
    assert not any("$ROOT" in line for line in lines)

    # the bench, then the added lines, then the control block
    order = [lines.index(line) for line in (model, ".param curv_b=1", "vsck sck 0 0", ".control", "tran 1n 1u")]
    assert order == sorted(order)


def test_nominal_is_near_the_bandgap():
    assert 1.15 < deck.nominal() < 1.30


def test_set_mode_moves_the_curv_source():
    assert deck.set_mode(1, 3.3) == "alter vcurv dc = 3.3"
    assert deck.set_mode(0, 2.7) == "alter vcurv dc = 0"


@pytest.mark.parametrize("mode", [-1, 2, 0.5])
def test_set_mode_refuses_other_modes(mode):
    with pytest.raises(ValueError):
        deck.set_mode(mode, 3.3)


def test_nominal_of_each_mode_is_its_own_line():
    assert deck.nominal(0) == deck.nominal()
    assert deck.nominal(1) != deck.nominal(0)
    assert 1.15 < deck.nominal(1) < 1.30
    with pytest.raises(ValueError):
        deck.nominal(2)


def test_nominal_missing_line_fails(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/nominal.spice").write_text(".param vref_nominal=1.2287\n")
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    assert deck.nominal(0) == 1.2287
    with pytest.raises(SystemExit):
        deck.nominal(1)


def fake_runs(monkeypatch, curves, starts):
    """trim_points answered from curves ({mode: {code: volts}}), each run starting from the next of starts."""
    runs = []

    def trim_points(bench_file, requests, vdd, analysis, name, lines=()):
        runs.append(list(requests))
        return starts[len(runs) - 1], [curves[mode][code] for mode, code in requests]

    monkeypatch.setattr(deck, "trim_points", trim_points)
    return runs


def ramp(offset, step=0.00496):
    return {code: offset + step * code for code in range(-8, 8)}


def test_search_trim_brackets_each_nominal(monkeypatch):
    # mode 0 sits 2.4 steps low at code 0, mode 1 1.3 steps high
    curves = {0: ramp(deck.nominal(0) - 2.4 * 0.00496), 1: ramp(deck.nominal(1) + 1.3 * 0.00496)}
    runs = fake_runs(monkeypatch, curves, [1.0] * 4)
    points, start = deck.search_trim("bench", {0: {}, 1: {}}, 3.3, "op", "trim")
    assert runs == [[(0, 0), (1, 0)], [(0, 2), (0, 3), (1, -2), (1, -1)]]
    assert sorted(points[0]) == [0, 2, 3] and sorted(points[1]) == [-2, -1, 0]
    assert start == 1.0


def test_search_trim_keeps_known_points(monkeypatch):
    curves = {0: ramp(deck.nominal(0) + 0.2 * 0.00496), 1: ramp(deck.nominal(1))}
    runs = fake_runs(monkeypatch, curves, [1.0] * 4)
    known = {0: {0: curves[0][0]}, 1: dict(curves[1])}
    deck.search_trim("bench", known, 3.3, "op", "trim", start=1.0)
    assert runs == [[(0, -1)]]


def test_search_trim_sample_redrawn_fails(monkeypatch):
    curves = {0: ramp(deck.nominal(0) - 2.4 * 0.00496)}
    fake_runs(monkeypatch, curves, [1.0, 1.001])
    with pytest.raises(SystemExit, match="redrawn"):
        deck.search_trim("bench", {0: {}}, 3.3, "op", "trim")


def test_search_trim_gives_up(monkeypatch):
    # every run answers the same volts for any code, so the points never rise
    flat = {0: {code: 1.0 for code in range(-8, 8)}}
    monkeypatch.setattr(deck, "TRIM_ROUNDS", 1)
    fake_runs(monkeypatch, flat, [1.0] * 4)
    with pytest.raises(SystemExit, match="had not ended"):
        deck.search_trim("bench", {0: {0: 1.0, 1: 1.0}}, 3.3, "op", "trim", start=1.0)


def test_simulated_blocks_names_drawn_and_schematic_cells():
    text = deck.simulated_blocks()
    drawn, schematic = text.split(" extracted from their layouts, ")
    assert "ptat_core" in drawn and "out_branch" not in drawn
    assert "out_branch" in schematic and "curv_input" in schematic and "ptat_core" not in schematic


RAW = """Title: * op
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(xdut.pg)\tvoltage
\t1\tcore_drop_mv\tnotype
\t2\ti(vsrc)\tcurrent
\t3\tv(m.xdut.x0.msky130_fd_pr__pfet_g5v0d10v5#body)\tvoltage
\t4\tv(vref)\tvoltage
Values:
 0\t2.067132227200000e+00
\t5.460401077400000e+01
\t-3.850000000000000e-05
\t2.699587423411570e+00
\t1.228700000000000e+00
"""


def test_nodesets_take_only_node_voltages(tmp_path):
    (tmp_path / "start.raw").write_text(RAW)
    assert deck.nodesets("start", tmp_path) == [".nodeset v(xdut.pg)=2.0671322272", ".nodeset v(vref)=1.2287"]


def test_nodesets_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no operating point"):
        deck.nodesets("start", tmp_path)


def test_nodesets_short_values_fail(tmp_path):
    (tmp_path / "start.raw").write_text(RAW.rsplit("\t", 1)[0] + "\n")
    with pytest.raises(SystemExit, match="5 variables against 5 numbers"):
        deck.nodesets("start", tmp_path)


def test_nodesets_garbled_value_fails(tmp_path):
    (tmp_path / "start.raw").write_text(RAW.replace("1.228700000000000e+00", "1.2287.0"))
    with pytest.raises(ValueError):
        deck.nodesets("start", tmp_path)


def test_nodesets_without_voltages_fail(tmp_path):
    (tmp_path / "start.raw").write_text(RAW.replace("\tvoltage", "\tnotype"))
    with pytest.raises(SystemExit, match="no node voltage"):
        deck.nodesets("start", tmp_path)


def test_same_sample_refuses_a_redrawn_start():
    deck.same_sample(1.2287004, 1.2287, "run")
    deck.same_sample(1.2287, None, "run")
    with pytest.raises(SystemExit, match="redrawn"):
        deck.same_sample(1.2287, 1.2297, "run")
    with pytest.raises(SystemExit, match="redrawn"):
        deck.same_sample(1.2297, 1.2287, "run")


def test_trim_both_modes_starts_the_search_from_the_first_run(monkeypatch, tmp_path):
    # the first run saves its start; every later run gets its nodesets
    curves = {0: ramp(deck.nominal(0) - 2.4 * 0.00496), 1: ramp(deck.nominal(1) + 1.3 * 0.00496)}
    runs = []

    def trim_points(bench_file, requests, vdd, analysis, name, lines=(), save=None):
        runs.append((name, list(requests), list(lines), save))
        return curves[0][0], [curves[mode][code] for mode, code in requests]

    monkeypatch.setattr(deck, "trim_points", trim_points)
    monkeypatch.setattr(deck, "nodesets", lambda name: [f".nodeset v(vref)=1 * {name}"])
    points = deck.trim_both_modes("bench", 3.3)
    assert runs[0] == ("trim_0", [(1, 0)], [], "trim_0")
    assert runs[1] == ("trim_1", [(0, 2), (0, 3), (1, -2), (1, -1)], [".nodeset v(vref)=1 * trim_0"], None)
    assert sorted(points[0]) == [0, 2, 3] and sorted(points[1]) == [-2, -1, 0]
