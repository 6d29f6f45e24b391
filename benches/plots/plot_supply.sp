* plot_supply: VREF on a slow supply ramp from 0 to 3.6 V, VDDL at 0, TRIM pins at 0000
.include ../macro_loads.spice
.include ../ctrl_idle.spice
.param ramp_time=2m

* 3.6 V in 2 ms through 10 ohm, slow against the start-up so VREF follows the supply
vsrc src 0 pwl 0 0 {ramp_time} 3.6
rsrc src vdd 10
rsrcl vddl 0 10

* TRIM = 0000
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 0 10k

* CURV pin strapped low: mode 0
rcurv curv 0 10k

* VREF where the ramp passes the corner's supply
.meas tran vref_at_vdd_v find v(vref) at={ramp_time*vdd/3.6}

.save v(src) v(vref) i(vib0)
.tran 1u {ramp_time}
.control
set wr_singlescale
set wr_vecnames
run
wrdata supply.txt v(src) v(vref) i(vib0)
.endc
.end
