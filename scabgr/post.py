"""Figures that the benches' waveforms give after ngspice: python3 -m scabgr.post startup|loop|testmode."""

import os
import re
import sys
from pathlib import Path

from scabgr.measure import overshoot_pct, phase_margin, startup_level, supply_start_time, vref_settle_time
from scabgr.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
RELEASE_WINDOW = re.compile(r"(?m)^\.param\s+release_start=(\S+)\s+release_end=(\S+)\s*$")


def startup(table, vdd):
    """Settling and overshoot of VREF after the supply ramp, settling counted from the source reaching min(2.7 V, VDD)."""
    time, source, vref = read_wrdata(table, ["v(src)", "v(vref)"])
    start = supply_start_time(time, source, startup_level(vdd))

    # overshoot from the start of the ramp, since VREF may peak before the source reaches 2.7 V
    return {
        "supply_start_us": start * 1e6,
        "settle_us": vref_settle_time(time, vref, start) * 1e6,
        "vref_final_v": float(vref[-1]),
        "vref_overshoot_pct": overshoot_pct(time, vref, time[0]),
    }


def loop(table):
    """Phase margin and unity-gain frequency of the buffer loop."""
    freq_hz, loop_gain = read_wrdata(table, ["loop_gain"], complex_values=True)
    pm_deg, gbw_hz = phase_margin(freq_hz, loop_gain)
    return {"pm_deg": pm_deg, "gbw_hz": gbw_hz}


def release_window(stimulus):
    """Start and end of the su_off release, from the .param line of the generated testmode stimulus."""
    try:
        text = Path(stimulus).read_text()
    except OSError as error:
        raise ValueError(f"{stimulus}: cannot read ({error.strerror})") from None
    found = RELEASE_WINDOW.findall(text)
    if len(found) != 1:
        raise ValueError(f"{stimulus}: expected one release_start/release_end line, found {len(found)}")
    start, end = (float(value) for value in found[0])
    if not 0 <= start < end:
        raise ValueError(f"{stimulus}: release window {start} to {end} s is empty")
    return start, end


def testmode(table, stimulus):
    """Settling and overshoot of VREF after su_off is released through the serial port."""
    start, end = release_window(stimulus)
    time, vref = read_wrdata(table, ["v(vref)"])
    if time[0] > start or time[-1] < end:
        raise ValueError(f"{table}: data from {time[0]} to {time[-1]} s miss the release window {start} to {end} s")
    inside = (time >= start) & (time <= end)
    time, vref = time[inside], vref[inside]
    return {
        "release_settle_us": vref_settle_time(time, vref, start) * 1e6,
        "release_overshoot_pct": overshoot_pct(time, vref, start),
    }


FORMATS = {
    "supply_start_us": ".4f", "settle_us": ".4f", "vref_final_v": ".6f", "vref_overshoot_pct": ".3f",
    "pm_deg": ".2f", "gbw_hz": ".4g",
    "release_settle_us": ".4f", "release_overshoot_pct": ".3f",
}


def figures(entry, folder, environment):
    """The figures of one bench's run folder."""
    if entry == "startup":
        if "SIGNOFF_VDD" not in environment:
            raise ValueError("SIGNOFF_VDD is not set; run this through signoff")
        return startup(folder / "startup.txt", float(environment["SIGNOFF_VDD"]))
    if entry == "loop":
        return loop(folder / "loop_gain.txt")
    if entry == "testmode":
        return testmode(folder / "release.txt", ROOT / "benches/testmode_stim.inc")
    raise ValueError(f"no post entry {entry!r}; one of startup, loop, testmode")


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m scabgr.post startup|loop|testmode")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(arguments[0], folder, os.environ)
    except ValueError as error:
        raise SystemExit(f"{arguments[0]}: {error}") from None
    for name, value in values.items():
        print(f"{name} = {value:{FORMATS[name]}}")


if __name__ == "__main__":
    main(sys.argv[1:])
