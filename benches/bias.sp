* bias: the drawn bias outputs fed by the core, every output at mid-compliance

* the core's cells from their schematics
.include ../spice/ptat_core.spice
.include ../spice/startup.spice

* supply through 10 ohm
vsrc src 0 {vdd}
rsrc src vdd 10

* core and start-up, su_off low, with the string top and VREF held where they settle
xcore vdd 0 pg pcas ng ncas ncas ptat_core
xstartup vdd 0 pg ng stop vref 0 vdd startup
vstop stop 0 1.2
vvref vref 0 1.2

xbias vdd 0 pg pcas ibias0 ibias1 ibias2 ibias3 tcopy bias_out

* outputs and the test copy through ammeters into the middle of the
* compliance range, 0.3 V to VDD - 0.7 V
vmid mid 0 {(vdd - 0.4) / 2}
vib0 ibias0 mid 0
vib1 ibias1 mid 0
vib2 ibias2 mid 0
vib3 ibias3 mid 0
vtcopy tcopy mid 0

* die temperature in kelvin
btemp tk 0 v = temper + 273.15
rtemp tk 0 1meg

.control
set num_threads=1
op
let core_drop_mv = 1000 * (v(xcore.s2) - v(xcore.e2))
if core_drop_mv < 10
  echo "zero-current state: I0*R of the core is $&core_drop_mv mV at the operating point"
  quit 1
end

let ptat_ua = 5 * v(tk) / 300.15
let mid_v = v(mid)
print ptat_ua mid_v
let ibias_ua = i(vib0) * 1e6
let ibias_ptat_err_pct = 100 * (ibias_ua / ptat_ua - 1)
print ibias_ua ibias_ptat_err_pct
let ibias_ua = i(vib1) * 1e6
let ibias_ptat_err_pct = 100 * (ibias_ua / ptat_ua - 1)
print ibias_ua ibias_ptat_err_pct
let ibias_ua = i(vib2) * 1e6
let ibias_ptat_err_pct = 100 * (ibias_ua / ptat_ua - 1)
print ibias_ua ibias_ptat_err_pct
let ibias_ua = i(vib3) * 1e6
let ibias_ptat_err_pct = 100 * (ibias_ua / ptat_ua - 1)
print ibias_ua ibias_ptat_err_pct
let tcopy_ua = i(vtcopy) * 1e6
print tcopy_ua
.endc
.end
