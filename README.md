# scabgr

scabgr is a trimmed bandgap bias macro for a processor die in SKY130. It gives a buffered reference of 1.2287 V into 10 pF, four 5 uA PTAT bias currents for constant-gm biasing, a 4-bit trim in 0.4 % steps, and a serial test port on the 1.8 V logic rail. A static pin, CURV, selects a curvature-corrected mode in which the reference sits at 1.2078 V and the nominal part's box TC falls from about 19 ppm/C to 2.4 to 5.2 ppm/C. It runs from a 2.7 to 3.6 V rail over -40 to 125 C and feeds the PLL, the thermal-sense ADC and the I/O calibration blocks.

A self-biased delta-VBE cell makes I0 = VT ln(8)/R with no op-amp. A copy of I0 flows through a string of 109 resistor units over a diode-connected pnp (Q3), so a tap 102 units up sits at VBE + I0 Rcor, where the slopes of VBE and of the PTAT drop cancel. The trim tree picks one of sixteen taps around it, and a two-stage Miller buffer drives the tap onto VREF. R, Rcor and the trim steps are all the same res_high_po unit, so their ratio holds over process and temperature. With CURV high, two rectified hinge currents (a PTAT copy of I0 less VBE over a resistor) enter the bottom of the string and two more pnp units join Q3, which bends the tap against the bow of VBE.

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
   | Q3, 16:1 tree,|      | Miller        |           +---------------+  |
   | CURV hinges   |      |               |                              |
   +---------------+      +---------------+                              v
      ^   | VBE                                            +--------------------+
      |   +----------------------------------------------->| test_mux (TGs, 4R) |--> ATEST
      | cb, qb                                             +--------------------+
   +------------------------+
   | curv_input: pull-down, |<-- CURV
   | Schmitt, Q5 base drive |
   +------------------------+
