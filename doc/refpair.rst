Reference pair
==============

The reference pair (cell refpair) sets the two thresholds of the converter's
window. VBG1 is a first-order bandgap, flat in temperature. VBG2 falls with
temperature so that ΔV = VBG1 - VBG2 rises by about +1,460 ppm/°C, which
cancels the -1,470 ppm/°C of res_xhigh_po in R·C·ΔV. The circuit follows "A
Voltage-to-Frequency Converter Using BiCMOS Bandgap Reference Circuit", section
2.1, on a ground-referenced 3.3 V supply. The cell exists as a schematic only.
Its layout, its sign-off after extraction and the PNP ratio fault come later.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
     - Value at tt, 27 °C
   * - VDD, VSS
     - supply and ground, 3.0 to 3.6 V
     - 14.0 µA drawn at 3.3 V
   * - VBG1
     - flat reference
     - 1.2188 V
   * - VBG2
     - drifting reference
     - 0.7188 V
   * - pbias
     - gate of the PMOS mirrors, for the converter's bias copies
     - about VDD - 1.5 V

Circuit
-------

The PTAT core is Q1 (one pnp_05v5_W3p40L3p40 unit) and Q2 (eight units), with
R1 above the emitters of Q2. A1 holds the emitter of Q1 and the top of R1 at the
same voltage, so the core current is I_P = ΔVBE/R1, 2 µA at 27 °C. A1 has a
PMOS input pair in its own n-well on the tail node, an NMOS mirror load, and an
NMOS second stage that sinks the current of the diode-connected mirror master.
A second copy of that NMOS sets the cascode bias pcas through a diode of a
quarter of the mirror's W/L. The dominant pole is A1's output with a 60 µm by
60 µm MIM capacitor to VSS (about 7 pF). With 10 µm by 10 µm and smaller
mirrors the core oscillated at ss from -5 to 45 °C in the sweep bench. With
30 µm by 30 µm and the present mirrors, 23 of the 33 sweep runs of a spread
run did not settle.

Cascoded PMOS copies of the master feed Q1, R1, the A1 tail and the two legs.
Leg 1 gives VBG1 = VEB(Qa) + Ra·I_P. Leg 2 feeds node Y, which is Rb in series
with Qb, and a divider Rc1 + Rc2 from Y to VSS whose tap is VBG2.

