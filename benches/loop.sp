* loop: loop gain of vref_buffer into 10 pF, biased by the core
.include buffer_loop.spice
.end
