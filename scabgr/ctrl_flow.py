"""Figures of the controller's flow run: slack per corner, violations and area."""

import argparse
import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
TROUBLE = re.compile(r"warning|error", re.IGNORECASE)

AREA_KEYS = {
    "die_area_um2": "finish__design__die__area",
    "core_area_um2": "finish__design__core__area",
    "instance_area_um2": "finish__design__instance__area__stdcell",
    "cell_count": "finish__design__instance__count__stdcell",
}


def _read(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None


def _finite(token, where):
    try:
        value = float(token)
    except ValueError:
        raise ValueError(f"{where}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: non-finite value {token!r}")
    return value


def route_violations(log_path):
    """Violations left by the detailed router, from the last count in its log."""
    counts = []
    for line in _read(log_path).splitlines():
        if "Number of violations" in line:
            match = ROUTE_VIOLATIONS.search(line)
            if not match:
                raise ValueError(f"{log_path}: unreadable count line {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ValueError(f"{log_path}: no violation count")
    return counts[-1]


def klayout_violations(count_path, database_path):
    """KLayout DRC markers, from the flow's count, checked against the report database."""
    lines = [line.strip() for line in _read(count_path).splitlines() if line.strip()]
    if len(lines) != 1 or not lines[0].isdigit():
        raise ValueError(f"{count_path}: expected one count, got {lines!r}")
    count = int(lines[0])

    try:
        root = ElementTree.fromstring(_read(database_path))
    except ElementTree.ParseError as error:
        raise ValueError(f"{database_path}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ValueError(f"{database_path}: no items section")
    values = len(items.findall("item/values/value"))
    if values != count:
        raise ValueError(f"{count_path}: count {count} against {values} markers in {database_path}")
    return count


def corner_slacks(log_path):
    """Worst setup and hold slack in ns from one corner's OpenSTA log."""
    found = {}
    for line in _read(log_path).splitlines():
        if TROUBLE.search(line):
            raise ValueError(f"{log_path}: {line.strip()!r}")
        match = WORST_SLACK.match(line.strip())
        if match:
            kind = match.group(1)
            if kind in found:
                raise ValueError(f"{log_path}: worst slack {kind} given twice")
            found[kind] = _finite(match.group(2), log_path)
    for kind in ("max", "min"):
        if kind not in found:
            raise ValueError(f"{log_path}: no worst slack {kind}")
    return found["max"], found["min"]


def worst(values):
    """Least of the corners' values, by corner name."""
    if not values:
        raise ValueError("no corners")
    return min(values.values())


def areas(report_path):
    """Die, core and standard-cell area in um2 and the cell count from the final report."""
    # The final report gives some keys twice (instance area with and without fill), so
    # only keys that appear once are read.
    repeated = set()

    def collect(pairs):
        table = {}
        for key, value in pairs:
            if key in table:
                repeated.add(key)
            table[key] = value
        return table

    try:
        report = json.loads(_read(report_path), object_pairs_hook=collect)
    except json.JSONDecodeError as error:
        raise ValueError(f"{report_path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise ValueError(f"{report_path}: not a table of metrics")

    figures = {}
    for name, key in AREA_KEYS.items():
        if key not in report:
            raise ValueError(f"{report_path}: no {key}")
        if key in repeated:
            raise ValueError(f"{report_path}: {key} given twice")
        value = report[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{report_path}: {key} is {value!r}")
        value = _finite(value, report_path)
        if value <= 0:
            raise ValueError(f"{report_path}: {key} is {value}")
        figures[name] = value
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-count", required=True)
    parser.add_argument("--drc-database", required=True)
    parser.add_argument("--report", required=True)
    parser.add_argument("--sta", action="append", required=True, metavar="CORNER=LOG")
    arguments = parser.parse_args()

    setup, hold = {}, {}
    try:
        for entry in arguments.sta:
            corner, separator, log = entry.partition("=")
            if not separator or not corner or not log or corner in setup:
                raise ValueError(f"bad --sta {entry!r}")
            setup[corner], hold[corner] = corner_slacks(log)
        routed = route_violations(arguments.route_log)
        drawn = klayout_violations(arguments.drc_count, arguments.drc_database)
        figures = areas(arguments.report)
    except ValueError as error:
        raise SystemExit(f"ctrl_flow: {error}") from None

    for corner in setup:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")
    print(f"route_violations = {routed}")
    print(f"klayout_violations = {drawn}")
    print(f"drc_violations = {routed + drawn}")
    for name in ("die_area_um2", "core_area_um2", "instance_area_um2"):
        print(f"{name} = {figures[name]:.2f}")
    print(f"cell_count = {int(figures['cell_count'])}")


if __name__ == "__main__":
    main()
