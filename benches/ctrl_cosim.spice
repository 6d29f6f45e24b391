* scabgr_ctrl in Icarus, driven from the tester pins and driving the shifter inputs

* serial pins driven by the die's logic at the VDDL level, 500 ohm and 0.4 pF a pin
* With the 1.5 ns source edges this gives about 1.3 ns from 10 to 90 %, inside the
* cell library's 1.5 ns; 2 kohm and 1 pF gave 4.4 ns, which the controller's flow can't meet.
rsck sck_src sck 500
rsdi sdi_src sdi 500
rslatch slatch_src slatch 500
rrst_n rst_n_src rstn_l 500
csck sck 0 0.4p
csdi sdi 0 0.4p
cslatch slatch 0 0.4p
crst_n rstn_l 0 0.4p

* controller in Icarus
* One threshold, because adc_bridge gives X between in_low and in_high, and
* Icarus counts both 0 to X and X to 1 as rising clock edges.
apins [sck sdi slatch rstn_l] [d_sck d_sdi d_slatch d_rst_n] pin_in
.model pin_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=0.2n fall_delay=0.2n
actrl [d_sck d_sdi d_slatch d_rst_n] [d_sdo d_sel1 d_sel0 d_ovr d_tv3 d_tv2 d_tv1 d_tv0 d_su_off] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/scabgr_ctrl.vvp"] delay=0.5n
aouts [d_sel1 d_sel0 d_ovr d_tv3 d_tv2 d_tv1 d_tv0 d_su_off] [u_sel1 u_sel0 u_ovr u_tv3 u_tv2 u_tv1 u_tv0 u_su_off] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n

* The controller's output drivers run from VDDL, so each bridge output is scaled
* by v(vddl) to let the lines collapse with the rail as they would on the die.
bsel0 s_sel0 0 v = v(u_sel0) * v(vddl)
bsel1 s_sel1 0 v = v(u_sel1) * v(vddl)
bovr s_ovr 0 v = v(u_ovr) * v(vddl)
btv0 s_tv0 0 v = v(u_tv0) * v(vddl)
btv1 s_tv1 0 v = v(u_tv1) * v(vddl)
btv2 s_tv2 0 v = v(u_tv2) * v(vddl)
btv3 s_tv3 0 v = v(u_tv3) * v(vddl)
bsu_off s_su_off 0 v = v(u_su_off) * v(vddl)
rsel0 s_sel0 sel0_l 2k
rsel1 s_sel1 sel1_l 2k
rovr s_ovr ovr_l 2k
rtv0 s_tv0 tv0_l 2k
rtv1 s_tv1 tv1_l 2k
rtv2 s_tv2 tv2_l 2k
rtv3 s_tv3 tv3_l 2k
rsu_off s_su_off suoff_l 2k
