#!/usr/bin/env python3
"""Trim search: VREF at every code at the run's temperature, and the error left at the best code, in both modes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scabgr import deck  # noqa: E402
from scabgr.measure import best_trim  # noqa: E402

CODES = list(range(-8, 8))
PREFIX = {0: "", 1: "curv_"}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    control = ["op"]
    for mode in (0, 1):
        control.append(deck.set_mode(mode, vdd))
        for code in CODES + [0]:
            control += [deck.set_code(code, vdd), "op", "let trim_vref = v(vref)", "print trim_vref"]
    log = deck.run(deck.build("benches/macro_static.spice", "\n".join(control), "trim search"), "trim")
    volts = deck.printed(log, "trim_vref")
    points = len(CODES) + 1
    if len(volts) != 2 * points:
        raise SystemExit(f"expected {2 * points} operating points, got {len(volts)}")

    for mode in (0, 1):
        curve = volts[mode * points:(mode + 1) * points]

        # code 0 again at the end: a changed value would mean the sample was redrawn
        if abs(curve[-1] - curve[CODES.index(0)]) > 1e-6:
            raise SystemExit(f"mode {mode}: code 0 gave {curve[CODES.index(0)]:.6f} V and then {curve[-1]:.6f} V")
        code, error = best_trim(CODES, curve[:-1], deck.nominal(mode))
        print(f"{PREFIX[mode]}vref_err_pct = {error:.5f}")
        print(f"{PREFIX[mode]}trim_code = {code}")
        print(f"{PREFIX[mode]}vref_trimmed_v = {curve[CODES.index(code)]:.6f}")


if __name__ == "__main__":
    main()
