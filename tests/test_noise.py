"""Known-answer tests for the grouping of VREF's noise by device, and for its figures."""

import math
from pathlib import Path

import pytest

from scabgr import noise

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "noise_cells.spice").read_text()


def case(name):
    return (CASES / name).read_text()


def test_device_powers():
    total, devices = noise.read_devices(case("noise_devices.txt"))
    assert total == pytest.approx(1e-8)
    assert devices["xdut.xcore.x1"] == pytest.approx(1e-9)
    assert devices["xdut.xcore.xq1"] == pytest.approx(4e-9)

    # body and both heads of a kit resistor are one device; parts are never added again
    assert devices["xdut.xcore.xr1"] == pytest.approx(7e-10)
    assert devices["xdut.xbranch.xr7"] == pytest.approx(2e-10)
    assert devices["rsrc"] == pytest.approx(1.399e-9)
    assert devices["xdut.xdetect.xmb1n"] < 0
    assert len(devices) == 10


def test_group_shares():
    powers, total, negative = noise.grouped(case("noise_devices.txt"), CELLS)
    shares = {group: 100 * power / total for group, power in powers.items()}
    expected = {"q1": 40, "mirror": 20, "bench": 14, "pair": 10, "core_r": 7, "buffer": 5, "q3": 2, "string": 2}
    for group, share in expected.items():
        assert shares[group] == pytest.approx(share, abs=1e-9), group
    assert sum(shares.values()) == pytest.approx(100)
    assert list(negative) == ["xdut.xdetect.xmb1n"]


def test_core_devices_by_their_nets():
    group = noise.core_group
    assert group("sky130_fd_pr__pnp_05v5_w3p40l3p40", ["vss", "vss", "e1"]) == "q1"
    assert group("sky130_fd_pr__pnp_05v5_w3p40l3p40", ["vss", "vss", "e2"]) == "q2"
    assert group("sky130_fd_pr__pnp_05v5_w3p40l3p40", ["vss", "vss", "eb"]) == "cascode_bias"
    assert group("sky130_fd_pr__res_high_po", ["net_1", "s2", "vss"]) == "core_r"
    assert group("sky130_fd_pr__res_high_po", ["ng", "ncas", "vss"]) == "rb"
    assert group("sky130_fd_pr__res_high_po", ["ncas", "ng", "vss"]) == "rb"
    assert group("sky130_fd_pr__res_high_po", ["dnw", "vdd", "vss"]) == "other"
    assert group("sky130_fd_pr__res_high_po", ["vss", "vss", "vss"]) == "other"
    assert group("sky130_fd_pr__nfet_g5v0d10v5", ["d2", "ng", "s2", "e1"]) == "pair"
    assert group("sky130_fd_pr__nfet_g5v0d10v5", ["pcas", "ng", "eb", "e1"]) == "cascode_bias"
    assert group("sky130_fd_pr__nfet_g5v0d10v5", ["pg", "ncas", "d2", "e1"]) == "cascodes"
    assert group("sky130_fd_pr__nfet_g5v0d10v5", ["e1", "e1", "e1", "e1"]) == "other"
    assert group("sky130_fd_pr__pfet_g5v0d10v5", ["y2", "pg", "vdd", "vdd"]) == "mirror"
    assert group("sky130_fd_pr__pfet_g5v0d10v5", ["pl", "pcas", "y1", "vdd"]) == "cascodes"
    assert group("sky130_fd_pr__pfet_g5v0d10v5", ["pcas", "pcas", "vdd", "vdd"]) == "cascode_bias"


def test_netlist_devices():
    devices = noise.subcircuit_devices(CELLS, "ptat_core")
    assert set(devices) == {"x1", "x2", "xq1", "xr1"}
    assert devices["x2"] == ("sky130_fd_pr__pfet_g5v0d10v5", ["y1", "pg", "vdd", "vdd"])
    assert devices["xq1"] == ("sky130_fd_pr__pnp_05v5_w3p40l3p40", ["vss", "vss", "e1"])
    with pytest.raises(ValueError):
        noise.subcircuit_devices(CELLS, "vref_buffer")


def test_table_largest_first():
    rows = noise.table({"q1": 2e-9, "q2": 6e-9, "pair": 0.0}, 8e-9).splitlines()
    assert rows[2].startswith("| Q2 units | 75.0 %")
    assert rows[3].startswith("| Q1 | 25.0 %")
    rows = noise.table({"q1": 6e-9, "q2": 2e-9}, 8e-9).splitlines()
    assert rows[2].startswith("| Q1 | 75.0 %")
    assert rows[-1] == f"| total | 100 % | {1e6 * math.sqrt(8e-9):.1f} |"


