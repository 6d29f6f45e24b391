* ptat_core, extracted by Magic
.subckt ptat_core vdd vss pg pcas ng ncas pl
.ends
