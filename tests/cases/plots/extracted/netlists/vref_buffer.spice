* vref_buffer, extracted by Magic
.subckt vref_buffer vdd vss pg pcas inp fb vref su_off su_offb
.ends
