"""The datasheet's plots, drawn into doc/ from signoff sim runs: python3 -m scabgr.plots."""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from scabgr.measure import box_tc_ppm, phase_margin, settle_time
from scabgr.post import release_window
from scabgr.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BUILD = "build/plots"
DOC = ROOT / "doc"
CONFIG = "signoff/scabgr.toml"
PLOT_CONFIG = f"{BUILD}/plots.toml"
LIMITS = ROOT / "signoff/scabgr.limits.toml"
STIMULUS = ROOT / "benches/testmode_stim.inc"
CORNERS = ("tt", "ss_cold", "ff_hot")
DRAWN_CELLS = ("ptat_core", "startup", "vref_buffer", "bias_out")
WORKERS = 2
SOURCE = "schematic, extracted core, buffer and bias outputs"
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# benches of our own, known to signoff only through build/plots/plots.toml
PLOT_BENCHES = {
    "plot_line": "benches/plots/plot_line.sp",
    "plot_supply": "benches/plots/plot_supply.sp",
    "plot_startup": "benches/plots/plot_startup.sp",
    "plot_release": "benches/plots/plot_release.sp",
    "plot_curv": "benches/plots/plot_curv.sp",
}

# CURV edges of benches/plots/plot_curv.sp, high then low
CURV_EDGES = (20e-6, 80e-6)

PLOT_CONFIG_TEXT = "\n".join(
    ["# Written by scabgr/plots.py: the sign-off configuration with the plot decks added",
     f'include = "{CONFIG}"', ""]
    + [f'[[bench]]\nname = "{name}"\ndeck = "{deck}"\n' for name, deck in PLOT_BENCHES.items()])


# Runs

@dataclass(frozen=True)
class Run:
    name: str
    config: str
    bench: str
    corners: tuple = CORNERS
    at: str = ""

    def command(self):
        at = ["--at", self.at] if self.at else []
        return ["signoff", "sim", self.config, self.bench, "--corner", ",".join(self.corners), *at,
                "-j", str(WORKERS), "--out", f"{BUILD}/{self.name}"]

    def text(self):
        return " ".join(self.command())

    def out(self):
        return ROOT / BUILD / self.name

    def bench_folder(self):
        return self.out() / "spec" / self.bench

    def folder(self, corner, suffix=""):
        return self.bench_folder() / f"{corner}{suffix}"


RUNS = {
    "tc": Run("tc", CONFIG, "tc"),
    "line": Run("line", PLOT_CONFIG, "plot_line"),
    "supply": Run("supply", PLOT_CONFIG, "plot_supply"),
    "startup": Run("startup", PLOT_CONFIG, "plot_startup", at="ramp=10u,1m"),
    "release": Run("release", PLOT_CONFIG, "plot_release"),
    "curv": Run("curv", PLOT_CONFIG, "plot_curv"),
    "loop": Run("loop", CONFIG, "loop"),
    "untrimmed": Run("untrimmed", CONFIG, "untrimmed", ("tt",)),
    "trim": Run("trim", CONFIG, "trim", ("tt",)),
}


