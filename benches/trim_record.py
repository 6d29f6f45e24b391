#!/usr/bin/env python3
"""Trim search on the model over 1000 virtual parts a corner and mode; writes doc/trim_record.md."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scabgr import deck, modelfit  # noqa: E402
from scabgr.measure import best_trim, box_tc_ppm  # noqa: E402
from scabgr.tcrecord import spread  # noqa: E402
from scabgr.wrdata import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/trim_record"
SPLIT = ROOT / "doc/tc_mismatch.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
MODES = {"mode 0": 0, "mode 1": 1}
CODES = list(range(-8, 8))
PARTS = 1000
CHUNK = 100
SEED = 1
TRIMMED_LIMIT_PCT = 0.6
TC_LIMIT_PPM = 60.0


def signoff_sim(bench):
    command = ["signoff", "sim", "signoff/scabgr.toml", bench, "--corner", ",".join(CORNERS), "-j", "2",
               "--out", str(OUT / bench)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout.strip())
    if done.returncode != 0:
        raise SystemExit(f"{' '.join(command)} failed (exit {done.returncode}): {done.stderr.strip()}")
    return OUT / bench / "spec" / bench


def corner_supplies():
    limits = tomllib.loads((ROOT / "signoff/scabgr.limits.toml").read_text())
    supplies = {corner["name"]: float(corner["vdd"]) for corner in limits["corner"]}
    missing = set(CORNERS) - set(supplies)
    if missing:
        raise SystemExit(f"no corner {sorted(missing)} in signoff/scabgr.limits.toml")
    return supplies


def error_splits():
    """The TC record's split of each corner and mode: {(corner, mode): {name: value}}, in mV at VREF."""
    if not SPLIT.is_file():
        raise SystemExit(f"{SPLIT} is missing; run make tc-mismatch first")
    splits = {}
    for item in tomllib.loads(SPLIT.read_text()).get("split", []):
        splits[(item["corner"], item["mode"])] = item
    missing = [key for key in ((corner, mode) for corner in CORNERS for mode in MODES) if key not in splits]
    if missing:
        raise SystemExit(f"{SPLIT} has no split for {missing}")
    return splits


def draw_parts(split, generator):
    """Constant offsets and PTAT parts at 27 C, in volts, drawn jointly from the record's spread."""
    means = np.array([split["constant_mean_mv"], split["ptat_mean_mv"]])
    sigmas = np.array([split["constant_sigma_mv"], split["ptat_sigma_mv"]])
    correlation = split["correlation"]
    covariance = np.outer(sigmas, sigmas) * np.array([[1, correlation], [correlation, 1]])
    draws = generator.multivariate_normal(means, covariance, PARTS) / 1000
    return draws[:, 0], draws[:, 1]


