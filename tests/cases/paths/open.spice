* The second emitter hangs on an island of its own
.subckt open E1 B C
R1 E1 E1__t1 10
X1 C B E1__t1 sky130_fd_pr__pnp_05v5_W3p40L3p40
R2 E1__n9 E1__t2 10
X2 C B E1__t2 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends open
