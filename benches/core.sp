* core: the drawn PTAT cell and its start-up alone, core current after a supply ramp

* supply ramp through 10 ohm, su_off low
vsrc src 0 pwl 0 0 10u {vdd}
rsrc src vdd 10

* the two cells; the level above joins pl to ncas
xcore vdd 0 pg pcas ng ncas ncas ptat_core
xstartup vdd 0 pg ng stop vref 0 vdd startup

* next stages on pg and pcas: out_branch's copy, four bias copies, the test
* copy, and the buffer's tail and output source, drained into fixed levels
vout out 0 1.2
vtail tail 0 2.0
xmo yo pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116
xmoc stop pcas yo vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=2 ad=23 as=23 pd=86 ps=86
xm0 y0 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116
xc0 d0 pcas y0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=2 ad=23.2 as=23.2 pd=86 ps=86
xm1 y1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116
xc1 out pcas y1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=2 ad=23.2 as=23.2 pd=86 ps=86
xm2 y2 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116
xc2 out pcas y2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=2 ad=23.2 as=23.2 pd=86 ps=86
xm3 y3 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116
xc3 out pcas y3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=2 ad=23.2 as=23.2 pd=86 ps=86
xm4 y4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 nf=4 ad=29 as=29 pd=116 ps=116
xc4 out pcas y4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=2 ad=23.2 as=23.2 pd=86 ps=86
xm5 tail pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=16 nf=3 ad=17.4 as=17.4 pd=66 ps=66
xm7 y7 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=16 nf=12 ad=69.6 as=69.6 pd=264 ps=264
xm8 out pcas y7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=5 ad=29 as=29 pd=110 ps=110

* the first bias copy is the measurement: an ammeter into 1.2 V
vmeas d0 out 0

* string top: one body with the resistance of the 109 units, their heads
* included (about 1 um of body each), over Q3
xrstring stop vbe 0 sky130_fd_pr__res_high_po w=3 l=983
xq3 0 0 vbe sky130_fd_pr__pnp_05v5_W3p40L3p40

* VREF, which the start-up cell discharges under su_off
cvref vref 0 10p

* die temperature in kelvin
btemp tk 0 v = temper + 273.15
rtemp tk 0 1meg

.control
set num_threads=1
save i(vmeas) v(tk) v(ng) v(pg)
tran 20n 150u 0 100n
meas tran i_early avg i(vmeas) from=110u to=120u
meas tran i_late avg i(vmeas) from=140u to=150u
meas tran t_kelvin avg v(tk) from=140u to=150u

* A run still moving at its end has no core current to judge.
let drift_pct = 100 * abs(i_late / i_early - 1)
if drift_pct > 0.1
  echo "core current still moving: $&drift_pct % over the last 30 us"
  quit 1
end

let i0_ua = i_late * 1e6
let ptat_ua = 5 * t_kelvin / 300.15
let i0_ptat_err_pct = 100 * (i0_ua / ptat_ua - 1)
print i0_ua ptat_ua i0_ptat_err_pct drift_pct
.endc
.end
