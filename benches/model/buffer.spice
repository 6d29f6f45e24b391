* model fit: the buffer on the core's bias lines, its input from a source at the code-0 tap

vsrc src 0 dc {vdd}
rsrc src vdd 10

xcore vdd 0 pg pcas ng ncas ncas ptat_core
xstartup vdd 0 pg ng stop vref 0 vdd startup
vstop stop 0 1.2
xbuffer vdd 0 pg pcas inp vref vref 0 vdd vref_buffer
* moved to the code-0 tap at 27 C by the bench
vinp inp 0 1.2
cload vref 0 10p

.option reltol=1e-5 vntol=1e-8
