* bias_out, extracted by Magic
.subckt bias_out vdd vss pg pcas ibias0 ibias1 ibias2 ibias3 tcopy
.ends
