# scabgr

scabgr is a trimmed bandgap bias macro for a processor die in SKY130. It gives a buffered reference of 1.2287 V into 10 pF, four 5 uA PTAT bias currents for constant-gm biasing, a 4-bit trim in 0.4 % steps, and a serial test port on the 1.8 V logic rail. It runs from a 2.7 to 3.6 V rail over -40 to 125 C and feeds the PLL, the thermal-sense ADC and the I/O calibration blocks.

A self-biased delta-VBE cell makes I0 = VT ln(8)/R with no op-amp. A copy of I0 flows through a string of 109 resistor units over a diode-connected pnp (Q3), so a tap 102 units up sits at VBE + I0 Rcor, where the slopes of VBE and of the PTAT drop cancel. The trim tree picks one of sixteen taps around it, and a two-stage Miller buffer drives the tap onto VREF. R, Rcor and the trim steps are all the same res_high_po unit, so their ratio holds over process and temperature.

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
          | VBE                                            +--------------------+
          +----------------------------------------------->| test_mux (TGs, 4R) |--> ATEST
                                                           +--------------------+
```

## Results

The figures below come from `signoff sim signoff/scabgr.toml` of every bench at its rows' own corners (`-j 5 --out build/sim/datasheet`, 2026-12-25), which runs the same decks, corners and fixed seeds as the sign-off run that `make test` starts. The PTAT cell and its start-up are the drawn core, simulated as extracted from their layouts (capacitance only), and the rest of the macro is schematic. Note that signoff labels every row of this configuration "on the schematic", although its netlists folder shows ptat_core and startup as extracted by Magic. Rows with samples come from 30 fixed-seed mismatch samples a corner, and the worst end of the 3 sigma range is given. The other rows are nominal. The model rows are figures of the Verilog-A model (model_agreement compares it with that schematic and extracted core), and the ctrl rows come from the controller's RTL in Icarus and from its routed layout. The sign-off run of .ci/run on the final version gave the same values.csv, figure for figure.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| vref_typical, vref_corners (V, pins at -5) | 1.14 to 1.26 | 1.2038 | 1.2060 | 1.1920 | top |
| ibias_typical (uA) | 4.5 to 5.5, tt | 5.086 | | | top |
| ibias_ptat (%) | -20 to 20 | 1.73 | -8.21 | 13.22 | top |
| supply_current (uA) | at most 60, tt | 38.5 | | | top |
| vref_untrimmed, 3 sigma (%) | -2.5 to 2.5 | 1.56 | -1.79 | -1.87 | untrimmed |
| vref_trimmed at 27 C, 3 sigma (%) | -0.6 to 0.6 | -0.40 | -0.40 | -0.40 | trim |
| tc_box (ppm/C) | at most 60 | 18.7 | 19.6 | 20.0 | tc |
| tc_box_typical, stretch (ppm/C) | at most 25 | 18.7 | | | tc |
| line (mV, 2.7 to 3.6 V) | at most 3 | 0.15 | 0.20 | 0.13 | line |
| startup, 10 us ramp (us) | at most 50 | 20.6 | 30.7 | 18.2 | startup |
| startup, 1 ms ramp (us) | at most 50 | 0 | 0 | 0 | startup |
| buffer_pm (deg) | at least 55 | 74.4 | 78.2 | 69.4 | loop |
| psrr_10k, stretch (dB) | at least 60 | 39.1 | 37.2 | 40.1 | psrr |
| core_loop_gain, margin below 0 dB (dB) | at least 3 | 5.15 | 5.20 | 5.07 | core_loop |
| core_saturation (mV, at 2.7 V) | at least 0 | 139 | 110 | 179 | line |
| startup_overshoot, both ramps (%) | at most 5 | 0.12 | 0.13 | 0.06 | startup |
| release_overshoot (%) | at most 5 | 0 | 0 | 0 | testmode |
| release_settle (us) | at most 50 | 18.6 | 28.2 | 16.5 | testmode |
| dnw_above_pwell, ramps and release (mV) | at least 0 | 10.4 | 10.3 | 10.8 | startup, testmode |
| testswitch_vref (%) | at most 1 | 0.05 | 0.02 | 0.10 | testswitch |
| testswitch_bias (%) | at most 2 | 1.15 | 1.47 | 0.91 | testswitch |
| trim_pins_span (codes) | 7.8 to 8.2 | 7.999 | 8.001 | 7.999 | top |
| control_lines (wrong levels) | 0 | 0 | 0 | 0 | ctrl_path |
| vddl_threshold (V) | 0.5 to 1.2 | 0.91 | 0.96 | 0.80 | ctrl_path |
| model_agreement (mV, -40 to 125 C) | at most 2 | 0.088 | 0.102 | 0.072 | model |
| model_vref_code0 (mV, model at 27 C against 1.2287 V) | -2 to 2 | -0.01 | 0.21 | -0.14 | model |
| model_tc (ppm/C, model at its trim code) | at most 60 | 19.1 | 20.1 | 20.1 | model |
| ctrl_bench, ctrl_reset (failures, unknown outputs) | 0 | 0, 0 | | | ctrl_sim |
| ctrl_setup_slack, ctrl_hold_slack (ns, slow and fast) | at least 0 | 38.3, 0.31 | | | ctrl_flow |
| ctrl_route (violations) | 0 | 0 | | | ctrl_flow |

The other test-port rows of `signoff/scabgr.toml` (clamps, channels, the VDDL cycle, the dropout and the reset) are met at every corner with wide margins. The drawn core alone, in `signoff/scabgr_core.toml`, gives a core current of +1.9 %, -8.0 % and +13.4 % against 5 uA scaled by absolute temperature (row core_current, -20 to 20 %), with zero DRC errors and an LVS match.

The PSRR stretch row is missed. Its loss is the core's gate line pg, whose impedance of about 49 kohm meets the capacitance of the lines and junctions on it, and three recorded attempts in doc/notes.md did not come within 8 dB of it. `make crossings` runs each block's shortest bench at twelve crossings of the ranges outside CI (doc/crossings.md). One row misses there, ibias_ptat where low resistors meet -40 C, and it stands listed in `signoff/pending`, which CI prints.

The Verilog-A model (model/scabgr_model.va) is fitted to the blocks at each corner by the model bench and agrees with the macro's transistors within 0.1 mV from -40 to 125 C. `make trim-record` runs the trim search on it over 1000 virtual parts a corner (doc/trim_record.md). The controller passes its own self-checking bench in Icarus (ctrl_sim) and goes through the stock OpenROAD flow on sky130hd (ctrl_flow, flow/ctrl/). The sign-off run plants four faults, which it must catch: a slip in the control wiring, one in the layout, one in the output branch that moves a figure of the model, and one in the logic. doc/datasheet.md describes the macro for an integrator, with its area and production test.

## Drawn core

The PTAT cell and its start-up are drawn by the Magic scripts in layout/ (`make layout`). ptat_core is 201.8 x 229.3 um, with the 3x3 pnp array around Q1, the NMOS pair and cascodes in ABBA rows in one p-well over deep n-well, the PMOS mirror in ABBA over BAAB rows and the R units side by side between dummies. startup is one row of 168.9 x 58.6 um. The deep n-well sits on VDD through one R unit, so its net (dnw) can be checked against the p-well (e1) in the benches.

![ptat_core](doc/layout_ptat_core.png)

![startup](doc/layout_startup.png)

## Running it

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, Icarus Verilog, OpenVAF, Magic, KLayout, the OpenROAD flow scripts in $FLOW_HOME and Python 3 with numpy and pytest (matplotlib for the plots). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make top     # the whole macro at typical, with its controller in d_cosim
make test    # installs the Python packages, runs pytest, then signoff run on every configuration in signoff/
```

