* Stand-in reference pair, flat enough but drawing 60 uA at 3.3 V
.subckt refpair VDD VSS VBG1 VBG2 pbias
.param v1=1.2 a=-5e-6 v2=0.75 c=-1.2e-3 load=55e3

Bone VBG1 VSS V = v1*(1 + a*(temper - 27))
Btwo VBG2 VSS V = v2*(1 + c*(temper - 27))
Rbias pbias VSS 1e6
Rload VDD VSS {load}
.ends refpair
