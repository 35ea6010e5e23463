* {{ cell }} start-up from supply ramps
.lib {{ model_lib }} {{ corner }}
.include {{ netlist }}
{% if temp is not none %}
.temp {{ temp }}
{% endif %}
{% if vdd is not none %}
.param vdd={{ vdd }}
{% endif %}

* Shunt every node by 1 fS. Without it, gmin stepping of the DC point can drive a node
* of a resistor string far enough that the kit resistor's voltage law overflows.
.options rshunt=1e15 klu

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
tran {{ step }}u {{ ramps.values() | max + window }}u 0 {{ max_step }}u

* Take the final values and the supply current from the steady copy's DC point
let final1 = v(vbg1_ref)[0]
let final2 = v(vbg2_ref)[0]
let idd = -i(VDDref)[0]
let idd_ua = idd*1e6
print final1
print final2
print idd_ua

* Hold the DC point to the live window, which a converged but unphysical point can leave
let dead = 0
if final1 < {{ live_vbg1[0] }}
  echo "rampup: VBG1 is under {{ live_vbg1[0] }} V at the DC point"
  let dead = dead + 1
end
if final1 > {{ live_vbg1[1] }}
  echo "rampup: VBG1 is over {{ live_vbg1[1] }} V at the DC point"
  let dead = dead + 1
end
if final2 < {{ live_vbg2[0] }}
  echo "rampup: VBG2 is under {{ live_vbg2[0] }} V at the DC point"
  let dead = dead + 1
end
if final2 > {{ live_vbg2[1] }}
  echo "rampup: VBG2 is over {{ live_vbg2[1] }} V at the DC point"
  let dead = dead + 1
end
if idd > {{ live_idd }}
  echo "rampup: the steady copy draws over {{ '%g' | format(live_idd * 1e6) }} uA at the DC point"
  let dead = dead + 1
end

if dead > 0
  echo "rampup: the DC point is not a live core, so no settling time or ready supply is given"
else
{% for name, ramp in ramps.items() %}
  let err1 = abs(v(vbg1_{{ name }})/final1 - 1)
  let err2 = abs(v(vbg2_{{ name }})/final2 - 1)
  let err_{{ name }} = (err1 + err2 + abs(err1 - err2))/2
  let last_{{ name }} = err_{{ name }}[length(err_{{ name }}) - 1]
  if last_{{ name }} > {{ band }}
    echo "rampup: {{ name }} ramp ends off its DC point, so no settling time or ready supply is given"
  else

* Settle at the last fall into the band
    meas tran cross_{{ name }} when err_{{ name }}={{ band }} fall=last
    let settle_{{ name }}_us = (cross_{{ name }} - {{ ramp }}e-6)*1e6
    if settle_{{ name }}_us < 0
      let settle_{{ name }}_us = 0
    end
    print settle_{{ name }}_us

* Read the ramp's supply at the first fall into the band
    meas tran enter_{{ name }} when err_{{ name }}={{ band }} fall=1
    meas tran supply_{{ name }} find v(vdd_{{ name }}) at=$&enter_{{ name }}
    let ready_vdd_{{ name }} = supply_{{ name }}
    print ready_vdd_{{ name }}
  end
{% endfor %}
end
.endc

.end
