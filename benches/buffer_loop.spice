* the buffer's loop gain into 10 pF, biased by the core, broken at its feedback input

.include core_loads.spice
xcore vdd 0 pg pcas ng ncas ncas ptat_core

* buffer into 10 pF
xbuf vdd 0 pg pcas tap fb vref 0 vdd vref_buffer

* loop break on the feedback line: the inductor closes the loop at DC only,
* and the capacitor carries the injected signal onto fb
lbreak vref fb 1e6
cbreak fb inject 1e3
vinject inject 0 dc 0 ac 1

.control
op
let core_drop_mv = 1000 * (v(xcore.s2) - v(xcore.e2))
if core_drop_mv < 10
  echo "zero-current state: I0*R of the core is $&core_drop_mv mV at the operating point"
  quit 1
end
save v(vref) v(fb)
ac dec 40 10 1e9
let loop_gain = -v(vref)/v(fb)
wrdata loop_gain.txt loop_gain
.endc
