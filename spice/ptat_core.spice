* ptat_core: self-biased delta-VBE cell, I0 = VT*ln(8)/R, 5 uA a leg at 27 C

.subckt ptat_core vdd vss pg pcas ng ncas pl

* pnp array, 3x3 with q1 at the centre
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R: 11 string units, the same unit as Rcor so the ratio holds over corners
xr1 s2 r1 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr8 r7 r8 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr9 r8 r9 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr10 r9 r10 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr11 r10 e2 vss sky130_fd_pr__res_high_po w=3 l=7.76

* NMOS pair in an isolated p-well tied to e1 (no body effect)
* W*L = 1600 um2 for 2.9 mV of offset at VREF (1 sigma), W/L = 25 for weak inversion
xm1 d1 ng e1 e1 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=8 nf=8 ad=58 as=58 pd=216 ps=216
xm2 d2 ng s2 e1 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=8 nf=8 ad=58 as=58 pd=216 ps=216

* NMOS cascodes, same well; wide so their VGS stays near the pair's
xmc1 ng ncas d1 e1 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 nf=4 ad=29 as=29 pd=116 ps=116
xmc2 pg ncas d2 e1 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 nf=4 ad=29 as=29 pd=116 ps=116

* cascode gate shift: Rb of 51 kohm in one body puts the cascode gates I0*Rb = 0.25 V above the gate line
xrb ncas ng vss sky130_fd_pr__res_high_po w=1 l=156

* deep n-well under the pair, on VDD
* The p-well (e1) sees about 0.7 pF of junction to the deep n-well, which the
* extraction carries. The well is tied to VDD through one R unit, which keeps it
* a net of its own (dnw) so that a bench can check it stays above e1.
xrdnw vdd dnw vss sky130_fd_pr__res_high_po w=3 l=7.76

* PMOS mirror, W*L = 1600 um2 and Vov 0.14 V at ss_cold
* Four 25 um fingers, as drawn and as every copy of I0, so the copies match.
xmp1 y1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116
xmp2 y2 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116

* PMOS cascodes, wide for headroom; L = 4 because the ss model of the 2 to 4 um bin
* gives several percent of impact-ionisation current at 2 V
* xmpc1 drains into pl, which the level above joins to ncas. A bench can break
* the core's positive-feedback loop there to measure its gain.
xmpc1 pl pcas y1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=23 as=23 pd=88 ps=88
xmpc2 pg pcas y2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=23 as=23 pd=88 ps=88

* PMOS cascode bias leg: a long diode, strongly inverted, puts pcas about 0.37 V
* below pg at tt, which is the VSD left to the mirror devices
xmpb pcas pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.4 as=1.2 pd=9 ps=9
xmnb pcas ng eb e1 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=8 nf=2 ad=14.5 as=14.5 pd=58 ps=58
xqb vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends ptat_core
