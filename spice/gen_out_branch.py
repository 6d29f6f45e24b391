#!/usr/bin/env python3
"""Types out spice/out_branch.spice: the Rcor string over Q3, the 16:1 trim tree and the curvature mode."""

from pathlib import Path

UNIT = "sky130_fd_pr__res_high_po w=3 l=7.76"
BELOW_TAPS = 94  # code 0 sits on unit 102, the tt zero-TC point
TAPS = 16
NMOS = "sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6"

# curvature mode: each hinge is (string node it feeds, um of its I0 copy, um of its CTAT sink)
HINGES = [(9, 10, 6.6), (31, 10, 13.4)]
PARALLEL_UNITS = 2  # pnp units beside Q3 in mode 1
BIAS_COPY = 27  # um of an I0 copy at L = 16 (100 um), drawn at L = 8 with half the width
SHIFT_W = 28.8  # um of the VGS diode, at the sinks' current density near the first knee
SINK_BODIES = 10
SINK_BODY = "sky130_fd_pr__res_high_po w=0.69 l=163.5"
RECTIFIER_W = 10

BUDGET = """* Mode 1 (CURV high), worked before simulation
* VBE of Q3 at a PTAT current bows by -(eta - 1) VT ln(T/T0), with eta - 1 near 4 for
* the kit's pnp (XTI = 5), which leaves 3.8 mV from -40 to 125 C (18.7 ppm/C at tt). Two
* hinge currents, each a PTAT copy less a CTAT sink VBE/rv and zero below its knee, feed
* the bottom of the string, and Q5 beside Q3 takes PTAT off the tap:
*   removal     VT ln(3 / (1 + Id/I0)) = 22 mV at 27 C, 0.074 mV/K
*   hinge 0     knee near 0 C, about 0.07 mV/K above it through 9 units and Q3's 5 kohm
*   hinge 1     knee near 60 C, about 0.06 mV/K more through 22 more units
* An ideal pair of hinges leaves 1.95 ppm/C of the tt curve. The taps sit above every
* node the mode feeds, so a code is still one unit of I0 (0.40 to 0.43 % of VREF).
* Costs: 2.35 uA of supply at tt (Id 1.35 uA, 0.5 uA a hinge); VREF at code 0 is 20.7 mV
* lower, so the mode has its own nominal; a 1 % error between a copy and its sink moves a
* knee by 1.75 K; rv is narrower than R, and the poly width at ss and ff moves its ratio
* to R by 1.3 %, so the knees move by about 2 K at those corners."""


def mos(kind, width, length):
    """A 5 V device line with its junctions: 0.29 um of diffusion beside the finger."""
    model = "sky130_fd_pr__nfet_g5v0d10v5" if kind == "n" else "sky130_fd_pr__pfet_g5v0d10v5"
    area, perimeter = 0.29 * width, 2 * width + 0.58
    return f"{model} w={width:g} l={length:g} ad={area:.3g} as={area:.3g} pd={perimeter:.3g} ps={perimeter:.3g}"


def gate(name, node, out, select, chosen_high):
    """A transmission gate from node to out, on when select is high (or low)."""
    on, off = (select, select + "b") if chosen_high else (select + "b", select)
    return [f"xn{name} {node} {on} {out} vss {NMOS}", f"xp{name} {node} {off} {out} vdd {PMOS}"]


