* {{ cell }} unit capacitor ratio testbench
.lib {{ model_lib }} {{ corner }}
.include {{ netlist }}
{% if temp is not none %}
.temp {{ temp }}
{% endif %}
{% if vdd is not none %}
.param vdd={{ vdd }}
{% endif %}

* every top plate on its own source at the bias, bottom plate and substrate grounded
{% for top in tops %}
V{{ top }} {{ top }} 0 DC {{ bias }} AC 0
{% endfor %}
VB B 0 DC 0
VVSS VSS 0 DC 0

Xdut {{ ports | join(' ') }} {{ cell }}

.control
set num_threads=1

* drive one top plate at a time and take its capacitance from the imaginary current
{% for top in tops %}
{% set source = "v" ~ top | lower %}
{% set figure = "c_" ~ top | lower ~ "_ff" %}
alter @{{ source }}[acmag] = 1
ac lin 1 {{ frequency }} {{ frequency }}
let {{ figure }} = -imag(i({{ source }}))/(2*pi*{{ frequency }})*1e15
print {{ figure }}
set plot{{ loop.index0 }} = $curplot
alter @{{ source }}[acmag] = 0
{% endfor %}

* gather the units from their plots and judge each against the mean of all
let caps_ff = vector({{ tops | length }})
{% for top in tops %}
let caps_ff[{{ loop.index0 }}] = {$plot{{ loop.index0 }}}.c_{{ top | lower }}_ff
{% endfor %}
let mean_ff = mean(caps_ff)
let ratio_error_pct = vecmax(abs(caps_ff/mean_ff - 1))*100
print mean_ff
print ratio_error_pct
.endc

.end
