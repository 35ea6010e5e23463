* An inductor, a kind of element that is not read
.subckt unknown_element E1 B C
R1 E1 E1__n1 10
L1 E1__n1 E1__t1 1n
X1 C B E1__t1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends unknown_element
