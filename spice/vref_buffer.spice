* vref_buffer: unity-gain two-stage Miller buffer for VREF, 10 pF load

.subckt vref_buffer vdd vss pg pcas inp fb vref su_off su_offb

* tail, 0.6 I0 (3 uA at tt)
* No cascode here: the tail keeps only about 0.36 V of VSD at ss_cold.
xm5 tail pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=16 nf=3 ad=17.4 as=17.4 pd=66 ps=66

* input pair, own n-well tied to the tail
* W/L = 100 for weak inversion at tt and ss (moderate at ff_hot). W*L = 900 um2 because at 400 um2 the kit's
* pfet pair alone gave 0.76 mV of offset (1 sigma), more than its Avt predicts.
* Twelve 25 um fingers a side, drawn in ABBA order.
xm1 d1 fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=300 l=3 nf=12 ad=87 as=87 pd=324 ps=324
xm2 d2 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=300 l=3 nf=12 ad=87 as=87 pd=324 ps=324

* mirror load
* W*L = 420 um2 for about 0.5 mV of offset; the mirror pole sits near 2.5 MHz
* Four 17.5 um fingers each, in ABBA order.
xm3 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=70 l=6 nf=4 ad=20.3 as=20.3 pd=78 ps=78
xm4 d2 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=70 l=6 nf=4 ad=20.3 as=20.3 pd=78 ps=78

* second stage
* W/L = 100 at L = 1 gives gm2 of 230 uS with 0.18 pF on d2, and its VGS at 12 uA
* matches the load's at 1.5 uA to within 10 mV
* Drawn in 25 um fingers, which keep the diffusion within 15 um of a tap.
xm6 vref d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=4 ad=29 as=29 pd=108 ps=108

* output current source, 2.4 I0 (12 uA at tt)
* The cascode is L = 4 to stay out of the 2 to 4 um bin, whose ss model draws
* substrate current at a volt or more of VSD. Both are drawn in 20 um fingers.
xm7 y7 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=16 nf=12 ad=69.6 as=69.6 pd=264 ps=264
xm8 vref pcas y7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 nf=10 ad=58 as=58 pd=220 ps=220

* second-stage gate preset while su_off is set
* Left at 0 V, as the discharge of VREF through Cc leaves it, d2 had to climb to VGS
* of xm6 on the first stage's 0.6 I0 after the release, while xm7 slewed VREF past its
* final value (up to 17 % at -40 C). A long PMOS feeds 1 to 1.8 uA into an NMOS diode of
* xm6's length and an eighth of its width, near xm6's own current density, so d2 waits
* near xm6's working VGS at every corner.
* The diode's source switch keeps it off d2 in normal mode. Pulled to VDD instead, d2
* dragged the tail and, through the pair's gates, the tap 0.4 V below ground.
xmpd d2 su_offb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdd d2 d2 dds vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmds dds su_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* Miller compensation
* Cc = 5 pF for a GBW near 0.9 MHz. Rz of about 25 kohm puts the zero in the
* left half plane near 1.5 MHz, where it takes back the phase lost to the mirror
* pole and to the trim tree, whose 100 kohm drives the pair's gate capacitance.
xrz d2 cz vss sky130_fd_pr__res_high_po w=1 l=75
xcc cz vref sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends vref_buffer
