* A resistor of -10 ohm
.subckt value_negative E1 B C
R1 E1 E1__t1 -10
X1 C B E1__t1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends value_negative
