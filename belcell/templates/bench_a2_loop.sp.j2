* {{ cell }} loop gain of A2 at {{ corner }}, {{ vdd }} V, {{ temp }} degC and VIN {{ vin }} V
.lib {{ model_lib }} {{ corner }}
.include {{ refpair }}
.include {{ netlist }}
.temp {{ temp }}
.param vdd={{ vdd }}
.options rshunt=1e15 klu

{% for copy in copies %}
* {{ copy | capitalize }} injection, with its own reference pair for pbias
VDD{{ copy }} vdd_{{ copy }} 0 {vdd}
Xref_{{ copy }} vdd_{{ copy }} 0 vbg1_{{ copy }} vbg2_{{ copy }} pbias_{{ copy }} refpair
VIN{{ copy }} vin_{{ copy }} 0 {{ vin }}
VCAP{{ copy }} vcap_{{ copy }} 0 {{ vcap }}
X{{ copy }} vdd_{{ copy }} 0 vin_{{ copy }} pbias_{{ copy }} vdd_{{ copy }} 0 vcap_{{ copy }} vmid_{{ copy }} a_{{ copy }} gate_{{ copy }} {{ cell }}

* Wiring on node A and on the gate node G
CA{{ copy }} a_{{ copy }} 0 {{ load_a }}
CG{{ copy }} x{{ copy }}.G 0 {{ load_g }}
.nodeset v(vbg1_{{ copy }})={{ guess_vbg1 }} v(vbg2_{{ copy }})={{ guess_vbg2 }} v(pbias_{{ copy }})={vdd-{{ guess_pbias_drop }}} v(xref_{{ copy }}.O1)={{ guess_o1 }} v(x{{ copy }}.G)={vdd-{{ guess_g_drop }}} v(x{{ copy }}.T)={vdd-{{ guess_t_drop }}}

{% endfor %}
Vinject_voltage gate_voltage a_voltage dc 0 ac 1
Vinject_current gate_current a_current dc 0 ac 0
Iinject_current 0 a_current dc 0 ac 1

.control
set num_threads=1
op

* Print the DC point of every copy
{% for copy in copies %}
let vbg1_{{ copy }} = v(vbg1_{{ copy }})
let vbg2_{{ copy }} = v(vbg2_{{ copy }})
let offset_{{ copy }} = v(a_{{ copy }}) - v(vmid_{{ copy }})
let idd_{{ copy }} = -i(vdd{{ copy }})
print vbg1_{{ copy }} vbg2_{{ copy }} offset_{{ copy }} idd_{{ copy }}
{% endfor %}
{% if hand %}

* Print the small-signal figures of the hand estimate
{% for name, vector in hand.items() %}
let {{ name }} = {{ vector }}
print {{ name }}
{% endfor %}
{% endif %}

* Sweep the loop
ac dec {{ per_decade }} {{ start }} {{ stop }}

* Combine both injections after Middlebrook, as in the reference pair's loop bench
let return_voltage = -v(a_voltage)/v(gate_voltage)
let probe_current = i(vinject_current)
let loop = (return_voltage*(1 + probe_current) + probe_current)/(1 - probe_current*(1 + return_voltage))

* Keep the voltage injection alone, which leaves out the gate's load on A
let probe = return_voltage
let loop_re = real(loop)
let loop_im = imag(loop)
let probe_re = real(probe)
let probe_im = imag(probe)
set wr_singlescale
set wr_vecnames
wrdata {{ table }} loop_re loop_im probe_re probe_im
.endc

.end
