* Stand-in reference pair, VBG1 still creeping by 24 uV, VBG2 by 16 uV in the last 30 us
.subckt refpair VDD VSS VBG1 VBG2 pbias
.param v1=1.2 a=-5e-5 v2=0.75 c=-1.2e-3 tail1=3.85e-4 tail2=2.57e-4 tau=30e-6 supply=3.3

* Charge a small tail of each output from the supply
Bdrive1 drive1 VSS V = tail1*V(VDD, VSS)/supply
Rdrive1 drive1 n_tail1 1e3
Cdrive1 n_tail1 VSS {tau/1e3}
Bdrive2 drive2 VSS V = tail2*V(VDD, VSS)/supply
Rdrive2 drive2 n_tail2 1e3
Cdrive2 n_tail2 VSS {tau/1e3}

* Add the tails to values that follow the temperature at once
Bone VBG1 VSS V = v1*(1 + a*(temper - 27)) + V(n_tail1)
Btwo VBG2 VSS V = v2*(1 + c*(temper - 27)) + V(n_tail2)
Rbias pbias VSS 1e6
.ends refpair
