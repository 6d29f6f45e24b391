* area test file: a block and its variant side by side

.subckt area_one a b
xm1 a b b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends area_one

.subckt area_two a b
xm1 a b c b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
xm2 c b b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=9 l=9
.ends area_two
