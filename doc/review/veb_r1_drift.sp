VEB of one pnp_05v5 unit under a drifting R1, combined model set
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Drive one unit from a flat R1 and one from a drifting R1
iflat 0 eflat dc 2u
idrift 0 edrift dc 2u
xflat 0 0 eflat sky130_fd_pr__pnp_05v5_W3p40L3p40
xdrift 0 0 edrift sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1
* Take R1(T)/R1(27 C) of the 5.73 um unit from res_ngspice.sp
let r1 = 27e3
let ratio = vector(3)
let ratio[0] = 1.08365
let ratio[1] = 1
let ratio[2] = 0.93573
let temps = vector(3)
let temps[0] = -25
let temps[1] = 27
let temps[2] = 75
let shift = vector(3)

* Step the temperature and set I_P = VT ln 8 / R1
echo "temp I_P flat (uA) I_P drift (uA) VEB flat (V) VEB drift (V) shift (mV)"
let k = 0
while k < 3
  let t = temps[k]
  option temp=$&t
  let vt = 8.617333e-5*(t + 273.15)
  let iflat = vt*ln(8)/r1
  let idrift = iflat/ratio[k]
  alter iflat dc = $&iflat
  alter idrift dc = $&idrift
  op
  let vflat = v(eflat)
  let vdrift = v(edrift)
  let shift[k] = 1e3*(vdrift - vflat)
  let ua_flat = 1e6*iflat
  let ua_drift = 1e6*idrift
  let mv = shift[k]
  echo "$&t $&ua_flat $&ua_drift $&vflat $&vdrift $&mv"
  destroy all
  let k = k + 1
end

* Convert the shift to a slope on 1.22 V
let ppm = 1e3*(shift[2] - shift[0])/(1.22*100)
echo "added slope on 1.22 V: $&ppm ppm/C"
.endc
.end
