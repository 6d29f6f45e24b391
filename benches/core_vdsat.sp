* core_vdsat: VDSAT of the core's pair, cascodes and mirrors and of the output copy at 2.7 V, schematic only
.include macro_static.spice

.control
alter vsrc dc = 2.7
op
let vdsat_xm1 = abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let vdsat_xm2 = abs(@m.xdut.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let vdsat_xmc1 = abs(@m.xdut.xcore.xmc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let vdsat_xmc2 = abs(@m.xdut.xcore.xmc2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let vdsat_xmp1 = abs(@m.xdut.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let vdsat_xmp2 = abs(@m.xdut.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let vdsat_xmpc1 = abs(@m.xdut.xcore.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let vdsat_xmpc2 = abs(@m.xdut.xcore.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let vdsat_xmo = abs(@m.xdut.xbranch.xmo.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let vdsat_xmoc = abs(@m.xdut.xbranch.xmoc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
print vdsat_xm1 vdsat_xm2 vdsat_xmc1 vdsat_xmc2 vdsat_xmp1 vdsat_xmp2 vdsat_xmpc1 vdsat_xmpc2 vdsat_xmo vdsat_xmoc

* the same drains and sources as the line bench reads them, to check its node pairs
let vds_xm1 = abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - (v(xdut.xcore.d1) - v(xdut.xcore.e1))
let vds_xm2 = abs(@m.xdut.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - (v(xdut.xcore.d2) - v(xdut.xcore.s2))
let vds_xmc1 = abs(@m.xdut.xcore.xmc1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - (v(xdut.ng) - v(xdut.xcore.d1))
let vds_xmc2 = abs(@m.xdut.xcore.xmc2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - (v(xdut.pg) - v(xdut.xcore.d2))
let vds_xmp1 = abs(@m.xdut.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - (v(vdd) - v(xdut.xcore.y1))
let vds_xmp2 = abs(@m.xdut.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - (v(vdd) - v(xdut.xcore.y2))
let vds_xmpc1 = abs(@m.xdut.xcore.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - (v(xdut.xcore.y1) - v(xdut.ncas))
let vds_xmpc2 = abs(@m.xdut.xcore.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - (v(xdut.xcore.y2) - v(xdut.pg))
let vds_xmo = abs(@m.xdut.xbranch.xmo.msky130_fd_pr__pfet_g5v0d10v5[vds]) - (v(vdd) - v(xdut.xbranch.y))
let vds_xmoc = abs(@m.xdut.xbranch.xmoc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - (v(xdut.xbranch.y) - v(xdut.stop))
let node_error = vector(10)
let node_error[0] = abs(vds_xm1)
let node_error[1] = abs(vds_xm2)
let node_error[2] = abs(vds_xmc1)
let node_error[3] = abs(vds_xmc2)
let node_error[4] = abs(vds_xmp1)
let node_error[5] = abs(vds_xmp2)
let node_error[6] = abs(vds_xmpc1)
let node_error[7] = abs(vds_xmpc2)
let node_error[8] = abs(vds_xmo)
let node_error[9] = abs(vds_xmoc)
let vds_node_error_mv = 1000 * vecmax(node_error)
print vds_node_error_mv
.endc
.end
