#!/usr/bin/env python3
"""Each block's shortest bench once at the crossings of the specification's ranges, written to doc/crossings.md."""

import datetime
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scabgr import deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUTPUT = ROOT / "doc/crossings.md"
BUILD = "build/crossings"
WORKERS = int(os.environ.get("JOBS", "2"))

CROSSINGS = {
    "ss_cold_3v6": "Slow and cold at the top of the supply. The ss PMOS models draw their impact-ionisation current at high "
                   "VSD and -40 C, the start-up sink is at its strongest against the sense copy, and the shifters pull "
                   "down from 1.62 V against a latch on 3.6 V.",
    "ss_hot_2v7": "Slow and hot at the bottom of the supply, where I0 and the PMOS overdrives are largest on slow devices "
                  "with the least supply.",
    "ff_hot_2v7": "Fast and hot at low supply, the crossing that the specification names: the most leakage with the "
                  "least supply for the start-up, the shifters and the vddl_detect pull-up.",
    "ff_cold_3v6": "Fast and cold at the top of the supply: the buffer's devices at their fastest and the start-up sink "
                   "with the most overdrive.",
    "ss_rlow_cold": "Slow transistors against low resistors at 2.7 V and -40 C. I0 is large on the slowest devices, so "
                    "the mirrors, cascodes and the buffer tail have the least headroom.",
    "ss_rlow_hot": "The same at 125 C, where I0 is at its largest.",
    "ff_rhigh_cold": "Fast transistors against high resistors at 3.6 V and -40 C: the smallest I0 against the strongest "
                     "start-up sink, and the smallest currents in the fastest buffer.",
    "ff_rhigh_hot": "The same at 125 C: the most junction and channel leakage against the smallest I0.",
    "fs_cold": "Slow NMOS against fast PMOS at 3.6 V, VDDL 1.62 V and -40 C: the shifters' pull-downs at their weakest "
               "against the latch, and the vddl_detect threshold at its highest.",
    "fs_hot": "The same at 125 C, with the leakage of the test-mux gates.",
    "sf_cold": "Fast NMOS against slow PMOS at 2.7 V, VDDL 1.98 V and -40 C: the PMOS half of every transmission gate "
               "at its weakest, and the weakest PMOS pull-ups.",
    "sf_hot": "The same at 125 C, where the vddl_detect threshold is at its lowest.",
}


@dataclass
class Bench:
    name: str
    blocks: str
    why: str
    options: list = field(default_factory=list)
    crossings: list = None


BENCHES = [
    Bench("startup", "ptat_core, startup",
          "The 10 us ramp, the harder of the row's two, from VDDL at 0.", ["--at", "ramp=10u"]),
    Bench("line", "ptat_core, curv_input",
          "Line change and the core's saturation margin at 2.7 V. The bench sets the supply itself, but it holds the "
          "CURV pin at the crossing's VDD, so the crossings that differ from ss_cold and ff_hot only in supply are run "
          "for the pin at 3.6 V and 2.7 V."),
    Bench("untrimmed", "out_branch",
          "VREF at code 0 against the nominal. Its row is 3 sigma over mismatch samples, which a nominal run cannot "
          "judge, so the figure is the shift that mismatch adds to.", ["--samples", "0"]),
    Bench("trim", "out_branch",
          "The trim range: the code search at 27 C as in its row, nominal, so the row is not judged. Temperature is "
          "pinned, so one crossing of each pair is run, and none that differs from a CI corner only in supply.",
          ["--samples", "0", "--at", "temp=27"], ["ss_rlow_cold", "ff_rhigh_cold", "fs_cold", "sf_cold"]),
    Bench("tc", "out_branch, both modes",
          "Box TC from -40 to 125 C after the trim at 27 C, and the trim code, with CURV low and high. The bench sweeps "
          "the temperature itself, so one crossing of each pair that differs only in temperature is run.",
          crossings=["ss_cold_3v6", "ss_hot_2v7", "ff_hot_2v7", "ff_cold_3v6", "ss_rlow_cold", "ff_rhigh_cold",
                     "fs_cold", "sf_cold"]),
    Bench("curv_pin", "curv_input", "VREF with the CURV pin open, at 0.3 and 0.7 VDD and held at 2.7 V under a 3.6 V "
          "supply, and the pin's switching points."),
    Bench("loop", "vref_buffer", "Loop gain into 10 pF, biased by the core."),
    Bench("top", "bias_out, and the whole macro",
          "The only bench that holds the bias outputs to their rows, about ten seconds a run."),
    Bench("ctrl_path", "level_shift, vddl_detect, trim_select",
          "Control lines at every check point and the VDDL threshold."),
    Bench("testmode", "test_mux, and the su_off clamp and release",
          "The test channels through the transistors, about half a minute a run."),
    Bench("psrr", "whole macro", "Supply rejection at 10 kHz, a stretch row."),
]

