* scabgr at its pins with its loads

.include ../spice/scabgr.spice

xdut vdd 0 vddl vref ibias0 ibias1 ibias2 ibias3 atest_pin trim0 trim1 trim2 trim3 curv
+ sel0_l sel1_l ovr_l tv0_l tv1_l tv2_l tv3_l suoff_l rstn_l scabgr

* loads: 10 pF on VREF, an NMOS diode of a constant-gm stage on each bias output
cload vref 0 10p
vib0 ibias0 ld0 0
vib1 ibias1 ld1 0
vib2 ibias2 ld2 0
vib3 ibias3 ld3 0
xld0 ld0 ld0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=11 ps=11
xld1 ld1 ld1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=11 ps=11
xld2 ld2 ld2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=11 ps=11
xld3 ld3 ld3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=11 ps=11
* ATEST through an ammeter into the tester's 100 Mohm
vatest atest_pin atest 0
ratest atest 0 100meg
