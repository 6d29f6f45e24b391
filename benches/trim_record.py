#!/usr/bin/env python3
"""Trim search on the model over 1000 virtual parts a corner; writes doc/trim_record.md."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scabgr import deck, modelfit  # noqa: E402
from scabgr.measure import best_trim, box_tc_ppm  # noqa: E402
from scabgr.wrdata import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/trim_record"
CORNERS = ["tt", "ss_cold", "ff_hot"]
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


def untrimmed_samples(folder, corner):
    """Each mismatch sample's untrimmed error in percent, from the untrimmed bench's logs."""
    values = []
    for log in sorted(folder.glob(f"{corner}_sample_*/run.log")):
        found = re.findall(r"(?m)^vref_err_pct\s*=\s*(\S+)\s*$", log.read_text())
        if len(found) != 1:
            raise SystemExit(f"{log}: expected one vref_err_pct, found {len(found)}")
        values.append(float(found[0]))
    if len(values) < 10:
        raise SystemExit(f"only {len(values)} untrimmed samples at {corner}")
    return np.array(values)


def model_code0(card, vdd, folder):
    control = "\n".join([deck.set_code(0, vdd), "op", "let part_vref = v(vref0)", "print part_vref"])
    log = deck.run(modelfit.model_deck(card, vdd, control), "record_code0", folder)
    return deck.printed(log, "part_vref")[0]


def part_curves(card, vdd, errors, form, folder):
    """VREF of every part from -40 to 125 C at every code: {code: (temps, array parts x temps)}."""
    control = ["set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        control += [deck.set_code(code, vdd), "dc temp -40 125 1"]
        for first in range(0, len(errors), CHUNK):
            names = " ".join(f"v(vref{part})" for part in range(first, min(first + CHUNK, len(errors))))
            control.append(f"wrdata record_{code + 8:02d}_{first:04d}.txt {names}")
    deck.run(modelfit.model_deck(card, vdd, "\n".join(control), [f"{form}={error:.9g}" for error in errors]), f"record_{form}", folder)

    curves = {}
    for code in CODES:
        rows = []
        for first in range(0, len(errors), CHUNK):
            names = [f"v(vref{part})" for part in range(first, min(first + CHUNK, len(errors)))]
            temps, *volts = read_wrdata(folder / f"record_{code + 8:02d}_{first:04d}.txt", names)
            rows += volts
        curves[code] = (temps, np.array(rows))
    return curves


def trim_parts(curves, nominal):
    """Each part's code, residual error in percent and box TC after trim."""
    temps = curves[0][0]
    at_27 = np.flatnonzero(np.abs(temps - 27.0) < 1e-9)
    if len(at_27) != 1:
        raise SystemExit("the sweep has no point at 27 C")
    results = []
    for part in range(curves[0][1].shape[0]):
        volts = [curves[code][1][part, at_27[0]] for code in CODES]
        code, error = best_trim(CODES, volts, nominal)
        results.append((code, error, box_tc_ppm(temps, curves[code][1][part])))
    return results


FORMS = {
    "part_offset": "a constant offset at VREF",
    "part_scale": "a relative error of the PTAT drop",
}


