* Two emitters behind a shared 5 ohm, the first one nearer
.subckt shared E1 E2 B C
R1 E2 E2__n1 5
R2 E2__n1 E2__t1 10
R3 E2__n1 E2__t2 40
X1 C B E2__t1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 C B E2__t2 sky130_fd_pr__pnp_05v5_W3p40L3p40
R4 E1 E1__t1 7
X3 C B E1__t1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends shared
