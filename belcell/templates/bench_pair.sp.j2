* {{ cell }} input offset testbench
.lib {{ model_lib }} {{ corner }}
.include {{ netlist }}
{% if temp is not none %}
.temp {{ temp }}
{% endif %}
{% if vdd is not none %}
.param vdd={{ vdd }}
{% endif %}

* tighten the tolerance, since the offset is read from nA differences of uA currents
.option reltol=1e-6

* tail current from the supply, inputs split about the common mode
VDD vdd 0 {vdd}
ITAIL vdd S DC {{ current }}
VCM cm 0 DC {{ common_mode }}
VDIF dif 0 DC 0
EINP INP cm dif 0 0.5
EINN INN cm dif 0 -0.5

* both drains held at one voltage, their currents read from the sources
VD1 D1 0 DC {{ drain }}
VD2 D2 0 DC {{ drain }}

Xdut INP INN D1 D2 S {{ cell }}

.control
set num_threads=1
dc VDIF -{{ step }} {{ step }} {{ step }}
let vd = v(INP) - v(INN)
let di = i(VD1) - i(VD2)
let slope = (di[2] - di[0])/(vd[2] - vd[0])
let balance_mv = (vd[0] - di[0]/slope)*1000
let offset_mv = abs(balance_mv)
let gm_us = abs(slope)*1e6
let id1_ua = i(VD1)[1]*1e6
let id2_ua = i(VD2)[1]*1e6
let vs = v(S)[1]
print offset_mv
print balance_mv
print gm_us
print id1_ua
print id2_ua
print vs
.endc

.end
