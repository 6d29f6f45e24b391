* startup: state-sensing start-up of the PTAT core, with the su_off clamps

.subckt startup vdd vss pg ng stop vref su_off su_offb

* sense copy, 0.6 I0, at least twice the sink at every corner and supply
xmsc sense pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=16 nf=3 ad=17.4 as=17.4 pd=66 ps=66

* sink, 320 um of channel: 0.4 to 1 uA over corners and supply, below the copy
xms1 sense vdd k1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.22 as=0.22 pd=2.1 ps=2.1
xms2 k1 vdd k2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.22 as=0.22 pd=2.1 ps=2.1
xms3 k2 vdd k3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.22 as=0.22 pd=2.1 ps=2.1
xms4 k3 vdd k4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.22 as=0.22 pd=2.1 ps=2.1
xms5 k4 vdd k5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.22 as=0.22 pd=2.1 ps=2.1
xms6 k5 vdd k6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.22 as=0.22 pd=2.1 ps=2.1
xms7 k6 vdd k7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.22 as=0.22 pd=2.1 ps=2.1
xms8 k7 vdd k8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.22 as=0.22 pd=2.1 ps=2.1
xms9 k8 vdd k9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.22 as=0.22 pd=2.1 ps=2.1
xms10 k9 vdd k10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.22 as=0.22 pd=2.1 ps=2.1
xms11 k10 vdd k11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.22 as=0.22 pd=2.1 ps=2.1
xms12 k11 vdd k12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.22 as=0.22 pd=2.1 ps=2.1
xms13 k12 vdd k13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.22 as=0.22 pd=2.1 ps=2.1
xms14 k13 vdd k14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.22 as=0.22 pd=2.1 ps=2.1
xms15 k14 vdd k15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.22 as=0.22 pd=2.1 ps=2.1
xms16 k15 vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.22 as=0.22 pd=2.1 ps=2.1

* holds sense low through a fast ramp, 20x the coupling of the gates on it
xcs sense vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* injector, switched off by su_off
* W/L = 1/48 holds it to 1 to 3 uA, below I0 at every corner, so the gate line
* comes up from below and VREF does not overshoot on a ramp or a release.
xmsw inj su_off vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
xminj ng sense inj vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* su_off clamps: gate lines off, sense low for the restart
xmcn ng su_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmcp pg su_offb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmcs sense su_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* discharge of the string top and of VREF (10 pF in about 1 us)
xmds stop su_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmdv vref su_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6

.ends startup
