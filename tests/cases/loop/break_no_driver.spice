* Deliberate test bug: a cut-down reference pair in which only the MN2 and MN3 gates sit on O1
.subckt refpair VDD VSS VBG1 VBG2 pbias
XMB_0 D1 N2 T T sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XMN2_0 pbias O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
XMN3_0 pcas O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
.ends refpair
