# scabgr datasheet

scabgr is a trimmed bandgap bias macro for SKY130. From a 2.7 to 3.6 V rail it gives a buffered reference of 1.2287 V at code 0 into 10 pF, four sourced 5 uA PTAT bias currents for constant-gm stages, and a 4-bit trim in 0.40 % steps. A static pin, CURV, selects a curvature-corrected mode in which VREF sits at 1.2078 V at code 0 and bows by a few ppm/C instead of about 19. A serial test port on the 1.8 V logic rail selects a test channel onto ATEST, overrides the trim and can hold the core at zero current. It works from -40 to 125 C.

A self-biased delta-VBE cell with a 1:8 pnp array makes I0 = VT ln(8)/R, 5 uA at 27 C. A copy of I0 runs through a string of res_high_po units over a diode-connected pnp (Q3). At the tap 102 units up, the falling VBE and the rising drop across the string cancel, and a 16:1 tree of transmission gates picks one of sixteen taps around it. A two-stage Miller buffer drives the tap onto VREF. Four more copies of I0 leave the macro on IBIAS[3:0], and a fifth, the test copy, flows into an on-chip 4R or onto ATEST. A state-sensing start-up lifts the core out of its zero-current state and then turns itself off.

With CURV high, two hinge currents, each a PTAT copy of I0 less VBE over a resistor and rectified, enter the bottom of the string, and two more pnp units join Q3. The hinges bend the tap against the bow of VBE near 0 C and 60 C. The mode uses the same res_high_po unit and pnp as the rest of the branch, so its correction follows their ratios over process.

```
 VDDL  SCK SDI SLATCH RST_N                      TRIM[3:0] (VDD domain)        VDD
   |     |                                             |                        |
 +-------------------------------+  sel, trim_ovr,  +----------------+   +-------------+
 | scabgr_ctrl (sky130_fd_sc_hd) |  trim_val, su_off| level_shift x9 |-->| trim_select |--> t[3:0]
 +-------------------------------+----------------->| (RST_N too)    |   +-------------+
                                                    +----------------+
                                          vddl_detect: hold of every line until a reset with VDDL up
    +-----------+  gate lines +--------------------------+
    | startup   |------------>| ptat_core: 1:8 pnp, R,   |<---- su_off (clamps, discharges)
    | injector, |<-- sense ---| cascoded NMOS pair in an |
    | MIM       |             | isolated p-well, PMOS    |
    +-----------+             | cascoded mirrors         |
                              +--------------------------+
          +-----------------------+---------------------------+
          v                       v                           v
   +---------------+      +---------------+           +---------------+
   | out_branch    |--tap-| vref_buffer   |--> VREF   | bias_out x4   |--> IBIAS[3:0]
   | Rcor string,  |      | PMOS pair,    |   10 pF   | test copy leg |--+
   | Q3, 16:1 tree |      | Miller        |           +---------------+  |
   +---------------+      +---------------+                              v
      ^   | VBE                                            +--------------------+
      |   +----------------------------------------------->| test_mux (TGs, 4R) |--> ATEST
      | cb, qb                                             +--------------------+
   +------------------------+
   | curv_input: pull-down, |<-- CURV
   | Schmitt, Q5 base drive |
   +------------------------+
```

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V | Analog rail |
| VDDL | supply | 1.62 to 1.98 V, may be 0 | Logic rail of the controller and the level shifter inputs |
| VREF | output | VDD | Buffered reference, 1.2287 V at code 0 and 27 C; drives capacitive loads up to 10 pF and no DC current, since its output stage sources only 2.4 I0 |
| IBIAS[3:0] | output | VDD | 5 uA at 27 C, PTAT, sourced into the load; compliance 0.3 V to VDD - 0.7 V |
| ATEST | analog | VDD | Test channel, released while sel = 00 |
| TRIM[3:0] | input | VDD | Trim code, two's complement, 0000 is the untrimmed centre; static |
| CURV | input | VDD | High for the curvature-corrected mode; static, with a weak pull-down, so an open pin is mode 0; at its final level from power-up through the production test |
| SCK, SDI, SLATCH | input | VDDL | Serial port |
| RST_N | input | VDDL | Asynchronous reset, low while VDDL rises and for at least 1 us after |
| SDO | output | VDDL | MSB of the shift register, for a chain check |

