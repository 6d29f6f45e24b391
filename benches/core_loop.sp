* core_loop: gain of the core's positive-feedback loop at its working point

.include core_loads.spice
xbuf vdd 0 pg pcas tap vref vref 0 vdd vref_buffer

* The loop is opened where the left leg's PMOS cascode (pl) feeds Rb and the
* cascode gates (ncas). That drain is a current source into about 90 kohm, so a
* test current into ncas and an ammeter in pl give the return ratio as the
* current that comes back over the current that enters the load.
xcore vdd 0 pg pcas ng ncas pl ptat_core
vbreak pl ncas dc 0
itest 0 ncas dc 0 ac 1

.control
op
let core_drop_mv = 1000 * (v(xcore.s2) - v(xcore.e2))
if core_drop_mv < 10
  echo "zero-current state: I0*R of the core is $&core_drop_mv mV at the operating point"
  quit 1
end
save vbreak#branch
ac dec 20 1 1e8
let return_ratio = i(vbreak) / (i(vbreak) + 1)
let gain_db = db(return_ratio)
let core_loop_margin_db = -vecmax(gain_db)
let core_loop_dc_db = gain_db[0]
let core_loop_dc_phase_deg = 180 / pi * cph(return_ratio)[0]
print core_loop_margin_db core_loop_dc_db core_loop_dc_phase_deg
.endc

.end
