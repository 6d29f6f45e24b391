"""VREF's output noise by device group, from ngspice's integrated noise of each device."""

import math
import re
import sys
from pathlib import Path

# groups in the order of the table, with the names the bench prints them under
GROUPS = {
    "q1": "Q1",
    "q2": "Q2 units",
    "core_r": "core R units",
    "rb": "Rb, the cascode bias resistor",
    "pair": "NMOS pair",
    "mirror": "PMOS mirror",
    "cascodes": "cascodes, NMOS and PMOS",
    "cascode_bias": "cascode bias (Qb and its devices)",
    "string": "string",
    "q3": "Q3",
    "branch_copy": "branch copy of I0",
    "trim_tree": "trim tree",
    "curvature": "curvature mode (hinges, sink, Q5, VGS diode, CURV input)",
    "buffer": "buffer",
    "startup": "start-up",
    "bias_out": "bias outputs",
    "control": "test port and control lines",
    "bench": "bench loads and sources",
    "other": "other core devices",
}

LINE = re.compile(r"^onoise_total(?:[._](?P<name>\S+))?\s*=\s*(?P<value>\S+)\s*$", re.I)

# element names below onoise_total, each with its device and an optional part (.id, _ic, _thermal, ...)
ELEMENTS = [
    re.compile(r"^m\.(?P<device>\S+)\.msky130\w+(?P<part>\.\w+)?$", re.I),
    re.compile(r"^q\.(?P<device>\S+)\.qsky130\w+?(?P<part>_1overf|_ib|_ic|_rb|_rc|_re)?$", re.I),
    # the kit's resistor is a body and two heads inside one instance
    re.compile(r"^r\.(?P<device>\S+)\.r(?:body|head)(?P<part>_1overf|_thermal)?$", re.I),
    re.compile(r"^(?P<device>r\w+?)(?P<part>_1overf|_thermal)?$", re.I),
]

CORE = "xdut.xcore."
CORE_CELL = "ptat_core"

# blocks other than the core, by the path of the device below xdut
BLOCK_RULES = [
    (r"xbranch\.xr\d+$", "string"),
    (r"xbranch\.xq3$", "q3"),
    (r"xbranch\.xmoc?$", "branch_copy"),
    (r"xbranch\.x[np]t\w+$", "trim_tree"),
    (r"xbranch\.", "curvature"),
    (r"xcurv\.", "curvature"),
    (r"xbuffer\.", "buffer"),
    (r"xstartup\.", "startup"),
    (r"xbias\.", "bias_out"),
    (r"(xmux|xtrim|xdetect|xls_\w+)\.", "control"),
]


# points of the density figures, Hz, and the peak to peak of 0.1 to 10 Hz as 6.6 sigma of Gaussian noise
DENSITY_POINTS = {"10hz": 10.0, "1khz": 1e3, "100khz": 1e5}
PEAK_TO_PEAK = 6.6


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text} is not finite; run the noise analysis with set sqrnoise")
    return value


def read_devices(text):
    """Total noise power and each device's power, V^2.

    The text is what `print all` writes from the integrated plot of `noise ... 1` run with
    `set sqrnoise`, which makes every entry a power.
    """
    total, devices = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.lower().startswith("onoise_total"):
            continue
        where = f"line {number}"
        match = LINE.match(line)
        if match is None:
            raise ValueError(f"{where}: cannot read {line.strip()!r}")
        value = _number(match["value"], where)
        if match["name"] is None:
            total = value
            continue
        element = next((found for found in (pattern.match(match["name"]) for pattern in ELEMENTS) if found), None)
        if element is None:
            raise ValueError(f"{where}: no device in {match['name']!r}")
        if not element["part"]:
            device = element["device"].lower()
            devices[device] = devices.get(device, 0.0) + value
    if total is None:
        raise ValueError("no onoise_total in the device list")
    if not devices:
        raise ValueError("no device in the device list")
    return total, devices