The TRIM pins and CURV are in the VDD domain, so the trim and the mode hold while VDDL is down. The TRIM pins are meant to be strapped or fused on the die once the production trim has found the code. CURV is meant to be tied, and it is read by a Schmitt trigger whose output drives every node of the mode at full swing, so a pin at 0.3 VDD or below is mode 0 and a pin at 0.7 VDD or above is mode 1, with VREF the same as with the pin at the rail. A pin held at a fixed level stays in its mode while VDD moves, for example 2.7 V while VDD rises to 3.6 V. An open pin is held low by a pull-down of about 1 uA, which a pin tied to VDD draws from the supply.

## Serial port and register map

SDI is shifted into an 8-bit register, MSB first, on each rising edge of SCK. A rising edge with SLATCH high copies the shift register into the test register instead of shifting, so a word takes nine clocks. RST_N clears both registers at once, without a clock, and the test register's reset value of 00h is normal mode. Until VDDL is up and RST_N has been low, vddl_detect holds all eight control lines at 0 on the VDD side, whatever the controller's flip-flops hold.

| Bits | Field | Reset | Meaning |
|---|---|---|---|
| 1:0 | sel | 00 | 00 normal, ATEST released; 01 VBE of Q3; 10 PTAT, the test copy across 4R; 11 bias copy, the test copy straight to ATEST |
| 2 | trim_ovr | 0 | 1 takes the trim from trim_val, 0 from TRIM[3:0] |
| 6:3 | trim_val | 0000 | Override code, two's complement |
| 7 | su_off | 0 | Both start-up paths off, the core clamped to zero current, the string top and VREF discharged |

For example, 1Ch sets trim_ovr with trim_val = +3, 83h selects the bias copy with su_off set, and 00h returns to normal mode.

The pins are meant to be driven by the die's own logic. SCK runs at up to 10 MHz. SDI, SLATCH and RST_N change on the falling edge of SCK, valid from 1 ns to 10 ns after it, with input transitions of at most 1.4 ns. SDO is valid 10 ns before the next rising edge of SCK into 20 fF. These are the constraints of flow/ctrl/constraint.sdc, which the controller meets at the slow and fast corners (table below).

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| VDD | 2.7 | 3.6 | V |
| VDDL, when up | 1.62 | 1.98 | V |
| Junction temperature | -40 | 125 | C |
| VREF load, capacitive only: no DC current, since the output stage sources only 2.4 I0 | | 10 | pF |
| IBIAS pin voltage | 0.3 | VDD - 0.7 | V |
| SCK frequency | | 10 | MHz |
| Source impedance of the supply in the benches | | 10 | ohm |

## Characteristics

The three corners are tt (typical, 3.3 V, 27 C), ss_cold (slow, 2.7 V, -40 C, high resistors and capacitors) and ff_hot (fast, 3.6 V, 125 C, low resistors and capacitors). Rows marked with mismatch take the worst end of the 3 sigma range of 30 fixed-seed samples a corner. All circuit figures come from ngspice with the four drawn cells (ptat_core, startup, vref_buffer and bias_out) extracted from their layouts, capacitance only, and the rest of the macro as schematic with estimated wire loads. Each figure names its run in the last column:

- A: `signoff sim signoff/scabgr.toml` of every bench at its rows' own corners (`-j 3 --out build/sim/datasheet`, 2026-12-26), the same decks, corners and seeds as the sign-off run of .ci/run. Its model bench fits and checks the Verilog-A model, and its ctrl_flow bench routes and times the controller.
- B: `make tc-mismatch`, the tc bench over 30 fixed-seed samples a corner, each trimmed at 27 C to its own code, outside CI (doc/tc_mismatch.md, 2026-12-26).

