* Magic's forms: continuation lines, scale suffixes, capacitors and other devices
.subckt style e1 B C

* a 1k and a 0.5k wire
R1 E1 E1__n1 1k
R2 E1__n1 E1__t1 0.5K
C1 E1__n1 C 1.2e-15
X1 C B
+ E1__t1 sky130_fd_pr__pnp_05v5_W0p68L0p68
X2 C B E1__n1 B sky130_fd_pr__nfet_01v8 w = 1 l=0.15
.ends style
.end
