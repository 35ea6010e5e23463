* Stand-in reference pair, VBG1 ringing by 1 mV at 100 kHz at every temperature
.subckt refpair VDD VSS VBG1 VBG2 pbias
.param v1=1.2 a=-5e-5 v2=0.75 c=-1.2e-3 ring=1e-3 ring_hz=100e3

* Ring for ever, with a whole number of periods in the 30 us window
Vring n_ring VSS SIN(0 {ring} {ring_hz})

* Follow the temperature at once
Bone VBG1 VSS V = v1*(1 + a*(temper - 27)) + V(n_ring)
Btwo VBG2 VSS V = v2*(1 + c*(temper - 27))
Rbias pbias VSS 1e6
.ends refpair
