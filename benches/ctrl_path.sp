ctrl_path: serial port, level shifters, VDDL hold and trim selection

* supplies through their source impedance
rvdd vdd_src vdd 10
rvddl vddl_src vddl 10

.include ctrl_cosim.spice

* level shifters
xls_sel0 vddl vdd 0 sel0_l hold 0 sel0 sel0b level_shift
xls_sel1 vddl vdd 0 sel1_l hold 0 sel1 sel1b level_shift
xls_ovr vddl vdd 0 ovr_l hold 0 ovr ovrb level_shift
xls_tv0 vddl vdd 0 tv0_l hold 0 tv0 tv0b level_shift
xls_tv1 vddl vdd 0 tv1_l hold 0 tv1 tv1b level_shift
xls_tv2 vddl vdd 0 tv2_l hold 0 tv2 tv2b level_shift
xls_tv3 vddl vdd 0 tv3_l hold 0 tv3 tv3b level_shift
xls_su_off vddl vdd 0 suoff_l hold 0 su_off su_offb level_shift
xls_rst_n vddl vdd 0 rstn_l 0 vddl_low rstn_s rstn_sb level_shift

* hold and trim selection
xdetect vddl vdd 0 rstn_s vddl_low vddl_lowb hold holdb vddl_detect
xtrim vdd 0 trim0 trim1 trim2 trim3 tv0 tv1 tv2 tv3 ovr ovrb t0 t1 t2 t3 t0b t1b t2b t3b trim_select

* TRIM pins strapped to -5 (1011)
rtrim0 vdd trim0 10k
rtrim1 vdd trim1 10k
rtrim2 0 trim2 10k
rtrim3 vdd trim3 10k

* test mux with the emitter through its source impedance and the copy leg off
xmux vdd 0 vbe tcopy atest sel0 sel0b sel1 sel1b test_mux
vvbe vbe_src 0 0.72
rvbe vbe_src vbe 5k
rtcopy tcopy 0 1meg
catest atest 0 10p

* loads of the next stages: trim tree, start-up switches, bias_out's ten/tenb
ct0 t0 0 150f
ct1 t1 0 150f
ct2 t2 0 150f
ct3 t3 0 150f
ct0b t0b 0 150f
ct1b t1b 0 150f
ct2b t2b 0 150f
ct3b t3b 0 150f
csu_off su_off 0 200f
csu_offb su_offb 0 200f
csel1 sel1 0 100f
csel1b sel1b 0 100f

.control
set num_threads=1
save vdd vddl vvdd#branch vvddl#branch atest
save sel0 sel0b sel1 sel1b ovr ovrb su_off su_offb
save tv0 tv0b tv1 tv1b tv2 tv2b tv3 tv3b
save t0 t0b t1 t1b t2 t2b t3 t3b
save rstn_s rstn_sb vddl_low vddl_lowb hold holdb
.endc

.include $ROOT/benches/ctrl_path_stim.inc


.end