Run B and the knee record came before the CURV receiver took its present form. Mode 0 and every mismatch draw are unchanged by it, and in mode 1 it moves VREF by -0.19 to -0.21 mV from -40 to 125 C at tt, so the records stand for both modes.

The kit's pnp has no corner section of its own, but its card reads two of the corners' switches, so VBE of a unit moves by a few millivolts between corners, mostly with the resistor corner (doc/notes.md). The untrimmed figures hold no wafer-to-wafer spread of the pnp's saturation current beyond that, which only silicon can give.

### Reference

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| VREF | code 0, 27 C, corners | 1.2285 | 1.2287 | 1.2289 | V | extracted cells | A |
| VREF error before trim | code 0, corners and mismatch | -1.86 | | 1.56 | % | extracted cells | A |
| VREF error after trim | best code at 27 C, corners and mismatch | -0.34 | | 0.31 | % | extracted cells | A |
| Trim step | one code | | 0.40 | | % | model | A |
| Box TC after trim, nominal part | -40 to 125 C | 18.7 | 18.7 | 20.0 | ppm/C | extracted cells | A |
| Box TC after trim, over mismatch | -40 to 125 C, mean and mean + 3 sigma | | 26.9 | 44.4 | ppm/C | extracted cells | B |
| Line regulation | 2.7 to 3.6 V | 0.13 | 0.15 | 0.20 | mV | extracted cells | A |
| PSRR | 10 kHz | 36.1 | 37.9 | 38.9 | dB | extracted cells | A |
| Buffer phase margin | 10 pF | 68.6 | 73.6 | 77.3 | deg | extracted cells | A |
| Settling after VDD reaches 2.7 V | 10 us ramp, within 1 % | 18.9 | 21.4 | 31.9 | us | extracted cells | A |
| Settling after VDD reaches 2.7 V | 1 ms ramp, within 1 % | 0 | 0 | 0 | us | extracted cells | A |
| Overshoot on a supply ramp | 10 us and 1 ms | 0 | 0.13 | 0.15 | % | extracted cells | A |
| Supply current | without IBIAS, 3.3 V, 27 C | | 38.5 | | uA | extracted cells | A |

A settling time of 0 means that VREF was within 1 % of its final value before the supply reached 2.7 V. The typical TC over mismatch is the mean of the samples at tt.

### Reference with CURV high

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| VREF | code 0, 27 C, corners | 1.2078 | 1.2078 | 1.2079 | V | extracted cells | A |
| VREF at code 0 against 1.2078 V | -40, 27 and 125 C, corners, nominal part | -0.056 | | 0.017 | % | extracted cells | A |
| VREF error before trim | code 0, corners and mismatch | -1.65 | | 1.78 | % | extracted cells | A |
| VREF error after trim | best code at 27 C, corners and mismatch | -0.35 | | 0.34 | % | extracted cells | A |
| Trim step | each of the 15 steps, 27 C | 0.401 | | 0.426 | % | extracted cells | A |
| Box TC after trim, nominal part | -40 to 125 C | 2.4 | 2.4 | 5.2 | ppm/C | extracted cells | A |
| Box TC after trim, over mismatch | -40 to 125 C, mean and mean + 3 sigma | | 15.0 | 41.7 | ppm/C | extracted cells | B |
| Line regulation | 2.7 to 3.6 V, CURV at the corner's VDD | 0.14 | 0.16 | 0.20 | mV | extracted cells | A |
| Buffer phase margin | 10 pF | 68.7 | 73.6 | 77.5 | deg | extracted cells | A |
| Settling after VDD reaches 2.7 V | 10 us ramp, within 1 % | 18.9 | 21.4 | 31.9 | us | extracted cells | A |
| Supply current added | 3.3 V, 27 C, with the pin's pull-down | | 3.6 | | uA | extracted cells | A |

