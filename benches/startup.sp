* startup: VDD ramp with VDDL at 0, TRIM pins at code -5
.include macro_loads.spice
.include ctrl_idle.spice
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

.save v(src) v(vref)
.tran 0.2u {ramp+400u}
.control
run
wrdata startup.txt v(src) v(vref)
.endc
.end
