* release_order: VDDL ramped under a held reset, the data shifters' flips against the fall of hold
.include macro_loads.spice

* supplies through their source impedance; VDD first, then VDDL
.param vddl_ramp=10u
vvdd vdd_src 0 pwl(0 0 1u 0 11u {vdd})
rvdd vdd_src vdd 10
vvddl vddl_src 0 pwl(0 0 20u 0 {20u + vddl_ramp} {vddl})
rvddl vddl_src vddl 10

* RST_N held low by the die's logic
rrst_n rstn_l 0 500
crst_n rstn_l 0 0.4p

* Every register resets to 0, and a shifter reading 0 is the one whose latch
* must flip from its power-up state as VDDL rises.
rsel0 sel0_l 0 2k
rsel1 sel1_l 0 2k
rovr ovr_l 0 2k
rtv0 tv0_l 0 2k
rtv1 tv1_l 0 2k
rtv2 tv2_l 0 2k
rtv3 tv3_l 0 2k
rsuoff suoff_l 0 2k

* TRIM pins at code 0
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 0 10k

* CURV pin strapped low: mode 0
rcurv curv 0 10k

* A shifter's flip is read where its latch nodes x and xb cross, since hold
* keeps its output low until the release. The drawn shifters must label x and xb.
.control
set num_threads=1
save vddl xdut.hold xdut.holdb
+ xdut.xls_sel0.x xdut.xls_sel0.xb xdut.xls_sel1.x xdut.xls_sel1.xb
+ xdut.xls_ovr.x xdut.xls_ovr.xb xdut.xls_tv0.x xdut.xls_tv0.xb
+ xdut.xls_tv1.x xdut.xls_tv1.xb xdut.xls_tv2.x xdut.xls_tv2.xb
+ xdut.xls_tv3.x xdut.xls_tv3.xb xdut.xls_suoff.x xdut.xls_suoff.xb
+ xdut.xls_rstn.x xdut.xls_rstn.xb
tran 5n 34u 0 20n

meas tran flip_sel0 find v(vddl) when v(xdut.xls_sel0.x)=v(xdut.xls_sel0.xb) td=15u
meas tran flip_sel1 find v(vddl) when v(xdut.xls_sel1.x)=v(xdut.xls_sel1.xb) td=15u
meas tran flip_ovr find v(vddl) when v(xdut.xls_ovr.x)=v(xdut.xls_ovr.xb) td=15u
meas tran flip_tv0 find v(vddl) when v(xdut.xls_tv0.x)=v(xdut.xls_tv0.xb) td=15u
meas tran flip_tv1 find v(vddl) when v(xdut.xls_tv1.x)=v(xdut.xls_tv1.xb) td=15u
meas tran flip_tv2 find v(vddl) when v(xdut.xls_tv2.x)=v(xdut.xls_tv2.xb) td=15u
meas tran flip_tv3 find v(vddl) when v(xdut.xls_tv3.x)=v(xdut.xls_tv3.xb) td=15u
meas tran flip_suoff find v(vddl) when v(xdut.xls_suoff.x)=v(xdut.xls_suoff.xb) td=15u
let last_data_flip_v = max(max(max(flip_sel0, flip_sel1), max(flip_ovr, flip_tv0)), max(max(flip_tv1, flip_tv2), max(flip_tv3, flip_suoff)))
meas tran rstn_flip_v find v(vddl) when v(xdut.xls_rstn.x)=v(xdut.xls_rstn.xb) td=15u
meas tran release_v find v(vddl) when v(xdut.hold)=v(xdut.holdb) td=15u
let release_margin_mv = 1000 * (release_v - last_data_flip_v)
print last_data_flip_v rstn_flip_v release_v release_margin_mv
.endc
.end
