# scabgr: the whole macro at typical, the tests, and the sign-off runs

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: setup top test pytest signoff netlists layout pictures sim crossings trim-record tc-mismatch knee-record clean

# tools that the benches call
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# generated netlists
netlists: spice/out_branch.spice build/ctrl/scabgr_ctrl.vvp benches/ctrl_path_stim.inc benches/top_stim.inc benches/testmode_stim.inc

spice/out_branch.spice: spice/gen_out_branch.py
	$(PYTHON) spice/gen_out_branch.py

# drawn cells: GDS into build/layout, never committed
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := ptat_core startup vref_buffer bias_out
layout: $(CELLS:%=build/layout/%.gds)

# Magic reports a script error and still exits 0, so the old GDS goes first.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1
	test -f $@

# pictures of the drawn cells for the documents
pictures: $(CELLS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# the whole macro at typical: controller, supply ramp, reset, trim pins
top: netlists layout
	signoff sim signoff/scabgr.toml top --corner tt

# one bench at one corner while designing: make sim BENCH=line CORNER=ss_cold
sim: netlists layout
	signoff sim signoff/scabgr.toml $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.md
crossings: netlists layout
	$(PYTHON) benches/crossings.py

# trim search on the model over 1000 virtual parts a corner, outside CI; writes doc/trim_record.md
trim-record: netlists layout
	$(PYTHON) benches/trim_record.py

# tc bench over 30 mismatch samples a corner, each trimmed to its own code, outside CI; writes doc/tc_mismatch.md
tc-mismatch: netlists layout
	$(PYTHON) benches/tc_mismatch.py

# knee shifts of mode 1 over the same samples at tt, outside CI; writes doc/knee_spread.toml
knee-record: netlists layout
	$(PYTHON) benches/knee_record.py

# the datasheet's plots from signoff sim runs, outside CI; writes doc/plot_*.png and doc/plots.md
.PHONY: plots
plots: netlists layout
	$(PYTHON) -m scabgr.plots

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration whole, then the open items; fails if any run failed
signoff: netlists layout
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: setup
	$(MAKE) pytest signoff

clean:
	rm -rf build

# controller for d_cosim, and the generated stimulus of the benches
build/ctrl/scabgr_ctrl.vvp: rtl/scabgr_ctrl.sv
	mkdir -p build/ctrl && iverilog -g2012 -o $@ $<

benches/%_stim.inc: benches/%_stim.py scabgr/stimulus.py
	$(PYTHON) $<

# the controller against its reference model in Icarus, without signoff
.PHONY: ctrl-sim
ctrl-sim:
	mkdir -p build/ctrl_sim
	SIGNOFF_DIR=build/ctrl_sim bash benches/ctrl_sim.sh

# the controller through the stock flow on sky130hd, kept in build/ctrl_flow
.PHONY: ctrl-flow
ctrl-flow:
	mkdir -p build/ctrl_flow
	SIGNOFF_DIR=build/ctrl_flow bash benches/ctrl_flow.sh
