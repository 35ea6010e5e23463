* Stand-in reference pair, VBG1 ending 1.02 % under its DC point, just past the band
.subckt refpair VDD VSS VBG1 VBG2 pbias
.param supply=3.3 threshold=1.65 knee1=3.3 knee2=3.3 pulse_start=1100e-6 pulse_width=20e-6
.param full1=1.2 full2=0.75 tau1=4e-6 tau2=2e-6 lag1=0.0102 lag2=0 glitch=0 idd=0

* Start each output once the supply passes the threshold, and reach full value at its knee
Bstart1 n_start1 VSS V = min(max(V(VDD, VSS) - threshold, 0)/(knee1 - threshold), 1)
Bstart2 n_start2 VSS V = min(max(V(VDD, VSS) - threshold, 0)/(knee2 - threshold), 1)

* Hold back a share of each output that only the DC point reaches
Bhold hold_drive VSS V = V(VDD, VSS)/supply
Rhold hold_drive n_hold 1e9
Chold n_hold VSS 1e-6

* Lift VBG1 for a while at pulse_start
Vpulse n_pulse VSS PULSE(0 1 {pulse_start} 1e-8 1e-8 {pulse_width} 1)

* Draw the supply current
Bdraw VDD VSS I = idd*V(VDD, VSS)/supply

* Follow the supply through an RC of each output
Bone drive1 VSS V = full1*V(n_start1)*(1 - lag1 + lag1*V(n_hold))*(1 + glitch*V(n_pulse))
Rone drive1 VBG1 1e3
Cone VBG1 VSS {tau1/1e3}
Btwo drive2 VSS V = full2*V(n_start2)*(1 - lag2 + lag2*V(n_hold))
Rtwo drive2 VBG2 1e3
Ctwo VBG2 VSS {tau2/1e3}
Rbias pbias VSS 1e6
.ends refpair