Over 30 fixed-seed samples a corner, each trimmed at 27 C to its own code (run B, doc/tc_mismatch.md), the box TC in mode 0 averages 26.9 to 28.2 ppm/C at the three corners with a sigma of 4.8 to 5.4, so mean + 3 sigma is 41.2 to 44.4 ppm/C and the worst sample reaches 37.1. With CURV high the mean falls to 15.0 to 16.3 ppm/C, but the sigma grows to 8.1 to 8.9, so mean + 3 sigma is 40.0 to 41.7 ppm/C and the worst sample reaches 33.9. Every sample is inside the specification's 60 ppm/C. Two errors of a real part survive a trim at one temperature. A constant error at 27 C is cancelled by a PTAT step, and each code adds a slope of about 13.5 ppm/C (2.7 mV from -40 to 125 C). The spread of delta-VBE's slope, from the pnp units' own temperature exponents, cannot be seen at 27 C at all. The curvature mode flattens the nominal part's bow, which is smaller than either, so on real parts it gains little at mean + 3 sigma. doc/notes.md splits this error into the parts of VREF that cause it.

### CURV input

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Switching point, pin rising | corners | 52.4 | 53.3 | 56.3 | % of VDD | extracted cells | A |
| Switching point, pin falling | corners | 38.0 | 41.2 | 42.9 | % of VDD | extracted cells | A |
| Pull-down current | pin at VDD | 0.80 | 1.21 | 1.21 | uA | extracted cells | A |
| Supply current added with the pin at VDD/2 | corners | 2.3 | 6.1 | 8.9 | uA | extracted cells | A |
| VREF with the pin at 0.3 VDD against the pin at VSS | corners | | | 0.1 | mV | extracted cells | A |
| VREF with the pin at 0.7 VDD against the pin at VDD | corners | | | 0.1 | mV | extracted cells | A |
| VREF with the pin at 2.7 V and VDD at 3.6 V against the pin at 3.6 V | corners | | | 0.1 | mV | extracted cells | A |
| VREF with the pin open against the pin at VSS | 100 Mohm from the pin to VDD | | | 0.1 | mV | extracted cells | A |

The curv_pin bench gives these figures. Each VREF difference reads below 0.00001 mV at the three corners, and the maximum is the row's limit. The pin is static. It may be switched with the macro running, but VREF then moves by the step between the two modes, about 20 mV at code 0, and on a rising pin it first jumps up by 4.5 to 16.1 mV before it falls. It is within 0.1 % of the new level 3.2 to 4.0 us after either edge at the three corners (`make plots`, plot in Curves).

### Noise

VREF's output noise at code 0, from `.noise` against the supply source with the sparse solver (run A, extracted cells):

| Corner | Mode | 10 Hz (nV/rtHz) | 1 kHz (nV/rtHz) | 100 kHz (nV/rtHz) | 10 Hz to 100 kHz (uV rms) | 0.1 to 10 Hz (uV p-p, 6.6 sigma) |
|---|---|---|---|---|---|---|
| tt | 0 | 8,592 | 917 | 222 | 115.9 | 383 |
| ss_cold | 0 | 8,663 | 913 | 200 | 110.5 | 387 |
| ff_hot | 0 | 8,293 | 905 | 249 | 121.9 | 369 |
| tt | 1 | 8,748 | 933 | 226 | 118.0 | 390 |
| ss_cold | 1 | 8,651 | 912 | 201 | 110.4 | 386 |
| ff_hot | 1 | 8,580 | 936 | 257 | 126.0 | 382 |

Each device group's share of the power from 10 Hz to 100 kHz, in mode 0 (run A). The groups below 1 % at every corner (Q3, the cascodes and their bias, Rb, the trim tree, the start-up, the curvature devices, the bias outputs and the logic) add up to less than 0.6 %:

