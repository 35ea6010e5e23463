* Stand-in whose subcircuit is not named refpair, so ngspice stops on the bench's instance
.subckt refpair_spare VDD VSS VBG1 VBG2 pbias
Bone VBG1 VSS V = 1.2
Btwo VBG2 VSS V = 0.75
Rbias pbias VSS 1e6
Rload VDD VSS 330e3
.ends refpair_spare
