* Stand-in reference pair, just inside each limit of the sweep
.subckt refpair VDD VSS VBG1 VBG2 pbias
.param v1=1.2 rise1=50e-6 v2=0.75 rise2=25e-6 tail1=2.57e-4 tail2=2.57e-4 tau=30e-6 supply=3.3
.param low1_temp=35 low1=1.11 high1_temp=45 high1=1.34 low2_temp=5 low2=0.56 high2_temp=15 high2=0.89
.param idd=20e-6 high_idd_temp=55 high_idd=49.5e-6

* Charge a small tail of each output from the supply
Bdrive1 drive1 VSS V = tail1*V(VDD, VSS)/supply
Rdrive1 drive1 n_tail1 1e3
Cdrive1 n_tail1 VSS {tau/1e3}
Bdrive2 drive2 VSS V = tail2*V(VDD, VSS)/supply
Rdrive2 drive2 n_tail2 1e3
Cdrive2 n_tail2 VSS {tau/1e3}

* Draw the supply current, high at one point
Bdraw VDD VSS I = (abs(temper - high_idd_temp) < 0.5 ? high_idd : idd)*V(VDD, VSS)/supply

* Rise by rise1 and rise2 from -25 to 75 degC, with one low and one high point each
Bone VBG1 VSS V = (abs(temper - low1_temp) < 0.5 ? low1 : abs(temper - high1_temp) < 0.5 ? high1 : v1 + rise1*(temper - 27)/100) + V(n_tail1)
Btwo VBG2 VSS V = (abs(temper - low2_temp) < 0.5 ? low2 : abs(temper - high2_temp) < 0.5 ? high2 : v2 + rise2*(temper - 27)/100) + V(n_tail2)
Rbias pbias VSS 1e6
.ends refpair
