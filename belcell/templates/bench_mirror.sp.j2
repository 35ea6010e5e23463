* {{ cell }} cascode mirror ratio testbench
.lib {{ model_lib }} {{ corner }}
.include {{ netlist }}
{% if vdd is not none %}
.param vdd={{ vdd }}
{% endif %}

VDD vdd 0 {vdd}
{% if polarity == "pfet" %}
* input current drawn from IN, OUT held in the capacitor window, VB {{ bias }} V below the supply
Xdut in out vb vdd xin xout {{ cell }}
VINSENSE in feed 0
IIN feed 0 DC {{ current }}
VOUTSENSE out hold 0
VOUT hold 0 DC {{ output_voltage }}
VBIAS vb 0 {vdd-{{ bias }}}
{% elif polarity == "nfet" %}
* input current fed into IN, OUT held in the capacitor window, VB {{ bias }} V above ground
Xdut in out vb 0 xin xout {{ cell }}
VINSENSE feed in 0
IIN vdd feed DC {{ current }}
VOUTSENSE hold out 0
VOUT hold 0 DC {{ output_voltage }}
VBIAS vb 0 DC {{ bias }}
{% else %}
{# An unknown polarity stops the render on this undefined name #}
{{ polarity_must_be_pfet_or_nfet }}
{% endif %}

.control
set num_threads=1
op
let ratio = i(VOUTSENSE)/i(VINSENSE)
let ratio_error_pct = abs(ratio/{{ ratio }} - 1)*100
print ratio
print ratio_error_pct
alter IIN dc = {{ low_current }}
op
let ratio_low = i(VOUTSENSE)/i(VINSENSE)
let ratio_error_low_pct = abs(ratio_low/{{ ratio }} - 1)*100
print ratio_low
print ratio_error_low_pct
.endc

.end
