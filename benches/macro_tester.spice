* scabgr with its controller on the tester: TRIM pins at 0000, CURV tied to a rail by curv_b
.include macro_loads.spice
.include ctrl_cosim.spice

* supplies through their source impedance
rvdd vdd_src vdd 10
rvddl vddl_src vddl 10

* TRIM pins strapped to 0000
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 0 10k

* CURV strapped to VDD (curv_b = 1) or VSS (0), so it follows the supply from power-up
ecurv curvsrc 0 vdd 0 {curv_b}
rcurv curvsrc curv 10k
