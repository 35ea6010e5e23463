* Deliberate test bug: a cut-down reference pair that already has a node O1G
.subckt refpair VDD VSS VBG1 VBG2 pbias
XMB_0 O1 N2 T T sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XMN2_0 pbias O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
XCC O1 O1G sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XMN3_0 pcas O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
.ends refpair
