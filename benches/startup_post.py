#!/usr/bin/env python3
"""Settling of VREF after a supply ramp, counted from the source reaching min(2.7 V, corner VDD)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scabgr.measure import settle_time, startup_level, supply_start_time  # noqa: E402
from scabgr.wrdata import read_wrdata  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, source, vref = read_wrdata(folder / "startup.txt", ["v(src)", "v(vref)"])
    start = supply_start_time(time, source, startup_level(vdd))
    print(f"supply_start_us = {start * 1e6:.4f}")
    print(f"settle_us = {settle_time(time, vref, start) * 1e6:.4f}")
    print(f"vref_final_v = {vref[-1]:.6f}")


if __name__ == "__main__":
    main()