| Group | tt (%) | ss_cold (%) | ff_hot (%) |
|---|---|---|---|
| Q1 | 32.4 | 35.4 | 28.1 |
| Q2, the eight units | 19.0 | 21.5 | 15.9 |
| PMOS mirror of the core | 18.8 | 16.5 | 21.7 |
| NMOS pair of the core | 13.2 | 11.1 | 16.1 |
| R units of the core | 10.0 | 9.2 | 11.0 |
| Output branch's copy of I0 | 3.7 | 3.3 | 4.1 |
| Buffer | 1.3 | 1.3 | 1.4 |
| String | 1.2 | 1.2 | 1.3 |

Every source in the core reaches VREF multiplied by about Rcor/R, the ratio of the string's drop to the core's, so the core sets the noise and the buffer adds little. The 1/f noise of Q1, a single unit, is the largest share, and the low-frequency noise follows from it. In mode 1 the curvature devices add 0.10 to 0.14 % of the power and the shares of the other groups are within 0.4 points of mode 0's.

### Bias outputs

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| IBIAS | tt, 27 C | | 5.09 | | uA | extracted cells | A |
| IBIAS against 5 uA x T / 300.15 K | corners | -8.1 | 1.7 | 13.2 | % | extracted cells | A |
| I0 of a mirror copy at 27 C | corners | 4.48 | 5.09 | 5.94 | uA | model | A |

I0 follows VT ln(8)/R, so it carries the res_high_po spread and its temperature coefficient of about +514 ppm/K on top of the PTAT law. Where low resistors meet -40 C the error reaches 22 % (doc/crossings.md), outside the ±20 % of the specification. Those crossings are listed as misses in signoff/pending.

### Test channels and test modes

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| ATEST on VBE against the emitter of Q3 | sel = 01, ATEST into 100 Mohm | 0.018 | 0.022 | 0.037 | mV | extracted cells | A |
| VBE on ATEST | sel = 01, at the corner's temperature | 549.0 | 722.3 | 833.3 | mV | extracted cells | A |
| ATEST on PTAT against 4 I0 R | sel = 10 | -0.035 | -0.030 | -0.001 | % | extracted cells | A |
| ATEST on the bias copy against IBIAS | sel = 11, ATEST at 1 V | -0.008 | -0.001 | 0 | % | extracted cells | A |
| VREF with su_off set | | 0.00001 | 0.00008 | 0.0002 | mV | extracted cells | A |
| ATEST current with su_off set | sel = 11, ATEST at 1 V | 0.05 | 0.06 | 0.56 | nA | extracted cells | A |
| Settling after su_off is released | within 1 % | 17.3 | 19.6 | 29.7 | us | extracted cells | A |
| Overshoot after su_off is released | | 0 | 0 | 0 | % | extracted cells | A |
| VDDL level that releases the control lines | rising, where hold falls | 0.93 | 1.05 | 1.15 | V | extracted cells | A |
| VDDL from the last data shifter's flip to the release | rising, 10 us ramp | 91.7 | 130.7 | 154.5 | mV | extracted cells | A |

Selecting the VBE channel charges ATEST's load from Q3, so VREF can move by more than testswitch_vref's 1 % and the bias outputs are disturbed until that load has charged. Nothing on the die should rely on VREF or IBIAS while the test channel is switched; the testswitch rows (README) hold for the PTAT and bias channels with ATEST open or held at 1 V.

Over the crossings of the ranges in doc/crossings.md, the release overshoot is at most 0.36 % and the release settles within 31 us.

### Model and controller

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Model VREF against the transistors | -40 to 125 C, code 0 and the trimmed code, both modes | 0.071 | 0.087 | 0.103 | mV | model and extracted cells | A |
| Model VREF at code 0 and 27 C against 1.2287 V | corners | -0.14 | -0.01 | 0.21 | mV | model | A |
| Model box TC at its own trim code | corners | 19.1 | 19.1 | 20.1 | ppm/C | model | A |
| Model box TC at its own trim code, CURV high | corners | 2.6 | 2.6 | 5.6 | ppm/C | model | A |
| Controller setup slack | SCK at 10 MHz, slow and fast, 5 % derate | 38.3 | | | ns | routed controller | A |
| Controller hold slack | slow and fast, 5 % derate | 0.31 | | | ns | routed controller | A |
| Routing and KLayout DRC violations | | | 0 | | | routed controller | A |

