* Stand-in reference pair, VBG2 bowed to the same value at -25 and 75 degC
.subckt refpair VDD VSS VBG1 VBG2 pbias
.param v1=1.2 a=-5e-5 v2=0.75 b2=-1e-6 centre=25

* Follow the temperature at once
Bone VBG1 VSS V = v1*(1 + a*(temper - 27))
Btwo VBG2 VSS V = v2*(1 + b2*(temper - centre)*(temper - centre))
Rbias pbias VSS 1e6
.ends refpair
