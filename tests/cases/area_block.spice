* area test block: one of each kind of kit device

.subckt area_block a b
xm1 a b b b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1 as=1 pd=1 ps=1
xm2 a b b b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xr1 a b b sky130_fd_pr__res_high_po w=3 l=10
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xq1 b b a sky130_fd_pr__pnp_05v5_W3p40L3p40
cw a b 50f
.ends area_block
