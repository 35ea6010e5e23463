* mim_array_s stand-in: one top plate port short of the bench
.subckt mim_array_s T0 T1 T2 B VSS
Xt0 T0 B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xt1 T1 B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xt2 T2 B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends mim_array_s
