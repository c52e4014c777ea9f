* mim_network.spice - three input units, one feedback unit and a load
.subckt network vss in inn out
xcin0  inn  in   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin1  inn  in   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin2  in   inn  sky130_fd_pr__cap_mim_m3_1
+ w=10 l=10
xcf0   inn  out  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ feedback unit
xcl0   out  vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=5
xpr    inn  inn  well well sky130_fd_pr__pfet_01v8 w=0.42 l=1
cw_out out  vss  30f
cw_inn inn  vss  0.5p
.ends network

.subckt other a b
xc0    a    b    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends other