While designing, one bench at one corner is `make sim BENCH=line CORNER=ss_cold`. Longer records stay outside CI: `make crossings`, `make trim-record` and `make plots`. `make ctrl-sim` and `make ctrl-flow` run the controller's bench and flow without signoff.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the analog top scabgr.spice; out_branch.spice is typed out by gen_out_branch.py |
| rtl/ | scabgr_ctrl.sv, the serial test controller |
| model/ | scabgr_model.va, the Verilog-A model |
| flow/ | flow/ctrl: config.mk, SDC and timing script of the controller in the stock OpenROAD flow |
| layout/ | Magic scripts of the drawn core (ptat_core.tcl, startup.tcl), their shared drawing helpers (draw.tcl), and png.py, which draws their pictures |
| benches/ | ngspice decks, the command benches (trim.py, tc.py, model.py with its block decks in benches/model), the trim record, the controller's bench (ctrl_sim) and flow runner (ctrl_flow.sh), the stimulus generators with their generated .inc files, and the crossings (crossings.toml, crossings.py) |
| scabgr/ | measurements (box TC, settling, overshoot, phase margin, trim search), the figures of the benches' waveforms (post.py), the model's fits (modelfit.py), the flow's figures (ctrl_flow.py), the area estimate (area.py), the wrdata reader and the deck builder of the command benches |
| tests/ | pytest tests of the measurements and of the crossings script; tests/cases holds their inputs, tests/faults the planted faults |
| signoff/ | scabgr.toml and scabgr_core.toml (the drawn core), the locked limits they include, and the pending list |
| doc/ | datasheet.md with its plots, design_review.rst, notes.md, crossings.md, trim_record.md and the pictures of the drawn cells |

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V | Analog rail |
| VDDL | supply | 1.62 to 1.98 V, may be 0 | Logic rail of the controller and the shifter inputs |
| VREF | output | VDD | Buffered reference, 1.2287 V at code 0 |
| IBIAS[3:0] | output | VDD | 5 uA at 27 C, PTAT, sourced; compliance 0.3 V to VDD - 0.7 V |
| ATEST | analog | VDD | Test channel, released in normal mode |
| TRIM[3:0] | input | VDD | Trim code, two's complement, 0000 is the untrimmed centre; static |
| SCK, SDI, SLATCH | input | VDDL | Serial port, SDI shifted in MSB first on the rising edge of SCK |
| RST_N | input | VDDL | Reset, low while VDDL rises and for at least 1 us after |
| SDO | output | VDDL | MSB of the shift register |

The TRIM pins are in the VDD domain, so the trim holds while VDDL is down. The test word, shifted in MSB first and latched by a rising SCK edge with SLATCH high, is:

| Bits | Field | Meaning |
|---|---|---|
| 1:0 | sel | 00 normal, ATEST released; 01 VBE; 10 PTAT across 4R; 11 bias copy |
| 2 | trim_ovr | 1 takes the trim from trim_val, 0 from TRIM[3:0] |
| 6:3 | trim_val | Override code, two's complement |
| 7 | su_off | Start-up off, core clamped to zero current, string top and VREF discharged |
