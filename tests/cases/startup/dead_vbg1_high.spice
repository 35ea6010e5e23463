* Stand-in reference pair, whose DC point has VBG1 just over the live window
.subckt refpair VDD VSS VBG1 VBG2 pbias
.param full1=1.355 full2=0.7 gap1=0.5 gap2=0.5 tau1=20e-6 tau2=20e-6 kfrac=0.49 idd=20e-6
.param held_o1=0.05 pcas_drop=0.85

* Relax from the held state, O1 for VBG1 and pcas for VBG2
Bone one VSS V = 1
Rone one O1 1e3
Cone O1 VSS {tau1/1e3}
Rtwo VDD pcas 1e3
Ctwo pcas VSS {tau2/1e3}

* Hold back each output by its share of the deficit left
Bvbg1 VBG1 VSS V = full1*(1 - gap1*(1 - V(O1))/(1 - held_o1))
Bvbg2 VBG2 VSS V = full2*(1 - gap2*V(VDD, pcas)/pcas_drop)

* Start-up gate and supply draw
Bk K VSS V = kfrac*V(VDD, VSS)
Idd VDD VSS {idd}
Rbias pbias VSS 1e6
.ends refpair
