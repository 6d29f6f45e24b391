#!/usr/bin/env python3
"""Trim search on the model over 1000 virtual parts a corner and mode; writes doc/trim_record.md."""

import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scabgr import deck, modelfit, tcrecord  # noqa: E402
from scabgr.measure import best_trim, box_tc_ppm  # noqa: E402
from scabgr.tcrecord import spread  # noqa: E402
from scabgr.wrdata import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/trim_record"
SPLIT = ROOT / "doc/tc_mismatch.toml"
KNEES = ROOT / "doc/knee_spread.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
MODES = {"mode 0": 0, "mode 1": 1}
CODES = list(range(-8, 8))
PARTS = 1000
CHUNK = 100
SEED = 1
KNEE_SEED = 2
HINGES = 2
# the tc bench's sweep, over which the split's line was fitted
RECORD_TEMPS = np.arange(-40.0, 126.0, 5.0)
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


def knee_spread():
    """The knee record's spread of each hinge's knee shift in kelvin, with the correlations that are drawn."""
    if not KNEES.is_file():
        raise SystemExit(f"{KNEES} is missing; run make knee-record first")
    try:
        record = tomllib.loads(KNEES.read_text())
        shift, count = record["shift"], int(record["samples"])
        means = [float(shift[f"knee{k}_mean_k"]) for k in range(HINGES)]
        sigmas = [float(shift[f"knee{k}_sigma_k"]) for k in range(HINGES)]
        measured = {"knees": float(shift["knee0_knee1_correlation"])}
        measured |= {f"knee{k}_{name}": float(shift[f"knee{k}_{name}_correlation"])
                     for k in range(HINGES) for name in ("constant", "ptat")}
        significant = [name for name, value in measured.items() if tcrecord.correlation_significant(value, count)]
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"{KNEES}: {error!r}") from None
    if not all(np.isfinite(means)) or not all(np.isfinite(sigmas)) or min(sigmas) <= 0:
        raise SystemExit(f"{KNEES}: a knee's mean or sigma is not a finite, positive spread")
    drawn = measured if significant else dict.fromkeys(measured, 0.0)
    return {"record": record, "means": means, "sigmas": sigmas, "measured": measured, "drawn": drawn,
            "significant": significant}


def draw_knees(knees, split, constant, ptat, generator):
    """Each part's knee shifts in kelvin, parts x hinges, drawn given the part's own constant and PTAT parts."""
    drawn = knees["drawn"]
    means = [split["constant_mean_mv"], split["ptat_mean_mv"], *knees["means"]]
    sigmas = np.array([split["constant_sigma_mv"], split["ptat_sigma_mv"], *knees["sigmas"]])
    correlation = np.array([
        [1, split["correlation"], drawn["knee0_constant"], drawn["knee1_constant"]],
        [split["correlation"], 1, drawn["knee0_ptat"], drawn["knee1_ptat"]],
        [drawn["knee0_constant"], drawn["knee0_ptat"], 1, drawn["knees"]],
        [drawn["knee1_constant"], drawn["knee1_ptat"], drawn["knees"], 1]])
    try:
        centres, covariance = tcrecord.conditional_normal(
            means, np.outer(sigmas, sigmas) * correlation, 1000 * np.column_stack([constant, ptat]))
    except ValueError as error:
        raise SystemExit(f"knee draws at the split {split['corner']}, {split['mode']}: {error}") from None
    return centres + generator.multivariate_normal(np.zeros(HINGES), covariance, PARTS)


def knee_lines(card, shifts):
    """The line a + b T/T0 that each part's knee shifts add over the record's sweep, (constants, ptats) in volts."""
    curvature = modelfit.card_values(card)
    zero = np.zeros_like(RECORD_TEMPS)
    lines = [tcrecord.error_split(RECORD_TEMPS, zero, tcrecord.knee_change(RECORD_TEMPS, curvature, part))
             for part in shifts]
    return np.array(lines).T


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


