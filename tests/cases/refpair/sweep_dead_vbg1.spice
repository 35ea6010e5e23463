* Stand-in reference pair, VBG1 just under 1.1 V at 35 degC
.subckt refpair VDD VSS VBG1 VBG2 pbias
.param v1=1.2 a=-5e-5 v2=0.75 c=-1.2e-3 dead_temp=35 dead=1.09

* Follow the temperature at once, except at one point
Bone VBG1 VSS V = abs(temper - dead_temp) < 0.5 ? dead : v1*(1 + a*(temper - 27))
Btwo VBG2 VSS V = v2*(1 + c*(temper - 27))
Rbias pbias VSS 1e6
.ends refpair