def part_curves(card, vdd, mode, parts, name, folder):
    """VREF of every part from -40 to 125 C at every code: {code: (temps, array parts x temps)}."""
    control = [deck.set_mode(mode, vdd), "set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        control += [deck.set_code(code, vdd), "dc temp -40 125 1"]
        for first in range(0, len(parts), CHUNK):
            names = " ".join(f"v(vref{part})" for part in range(first, min(first + CHUNK, len(parts))))
            control.append(f"wrdata {name}_{code + 8:02d}_{first:04d}.txt {names}")
    deck.run(modelfit.model_deck(card, vdd, "\n".join(control), parts), name, folder)

    curves = {}
    for code in CODES:
        rows = []
        for first in range(0, len(parts), CHUNK):
            names = [f"v(vref{part})" for part in range(first, min(first + CHUNK, len(parts)))]
            temps, *volts = read_wrdata(folder / f"{name}_{code + 8:02d}_{first:04d}.txt", names)
            rows += volts
        curves[code] = (temps, np.array(rows))
    return curves


def trim_parts(curves, nominal):
    """Each part's untrimmed error in percent, its code, its residual error in percent and its box TC after trim."""
    temps = curves[0][0]
    at_27 = np.flatnonzero(np.abs(temps - 27.0) < 1e-9)
    if len(at_27) != 1:
        raise SystemExit("the sweep has no point at 27 C")
    results = []
    for part in range(curves[0][1].shape[0]):
        volts = [curves[code][1][part, at_27[0]] for code in CODES]
        code, error = best_trim(CODES, volts, nominal)
        untrimmed = 100 * (volts[CODES.index(0)] - nominal) / nominal
        results.append((untrimmed, code, error, box_tc_ppm(temps, curves[code][1][part])))
    return results


def record_row(corner, mode, parts):
    untrimmed, _, errors, tcs = (np.array(column) for column in zip(*parts))
    tc = spread(tcs, "tc")
    return (f"| {corner} | {mode} | {untrimmed.mean():+.3f} | {untrimmed.std(ddof=1):.3f} | {errors.min():+.3f} "
            f"| {errors.max():+.3f} | {int(np.sum(np.abs(errors) > TRIMMED_LIMIT_PCT))} | {tc['mean']:.1f} "
            f"| {tc['sigma']:.1f} | {tc['mean_3sigma']:.1f} | {tc['worst']:.1f} | {int(np.sum(tcs > TC_LIMIT_PPM))} |")


def report(splits, results):
    lines = ["# Trim record on the model", "",
             f"Generated by benches/trim_record.py (`make trim-record`), {PARTS} virtual parts a corner and mode with seed {SEED}.",
             "",
             "Each part is the Verilog-A model, fitted by the model bench at that corner, with an error of its own in two",
             "parts: a constant offset at VREF and a relative error of the PTAT drop. Both are drawn jointly from the split",
             "that the trimmed-TC record measured over 30 mismatch samples of the macro at the same corner and mode",
             "(doc/tc_mismatch.md, with the extracted cells and the rest of the macro as schematic). The search takes the",
             "code nearest the mode's nominal at 27 C, as the trim bench does, and the TC is the box TC from -40 to",
             "125 C at that code. A trim code adds a PTAT step, so the constant part of a part's error is turned into a",
             "slope, and the record shows how far that goes over many more parts than the macro's own 30.", "",
             "## Error split drawn from", "",
             "| Corner | Mode | Constant mean (mV) | Constant sigma (mV) | PTAT mean (mV) | PTAT sigma (mV) | Correlation |",
             "|---|---|---|---|---|---|---|"]
    for (corner, mode), split in splits.items():
        lines.append(f"| {corner} | {mode} | {split['constant_mean_mv']:+.2f} | {split['constant_sigma_mv']:.2f} "
                     f"| {split['ptat_mean_mv']:+.2f} | {split['ptat_sigma_mv']:.2f} | {split['correlation']:+.2f} |")

    lines += ["", "## Parts after trim", "",
              "| Corner | Mode | Untrimmed mean (%) | Untrimmed sigma (%) | Trimmed min (%) | Trimmed max (%) "
              f"| Outside ±{TRIMMED_LIMIT_PCT} % | TC mean (ppm/C) | TC sigma (ppm/C) | TC mean + 3 sigma (ppm/C) "
              f"| Largest TC (ppm/C) | Above {TC_LIMIT_PPM:g} ppm/C |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    lines += [record_row(corner, mode, parts) for (corner, mode), parts in results.items()]

    lines += ["", "## Codes", "", "| Code | " + " | ".join(f"{corner}, {mode}" for corner, mode in results) + " |",
              "|---|" + "---|" * len(results)]
    for code in CODES:
        counts = [sum(1 for _, part_code, _, _ in parts if part_code == code) for parts in results.values()]
        lines.append(f"| {code:+d} | " + " | ".join(str(count) for count in counts) + " |")

    failures = [(corner, mode, index, code, error, tc) for (corner, mode), parts in results.items()
                for index, (_, code, error, tc) in enumerate(parts)
                if abs(error) > TRIMMED_LIMIT_PCT or tc > TC_LIMIT_PPM]
    lines += ["", "## Failures", ""]
    if failures:
        lines += ["| Corner | Mode | Part | Code | Trimmed error (%) | TC (ppm/C) |", "|---|---|---|---|---|---|"]
        lines += [f"| {corner} | {mode} | {index} | {code:+d} | {error:+.3f} | {tc:.2f} |"
                  for corner, mode, index, code, error, tc in failures]
    else:
        lines.append(f"No part is outside ±{TRIMMED_LIMIT_PCT} % after trim or above {TC_LIMIT_PPM:g} ppm/C.")
    return "\n".join(lines) + "\n", len(failures)


def main():
    supplies = corner_supplies()
    splits = error_splits()
    models = signoff_sim("model")
    generator = np.random.default_rng(SEED)

    results = {}
    for corner in CORNERS:
        folder = models / corner
        card = (folder / "scabgr_fit.spice").read_text()
        if not (folder / "scabgr_model.osdi").is_file():
            raise SystemExit(f"{folder}: the model bench left no compiled model")
        drop = float(re.search(r"(?m)^\+ drop0=(\S+)$", card)[1])
        for mode, level in MODES.items():
            constant, ptat = draw_parts(splits[(corner, mode)], generator)
            parts = [f"part_offset={offset:.9g} part_scale={share / drop:.9g}" for offset, share in zip(constant, ptat)]
            curves = part_curves(card, supplies[corner], level, parts, f"record_{level}", folder)
            results[(corner, mode)] = trim_parts(curves, deck.nominal(level))

    text, failures = report({key: splits[key] for key in results}, results)
    (ROOT / "doc/trim_record.md").write_text(text)
    print(text)
    print(f"parts failing = {failures}")


if __name__ == "__main__":
    main()
