* ptat_core
.subckt ptat_core vdd vss pg pcas ng ncas pl
.ends
