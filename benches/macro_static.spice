* scabgr at its pins with VDDL down: normal mode, trim from the TRIM pins

.include macro_loads.spice
.param vddl_on=0 trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=0 curv_b=0

* supplies through their source impedance
vsrc src 0 dc {vdd} ac 1
rsrc src vdd 10
vsrcl srcl 0 {vddl*vddl_on}
rsrcl srcl vddl 10

* TRIM pins, tied through 10 kohm
vtrim0 trimsrc0 0 {vdd*trim_b0}
vtrim1 trimsrc1 0 {vdd*trim_b1}
vtrim2 trimsrc2 0 {vdd*trim_b2}
vtrim3 trimsrc3 0 {vdd*trim_b3}
rtrim0 trimsrc0 trim0 10k
rtrim1 trimsrc1 trim1 10k
rtrim2 trimsrc2 trim2 10k
rtrim3 trimsrc3 trim3 10k

* CURV pin, tied through 10 kohm
vcurv curvsrc 0 {vdd*curv_b}
rcurv curvsrc curv 10k

.include ctrl_idle.spice

* VREF is judged to microvolts, below ngspice's default tolerances
.option reltol=1e-5 vntol=1e-8

.include core_on.spice
