* plot_curv: VREF while the CURV pin is switched high and back low with the macro running
.include ../macro_static.spice

* the pin driven through a 10 kohm of its own, with the static source cut off
vswitch switchsrc 0 pwl(0 0 20u 0 20.002u {vdd} 80u {vdd} 80.002u 0)
rswitch switchsrc curv 10k

.control
alter rcurv = 1e15
tran 10n 140u 0 200n
set wr_singlescale
set wr_vecnames
wrdata curv_plot.txt v(vref) v(curv)
.endc
.end
