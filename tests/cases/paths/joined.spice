* Two emitters joined by a resistor of their own
.subckt joined E2 B C
R1 E2 E2__t1 10
R2 E2 E2__t2 10
R3 E2__t1 E2__t2 20
X1 C B E2__t1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 C B E2__t2 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends joined
