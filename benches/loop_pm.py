"""Phase margin and unity-gain frequency of the buffer loop, from the loop deck's loop_gain.txt."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parents[1]))
from scabgr.measure import phase_margin  # noqa: E402
from scabgr.wrdata import read_wrdata  # noqa: E402


def main():
    freq_hz, loop_gain = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "loop_gain.txt", ["loop_gain"], complex_values=True)
    pm_deg, gbw_hz = phase_margin(freq_hz, loop_gain)
    print(f"pm_deg = {pm_deg:.2f}")
    print(f"gbw_hz = {gbw_hz:.4g}")


if __name__ == "__main__":
    main()
