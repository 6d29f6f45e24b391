"""Piecewise-linear tester waveforms for the benches: supply ramps, pins and serial words."""

# the pins are driven by the die's own logic, no slower than the cell library's 1.5 ns
EDGE = 1.5e-9
SCK_PERIOD = 400e-9
HIGH = "{vddl}"


class Wave:
    """A PWL source built from level changes with finite edges."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, time, level, edge=EDGE):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if time < last_time:
            raise ValueError(f"time {time} before {last_time}")
        self.points.append((time, last_level))
        self.points.append((time + edge, level))

    def pwl(self):
        return " ".join(f"{time * 1e6:.6g}u {level}" for time, level in self.points)


def shift_word(sck, sdi, slatch, time, word):
    """Shifts a word in MSB first, then latches it with a ninth clock; returns the time after.

    SDI and SLATCH change together with SCK's falling edge, as the die's logic drives them.
    """
    for index in range(8):
        bit = (word >> (7 - index)) & 1
        start = time + index * SCK_PERIOD
        sdi.set(start, HIGH if bit else 0)
        sck.set(start + SCK_PERIOD / 2, HIGH)
        sck.set(start + SCK_PERIOD, 0)
    start = time + 8 * SCK_PERIOD
    sdi.set(start, 0)
    slatch.set(start, HIGH)
    sck.set(start + SCK_PERIOD / 2, HIGH)
    sck.set(start + SCK_PERIOD, 0)
    slatch.set(start + SCK_PERIOD, 0)
    return start + SCK_PERIOD


def word(sel=0, trim_ovr=0, trim_val=0, su_off=0):
    """The 8-bit test word: sel in bits 1:0, trim_ovr in 2, trim_val in 6:3, su_off in 7."""
    if not (0 <= sel <= 3 and trim_ovr in (0, 1) and -8 <= trim_val <= 7 and su_off in (0, 1)):
        raise ValueError("test word field out of range")
    return sel | trim_ovr << 2 | (trim_val & 0xF) << 3 | su_off << 7


def sources(waves):
    """SPICE voltage sources for {name: (node, wave)}: one PWL line each, to ground."""
    return [f"v{name} {node} 0 pwl({wave.pwl()})" for name, (node, wave) in waves.items()]


def tester_sources(vdd, vddl, sck, sdi, slatch, rst_n):
    """The supplies and the serial pins of the benches that run the controller."""
    return sources({"vdd": ("vdd_src", vdd), "vddl": ("vddl_src", vddl), "sck": ("sck_src", sck),
                    "sdi": ("sdi_src", sdi), "slatch": ("slatch_src", slatch), "rst_n": ("rst_n_src", rst_n)})
