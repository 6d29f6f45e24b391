"""Decks for the command benches: the kit header, the cells under test and our bench files, run in ngspice."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

from scabgr.measure import trim_search_next

ROOT = Path(__file__).resolve().parent.parent
FAILURES = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                      r"unable to open|undefined parameter|too (few|many) parameters|could not find a valid modelname", re.I | re.M)


def simulated_blocks(config="signoff/scabgr.toml"):
    """Which cells of a configuration signoff simulates extracted and which from their schematics, as text."""
    data = tomllib.loads((ROOT / config).read_text())
    drawn = [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    schematic = [cell for cell in data["library"]["cells"] if cell not in drawn]
    return f"{', '.join(drawn)} extracted from their layouts, {', '.join(schematic)} from their schematics"


def environment_path(name):
    """A path that signoff hands to a command bench."""
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise SystemExit(f"{name} is not set to a file; run this bench through signoff")
    return Path(value)


def defined_subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def flatten(path, skip):
    """The text of a bench file with our own includes read in, less files that define a subcircuit in skip."""
    text = Path(path).read_text()
    if defined_subcircuits(text) & skip:
        return ""
    lines = []
    for line in text.split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            lines.append(flatten(Path(path).parent / match[1], skip))
        elif not re.match(r"\s*\.end\s*$", line, re.I):
            lines.append(line)
    return "\n".join(lines)


def build(bench_file, control, title, lines=()):
    """A whole deck: header, netlist of the cells, the bench file, further netlist lines and a control block."""
    header, netlist = environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST")
    skip = defined_subcircuits(netlist.read_text())

    # signoff fills in $ROOT only in the decks it runs itself, and the controller's d_cosim needs it
    body = flatten(ROOT / bench_file, skip).replace("$ROOT", str(ROOT))
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"', body, *lines,
                      ".control", control, ".endc", ".end", ""])


def run(deck_text, name, folder=None):
    """Runs ngspice on a deck in the run folder and returns its log; exits non-zero on any simulator error."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    deck = folder / f"{name}.sp"
    log, errors = folder / f"{name}.log", folder / f"{name}.err"
    deck.write_text(deck_text)

    # stderr apart, since its notes land in the middle of printed numbers otherwise
    with open(log, "w") as out, open(errors, "w") as err:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    found = FAILURES.search(text + "\n" + errors.read_text(errors="replace"))
    if done.returncode != 0 or found:
        raise SystemExit(f"ngspice failed on {deck} (exit {done.returncode}): {found[0] if found else 'see ' + str(log)}")
    return text


def printed(text, name):
    """Every value that ngspice printed as 'name = number'."""
    values = [float(value) for value in re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)]
    if not values:
        raise SystemExit(f"ngspice printed no {name}")
    return values


NOMINALS = {0: "vref_nominal", 1: "vref_nominal_curv"}


def nominal(mode=0):
    """The nominal VREF of a mode (0, or 1 with CURV high) from benches/nominal.spice."""
    if mode not in NOMINALS:
        raise ValueError(f"mode {mode} is neither 0 nor 1")
    name = NOMINALS[mode]
    match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*([\d.eE+-]+)\s*$", (ROOT / "benches/nominal.spice").read_text())
    if not match:
        raise SystemExit(f"benches/nominal.spice holds no {name}")
    return float(match[1])


def trim_bits(code):
    """TRIM[3:0] of a two's complement code, bit 0 first."""
    if not -8 <= code <= 7:
        raise ValueError(f"trim code {code} is outside -8..7")
    return [(code & 0xF) >> bit & 1 for bit in range(4)]


def set_code(code, vdd):
    """Control lines that move the TRIM pin sources to a code without a reset, so a mismatch sample stays drawn."""
    return "\n".join(f"alter vtrim{bit} dc = {vdd * value:g}" for bit, value in enumerate(trim_bits(code)))


def set_mode(mode, vdd):
    """A control line that moves the CURV pin source to a mode, like set_code for the TRIM pins."""
    if mode not in (0, 1):
        raise ValueError(f"mode {mode} is neither 0 nor 1")
    return f"alter vcurv dc = {vdd * mode:g}"


# one string unit at 27 C, about 0.4 % of VREF: the trim search's first guess of a step
TRIM_STEP_V = 0.00496
TRIM_ROUNDS = 8


def save_operating_point(name):
    """Control lines that write every vector of the operating point just solved to NAME.raw in the run folder."""
    return ["set filetype=ascii", f"write {name}.raw"]


