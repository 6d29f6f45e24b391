* ctrl_path: serial port, level shifters, VDDL hold and trim selection of the whole macro
.include macro_loads.spice
.include ctrl_cosim.spice
.include $ROOT/benches/ctrl_path_stim.inc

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
.end