def simulate(run):
    """One signoff sim run; raises on a non-zero exit, since a missed row or a voided run has no plot."""
    started = time.monotonic()
    done = subprocess.run(run.command(), cwd=ROOT, capture_output=True, text=True)
    run.out().mkdir(parents=True, exist_ok=True)
    (run.out() / "sim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = " ".join((done.stdout + done.stderr).split()[-40:])
        raise RuntimeError(f"{run.text()} exited {done.returncode}: {tail}")
    print(f"{run.name}: {time.monotonic() - started:.0f} s", flush=True)


# Readers

def printed_figure(path, name):
    """The one value that a run printed as 'name = number'."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"{path}: {name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{path}: {name} is not finite")
    return value


def _spans(where, name, values, low, high, slack=1e-6):
    if values.min() > low + slack or values.max() < high - slack:
        raise ValueError(f"{where}: {name} runs from {values.min():g} to {values.max():g}, not {low:g} to {high:g}")


def extracted_core(out):
    """Checks that a run simulated the drawn cells as extracted from their layouts."""
    for cell in DRAWN_CELLS:
        netlist = Path(out) / "netlists" / f"{cell}.spice"
        try:
            first = netlist.read_text(errors="replace").split("\n", 1)[0]
        except OSError as error:
            raise ValueError(f"{netlist}: cannot read ({error.strerror})") from None
        if not re.match(rf"\*\s*{cell}, extracted\b", first):
            raise ValueError(f"{netlist}: not an extracted netlist of {cell} ({first!r})")


def tc_curve(folder, mode=0):
    """Trim code found at 27 C, and VREF at that code from -40 to 125 C, of one mode from a run of the tc bench."""
    folder = Path(folder)
    name = ("trim_code", "curv_trim_code")[mode]
    code = printed_figure(folder / "command.log", name)
    if code != int(code) or not -8 <= code <= 7:
        raise ValueError(f"{folder}: {name} {code:g} is not a code from -8 to 7")
    code = int(code)
    table = folder / f"tc_{mode}_{code + 8:02d}.txt"
    temperature, vref = read_wrdata(table, ["v(vref)"])
    _spans(table, "temperature", temperature, -40, 125)
    return code, temperature, vref


def line_curve(folder):
    """VREF over the DC sweep of the supply from 2.7 to 3.6 V."""
    table = Path(folder) / "line.txt"
    vdd, vref = read_wrdata(table, ["v(vref)"])
    _spans(table, "VDD", vdd, 2.7, 3.6)
    return vdd, vref


def supply_curve(folder):
    """Source voltage and VREF on the slow ramp from 0 to 3.6 V."""
    table = Path(folder) / "supply.txt"
    _, source, vref, _ = read_wrdata(table, ["v(src)", "v(vref)", "i(vib0)"])
    _spans(table, "the source", source, 0, 3.6)
    return source, vref


def ramp_waveform(folder):
    """Time, source, VREF and IBIAS0 of a supply ramp."""
    return read_wrdata(Path(folder) / "ramp.txt", ["v(src)", "v(vref)", "i(vib0)"])


def release_waveform(folder, stimulus=STIMULUS, before=10e-6):
    """Time from the su_off release, VREF and IBIAS0, from shortly before the release to the end of its window."""
    table = Path(folder) / "release_plot.txt"
    start, end = release_window(stimulus)
    time_s, vref, ibias = read_wrdata(table, ["v(vref)", "i(vib0)"])
    _spans(table, "time", time_s, start - before, end)
    inside = (time_s >= start - before) & (time_s <= end)
    return time_s[inside] - start, vref[inside], ibias[inside]


def curv_waveform(folder):
    """Time, VREF and the CURV pin while the pin is switched, over the whole run."""
    table = Path(folder) / "curv_plot.txt"
    time_s, vref, pin = read_wrdata(table, ["v(vref)", "v(curv)"])
    _spans(table, "time", time_s, 0, CURV_EDGES[-1] + 40e-6)
    return time_s, vref, pin


def curv_settling(time_s, vref, edges=CURV_EDGES, tol=1e-3):
    """Time after each CURV edge until VREF stays within tol of the level it reaches before the next edge."""
    ends = (*edges[1:], time_s[-1])
    settled = []
    for edge, end in zip(edges, ends):
        inside = (time_s >= edge) & (time_s <= end)
        settled.append(settle_time(time_s[inside], vref[inside], time_s[inside][0], tol))
    return settled


def loop_response(folder):
    """Frequency, loop gain in dB and its phase in degrees, unwrapped from the lowest frequency."""
    frequency, gain = read_wrdata(Path(folder) / "loop_gain.txt", ["loop_gain"], complex_values=True)
    if np.any(gain == 0):
        raise ValueError(f"{folder}: the loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return frequency, 20 * np.log10(np.abs(gain)), phase, gain


def sample_figures(bench_folder, corner, name, count, log="run.log"):
    """One figure of each mismatch sample, in sample order; the run folders must be samples 1 to count."""
    bench_folder = Path(bench_folder)
    pattern = re.compile(rf"{re.escape(corner)}(_\w+?)?_sample_(\d+)")
    samples = {}
    for folder in bench_folder.glob(f"{corner}*_sample_*"):
        match = pattern.fullmatch(folder.name)
        if match:
            samples[int(match[2])] = folder
    if sorted(samples) != list(range(1, count + 1)):
        raise ValueError(f"{bench_folder}: samples {sorted(samples)} at {corner}, expected 1 to {count}")
    return np.array([printed_figure(samples[index] / log, name) for index in range(1, count + 1)])


# Configuration

def load_limits(path=LIMITS):
    data = tomllib.loads(Path(path).read_text())
    corners = {corner["name"]: corner for corner in data["corner"]}
    rows = {row["name"]: row for row in data["spec"]}
    return corners, rows


def corner_label(corner, corners, swept=None):
    """A corner's name with its supply and temperature, less the one that the plot sweeps."""
    settings = corners[corner]
    parts = [corner]
    if swept != "vdd":
        parts.append(f"{settings['vdd']:g} V")
    if swept != "temp":
        parts.append(f"{settings['temp']:g} C")
    return " ".join(parts)


# Drawing

# matplotlib is loaded only to draw, so the readers and their tests do without it
def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _figure(rows=1, columns=1, sharex=True):
    plt = _pyplot()
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    figure, axes = plt.subplots(rows, columns, figsize=(6, 4), dpi=100, sharex=sharex, squeeze=False)
    return figure, axes


def _save(figure, name, caption):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(DOC / name, dpi=100, metadata={"Description": "Generated by scabgr/plots.py (make plots)"})
    _pyplot().close(figure)


def draw_tc(corners):
    figure, axes = _figure(1, 2, sharex=False)
    for mode, axis in enumerate(axes[0]):
        for corner in CORNERS:
            code, temperature, vref = tc_curve(RUNS["tc"].folder(corner), mode)
            label = f"{corner_label(corner, corners, 'temp')}, code {code}, {box_tc_ppm(temperature, vref):.1f} ppm/C"
            axis.plot(temperature, vref, color=COLOURS[corner], label=label)
        title = ("CURV low", "CURV high")[mode]
        axis.set(title=f"VREF, trimmed at 27 C, {title}", xlabel="Temperature (C)", ylabel="VREF (V)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize="small")
    _save(figure, "plot_vref_temperature.png", f"{SOURCE}, tc bench, box TC in the legend")


def draw_supply(corners):
    figure, axes = _figure(1, 2, sharex=False)
    ramp, line = axes[0]
    for corner in CORNERS:
        source, vref = supply_curve(RUNS["supply"].folder(corner))
        ramp.plot(source, vref, color=COLOURS[corner], label=corner_label(corner, corners, "vdd"))
        vdd, vref = line_curve(RUNS["line"].folder(corner))
        line.plot(vdd, 1000 * (vref - vref[0]), color=COLOURS[corner], label=corner_label(corner, corners, "vdd"))
    ramp.set(title="Through start-up, 3.6 V in 2 ms", xlabel="Supply source (V)", ylabel="VREF (V)")
    line.set(title="Supply range, DC", xlabel="VDD (V)", ylabel="VREF change from 2.7 V (mV)")
    for axis in (ramp, line):
        axis.grid(alpha=0.3)
    ramp.legend(loc="lower right")
    line.legend(loc="upper left")
    _save(figure, "plot_vref_supply.png", f"{SOURCE}, TRIM pins at 0000, VDDL at 0")


def _waveforms(axes, time_us, vref, ibias, corner, corners, source=None):
    top, bottom = axes[0][0], axes[1][0]
    if source is not None:
        top.plot(time_us, source, color=COLOURS[corner], linestyle=":", linewidth=0.8)
    top.plot(time_us, vref, color=COLOURS[corner], label=corner_label(corner, corners))
    bottom.plot(time_us, 1e6 * ibias, color=COLOURS[corner])


def _finish_waveforms(figure, axes, title, xlabel, name, caption, ylabel="VREF (V)"):
    top, bottom = axes[0][0], axes[1][0]
    top.set(title=title, ylabel=ylabel)
    bottom.set(xlabel=xlabel, ylabel="IBIAS0 (uA)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    bottom.legend(*top.get_legend_handles_labels(), loc="lower right")
    _save(figure, name, caption)


def draw_startup(corners):
    cases = (("10u", "10 us", 100, "plot_startup_10us.png"), ("1m", "1 ms", 1400, "plot_startup_1ms.png"))
    for ramp, length, shown_us, name in cases:
        figure, axes = _figure(2, 1)
        for corner in CORNERS:
            time_s, source, vref, ibias = ramp_waveform(RUNS["startup"].folder(corner, f"_ramp_{ramp}"))
            _waveforms(axes, 1e6 * time_s, vref, ibias, corner, corners, source)
        axes[1][0].set_xlim(0, shown_us)
        title = f"Start-up on a {length} supply ramp (source dotted)"
        _finish_waveforms(figure, axes, title, "Time (us)", name, f"{SOURCE}, VDDL at 0, TRIM pins at -5",
                          "VREF, source (V)")


def draw_release(corners):
    figure, axes = _figure(2, 1)
    for corner in CORNERS:
        time_s, vref, ibias = release_waveform(RUNS["release"].folder(corner))
        _waveforms(axes, 1e6 * time_s, vref, ibias, corner, corners)
    _finish_waveforms(figure, axes, "Release of su_off through the serial port", "Time from the latching edge (us)",
                      "plot_release.png", f"{SOURCE}, testmode sequence, TRIM pins at -5")


def draw_curv(corners):
    figure, axes = _figure(2, 1)
    top, bottom = axes[0][0], axes[1][0]
    for corner in CORNERS:
        time_s, vref, pin = curv_waveform(RUNS["curv"].folder(corner))
        rise, fall = curv_settling(time_s, vref)
        label = f"{corner_label(corner, corners)}, within 0.1 % {1e6 * rise:.1f} us and {1e6 * fall:.1f} us after the edges"
        top.plot(1e6 * time_s, vref, color=COLOURS[corner], label=label)
        bottom.plot(1e6 * time_s, pin, color=COLOURS[corner])
    top.set(title="CURV switched with the macro running", ylabel="VREF (V)")
    bottom.set(xlabel="Time (us)", ylabel="CURV pin (V)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.legend(loc="upper right")
    _save(figure, "plot_curv_switch.png", f"{SOURCE}, TRIM pins at 0000, pin driven through 10 kohm")


def draw_loop(corners):
    figure, axes = _figure(2, 1)
    gain_axis, phase_axis = axes[0][0], axes[1][0]
    for corner in CORNERS:
        frequency, gain_db, phase, gain = loop_response(RUNS["loop"].folder(corner))
        margin, unity = phase_margin(frequency, gain)
        label = f"{corner_label(corner, corners)}, {margin:.0f} deg at {unity / 1e6:.2f} MHz"
        gain_axis.semilogx(frequency, gain_db, color=COLOURS[corner], label=label)
        phase_axis.semilogx(frequency, phase, color=COLOURS[corner])
    gain_axis.set(title="Buffer loop gain into 10 pF", ylabel="Gain (dB)")
    phase_axis.set(xlabel="Frequency (Hz)", ylabel="Phase (deg)")
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    gain_axis.legend()
    _save(figure, "plot_loop.png", f"{SOURCE}, loop broken at the feedback input, phase margin in the legend")


def draw_mismatch(corners, rows):
    figure, axes = _figure(1, 2, sharex=False)
    cases = (("untrimmed", "vref_untrimmed", "run.log", "Before trim, code 0"),
             ("trim", "vref_trimmed", "command.log", "After the best code at 27 C"))
    for axis, (run, row, log, title) in zip(axes[0], cases):
        count = rows[row]["samples"]
        errors = sample_figures(RUNS[run].bench_folder(), "tt", "vref_err_pct", count, log)
        axis.hist(errors, bins=12, color="tab:blue", alpha=0.8,
                  label=f"{count} samples, mean {errors.mean():.2f} %, sigma {errors.std(ddof=1):.2f} %")
        for limit in (rows[row]["min"], rows[row]["max"]):
            axis.axvline(limit, color="tab:red", linestyle="--", linewidth=0.8)
        axis.set(title=title, xlabel="VREF error against the nominal (%)", ylabel="Samples")
        axis.grid(alpha=0.3)
        axis.legend(loc="upper left")
    _save(figure, "plot_vref_mismatch.png",
          f"{SOURCE}, {corner_label('tt', corners)}, mismatch samples, limits of the 3 sigma rows dashed")


# Document

@dataclass
class Plot:
    png: str
    runs: tuple
    about: str


PLOTS = [
    Plot("plot_vref_temperature.png", ("tc",),
         "VREF from -40 to 125 C at the code that the trim search finds at 27 C, at each corner's process and supply, with CURV low and high."),
    Plot("plot_vref_supply.png", ("supply", "line"),
         "VREF on a 2 ms supply ramp from 0 to 3.6 V, which shows where the macro starts, and its change over "
         "2.7 to 3.6 V from a DC sweep, at each corner's process and temperature."),
    Plot("plot_startup_10us.png", ("startup",), "VREF and IBIAS0 through a 10 us supply ramp."),
    Plot("plot_startup_1ms.png", ("startup",), "VREF and IBIAS0 through a 1 ms supply ramp."),
    Plot("plot_release.png", ("release",),
         "VREF and IBIAS0 after su_off is cleared through the serial port, in the testmode sequence."),
    Plot("plot_curv_switch.png", ("curv",),
         "VREF at code 0 while the CURV pin is switched high and back low with the macro running, and the time "
         "after each edge until VREF stays within 0.1 % of its new level."),
    Plot("plot_loop.png", ("loop",), "Gain and phase of the buffer's loop, broken at its feedback input."),
    Plot("plot_vref_mismatch.png", ("untrimmed", "trim"),
         "VREF error at tt over the configuration's mismatch samples, before trim and after the best code at 27 C."),
]

DOCUMENT = """\
<!-- Generated by scabgr/plots.py (make plots); edit the script, not this file. -->
# Datasheet plots

`make plots` draws these plots from `signoff sim` runs, outside CI. Every run simulates the macro's schematic
with the drawn cells ({drawn}) extracted from their layouts, which is what the caption "{source}"
means, at the corners of the sign-off configuration ({corners}). The plot decks in benches/plots are added
to that configuration by {plot_config}, which the script writes. Each run is one folder under {build}.

The supply plot takes the range below 2.7 V from a slow ramp, not from a DC sweep. Below about 2.2 V a DC sweep of
the macro needs gmin and source stepping at every point and lands on the on or the off state from one point to the
next, so its curve says nothing about start-up. On the 2 ms ramp VREF lags the source by its settling time, a few
tens of millivolts of supply.

| Plot | Run | What it shows |
|---|---|---|
{rows}
"""


def write_document(corners, path=DOC / "plots.md"):
    rows = []
    for plot in PLOTS:
        runs = "<br>".join(f"`{RUNS[name].text()}`" for name in plot.runs)
        rows.append(f"| [{plot.png}]({plot.png}) | {runs} | {plot.about} |")
    listed = ", ".join(corner_label(name, corners) for name in CORNERS)
    Path(path).write_text(DOCUMENT.format(source=SOURCE, drawn=", ".join(DRAWN_CELLS), corners=listed,
                                          plot_config=PLOT_CONFIG, build=BUILD,
                                          rows="\n".join(rows)))


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m scabgr.plots", description=__doc__)
    parser.add_argument("--draw-only", action="store_true", help="draw from the runs already in build/plots")
    options = parser.parse_args(arguments)

    corners, rows = load_limits()
    if not options.draw_only:
        (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
        (ROOT / PLOT_CONFIG).write_text(PLOT_CONFIG_TEXT)
        for run in RUNS.values():
            simulate(run)
    for run in RUNS.values():
        extracted_core(run.out())

    draw_tc(corners)
    draw_supply(corners)
    draw_startup(corners)
    draw_release(corners)
    draw_curv(corners)
    draw_loop(corners)
    draw_mismatch(corners, rows)
    write_document(corners)
    for plot in PLOTS:
        print(f"{plot.png}: {(DOC / plot.png).stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    main(sys.argv[1:])
