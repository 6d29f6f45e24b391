* bias_out: four 5 uA PTAT outputs and the test copy

.subckt bias_out vdd vss pg pcas ibias0 ibias1 ibias2 ibias3 tcopy

* output copies of I0: the core's unit mirror, with an L = 4 cascode because
* the kit's L = 2 pfet draws up to 5% extra drain current from impact
* ionization at ss_cold when the output sits near 0.3 V
* The cascodes are four 20 um fingers, which keeps their diffusion within
* 15 um of a tap.
xm0 y0 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116
xc0 ibias0 pcas y0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=23.2 as=23.2 pd=88 ps=88
xm1 y1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116
xc1 ibias1 pcas y1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=23.2 as=23.2 pd=88 ps=88
xm2 y2 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116
xc2 ibias2 pcas y2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=23.2 as=23.2 pd=88 ps=88
xm3 y3 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116
xc3 ibias3 pcas y3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=23.2 as=23.2 pd=88 ps=88

* test copy, same devices
* It always flows, into 4R or ATEST, which test_mux chooses, so it never leaves
* saturation and never moves charge on pg and pcas.
xm4 y4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116
xc4 tcopy pcas y4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=23.2 as=23.2 pd=88 ps=88

* output filters, about 0.2 pF each
* They take the nanosecond kicks that the test channel's switching and the
* logic's supply edges couple into the outputs, which moved the current into
* a load by 2.1 % in the testswitch bench (tt, drawn cell without them).
xf0 ibias0 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xf1 ibias1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xf2 ibias2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xf3 ibias3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xf4 tcopy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends bias_out
