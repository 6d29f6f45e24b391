* line: VREF over the supply range at the corner's process and temperature
.include macro_static.spice

.control
dc vsrc 2.7 3.6 0.05
let vref_change_mv = 1000*(vecmax(v(vref))-vecmin(v(vref)))
let vref_low_v = v(vref)[0]
let vref_high_v = v(vref)[length(v(vref))-1]
print vref_change_mv vref_low_v vref_high_v

* saturation margins of the core at the bottom of the range
alter vsrc dc = 2.7
op
let margin = vector(10)
let margin[0] = abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin[1] = abs(@m.xdut.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin[2] = abs(@m.xdut.xcore.xmc1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin[3] = abs(@m.xdut.xcore.xmc2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmc2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin[4] = abs(@m.xdut.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[5] = abs(@m.xdut.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[6] = abs(@m.xdut.xcore.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[7] = abs(@m.xdut.xcore.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[8] = abs(@m.xdut.xbranch.xmo.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xbranch.xmo.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin[9] = abs(@m.xdut.xbranch.xmoc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xbranch.xmoc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
print margin
let sat_margin_mv = 1000*vecmin(margin)
print sat_margin_mv
.endc
.end