# lines that signoff sim prints; a row line in any other form is a run that failed
FIGURE_ITEM = re.compile(r"^(\w+)=(\S+)$")
ROW_LINE = re.compile(r"^row (\w+), (met|missed) on the ([\w ]+): (\S+)(?: (\S+))? \(([^)]*)\) at ([^\s;]+)")


class RunFailed(Exception):
    pass


def load_config(path):
    """A configuration with its includes, corners and rows added up."""
    data = tomllib.loads((ROOT / path).read_text())
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load_config(name)
        for key in ("corner", "spec", "bench"):
            data[key] = included.get(key, []) + data.get(key, [])
    return data


def expected_rows(rows, bench):
    """The rows that a run of the bench is judged on; --samples 0 leaves out those with samples."""
    return [row for row in rows if row["figure"].split(".")[0] == bench.name
            and not ("samples" in row and "--samples" in bench.options)]


def parse(text, returncode, bench, crossing, rows):
    """Figures and row verdicts of one run of signoff sim; raises RunFailed on anything but a whole run."""
    heading = re.compile(rf"^{re.escape(bench)} {re.escape(crossing)}(?: ([^:]*))?: (.*)$")
    runs, verdicts = {}, {}
    for line in text.splitlines():
        match = heading.match(line)
        if match:
            variant = match[1] or ""
            if variant in runs:
                raise RunFailed(f"two figure lines for {variant or 'the run'}: {line}")
            # signoff shortens a long figure line, and the rows below still carry their values
            listed = re.sub(r" and \d+ more$", "", match[2])
            runs[variant] = {}
            for item in listed.split(", "):
                pair = FIGURE_ITEM.match(item)
                if not pair:
                    raise RunFailed(match[2])
                runs[variant][pair[1]] = figure_value(pair[2], item)
        elif line.startswith("row "):
            verdict = ROW_LINE.match(line)
            if not verdict:
                raise RunFailed(line)
            if verdict[7] != crossing:
                raise RunFailed(f"row judged at {verdict[7]}, not {crossing}: {line}")
            verdicts[verdict[1]] = {"met": verdict[2] == "met", "value": float(verdict[4]), "limit": verdict[6]}

    if not runs:
        raise RunFailed(f"no figures printed (exit {returncode})")
    if not all(runs.values()):
        raise RunFailed("an empty figure line")
    figures = variant_figures(runs)
    names = [row["name"] for row in rows]
    if set(verdicts) != set(names):
        raise RunFailed(f"rows judged {sorted(verdicts)}, expected {sorted(names)}")

    # signoff exits 1 exactly when a row that is not a stretch row is missed; a saved log has no exit status
    binding_missed = any(not verdicts[row["name"]]["met"] for row in rows if not row.get("stretch"))
    if returncode is not None and returncode != int(binding_missed):
        raise RunFailed(f"exit {returncode} with {'a' if binding_missed else 'no'} missed row")
    return figures, verdicts


def figure_value(text, item):
    """A printed figure, or the range low..high that signoff prints for a figure with several values."""
    try:
        parts = [float(part) for part in text.split("..")]
    except ValueError:
        raise RunFailed(f"unreadable figure {item}") from None
    if len(parts) == 1:
        return parts[0]
    if len(parts) != 2 or parts[0] > parts[1]:
        raise RunFailed(f"unreadable figure {item}")
    return tuple(parts)


def variant_figures(runs):
    """One run's figures as they are, or each of several --at variants' figures tagged with what sets it apart."""
    if len(runs) == 1:
        return next(iter(runs.values()))
    settings = {variant: set(variant.split()) for variant in runs}
    shared = set.intersection(*settings.values())
    figures = {}
    for variant, found in runs.items():
        tag = " ".join(item for item in variant.split() if item not in shared)
        figures.update({f"{name} ({tag})" if tag else name: value for name, value in found.items()})
    return figures


