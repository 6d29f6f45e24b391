# Worst setup and hold slack of the routed controller at one library corner
read_liberty $::env(CTRL_LIBERTY)
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_SPEF)

# Missing delays, unclocked registers and loops print warnings, which fail the bench.
check_setup

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
