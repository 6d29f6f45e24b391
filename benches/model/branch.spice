* model fit: the core, its start-up and the output branch at code 0, with a copy of the core's mirror

vsrc src 0 dc {vdd}
rsrc src vdd 10

xcore vdd 0 pg pcas ng ncas ncas ptat_core
xstartup vdd 0 pg ng stop vstartup 0 vdd startup
vstartup vstartup 0 1.2
xbranch vdd 0 pg pcas t0 t1 t2 t3 t0b t1b t2b t3b stop tap vbe cb qb out_branch

* CURV through 10 kohm, moved to the mode by the bench
vcurv curvsrc 0 0
rcurv curvsrc curv 10k
xcurv vdd 0 curv cb qb curv_input

* trim lines at code 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt0b t0b 0 {vdd}
vt1b t1b 0 {vdd}
vt2b t2b 0 {vdd}
vt3b t3b 0 {vdd}

* mirror copy as in bias_out, into 1 V through an ammeter
xmcopy ycopy pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116
xccopy icopy pcas ycopy vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=2 ad=23.2 as=23.2 pd=86 ps=86
vcopy icopy 0 1

.option reltol=1e-5 vntol=1e-8
