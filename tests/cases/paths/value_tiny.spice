* A resistor of 1 milliohm, just above zero
.subckt value_tiny E1 B C
R1 E1 E1__t1 1m
X1 C B E1__t1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends value_tiny
