* mim_array_s stand-in: no top plate reaches a capacitor
.subckt mim_array_s T0 T1 T2 T3 B VSS
Xd0 B B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xd1 B B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends mim_array_s