## Area

| Part | Area (um2) | Area against device footprint | How it was found |
|---|---|---|---|
| ptat_core | 46,280 | 4.32 | drawn, 201.8 x 229.3 um (`make layout`, as signoff/scabgr_core.toml measures it) |
| startup | 9,894 | 4.20 | drawn, 168.9 x 58.6 um |
| vref_buffer | 13,925 | 1.05 | drawn, 106.9 x 130.2 um (signoff/scabgr_buffer.toml) |
| bias_out | 16,643 | 1.41 | drawn, 123.8 x 134.4 um (signoff/scabgr_bias.toml) |
| out_branch | 20,302 | 2.27 | estimate |
| test_mux | 5,066 | 2.27 | estimate |
| level_shift, nine | 3,962 | 2.27 | estimate |
| vddl_detect | 859 | 2.27 | estimate |
| trim_select | 649 | 2.27 | estimate |
| curv_input | 760 | 2.27 | estimate |
| scabgr_ctrl | 2,753 | | routed die of 50.6 x 54.4 um, 812 um2 of cells (ctrl_flow in run A) |
| Total | 121,093 | | about 0.12 mm2, before the top-level wiring |

The four drawn cells are placed as their matching needs. The core keeps its 3x3 pnp array, its p-well over deep n-well and its resistor units far apart and so takes 4.3 times its device footprint. The buffer and the bias outputs are placed closely, with their MIMs over the devices. The blocks that are not drawn yet are estimates from `python3 -m scabgr.area`, which adds up each device's footprint (the gate with a 0.6 um contacted strip on each side of every finger, each resistor with its heads, each MIM with its margin and the kit's 6.7 um pnp cell) and scales the sum by 2.27, the ratio of all four drawn cells together.

## Production test

The procedure below trims and screens a part at 27 C in the mode that it will run in. CURV is strapped to its final level before VDD comes up and stays there through the whole test, because the mode moves VREF, the VBE reading and the trim target. A part tested in the other mode would be trimmed to the wrong VREF. The test runs with VDD at 3.3 V and VDDL at 1.8 V, VREF loaded by the tester's 10 pF, ATEST on a tester channel that can read a voltage at high impedance or force 1 V and read the current, and the TRIM pins at 0000. Every serial word below is shifted MSB first and latched with the ninth clock, and every reading is taken at least 100 us after the latch.

The targets and windows that depend on the mode are these. The nominals are those of benches/nominal.spice, the tc bench's VREF at code 0 at tt.

| Step | Reading | CURV low | CURV high |
|---|---|---|---|
| 2 | Untrimmed VREF, within 2.5 % of the nominal | 1.198 to 1.259 V | 1.178 to 1.238 V |
| 3 | VBE on ATEST, within 10 mV of the typical reading | 712 to 732 mV | 690 to 710 mV |
| 6 | Target of the trim search, the nominal | 1.2287 V | 1.2078 V |
| 7 | Trimmed VREF, within 0.6 % of the nominal | 1.2213 to 1.2360 V | 1.2006 to 1.2151 V |

