* {{ cell }} unit capacitor ratio testbench
.lib {{ model_lib }} {{ corner }}
.include {{ netlist }}
{% if temp is not none %}
.temp {{ temp }}
{% endif %}
{% if vdd is not none %}
.param vdd={{ vdd }}
{% endif %}

* every top plate on its own source, bottom plate and substrate grounded
{% for top in tops %}
V{{ top }} {{ top }} 0 DC {{ bias }} AC 0
{% endfor %}
VB B 0 DC 0
VVSS VSS 0 DC 0
VSUPPLY supply 0 DC {vdd}

Xdut {{ ports | join(' ') }} {{ cell }}

.control
set num_threads=1
op
let supply_v = v(supply)
set supply_level = "$&supply_v"

{% for case, level in (("middle", bias), ("supply", "$supply_level")) %}
{% set first = loop.index0 * (tops | length) %}
* Bias every top plate at the {{ case }} level
{% for top in tops %}
alter @v{{ top | lower }}[dc] = {{ level }}
{% endfor %}
op
let bias_{{ case }}_v = v({{ tops[0] }})
print bias_{{ case }}_v

* Drive one top plate at a time and take its capacitance from the imaginary current
{% for top in tops %}
{% set source = "v" ~ top | lower %}
{% set figure = "c_" ~ top | lower ~ "_" ~ case ~ "_ff" %}
alter @{{ source }}[acmag] = 1
ac lin 1 {{ frequency }} {{ frequency }}
let {{ figure }} = -imag(i({{ source }}))/(2*pi*{{ frequency }})*1e15
print {{ figure }}
set plot{{ first + loop.index0 }} = $curplot
alter @{{ source }}[acmag] = 0
{% endfor %}

* Judge each unit against the mean of all at this level
let caps_{{ case }}_ff = vector({{ tops | length }})
{% for top in tops %}
let caps_{{ case }}_ff[{{ loop.index0 }}] = {$plot{{ first + loop.index0 }}}.c_{{ top | lower }}_{{ case }}_ff
{% endfor %}
let mean_{{ case }}_ff = mean(caps_{{ case }}_ff)
let ratio_error_{{ case }}_pct = vecmax(abs(caps_{{ case }}_ff/mean_{{ case }}_ff - 1))*100
set error_{{ case }} = "$&ratio_error_{{ case }}_pct"
set mean_{{ case }} = "$&mean_{{ case }}_ff"
{% endfor %}

* Report the worse of the two levels
let mean_ff = $mean_middle
let ratio_error_middle_pct = $error_middle
let ratio_error_supply_pct = $error_supply
let ratio_error_pct = max(ratio_error_middle_pct, ratio_error_supply_pct)
print mean_ff
print ratio_error_middle_pct
print ratio_error_supply_pct
print ratio_error_pct
.endc

.end
