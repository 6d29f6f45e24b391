* area test file: a device outside any subcircuit

xm0 a b b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.subckt area_one a b
xm1 a b b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends area_one
