* noise test netlist: a core as Magic extracts it, devices renumbered, nets by their labels

.subckt ptat_core vdd vss pg pcas ng ncas pl
X1 d1 ng e1 e1 sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=8
X2 y1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=7.25 pd=50.58
+ as=7.25 ps=50.58 w=25 l=16
XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1 s2 net_146_1_116_8 vss sky130_fd_pr__res_high_po w=3 l=7.76
.ends ptat_core

.subckt startup vdd vss pg ng stop vref su_off su_offb
X1 pg ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends startup
