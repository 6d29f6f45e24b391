#!/usr/bin/env python3
"""The datasheet's production test through the whole macro and its controller in both modes, against the trim bench's code."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scabgr import deck  # noqa: E402
from scabgr.measure import TRIM_CODES, best_trim, window_mean  # noqa: E402
from scabgr.stimulus import HIGH, Wave, shift_word, tester_sources, word  # noqa: E402
from scabgr.wrdata import read_wrdata  # noqa: E402

TESTER = "benches/macro_tester.spice"
STATIC = "benches/macro_static.spice"
PREFIX = {0: "", 1: "curv_"}
MODES = (0, 1)

# Tester timing. A trim word settles VREF to within about 1 uV in 10 us after its latch, so we
# read sooner than the datasheet's 100 us. The first override word moves VREF by eight codes at
# once, and it is held for HOLD and read again to show that its reading had settled.
RAMP = 10e-6
POWER_UP_READ = 60e-6
CHANNEL_DWELL = 10e-6
CODE_DWELL = 10e-6
HOLD = 50e-6
READ_WINDOW = 1e-6
HELD_CODE = TRIM_CODES[0]


def schedule():
    """The tester's sources, its readings as {name: (vector, start, stop)}, and the end of the test."""
    vdd, vddl = Wave(0), Wave(0)
    sck, sdi, slatch, rst_n = Wave(0), Wave(0), Wave(0), Wave(0)
    readings = {}

    def read(name, vector, stop):
        readings[name] = (vector, stop - READ_WINDOW, stop)

    # step 1: VDD, then VDDL with RST_N low, released 2 us after VDDL is up
    vdd.set(1e-6, "{vdd}", RAMP)
    vddl.set(12e-6, HIGH, RAMP)
    rst_n.set(24e-6, HIGH)

    # step 2: untrimmed VREF
    read("vref", "v(vref)", POWER_UP_READ)

    # step 3: VBE of Q3 on ATEST
    latch = shift_word(sck, sdi, slatch, POWER_UP_READ, word(sel=1))
    read("vbe", "v(atest)", latch + CHANNEL_DWELL)
    time = latch + CHANNEL_DWELL

    # step 6: the sixteen override words
    for code in TRIM_CODES:
        latch = shift_word(sck, sdi, slatch, time, word(trim_ovr=1, trim_val=code))
        read(f"code {code}", "v(vref)", latch + CODE_DWELL)
        time = latch + CODE_DWELL
        if code == HELD_CODE:
            read("held", "v(vref)", latch + HOLD)
            time = latch + HOLD

    return tester_sources(vdd, vddl, sck, sdi, slatch, rst_n), readings, time


def tester_run(mode, vdd):
    """The procedure's readings in a mode, with CURV strapped from power-up."""
    sources, readings, end = schedule()
    name = f"tester_{mode}"

    # d_cosim loses its Icarus process on a reset, and the words of a second transient in the same
    # run never land, so each mode is a run of its own.
    control = ["set num_threads=1", "save vref atest curv", f"tran 10n {1e6 * end + 1:.6g}u 0 200n",
               "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(vref) v(atest) v(curv)"]
    lines = ["", f".param curv_b={mode}", *sources]
    deck.run(deck.build(TESTER, "\n".join(control), f"production test in mode {mode}", lines), name)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, vref, atest, curv = read_wrdata(folder / f"{name}.txt", ["v(vref)", "v(atest)", "v(curv)"])
        vectors = {"v(vref)": vref, "v(atest)": atest}
        values = {key: window_mean(time, vectors[vector], start, stop) for key, (vector, start, stop) in readings.items()}
        strap = window_mean(time, curv, *readings["vref"][1:])
    except ValueError as error:
        raise SystemExit(f"{name}: {error}") from None
    if abs(strap - mode * vdd) > 0.01 * vdd:
        raise SystemExit(f"{name}: CURV sits at {strap:.3f} V, not at the rail of mode {mode}")
    return values


def trim_codes(vdd):
    """The trim bench's code of each mode, found the same way on the static macro."""
    points = deck.trim_both_modes(STATIC, vdd)
    return {mode: best_trim(list(points[mode]), list(points[mode].values()), deck.nominal(mode))[0] for mode in MODES}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    tests = {mode: tester_run(mode, vdd) for mode in MODES}
    trims = trim_codes(vdd)

    for mode in MODES:
        readings, prefix = tests[mode], PREFIX[mode]
        sweep = [readings[f"code {code}"] for code in TRIM_CODES]
        code, error = best_trim(list(TRIM_CODES), sweep, deck.nominal(mode))
        step = (sweep[-1] - sweep[0]) / (len(sweep) - 1)

        # A word that failed to latch leaves VREF where it was, and the pick would still look right.
        least = min(upper - lower for lower, upper in zip(sweep, sweep[1:]))
        if least < deck.TRIM_STEP_V / 2:
            raise SystemExit(f"mode {mode}: VREF moved by only {1000 * least:.3f} mV between two adjacent override words")
        settle = abs(readings[f"code {HELD_CODE}"] - readings["held"])

        print(f"{prefix}test_vref_v = {readings['vref']:.6f}")
        print(f"{prefix}test_vbe_mv = {1000 * readings['vbe']:.3f}")
        print(f"{prefix}test_code = {code}")
        print(f"{prefix}trim_code = {trims[mode]}")
        print(f"{prefix}test_code_diff = {code - trims[mode]}")
        print(f"{prefix}test_err_pct = {error:.5f}")
        print(f"{prefix}test_step_mv = {1000 * step:.4f}")
        print(f"{prefix}test_settle_uv = {1e6 * settle:.3f}")


if __name__ == "__main__":
    main()
