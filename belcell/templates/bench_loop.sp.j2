* {{ cell }} loop gain of A1 at {{ corner }}, {{ vdd }} V and {{ temp }} degC
.lib {{ model_lib }} {{ corner }}
.include {{ netlist }}
.temp {{ temp }}
.param vdd={{ vdd }}

* Voltage injection in series with the gate node
VDDvoltage vdd_voltage 0 {vdd}
Xvoltage vdd_voltage 0 vbg1_voltage vbg2_voltage pbias_voltage o1_voltage gate_voltage {{ cell }}
Vinject_voltage gate_voltage o1_voltage dc 0 ac 1

* Current injection into O1
VDDcurrent vdd_current 0 {vdd}
Xcurrent vdd_current 0 vbg1_current vbg2_current pbias_current o1_current gate_current {{ cell }}
Vinject_current gate_current o1_current dc 0 ac 0
Iinject_current 0 o1_current dc 0 ac 1

* Inductor break with the gates driven through a capacitor
VDDinductor vdd_inductor 0 {vdd}
Xinductor vdd_inductor 0 vbg1_inductor vbg2_inductor pbias_inductor o1_inductor gate_inductor {{ cell }}
Lbreak o1_inductor gate_inductor {{ henry }}
Cdrive gate_inductor drive {{ farad }}
Vdrive drive 0 dc 0 ac 1

* Guide each copy to the live core
{% for copy in copies %}
.nodeset v(vbg1_{{ copy }})={{ guess_vbg1 }} v(vbg2_{{ copy }})={{ guess_vbg2 }} v(pbias_{{ copy }})={vdd-{{ guess_pbias_drop }}} v(o1_{{ copy }})={{ guess_o1 }}
{% endfor %}

.control
set num_threads=1
op

* Print the DC point of every copy
{% for copy in copies %}
let vbg1_{{ copy }} = v(vbg1_{{ copy }})
let vbg2_{{ copy }} = v(vbg2_{{ copy }})
let idd_{{ copy }} = -i(vdd{{ copy }})
print vbg1_{{ copy }} vbg2_{{ copy }} idd_{{ copy }}
{% endfor %}
{% if hand %}

* Print the small-signal figures of the hand estimate
{% for name, vector in hand.items() %}
let {{ name }} = {{ vector }}
print {{ name }}
{% endfor %}
{% endif %}

* Sweep the loop, whose ac solves the same DC point again from the same nodesets
ac dec {{ per_decade }} {{ start }} {{ stop }}

* Combine both injections after Middlebrook, T = (Tv Ti - 1)/(Tv + Ti + 2), where
* Tv = -v(O1)/v(gate) and Ti = (1 + i)/(-i) with i the current of Vinject_current.
* The form below is multiplied through by i, which is zero on a gate without load.
let return_voltage = -v(o1_voltage)/v(gate_voltage)
let probe_current = i(vinject_current)
let loop = (return_voltage*(1 + probe_current) + probe_current)/(1 - probe_current*(1 + return_voltage))

* Read the inductor break directly
let probe = -v(o1_inductor)/v(gate_inductor)
let loop_re = real(loop)
let loop_im = imag(loop)
let probe_re = real(probe)
let probe_im = imag(probe)
set wr_singlescale
set wr_vecnames
wrdata {{ table }} loop_re loop_im probe_re probe_im
{% if hand %}

* Read the gain from the gates to A1's input under the loop's poles
let stage = mag((v({{ stage_nodes[0] }}) - v({{ stage_nodes[1] }}))/v(gate_inductor))
meas ac stage_gain find stage at={{ hand_frequency }}
{% endif %}
.endc

.end
