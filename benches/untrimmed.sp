* untrimmed: VREF at code 0 against the nominal
.include macro_static.spice
.include nominal.spice
vnominal nominal 0 {vref_nominal}
rnominal nominal 0 1meg

.control
op
let vref_err_pct = 100*(v(vref)-v(nominal))/v(nominal)
let vref_v = v(vref)
print vref_err_pct vref_v
.endc
.end
