* mim_array_s stand-in: T0 carries 10 fF more at 1.0 V than at 3.3 V, falling with its bias
.subckt mim_array_s T0 T1 T2 T3 B VSS
Xt0 T0 B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xt1 T1 B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xt2 T2 B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xt3 T3 B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cbias T0 B C='10f*(3.3 - v(T0, B))/2.3'
.ends mim_array_s