1. Power up. With CURV at its level, bring up VDD, then VDDL, with RST_N low, and release RST_N at least 1 us after VDDL is up. The controller is in normal mode (test register 00h).
2. Untrimmed reference. Read VREF. It must lie inside the mode's window of step 2. A part outside is rejected, since the trim cannot reach it.
3. VBE. Shift 01h and read ATEST, which carries the emitter of Q3 within 2 mV. It must lie inside the mode's window of step 3. With CURV high two more pnp units join Q3, and the reading is about 22 mV lower. Each window is 10 mV either side of a whole millivolt in the middle of the readings at 27 C over tt, ss_cold and ff_hot, to screen gross faults. With CURV low the model bench's fits give 721.6 to 723.2 mV (run A), and with CURV high the production bench reads 699.5 to 701.0 mV (run A). The kit's pnp moves only a few millivolts between the corners and has no spread from wafer to wafer, so the window for production has to come from silicon.
4. PTAT node. Shift 02h and read ATEST, which is the test copy across 4R, four times the core's I0 R. It is 218.4 mV at 27 C (tt), that is, 4 VT ln(8) and the 1.5 % that the kit's pnp adds to the ideal delta-VBE. The untrimmed spread (sigma 0.51 % of VREF, or 1.24 % of the PTAT drop if it all lies there) sets a window of 218.4 mV ± 4 % (209.7 to 227.1 mV).
5. Bias copy. Shift 00h, force ATEST to 1 V, then shift 03h and read the ATEST current, which equals an IBIAS output within 0.01 %. It must lie within ±20 % of 5 uA at 27 C (4.0 to 6.0 uA). The model bench's fits give 4.48 to 5.94 uA over the process corners. Shift 00h before ATEST is released. The bias channel steers the test copy into ATEST, so the pin must be held at 1 V for as long as the channel is selected. Into an open pin the copy falls out of saturation and upsets the bias outputs.
6. Trim search. For each code c from -8 to +7, shift the word with trim_ovr = 1 and trim_val = c, which is 04h + 8 (c mod 16), and read VREF. Take the code whose VREF is nearest the mode's target. Each code moves VREF by 0.40 %, so the best code leaves at most ±0.20 % plus the noise of the reading. Shift 00h to return the trim to the pins.
7. Program the trim. Set TRIM[3:0] to the code found (for example, -2 is 1110), read VREF again with the test register at 00h, and check that it lies inside the mode's window of step 7.
8. Zero-current state. Force ATEST to 1 V, then shift 83h (su_off with the bias channel) and read VREF and the ATEST current. VREF must be below 10 mV and the current below 10 nA. This is the state that the start-up must leave on every power-up.
9. Release. Shift 00h and time VREF from the latching edge. It must be within 1 % of its final value after at most 50 us and must not overshoot its final value by more than 5 %. ATEST can be released once 00h is latched.
10. Reset. Shift 1Ch (an override of +3), then pull RST_N low for 1 us and release it. VREF must return to the value of step 7 within 0.2 %, since the reset clears the override.

Steps 4, 5 and 8 to 10 have the same windows in both modes, since CURV switches only devices of the output branch and leaves the core, the test copy and the bias outputs alone. The testmode bench runs those steps with CURV low only. In step 6, code -8 is 44h, -1 is 7Ch, 0 is 04h and +7 is 3Ch.

The production bench (benches/production.py) runs steps 1, 2, 3 and 6 through the controller in both modes, with CURV strapped from power-up, and then finds each mode's code for the same part with the trim bench's search on the static macro. Its figures come from the four drawn cells extracted from their layouts and the rest of the macro from its schematics, as `signoff sim` reports (run A). It reads each word 10 us after its latch instead of 100 us. The first override word moves VREF by eight codes at once, and its reading lies within 1.6 uV of its value 50 us after the latch, which is 0.03 % of a trim step. At 27 C (run A):

| Corner | Mode | Step 2 VREF (V) | Step 3 VBE (mV) | Step 6 code | Error at that code (%) | Trim bench's code |
|---|---|---|---|---|---|---|
| tt | 0 | 1.228667 | 722.26 | 0 | -0.0007 | 0 |
| ss_cold | 0 | 1.228888 | 723.07 | 0 | 0.0173 | 0 |
| ff_hot | 0 | 1.228535 | 721.52 | 0 | -0.0115 | 0 |
| tt | 1 | 1.207812 | 700.24 | 0 | 0.0000 | 0 |
| ss_cold | 1 | 1.207911 | 701.01 | 0 | 0.0083 | 0 |
| ff_hot | 1 | 1.207777 | 699.53 | 0 | -0.0029 | 0 |

