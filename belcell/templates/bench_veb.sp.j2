* {{ device }} emitter-base voltage against emitter current and temperature
.lib {{ model_lib }} {{ corner }}

* one unit, base and collector grounded, emitter fed through a zero-volt sense source
IE 0 feed DC {{ currents[0] }}
VSENSE feed emitter DC 0
Xdut 0 0 emitter {{ device }}

* circuit temperature as ngspice applies it
BTEMP temp 0 V = temper

.control
set num_threads=1
set numdgt=12
{% for temp in temps %}
{% set t = loop.index0 %}

* {{ temp }} C
option temp={{ temp }}
{% for current in currents %}
{% set i = loop.index0 %}
alter IE dc = {{ current }}
op
let veb_t{{ t }}_i{{ i }} = v(emitter)
let ie_t{{ t }}_i{{ i }} = i(vsense)
{% if i == 0 %}
let temp_t{{ t }} = v(temp)
print temp_t{{ t }}
{% endif %}
print veb_t{{ t }}_i{{ i }} ie_t{{ t }}_i{{ i }}
{% endfor %}
{% endfor %}
.endc

.end
