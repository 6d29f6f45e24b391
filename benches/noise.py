#!/usr/bin/env python3
"""Output noise of VREF at code 0 against the supply source, and each device group's share of it."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scabgr import deck  # noqa: E402
from scabgr.noise import DENSITY_POINTS, GROUPS, grouped, mode_ratios, vref_figures  # noqa: E402

# modes of the output branch, CURV low and high, and the suffix of their figures
MODES = {"": 0, "_curv": 1}

POINTS_PER_DECADE = 20


def control(mode, vdd, devices_file):
    index = {name: round(POINTS_PER_DECADE * math.log10(frequency / 10.0)) for name, frequency in DENSITY_POINTS.items()}
    lines = [
        # KLU breaks .noise, and sqrnoise gives every figure below as a power
        "option sparse",
        "set sqrnoise",
        deck.set_mode(mode, vdd),
        "op",
        f"noise v(vref) vsrc dec {POINTS_PER_DECADE} 10 100k 1",
        "let band_power = onoise_total",
        "print band_power",
        f"print all > {devices_file}",
        "setplot previous",
    ]
    for name, point in index.items():
        lines += [f"let frequency_{name} = real(frequency[{point}])", f"let density_{name} = onoise_spectrum[{point}]",
                  f"print frequency_{name} density_{name}"]
    lines += [f"noise v(vref) vsrc dec {POINTS_PER_DECADE} 0.1 10", "let flicker_power = onoise_total", "print flicker_power"]
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = deck.environment_path("SIGNOFF_NETLIST").read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = {}
    for suffix, mode in MODES.items():
        devices_file = f"devices{suffix}.txt"
        log = deck.run(deck.build("benches/macro_static.spice", control(mode, vdd, devices_file), f"noise{suffix}"),
                       f"noise{suffix}")
        names = ["band_power", "flicker_power"] + [f"{kind}_{point}" for point in DENSITY_POINTS for kind in ("frequency", "density")]
        printed = {name: deck.printed(log, name)[-1] for name in names}
        figures.update(vref_figures(printed, suffix))
        for name, value in vref_figures(printed, suffix).items():
            print(f"{name} = {value:.4g}")

        # each group's share of the power from 10 Hz to 100 kHz
        powers, total, negative = grouped((folder / devices_file).read_text(), netlist)
        if powers["core_r"] <= 0 or powers["string"] <= 0:
            raise SystemExit("the poly resistors made no noise")
        for group in GROUPS:
            print(f"noise_share_{group}_pct{suffix} = {100 * powers[group] / total:.3g}")
        print(f"noise_negative_devices{suffix} = {len(negative)}")

    # the curvature mode against mode 0 on the same part
    for suffix in MODES:
        if suffix:
            for name, value in mode_ratios(figures, suffix).items():
                print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
