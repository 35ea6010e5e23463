* mim_array_s stand-in: cut off in the middle of a device line
.subckt mim_array_s T0 T1 T2 T3 B VSS
Xt0 T0 B sky130_fd_pr__cap_mim_m3_1 w=10 l=
