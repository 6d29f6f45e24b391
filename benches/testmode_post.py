#!/usr/bin/env python3
"""Settling of VREF after su_off is released through the serial port."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scabgr.measure import settle_time  # noqa: E402
from scabgr.wrdata import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def window():
    text = (ROOT / "benches/testmode_stim.inc").read_text()
    found = dict(re.findall(r"(release_start|release_end)=([\d.eE+-]+)", text))
    if len(found) != 2:
        raise SystemExit("benches/testmode_stim.inc holds no release window")
    return float(found["release_start"]), float(found["release_end"])


def main():
    start, end = window()
    time, vref = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "release.txt", ["v(vref)"])
    inside = (time >= start) & (time <= end)
    print(f"release_settle_us = {settle_time(time[inside], vref[inside], start) * 1e6:.4f}")


if __name__ == "__main__":
    main()