def curvature(node):
    """Devices of mode 1, all off or out of the string's path while CURV is low."""
    resistor = [f"xrv{k + 1} {'s' if k == 0 else f'v{k}'} {'vss' if k == SINK_BODIES - 1 else f'v{k + 1}'} vss {SINK_BODY}"
                for k in range(SINK_BODIES)]
    hinges = [
        "",
        "* Each hinge: xmh and xmhc copy I0 as the string's copy does, the transmission gate cuts",
        "* that copy off the hinge node in mode 0, xmf sinks the hinge's share of VBE/rv, xmr",
        "* passes only the copy's excess over it, xmsr joins xmr to the string in mode 1, and in",
        "* mode 0 xmpr holds the switch's middle at vdd and xmho holds the hinge node low.",
    ]
    for k, (at, copy, sink) in enumerate(HINGES):
        hinges += [
            "",
            f"* hinge {k}: {copy / 100:g} I0 against {sink / sum(h[2] for h in HINGES):.0%} of the sink, into {node(at)}",
            f"xmh{k} yh{k} pg vdd vdd {mos('p', copy, 16)}",
            f"xmhc{k} hd{k} pcas yh{k} vdd {mos('p', copy * 0.8, 4)}",
            *gate(f"sh{k}", f"hd{k}", f"h{k}", "cm", True),
            f"xmf{k} h{k} g s vss {mos('n', sink, 4)}",
            f"xmr{k} h{k} h{k} r{k} vss {mos('n', RECTIFIER_W, 1)}",
            f"xmsr{k} r{k} cm {node(at)} vss {NMOS}",
            f"xmpr{k} r{k} cm vdd vdd {PMOS}",
            f"xmho{k} h{k} cmb vss vss {NMOS}",
        ]
    return [
        "",
        BUDGET,
        "",
        "* mode lines, cm high and cmb low in mode 1, from curv_input's Schmitt trigger",
        f"xmcb1 cm cb vss vss {NMOS}",
        f"xmcb2 cm cb vdd vdd {PMOS}",
        f"xmc1 cmb cm vss vss {NMOS}",
        f"xmc2 cmb cm vdd vdd {PMOS}",
        "",
        "* Q5 beside Q3 cuts the pnp's current density by 3, which takes VT ln 3 of PTAT off the",
        "* tap. In mode 0 their bases sit at VDD, so they carry nothing and need no DC switch.",
        "* curv_input drives the bases from an inverter of their own, since their base current",
        "* through a shared line would lift Q5 against Q3.",
        *[f"xq5{'abcdefgh'[k]} vss qb vbe sky130_fd_pr__pnp_05v5_W3p40L3p40" for k in range(PARALLEL_UNITS)],
        "",
        "* VGS diode on Q3's emitter, fed by a copy of I0 that also raises Q3's current",
        "* Neither role needs a close match, so the copy is L = 8 to keep its gate area off pg.",
        "* The hinge copies below stay at the mirror's L = 16, since their ratio sets the knees.",
        "* The copies stay biased in mode 0 and are cut at their cascode outputs. Switching the",
        "* cascode gate between pcas and vdd instead let a fresh operating point start with pcas",
        "* at vdd, and DC sweeps fell onto the core's zero-current state.",
        f"xmd yd pg vdd vdd {mos('p', BIAS_COPY / 2, 8)}",
        f"xmdc gd pcas yd vdd {mos('p', BIAS_COPY * 0.8 / 2, 4)}",
        f"xmsd gd cmb g vdd {PMOS}",
        f"xmgd g g gs vss {mos('n', SHIFT_W, 4)}",
        f"xmsv gs cm vbe vss {mos('n', 10, 0.5)}",
        "",
        "* CTAT sink: the hinges' xmf put VBE on rv, their VGS cancelled by xmgd's; 1 uA at the first knee",
        *resistor,
        *hinges,
        "",
        "* mode 0: the diode's gate held low, and the middle of each switch to a string node",
        "* held at vdd, so the off switch sees a negative VGS. With the diodes alone at VGS = 0",
        "* the string leaked about 2 nA into them at 125 C and VREF fell by 14 uV.",
        f"xmgo g cmb vss vss {NMOS}",
        f"xmpv gs cm vdd vdd {PMOS}",
    ]


def netlist():
    lines = [
        "* out_branch: VBE + I0*Rcor with a 16-tap trim (generated by spice/gen_out_branch.py, do not edit)",
        "",
        ".subckt out_branch vdd vss pg pcas t0 t1 t2 t3 t0b t1b t2b t3b stop tap vbe cb qb",
        "",
        "* cascoded copy of I0; W*L = 1600 um2 so its mismatch stays near 2.3 mV at VREF",
        "xmo y pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116",
        "xmoc stop pcas y vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=2 ad=23 as=23 pd=86 ps=86",
        "",
        "* Q3, one unit as Q1",
        "xq3 vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40",
        "",
        f"* Rcor: {BELOW_TAPS + TAPS - 1} units of R/11, one 0.4 % step a unit",
    ]
    node = lambda k: "vbe" if k == 0 else "stop" if k == BELOW_TAPS + TAPS - 1 else f"u{k}"
    for k in range(BELOW_TAPS + TAPS - 1):
        lines.append(f"xr{k + 1} {node(k + 1)} {node(k)} vss {UNIT}")

    # tap index k = code + 8, so its top bit is the inverse of t3
    lines += ["", "* trim tree, first level on t0"]
    level = [node(BELOW_TAPS + k) for k in range(TAPS)]
    for depth, select in enumerate(["t0", "t1", "t2", "t3"]):
        if depth:
            lines += ["", f"* level on {select}"]
        upper = [f"{'abc'[depth]}{j}" if depth < 3 else "tap" for j in range(len(level) // 2)]
        for j, out in enumerate(upper):
            high_chosen = select != "t3"
            lines += gate(f"{select}l{j}", level[2 * j], out, select, not high_chosen)
            lines += gate(f"{select}h{j}", level[2 * j + 1], out, select, high_chosen)
        level = upper

    lines += curvature(node)
    lines += [
        "",
        "* wire loads",
        "cw_stop stop vss 50f",
        "cw_tap tap vss 100f",
        "cw_vbe vbe vss 50f",
        "",
        ".ends out_branch",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("out_branch.spice").write_text(netlist())
