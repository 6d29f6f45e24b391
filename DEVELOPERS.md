# Working on scabgr

## Circuits

Every block is one hand-written subcircuit under spice/, with kit devices only and the reason for each size beside the device. The one exception is level_shift_rstn, the RST_N shifter, which sits beside level_shift in spice/level_shift.spice so that the two stay equal apart from the devices that make it flip last. signoff/scabgr.toml names that file as its schematic. The string of out_branch is typed out by spice/gen_out_branch.py: edit the script and run `make netlists`. Give every MOS its junction areas, keep estimated wire loads on the long nets of a block until it is drawn, and never put m= on a subcircuit of our own. Every kit device draws its mismatch in the order in which the macro is expanded, so a device added to a block changes the samples of every block after it. curv_input, the CURV pin's receiver, is therefore the last instance of spice/scabgr.spice, and a new block should go after it.

PMOS devices that see more than about 1 V of VSD must stay out of the 2 to 4 um length bin, whose ss model draws percent-level impact-ionisation current (see doc/notes.md).

## Layout

The PTAT cell, its start-up, the VREF buffer and the bias outputs are drawn. Each has a script beside its netlist in layout/ (ptat_core.tcl, startup.tcl, vref_buffer.tcl, bias_out.tcl), which uses the helpers of layout/draw.tcl to place the kit's own device layouts with Magic's sky130 generators and to draw the wires between them on a fixed grid. `make layout` builds their GDS into build/layout/, which is never committed, and `make pictures` remakes doc/layout_CELL.png from it.

| Cell | Size (um) | Area (um2) | Device footprint (um2) | Arrangement |
|---|---|---|---|---|
| ptat_core | 201.8 x 229.3 | 46,280 | 10,724 | pnp 3x3 with Q1 at the centre, pair and cascodes in ABBA rows in a p-well over deep n-well, PMOS mirror in ABBA over BAAB rows, R units side by side with end dummies, the deep n-well's R unit on its own |
| startup | 168.9 x 58.6 | 9,894 | 2,356 | one row: PMOS devices in their n-well, sink chain and clamps in a p-tap ring, the MIM |
| vref_buffer | 106.9 x 130.2 | 13,925 | 13,269 | vdd well with xm7, xm5 and xm8 in rows of 20 um fingers under Cc; the pair in ABBA order with end dummies in its own well on tail; one NMOS row with the load in ABBA order, xm6, the preset devices and Rz |
| bias_out | 123.8 x 134.4 | 16,643 | 11,823 | the five copies in four point-symmetric rows of 25 um fingers with end dummies, the cascodes in a row under them, the output MIMs over the top row |

Areas are the bounding boxes that `signoff run` of each cell's configuration reports, and footprints are those of `python3 -m scabgr.area`. The buffer's sizes are set once, in the table at the top of its script, which must follow spice/vref_buffer.spice.

The pins of the drawn cells are labelled in their top cells, and so are the inner nets that a bench may read:

| Cell | Inner nets |
|---|---|
| ptat_core | d1, d2, y1, y2, e1, e2, s2, eb, dnw |
| startup | sense |
| vref_buffer | tail, d1, d2, y7, cz, dds |
| bias_out | y0 to y4, the copies' drains |

signoff/scabgr_core.toml judges DRC, LVS and extraction of the core's two cells and runs the core bench on them alone. signoff/scabgr_buffer.toml and signoff/scabgr_bias.toml do the same for the buffer (the buffer bench, its loop into 10 pF) and the bias outputs (the bias bench, every output at mid-compliance), with the core from its schematics. signoff/scabgr.toml gives all four cells their layout key, so every bench simulates the extracted cells. A change to a drawn cell's schematic needs the same change in its script, or LVS fails. Devices are renumbered in the extracted netlist, so a bench must not probe a device inside these cells. It reads the labelled nets instead.

## Benches

Decks in benches/ include macro_static.spice (VDDL down, TRIM pins and the CURV pin from parameters) or macro_loads.spice with the controller in ctrl_cosim.spice. The untrimmed, trim, tc, line and top benches give the curvature mode's figures from the same run, with the CURV source moved by alter, under names that start with curv_. The tester sequences of top, testmode and ctrl_path are typed out by their *_stim.py scripts into *_stim.inc, which are committed; `make netlists` remakes them and compiles the controller for d_cosim. Run one bench at one corner while designing: `make sim BENCH=startup CORNER=ss_cold`.

The curv_pin bench solves VREF with the CURV pin open (100 Mohm to VDD), at 0.3 and 0.7 VDD and held at 2.7 V under a 3.6 V supply, each against the pin at a rail, and finds the pin's switching points on a slow triangle, where the receiver's output cb crosses VDD/2.

The production bench (benches/production.py) runs the datasheet's production test through the serial port, one transient a mode on benches/macro_tester.spice, which straps the TRIM pins to 0000 and CURV to the rail that curv_b names from power-up. The script types out its own tester waveforms with scabgr/stimulus.py and hands them to deck.build as extra netlist lines. Each mode needs an ngspice run of its own, because d_cosim loses Icarus on a reset. It then finds each mode's code again with the trim bench's search on macro_static.spice, so test_code_diff compares the two on the same part. A transient of 331 us costs a little over a minute, nearly all of it in the seventeen serial words, since every SCK edge and every event of the controller restarts the time step. The dwell after a word costs little.