def printed_powers(**changes):
    values = {"frequency_10hz": 10.0, "density_10hz": 64e-12, "frequency_1khz": 1e3, "density_1khz": 0.81e-12,
              "frequency_100khz": 1e5, "density_100khz": 0.04e-12, "band_power": 1.44e-8, "flicker_power": 4e-9}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_vref_figures():
    figures = noise.vref_figures(printed_powers())
    assert figures["vref_noise_10hz_nv"] == pytest.approx(8000)
    assert figures["vref_noise_1khz_nv"] == pytest.approx(900)
    assert figures["vref_noise_100khz_nv"] == pytest.approx(200)
    assert figures["vref_noise_rms_uv"] == pytest.approx(120)
    assert figures["vref_noise_pp_uv"] == pytest.approx(6.6 * 63.2456, rel=1e-5)
    assert set(noise.vref_figures(printed_powers(), "_curv")) == {f"{name}_curv" for name in figures}


def test_vref_figures_refuse_bad_input():
    with pytest.raises(ValueError, match="fell at"):
        noise.vref_figures(printed_powers(frequency_1khz=1.122e3))
    with pytest.raises(ValueError, match="no band_power"):
        noise.vref_figures(printed_powers(band_power=None))
    with pytest.raises(ValueError):
        noise.vref_figures(printed_powers(density_10hz=float("nan")))
    with pytest.raises(ValueError):
        noise.vref_figures(printed_powers(flicker_power=-1e-12))


@pytest.mark.parametrize("name, message", [
    ("noise_devices_rms.txt", "add up"),
    ("noise_devices_nan.txt", "not finite"),
    ("noise_devices_garbled.txt", "no device"),
    ("noise_devices_cut.txt", "no onoise_total"),
    ("noise_devices_stranger.txt", "no group"),
    ("noise_devices_core_unknown.txt", "not a device of ptat_core"),
])
def test_refuses_broken_lists(name, message):
    with pytest.raises(ValueError, match=message):
        noise.grouped(case(name), CELLS)


def test_refuses_empty_input():
    with pytest.raises(ValueError):
        noise.read_devices("")
    with pytest.raises(ValueError):
        noise.grouped(case("noise_devices.txt"), "")
    with pytest.raises(OSError):
        noise.main(["noise", str(CASES / "no_such_run")])


def test_branch_devices_by_name():
    assert noise.group_of("xdut.xbranch.xr12", {}) == "string"
    assert noise.group_of("xdut.xbranch.xnt0l3", {}) == "trim_tree"
    assert noise.group_of("xdut.xbranch.xmo", {}) == "branch_copy"
    assert noise.group_of("xdut.xbranch.xmh1", {}) == "curvature"
    assert noise.group_of("xdut.xbranch.xrv4", {}) == "curvature"
    assert noise.group_of("xdut.xbranch.xq5a", {}) == "curvature"
    with pytest.raises(ValueError):
        noise.group_of("xdut.xnewblock.xm1", {})


def test_mode_ratios():
    # mode 1 at 1.02 and 0.95 times mode 0, read back in both orders of the names
    figures = {"vref_noise_rms_uv": 116.2, "vref_noise_rms_uv_curv": 118.524, "vref_noise_1khz_nv": 900.0,
               "vref_noise_1khz_nv_curv": 855.0}
    ratios = noise.mode_ratios(figures, "_curv")
    assert ratios == {"vref_noise_rms_ratio_curv": pytest.approx(1.02, rel=1e-12),
                      "vref_noise_1khz_ratio_curv": pytest.approx(0.95, rel=1e-12)}
    swapped = noise.mode_ratios(figures, "_curv", ("vref_noise_1khz_nv", "vref_noise_rms_uv"))
    assert swapped == ratios


def test_mode_ratios_refuse_missing_or_zero():
    with pytest.raises(ValueError, match="missing"):
        noise.mode_ratios({"vref_noise_rms_uv": 116.2}, "_curv", ("vref_noise_rms_uv",))
    with pytest.raises(ValueError, match="missing"):
        noise.mode_ratios({"vref_noise_rms_uv_curv": 116.2}, "_curv", ("vref_noise_rms_uv",))
    with pytest.raises(ValueError, match="no ratio"):
        noise.mode_ratios({"vref_noise_rms_uv": 0.0, "vref_noise_rms_uv_curv": 1.0}, "_curv", ("vref_noise_rms_uv",))
