* untrimmed: VREF at code 0 against the nominal, in both modes of the output branch
.include macro_static.spice
.include nominal.spice
vnominal nominal 0 {vref_nominal}
rnominal nominal 0 1meg
vnominalc nominalc 0 {vref_nominal_curv}
rnominalc nominalc 0 1meg

.control
* the operating point of benches/core_on.spice is code 0 in mode 0
let vref_err_pct = 100*(v(vref)-v(nominal))/v(nominal)
let vref_v = v(vref)
print vref_err_pct vref_v

* CURV high on the same sample
let vdd_v = v(src)
alter vcurv dc = $&vdd_v
op
let curv_vref_err_pct = 100*(v(vref)-v(nominalc))/v(nominalc)
let curv_vref_v = v(vref)
print curv_vref_err_pct curv_vref_v
.endc
.end