The release_order bench ramps VDDL under a held reset and reads each shifter's latch nodes x and xb, since the hold keeps the outputs low until the release. The drawn shifters must keep those two nets labelled.

The noise bench (benches/noise.py) runs .noise on the whole macro with the sparse solver and `set sqrnoise`, and scabgr/noise.py sorts ngspice's per-device list into groups. Devices of the extracted core are sorted by their labelled nets. A second mode of the output branch is one more entry in the bench's MODES, whose suffix goes on every figure. `python3 -m scabgr.noise RUN_FOLDER` prints the table of one run.

Figures that need the waveforms (settling, overshoot, phase margin) come from scabgr/post.py, which signoff runs after the deck as `python3 -m scabgr.post BENCH`. No bench reaches the working point through a nodeset or .ic on the core's nets. The static decks include benches/core_on.spice, which stops the run when the operating point lands on the zero-current state, and buffer_loop.spice (the body of loop.sp and buffer.sp) and core_loop.sp carry the same check.

`make crossings` runs each block's shortest bench at the crossings of benches/crossings.toml, outside CI, and writes doc/crossings.md. Run it after any change to a circuit.

Every operating point of the whole macro is solved from scratch by gmin stepping, about 3 s at one corner, and a DC sweep does not help, since each of its points falls back to the same stepping. The trim bench in both modes, and the tc bench in mode 0, therefore find the code by a search (trim_search_next in scabgr/measure.py) that solves code 0, predicts the code from the step, and solves the codes that straddle the nominal, each round a run of its own from the same sample. The tc bench solves all sixteen codes of mode 1, whose steps it judges. VREF rises with the code, so the search gives the code and error of a sweep of all sixteen. Rows with samples or several corners multiply a bench's time, and so does a [[fault]], which reruns its row at every corner with the cores divided among the faults. Aim a fault at the shortest bench whose row shows it.

The nominal VREF in benches/nominal.spice is the tc bench's vref_code0_v at tt, and that of the curvature mode is its curv_vref_code0_v. Each changes only when the circuit moves its mode's zero-TC point, and then every error figure of that mode moves with it.

## Model

model/scabgr_model.va is the macro's Verilog-A model, compiled by OpenVAF into each run folder. The model bench (benches/model.py) runs the core with the output branch at code 0 and a copy of the mirror, then the core with the buffer on a fixed input, over -40 to 125 C at the corner. It fits VBE, the string's drop, I0, the buffer's offset and the curvature mode's difference from mode 0 at code 0 (a line and two smooth hinges), compiles the model, and sweeps the model and the whole macro in both modes at code 0 and at the model's own trim code. The fitted card is left in the run folder as scabgr_fit.spice. OpenVAF has no discrete events, so the trim pins are read through tanh steps and the model has no state. A virtual part of a record takes its own errors as instance parameters: part_offset at VREF, part_scale of the PTAT drop, and part_knee0 and part_knee1, which move the hinges' knees in kelvin.

## Records outside CI

`make tc-mismatch` runs the tc bench over 30 mismatch samples at each corner (signoff's fixed seeds), each sample trimmed at 27 C to its own code in both modes, and writes doc/tc_mismatch.md with every sample's code, trimmed error and box TC. It also splits each sample's untrimmed error into a constant and a PTAT part (scabgr/tcrecord.py) and writes the spread of the two into doc/tc_mismatch.toml. It took about two hours on seven cores, beside other runs; `JOBS=N` sets how many runs go at once.

`make knee-record` runs the tc bench again over the same 30 samples at tt only, two at a time (1 h 48 min beside other runs), since mismatch does not follow the process corner. It takes each sample's code-0 curve of mode 1 less that of mode 0, against the same difference of the nominal part, and fits it with a line and the model's two hinges with their knees free (knee_shifts in scabgr/tcrecord.py). The spread of the knee shifts goes into doc/knee_spread.toml.

`make trim-record` runs the model bench at the three corners, draws 1000 parts a corner and mode from the split, gives every mode-1 part its own knee shifts from doc/knee_spread.toml (so run `make tc-mismatch` and `make knee-record` first), trims each on the model and writes doc/trim_record.md.

`make crossings` is the fourth record, described under Benches.

## Controller

rtl/scabgr_ctrl.sv is simulated three ways: in Icarus alone by benches/ctrl_sim.sh (a self-checking testbench with its own model of the register map, `make ctrl-sim`), inside the macro through d_cosim in top, testmode and ctrl_path, and through the stock OpenROAD flow by ctrl_flow. The benches' serial pins change with SCK's falling edge, with 1.5 ns source edges through 500 ohm and 0.4 pF, as the die's own logic drives them.

## Measurements and their tests

A measurement in scabgr/ is product code. Its tests in tests/ use small inputs that we write into tests/cases/, and each measurement has:

- a signal with a known answer, tight enough to catch a factor of 2, a swapped edge or a swapped sign;
- unequal values in both orders wherever it picks a worst or a best;
- a missing or garbled input, which must raise.

A test that fails stays in, listed as a miss in signoff/pending with its reason. Files taken from elsewhere go in tests/fixtures/.
