#!/usr/bin/env python3
"""Box TC of VREF from -40 to 125 C after a trim at 27 C, and the code-0 curve that fixes the nominal, in both modes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scabgr import deck  # noqa: E402
from scabgr.measure import VREF_RANGE, best_trim, box_tc_ppm, trim_steps_pct  # noqa: E402
from scabgr.wrdata import read_wrdata  # noqa: E402

CODES = list(range(-8, 8))
MODES = (0, 1)
PREFIX = {0: "", 1: "curv_"}
BENCH = "benches/macro_static.spice"
AT_27C = "dc temp 27 27 1"


def trim_at_27c(vdd, start, warm):
    """VREF at 27 C as {mode: {code: volts}}: every code of mode 1, for its steps, and the codes of mode 0 that
    the trim search needs, each started from the nodesets of warm."""
    requests = [(0, 0)] + [(1, code) for code in CODES]
    first, volts = deck.trim_points(BENCH, requests, vdd, AT_27C, "tc_trim", warm)
    deck.same_sample(first, start, "tc_trim")
    points = {0: {0: volts[0]}, 1: dict(zip(CODES, volts[1:]))}
    return deck.search_trim(BENCH, points, vdd, AT_27C, "tc_trim", start, warm)[0]


def sweeps(codes, vdd, folder, warm):
    """Temperature sweeps of each mode at its codes, as {(mode, code): (temps, volts)}, each point started
    from the nodesets of warm."""
    control = ["set wr_singlescale", "set wr_vecnames"]
    for mode in MODES:
        control.append(deck.set_mode(mode, vdd))
        for code in codes[mode]:
            control += [deck.set_code(code, vdd), "dc temp -40 125 5", f"wrdata tc_{mode}_{code + 8:02d}.txt v(vref)"]
    deck.run(deck.build(BENCH, "\n".join(control), "tc sweeps", warm), "tc_sweeps")
    curves = {(mode, code): read_wrdata(folder / f"tc_{mode}_{code + 8:02d}.txt", ["v(vref)"])
              for mode in MODES for code in codes[mode]}

    # A sweep point can land on the zero-current state, which would read as a huge TC.
    low, high = VREF_RANGE
    for (mode, code), (temps, volts) in curves.items():
        dead = temps[(volts < low) | (volts > high)]
        if dead.size:
            raise SystemExit(f"VREF in mode {mode} at code {code} left {low} to {high} V at {dead[0]:g} C in the sweep")
    return curves


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    start, warm = deck.warm_start(BENCH, vdd, "tc_start")
    points = trim_at_27c(vdd, start, warm)
    trimmed = {mode: best_trim(list(points[mode]), list(points[mode].values()), deck.nominal(mode)) for mode in MODES}
    curves = sweeps({mode: sorted({trimmed[mode][0], 0}) for mode in MODES}, vdd, folder, warm)

    for mode in MODES:
        code, error = trimmed[mode]
        prefix = PREFIX[mode]
        print(f"{prefix}tc_ppm = {box_tc_ppm(*curves[mode, code]):.3f}")
        print(f"{prefix}trim_code = {code}")
        print(f"{prefix}trim_err_pct = {error:.5f}")
        print(f"{prefix}tc_code0_ppm = {box_tc_ppm(*curves[mode, 0]):.3f}")
        print(f"{prefix}vref_code0_v = {points[mode][0]:.6f}")
        print(f"{prefix}vref_spread_mv = {1000 * np.ptp(curves[mode, code][1]):.3f}")

    # trim steps of mode 1 between neighbouring codes at 27 C, each judged
    for step in trim_steps_pct(CODES, [points[1][code] for code in CODES]):
        print(f"curv_step_pct = {step:.4f}")


if __name__ == "__main__":
    main()
