* plot_release: the testmode bench, with VREF and IBIAS0 written out for the su_off release
.include ../testmode.sp

* This block runs after the stimulus' own, which has already run the transient.
.control
set wr_singlescale
set wr_vecnames
wrdata release_plot.txt v(vref) i(vib0)
.endc
.end
