"""Area estimate of the schematic blocks from their devices, scaled by the drawn cells' ratio.

Run as `python3 -m scabgr.area`.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# drawn cells, um2, as the sign-off runs of their own configurations measure them
DRAWN = {"ptat_core": 46280.0, "startup": 9894.2, "vref_buffer": 13924.7, "bias_out": 16642.9}

# the kit's fixed pnp cell, 6.7 um square
PNP_AREA = 6.7 * 6.7

# contacted source and drain strip beside each finger, and the heads of a poly resistor, um
DIFFUSION = 0.6
RESISTOR_HEAD = 2.0
MIM_MARGIN = 0.5

INSTANCE = re.compile(r"^x\S*\s+(?P<body>.*)$", re.I)
PARAMETER = re.compile(r"(\w+)=([\d.eE+-]+)")


def _parameters(line, where):
    values = {key.lower(): float(value) for key, value in PARAMETER.findall(line)}
    for key in ("w", "l"):
        if key not in values:
            raise ValueError(f"{where}: device without {key}=")
        if values[key] <= 0:
            raise ValueError(f"{where}: {key} must be positive")
    return values


def device_footprint(line, where="line"):
    """Footprint in um2 of one kit device instance line; None for a line that is not a kit device."""
    match = INSTANCE.match(line.strip())
    if not match or "sky130_fd_pr__" not in line:
        return None
    model = next(token for token in line.split() if token.startswith("sky130_fd_pr__"))
    if model.startswith("sky130_fd_pr__pnp_05v5"):
        return PNP_AREA
    values = _parameters(line, where)
    if model.startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")):
        fingers = int(values.get("nf", 1))
        if fingers < 1:
            raise ValueError(f"{where}: nf must be at least 1")
        return fingers * (values["w"] / fingers + 2 * DIFFUSION) * (values["l"] + 2 * DIFFUSION)
    if model.startswith("sky130_fd_pr__res_"):
        return values["w"] * (values["l"] + 2 * RESISTOR_HEAD)
    if model.startswith("sky130_fd_pr__cap_mim"):
        return (values["w"] + 2 * MIM_MARGIN) * (values["l"] + 2 * MIM_MARGIN)
    raise ValueError(f"{where}: no footprint for {model}")


def subcircuit_footprints(path):
    """Sum of the device footprints of each subcircuit in one block file, um2, by name."""
    totals, name = {}, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if name is not None or len(words) < 2:
                raise ValueError(f"{where}: .subckt inside {name} or without a name")
            name = words[1]
            totals[name] = 0.0
        elif words and words[0].lower() == ".ends":
            if name is None:
                raise ValueError(f"{where}: .ends without .subckt")
            name = None
        else:
            footprint = device_footprint(line, where)
            if footprint is not None:
                if name is None:
                    raise ValueError(f"{where}: device outside a subcircuit")
                totals[name] += footprint
    if name is not None:
        raise ValueError(f"{path}: {name} has no .ends")
    empty = [block for block, total in totals.items() if not total]
    if not totals or empty:
        raise ValueError(f"{path}: no kit device found in {', '.join(empty) or 'the file'}")
    return totals


def block_footprint(path):
    """Sum of the device footprints of one block file, um2."""
    return sum(subcircuit_footprints(path).values())


def instance_counts(top_text, blocks):
    """How often the top subcircuit places each block."""
    counts = {}
    for line in top_text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and tokens[-1] in blocks:
            counts[tokens[-1]] = counts.get(tokens[-1], 0) + 1
    missing = [block for block in blocks if block not in counts]
    if missing:
        raise ValueError(f"the top places no {', '.join(missing)}")
    return counts


def estimate(spice=ROOT / "spice"):
    """Rows (block, instances, footprint, area) with area drawn for the core and estimated otherwise, and the factor."""
    footprints = {}
    for path in sorted(spice.glob("*.spice")):
        if path.stem != "scabgr":
            footprints.update(subcircuit_footprints(path))
    blocks = sorted(footprints)
    counts = instance_counts((spice / "scabgr.spice").read_text(), blocks)
    factor = sum(DRAWN.values()) / sum(footprints[block] for block in DRAWN)
    rows = []
    for block in blocks:
        area = DRAWN.get(block, factor * footprints[block]) * counts[block]
        rows.append((block, counts[block], footprints[block] * counts[block], area))
    return rows, factor


def main():
    rows, factor = estimate()
    print(f"| Block | Instances | Device footprint (um2) | Area (um2) | Source |")
    print("|---|---|---|---|---|")
    for block, count, footprint, area in rows:
        source = "drawn" if block in DRAWN else f"estimate, {factor:.2f} x footprint"
        print(f"| {block} | {count} | {footprint:,.0f} | {area:,.0f} | {source} |")
    print(f"| total | | | {sum(row[3] for row in rows):,.0f} | |")


if __name__ == "__main__":
    main()
