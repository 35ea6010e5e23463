* A resistor of 0 ohm
.subckt value_zero E1 B C
R1 E1 E1__t1 0
X1 C B E1__t1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends value_zero