The start-up needs no bias current. While VBG1 is low, pcas sits near VDD and an
NMOS with its gate on pcas and its source on VBG1 pulls node K down. A PMOS with
its gate on K then lifts A1's output, which turns on the master and the cascode
bias. Once the core runs, pcas sits 0.23 to 0.55 V below VBG1 (op runs at tt
27 °C, ss -25 °C and ff 75 °C), so that NMOS is off, and a PMOS copy of the mirror holds K within 1 µV of VDD, so the PMOS on
A1's output is off too. With no current in the core the start-up is on, so the
dead core is not a DC solution. An earlier start-up built as a latch left one
(core dead, latch off), which the DC solver found at some temperatures. The DC
solver still once stopped at a point with VBG1 at 0.81 V (tt, -25 °C, before the
ramp bench's nodeset was added), so the live core has not been shown to be the
only solution.

Every device is a kit device of the specification: pfet_g5v0d10v5 and
nfet_g5v0d10v5, res_xhigh_po 5.73 µm wide (R1, Ra, Rb) and 0.69 µm wide (the
divider), cap_mim_m3_1 and pnp_05v5_W3p40L3p40. Multiple fingers are written as
repeated instances.

.. list-table:: Devices
   :header-rows: 1

   * - Part
     - Size
   * - mirror copies and master, bottom and cascode
     - 4 fingers of W/L = 4/16 µm each
   * - A1 input pair
     - 8 fingers of 8/8 µm a side
   * - A1 load, second stage, cascode-bias sink
     - 4, 8 and 8 fingers of 2/8 µm
   * - cascode-bias diode
     - 1/16 µm
   * - start-up
     - NMOS 1/1 µm, PMOS sense copy 4/16 µm, PMOS 1/4 µm on A1's output

Temperature coefficients
------------------------

``python3 -m belcell.sizing.tc --out build/study/tc`` runs
belcell/templates/bench_tc.sp.j2 at 22 temperatures from -25 to 75 °C on
both of the kit's model sets. It measures R with 10 mV across the resistor and C from
the current at 1 MHz, and fits R(T)/R(27 °C) = 1 + tc1·ΔT + tc2·ΔT². The box
coefficient is (max - min)/(value at 27 °C)/100 °C, signed by the move from -25
to 75 °C. The run on 2026-12-23 took 50.0 s of ngspice CPU for the six runs.
The ss and ff corners gave the same figures as tt to the digits shown.

.. list-table:: Coefficients at tt
   :header-rows: 1

   * - Model set
     - Device
     - Value at 27 °C
     - tc1 (ppm/°C)
     - tc2 (ppm/°C²)
     - Box (ppm/°C)
   * - ngspice
     - res_xhigh_po 5.73 x 141.6 µm
     - 49.5006 kΩ
     - -1,467.71
     - 2.6958
     - -1,478.50
   * - ngspice
     - res_xhigh_po 0.69 x 345 µm
     - 1,000.393 kΩ
     - -1,469.41
     - 2.6989
     - -1,480.20
   * - ngspice
     - cap_mim_m3_1 17.5 x 17.5 µm
     - 624.032 fF
     - 0
     - 0
     - 0
   * - combined
     - res_xhigh_po 5.73 x 141.6 µm
     - 49.9441 kΩ
     - -0.51
     - -0.014
     - -0.61
   * - combined
     - res_xhigh_po 0.69 x 345 µm
     - 1,088.325 kΩ
     - -0.08
     - -0.002
     - -0.10
   * - combined
     - cap_mim_m3_1 17.5 x 17.5 µm
     - 623.045 fF
     - 0
     - 0
     - 0

The combined set's resistor is flat because ngspice does not apply tc1 and tc2
to a resistor whose value is an equation (skywater-pdk issue 169). What is left
is the heads' own coefficient. This is the figure that set gives, not a pass. A
real resistor drifts as on the ngspice set, so the design cancels that
coefficient. tests/test_tc.py compares the ngspice set's result with the
model card's tc1 and tc2, read from the kit at test time, to 1e-5. A result
scaled by 2, by 0.5 or by -1 fails that comparison.

Note that the 0.69 µm unit is 8.8 % higher on the combined set than on the
ngspice set, while the 5.73 µm unit differs by 0.90 %. Only the divider uses
the narrow unit, and its value enters the design through the divider's share of
the leg current, which the solver keeps near a twentieth.

VBG2 solver
-----------

``python3 -m belcell.sizing.vbg2 --tc build/study/tc/tc.json --out
build/study/vbg2 --write belcell/blocks/refpair_sizing.toml`` (or ``make study``,
which also runs the coefficient benches) simulates VEB(I, T) of one PNP unit at
-25, 0, 27, 50 and 75 °C at tt, ss and ff on both model sets. It solves
VEB(I_P) - VEB(I_P/8) = I_P·R1(T) for the core current. It then fits Ra/R1 so
that VBG1 is as flat as it can be on both sets, and fits Rb/R1 and the tap t for
each count of Qb units so that ΔV(27 °C) = 0.5 V and R·ΔV is as constant as it
can be over the five temperatures with the ngspice set's coefficient. It keeps
the divider under a tenth of the leg current and I_Qb above 0.5 µA at -25 °C at
every corner. Among the counts that meet these, it takes the fewest units whose
residual is within 0.01 % of the least. A target it can't meet raises an error
that says why. The run on 2026-12-23 took 45.6 s of ngspice CPU and 2.3 s for
the solve.

.. list-table:: Solved sizing (belcell/blocks/refpair_sizing.toml)
   :header-rows: 1

   * - Quantity
     - Value
   * - R1
     - 27.224 kΩ (I_P = 2 µA at tt, 27 °C)
   * - Ra/R1, Ra
     - 9.5686, 260.50 kΩ
   * - Rb/R1, Rb
     - 4.3975, 119.72 kΩ
   * - Rc/R1, Rc1, Rc2
     - 339.35, 2,051.2 kΩ, 7,187.4 kΩ
   * - tap t
     - 0.77797
   * - Qb
     - 1 unit (every count from 1 to 8 left 0.126 to 0.128 %)

.. list-table:: Solver figures at tt, ss and ff (tt value first)
   :header-rows: 1

   * - Figure
     - ngspice set
     - combined set
   * - box of VBG1 (ppm/°C)
     - +20.25, +37.55, +11.57
     - -20.25, -20.55, -19.91
   * - box of ΔV (ppm/°C)
     - +1,457.9, +1,466.4, +1,454.9
     - +1,438.6, +1,438.0, +1,440.2
   * - box of VBG2 (ppm/°C)
     - -985.2, -953.8, -1,008.2
     - -1,026.0, -1,026.4, -1,025.1
   * - residual drift of R·C·ΔV, largest against 27 °C
     - 0.105 %, 0.127 %, 0.127 %
     - 7.53 %, 7.53 %, 7.56 %
   * - I_Qb at -25 °C (µA)
     - 1.428, 1.427, 1.427
     - 1.547, 1.547, 1.547
   * - largest divider share
     - 0.0637
     - 0.0637

The combined set's residual is the drift that a flat resistor leaves (-7.5 % at
-25 °C and +6.8 % at 75 °C in R·C·ΔV), since there R has nothing to cancel. A
resistor of -2,470 ppm/°C, the combined card's stated tc1, would leave +4.87 %
and -4.98 % at tt. VBG1 misses its 30 ppm/°C on the ngspice set at ss
(+37.55 ppm/°C). On that set the PNP card follows the corner, while the combined
set's W3p40L3p40 card keeps the tt values, and VEB differs between them by up
to 5.1 mV at ss. The combined set, which signoff loads, holds 20.6 ppm/°C at
every corner. The own sweep of VBG1 on the ngspice set, which decides this,
comes with the layout.

