* line: VREF over the supply range at the corner's process and temperature
.include macro_static.spice
.include core_vdsat.spice

.control
dc vsrc 2.7 3.6 0.05
let vref_change_mv = 1000*(vecmax(v(vref))-vecmin(v(vref)))
let vref_low_v = v(vref)[0]
let vref_high_v = v(vref)[length(v(vref))-1]
print vref_change_mv vref_low_v vref_high_v

* saturation margins at the bottom of the range, from labelled nets, since the
* devices of a drawn cell are renumbered on extraction
alter vsrc dc = 2.7
op
let margin = vector(10)
let margin[0] = v(xdut.xcore.d1) - v(xdut.xcore.e1) - v(vdsat_xm1)
let margin[1] = v(xdut.xcore.d2) - v(xdut.xcore.s2) - v(vdsat_xm2)
let margin[2] = v(xdut.ng) - v(xdut.xcore.d1) - v(vdsat_xmc1)
let margin[3] = v(xdut.pg) - v(xdut.xcore.d2) - v(vdsat_xmc2)
let margin[4] = v(vdd) - v(xdut.xcore.y1) - v(vdsat_xmp1)
let margin[5] = v(vdd) - v(xdut.xcore.y2) - v(vdsat_xmp2)
let margin[6] = v(xdut.xcore.y1) - v(xdut.ncas) - v(vdsat_xmpc1)
let margin[7] = v(xdut.xcore.y2) - v(xdut.pg) - v(vdsat_xmpc2)
let margin[8] = v(vdd) - v(xdut.xbranch.y) - v(vdsat_xmo)
let margin[9] = v(xdut.xbranch.y) - v(xdut.stop) - v(vdsat_xmoc)
print margin
let sat_margin_mv = 1000*vecmin(margin)
print sat_margin_mv
.endc
.end
