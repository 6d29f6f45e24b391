* plot_startup: the startup bench, with IBIAS0 written out as well
.include ../startup.sp
.save i(vib0)

* This block runs after the bench's own, which has already run the transient.
.control
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(src) v(vref) i(vib0)
let vref_end_v = v(vref)[length(v(vref))-1]
print vref_end_v
.endc
.end
