* Two resistors in parallel
.subckt parallel E1 B C
R1 E1 E1__t1 30
R2 E1__t1 E1 30
X1 C B E1__t1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends parallel
