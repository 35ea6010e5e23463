* pnp_cc8_m schematic stand-in

.subckt pnp_cc8_m E1 E2 B C

* unit device
XQ1 C B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* eight-device side
XQ2a C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummies, emitters tied to the base
XD1 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XD2 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XD3 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XD4 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XD5 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XD6 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XD7 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XD8 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XD9 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XD10 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XD11 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XD12 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XD13 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XD14 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XD15 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XD16 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends pnp_cc8_m
