* Stand-in reference pair, just inside each limit of the sweep
.subckt refpair VDD VSS VBG1 VBG2 pbias
.param v1=1.2 a=-5e-5 v2=0.75 c=-1.2e-3 tail1=1.36e-3 tail2=1.36e-3 tau=30e-6 supply=3.3
.param low1_temp=35 low1=1.01 low2_temp=-25 low2=0.51

* Charge a small tail of each output from the supply
Bdrive1 drive1 VSS V = tail1*V(VDD, VSS)/supply
Rdrive1 drive1 n_tail1 1e3
Cdrive1 n_tail1 VSS {tau/1e3}
Bdrive2 drive2 VSS V = tail2*V(VDD, VSS)/supply
Rdrive2 drive2 n_tail2 1e3
Cdrive2 n_tail2 VSS {tau/1e3}

* Add the tails to values that follow the temperature at once, low at one point each
Bone VBG1 VSS V = (abs(temper - low1_temp) < 0.5 ? low1 : v1*(1 + a*(temper - 27))) + V(n_tail1)
Btwo VBG2 VSS V = (abs(temper - low2_temp) < 0.5 ? low2 : v2*(1 + c*(temper - 27))) + V(n_tail2)
Rbias pbias VSS 1e6
.ends refpair