def subcircuit_devices(netlist, cell):
    """Kit devices of one subcircuit of a netlist: name -> (model, nodes)."""
    lines = re.sub(r"\n\+", " ", netlist).splitlines()
    inside, devices = False, {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            models = [index for index, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")]
            if not models:
                continue
            model = models[0]
            devices[words[0].lower()] = (words[model].lower(), [node.lower() for node in words[1:model]])
    if not devices:
        raise ValueError(f"the netlist holds no kit device in {cell}")
    return devices


def core_group(model, nodes):
    """Group of a ptat_core device from its labelled nets, so that extracted devices (X0, X1, ...) sort too."""
    if len(set(nodes)) == 1:
        return "other"
    if "pnp" in model:
        emitter = nodes[2]
        return {"e1": "q1", "e2": "q2"}.get(emitter, "cascode_bias")
    if "res_" in model:
        ends = set(nodes[:2])
        if ends & {"vdd", "dnw"} or ends == {"vss"}:
            return "other"
        if ends == {"ng", "ncas"}:
            return "rb"
        return "core_r"
    drain, gate = nodes[0], nodes[1]
    if "nfet" in model:
        if gate == "ncas":
            return "cascodes"
        if gate == "ng":
            return "cascode_bias" if drain == "pcas" else "pair"
    if "pfet" in model:
        if gate == "pg":
            return "mirror"
        if gate == "pcas":
            return "cascode_bias" if drain == "pcas" else "cascodes"
    return "other"


def group_of(device, core_devices):
    """Group of one device, by its path in the bench."""
    if device.startswith(CORE):
        name = device[len(CORE):]
        if name not in core_devices:
            raise ValueError(f"{device} is not a device of {CORE_CELL} in the netlist")
        return core_group(*core_devices[name])
    if not device.startswith("xdut."):
        return "bench"
    path = device[len("xdut."):]
    for pattern, group in BLOCK_RULES:
        if re.match(pattern, path):
            return group
    raise ValueError(f"no group for {device}")


def grouped(devices_text, netlist_text):
    """Noise power by group, the total, and the devices with negative power (the kit's fully-on switches)."""
    total, devices = read_devices(devices_text)
    core_devices = subcircuit_devices(netlist_text, CORE_CELL)
    powers = {group: 0.0 for group in GROUPS}
    for device, power in devices.items():
        powers[group_of(device, core_devices)] += power
    if abs(sum(powers.values()) - total) > 1e-3 * total:
        raise ValueError(f"the devices add up to {sum(powers.values()):.4g} V^2 against a total of {total:.4g} V^2")
    negative = {device: power for device, power in devices.items() if power < 0}
    return powers, total, negative


def vref_figures(printed, suffix=""):
    """VREF's noise figures from the powers one mode's runs printed, named with the mode's suffix.

    printed holds frequency_NAME (Hz) and density_NAME (V^2/Hz) for each density point,
    band_power (V^2, 10 Hz to 100 kHz) and flicker_power (V^2, 0.1 to 10 Hz).
    """
    def power(name):
        if name not in printed:
            raise ValueError(f"no {name} was printed")
        value = float(printed[name])
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} is {value}, not a noise power")
        return value

    figures = {}
    for name, frequency in DENSITY_POINTS.items():
        if abs(power(f"frequency_{name}") / frequency - 1) > 1e-6:
            raise ValueError(f"the density point for {frequency:g} Hz fell at {power(f'frequency_{name}'):g} Hz")
        figures[f"vref_noise_{name}_nv"] = 1e9 * math.sqrt(power(f"density_{name}"))
    figures["vref_noise_rms_uv"] = 1e6 * math.sqrt(power("band_power"))
    figures["vref_noise_pp_uv"] = 1e6 * PEAK_TO_PEAK * math.sqrt(power("flicker_power"))
    return {f"{name}{suffix}": value for name, value in figures.items()}


def mode_ratios(figures, suffix, names=("vref_noise_rms_uv", "vref_noise_1khz_nv")):
    """Each named figure of the mode with suffix over mode 0's, as NAME_ratio{suffix}."""
    ratios = {}
    for name in names:
        base, other = figures.get(name), figures.get(f"{name}{suffix}")
        if base is None or other is None:
            raise ValueError(f"{name} is missing in {'mode 0' if base is None else 'mode ' + suffix}")
        if not base > 0:
            raise ValueError(f"{name} of mode 0 is {base}, so no ratio can be taken")
        ratios[f"{name.rsplit('_', 1)[0]}_ratio{suffix}"] = other / base
    return ratios


def table(powers, total):
    """Markdown rows of the groups, largest share first."""
    rows = ["| Group | Share of the power | Noise alone (uV rms) |", "|---|---|---|"]
    for group, power in sorted(powers.items(), key=lambda item: -item[1]):
        if power > 0:
            rows.append(f"| {GROUPS[group]} | {100 * power / total:.1f} % | {1e6 * math.sqrt(power):.1f} |")
    rows.append(f"| total | 100 % | {1e6 * math.sqrt(total):.1f} |")
    return "\n".join(rows)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m scabgr.noise RUN_FOLDER")
    folder = Path(argv[1])
    powers, total, negative = grouped((folder / "devices.txt").read_text(), (folder / "cells.spice").read_text())
    print(table(powers, total))
    if negative:
        share = sum(negative.values()) / total
        print(f"\n{len(negative)} devices give negative power, {share:.2g} of the total: {', '.join(sorted(negative))}")


if __name__ == "__main__":
    main(sys.argv)
