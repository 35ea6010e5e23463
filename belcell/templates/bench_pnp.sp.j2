* {{ cell }} 1:8 ratio testbench
.lib {{ model_lib }} {{ corner }}
.include {{ netlist }}
{% if temp is not none %}
.temp {{ temp }}
{% endif %}
{% if vdd is not none %}
.param vdd={{ vdd }}
{% endif %}

* equal emitter currents from the supply, bases and collectors grounded
VDD vdd 0 {vdd}
IE1 vdd E1 DC {{ current }}
IE2 vdd E2 DC {{ current }}
VB B 0 DC 0
VC C 0 DC 0

Xdut E1 E2 B C {{ cell }}

* thermal voltage at the circuit temperature
BVT vt 0 V = 8.617333262e-5*(temper+273.15)

.control
set num_threads=1
op
let dvbe_mv = (v(E1) - v(E2))*1000
let vt_ln8_mv = v(vt)*ln(8)*1000
let dvbe_error_pct = abs(dvbe_mv/vt_ln8_mv - 1)*100
print dvbe_mv
print vt_ln8_mv
print dvbe_error_pct
.endc

.end
