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

Every figure below is from the schematic (transistor level, no layout yet), taken from the sign-off run that `make test` starts (`signoff run signoff/scabgr.toml`, 2026-12-25), which writes them to build/signoff/scabgr/spec/values.csv. Rows with samples come from 30 fixed-seed mismatch samples a corner, and the worst end of the 3 sigma range is given; the other rows are nominal.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| vref_typical, vref_corners (V, pins at -5) | 1.14 to 1.26 | 1.2039 | 1.2065 | 1.1915 | top |
| ibias_typical (uA) | 4.5 to 5.5, tt | 5.086 | | | top |
| ibias_ptat (%) | -20 to 20 | 1.73 | -8.11 | 13.13 | top |
| supply_current (uA) | at most 60, tt | 33.4 | | | top |
| vref_untrimmed, 3 sigma (%) | -2.5 to 2.5 | 1.23 | -1.37 | -1.58 | untrimmed |
| vref_trimmed at 27 C, 3 sigma (%) | -0.6 to 0.6 | 0.45 | -0.45 | 0.42 | trim |
| tc_box (ppm/C) | at most 60 | 19.5 | 20.4 | 19.9 | tc |
| tc_box_typical, stretch (ppm/C) | at most 25 | 19.5 | | | tc |
| line (mV, 2.7 to 3.6 V) | at most 3 | 0.15 | 0.21 | 0.12 | line |
| startup, 10 us ramp (us) | at most 50 | 4.5 | 5.5 | 2.5 | startup |
| startup, 1 ms ramp (us) | at most 50 | 0 | 0 | 0 | startup |
| buffer_pm (deg) | at least 55 | 74.5 | 78.4 | 69.4 | loop |
| psrr_10k, stretch (dB) | at least 60 | 40.7 | 38.6 | 41.7 | psrr |
| trim_pins_span (codes) | 7.8 to 8.2 | 8.000 | 8.002 | 7.999 | top |
| release_settle (us) | at most 50 | 6.7 | 7.5 | 5.7 | testmode |
| control_lines (wrong levels) | 0 | 0 | 0 | 0 | ctrl_path |

The PSRR stretch row is missed. Its loss comes from the PMOS gate line of the core, whose VSG moves with VDD above a few hundred hertz, and it is not yet understood. The model, the controller's own benches and the planted faults are not built yet. They and every unmet row stand in `signoff/pending`, which CI prints.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, Icarus Verilog and Python 3 with numpy and pytest. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make top     # the whole macro at typical, with its controller in d_cosim
make test    # installs the Python packages, runs pytest, then signoff run on every configuration in signoff/
```

While designing, one bench at one corner is `make sim BENCH=line CORNER=ss_cold`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the analog top scabgr.spice; out_branch.spice is typed out by gen_out_branch.py |
| rtl/ | scabgr_ctrl.sv, the serial test controller |
| layout/ | Magic scripts of the drawn core (ptat_core.tcl, startup.tcl) and png.py, which draws their pictures |
| benches/ | ngspice decks, the command benches (trim.py, tc.py), post scripts, and the stimulus generators with their generated .inc files |
| scabgr/ | measurements (box TC, settling, phase margin, trim search), the wrdata reader and the deck builder of the command benches |
| tests/ | pytest tests of the measurements; tests/cases holds their hand-written inputs |
| signoff/ | scabgr.toml and scabgr_core.toml (the drawn core), the locked limits they include, and the pending list |
| doc/ | design_review.rst and notes.md |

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
