* plot_line: VREF over the supply range, TRIM pins at 0000
.include ../macro_static.spice

.control
set wr_singlescale
set wr_vecnames
dc vsrc 2.7 3.6 0.05
wrdata line.txt v(vref)
let vref_change_mv = 1000*(vecmax(v(vref))-vecmin(v(vref)))
print vref_change_mv
.endc
.end