Benches
-------

signoff/refpair.toml runs two benches on the schematic until the layout exists.

tcsweep ramps the supply in 1 µs at each of 12 temperatures from -25 to 75 °C
and lets the core settle for 150 µs. The DC solver needs gmin stepping on this
core at every temperature, and there the kit resistor's voltage law can overflow
("out of range for ^"), which voids a run. A point that moves by more than
20 µV in the last 30 µs is unsettled. A point with VBG1 under 1.0 V or VBG2
under 0.5 V is dead. Either gives no figure. The bench runs with reltol = 1e-6,
since the default 0.1 % on a node is a third of VBG1's whole bow.

rampup takes the final values from the DC point of a copy on a steady supply,
guided to the live core by a nodeset on its ports. It gives no settling time
when that point has VBG1 under 1.0 V or VBG2 under 0.5 V. Two more copies get
supply ramps of 1 ms and 1 µs. Each figure is the last time the larger of the
two relative errors falls through 1 %, less the end of the ramp and floored at
0. It gives no figure for a ramp that ends more than 1 % off the DC point.

tests/test_refpair_benches.py runs both decks on stand-ins built from ideal
elements and compares the figures with hand calculations. It covers both signs,
a bow with its extreme inside the range, settling before and after the ramp end,
a ringing reference, dead and unsettled points, and cases just inside and just
past each limit.

Results on the schematic
------------------------

``signoff run signoff/refpair.toml`` on 2026-12-23 ended in SIGNOFF OPEN with
every schematic item passing. The rows stay open because there is no layout.
The run took 58 s wall and 6 min 46 s of CPU on 8 cores.

.. list-table:: Schematic items
   :header-rows: 1

   * - Row (limit)
     - tt
     - ss
     - ff
   * - vbg1_flat (at most 30 ppm/°C)
     - 19.82
     - 20.26
     - 19.38
   * - dv_tracking (1,300 to 1,620 ppm/°C)
     - 1,440.7
     - 1,440.0
     - 1,441.4
   * - vbg2_sign (-3,000 to -100 ppm/°C)
     - -1,025.4
     - -1,025.9
     - -1,025.0
   * - startup_slow (at most 100 µs), at -25 / 27 / 75 °C
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - startup_fast (at most 100 µs), at -25 / 27 / 75 °C
     - 6.17 / 5.08 / 6.25
     - 19.73 / 8.78 / 6.33
     - 6.11 / 6.11 / 5.69

dv_tracking_spread (30 mismatch samples at tt) gave mean - 3 sigma = 1,312.1 and
mean + 3 sigma = 1,568.1 ppm/°C against 1,300 to 1,620, with sigma 42.7 ppm/°C
(signoff sim on the same day). Single-parameter runs of the sweep at tt gave the
sensitivities of dv_tc_ppm that set the device sizes: -17.5 ppm/°C per mV of A1
offset, +28.2 per % of leg 1 current, -10.6 per % of leg 2 current, +8.7 per %
of the Q1 branch current, and -13.3 and +19.7 per % of R1 and Ra. With 4/16 µm
mirror fingers two to a copy and an 8/4 µm pair, sigma was 53.5 ppm/°C and the
row failed at 1,291 ppm/°C.

A slow ramp gives 0 µs because VBG1 and VBG2 are within 1 % of their final
values before the supply reaches its end value. Both ramp figures come from the
schematic, without wiring parasitics.
