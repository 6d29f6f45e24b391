# Working on scabgr

## Circuits

Every block is one hand-written subcircuit under spice/, with kit devices only and the reason for each size beside the device. The string of out_branch is typed out by spice/gen_out_branch.py: edit the script and run `make netlists`. Give every MOS its junction areas, keep estimated wire loads on the long nets, and never put m= on a subcircuit of our own.

PMOS devices that see more than about 1 V of VSD must stay out of the 2 to 4 um length bin, whose ss model draws percent-level impact-ionisation current (see doc/notes.md).

## Layout

The PTAT cell and its start-up are drawn. layout/ptat_core.tcl and layout/startup.tcl, with the helpers of layout/draw.tcl, place the kit's own device layouts with Magic's sky130 generators and draw the wires between them on a fixed grid. `make layout` builds build/layout/ptat_core.gds and build/layout/startup.gds, which are never committed, and `make pictures` remakes doc/layout_ptat_core.png and doc/layout_startup.png from them.

| Cell | Size (um) | Area (um2) | Arrangement |
|---|---|---|---|
| ptat_core | 201.8 x 229.3 | 46,280 | pnp 3x3 with Q1 at the centre, pair and cascodes in ABBA rows in a p-well over deep n-well, PMOS mirror in ABBA over BAAB rows, R units side by side with end dummies, the deep n-well's R unit on its own |
| startup | 168.9 x 58.6 | 9,894 | one row: PMOS devices in their n-well, sink chain and clamps in a p-tap ring, the MIM |

signoff/scabgr_core.toml judges their DRC, LVS and extraction and runs the core bench on them alone. signoff/scabgr.toml gives both their layout key, so every bench simulates the extracted cells. A change to either schematic needs the same change in its script, or LVS fails. Devices are renumbered in the extracted netlist, so a bench must not probe a device inside these cells. It reads the labelled nets instead (ptat_core: d1, d2, y1, y2, e1, e2, s2, eb, dnw; startup: sense).

## Benches

Decks in benches/ include macro_static.spice (VDDL down, TRIM pins and the CURV pin from parameters) or macro_loads.spice with the controller in ctrl_cosim.spice. The untrimmed, trim, tc, line and top benches give the curvature mode's figures from the same run, with the CURV source moved by alter, under names that start with curv_. The tester sequences of top, testmode and ctrl_path are typed out by their *_stim.py scripts into *_stim.inc, which are committed; `make netlists` remakes them and compiles the controller for d_cosim. Run one bench at one corner while designing: `make sim BENCH=startup CORNER=ss_cold`.

Figures that need the waveforms (settling, overshoot, phase margin) come from scabgr/post.py, which signoff runs after the deck as `python3 -m scabgr.post BENCH`. No bench reaches the working point through a nodeset or .ic on the core's nets. The static decks include benches/core_on.spice, which stops the run when the operating point lands on the zero-current state, and loop.sp and core_loop.sp carry the same check.

`make crossings` runs each block's shortest bench at the crossings of benches/crossings.toml, outside CI, and writes doc/crossings.md. Run it after any change to a circuit.

The nominal VREF in benches/nominal.spice is the tc bench's vref_code0_v at tt, and that of the curvature mode is its curv_vref_code0_v. Each changes only when the circuit moves its mode's zero-TC point, and then every error figure of that mode moves with it.

## Model

model/scabgr_model.va is the macro's Verilog-A model, compiled by OpenVAF into each run folder. The model bench (benches/model.py) runs the core with the output branch at code 0 and a copy of the mirror, then the core with the buffer on a fixed input, over -40 to 125 C at the corner. It fits VBE, the string's drop, I0, the buffer's offset and the curvature mode's difference from mode 0 at code 0 (a line and two smooth hinges), compiles the model, and sweeps the model and the whole macro in both modes at code 0 and at the model's own trim code. The fitted card is left in the run folder as scabgr_fit.spice. OpenVAF has no discrete events, so the trim pins are read through tanh steps and the model has no state.

`make trim-record` runs the model and untrimmed benches at the three corners, draws 1000 parts a corner from the untrimmed spread, trims each on the model and writes doc/trim_record.md. It is too long for CI.

## Controller

rtl/scabgr_ctrl.sv is simulated three ways: in Icarus alone by benches/ctrl_sim.sh (a self-checking testbench with its own model of the register map, `make ctrl-sim`), inside the macro through d_cosim in top, testmode and ctrl_path, and through the stock OpenROAD flow by ctrl_flow. The benches' serial pins change with SCK's falling edge, with 1.5 ns source edges through 500 ohm and 0.4 pF, as the die's own logic drives them.

## Measurements and their tests

A measurement in scabgr/ is product code. Its tests in tests/ use small inputs that we write into tests/cases/, and each measurement has:

- a signal with a known answer, tight enough to catch a factor of 2, a swapped edge or a swapped sign;
- unequal values in both orders wherever it picks a worst or a best;
- a missing or garbled input, which must raise.

A test that fails stays in, listed as a miss in signoff/pending with its reason. Files taken from elsewhere go in tests/fixtures/.
