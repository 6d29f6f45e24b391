* test_mux: ATEST channel switches

.subckt test_mux vdd vss vbe tcopy atest sel0 sel0b sel1 sel1b

* channel decode, L = 2 so that a change of sel draws no sharp supply pulse
xmd1a en_vbe sel0b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1b en_vbe sel1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1c d1 sel0b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1d en_vbe sel1 d1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2a en_ptat sel0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2b en_ptat sel1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2c d2 sel0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2d en_ptat sel1b d2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3a en_bias sel0b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3b en_bias sel1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3c d3 sel0b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3d en_bias sel1b d3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable complements
xme1n en_vbeb en_vbe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme1p en_vbeb en_vbe vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xme2n en_ptatb en_ptat vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme2p en_ptatb en_ptat vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xme3n en_biasb en_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme3p en_biasb en_bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBE channel, L = 1 um to keep the off leakage from vbe under 0.1 nA at 125 C
xmsvn vbe en_vbe atest vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsvp vbe en_vbeb atest vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* test copy steering
* The copy flows into 4R unless the bias channel is selected, and then into
* ATEST. Its drain moves by up to a volt between the two, and its cascode's
* overlap carries that edge onto pcas and so into the four outputs. Two slow
* NANDs, a = not(en_biasb and d) and d = not(en_bias and a), ramp each switch
* over about half a microsecond, and the switch being opened only starts to
* turn off once the other is on, so the copy's drain never floats or steps.
xsdn tcopy d ptat vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=5 ps=5
xsan tcopy a atest vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsap tcopy ab atest vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xanp1 a en_biasb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xanp2 a d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xann1 a en_biasb an vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xann2 an d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xca a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdnp1 d en_bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdnp2 d a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdnn1 d en_bias dn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdnn2 dn a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd d vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xabn ab a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xabp ab a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PTAT channel: ATEST senses the top of 4R through its own switch
xmsan ptat en_ptat atest vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsap ptat en_ptatb atest vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 4R: 44 units of the core's R unit, so the PTAT reading tracks R
xr1 ptat r1 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr8 r7 r8 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr9 r8 r9 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr10 r9 r10 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr11 r10 r11 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr12 r11 r12 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr13 r12 r13 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr14 r13 r14 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr15 r14 r15 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr16 r15 r16 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr17 r16 r17 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr18 r17 r18 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr19 r18 r19 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr20 r19 r20 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr21 r20 r21 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr22 r21 r22 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr23 r22 r23 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr24 r23 r24 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr25 r24 r25 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr26 r25 r26 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr27 r26 r27 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr28 r27 r28 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr29 r28 r29 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr30 r29 r30 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr31 r30 r31 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr32 r31 r32 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr33 r32 r33 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr34 r33 r34 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr35 r34 r35 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr36 r35 r36 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr37 r36 r37 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr38 r37 r38 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr39 r38 r39 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr40 r39 r40 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr41 r40 r41 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr42 r41 r42 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr43 r42 r43 vss sky130_fd_pr__res_high_po w=3 l=7.76
xr44 r43 vss vss sky130_fd_pr__res_high_po w=3 l=7.76

* wire loads
cw_vbe vbe vss 40f
cw_tcopy tcopy vss 40f
cw_atest atest vss 100f

.ends test_mux
