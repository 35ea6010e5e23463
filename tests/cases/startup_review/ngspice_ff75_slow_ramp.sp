* Slow supply ramp on the kit's ngspice set at ff, 75 degC
.lib {model_lib} ff
.include {netlist}
.temp 75

* Copy under test on a 1 ms ramp from 0 V
VDDdut vdd_dut 0 pwl(0 0 1m 3.6)
Xdut vdd_dut 0 vbg1 vbg2 pbias refpair

.control
set num_threads=1
tran 0.5u 1.3m 0 0.5u
let n = length(time) - 1
let vbg1_end = v(vbg1)[n]
let vbg2_end = v(vbg2)[n]
print vbg1_end vbg2_end
.endc
.end