```

## Results

The figures below come from run A, `signoff sim signoff/scabgr.toml` of every bench at its rows' own corners (`-j 3 --out build/sim/datasheet`, 2026-12-26), which runs the same decks, corners and fixed seeds as the sign-off run that `make test` starts. The PTAT cell, its start-up, the VREF buffer and the bias outputs are drawn and simulated as extracted from their layouts (capacitance only). The output branch, the CURV receiver, the test multiplexer, the level shifters, vddl_detect and trim_select are schematic with estimated wire loads. signoff labels every row of this configuration "on the schematic", although its netlists folder shows the four drawn cells as extracted by Magic. Rows with samples come from 30 fixed-seed mismatch samples a corner, and the worst end of the 3 sigma range is given. The other rows are nominal. The model rows are figures of the Verilog-A model, and the ctrl rows come from the controller's RTL in Icarus and from its routed layout.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| vref_typical, vref_corners (V, pins at -5) | 1.14 to 1.26 | 1.2038 | 1.2060 | 1.1920 | top |
| ibias_typical (uA) | 4.5 to 5.5, tt | 5.087 | | | top |
| ibias_ptat (%) | -20 to 20 | 1.73 | -8.11 | 13.16 | top |
| supply_current (uA) | at most 60, tt | 38.5 | | | top |
| vref_untrimmed, 3 sigma (%) | -2.5 to 2.5 | 1.56 | -1.78 | -1.86 | untrimmed |
| vref_trimmed at 27 C, 3 sigma (%) | -0.6 to 0.6 | -0.34 | -0.34 | -0.32 | trim |
| tc_box (ppm/C) | at most 60 | 18.7 | 19.6 | 20.0 | tc |
| tc_box_typical, stretch (ppm/C) | at most 25 | 18.7 | | | tc |
| line (mV, 2.7 to 3.6 V) | at most 3 | 0.15 | 0.20 | 0.13 | line |
| startup, 10 us ramp (us) | at most 50 | 21.4 | 31.9 | 18.9 | startup |
| startup, 1 ms ramp (us) | at most 50 | 0 | 0 | 0 | startup |
| buffer_pm (deg) | at least 55 | 73.6 | 77.3 | 68.6 | loop |
| psrr_10k, stretch (dB) | at least 60 | 37.9 | 36.1 | 38.9 | psrr |
| core_loop_gain, margin below 0 dB (dB) | at least 3 | 5.15 | 5.20 | 5.07 | core_loop |
| core_saturation (mV, at 2.7 V) | at least 0 | 139 | 110 | 179 | line |
| startup_overshoot, both ramps (%) | at most 5 | 0.13 | 0.15 | 0.07 | startup |
| release_overshoot (%) | at most 5 | 0 | 0 | 0 | testmode |
| release_settle (us) | at most 50 | 19.6 | 29.7 | 17.3 | testmode |
| dnw_above_pwell, ramps and release (mV) | at least 0 | 10.5 | 10.5 | 11.1 | startup, testmode |
| testswitch_vref, PTAT and bias channels, ATEST open or held at 1 V (%) | at most 1 | 0.05 | 0.03 | 0.09 | testswitch |
| testswitch_bias, PTAT and bias channels, ATEST open or held at 1 V (%) | at most 2 | 0.82 | 0.84 | 0.69 | testswitch |
| trim_pins_span (codes) | 7.8 to 8.2 | 8.000 | 8.001 | 8.001 | top |
| vref_code0_nominal, at 27 C (%) | -0.2 to 0.2 | -0.001 | 0.017 | -0.011 | untrimmed |
| control_lines (wrong levels) | 0 | 0 | 0 | 0 | ctrl_path |
| vddl_threshold (V) | 0.5 to 1.2 | 1.08 | 1.15 | 0.93 | ctrl_path |
| release_order (mV) | at least 50 | 130.7 | 91.7 | 155.9 | release_order |
| release_order_mismatch, mean less 3 sigma (mV) | at least 50 | 103.0 | | | release_order |
| vref_noise_rms, 10 Hz to 100 kHz (uV) | at most 135 | 115.9 | 110.5 | 121.9 | noise |
| vref_noise_1khz (nV/rtHz) | at most 1010 | 917 | 913 | 905 | noise |
| model_agreement (mV, -40 to 125 C) | at most 2 | 0.087 | 0.103 | 0.077 | model |
| model_vref_code0 (mV, model at 27 C against 1.2287 V) | -2 to 2 | -0.01 | 0.21 | -0.14 | model |
| model_tc (ppm/C, model at its trim code) | at most 60 | 19.1 | 20.1 | 20.1 | model |
| ctrl_bench, ctrl_reset (failures, unknown outputs) | 0 | 0, 0 | | | ctrl_sim |
| ctrl_setup_slack, ctrl_hold_slack (ns, slow and fast) | at least 0 | 38.3, 0.31 | | | ctrl_flow |
| ctrl_route (violations) | 0 | 0 | | | ctrl_flow |
| production_trim_code, test's code less the trim bench's, 27 C | 0 | 0 | 0 | 0 | production |
| production_vbe, VBE on ATEST at 27 C (mV) | 712 to 732 | 722.3 | 723.1 | 721.5 | production |

With CURV high, the same run gives:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| curv_tc_box, nominal part (ppm/C) | at most 10 | 2.44 | 4.19 | 5.24 | tc |
| curv_tc_box_typical, stretch (ppm/C) | at most 5 | 2.44 | | | tc |
| curv_trim_step, each of the 15 steps (%) | 0.36 to 0.44 | 0.401 to 0.425 | 0.401 to 0.424 | 0.402 to 0.426 | tc |
| curv_vref_untrimmed, 3 sigma (%) | -2.5 to 2.5 | 1.61 | 1.54 | 1.78 | untrimmed |
| curv_vref_trimmed at 27 C, 3 sigma (%) | -0.6 to 0.6 | 0.34 | -0.35 | -0.34 | trim |
| curv_vref_code0_nominal, at -40, 27 and 125 C (%) | -0.2 to 0.2 | -0.029 | -0.041 | -0.056 | untrimmed |
| curv_line (mV, 2.7 to 3.6 V, pin at the corner's VDD) | at most 3 | 0.16 | 0.20 | 0.14 | line |
| curv_supply_current, added, with the pin's pull-down (uA) | at most 5, tt | 3.63 | | | top |
| curv_startup, 10 us ramp (us) | at most 50 | 21.4 | 31.8 | 18.9 | startup |
| curv_buffer_pm (deg) | at least 55 | 73.6 | 77.5 | 68.7 | loop |
| curv_vref_noise_rms, against mode 0 | at most 1.10 | 1.018 | 0.999 | 1.034 | noise |
| curv_vref_noise_1khz, against mode 0 | at most 1.10 | 1.018 | 0.999 | 1.034 | noise |
| curv_production_trim_code, test's code less the trim bench's, 27 C | 0 | 0 | 0 | 0 | production |
| curv_production_vbe, VBE on ATEST at 27 C (mV) | 690 to 710 | 700.2 | 701.0 | 699.5 | production |
| curv_pin_open, curv_pin_low_level, curv_pin_high_level, curv_pin_held (mV) | at most 0.1 | below 0.00001 | below 0.00001 | below 0.00001 | curv_pin |
| curv_pin_threshold_rise (% of VDD) | at most 70 | 53.3 | 56.3 | 52.5 | curv_pin |
| curv_pin_threshold_fall (% of VDD) | at least 30 | 41.2 | 37.9 | 42.9 | curv_pin |

The testswitch rows hold for the PTAT and bias channels. Selecting the VBE channel charges ATEST's load from Q3, so VREF can fail testswitch_vref and the bias outputs are disturbed until that load has charged; nothing on the die should rely on VREF or IBIAS while the test channel is switched.

The other test-port rows of `signoff/scabgr.toml` (clamps, channels, the VDDL cycle, the dropout and the reset) are met at every corner with wide margins. Each drawn cell is also judged alone, with DRC, LVS and extraction, in a configuration of its own (the sign-off run of .ci/run on the final version, at tt, ss_cold and ff_hot). The core in `signoff/scabgr_core.toml` gives a core current of +1.7 %, -8.2 % and +13.2 % against 5 uA scaled by absolute temperature (row core_current, -20 to 20 %). The buffer in `signoff/scabgr_buffer.toml`, biased by the core's schematic, has a phase margin of 73.5, 77.3 and 68.6 degrees into 10 pF (at least 55). The bias outputs in `signoff/scabgr_bias.toml`, fed by the core's schematic, read +1.7 %, -8.0 % and +13.1 % against 5 uA scaled by absolute temperature at mid-compliance (-20 to 20 %).

The PSRR stretch row is missed. Its loss is the core's gate line pg, whose impedance of about 49 kohm meets the capacitance of the lines and junctions on it, and three recorded attempts in doc/notes.md did not come within 8 dB of it. `make crossings` runs each block's shortest bench at twelve crossings of the ranges outside CI (doc/crossings.md). Rows miss there at a few crossings: ibias_ptat where low resistors meet -40 C, vddl_threshold at fs_cold and ss_cold_3v6, and at the two sf crossings vref_code0_nominal, curv_vref_code0_nominal and curv_tc_box, where a process shift of VBE is trimmed with a PTAT step (15.2 ppm/C in mode 1 at code +1). Each stands listed in `signoff/pending`, which CI prints.

The box TC rows above are for the nominal part. `make tc-mismatch` (run B, doc/tc_mismatch.md, 2026-12-26) trims each of 30 fixed-seed samples a corner at 27 C to its own code and sweeps it from -40 to 125 C, with the same four cells extracted. In mode 0 the mean is 26.9 to 28.2 ppm/C at the three corners and mean + 3 sigma 41.2 to 44.4 ppm/C (worst sample 37.1). With CURV high the mean falls to 15.0 to 16.3 ppm/C, but mean + 3 sigma stays at 40.0 to 41.7 ppm/C (worst sample 33.9), since a trim at 27 C turns a constant error into a slope and cannot see the spread of delta-VBE's slope. Every sample meets the specification's 60 ppm/C, and none of the three recorded attempts in doc/notes.md brought mode 0 to the project's aim of 30 ppm/C at mean + 3 sigma with the specification's 3x3 array.

The noise bench (`.noise` with the sparse solver, run A) gives VREF 8.3 to 8.7 uV/rtHz at 10 Hz, 905 to 917 nV/rtHz at 1 kHz, 111 to 122 uV rms from 10 Hz to 100 kHz and 369 to 387 uV peak to peak from 0.1 to 10 Hz (6.6 sigma) in mode 0 at the three corners. Q1, the eight Q2 units, the core's PMOS mirror and its NMOS pair make about 80 % of the power, each multiplied by about Rcor/R on its way to VREF. Mode 1's rms is 0.999 to 1.034 times mode 0's on the same part. The datasheet has the table by device group.

The Verilog-A model (model/scabgr_model.va) is fitted to the blocks at each corner by the model bench and agrees with the macro's transistors within 0.11 mV from -40 to 125 C in both modes. `make trim-record` runs the trim search on it over 1000 virtual parts a corner and mode (doc/trim_record.md). The controller passes its own self-checking bench in Icarus (ctrl_sim) and goes through the stock OpenROAD flow on sky130hd (ctrl_flow, flow/ctrl/). The sign-off run plants six faults, which it must catch: a slip in the control wiring, one in the layout of the core, one in the output branch that moves the nominal part's code-0 VREF, one in the wiring of the curvature mode, a CURV receiver without its pull-down, and one in the logic. doc/datasheet.md describes the macro for an integrator, with its area, noise and production test.

## Drawn cells

Four cells are drawn by the Magic scripts in layout/ (`make layout`), and every bench simulates them extracted. Their areas are the bounding boxes that signoff reports, against the device footprint that `python3 -m scabgr.area` adds up.

| Cell | Size (um) | Area (um2) | Area against device footprint | Configuration |
|---|---|---|---|---|
| ptat_core | 201.8 x 229.3 | 46,280 | 4.32 | scabgr_core |
| startup | 168.9 x 58.6 | 9,894 | 4.20 | scabgr_core |
| vref_buffer | 106.9 x 130.2 | 13,925 | 1.05 | scabgr_buffer |
| bias_out | 123.8 x 134.4 | 16,643 | 1.41 | scabgr_bias |

ptat_core holds the 3x3 pnp array around Q1, the NMOS pair and cascodes in ABBA rows in one p-well over deep n-well, the PMOS mirror in ABBA over BAAB rows and the R units side by side between dummies. The deep n-well sits on VDD through one R unit, so its net (dnw) can be checked against the p-well (e1) in the benches. vref_buffer has its input pair in ABBA order with end dummies in its own n-well, the NMOS load in ABBA order, and Cc as a MIM over the output stage. bias_out has the five copies in four point-symmetric rows of 25 um fingers with end dummies, over a row of their cascodes.

![ptat_core](doc/layout_ptat_core.png)

![startup](doc/layout_startup.png)

![vref_buffer](doc/layout_vref_buffer.png)

![bias_out](doc/layout_bias_out.png)

## Running it

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, Icarus Verilog, OpenVAF, Magic, KLayout, the OpenROAD flow scripts in $FLOW_HOME and Python 3 with numpy and pytest (matplotlib for the plots). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make top     # the whole macro at typical, with its controller in d_cosim
make test    # installs the Python packages, runs pytest, then signoff run on every configuration in signoff/
```