def results_table(summary):
    lines = ["| Corner | Untrimmed mean (%) | Untrimmed sigma (%) | Trimmed min (%) | Trimmed max (%) "
             f"| Trimmed sigma (%) | Outside ±{TRIMMED_LIMIT_PCT} % | Largest TC (ppm/C) | Above {TC_LIMIT_PPM:g} ppm/C |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, item in summary.items():
        errors = np.array([error for _, error, _ in item["parts"]])
        tcs = np.array([tc for _, _, tc in item["parts"]])
        lines.append(f"| {corner} | {item['draws'].mean():.3f} | {item['draws'].std(ddof=1):.3f} "
                     f"| {errors.min():.3f} | {errors.max():.3f} | {errors.std(ddof=1):.3f} "
                     f"| {int(np.sum(np.abs(errors) > TRIMMED_LIMIT_PCT))} | {tcs.max():.2f} | {int(np.sum(tcs > TC_LIMIT_PPM))} |")
    return lines


def report(samples, summaries):
    lines = ["# Trim record on the model", "",
             f"Generated by benches/trim_record.py (`make trim-record`), {PARTS} virtual parts a corner with seed {SEED}.",
             "",
             "Each part is the Verilog-A model, fitted by the model bench at that corner, with an untrimmed error",
             "drawn from the normal spread of the untrimmed bench's 30 mismatch samples at the same corner (schematic",
             "blocks with the extracted core). The search takes the code nearest the nominal at 27 C, as the trim",
             "bench does, and the TC is the box TC from -40 to 125 C at that code. Mismatch moves VREF partly as a",
             "constant (the pair's threshold) and partly in proportion to the PTAT drop (mirror, resistor and pnp",
             "ratios), and the split is not measured here. We run both ends: the same draws as a constant offset",
             "and as a relative error of the drop. A trim code adds a PTAT step, so a constant offset trimmed far",
             "from code 0 leaves a slope behind.", "",
             "## Untrimmed samples", "",
             "| Corner | Samples | Mean (%) | Sigma (%) | Min (%) | Max (%) |", "|---|---|---|---|---|---|"]
    for corner, values in samples.items():
        lines.append(f"| {corner} | {len(values)} | {values.mean():.3f} | {values.std(ddof=1):.3f} "
                     f"| {values.min():.3f} | {values.max():.3f} |")

    for form, summary in summaries.items():
        lines += ["", f"## Parts with {FORMS[form]}", ""] + results_table(summary)

    offset, scale = summaries["part_offset"], summaries["part_scale"]
    differ = sum(first[0] != second[0] for corner in offset
                 for first, second in zip(offset[corner]["parts"], scale[corner]["parts"]))
    lines += ["", "## Codes", "", f"Codes found for parts with a constant offset. The other form picks another code for {differ}",
              f"of the {PARTS * len(offset)} parts, since its step grows or shrinks with the part's error.", "",
              "| Code | " + " | ".join(samples) + " |", "|---|" + "---|" * len(samples)]
    for code in CODES:
        counts = [sum(1 for part_code, _, _ in item["parts"] if part_code == code) for item in offset.values()]
        lines.append(f"| {code:+d} | " + " | ".join(str(count) for count in counts) + " |")

    failures = [(form, corner, index, *part) for form, summary in summaries.items()
                for corner, item in summary.items() for index, part in enumerate(item["parts"])
                if abs(part[1]) > TRIMMED_LIMIT_PCT or part[2] > TC_LIMIT_PPM]
    lines += ["", "## Failures", ""]
    if failures:
        lines += ["| Form | Corner | Part | Code | Trimmed error (%) | TC (ppm/C) |", "|---|---|---|---|---|---|"]
        lines += [f"| {FORMS[form]} | {corner} | {index} | {code:+d} | {error:.3f} | {tc:.2f} |"
                  for form, corner, index, code, error, tc in failures]
    else:
        lines.append(f"No part is outside ±{TRIMMED_LIMIT_PCT} % after trim or above {TC_LIMIT_PPM:g} ppm/C.")
    return "\n".join(lines) + "\n", len(failures)


def main():
    supplies = corner_supplies()
    models = signoff_sim("model")
    untrimmed = signoff_sim("untrimmed")
    nominal = deck.nominal()
    generator = np.random.default_rng(SEED)

    samples, summaries = {}, {form: {} for form in FORMS}
    for corner in CORNERS:
        folder = models / corner
        card = (folder / "scabgr_fit.spice").read_text()
        if not (folder / "scabgr_model.osdi").is_file():
            raise SystemExit(f"{folder}: the model bench left no compiled model")
        samples[corner] = untrimmed_samples(untrimmed, corner)
        draws = generator.normal(samples[corner].mean(), samples[corner].std(ddof=1), PARTS)

        # each part's untrimmed VREF at 27 C put on its draw, by either form
        code0 = model_code0(card, supplies[corner], folder)
        drop = float(re.search(r"(?m)^\+ drop0=(\S+)$", card)[1])
        targets = nominal * (1 + draws / 100)
        errors = {"part_offset": targets - code0, "part_scale": (targets - code0) / drop}
        for form in FORMS:
            curves = part_curves(card, supplies[corner], errors[form], form, folder)
            summaries[form][corner] = {"draws": draws, "parts": trim_parts(curves, nominal)}

    text, failures = report(samples, summaries)
    (ROOT / "doc/trim_record.md").write_text(text)
    print(text)
    print(f"parts failing = {failures}")


if __name__ == "__main__":
    main()
