"""Known-answer tests for the area estimate of the schematic blocks."""

from pathlib import Path

import pytest

from scabgr import area

CASES = Path(__file__).parent / "cases"


def test_device_footprints():
    assert area.device_footprint("xm1 a b b b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2") == pytest.approx(2 * 6.2 * 3.2)
    assert area.device_footprint("xm2 a b b b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5") == pytest.approx(5.2 * 1.7)
    assert area.device_footprint("xr1 a b b sky130_fd_pr__res_high_po w=3 l=10") == pytest.approx(3 * 14)
    assert area.device_footprint("xc1 a b sky130_fd_pr__cap_mim_m3_1 w=9 l=9") == pytest.approx(100)
    assert area.device_footprint("xq1 b b a sky130_fd_pr__pnp_05v5_W3p40L3p40") == pytest.approx(44.89)
    assert area.device_footprint("cw a b 50f") is None
    assert area.device_footprint("xbuf a b scabgr_block") is None


def test_fingers_cost_diffusion():
    one = area.device_footprint("xm a b b b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=16")
    four = area.device_footprint("xm a b b b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=16 nf=4")
    assert four > one


def test_block_sum():
    expected = 2 * 6.2 * 3.2 + 5.2 * 1.7 + 42 + 100 + 44.89
    assert area.block_footprint(CASES / "area_block.spice") == pytest.approx(expected)


def test_subcircuits_of_one_file_apart():
    device = 5.2 * 1.7
    footprints = area.subcircuit_footprints(CASES / "area_two_blocks.spice")
    assert footprints == {"area_one": pytest.approx(device), "area_two": pytest.approx(2 * device + 100)}
    assert area.block_footprint(CASES / "area_two_blocks.spice") == pytest.approx(3 * device + 100)


def test_refuses_broken_subcircuits():
    with pytest.raises(ValueError, match="no .ends"):
        area.subcircuit_footprints(CASES / "area_no_ends.spice")
    with pytest.raises(ValueError, match="outside a subcircuit"):
        area.subcircuit_footprints(CASES / "area_loose_device.spice")
    with pytest.raises(OSError):
        area.subcircuit_footprints(CASES / "area_missing.spice")


def test_refuses_garbled_devices():
    with pytest.raises(ValueError):
        area.device_footprint("xm a b b b sky130_fd_pr__nfet_g5v0d10v5 l=2")
    with pytest.raises(ValueError):
        area.device_footprint("xm a b b b sky130_fd_pr__nfet_g5v0d10v5 w=0 l=2")
    with pytest.raises(ValueError):
        area.device_footprint("xd a b sky130_fd_pr__diode_pw2nd_05v5 w=1 l=1")


def test_instance_counts():
    top = "xa 1 2 level_shift\nxb 3 4 level_shift\nxc 5 6 startup\n* xd 7 8 startup\n"
    assert area.instance_counts(top, ["level_shift", "startup"]) == {"level_shift": 2, "startup": 1}
    with pytest.raises(ValueError):
        area.instance_counts(top, ["level_shift", "bias_out"])
