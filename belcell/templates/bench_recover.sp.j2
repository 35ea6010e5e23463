* {{ cell }} recovery of a dead core whose start-up sense is held at t = 0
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

* Copy held in the dead state for its DC point, then released
VDDheld vdd_held 0 {vdd}
Xheld vdd_held 0 vbg1_held vbg2_held pbias_held {{ cell }}
.ic v(pbias_held)={vdd-{{ held_pbias_drop }}} v(xheld.pcas)={vdd-{{ held_pcas_drop }}} v(xheld.o1)={{ held_o1 }}

.control
set num_threads=1
tran {{ step }}u {{ window }}u 0 {{ step }}u

* Take the final values from the steady copy's DC point
let final1 = v(vbg1_ref)[0]
let final2 = v(vbg2_ref)[0]
let idd_ref = -i(VDDref)[0]
print final1
print final2
print idd_ref

* Read the held copy at the release
let held_vbg1 = v(vbg1_held)[0]
let held_vbg2 = v(vbg2_held)[0]
let held_k = v(xheld.k)[0]
print held_vbg1
print held_vbg2
print held_k

let err1 = abs(v(vbg1_held)/final1 - 1)
let err2 = abs(v(vbg2_held)/final2 - 1)
let err = (err1 + err2 + abs(err1 - err2))/2
let first = err[0]
let last = err[length(err) - 1]
if final1 < {{ live_vbg1[0] }} or final1 > {{ live_vbg1[1] }} or final2 < {{ live_vbg2[0] }} or final2 > {{ live_vbg2[1] }} or idd_ref > {{ live_idd }}
  echo "recover: the DC point is not a live core, so no recovery time is given"
else
  if first <= {{ band }}
    echo "recover: the held copy starts on its DC point, so the held state did not take"
  else
    if last > {{ band }}
      echo "recover: the held copy ends off its DC point, so no recovery time is given"
    else
      meas tran cross when err={{ band }} fall=last
      let recover_us = cross*1e6
      print recover_us
    end
  end
end
.endc

.end
