#!/usr/bin/env python3
"""Fits the Verilog-A model to block runs at the corner, then sweeps model and macro over temperature in both modes."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scabgr import deck, modelfit  # noqa: E402
from scabgr.measure import best_trim, box_tc_ppm  # noqa: E402
from scabgr.wrdata import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = list(range(-8, 8))
MODES = (0, 1)
PREFIX = {0: "", 1: "curv_"}
SWEEP = "dc temp -40 125 5"
LINE_STEP = 0.05

CORE_RUNNING = """op
let core_drop_mv = 1000 * (v(xcore.s2) - v(xcore.e2))
if core_drop_mv < 10
  echo "zero-current state: I0*R of the core is $&core_drop_mv mV at the operating point"
  quit 1
end"""


def supply_sweep(vdd):
    return f"dc vsrc {vdd - 2 * LINE_STEP:.3f} {vdd + 2 * LINE_STEP:.3f} {LINE_STEP}"


def branch_run(vdd, folder):
    """VBE, the code-0 tap and a mirror copy's current over temperature, the tap against the supply,
    and the code-0 tap of mode 1 over temperature."""
    control = [CORE_RUNNING, "set wr_singlescale", "set wr_vecnames",
               SWEEP, "wrdata branch_temp.txt v(vbe) v(tap) i(vcopy)",
               supply_sweep(vdd), "wrdata branch_line.txt v(tap)",
               deck.set_mode(1, vdd), SWEEP, "wrdata branch_curv.txt v(tap)"]
    deck.run(deck.build("benches/model/branch.spice", "\n".join(control), "model fit, output branch"), "branch")
    temps, vbe, tap, copy = read_wrdata(folder / "branch_temp.txt", ["v(vbe)", "v(tap)", "i(vcopy)"])
    if np.any(copy <= 0):
        raise SystemExit("the mirror copy carries no current into its 1 V source")
    supply, tap_line = read_wrdata(folder / "branch_line.txt", ["v(tap)"])
    curv_temps, tap_curv = read_wrdata(folder / "branch_curv.txt", ["v(tap)"])
    if not np.array_equal(curv_temps, temps):
        raise SystemExit("the two modes of the branch were swept over different temperatures")
    return temps, vbe, tap - vbe, copy, modelfit.line_slope(supply, tap_line, "tap"), tap_curv - tap


def buffer_run(vdd, vinp, folder):
    """Buffer output less its input over temperature and against the supply."""
    control = [f"alter vinp dc = {vinp:.6f}", CORE_RUNNING, "set wr_singlescale", "set wr_vecnames",
               SWEEP, "let offset = v(vref) - v(inp)", "wrdata buffer_temp.txt offset",
               supply_sweep(vdd), "let offset = v(vref) - v(inp)", "wrdata buffer_line.txt offset"]
    deck.run(deck.build("benches/model/buffer.spice", "\n".join(control), "model fit, buffer"), "buffer")
    temps, offset = read_wrdata(folder / "buffer_temp.txt", ["offset"])
    supply, offset_line = read_wrdata(folder / "buffer_line.txt", ["offset"])
    return temps, offset, modelfit.line_slope(supply, offset_line, "offset")


def compile_model(folder):
    """Compiles the model into the run folder; colour off, or OpenVAF's errors go unseen in the log."""
    target = folder / "scabgr_model.osdi"
    target.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(ROOT / "model/scabgr_model.va"), "-o", str(target)],
                          env={**os.environ, "NO_COLOR": "1"}, capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise SystemExit(f"openvaf failed (exit {done.returncode}): {done.stdout}{done.stderr}")
    return target


