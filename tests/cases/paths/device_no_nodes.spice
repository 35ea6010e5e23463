* A device line with a model and no nodes
.subckt device_no_nodes E1 B C
R1 E1 E1__t1 10
X1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends device_no_nodes
