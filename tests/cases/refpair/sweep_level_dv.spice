* Stand-in reference pair, VBG1 and VBG2 rising together, with VBG1 - VBG2 rising by 15 uV
.subckt refpair VDD VSS VBG1 VBG2 pbias
.param v1=1.2 v2=0.75 slope=1e-4 dv_rise=15e-6

* Follow the temperature at once
Bone VBG1 VSS V = v1 + slope*(temper - 27) + dv_rise*(temper - 27)/100
Btwo VBG2 VSS V = v2 + slope*(temper - 27)
Rbias pbias VSS 1e6
.ends refpair
