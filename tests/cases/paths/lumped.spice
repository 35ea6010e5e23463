* Both emitters on the port node, as a netlist without wire resistance has them
.subckt lumped E2 B C
X1 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Cw1 E2 C 1e-15
.ends lumped
