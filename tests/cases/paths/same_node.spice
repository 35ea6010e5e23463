* One emitter on the port node itself and one behind 10 ohm
.subckt same_node E2 B C
X1 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
R1 E2 E2__t2 10
X2 C B E2__t2 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends same_node
