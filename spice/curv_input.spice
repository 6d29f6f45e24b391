* curv_input: receiver of the CURV pin, in the VDD domain

.subckt curv_input vdd vss curv cb qb

* pull-down, so that an open pin reads as mode 0: 0.5 to 2.4 uA with the gates at vdd, ten
* w = 0.42, l = 8 devices in series since the kit's NMOS stops at l = 8
xmpd1 curv vdd pd1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpd2 pd1 vdd pd2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpd3 pd2 vdd pd3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpd4 pd3 vdd pd4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpd5 pd4 vdd pd5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpd6 pd5 vdd pd6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpd7 pd6 vdd pd7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpd8 pd7 vdd pd8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpd9 pd8 vdd pd9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpd10 pd9 vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Schmitt trigger: the mode switches at 52 to 56 % of VDD on a rising pin and 36 to 45 % on a
* falling one over the crossings, so 0.3 and 0.7 VDD leave cb at a rail. The input stacks
* are L = 4 to hold the current with the pin near VDD/2 to a few uA.
xmsn1 cb curv sn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn2 sn curv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn3 vdd cb sn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsp1 cb curv sp vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp2 sp curv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp3 vss cb sp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* full-swing line for the base drive, the kit's small inverter since it drives two gates only
xmi1 ci cb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmi2 ci cb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6

* bases of Q5 in out_branch: low in mode 1, vdd in mode 0. Their base current, up to about
* 0.5 uA, crosses this NMOS, which at 40 um drops about 20 uV and moves VREF by less. The PMOS
* only holds the bases at vdd against leakage in mode 0, so it is the small inverter's.
xmq1 qb ci vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xmq2 qb ci vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6

* wire loads
cw_curv curv vss 40f
cw_qb qb vss 20f

.ends curv_input
