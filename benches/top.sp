* top: the whole macro with its controller after a supply ramp, TRIM pins at -5, then an override to +3, then CURV high
.include macro_loads.spice
.include ctrl_cosim.spice
.include $ROOT/benches/top_stim.inc

* supplies through their source impedance
rvdd vdd_src vdd 10
rvddl vddl_src vddl 10

* TRIM pins strapped to -5 (1011)
rtrim0 trim0 vdd 10k
rtrim1 trim1 vdd 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vdd 10k

* CURV pin low until 162 us, then at VDD through 10 kohm
vcurv curvsrc 0 pwl(0 0 162u 0 162.002u {vdd})
rcurv curvsrc curv 10k

* die temperature, for the PTAT reference of the bias outputs
btemp temp_c 0 v = temper
rtemp temp_c 0 1meg

.control
save vdd vddl vref ibias0 ibias1 ibias2 ibias3 temp_c i(vvdd) i(vvddl) i(vib0) i(vib1) i(vib2) i(vib3) i(vcurv)
save xdut.xbranch.u94 xdut.xbranch.u95
tran 10n 185u 0 200n

* pins at -5: VREF, bias outputs and quiescent current after start-up and reset
meas tran vref_pins avg v(vref) from=95u to=100u
meas tran ib0 avg i(vib0) from=90u to=100u
meas tran ib1 avg i(vib1) from=90u to=100u
meas tran ib2 avg i(vib2) from=90u to=100u
meas tran ib3 avg i(vib3) from=90u to=100u
meas tran idd avg i(vvdd) from=90u to=100u
meas tran iddl avg i(vvddl) from=90u to=100u
meas tran temp_run avg v(temp_c) from=90u to=100u

* serial override to +3 at 102 us
meas tran vref_override avg v(vref) from=155u to=160u
meas tran unit_low avg v(xdut.xbranch.u94) from=155u to=160u
meas tran unit_high avg v(xdut.xbranch.u95) from=155u to=160u

* supply current just before and well after CURV goes high at 162 us, the pin's pull-down
* counted as supply current, since a pin tied high takes it from VDD
meas tran idd_before avg i(vvdd) from=152u to=160u
meas tran iddl_before avg i(vvddl) from=152u to=160u
meas tran ib0_before avg i(vib0) from=152u to=160u
meas tran ib1_before avg i(vib1) from=152u to=160u
meas tran ib2_before avg i(vib2) from=152u to=160u
meas tran ib3_before avg i(vib3) from=152u to=160u
meas tran idd_curv avg i(vvdd) from=177u to=185u
meas tran iddl_curv avg i(vvddl) from=177u to=185u
meas tran icurv_curv avg i(vcurv) from=177u to=185u
meas tran ib0_curv avg i(vib0) from=177u to=185u
meas tran ib1_curv avg i(vib1) from=177u to=185u
meas tran ib2_curv avg i(vib2) from=177u to=185u
meas tran ib3_curv avg i(vib3) from=177u to=185u

let vref_v = vref_pins
let ptat_ua = 5 * (temp_run + 273.15) / 300.15
let ibias_ua = ib0 * 1e6
let ibias_ptat_err_pct = 100 * (ibias_ua / ptat_ua - 1)
print ibias_ua ibias_ptat_err_pct
let ibias_ua = ib1 * 1e6
let ibias_ptat_err_pct = 100 * (ibias_ua / ptat_ua - 1)
print ibias_ua ibias_ptat_err_pct
let ibias_ua = ib2 * 1e6
let ibias_ptat_err_pct = 100 * (ibias_ua / ptat_ua - 1)
print ibias_ua ibias_ptat_err_pct
let ibias_ua = ib3 * 1e6
let ibias_ptat_err_pct = 100 * (ibias_ua / ptat_ua - 1)
print ibias_ua ibias_ptat_err_pct
let iq_ua = -(idd + iddl) * 1e6 - (ib0 + ib1 + ib2 + ib3) * 1e6
let trim_span_codes = (vref_override - vref_pins) / (unit_high - unit_low)
print vref_v iq_ua trim_span_codes vref_override

let iq_before_ua = -(idd_before + iddl_before) * 1e6 - (ib0_before + ib1_before + ib2_before + ib3_before) * 1e6
let curv_iq_ua = -(idd_curv + iddl_curv + icurv_curv) * 1e6 - (ib0_curv + ib1_curv + ib2_curv + ib3_curv) * 1e6
let curv_iq_extra_ua = curv_iq_ua - iq_before_ua
print curv_iq_ua curv_iq_extra_ua
.endc
.end
