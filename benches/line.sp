* line: VREF over the supply range at the corner's process and temperature, in both modes
.include macro_static.spice

* VDSAT replicas
* Each core device and the output copy has a copy here at the same size, with
* all four terminals forced to the real device's node voltages, so its VDSAT is
* the schematic device's at this corner and bias. The devices of a drawn cell
* are renumbered on extraction and cannot be probed.
ed1 rd1 0 xdut.xcore.d1 0 1
ed2 rd2 0 xdut.xcore.d2 0 1
ee1 re1 0 xdut.xcore.e1 0 1
es2 rs2 0 xdut.xcore.s2 0 1
eng rng 0 xdut.ng 0 1
encas rncas 0 xdut.ncas 0 1
epg rpg 0 xdut.pg 0 1
epcas rpcas 0 xdut.pcas 0 1
ey1 ry1 0 xdut.xcore.y1 0 1
ey2 ry2 0 xdut.xcore.y2 0 1
ey ry 0 xdut.xbranch.y 0 1
estop rstop 0 xdut.stop 0 1
evdd rvdd 0 vdd 0 1
xrm1 rd1 rng re1 re1 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=8 nf=8 ad=58 as=58 pd=216 ps=216
xrm2 rd2 rng rs2 re1 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=8 nf=8 ad=58 as=58 pd=216 ps=216
xrmc1 rng rncas rd1 re1 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 nf=4 ad=29 as=29 pd=116 ps=116
xrmc2 rpg rncas rd2 re1 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 nf=4 ad=29 as=29 pd=116 ps=116
xrmp1 ry1 rpg rvdd rvdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116
xrmp2 ry2 rpg rvdd rvdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116
xrmpc1 rncas rpcas ry1 rvdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=23 as=23 pd=88 ps=88
xrmpc2 rpg rpcas ry2 rvdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=23 as=23 pd=88 ps=88
xrmo ry rpg rvdd rvdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116
xrmoc rstop rpcas ry rvdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=23 as=23 pd=88 ps=88

.control
let vdd_v = v(src)
set curv_high = "$&vdd_v"
dc vsrc 2.7 3.6 0.05
let vref_change_mv = 1000*(vecmax(v(vref))-vecmin(v(vref)))
let vref_low_v = v(vref)[0]
let vref_high_v = v(vref)[length(v(vref))-1]
print vref_change_mv vref_low_v vref_high_v

* saturation margins of the replicas at the bottom of the range
alter vsrc dc = 2.7
op
let margin = vector(10)
let margin[0] = abs(@m.xrm1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xrm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin[1] = abs(@m.xrm2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xrm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin[2] = abs(@m.xrmc1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xrmc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin[3] = abs(@m.xrmc2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xrmc2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin[4] = abs(@m.xrmp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xrmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[5] = abs(@m.xrmp2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xrmp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[6] = abs(@m.xrmpc1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xrmpc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[7] = abs(@m.xrmpc2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xrmpc2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[8] = abs(@m.xrmo.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xrmo.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[9] = abs(@m.xrmoc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xrmoc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
print margin
let sat_margin_mv = 1000*vecmin(margin)
print sat_margin_mv

* the same sweep with CURV high, its pin at the corner's supply
alter vcurv dc = $curv_high
dc vsrc 2.7 3.6 0.05
let curv_vref_change_mv = 1000*(vecmax(v(vref))-vecmin(v(vref)))
print curv_vref_change_mv
.endc
.end
