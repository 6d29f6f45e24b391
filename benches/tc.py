#!/usr/bin/env python3
"""Box TC of VREF from -40 to 125 C after a trim at 27 C, and the code-0 curve that fixes the nominal."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scabgr import deck  # noqa: E402
from scabgr.measure import VREF_RANGE, best_trim, box_tc_ppm  # noqa: E402
from scabgr.wrdata import read_wrdata  # noqa: E402

CODES = list(range(-8, 8))


def trim_at_27c(vdd):
    control = ["op"]
    for code in CODES:
        control += [deck.set_code(code, vdd), "dc temp 27 27 1", "let trim_vref = v(vref)", "print trim_vref"]
    log = deck.run(deck.build("benches/macro_static.spice", "\n".join(control), "tc trim at 27 C"), "tc_trim")
    volts = deck.printed(log, "trim_vref")
    if len(volts) != len(CODES):
        raise SystemExit(f"expected {len(CODES)} points at 27 C, got {len(volts)}")
    return volts


def sweeps(codes, vdd, folder):
    control = ["op", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        control += [deck.set_code(code, vdd), "dc temp -40 125 5", f"wrdata tc_{code + 8:02d}.txt v(vref)"]
    deck.run(deck.build("benches/macro_static.spice", "\n".join(control), "tc sweeps"), "tc_sweeps")
    curves = {code: read_wrdata(folder / f"tc_{code + 8:02d}.txt", ["v(vref)"]) for code in codes}

    # A sweep point can land on the zero-current state, which would read as a huge TC.
    low, high = VREF_RANGE
    for code, (temps, volts) in curves.items():
        dead = temps[(volts < low) | (volts > high)]
        if dead.size:
            raise SystemExit(f"VREF at code {code} left {low} to {high} V at {dead[0]:g} C in the sweep")
    return curves


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    volts = trim_at_27c(vdd)
    code, error = best_trim(CODES, volts, deck.nominal())
    curves = sweeps(sorted({code, 0}), vdd, folder)
    print(f"tc_ppm = {box_tc_ppm(*curves[code]):.3f}")
    print(f"trim_code = {code}")
    print(f"trim_err_pct = {error:.5f}")
    print(f"tc_code0_ppm = {box_tc_ppm(*curves[0]):.3f}")
    print(f"vref_code0_v = {volts[CODES.index(0)]:.6f}")
    print(f"vref_spread_mv = {1000 * np.ptp(curves[code][1]):.3f}")


if __name__ == "__main__":
    main()
