* Stand-in reference pair, VBG1 just over 1.35 V at 45 degC
.subckt refpair VDD VSS VBG1 VBG2 pbias
.param v1=1.2 a=-5e-5 v2=0.75 c=-1.2e-3 high_temp=45 high=1.36

* Follow the temperature at once, except at one point
Bone VBG1 VSS V = abs(temper - high_temp) < 0.5 ? high : v1*(1 + a*(temper - 27))
Btwo VBG2 VSS V = v2*(1 + c*(temper - 27))
Rbias pbias VSS 1e6
.ends refpair
