* {{ cell }} start-up from supply ramps
.lib {{ model_lib }} {{ corner }}
.include {{ netlist }}
{% if temp is not none %}
.temp {{ temp }}
{% endif %}
{% if vdd is not none %}
.param vdd={{ vdd }}
{% endif %}

* Reference copy on a steady supply, guided to the live core for its DC point
VDDref vdd_ref 0 {vdd}
Xref vdd_ref 0 vbg1_ref vbg2_ref pbias_ref {{ cell }}
.nodeset v(vbg1_ref)={{ guess_vbg1 }} v(vbg2_ref)={{ guess_vbg2 }} v(pbias_ref)={vdd-{{ guess_pbias_drop }}}

* One copy for each supply ramp
{% for name, ramp in ramps.items() %}
VDD{{ name }} vdd_{{ name }} 0 pwl(0 0 {{ ramp }}u {vdd})
X{{ name }} vdd_{{ name }} 0 vbg1_{{ name }} vbg2_{{ name }} pbias_{{ name }} {{ cell }}
{% endfor %}

.control
set num_threads=1
tran {{ step }}u {{ ramps.values() | max + window }}u 0 {{ step }}u

* Take the final values from the steady copy's DC point
let final1 = v(vbg1_ref)[0]
let final2 = v(vbg2_ref)[0]
print final1
print final2
if final1 < {{ live_vbg1 }} or final2 < {{ live_vbg2 }}
  echo "rampup: the DC point is not a live core, so no settling time is given"
else
{% for name, ramp in ramps.items() %}
  let err1 = abs(v(vbg1_{{ name }})/final1 - 1)
  let err2 = abs(v(vbg2_{{ name }})/final2 - 1)
  let err_{{ name }} = (err1 + err2 + abs(err1 - err2))/2
  let last_{{ name }} = err_{{ name }}[length(err_{{ name }}) - 1]
  if last_{{ name }} > {{ band }}
    echo "rampup: {{ name }} ramp ends off its DC point, so no settling time is given"
  else
    meas tran cross_{{ name }} when err_{{ name }}={{ band }} fall=last
    let settle_{{ name }}_us = (cross_{{ name }} - {{ ramp }}e-6)*1e6
    if settle_{{ name }}_us < 0
      let settle_{{ name }}_us = 0
    end
    print settle_{{ name }}_us
  end
{% endfor %}
end
.endc

.end