@dataclass
class Case:
    bench: Bench
    crossing: str
    command: list
    seconds: float = 0
    figures: dict = None
    verdicts: dict = None
    failure: str = None


def simulate(case, rows):
    started = time.monotonic()
    try:
        done = subprocess.run(case.command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        case.failure = str(error)
    else:
        log = ROOT / BUILD / case.bench.name / f"{case.crossing}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(done.stdout + done.stderr)
        try:
            case.figures, case.verdicts = parse(done.stdout, done.returncode, case.bench.name, case.crossing, rows)
        except RunFailed as error:
            case.failure = f"{error}; signoff printed: {' '.join((done.stdout + done.stderr).split()[-40:])}"
    case.seconds = time.monotonic() - started
    state = "FAILED" if case.failure else "done"
    print(f"{case.bench.name} {case.crossing}: {state} in {case.seconds:.0f} s", flush=True)
    return case


def reparse(case, rows):
    """A case from the output that an earlier run saved, for a document written again without simulating."""
    log = ROOT / BUILD / case.bench.name / f"{case.crossing}.log"
    try:
        text = log.read_text()
    except OSError as error:
        case.failure = f"{log.relative_to(ROOT)}: {error.strerror}"
        return case
    try:
        case.figures, case.verdicts = parse(text, None, case.bench.name, case.crossing, rows)
    except RunFailed as error:
        case.failure = f"{error}; signoff printed: {' '.join(text.split()[-40:])}"
    return case


def command(bench, crossing):
    return ["signoff", "sim", CONFIG, bench.name, "--corner", crossing, *bench.options, "-j", "1",
            "--out", f"{BUILD}/{bench.name}/{crossing}"]


def number(value):
    if isinstance(value, tuple):
        return " to ".join(f"{part:.5g}" for part in value)
    return f"{value:.5g}"


def applies(row, crossing):
    return "corners" not in row or crossing in row["corners"]


# Document

REBUILT = (" The document was written from the runs' saved output (`python3 benches/crossings.py --from-logs`), so the "
           "time is that from the first run's end to the last one's.")

INTRODUCTION = """\
CI runs every bench at tt, ss_cold and ff_hot, which move process, supply, temperature and the passives together.
The crossings below pull them apart to the other ends of the specification's ranges (VDD 2.7 to 3.6 V, VDDL 1.62
to 1.98 V, -40 to 125 C, resistors and capacitors low or high against the transistors). `make crossings` runs each
block's shortest bench once at each of them, outside CI, through `signoff sim` on {config}, which includes
signoff/scabgr.toml and adds the crossings as corners. Every figure is from one nominal run without mismatch, with
{blocks}, and signoff judges each row at the crossing as it would at a corner.

The kit's pnp has no corner section of its own, but its card reads the diffusion and well switches of the corner
files, so its saturation current follows the resistor corner and its beta the transistor corner. One unit at 5 uA and
27 C moves by about 4 mV between typical and either resistor corner. These runs have no mismatch.

This run was made on {date} with `make crossings` ({runs} runs, {workers} at a time, {minutes:.1f} min).{rebuilt}
"""

CROSSING_NOTE = """\
Note that in this kit's fs section the 5 V NMOS is the slow device and the PMOS the fast one, and sf is the reverse,
which is not the usual NMOS-first reading. The fs parameters raise the g5v0d10v5 NMOS threshold by 45 mV with 5 % less
mobility, and lower the PMOS threshold magnitude by 80 mV with 10 % more. A 10/1 device of each at 27 C, with 1.8 V
on the gate and 3.3 V across it, has 13 % less NMOS drive than tt at fs and 14 % more at sf, and 22 % more PMOS
drive at fs and 20 % less at sf.
"""

RESULTS_NOTE = """\
Rows that the specification sets at tt alone (for example ibias_typical and supply_current) are printed at a
crossing too, and their figures are shown, but they are not counted. Stretch rows gate nothing and are listed with
their figure. The untrimmed and trim rows are 3 sigma over mismatch samples, so a nominal run leaves them out and
only their figures are shown.
"""


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |" for line in lines]
    return "\n".join(text)


def row_columns(rows, crossing_names):
    """One column a judged figure; a row for tt alone shares its figure's column with a row that applies."""
    columns, seen = [], set()
    for row in sorted(rows, key=lambda row: not all(applies(row, name) for name in crossing_names)):
        if row["figure"] in seen:
            continue
        seen.add(row["figure"])
        label = row["name"]
        if row.get("stretch"):
            label += ", stretch"
        if not all(applies(row, name) for name in crossing_names):
            label += ", " + " and ".join(row["corners"]) + " only"
        if row.get("unit"):
            label += f" ({row['unit']})"
        columns.append((row, label))
    return columns


def bench_section(bench, cases, rows):
    names = [case.crossing for case in cases]
    columns = row_columns(rows, names)
    judged = {row["figure"].split(".")[1] for row in rows}
    header = ["Crossing", *[label for _, label in columns], "Other figures" if columns else "Figures", "Rows met", "Rows missed"]
    lines = []
    for case in cases:
        if case.failure:
            lines.append([case.crossing, f"run failed: {case.failure}", *[""] * (len(header) - 2)])
            continue
        cells = [case.crossing]
        for row, _ in columns:
            cells.append(number(case.verdicts[row["name"]]["value"]))
        cells.append(", ".join(f"{name} = {number(value)}" for name, value in case.figures.items() if name not in judged) or "none")
        counted = [row for row in rows if applies(row, case.crossing) and not row.get("stretch")]
        met = sum(case.verdicts[row["name"]]["met"] for row in counted)
        cells.append(f"{met} of {len(counted)}" if counted else "stretch only" if rows else "left out (nominal)")
        missed = [f"{row['name']} {number(case.verdicts[row['name']]['value'])}" + (" (stretch)" if row.get("stretch") else "")
                  for row in rows if applies(row, case.crossing) and not case.verdicts[row["name"]]["met"]]
        cells.append(", ".join(missed) or "none")
        lines.append(cells)
    options = " ".join(bench.options + ["-j", "1"])
    return "\n\n".join([
        f"## {bench.name}",
        f"Blocks: {bench.blocks}. {bench.why}",
        f"Each case: `signoff sim {CONFIG} {bench.name} --corner CROSSING {options} --out {BUILD}/{bench.name}/CROSSING`",
        table(header, lines)])


def misses(cases, rows_by_bench):
    binding, stretch, failed = [], [], []
    for case in cases:
        if case.failure:
            failed.append(f"- {case.bench.name} at {case.crossing}: the run failed ({case.failure}).")
            continue
        for row in rows_by_bench[case.bench.name]:
            verdict = case.verdicts[row["name"]]
            if verdict["met"] or not applies(row, case.crossing):
                continue
            text = f"- {row['name']} ({case.bench.name}) at {case.crossing}: {number(verdict['value'])} {row.get('unit', '')}".rstrip()
            (stretch if row.get("stretch") else binding).append(f"{text}, against {verdict['limit']}.")
    return binding, stretch, failed


MODE_FIGURES = [("tc", "trim_code", "code"), ("tc", "tc_ppm", "box TC (ppm/C)"), ("line", "vref_change_mv", "line (mV)")]


# crossings that differ from another only in temperature, which the tc bench sweeps itself
TEMPERATURE_PAIRS = {"ss_rlow_hot": "ss_rlow_cold", "ff_rhigh_hot": "ff_rhigh_cold", "fs_hot": "fs_cold", "sf_hot": "sf_cold"}


def modes_table(cases):
    """Both modes side by side at each crossing: the trim code and box TC from the tc bench and the line change."""
    found = {(case.bench.name, case.crossing): case.figures for case in cases if not case.failure}
    failed = {(case.bench.name, case.crossing) for case in cases if case.failure}
    lines = []
    for crossing in CROSSINGS:
        cells = [crossing]
        for prefix in ("", "curv_"):
            for bench, name, _ in MODE_FIGURES:
                figures = found.get((bench, crossing))
                if figures is None and bench == "tc":
                    figures = found.get((bench, TEMPERATURE_PAIRS.get(crossing)))
                value = None if figures is None else figures.get(prefix + name)
                if value is None:
                    cells.append("run failed" if (bench, crossing) in failed else "not run")
                else:
                    cells.append(number(value))
        lines.append(cells)
    header = ["Crossing", *[f"CURV {level}, {label}" for level in ("low", "high") for _, _, label in MODE_FIGURES]]
    return table(header, lines)


def document(cases, corners, rows_by_bench, minutes, rebuilt=False):
    crossing_lines = []
    for name, why in CROSSINGS.items():
        corner = corners[name]
        passives = f"res {corner['res']}, cap {corner['cap']}" if "res" in corner else "typical"
        crossing_lines.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives,
                               f"{corner['params']['vddl']:g}", why])
    bench_lines = [[bench.name, bench.blocks, "all" if bench.crossings is None else ", ".join(bench.crossings)]
                   for bench in BENCHES]
    binding, stretch, failed = misses(cases, rows_by_bench)
    parts = [
        "<!-- Generated by benches/crossings.py (make crossings); edit the script, not this file. -->",
        "# Crossings",
        INTRODUCTION.format(config=CONFIG, blocks=deck.simulated_blocks(), date=datetime.date.today().isoformat(),
                            runs=len(cases), minutes=minutes, workers=WORKERS, rebuilt=REBUILT if rebuilt else "").strip(),
        "## Crossings run",
        table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "Passives", "VDDL (V)", "Why"], crossing_lines),
        CROSSING_NOTE.strip(),
        "## Benches",
        table(["Bench", "Blocks", "Crossings"], bench_lines),
        RESULTS_NOTE.strip(),
        "## Both modes",
        "The trim code at 27 C and the box TC from -40 to 125 C at that code come from the tc bench, and the line "
        "change from 2.7 to 3.6 V from the line bench, with the CURV pin held at the crossing's VDD. The tc bench "
        "sweeps the temperature itself, so the hot crossing of each pair that differs only in temperature shows the "
        "cold one's tc figures.",
        modes_table(cases),
        "## Missed rows and failed runs",
        "Binding rows missed at a crossing:\n\n" + ("\n".join(binding) or "None."),
        "Stretch rows missed:\n\n" + ("\n".join(stretch) or "None."),
        "Runs that failed:\n\n" + ("\n".join(failed) or "None."),
    ]
    for bench in BENCHES:
        parts.append(bench_section(bench, [case for case in cases if case.bench is bench], rows_by_bench[bench.name]))
    return "\n\n".join(parts) + "\n"


