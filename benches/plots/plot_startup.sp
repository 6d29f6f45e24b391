* plot_startup: VREF and IBIAS0 through a supply ramp, VDDL at 0, TRIM pins at -5
.include ../macro_loads.spice
.include ../ctrl_idle.spice
.param ramp=10u

* supply ramp through 10 ohm
vsrc src 0 pwl 0 0 {ramp} {vdd}
rsrc src vdd 10
rsrcl vddl 0 10

* TRIM = 1011, tied to the rails
rtrim0 trim0 vdd 10k
rtrim1 trim1 vdd 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vdd 10k

.save v(src) v(vref) i(vib0)
.tran 0.2u {ramp+400u}
.control
set wr_singlescale
set wr_vecnames
run
wrdata ramp.txt v(src) v(vref) i(vib0)
let vref_end_v = v(vref)[length(v(vref))-1]
print vref_end_v
.endc
.end