def corner_change(splits):
    """The largest change of a split's sigma between corners, relative to its mean over the corners."""
    changes = []
    for mode in MODES:
        for key in ("constant_sigma_mv", "ptat_sigma_mv"):
            sigmas = np.array([split[key] for (_, each), split in splits.items() if each == mode])
            changes.append(np.ptp(sigmas) / sigmas.mean())
    return max(changes)


def correlation_text(knees):
    measured, significant = knees["measured"], knees["significant"]
    text = (f"Over the samples the two knees' shifts correlate by {measured['knees']:+.2f}. With the split's constant part "
            f"they correlate by {measured['knee0_constant']:+.2f} and {measured['knee1_constant']:+.2f}, and with its PTAT "
            f"part by {measured['knee0_ptat']:+.2f} and {measured['knee1_ptat']:+.2f}, for the first and the second knee. ")
    if not significant:
        return text + (f"None is significant at 5 %, so the knees are drawn independently of each other and of the "
                       f"split, with seed {KNEE_SEED}.")
    names = {"knees": "the knees' own", **{f"knee{k}_{key}": f"knee {k}'s with the {name} part" for k in range(HINGES)
                                            for key, name in (("constant", "constant"), ("ptat", "PTAT"))}}
    listed = [names[name] for name in significant]
    listed = ", ".join(listed[:-1]) + " and " + listed[-1] if len(listed) > 1 else listed[0]
    text += (f"Of these, {listed} {'are' if len(significant) > 1 else 'is'} significant at 5 % by Fisher's z, so "
             f"every part's knee shifts are drawn, with seed {KNEE_SEED}, from the joint normal that these correlations "
             "and the corner's split make, given that part's own constant and PTAT parts.")
    if measured["knees"] > 0 and measured["knee0_constant"] < 0 and measured["knee1_constant"] < 0:
        text += (" The signs fit a constant error of the core's I0, whose copies feed both hinges: a larger I0 raises "
                 "VREF and meets each sink at a lower temperature.")
    return text


def knee_text(splits, knees, drawn_knees):
    """The part of the record that says how mode-1 parts move their knees."""
    record = knees["record"]
    nominal, residual, check = record["nominal"], record["residual"], record["check"]
    paragraphs = [
        "In mode 1 a part also moves the knees of its two hinges, because each hinge's PTAT copy and its CTAT sink are "
        "matched devices and a 1 % error between them moves the knee by about 1.75 K. A knee shift leaves a step in "
        "VREF that the split's line a + b T/T0 can't hold, so it is drawn apart. The knee record (benches/knee_record.py, "
        "`make knee-record`, doc/knee_spread.toml) ran the tc bench again over the TC record's samples at "
        f"{record['corner']} (`{record['command']}`, {record['run_date']}, with {record['blocks']}). For each sample we "
        "take its code-0 curve of mode 1 less that of mode 0, less the same difference of the nominal part, and fit it "
        "by least squares with a line and the model's two hinges, whose slopes and width are those fitted to the "
        "nominal part and whose knees are free. Mode 0's own bow is in both modes and is drawn in neither, so taking "
        f"it off leaves the hinges alone. Over the {record['samples']} samples the line leaves "
        f"{residual['curvature_uv']:.0f} uV rms of this difference and the moved knees leave {residual['left_uv']:.0f} uV, "
        f"so the residual is the knees' (mode 0's bow alone is {residual['mode0_uv']:.0f} uV). Fitted to mode 1's "
        f"departure alone, bow included, the knees' sigma would be {check['knee0_sigma_k']:.2f} and "
        f"{check['knee1_sigma_k']:.2f} K.",
        "Mismatch doesn't follow the process corner. The kit's mismatch terms are the same at every corner, and the TC "
        f"record's split moves by at most {100 * corner_change(splits):.1f} % between corners on the same samples, so "
        f"the spread found at {record['corner']} is drawn at all three corners.",
        correlation_text(knees) + " The line that a part's shifts add over the record's sweep is taken off its drawn "
        "constant and PTAT parts, so the part's own line still follows the split.",
    ]
    lines = ["## Knees of mode 1", ""]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, 110, break_on_hyphens=False) + [""]
    lines += ["| Hinge | Knee of the nominal part (C) | Slope above it (mV/K) | Mean shift (K) | Sigma (K) "
              "| Step at 1 sigma (mV) | Drawn sigma, " + ", ".join(drawn_knees) + " (K) |",
              "|---|---|---|---|---|---|---|"]
    for k in range(HINGES):
        sigma = knees["sigmas"][k]
        slope = nominal[f"slope{k}_mv_per_k"]
        drawn = ", ".join(f"{shifts[:, k].std(ddof=1):.2f}" for shifts in drawn_knees.values())
        lines.append(f"| {k} | {nominal[f'knee{k}_k'] - 273.15:.1f} | {slope:.4f} | {knees['means'][k]:+.2f} "
                     f"| {sigma:.2f} | {slope * sigma:.2f} | {drawn} |")
    return lines


