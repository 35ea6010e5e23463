* Stand-in reference pair, VBG1 dipping at 45 degC and VBG2 rising
.subckt refpair VDD VSS VBG1 VBG2 pbias
.param v1=1.2 a=-1.08e-4 b=3e-6 v2=0.75 c=8e-4

* Follow the temperature at once
Bone VBG1 VSS V = v1*(1 + a*(temper - 27) + b*(temper - 27)*(temper - 27))
Btwo VBG2 VSS V = v2*(1 + c*(temper - 27))
Rbias pbias VSS 1e6
.ends refpair
