* Two resistors of the same name
.subckt duplicate E1 B C
R1 E1 E1__n1 10
R1 E1__n1 E1__t1 10
X1 C B E1__t1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends duplicate
