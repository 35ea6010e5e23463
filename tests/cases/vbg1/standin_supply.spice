* Stand-in reference pair, VBG1 bowed with a slope that falls as the supply rises
.subckt refpair VDD VSS VBG1 VBG2 pbias
.param v1=1.2 s=1e-5 b=-1e-6 vmid=3.3 step=0.3 v2=0.75 c=-1.2e-3 load=330e3

* Follow the temperature at once, each point at its final supply
Bone VBG1 VSS V = v1*(1 + s*(vmid - V(VDD, VSS))/step*(temper - 27) + b*(temper - 27)*(temper - 27))
Btwo VBG2 VSS V = v2*(1 + c*(temper - 27))
Rbias pbias VSS 1e6

* Draw about 10 uA, as the core does
Rload VDD VSS {load}
.ends refpair