def main():
    checked = subprocess.run(["signoff", "validate", CONFIG], cwd=ROOT, capture_output=True, text=True)
    if checked.returncode != 0:
        raise SystemExit(f"signoff validate {CONFIG} failed:\n{checked.stdout}{checked.stderr}")
    config = load_config(CONFIG)
    corners = {corner["name"]: corner for corner in config["corner"]}
    own = [corner["name"] for corner in tomllib.loads((ROOT / CONFIG).read_text()).get("corner", [])]
    if sorted(own) != sorted(CROSSINGS):
        raise SystemExit(f"{CONFIG} defines {sorted(own)}, but the script gives reasons for {sorted(CROSSINGS)}")
    rows_by_bench = {bench.name: expected_rows(config["spec"], bench) for bench in BENCHES}

    cases = [Case(bench, crossing, command(bench, crossing))
             for bench in BENCHES for crossing in (bench.crossings or CROSSINGS)]
    if "--from-logs" in sys.argv[1:]:
        for case in cases:
            reparse(case, rows_by_bench[case.bench.name])
        ends = [(ROOT / BUILD / case.bench.name / f"{case.crossing}.log").stat().st_mtime for case in cases if not case.failure]
        minutes = (max(ends) - min(ends)) / 60 if ends else 0
    else:
        started = time.monotonic()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            list(pool.map(lambda case: simulate(case, rows_by_bench[case.bench.name]), cases))
        minutes = (time.monotonic() - started) / 60

    OUTPUT.write_text(document(cases, corners, rows_by_bench, minutes, "--from-logs" in sys.argv[1:]))
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {len(cases)} runs in {minutes:.1f} min")
    failed = [f"{case.bench.name} at {case.crossing}" for case in cases if case.failure]
    if failed:
        raise SystemExit(f"error: {len(failed)} runs failed: {', '.join(failed)}")


if __name__ == "__main__":
    sys.exit(main())
