* buffer: loop gain of the drawn vref_buffer into 10 pF, biased by the core

* The configuration supplies the buffer alone, so the core, its start-up and
* the blocks on its lines come from their schematics.
.include ../spice/ptat_core.spice
.include ../spice/startup.spice
.include ../spice/out_branch.spice
.include ../spice/curv_input.spice
.include ../spice/bias_out.spice

.include buffer_loop.spice
.end
