* Stand-in reference pair for the A2 loop bench: live references, a held pbias and a node O1
* for the bench's starting guess
.subckt refpair VDD VSS VBG1 VBG2 pbias
Vone VBG1 VSS 1.2
Vtwo VBG2 VSS 0.7
Vbias VDD pbias 1.5
Ro1 O1 VSS 1e6
.ends refpair
