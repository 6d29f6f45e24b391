* vddl_detect: VDDL-low sense and hold latch in the VDD domain

.subckt vddl_detect vddl vdd vss rstn_s vddl_low vddl_lowb hold holdb

* VDDL sense, trips where the NMOS sinks the pull-up current
xmsn sense vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up gated by VDDL itself, so it weakens as VDDL rises; L = 40 um
* keeps it under 1 uA with VDDL at 0
xmsp1 sense vddl sp vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp2 sp vddl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense buffer
xmb1n vddl_lowb sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1p vddl_lowb sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2n vddl_low vddl_lowb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2p vddl_low vddl_lowb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold latch, set dominant: holdb = not (vddl_low or (hold and rstn_s))
xmhn1 holdb vddl_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhn2 holdb hold hn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhn3 hn rstn_s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp1 hp hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhp2 hp rstn_s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhp3 holdb vddl_low hp vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold driver, eight force0 inputs and their wire
xmhon hold holdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhop hold holdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The latch must come up released when VDD ramps with VDDL already up, so
* holdb is tied toward vdd and hold toward vss, about 200 fF each.
xchb holdb vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire loads
cw_hold hold vss 60f
cw_holdb holdb vss 20f
cw_vddl_low vddl_low vss 30f

.ends vddl_detect
