* scabgr: analog top of the trimmed bandgap bias macro

.include ptat_core.spice
.include startup.spice
.include out_branch.spice
.include vref_buffer.spice
.include bias_out.spice
.include test_mux.spice
.include level_shift.spice
.include vddl_detect.spice
.include trim_select.spice
.include curv_input.spice

.subckt scabgr vdd vss vddl vref ibias0 ibias1 ibias2 ibias3 atest trim0 trim1 trim2 trim3 curv
+ sel0_l sel1_l ovr_l tv0_l tv1_l tv2_l tv3_l suoff_l rstn_l

* reference
xcore vdd vss pg pcas ng ncas ncas ptat_core
xstartup vdd vss pg ng stop vref su_off su_offb startup
xbranch vdd vss pg pcas t0 t1 t2 t3 t0b t1b t2b t3b stop tap vbe cb qb out_branch
xbuffer vdd vss pg pcas tap vref vref su_off su_offb vref_buffer

* bias outputs and test port
xbias vdd vss pg pcas ibias0 ibias1 ibias2 ibias3 tcopy bias_out
xmux vdd vss vbe tcopy atest sel0 sel0b sel1 sel1b test_mux

* control lines from the logic rail
xdetect vddl vdd vss rstn_s vddl_low vddl_lowb hold holdb vddl_detect
xls_sel0 vddl vdd vss sel0_l hold vss sel0 sel0b level_shift
xls_sel1 vddl vdd vss sel1_l hold vss sel1 sel1b level_shift
xls_ovr vddl vdd vss ovr_l hold vss ovr ovrb level_shift
xls_tv0 vddl vdd vss tv0_l hold vss tv0 tv0b level_shift
xls_tv1 vddl vdd vss tv1_l hold vss tv1 tv1b level_shift
xls_tv2 vddl vdd vss tv2_l hold vss tv2 tv2b level_shift
xls_tv3 vddl vdd vss tv3_l hold vss tv3 tv3b level_shift
xls_suoff vddl vdd vss suoff_l hold vss su_off su_offb level_shift

* RST_N reads 1 while VDDL is low, so the hold can only end on a real reset
xls_rstn vddl vdd vss rstn_l vss vddl_low rstn_s rstn_sb level_shift_rstn

* trim lines: the VDD-domain pins unless the test word overrides them
xtrim vdd vss trim0 trim1 trim2 trim3 tv0 tv1 tv2 tv3 ovr ovrb t0 t1 t2 t3 t0b t1b t2b t3b trim_select

* CURV pin receiver, placed last so that its devices draw their mismatch after every other block's
xcurv vdd vss curv cb qb curv_input

* wire loads of the lines that cross the macro
cw_pg pg vss 150f
cw_pcas pcas vss 150f
cw_vref vref vss 100f
cw_tcopy tcopy vss 80f

.ends scabgr
