* Two cells, the second with a 25 ohm path
.subckt first E1 B C
R1 E1 E1__t1 12
X1 C B E1__t1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends first
.subckt second E1 B C
R1 E1 E1__t1 25
X1 C B E1__t1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends second
