* level_shift: VDDL to VDD shifter with forced outputs, and the RST_N shifter built from it

.subckt level_shift vddl vdd vss in force0 force1 out outb

* input inverter on vddl, 2:1 for a mid-rail threshold at 1.62 V
xmin inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip inb in vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-downs, W/L = 8 to overpower the pull-ups with VDDL at 1.62 V
xmn1 xb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 x inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pull-ups, minimum width so the pull-downs win at ss_cold
xmp1 xb x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp2 x xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The latch is pulled to x high at power-up so that it never idles between the
* rails with VDDL down, and a RST_N shifter reads high when VDDL rises. Only xb
* has its capacitor, to vss, because one from x to vdd drew a 0.3 mA spike from
* the supply on every falling input.
xcxb xb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* force0 gate, y = x and not force0
* Every gate on vdd below is L = 2, so that its edges draw no sharp pulse from the
* supply. Behind 10 ohm such pulses reached the bias outputs as kicks of up to 15 %.
xmya y xb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmyb y force0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmyc ya xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmyd y force0 ya vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* force1 gate, z = not (y or force1)
xmza z y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmzb z force1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmzc za y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmzd z force1 za vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output drivers, weak for the same reason; the lines are static in use
xmon out z vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmop out z vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmobn outb out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmobp outb out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_in in vss 20f
cw_out out vss 30f
cw_outb outb vss 30f

.ends level_shift

.subckt level_shift_rstn vddl vdd vss in force0 force1 out outb

* The RST_N shifter. Its low reading releases the hold, so its latch must flip
* after every data shifter's as VDDL rises, or a line glitches high from its
* latch's power-up state. Two changes put it about 0.1 V of VDDL later at every
* corner and on ramps of 1 us to 1 ms. Everything else matches level_shift.

* input inverter
* At ss and sf, cold, the input PMOS rather than the latch sets the flip, since
* inb only follows VDDL once that PMOS conducts. At L = 1 its threshold sits
* above the data shifters' L = 0.5 device, and 4 um2 of gate keeps it matched.
xmin inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip inb in vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-downs; x's is two of the data shifters' devices in series
xmn1 xb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2a x inb xs vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2b xs inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch, x high at power-up
xmp1 xb x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp2 x xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcxb xb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* force0 gate
xmya y xb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmyb y force0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmyc ya xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmyd y force0 ya vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* force1 gate
xmza z y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmzb z force1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmzc za y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmzd z force1 za vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output drivers
xmon out z vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmop out z vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmobn outb out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmobp outb out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_in in vss 20f
cw_out out vss 30f
cw_outb outb vss 30f

.ends level_shift_rstn
