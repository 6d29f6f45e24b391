* testmode: the serial port through the transistors, clamps and release, channels, VDDL and VDD cycles
.include macro_loads.spice
.include ctrl_cosim.spice
.include $ROOT/benches/testmode_stim.inc

* supplies through their source impedance
rvdd vdd_src vdd 10
rvddl vddl_src vddl 10

* TRIM pins strapped to -5 (1011)
rtrim0 trim0 vdd 10k
rtrim1 trim1 vdd 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vdd 10k

* CURV pin strapped low: mode 0
rcurv curv 0 10k

* tester's 1 V force on ATEST through its relay
vforce force 0 1
sforce force atest force_on 0 relay
.model relay sw vt=0.5 vh=0.1 ron=100 roff=1e12
.end
