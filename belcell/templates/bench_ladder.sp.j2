* {{ cell }} tap ratio testbench
.lib {{ model_lib }} {{ corner }}
.include {{ netlist }}
{% if vdd is not none %}
.param vdd={{ vdd }}
{% endif %}

* strings joined in series from the drive to ground, substrate grounded
VDRIVE {{ top }} 0 DC {{ drive }}
VGROUND t0 0 DC 0
Xdut {{ ports | join(' ') }} {{ cell }}

.control
set num_threads=1
set numdgt=10
op
let drive_v = v({{ top }})
let current_a = -i(vdrive)
let return_a = i(vground)

* error of each tap against its ideal share of the drive
{% for name, node, below in taps %}
let {{ name }}_error_pct = (v({{ node }})/drive_v/({{ below }}/{{ total }}) - 1)*100
{% endfor %}
let errors = vector({{ taps | length }})
{% for name, node, below in taps %}
let errors[{{ loop.index0 }}] = {{ name }}_error_pct
{% endfor %}
let ratio_error_pct = vecmax(abs(errors))

* string resistances and ratios
{% for group, upper, lower in strings %}
let r{{ group }}_ohm = (v({{ upper }}) - v({{ lower }}))/current_a
{% endfor %}
{% for group, upper, lower in strings[1:] %}
let r{{ group }}_over_r{{ group - 1 }} = r{{ group }}_ohm/r{{ group - 1 }}_ohm
{% endfor %}

print ratio_error_pct
{% for name, node, below in taps %}
print {{ name }}_error_pct
{% endfor %}
{% for group, upper, lower in strings %}
print r{{ group }}_ohm
{% endfor %}
{% for group, upper, lower in strings[1:] %}
print r{{ group }}_over_r{{ group - 1 }}
{% endfor %}
print current_a
print return_a
.endc

.end
