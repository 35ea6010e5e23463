* {{ cell }} copy bench ({{ kind }}) at {{ corner }}, {{ vdd }} V and {{ temp }} degC
.lib {{ model_lib }} {{ corner }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}
.include {{ refpair_netlist }}
.include {{ block_netlist }}
.temp {{ temp }}
.param vdd={{ vdd }}
.options rshunt=1e15 klu{% if kind == "transient" %} reltol=1e-5 vntol=1e-8 abstol=1e-14 chgtol=1e-17{% endif %}


* Reference pair for pbias, on a supply of its own
VDDref vdd_ref 0 {vdd}
Xref vdd_ref 0 vbg1 vbg2 pbias refpair
{% for instance in instances %}

* {{ instance.title }}
VDD{{ instance.name }} vdd_{{ instance.name }} 0 {vdd}
VIN{{ instance.name }} vin_{{ instance.name }} 0 {{ instance.vin }}
{% if instance.steer == "charge" %}
X{{ instance.name }} vdd_{{ instance.name }} 0 vin_{{ instance.name }} pbias vdd_{{ instance.name }} 0 vcap_{{ instance.name }} vmid_{{ instance.name }} {{ cell }}
{% elif instance.steer == "discharge" %}
X{{ instance.name }} vdd_{{ instance.name }} 0 vin_{{ instance.name }} pbias 0 vdd_{{ instance.name }} vcap_{{ instance.name }} vmid_{{ instance.name }} {{ cell }}
{% else %}
VCHG{{ instance.name }} chg_{{ instance.name }} 0 {vdd}
VDIS{{ instance.name }} dis_{{ instance.name }} 0 0
X{{ instance.name }} vdd_{{ instance.name }} 0 vin_{{ instance.name }} pbias chg_{{ instance.name }} dis_{{ instance.name }} vcap_{{ instance.name }} vmid_{{ instance.name }} {{ cell }}
{% endif %}
{% if instance.farad %}
Ccap{{ instance.name }} vcap_{{ instance.name }} 0 {{ instance.farad }}
.ic v(vcap_{{ instance.name }})={{ instance.vcap }}
{% else %}
VCAP{{ instance.name }} vcap_{{ instance.name }} 0 dc {{ instance.vcap }}{% if instance.ramp %} pwl({{ instance.ramp }}){% endif %}

{% endif %}
{% endfor %}

* Guide the reference pair and each instance to the live point, no guess on O2
.nodeset v(vbg1)={{ guess_vbg1 }} v(vbg2)={{ guess_vbg2 }} v(pbias)={vdd-{{ guess_pbias_drop }}} v(xref.O1)={{ guess_o1 }}
{% for instance in instances %}
.nodeset v(x{{ instance.name }}.G)={vdd-{{ guess_gate_drop }}} v(x{{ instance.name }}.T)={vdd-{{ guess_tail_drop }}}
{% endfor %}

.control
set num_threads=1
{% for step in steps %}

* Step {{ step.label }}, started from the last point
{% for source, value in step.alters %}
alter {{ source }} dc = {{ value }}
{% endfor %}
op
let vbg1_{{ step.label }} = v(vbg1)
let vbg2_{{ step.label }} = v(vbg2)
{% for instance in step.instances %}
let ir{{ instance }}_{{ step.label }} = -1e6*i(vin{{ instance }})
let os{{ instance }}_{{ step.label }} = 1000*(v(x{{ instance }}.A) - v(vmid_{{ instance }}))
let idd{{ instance }}_{{ step.label }} = -1e6*i(vdd{{ instance }})
print ir{{ instance }}_{{ step.label }} os{{ instance }}_{{ step.label }} idd{{ instance }}_{{ step.label }}
{% endfor %}
{% for instance, sign, figure in step.currents %}
let i{{ figure }}_{{ step.label }} = {{ sign }}1e6*i(vcap{{ instance }})
let e{{ figure }}_{{ step.label }} = 100*(i{{ figure }}_{{ step.label }}/ir{{ instance }}_{{ step.label }} - 1)
print i{{ figure }}_{{ step.label }} e{{ figure }}_{{ step.label }}
{% endfor %}
{% if step.mean %}
let em_{{ step.label }} = (ec_{{ step.label }} + ed_{{ step.label }})/2
print em_{{ step.label }}
{% endif %}
print vbg1_{{ step.label }} vbg2_{{ step.label }}
{% endfor %}
{% if ramp %}

* Ramp vcap through the headroom of each current at VIN = {{ ramp.vin }} V, slowly enough to read it as DC
{% for sweep in ramp.sweeps %}
alter vin{{ sweep.instance }} dc = {{ ramp.vin }}
{% endfor %}
tran {{ ramp.step }} {{ ramp.stop }} 0 {{ ramp.max_step }}
{% for sweep in ramp.sweeps %}
let {{ sweep.figure }}_current = {{ sweep.sign }}1e6*i(vcap{{ sweep.instance }})
meas tran {{ sweep.figure }}_ref_ua find {{ sweep.figure }}_current when v(vcap_{{ sweep.instance }})={{ sweep.reference }} {{ sweep.direction }}=1
let {{ sweep.figure }}_share = {{ sweep.figure }}_current/{{ sweep.figure }}_ref_ua
meas tran knee_{{ sweep.figure }} find v(vcap_{{ sweep.instance }}) when {{ sweep.figure }}_share={{ sweep.share }} fall=1
{% endfor %}
{% endif %}
{% if transient %}

* Charge the capacitor and read its slope between two levels, and the DC figures at the upper one
tran {{ transient.step }} {{ transient.stop }} 0 {{ transient.max_step }}
let offset = 1000*(v(x{{ transient.instance }}.A) - v(vmid_{{ transient.instance }}))
let input = -1e6*i(vin{{ transient.instance }})
let supply = -1e6*i(vdd{{ transient.instance }})
meas tran rise_start when v(vcap_{{ transient.instance }})={{ transient.low }} rise=1
meas tran rise_end when v(vcap_{{ transient.instance }})={{ transient.high }} rise=1
meas tran vcap_end find v(vcap_{{ transient.instance }}) at={{ transient.stop }}
meas tran vbg1_tran find v(vbg1) at=$&rise_end
meas tran vbg2_tran find v(vbg2) at=$&rise_end
meas tran os_tran find offset at=$&rise_end
meas tran ir_tran avg input from=$&rise_start to=$&rise_end
meas tran idd_tran avg supply from=$&rise_start to=$&rise_end
let slope_ua = 1e6*{{ transient.farad }}*({{ transient.high }} - {{ transient.low }})/(rise_end - rise_start)
print slope_ua ir_tran idd_tran
{% endif %}
.endc

.end
