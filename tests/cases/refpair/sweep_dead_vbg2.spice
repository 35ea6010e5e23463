* Stand-in reference pair, VBG2 just under 0.55 V at -25 degC
.subckt refpair VDD VSS VBG1 VBG2 pbias
.param v1=1.2 a=-5e-5 v2=0.75 c=-1.2e-3 dead_temp=-25 dead=0.54

* Follow the temperature at once, except at one point
Bone VBG1 VSS V = v1*(1 + a*(temper - 27))
Btwo VBG2 VSS V = abs(temper - dead_temp) < 0.5 ? dead : v2*(1 + c*(temper - 27))
Rbias pbias VSS 1e6
.ends refpair
