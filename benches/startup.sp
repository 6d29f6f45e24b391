* startup: VDD ramp with VDDL at 0, TRIM pins at code -5
.include macro_loads.spice
.include ctrl_idle.spice
.param ramp=10u curv_b=0

* supply ramp through 10 ohm
vsrc src 0 pwl 0 0 {ramp} {vdd}
rsrc src vdd 10
rsrcl vddl 0 10

* TRIM = 1011, tied to the rails
rtrim0 trim0 vdd 10k
rtrim1 trim1 vdd 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vdd 10k

* CURV pin tied to a rail through 10 kohm, vss unless curv_b = 1
ecurv curvsrc 0 vdd 0 {curv_b}
rcurv curvsrc curv 10k

.save v(src) v(vref) v(xdut.xcore.dnw) v(xdut.xcore.e1)
.tran 0.2u {ramp+400u}
.control
run
wrdata startup.txt v(src) v(vref)

* The deep n-well must stay at or above the p-well (e1) throughout. The check
* starts once the source passes 0.1 V, since before that both nets sit within
* microvolts of 0 V.
let dnw_gap = v(xdut.xcore.dnw) - v(xdut.xcore.e1)
meas tran supply_live when v(src)=0.1 rise=1
meas tran dnw_gap_least min dnw_gap from=$&supply_live
let dnw_margin_mv = 1000 * dnw_gap_least
print dnw_margin_mv
.endc
.end