The code that step 6 picks is the trim bench's at every corner in both modes, which the rows production_trim_code and curv_production_trim_code hold. A part with CURV high that was tested against the figures of CURV low would fail step 3 (700.2 mV against 712 to 732 mV at tt), and step 6 would pick code +4 against 1.2287 V at every corner. That would leave VREF at the level of mode 0 with four codes' PTAT slope added to the mode's flat curve.

The model's trim record (doc/trim_record.md, `make trim-record`) runs this search on 1000 virtual parts a corner and mode, whose constant and PTAT errors are drawn from the split of run B. A part with CURV high also moves the knees of its two hinges. Their spread comes from the knee record (doc/knee_spread.toml, `make knee-record`, 2026-12-26), which ran run B's 30 samples again at tt with the same cells extracted: a sigma of 2.4 K for the knee near 0 C and 4.1 K for the one near 58 C, correlated with each other and with the constant error, and drawn at every corner. The record's figures are the model's. It gives codes from -5 to +5 and at most 0.21 % of error after trim. Its box TC has a mean + 3 sigma of 46.8 to 47.9 ppm/C in mode 0 and 43.9 to 46.6 ppm/C in mode 1, and 8 of its 6000 parts, at codes of +2 to +5 and -3, end between 60.3 and 75.7 ppm/C, because a code adds a PTAT slope along with its step. The model holds no spread of delta-VBE's slope, so these figures differ from run B's.

## Curves

The plots below are drawn by scabgr/plots.py (`make plots`) from `signoff sim` runs at tt, ss_cold and ff_hot, with the drawn cells extracted and the rest of the macro as schematic. doc/plots.md names the run behind each.

VREF against temperature at the code that the trim search finds at 27 C:

![VREF against temperature](plot_vref_temperature.png)

VREF on a slow supply ramp from 0 V, and its change from 2.7 to 3.6 V:

![VREF against VDD](plot_vref_supply.png)

Start-up on the 10 us and 1 ms supply ramps, and after su_off is cleared through the serial port:

![Start-up on a 10 us ramp](plot_startup_10us.png)

![Start-up on a 1 ms ramp](plot_startup_1ms.png)

![Release of su_off](plot_release.png)

VREF at code 0 while CURV is switched high and back low with the macro running, the pin driven through 10 kohm:

![CURV switched](plot_curv_switch.png)

The buffer's loop gain and phase into 10 pF:

![Buffer loop](plot_loop.png)

VREF error at tt over the 30 mismatch samples, before and after trim:

![VREF error over mismatch](plot_vref_mismatch.png)

The drawn cells, ptat_core, startup, vref_buffer and bias_out:

![ptat_core](layout_ptat_core.png)

![startup](layout_startup.png)

![vref_buffer](layout_vref_buffer.png)

![bias_out](layout_bias_out.png)

## Model

model/scabgr_model.va is a Verilog-A model of the macro at its pins (VDD, VSS, VREF, IBIAS[3:0], TRIM[3:0] and CURV), compiled with OpenVAF. Its VREF is VBE of Q3 in the usual form, VG0 - (VG0 - VBE0) T/T0 - (eta - 1) VT ln(T/T0), plus the string's drop at code 0 as a cubic in temperature, scaled by (102 + code)/102, plus the buffer's offset as a quadratic in temperature and a line term. With CURV high it adds the curvature mode's difference from mode 0 at code 0, fitted as a line in temperature and two smooth hinges whose knees the fit places near 0 C and 58 C. Each IBIAS is I0(T), a cubic fitted to a bench copy of the mirror, times its ratio of 1. The model bench fits these terms from the blocks at each corner, so the model is only valid at the corner it was fitted to. It has no start-up, no test port, no noise and no mismatch, and its trim pins and CURV read against half the supply through smooth steps.
