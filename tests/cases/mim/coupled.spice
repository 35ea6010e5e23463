* mim_array_s stand-in: four kit units and a 50 fF coupling between T0 and T1
.subckt mim_array_s T0 T1 T2 T3 B VSS
Xt0 T0 B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xt1 T1 B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xt2 T2 B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xt3 T3 B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Ccouple T0 T1 50f
.ends mim_array_s
