#!/usr/bin/env python3
"""Trim search: the code nearest the nominal at the run's temperature, and the error left there, in both modes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scabgr import deck  # noqa: E402
from scabgr.measure import best_trim  # noqa: E402

BENCH = "benches/macro_static.spice"
PREFIX = {0: "", 1: "curv_"}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])

    # VREF rises with the code, so a few codes stand for the sweep.
    points = deck.trim_both_modes(BENCH, vdd)

    for mode in (0, 1):
        code, error = best_trim(list(points[mode]), list(points[mode].values()), deck.nominal(mode))
        print(f"{PREFIX[mode]}vref_err_pct = {error:.5f}")
        print(f"{PREFIX[mode]}trim_code = {code}")
        print(f"{PREFIX[mode]}vref_trimmed_v = {points[mode][code]:.6f}")


if __name__ == "__main__":
    main()