def report(splits, knees, drawn_knees, results):
    lines = ["# Trim record on the model", "",
             f"Generated by benches/trim_record.py (`make trim-record`), {PARTS} virtual parts a corner and mode, "
             f"with seed {SEED}.",
             "",
             "Each part is the Verilog-A model, fitted by the model bench at that corner, with an error of its own. In",
             "both modes this is a constant offset at VREF and a relative error of the PTAT drop, drawn jointly from the",
             "split that the trimmed-TC record measured over 30 mismatch samples of the macro at the same corner and mode",
             "(doc/tc_mismatch.md, with the extracted cells and the rest of the macro as schematic). A mode-1 part also",
             "has its own shift of each hinge's knee, described below. The search takes the code nearest the mode's",
             "nominal at 27 C, as the trim bench does, and the TC is the box TC from -40 to 125 C at that code. A trim",
             "code adds a PTAT step, so the constant part of a part's error is turned into a slope, and the record shows",
             "how far that goes over many more parts than the macro's own 30.", "",
             "## Error split drawn from", "",
             "| Corner | Mode | Constant mean (mV) | Constant sigma (mV) | PTAT mean (mV) | PTAT sigma (mV) | Correlation |",
             "|---|---|---|---|---|---|---|"]
    for (corner, mode), split in splits.items():
        lines.append(f"| {corner} | {mode} | {split['constant_mean_mv']:+.2f} | {split['constant_sigma_mv']:.2f} "
                     f"| {split['ptat_mean_mv']:+.2f} | {split['ptat_sigma_mv']:.2f} | {split['correlation']:+.2f} |")
    lines += [""] + knee_text(splits, knees, drawn_knees)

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
    knees = knee_spread()
    models = signoff_sim("model")
    generator = np.random.default_rng(SEED)
    knee_generator = np.random.default_rng(KNEE_SEED)
    drawn_knees = {}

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

            # Mode-1 parts move their knees too. The line that a shift adds is already in the split,
            # so it comes off the drawn constant and PTAT parts.
            if level == 1:
                shifts = draw_knees(knees, splits[(corner, mode)], constant, ptat, knee_generator)
                line_constant, line_ptat = knee_lines(card, shifts)
                parts = [f"part_offset={offset:.9g} part_scale={share / drop:.9g} "
                         f"part_knee0={shift[0]:.6g} part_knee1={shift[1]:.6g}"
                         for offset, share, shift in zip(constant - line_constant, ptat - line_ptat, shifts)]
                drawn_knees[corner] = shifts
            curves = part_curves(card, supplies[corner], level, parts, f"record_{level}", folder)
            results[(corner, mode)] = trim_parts(curves, deck.nominal(level))

    text, failures = report({key: splits[key] for key in results}, knees, drawn_knees, results)
    (ROOT / "doc/trim_record.md").write_text(text)
    print(text)
    print(f"parts failing = {failures}")


if __name__ == "__main__":
    main()