Either command builds what it reads first, the generated netlists and the GDS of the drawn cells, so both work first on a fresh clone. `make test` took 20.5 minutes on 8 cores (1228 s, .ci/run of 6c9f076 on a clean clone with an empty HOME, S5 in doc/notes.md). While designing, one bench at one corner is `make sim BENCH=line CORNER=ss_cold`. Longer records stay outside CI: `make tc-mismatch` (the trimmed TC over 30 samples a corner, about two hours on seven cores), `make knee-record` (the same samples at tt for the curvature mode's knees, under two hours on two cores), `make trim-record`, `make crossings` and `make plots`. `make ctrl-sim` and `make ctrl-flow` run the controller's bench and flow without signoff.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the analog top scabgr.spice; out_branch.spice is typed out by gen_out_branch.py, and curv_input.spice, the CURV receiver, is the top's last instance so that it draws its mismatch after every other block |
| rtl/ | scabgr_ctrl.sv, the serial test controller |
| model/ | scabgr_model.va, the Verilog-A model |
| flow/ | flow/ctrl: config.mk, SDC and timing script of the controller in the stock OpenROAD flow |
| layout/ | Magic scripts of the drawn cells (ptat_core.tcl, startup.tcl, vref_buffer.tcl, bias_out.tcl), their shared drawing helpers (draw.tcl), and png.py, which draws their pictures |
| benches/ | ngspice decks, the command benches (trim.py, tc.py, noise.py, production.py, which runs the production test through the serial port, and model.py with its block decks in benches/model), the records outside CI (tc_mismatch.py, knee_record.py, trim_record.py), the controller's bench (ctrl_sim) and flow runner (ctrl_flow.sh), the stimulus generators with their generated .inc files, and the crossings (crossings.toml, crossings.py) |
| scabgr/ | measurements (box TC, settling, overshoot, phase margin, trim search), the figures of the benches' waveforms (post.py), the model's fits (modelfit.py), the flow's figures (ctrl_flow.py), the area estimate (area.py), the wrdata reader and the deck builder of the command benches |
| tests/ | pytest tests of the measurements and of the crossings script; tests/cases holds their inputs, tests/faults the planted faults |
| signoff/ | scabgr.toml (the whole macro), scabgr_core.toml, scabgr_buffer.toml and scabgr_bias.toml (the drawn cells alone), the locked limits of these and of the blocks still to be drawn, and the pending list |
| doc/ | datasheet.md with its plots, design_review.rst, notes.md, the records crossings.md, tc_mismatch.md, knee_spread.toml and trim_record.md, and the pictures of the drawn cells |

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V | Analog rail |
| VDDL | supply | 1.62 to 1.98 V, may be 0 | Logic rail of the controller and the shifter inputs |
| VREF | output | VDD | Buffered reference, 1.2287 V at code 0, 1.2078 V with CURV high; drives capacitive loads up to 10 pF and no DC current, since its output stage sources only 2.4 I0 |
| IBIAS[3:0] | output | VDD | 5 uA at 27 C, PTAT, sourced; compliance 0.3 V to VDD - 0.7 V |
| ATEST | analog | VDD | Test channel, released in normal mode |
| TRIM[3:0] | input | VDD | Trim code, two's complement, 0000 is the untrimmed centre; static |
| CURV | input | VDD | High for the curvature-corrected mode; static, with a pull-down of about 1 uA, so an open pin is mode 0 |
| SCK, SDI, SLATCH | input | VDDL | Serial port, SDI shifted in MSB first on the rising edge of SCK |
| RST_N | input | VDDL | Reset, low while VDDL rises and for at least 1 us after |
| SDO | output | VDDL | MSB of the shift register |

The TRIM pins and CURV are in the VDD domain, so the trim and the mode hold while VDDL is down. CURV is read by a Schmitt trigger (curv_input) that switches near half of VDD, so the usual CMOS levels (0.7 VDD and above high, 0.3 VDD and below low) give the same VREF as the rails. The test word, shifted in MSB first and latched by a rising SCK edge with SLATCH high, is:

| Bits | Field | Meaning |
|---|---|---|
| 1:0 | sel | 00 normal, ATEST released; 01 VBE; 10 PTAT across 4R; 11 bias copy |
| 2 | trim_ovr | 1 takes the trim from trim_val, 0 from TRIM[3:0] |
| 6:3 | trim_val | Override code, two's complement |
| 7 | su_off | Start-up off, core clamped to zero current, string top and VREF discharged |
