* {{ cell }} temperature sweep of VBG1, VBG2 and VBG1 - VBG2
.lib {{ model_lib }} {{ corner }}
.include {{ netlist }}
{% if vdd is not none %}
.param vdd={{ vdd }}
{% endif %}

* Converge tightly, since the default 0.1 % on a node is a third of VBG1's whole bow.
* KLU solves the extracted netlist about 2.5 times faster than the default solver.
.options reltol={{ reltol }} vntol={{ vntol }} klu

* Reach each temperature's operating point by a supply ramp. The DC solver needs gmin
* stepping on this core at every temperature, and there the kit resistor's voltage law
* can overflow and void the run.
VDD vdd 0 pwl(0 0 {{ ramp }}u {vdd})
VSS vss 0 0
Xdut vdd vss vbg1 vbg2 pbias {{ cell }}

.control
set num_threads=1
let swept1 = vector({{ temps | length }})
let swept2 = vector({{ temps | length }})
let unsettled = 0
let dead = 0
{% for temp in temps %}

* Settle at {{ temp }} degC, and hold the last stretch still
set temp = {{ temp }}
tran {{ step }}u {{ settle }}u 0 {{ max_step }}u
{% set k = loop.index0 %}
meas tran end1_{{ k }} find v(vbg1) at={{ settle }}u
meas tran end2_{{ k }} find v(vbg2) at={{ settle }}u
meas tran swing1_{{ k }} pp v(vbg1) from={{ settle - window }}u to={{ settle }}u
meas tran swing2_{{ k }} pp v(vbg2) from={{ settle - window }}u to={{ settle }}u
meas tran idd_{{ k }} find i(VDD) at={{ settle }}u
let swept1[{{ k }}] = end1_{{ k }}
let swept2[{{ k }}] = end2_{{ k }}
if swing1_{{ k }} > {{ drift }} or swing2_{{ k }} > {{ drift }}
  let unsettled = unsettled + 1
end
if end1_{{ k }} < {{ live_vbg1[0] }}
  echo "tcsweep: VBG1 is under {{ live_vbg1[0] }} V at {{ temp }} degC"
  let dead = dead + 1
end
if end1_{{ k }} > {{ live_vbg1[1] }}
  echo "tcsweep: VBG1 is over {{ live_vbg1[1] }} V at {{ temp }} degC"
  let dead = dead + 1
end
if end2_{{ k }} < {{ live_vbg2[0] }}
  echo "tcsweep: VBG2 is under {{ live_vbg2[0] }} V at {{ temp }} degC"
  let dead = dead + 1
end
if end2_{{ k }} > {{ live_vbg2[1] }}
  echo "tcsweep: VBG2 is over {{ live_vbg2[1] }} V at {{ temp }} degC"
  let dead = dead + 1
end
if -idd_{{ k }} > {{ live_idd }}
  echo "tcsweep: the core draws over {{ '%g' | format(live_idd * 1e6) }} uA at {{ temp }} degC"
  let dead = dead + 1
end
{% endfor %}

if unsettled > 0 or dead > 0
  echo "tcsweep: the core is not live and settled at every temperature, so no coefficient is given"
else
  let dv = swept1 - swept2

* Sign VBG2 and dv by the direction from the coldest to the hottest point. Ends closer
* than a settled point may drift leave the sign undecided.
  let vbg2_rise = swept2[{{ temps | length - 1 }}] - swept2[0]
  let dv_rise = dv[{{ temps | length - 1 }}] - dv[0]
  let level = 0
  if abs(vbg2_rise) <= {{ drift }}
    echo "tcsweep: VBG2 ends within {{ '%g' | format(drift * 1e6) }} uV of its start, so its sign is undecided"
    let level = level + 1
  end
  if abs(dv_rise) <= {{ drift }}
    echo "tcsweep: VBG1 - VBG2 ends within {{ '%g' | format(drift * 1e6) }} uV of its start, so its sign is undecided"
    let level = level + 1
  end

  if level > 0
    echo "tcsweep: a sign is undecided, so no coefficient is given"
  else

* Box coefficient against the value at {{ temps[nominal_index] }} degC
    let vbg1_27 = swept1[{{ nominal_index }}]
    let vbg2_27 = swept2[{{ nominal_index }}]
    let dv_27 = dv[{{ nominal_index }}]
    let vbg1_box = (vecmax(swept1) - vecmin(swept1))/vbg1_27/{{ span }}*1e6
    let vbg2_box = (vecmax(swept2) - vecmin(swept2))/vbg2_27/{{ span }}*1e6
    let dv_box = (vecmax(dv) - vecmin(dv))/dv_27/{{ span }}*1e6
    let vbg1_tc_ppm = vbg1_box
    let vbg2_tc_ppm = vbg2_box*vbg2_rise/abs(vbg2_rise)
    let dv_tc_ppm = dv_box*dv_rise/abs(dv_rise)
    print vbg1_27
    print vbg2_27
    print dv_27
    print vbg1_tc_ppm
    print dv_tc_ppm
    print vbg2_tc_ppm
  end
end
.endc

.end
