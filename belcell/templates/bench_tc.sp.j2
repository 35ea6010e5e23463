* res_xhigh_po and cap_mim_m3_1 temperature sweep
.lib {{ model_lib }} {{ corner }}

* each resistor across its own drive, far end and substrate grounded
{% for device in resistors %}
V{{ device.key }} {{ device.key }} 0 DC {{ drive }}
X{{ device.key }} {{ device.key }} 0 0 {{ device.model }} l={{ device.length_um }}
{% endfor %}

* each capacitor from its own AC source to ground
{% for device in capacitors %}
V{{ device.key }} {{ device.key }} 0 DC 0 AC 1
X{{ device.key }} {{ device.key }} 0 {{ device.model }} w={{ device.width_um }} l={{ device.length_um }}
{% endfor %}

* circuit temperature read back at every point
BTEMP tsense 0 V = temper

.control
set num_threads=1
set numdgt=10
{% for temp in temperatures %}
{% set index = loop.index0 %}

* Measure at {{ temp }} C
option temp={{ temp }}
op
let temp_{{ index }} = v(tsense)
print temp_{{ index }}
{% for device in resistors %}
let {{ device.key }}_{{ index }} = v({{ device.key }})/(-i(v{{ device.key }}))
print {{ device.key }}_{{ index }}
{% endfor %}
{% if capacitors %}
ac lin 1 {{ frequency }} {{ frequency }}
{% for device in capacitors %}
let {{ device.key }}_{{ index }} = -imag(i(v{{ device.key }}))/(2*pi*{{ frequency }})
print {{ device.key }}_{{ index }}
{% endfor %}
{% endif %}
{% endfor %}
.endc

.end
