* A resistor line without its value
.subckt resistor_short E1 B C
R1 E1 E1__t1
X1 C B E1__t1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends resistor_short
