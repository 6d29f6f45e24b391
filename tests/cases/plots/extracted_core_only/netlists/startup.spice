* startup, extracted by Magic
.subckt startup vdd vss pg ng stop vref su_off su_offb
.ends