def model_run(parameters, vdd, folder, mode):
    """The model's own trim at 27 C in a mode, then its sweeps at code 0 and at that code."""
    card = modelfit.model_card("scabgr_fit", "scabgr_model", parameters)
    control = [deck.set_mode(mode, vdd)]
    for code in CODES:
        control += [deck.set_code(code, vdd), "op", "let trim_vref = v(vref0)", "print trim_vref"]
    log = deck.run(modelfit.model_deck(card, vdd, "\n".join(control)), f"model_trim_{mode}", folder)
    volts = deck.printed(log, "trim_vref")
    if len(volts) != len(CODES):
        raise SystemExit(f"expected {len(CODES)} model points at 27 C, got {len(volts)}")
    code, _ = best_trim(CODES, volts, deck.nominal(mode))

    control = ["set wr_singlescale", "set wr_vecnames", deck.set_mode(mode, vdd)]
    for each in sorted({0, code}):
        control += [deck.set_code(each, vdd), SWEEP, f"wrdata model_{mode}_{each + 8:02d}.txt v(vref0)"]
    deck.run(modelfit.model_deck(card, vdd, "\n".join(control)), f"model_sweep_{mode}", folder)
    curves = {each: read_wrdata(folder / f"model_{mode}_{each + 8:02d}.txt", ["v(vref0)"]) for each in sorted({0, code})}
    return volts[CODES.index(0)], code, curves


def macro_run(codes, vdd, folder):
    """The whole macro's sweeps at each mode's codes, as {(mode, code): (temps, volts)}, each point started
    from the macro's operating point at the corner (deck.nodesets)."""
    _, warm = deck.warm_start("benches/macro_static.spice", vdd, "macro_start")
    control = ["set wr_singlescale", "set wr_vecnames"]
    for mode in MODES:
        control.append(deck.set_mode(mode, vdd))
        for code in codes[mode]:
            control += [deck.set_code(code, vdd), SWEEP, f"wrdata macro_{mode}_{code + 8:02d}.txt v(vref)"]
    deck.run(deck.build("benches/macro_static.spice", "\n".join(control), "model check, whole macro", warm), "macro")
    return {(mode, code): read_wrdata(folder / f"macro_{mode}_{code + 8:02d}.txt", ["v(vref)"])
            for mode in MODES for code in codes[mode]}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # block runs and fits
    temps, vbe, drop, copy, tap_line, curv_delta = branch_run(vdd, folder)
    vinp = float(np.interp(27.0, temps, vbe + drop))
    buffer_temps, offset, offset_line = buffer_run(vdd, vinp, folder)
    parameters = {**modelfit.fit_vbe(temps, vbe),
                  **modelfit.fit_polynomial(temps, drop, 3, "drop"),
                  **modelfit.fit_polynomial(temps, copy, 3, "ibias"),
                  **modelfit.fit_polynomial(buffer_temps, offset, 2, "offset"),
                  **modelfit.fit_curvature(temps, curv_delta),
                  "line": tap_line + offset_line, "vdd_fit": vdd}
    fitted = (modelfit.vbe_curve(temps, parameters["vg0"], parameters["vbe0"], parameters["eta"])
              + modelfit.polynomial_curve(temps, parameters, "drop"))
    print(f"fit_residual_mv = {1000 * np.max(np.abs(fitted - vbe - drop)):.4f}")
    curv_fitted = modelfit.curvature_curve(temps, parameters, 2)
    print(f"curv_fit_residual_mv = {1000 * np.max(np.abs(curv_fitted - curv_delta)):.4f}")

    # model against the macro; the card stays in the run folder for records on the model
    (folder / "scabgr_fit.spice").write_text(modelfit.model_card("scabgr_fit", "scabgr_model", parameters) + "\n")
    compile_model(folder)
    runs = {mode: model_run(parameters, vdd, folder, mode) for mode in MODES}
    macro_curves = macro_run({mode: sorted(runs[mode][2]) for mode in MODES}, vdd, folder)

    # vref_error_mv once a mode, mode 0 first; each value is judged
    for mode in MODES:
        vref_code0, code, model_curves = runs[mode]
        error = max(modelfit.largest_difference(*model_curves[each], *macro_curves[mode, each]) for each in model_curves)
        print(f"vref_error_mv = {1000 * error:.4f}")
    for mode in MODES:
        vref_code0, code, model_curves = runs[mode]
        print(f"{PREFIX[mode]}model_code0_err_mv = {1000 * (vref_code0 - deck.nominal(mode)):.4f}")
        print(f"{PREFIX[mode]}model_tc_ppm = {box_tc_ppm(*model_curves[code]):.3f}")
        print(f"{PREFIX[mode]}model_trim_code = {code}")
    for key in ("vg0", "vbe0", "eta", "drop0", "ibias0", "curv_knee0", "curv_knee1"):
        print(f"fit_{key} = {parameters[key]:.6g}")


if __name__ == "__main__":
    main()
