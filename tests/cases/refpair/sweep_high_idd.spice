* Stand-in reference pair, drawing 50.5 uA at 55 degC and 20 uA elsewhere
.subckt refpair VDD VSS VBG1 VBG2 pbias
.param v1=1.2 a=-5e-5 v2=0.75 c=-1.2e-3 supply=3.3 idd=20e-6 high_temp=55 high_idd=50.5e-6

* Draw the supply current, high at one point
Bdraw VDD VSS I = (abs(temper - high_temp) < 0.5 ? high_idd : idd)*V(VDD, VSS)/supply

* Follow the temperature at once
Bone VBG1 VSS V = v1*(1 + a*(temper - 27))
Btwo VBG2 VSS V = v2*(1 + c*(temper - 27))
Rbias pbias VSS 1e6
.ends refpair
