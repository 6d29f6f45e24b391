* top: the whole macro with its controller after a supply ramp, TRIM pins at -5, then an override to +3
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

* die temperature, for the PTAT reference of the bias outputs
btemp temp_c 0 v = temper
rtemp temp_c 0 1meg

.control
save vdd vddl vref ibias0 ibias1 ibias2 ibias3 temp_c i(vvdd) i(vvddl) i(vib0) i(vib1) i(vib2) i(vib3)
save xdut.xbranch.u94 xdut.xbranch.u95
tran 10n 170u 0 200n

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
.endc
.end
