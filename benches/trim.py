#!/usr/bin/env python3
"""Trim search: VREF at every code at the run's temperature, and the error left at the best code."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scabgr import deck  # noqa: E402
from scabgr.measure import best_trim  # noqa: E402

CODES = list(range(-8, 8))


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    control = ["op"]
    for code in CODES + [0]:
        control += [deck.set_code(code, vdd), "op", "let trim_vref = v(vref)", "print trim_vref"]
    log = deck.run(deck.build("benches/macro_static.spice", "\n".join(control), "trim search"), "trim")
    volts = deck.printed(log, "trim_vref")
    if len(volts) != len(CODES) + 1:
        raise SystemExit(f"expected {len(CODES) + 1} operating points, got {len(volts)}")

    # code 0 again at the end: a changed value would mean the sample was redrawn
    if abs(volts[-1] - volts[CODES.index(0)]) > 1e-6:
        raise SystemExit(f"code 0 gave {volts[CODES.index(0)]:.6f} V and then {volts[-1]:.6f} V")
    code, error = best_trim(CODES, volts[:-1], deck.nominal())
    print(f"vref_err_pct = {error:.5f}")
    print(f"trim_code = {code}")
    print(f"vref_trimmed_v = {volts[CODES.index(code)]:.6f}")


if __name__ == "__main__":
    main()
