#!/usr/bin/env python3
"""Types out benches/ctrl_path_stim.inc, the supply ramps, serial stimulus and
check points of benches/ctrl_path.sp, read on the macro's own nets."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from scabgr.stimulus import HIGH, Wave, shift_word, tester_sources  # noqa: E402

RAMP = 10e-6
SLOW_RAMP = 1e-3
TRIM_PINS = 0b1011  # -5, strapped in the deck

SHIFTED_LINES = ["sel0", "sel1", "ovr", "tv0", "tv1", "tv2", "tv3", "su_off"]
OUTPUT = pathlib.Path(__file__).with_name("ctrl_path_stim.inc")


class Sequence:
    """Tracks what the control lines should read while the stimulus is typed out."""

    def __init__(self):
        self.vdd = Wave(0)
        self.vddl = Wave(0)
        self.sck = Wave(0)
        self.sdi = Wave(0)
        self.slatch = Wave(0)
        self.rst_n = Wave(HIGH)
        self.vdd_up = False
        self.vddl_up = False
        self.rst_low = False
        self.hold = True
        self.word = 0
        self.shift_register = 0
        self.checks = []

    def ramp_vdd(self, time, up, ramp=RAMP):
        self.vdd.set(time, "{vdd}" if up else 0, ramp)
        self.vdd_up = up
        return time + ramp

    def ramp_vddl(self, time, up):
        self.vddl.set(time, "{vddl}" if up else 0, RAMP)
        self.vddl_up = up
        if not up:
            self.hold = True
        return time + RAMP

    def reset(self, time, width=2e-6, check=None):
        """A RST_N pulse, with a check point half way through it if named."""
        self.rst_n.set(time, 0)
        self.word = 0
        self.shift_register = 0
        if self.vdd_up and self.vddl_up:
            self.hold = False
        if check:
            self.rst_low = True
            self.check(time + width / 2, check)
            self.rst_low = False
        self.rst_n.set(time + width, HIGH)
        return time + width

    def shift(self, time, word):
        end = shift_word(self.sck, self.sdi, self.slatch, time, word)
        self.shift_register = word
        self.word = word
        return end

    def check(self, time, name):
        word = 0 if self.hold else self.word
        levels = {line: (word >> bit) & 1 for bit, line in enumerate(SHIFTED_LINES)}
        for k in range(4):
            levels[f"t{k}"] = levels[f"tv{k}"] if levels["ovr"] else (TRIM_PINS >> k) & 1
        levels["rstn_s"] = 0 if self.rst_low and self.vddl_up else 1
        levels["vddl_low"] = 0 if self.vddl_up else 1
        levels["hold"] = 1 if self.hold else 0
        expected = {}
        for line, level in levels.items():
            expected[line] = level
            expected[f"{line}b"] = 1 - level
        self.checks.append((name, time, expected))


def build():
    seq = Sequence()

    # first power-up, VDDL after VDD; RST_N starts high and falls, since
    # Icarus resets the registers only on a falling edge it sees
    seq.ramp_vdd(1e-6, True)
    seq.rst_n.set(15e-6, 0)
    seq.rst_low = True
    seq.check(20e-6, "vdd_only")
    seq.vddl_rise = 25e-6
    seq.ramp_vddl(seq.vddl_rise, True)
    seq.hold = False
    seq.check(36e-6, "first_reset")
    seq.rst_n.set(37e-6, HIGH)
    seq.rst_low = False
    seq.check(40e-6, "released")

    # words through the serial port
    seq.shift(42e-6, 0b00011101)
    seq.vbe_check = 47e-6
    seq.check(seq.vbe_check, "word_vbe_trim3")
    seq.shift(48e-6, 0b11100010)
    seq.check(53e-6, "word_ptat_su_off")
    seq.shift(54e-6, 0b01100111)
    seq.check(59e-6, "word_bias_trim_m4")

    # (b) VDDL cycled with RST_N held high
    seq.vddl_fall = 60e-6
    seq.ramp_vddl(seq.vddl_fall, False)
    seq.check(85e-6, "b_vddl_low")
    seq.ramp_vddl(90e-6, True)
    seq.check(105e-6, "b_vddl_back")
    seq.reset(107e-6, check="b_reset_low")
    seq.check(112e-6, "b_reset")
    seq.shift(113e-6, 0b01100111)
    seq.check(118e-6, "b_word")

    # (c) RST_N pulsed low while VDDL is down
    seq.ramp_vddl(120e-6, False)
    seq.rst_n.set(135e-6, 0)
    seq.word = 0
    seq.rst_low = True
    seq.check(138e-6, "c_rst_low")
    seq.rst_n.set(140e-6, HIGH)
    seq.rst_low = False
    seq.ramp_vddl(145e-6, True)
    seq.check(160e-6, "c_vddl_back")
    seq.reset(162e-6, check="c_reset_low")
    seq.check(167e-6, "c_reset")

    # (a) VDD cycled with VDDL up, reset given while VDD is down
    seq.ramp_vdd(170e-6, False)
    seq.reset(185e-6)
    seq.ramp_vdd(190e-6, True)
    seq.hold = False
    seq.check(210e-6, "a_vdd_10us")
    seq.shift(212e-6, 0b00011101)
    seq.check(217e-6, "a_word")
    seq.ramp_vdd(220e-6, False)
    seq.reset(235e-6)
    seq.ramp_vdd(240e-6, True, SLOW_RAMP)
    seq.hold = False
    seq.check(1260e-6, "a_vdd_1ms")

    return seq


def control_lines(seq, end):
    lines_read = list(seq.checks[0][2])
    lines = [
        ".control",
        "save vdd vddl atest xdut.vbe i(vvddl) " + " ".join(f"xdut.{line}" for line in lines_read),
        "",
        "* Steps of 500 ns let the hold latch set about 90 mV early on a VDDL fall, and",
        "* read its release 24 mV early at tt, so the step is held to 100 ns.",
        f"tran 10n {end * 1e6:.6g}u 0 100n",
        "",
        "* Check points are read quietly, so that only the figures below are printed.",
        "let control_mismatches = 0", "let line_low_worst = 0", "let line_high_worst = 0"]
    for name, time, expected in seq.checks:
        at = f"at={time * 1e6:.6g}u"
        lines.append("")
        lines.append(f"* {name}")
        lines.append(f"meas tran {name}_vdd find v(vdd) {at} > /dev/null")
        for line, level in expected.items():
            lines.append(f"meas tran {name}_{line} find v(xdut.{line}) {at} > /dev/null")
            value = f"{name}_{line}"
            if level:
                lines.append(f"let control_mismatches = control_mismatches + ({value} lt 0.9 * {name}_vdd)")
                deficit = f"({name}_vdd - {value})"
                lines.append(f"let line_high_worst = line_high_worst + ({deficit} gt line_high_worst) * ({deficit} - line_high_worst)")
            else:
                lines.append(f"let control_mismatches = control_mismatches + ({value} gt 0.1 * {name}_vdd)")
                lines.append(f"let line_low_worst = line_low_worst + ({value} gt line_low_worst) * ({value} - line_low_worst)")
    lines += [
        "",
        "* power-up and VDDL cases, 1 where hold reads high",
        "let hold_vdd_only = vdd_only_hold gt 0.5 * vdd_only_vdd",
        "let hold_after_vddl_first = a_vdd_10us_hold gt 0.5 * a_vdd_10us_vdd",
        "let hold_after_vddl_first_1ms = a_vdd_1ms_hold gt 0.5 * a_vdd_1ms_vdd",
        "let hold_vddl_cycled = b_vddl_back_hold gt 0.5 * b_vddl_back_vdd",
        "let hold_after_reset = b_reset_hold gt 0.5 * b_reset_vdd",
        "let rstn_s_in_reset = b_reset_low_rstn_s gt 0.5 * b_reset_low_vdd",
        "let rstn_s_vddl_low = c_rst_low_rstn_s gt 0.5 * c_rst_low_vdd",
        "let hold_rst_during_vddl_low = c_vddl_back_hold gt 0.5 * c_vddl_back_vdd",
        "",
        "* logic rail current with VDDL up and the port idle",
        "meas tran iddl_vddl_up avg i(vvddl) from=38u to=41u > /dev/null",
        "let iq_vddl_ua = -iddl_vddl_up * 1e6",
        "",
        "* VDDL where hold lets the lines go on the first rise, under the reset, and takes them on the first fall.",
        "* A failed measure keeps the -1 set here, so a hold that never falls still prints and fails the row.",
        "let vddl_rise_threshold_v = -1",
        "let vddl_fall_threshold_v = -1",
        f"meas tran vddl_rise_threshold_v find v(vddl) when v(xdut.hold)=v(xdut.holdb) td={seq.vddl_rise * 1e6:.6g}u fall=1 > /dev/null",
        f"meas tran vddl_fall_threshold_v find v(vddl) when v(xdut.hold)=v(xdut.holdb) td={seq.vddl_fall * 1e6:.6g}u rise=1 > /dev/null",
        "",
        "* ATEST on the VBE channel against the emitter of Q3",
        f"meas tran atest_vbe find v(atest) at={seq.vbe_check * 1e6:.6g}u > /dev/null",
        f"meas tran vbe_node find v(xdut.vbe) at={seq.vbe_check * 1e6:.6g}u > /dev/null",
        "let atest_vbe_mv = atest_vbe * 1e3",
        "let atest_vbe_err_mv = abs(atest_vbe - vbe_node) * 1e3",
        "",
        "let line_low_worst_mv = line_low_worst * 1e3",
        "let line_high_worst_mv = line_high_worst * 1e3",
        f"let check_points = {len(seq.checks)}",
        "print control_mismatches check_points line_low_worst_mv line_high_worst_mv",
        "print hold_vdd_only hold_after_vddl_first hold_after_vddl_first_1ms hold_vddl_cycled",
        "print hold_after_reset rstn_s_in_reset rstn_s_vddl_low hold_rst_during_vddl_low",
        "print iq_vddl_ua atest_vbe_mv atest_vbe_err_mv",
        "print vddl_rise_threshold_v vddl_fall_threshold_v",
        ".endc",
    ]
    return lines


def main():
    seq = build()
    end = seq.checks[-1][1] + 10e-6
    lines = [
        "* Generated by benches/ctrl_path_stim.py; edit the script, not this file.",
        "",
        *tester_sources(seq.vdd, seq.vddl, seq.sck, seq.sdi, seq.slatch, seq.rst_n),
        "",
    ]
    lines += control_lines(seq, end)
    OUTPUT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