def nodesets(name, folder=None):
    """.nodeset lines for every node voltage of an operating point that save_operating_point wrote.

    signoff starts ngspice in HSPICE compatibility mode, in which every operating point and every point of
    a DC sweep is solved from scratch, through gmin stepping for the whole macro. Started from a solved point
    of the same corner and sample, a solve takes a few Newton steps and ends at the same solution within
    the run's tolerances.
    """
    path = Path(folder or os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.raw"
    if not path.is_file():
        raise SystemExit(f"no operating point was saved in {path}")
    header, _, values = path.read_text().partition("\nValues:\n")
    variables = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+(\S+)\s*$", header.partition("\nVariables:\n")[2])
    numbers = values.split()
    # the point's index, then one value a variable
    if not variables or len(numbers) != len(variables) + 1:
        raise SystemExit(f"{path}: {len(variables)} variables against {len(numbers)} numbers of one point")
    # a name with '#' is a node inside a device model, which a .nodeset cannot reach
    lines = [f".nodeset {vector}={float(value):.15g}"
             for (_, vector, kind), value in zip(variables, numbers[1:]) if kind == "voltage" and "#" not in vector]
    if not lines:
        raise SystemExit(f"{path} holds no node voltage")
    return lines


def trim_points(bench_file, requests, vdd, analysis, name, lines=(), save=None):
    """VREF at each (mode, code) of requests, one operating point each by analysis, in one run.

    Returns VREF at the run's first operating point (mode 0 and code 0, from benches/core_on.spice) and
    the list of the requests' VREF. lines are added to the netlist (nodesets); save names the file into
    which the first operating point is written (see nodesets).
    """
    control = save_operating_point(save) if save else []
    control += ["let trim_start = v(vref)", "print trim_start"]
    for mode, code in requests:
        control += [set_mode(mode, vdd), set_code(code, vdd), analysis, "let trim_vref = v(vref)", "print trim_vref"]
    log = run(build(bench_file, "\n".join(control), f"{name}: trim points", lines), name)
    start = printed(log, "trim_start")
    volts = printed(log, "trim_vref") if requests else []
    if len(start) != 1 or len(volts) != len(requests):
        raise SystemExit(f"{name}: expected 1 starting point and {len(requests)} trim points, got {len(start)} and {len(volts)}")
    return start[0], volts


def same_sample(first, start, name):
    """A run draws its sample from the seed, so it must start from the VREF of the sample's earlier runs."""
    if start is not None and abs(first - start) > 1e-6:
        raise SystemExit(f"{name} started from {first:.6f} V against {start:.6f} V, so the sample was redrawn")


def warm_start(bench_file, vdd, name):
    """VREF at the bench's first operating point, solved from scratch and saved as NAME.raw, and its nodesets."""
    start, _ = trim_points(bench_file, [], vdd, "op", name, save=name)
    return start, nodesets(name)


def search_trim(bench_file, points, vdd, analysis, name, start=None, lines=()):
    """Adds trim points to points ({mode: {code: VREF}}) until each mode's code nearest its nominal is known.

    Each round is a run of its own, and a run draws its sample from the same seed, so every run must start
    from the same VREF (start, if an earlier run gave it). lines are added to each run's netlist.
    """
    for round_number in range(1, TRIM_ROUNDS + 1):
        wanted = [(mode, code) for mode, known in points.items()
                  for code in (trim_search_next(known, nominal(mode), TRIM_STEP_V) if known else [0])]
        if not wanted:
            return points, start
        first, volts = trim_points(bench_file, wanted, vdd, analysis, f"{name}_{round_number}", lines)
        same_sample(first, start, f"{name}_{round_number}")
        start = first
        for (mode, code), value in zip(wanted, volts):
            points[mode][code] = value
    raise SystemExit(f"{name}: the trim search had not ended after {TRIM_ROUNDS} runs")


def trim_both_modes(bench_file, vdd):
    """Each mode's trim points ({mode: {code: VREF}}) by op at the run's temperature, until each mode's code
    nearest its nominal is known. The first run solves code 0 of both modes and saves its starting point,
    from which the search's runs start."""
    start, (curv_code0,) = trim_points(bench_file, [(1, 0)], vdd, "op", "trim_0", save="trim_0")
    points, _ = search_trim(bench_file, {0: {0: start}, 1: {0: curv_code0}}, vdd, "op", "trim", start,
                            nodesets("trim_0"))
    return points
