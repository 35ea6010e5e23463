* Stand-in reference pair, VBG1 peaking at 15 degC and VBG2 falling
.subckt refpair VDD VSS VBG1 VBG2 pbias
.param v1=1.2 a=-9.6e-5 b=-4e-6 v2=0.75 c=-1.2e-3

* Follow the temperature at once
Bone VBG1 VSS V = v1*(1 + a*(temper - 27) + b*(temper - 27)*(temper - 27))
Btwo VBG2 VSS V = v2*(1 + c*(temper - 27))
Rbias pbias VSS 1e6
.ends refpair
