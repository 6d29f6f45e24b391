* the core's next stages at their pins: start-up, reference string, bias outputs

* supply through a 10 ohm source impedance
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 10

* start-up, which keeps the operating point off the zero-current state
xstartup vdd 0 pg ng stop vref 0 vdd startup

* reference string at trim code 0, so the buffer sees the tree's own source impedance
xbranch vdd 0 pg pcas 0 0 0 0 vdd vdd vdd vdd stop tap vbe cb qb out_branch
cload vref 0 10p

* CURV through 10 kohm, low unless curv_b = 1
.param curv_b=0
vcurv curvsrc 0 {vdd*curv_b}
rcurv curvsrc curv 10k

* bias outputs and the test copy loaded near mid-compliance
xbias vdd 0 pg pcas ibias0 ibias1 ibias2 ibias3 tcopy bias_out
rl0 ibias0 0 240k
rl1 ibias1 0 240k
rl2 ibias2 0 240k
rl3 ibias3 0 240k
rlt tcopy 0 240k

* CURV receiver, last so that it draws its mismatch after the other blocks
xcurv vdd 0 curv cb qb curv_input
