* loop: loop gain of vref_buffer into 10 pF, biased by the core

* supply through a 10 ohm source impedance
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 10

* core; the start-up block is not in this deck, so a nodeset picks the working state
xcore vdd 0 pg pcas ng ncas ptat_core
.nodeset v(pg)={vdd-1.25} v(pcas)={vdd-1.6} v(ng)=1.45 v(ncas)=1.7

* reference string at trim code 0, so the buffer sees the tree's own source impedance
xbranch vdd 0 pg pcas 0 0 0 0 vdd vdd vdd vdd stop tap vbe out_branch

* buffer into 10 pF
xbuf vdd 0 pg pcas tap fb vref vref_buffer
cload vref 0 10p

* bias outputs loaded near mid-compliance, test copy off
xbias vdd 0 pg pcas ibias0 ibias1 ibias2 ibias3 tcopy 0 vdd bias_out
rl0 ibias0 0 240k
rl1 ibias1 0 240k
rl2 ibias2 0 240k
rl3 ibias3 0 240k
rlt tcopy 0 240k

* loop break on the feedback line: the inductor closes the loop at DC only,
* and the capacitor carries the injected signal onto fb
lbreak vref fb 1e6
cbreak fb inject 1e3
vinject inject 0 dc 0 ac 1

.control
save v(vref) v(fb)
ac dec 40 10 1e9
let loop_gain = -v(vref)/v(fb)
wrdata loop_gain.txt loop_gain
.endc

.end
