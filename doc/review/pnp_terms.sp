Shares of the pnp_cc8_m dVBE error by model term, combined model set
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* Tighten the tolerances here, not in the control block, since reset drops options set there
.options reltol=1e-7 vntol=1e-12 abstol=1e-18

* Force 2 uA into Q1 and into the eight Q2 units
* Leave out the 16 dummies, which carry no current with B and C grounded
ie1 0 e1 dc 2u
ie2 0 e2 dc 2u
xq1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1

* Name the model that the kit's subcircuit copies into each unit
set units = ( xq1 xq2a xq2b xq2c xq2d xq2e xq2f xq2g xq2h )
set card = sky130_fd_pr__pnp_05v5_w0p68l0p68par5x_model

* Keep the full-model figures across resets
let vt = 8.617333262e-5*(27 + 273.15)
let ideal = 1e3*vt*ln(8)
let full = 0
let vbe1 = 0
let vbe2 = 0
let var = 0

* Run the full model
op
let vbe1 = v(e1)
let vbe2 = v(e2)
let dvbe = 1e3*(vbe1 - vbe2)
let full = 100*abs(dvbe/ideal - 1)

* Spell out the model, since $card[var] would read as an index into a list
let var = @xq1:sky130_fd_pr__pnp_05v5_w0p68l0p68par5x_model[var]

echo "case: VBE Q1 (V), VBE Q2 (V), dVBE (mV), dvbe_error_pct, change (points)"
echo "full model: $&vbe1, $&vbe2, $&dvbe, $&full, 0"

* Remove the reverse Early voltage (ngspice takes a zero var as infinite)
reset
foreach unit $units
  altermod $unit:$card var=0
end
op
let dvbe = 1e3*(v(e1) - v(e2))
let error = 100*abs(dvbe/ideal - 1)
let change = error - full
echo "var removed: $&v(e1), $&v(e2), $&dvbe, $&error, $&change"

* Remove the recombination base current
reset
foreach unit $units
  altermod $unit:$card ise=0
end
op
let dvbe = 1e3*(v(e1) - v(e2))
let error = 100*abs(dvbe/ideal - 1)
let change = error - full
echo "ise removed: $&v(e1), $&v(e2), $&dvbe, $&error, $&change"

* Remove high injection (ngspice takes a zero ikf as infinite)
reset
foreach unit $units
  altermod $unit:$card ikf=0
end
op
let dvbe = 1e3*(v(e1) - v(e2))
let error = 100*abs(dvbe/ideal - 1)
let change = error - full
echo "ikf removed: $&v(e1), $&v(e2), $&dvbe, $&error, $&change"

* Set nf to 1 and drop its temperature terms, which move it by -1.8e-5 at 27 C
reset
foreach unit $units
  altermod $unit:$card nf=1
  altermod $unit:$card tnf1=0
  altermod $unit:$card tnf2=0
end
op
let dvbe = 1e3*(v(e1) - v(e2))
let error = 100*abs(dvbe/ideal - 1)
let change = error - full
echo "nf = 1, tnf1 = tnf2 = 0: $&v(e1), $&v(e2), $&dvbe, $&error, $&change"

* Remove the series resistances
reset
foreach unit $units
  altermod $unit:$card rb=0
  altermod $unit:$card rbm=0
  altermod $unit:$card re=0
  altermod $unit:$card rc=0
end
op
let dvbe = 1e3*(v(e1) - v(e2))
let error = 100*abs(dvbe/ideal - 1)
let change = error - full
echo "rb, rbm, re, rc removed: $&v(e1), $&v(e2), $&dvbe, $&error, $&change"

* Remove all five terms together
reset
foreach unit $units
  altermod $unit:$card var=0
  altermod $unit:$card ise=0
  altermod $unit:$card ikf=0
  altermod $unit:$card nf=1
  altermod $unit:$card tnf1=0
  altermod $unit:$card tnf2=0
  altermod $unit:$card rb=0
  altermod $unit:$card rbm=0
  altermod $unit:$card re=0
  altermod $unit:$card rc=0
end
op
let dvbe = 1e3*(v(e1) - v(e2))
let error = 100*abs(dvbe/ideal - 1)
let change = error - full
echo "all five removed: $&v(e1), $&v(e2), $&dvbe, $&error, $&change"

* Work out the reverse Early term by hand from the full-model VBE
let early = 1e3*vt*ln((1 - vbe2/var)/(1 - vbe1/var))
let early_pct = 100*early/ideal
echo "hand check of var = $&var V: $&early mV, $&early_pct % of VT ln 8"
.endc
.end
