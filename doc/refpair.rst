Reference pair
==============

The reference pair (cell refpair) sets the two thresholds of the converter's
window. VBG1 is a first-order bandgap, flat in temperature. VBG2 falls with
temperature so that ΔV = VBG1 - VBG2 rises by about +1,460 ppm/°C, which
cancels the -1,470 ppm/°C of res_xhigh_po in R·C·ΔV. The circuit follows "A
Voltage-to-Frequency Converter Using BiCMOS Bandgap Reference Circuit", section
2.1, on a ground-referenced 3.3 V supply. The cell is drawn, and
``signoff run signoff/refpair.toml`` judges its DRC, LVS, R+C extraction, LEF
and every row of the specification on the extracted netlist (Sign-off after
extraction, below).

The ports are labelled on their met5 tracks at the left edge of the cell, where
the LEF places its pins.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
     - Value at tt, 27 °C, extracted layout
   * - VDD, VSS
     - supply and ground, 3.0 to 3.6 V
     - 14.00 µA drawn at 3.3 V
   * - VBG1
     - flat reference
     - 1.2151 V
   * - VBG2
     - drifting reference
     - 0.7152 V
   * - pbias
     - gate of the PMOS mirrors, for the converter's bias copies
     - one PMOS gate-source drop below VDD

VBG1 and VBG2 are unbuffered (VBG2 is the tap of a divider of several MΩ), so
load each only with a MOS gate or a buffer.

Circuit
-------

The PTAT core is Q1 (one pnp_05v5_W3p40L3p40 unit) and Q2 (eight units), with
R1 above the emitters of Q2. A1 holds the emitter of Q1 and the top of R1 at the
same voltage, so the core current is I_P = ΔVBE/R1, 2 µA at 27 °C. A1 has a
PMOS input pair in its own n-well on the tail node, an NMOS mirror load, and an
NMOS second stage that sinks the current of the diode-connected mirror master.
A second copy of that NMOS sets the cascode bias pcas through a diode of a
quarter of the mirror's W/L. The dominant pole is A1's output with a 60 µm by
60 µm MIM capacitor to VSS (7.24 pF). The loop holds 67.5° of phase margin or
more and 16.0 dB of gain margin or more at the three points of the loop bench
(Loop gain of A1, below).

Cascoded PMOS copies of the master feed Q1, R1, the A1 tail and the two legs.
Leg 1 gives VBG1 = VEB(Qa) + Ra·I_P. Leg 2 feeds node Y, which is Rb in series
with Qb, and a divider Rc1 + Rc2 from Y to VSS whose tap is VBG2.

Start-up
~~~~~~~~

The start-up senses the core current and needs no bias current of its own. A
copy of I_P, cascoded on pcas like every other copy, pulls node K up. An NMOS
(MW) with its gate on pcas and its source on VBG1 pulls K down while the core
is dead, and a PMOS with its gate on K then lifts A1's output, which turns on
the master and the cascode bias. Once the core runs, the sense copy holds K
within 1.2 µV of VDD, so the PMOS on A1's output is off. MW then has a gate
drive of at most 0.19 V (pcas - VBG1, table below), so it carries at most
47 aA, and the PMOS on A1's output at most 4.4 fA.

The sense copy was a lone PMOS on pbias until the third review (finding 21).
In a state with pbias at 0.86 V and pcas at 2.45 V every cascode is nearly off,
so no copy carries current, but that lone PMOS sent 1.73 µA through MW into the
VBG1 leg. VBG1 read 1.15 V, K stayed high and the start-up stayed off. With the
cascode, K can only be held high by current that the cascodes pass, and VBG1
can only be lifted by the leg 1 copy or by MW, whose current is the sense
copy's, so both need a live core. The cascode is 4/4 µm rather than the
mirror's 4/16 µm because it needs no match, and at 4/16 µm ngspice stopped at
the first time step of the ff sweep at 65 and 75 °C on the kit's ngspice model
set.

.. list-table:: Start-up after start-up (own op runs, combined set, nodeset on the live core)
   :header-rows: 1

   * - Point
     - pcas - VBG1
     - K
     - Supply current
   * - tt, 3.3 V, 27 °C
     - -0.401 V
     - VDD - 1.1 µV
     - 14.00 µA
   * - tt, 3.3 V, -25 °C
     - -0.176 V
     - VDD - 1.1 µV
     - 11.58 µA
   * - ss, 3.0 V, -25 °C
     - -0.545 V
     - VDD - 1.0 µV
     - 11.56 µA
   * - ss, 3.0 V, 75 °C
     - -0.965 V
     - VDD - 1.0 µV
     - 16.16 µA
   * - ff, 3.6 V, -25 °C
     - +0.191 V
     - VDD - 1.1 µV
     - 11.59 µA
   * - ff, 3.6 V, 75 °C
     - -0.229 V
     - VDD - 1.2 µV
     - 16.27 µA

The sense copy's own current there reads 3.0 to 3.6 pA, which is VDD times
ngspice's default gmin of 1 pS on the node between it and its cascode.

With no current in the core the start-up is on, so the dead core is not a DC
solution. An earlier start-up built as a latch left one (core dead, latch off),
which the DC solver found at some temperatures. DC op runs of the cascoded
sense (with its cascode still at 4/16 µm) started from 11 nodesets (pbias at
VDD or 0 V, pcas low, O1 at either rail, K low or high, the mid-supply point,
the finding 20 point and the finding 21 state), each with and without
ngspice's op iteration (noopiter, which goes straight to gmin stepping), at
seven points of the combined set (tt -25 and 27 °C, ss -25 and 75 °C, ff -25,
27 and 75 °C) and three of the ngspice set (tt 15 °C, ss -25 °C, ff 75 °C).
All 220 runs ended on the live core. That is a search, not a proof that the
live core is the only solution, and it was not repeated with the 4/4 µm
cascode.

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
     - 4, 8 and 8 fingers of 2/16 µm
   * - cascode-bias diode
     - 1/16 µm
   * - start-up
     - NMOS 1/1 µm, PMOS sense copy 4/16 µm with a 4/4 µm cascode on pcas,
       PMOS 1/4 µm on A1's output

A1's offset
~~~~~~~~~~~

A1's offset adds to the PTAT part of ΔV, about 22 ppm/°C of dv_tc_ppm per mV,
so A1 is sized for an offset sigma near 1 mV. In closed loop A1 holds E1 and N2
equal up to its offset, so V(E1) - V(N2) at the settled point is the
input-referred offset. Over 30 fixed-seed mismatch samples of the schematic at
tt, 27 °C and 3.3 V (``signoff sim`` on a scratch configuration, 1 µs supply
ramp and 300 µs of settling) it was 1.42 mV sigma with the loads at 2/8 µm.
Runs with the mismatch of one group scaled away split that into 0.81 mV from
the pair and 1.01 mV from the loads. Pelgrom's law with the kit's A_VT
(12.0 mV·µm for pfet_g5v0d10v5 and 8.2 mV·µm for nfet_g5v0d10v5,
sw_mm_vth0 in continuous/models_global.spice of the combined set) gives 0.75 mV
and 1.05 mV (the load part scaled by its gm ratio to the pair, 0.72). The loads
were lengthened to 2/16 µm, with MN2 and MN3 alike so that the second stage
keeps the loads' current density and no built-in offset. The same 30 samples
then gave 1.07 mV sigma (hand estimate 0.93 mV), and the loop bench gave 70.3°,
70.4° and 72.2° of phase margin at its three points. Growing the pair instead
would have cost 1,024 µm² more gate area for about the same sigma.

Layout
------

Python draws the whole cell (belcell/blocks/refpair_layout.py and its parts),
and Magic paints it from the Tcl that belcell/tcl.py writes. ``make`` writes
build/gds/refpair.gds, build/mag/refpair.mag and build/lef/refpair.lef, and
views/refpair.lef is the committed copy that the rebuilt check compares.

The parts sit in two rows on either side of a routing channel. Every part
keeps its own wiring on li, met1, met2 and met3 and offers met3 pins on the
edge that faces the channel. Each net has one met5 track in the channel, and
each pin rises on a met4 drop with via3 and via4 to its track, so no route
crosses a part. The assembly tries shifts of the upper row in 0.5 µm steps
until no two drops of different nets come closer than the met4 spacing.

.. list-table:: Parts
   :header-rows: 1

   * - Part
     - Contents
     - Size
   * - refpair_pnp (belcell/blocks/refpair_pnp.py)
     - the pnp_cc8_m array as the core (Q1 in the middle of eight Q2 units,
       one ring of dummies), QA and QB in a 3 x 5 block of dummies, one p-tap
       guard ring on VSS around both
     - 67.3 x 42.4 µm
   * - refpair_resistors (belcell/blocks/refpair_resistors.py)
     - R1, Ra and Rb as 2, 20 and 8 units of 5.73 µm res_xhigh_po in one
       common-centroid row, the divider as 8 + 28 units of 0.69 µm in a second
       row, a dummy bar at each row end, p-tap rings on VSS
     - 296.6 x 56.3 µm
   * - refpair_bank (belcell/blocks/refpair_mos.py)
     - the mirror master, the four copies, the tail MT and the sense copy MK,
       each bottom device under its cascode, interdigitated in common centroid
       in two row pairs with dummies at the row ends, MD and MS, in one n-well
       on VDD
     - 76.9 x 87.4 µm
   * - refpair_amplifier (belcell/blocks/refpair_mos.py)
     - A1's input pair (the diffpair primitive, 8 fingers a side, in its own
       n-well tied to the tail T), the NMOS load, second stage and cascode-bias
       sink in one row (ABBA order, dummies at the ends, a p-tap strip along the
       drains), and MW, in one p-tap guard ring on VSS
     - 156.2 x 30.6 µm
   * - refpair_cc (belcell/blocks/refpair_layout.py)
     - CC, one 60 x 60 µm cap_mim_m3_1 over a met3 sheet on VSS, in a p-tap ring
     - 65.7 x 69.5 µm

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
VEB(I_P) - VEB(I_P/8) = I_P·R1(T) for the core current. It then fits Ra/R1 to
minimise the worst VBG1 box coefficient over both sets and all three corners,
and fits Rb/R1 and the tap t for
each count of Qb units so that ΔV(27 °C) = 0.5 V and R·ΔV is as constant as it
can be over the five temperatures with the ngspice set's coefficient. It keeps
the divider under a tenth of the leg current, I_Qb above 0.5 µA at -25 °C and
ΔV's box inside the dv_tracking window (1,300 to 1,620 ppm/°C) on both sets at
every corner. Among the counts that meet these, it takes the fewest units whose
residual is within 0.01 % of the least. A target it can't meet raises an error
that says why. ``make study`` on 2026-12-23 took 93.0 s of CPU (45.6 s of
ngspice in the coefficient benches, 46.5 s in the VEB benches and 2.2 s for the
solve) and 53 s of wall time on two workers. ``make study-check``, which CI
runs, solves again into build/ and fails when any value of the [vbg2] table
differs from the committed file. It took 93.3 s of CPU.

.. list-table:: Solved sizing (belcell/blocks/refpair_sizing.toml)
   :header-rows: 1

   * - Quantity
     - Value
   * - R1
     - 27.224 kΩ (I_P = 2 µA at tt, 27 °C)
   * - Ra/R1, Ra
     - 9.5018, 258.68 kΩ
   * - Rb/R1, Rb
     - 4.3104, 117.35 kΩ
   * - Rc/R1, Rc1, Rc2
     - 337.70, 2,042.5 kΩ, 7,151.1 kΩ
   * - tap t
     - 0.77783
   * - Qb
     - 1 unit (every count from 1 to 8 left 0.126 to 0.128 %)

.. list-table:: Solver figures at tt, ss and ff (tt value first)
   :header-rows: 1

   * - Figure
     - ngspice set
     - combined set
   * - box of VBG1 (ppm/°C)
     - +13.70, +28.14, -12.74
     - -27.85, -28.14, -27.51
   * - box of ΔV (ppm/°C)
     - +1,457.9, +1,466.4, +1,454.9
     - +1,438.6, +1,438.0, +1,440.2
   * - box of VBG2 (ppm/°C)
     - -1,007.3, -975.6, -1,030.5
     - -1,048.3, -1,048.7, -1,047.4
   * - residual drift of R·C·ΔV, largest against 27 °C
     - 0.105 %, 0.126 %, 0.126 %
     - 7.53 %, 7.53 %, 7.56 %
   * - I_Qb at -25 °C (µA)
     - 1.428, 1.427, 1.427
     - 1.547, 1.547, 1.547
   * - largest divider share
     - 0.0638
     - 0.0637

The combined set's residual is the drift that a flat resistor leaves (-7.5 % at
-25 °C and +6.8 % at 75 °C in R·C·ΔV), since there R has nothing to cancel. A
resistor of -2,470 ppm/°C, the combined card's stated tc1, would leave +4.87 %
and -4.98 % at tt, with VBG1 at 29.7 ppm/°C at tt and 49.9 ppm/°C at ss.

VBG1 on both model sets
-----------------------

On the ngspice set the PNP card follows the corner, while the combined set's
W3p40L3p40 card keeps the tt values, and VEB differs between them by up to
5.1 mV at ss. On the ngspice set the core current also follows R1's drift,
which lifts VBG1 by about VT·1,470 ppm/°C, or 31 ppm/°C of 1.22 V, against the
combined set. Ra/R1 is a ratio of like resistors, so it adds the same line of
(k/q)·ln 8 per unit of Ra/R1 (179 µV/°C) on both sets and every corner. Ra/R1
therefore can't bring the worst box below half the gap between the curve that
rises most (ngspice, ss) and the one that falls most (combined, ss), about
26.3 ppm/°C on the circuit. The first sizing fitted Ra/R1 at tt only and left
the ngspice set's ss at 33.5 ppm/°C in the sweep (third review, finding 19).
The present sizing balances the two in the solver's model at 28.14 ppm/°C. The
circuit's worst is 27.51 ppm/°C, 1.2 ppm/°C above the floor, because the
solver's ideal model reads the ngspice set's ss about 3 ppm/°C steeper than
the circuit does.

``make vbg1-sweep`` runs the tcsweep bench on the schematic with the kit's
ngspice model set at every corner of the locked limits and fails when any
corner is over the vbg1_flat limit or gives no figure. It runs in CI. Its run
on 2026-12-23 gave these figures, and ``signoff run signoff/refpair.toml`` on
the same day gave the combined set's.

.. list-table:: VBG1 box coefficient on the schematic (ppm/°C)
   :header-rows: 1

   * - Model set
     - tt, 3.3 V
     - ss, 3.0 V
     - ff, 3.6 V
   * - ngspice (make vbg1-sweep)
     - 11.75
     - 25.11
     - 16.02
   * - combined (signoff)
     - 26.98
     - 27.51
     - 26.48
   * - ngspice, landed sizing before this one
     - 17.52
     - 33.50
     - 10.22

The own sweep took 70.9 s of ngspice CPU for the three corners. ΔV's box on
the ngspice set reads +1,447.4, +1,455.4 and +1,444.0 ppm/°C. An extra run of
the own sweep at ss and 3.6 V gave 25.13 ppm/°C. tests/test_vbg1_sweep.py runs
the same code on stand-ins with a known VBG1(T) and matches the hand value to
0.01 ppm/°C.

Benches
-------

signoff/refpair.toml runs two benches on the extracted netlist.
A DC or settled point is live when VBG1 lies between 1.1 and 1.35 V, VBG2
between 0.55 and 0.9 V and the supply current is under 50 µA. Both sides are
bounded because ngspice can report a converged point far outside (VBG1 3.035 V,
VBG2 2.135 V and 125.6 mA at tt, 3.3 V and 15 °C on the ngspice set, third
review, finding 20).

tcsweep ramps the supply in 1 µs at each of 12 temperatures from -25 to 75 °C
and lets the core settle for 100 µs. The DC solver needs gmin stepping on this
core at every temperature, and there the kit resistor's voltage law can overflow
("out of range for ^"), which voids a run. A point that moves by more than
20 µV in the last 30 µs is unsettled, and a point outside the live window is
dead. Either gives no figure, and the bench prints which bound was broken at
which temperature. A reference whose ends lie within 20 µV of each other has no
sign, so the bench also gives no figure then. The bench runs with
reltol = 1e-5, since the default 0.1 % on a node is a third of VBG1's whole
bow, and both benches cap the time step at 2 µs and use ngspice's KLU solver.
On the extracted netlist at ss, -25 °C and 3.0 V the references settled within
20 µV of their final values 20.5 µs after the ramp began, and the settled
values agreed within 0.3 µV with a run at reltol = 1e-6, a 0.5 µs cap and
150 µs of settling, which took 2.5 times the time points. That one
temperature took 33 s of CPU with the old settings, 18 s with the new ones and
7.3 s with KLU as well, which gave the same figures as ngspice's default
solver. The whole tcsweep run at tt took 139 s of CPU with the new settings on
the default solver and 58 s with KLU, and moved vbg1_tc_ppm from 27.93 (the
run with the old settings) to 27.96 ppm/°C and dv_tc_ppm from 1,438.28 to
1,438.24.

rampup takes the final values from the DC point of a copy on a steady supply,
guided to the live core by a nodeset on its ports, with every node shunted by
1 fS (without it, gmin stepping of that point drove a node of a resistor string
far enough that the kit resistor's voltage law overflowed), and prints that copy's supply
current (idd_ua). It gives no figure when the point is outside the live window.
Two more copies get supply ramps of 1 ms and 1 µs. Each settling figure is the
last time the larger of the two relative errors falls through 1 %, less the end
of the ramp and floored at 0. ready_vdd_slow is the supply on the 1 ms ramp at
the first time that error falls through 1 %. A slow ramp settles before it
ends, so its settling time alone can't fail, and the row startup_vdd holds
ready_vdd_slow to 2.7 V instead (third review, finding 22). No figure is given
for a ramp that ends more than 1 % off the DC point.

tests/test_refpair_benches.py runs both decks on stand-ins built from ideal
elements and compares the figures with hand calculations. It covers both signs,
a bow with its extreme inside the range, settling before and after the ramp end,
a ringing reference, dead and unsettled points, level ends, each bound of the
live window just inside and just past, the false point of finding 20, and the
ready supply in both orders (VBG1 later and VBG2 later), including a case at
2.713 V, a reference that ends 1.02 % off its DC point (no figure) and one
that ends 0.98 % off (figures), and a missing or garbled netlist, on which the
run fails. The ready supply was compared once with a second simulation. An
upward .dc sweep of VDD from 0 to 3.3 V in 1 mV steps at tt and 27 °C needed
gmin stepping at every point, took 486 s of CPU and landed on false points at
seven supplies (VBG2 read 7,478 V at 1.55 V). Its first entry into the 1 %
band was at 1.7153 V, and a 10 ms ramp gave 1.7139 V. The bench's 1 ms ramp
enters earlier (1.5756 V and 1.6826 V in two runs on this day, the second on the present
schematic against 1.7106 V from the 10 ms ramp) because VBG2 overshoots by
about 1.07 % near 1.62 V and passes through the band on its way up, and "first
come within" takes that pass. test_ready_supply_matches_a_slower_ramp keeps
the 10 ms comparison within 20 %, which catches a factor of 2 or a reading of
the full supply but not a last-entry reading on this circuit. The stand-in
cases catch that.

Recovery from a dead state
~~~~~~~~~~~~~~~~~~~~~~~~~~

belcell/templates/bench_recover.sp.j2 holds a copy in the state of finding 21
with .ic (pbias 2.44 V and pcas 0.85 V below the supply, O1 at 0.05 V), lets
ngspice find the DC point with those nodes held, and releases it at t = 0. The
final values come from a steady copy, as in rampup, and must be live. The
bench prints K and VBG1 at the release and the recovery time, when both
references last enter the 1 % band. tests/test_refpair_startup.py runs it at
tt, ss and ff at -25, 27 and 75 °C and requires K under half the supply at the
release (the start-up asserted) and recovery within 100 µs.

.. list-table:: Recovery from the finding 21 state (tests/test_refpair_startup.py, 2026-12-23)
   :header-rows: 1

   * - Corner
     - -25 °C
     - 27 °C
     - 75 °C
   * - tt, 3.3 V
     - 7.58 µs
     - 6.87 µs
     - 6.40 µs
   * - ss, 3.0 V
     - 12.14 µs
     - 8.55 µs
     - 7.80 µs
   * - ff, 3.6 V
     - 6.25 µs
     - 6.25 µs
     - 7.01 µs

K reads 0.47 to 0.63 V at the release, so the start-up is on. The nine runs and
the planted case took 84.0 s of ngspice CPU with the stand-ins. With the
uncascoded sense copy put back (tests/cases/startup/sense_uncascoded.patch), K
reads 3.14 V and VBG1 1.148 V at the release, as the finding describes, and the
test sees the start-up not asserted. Note that this copy still recovered in
7.6 µs once released in the transient, while the finding measured about 1 ms
from its DC point. The .ic state holds only pbias, pcas and O1, so the other
nodes of the finding's point are not reproduced, and the test judges the
start-up by K rather than by the time alone.

Loop gain of A1
~~~~~~~~~~~~~~~

``make loop`` (belcell/blocks/refpair_loop.py, belcell/templates/bench_loop.sp.j2)
breaks A1's loop at the gates of MN2 and MN3 and measures the loop gain by
double injection (a voltage and a current injected at the break, combined as
T = (Tv·Ti - 1)/(Tv + Ti + 2)), so the gates keep their 0.547 pF load on O1. It
also prints the probe's method, a 1 GH inductor with the gates driven through a
large capacitor, which drops that load (7.6 % of CC) and reads the unity-gain
frequency 7.9 % higher and the phase margin 2° lower. The DC point under the AC
sweep must be live. The check fails under 60° of phase margin, and CI runs it.

.. list-table:: Loop gain of A1 on the schematic (make loop, 2026-12-23, combined set)
   :header-rows: 1

   * - Point
     - Unity gain
     - Phase margin
     - Phase -180° at
     - Gain margin
     - Inductor break
   * - tt, 3.3 V, 27 °C
     - 194.7 kHz
     - 67.5°
     - 901.1 kHz
     - 17.0 dB
     - 210.2 kHz, 65.5°, 16.3 dB
   * - ss, 3.0 V, -25 °C
     - 192.9 kHz
     - 67.7°
     - 910.1 kHz
     - 17.2 dB
     - 208.3 kHz, 65.7°, 16.5 dB
   * - ff, 3.6 V, 75 °C
     - 206.4 kHz
     - 68.6°
     - 862.2 kHz
     - 16.0 dB
     - 223.7 kHz, 66.3°, 15.3 dB

The three points took 11.2 s of ngspice CPU. By hand, the loop gain is
gm(MB)·gm(MN2)·R1/(s·CC), because the copies into Q1 and Q2 carry equal
currents and so Q1 and Q2 show the same emitter resistance (13.11 and
13.08 kΩ), and only R1 is left between A1's inputs. With gm(MB) = 16.05 µS,
gm(MN2) = 23.05 µS and R1 = 27.21 kΩ from the same op point, the unity-gain
frequency is 221.4 kHz with CC = 7.236 pF alone and 205.8 kHz with the gate
load added, against 194.7 kHz simulated. The rest comes from the non-dominant
poles and the drain capacitance on O1, which the estimate leaves out.
tests/test_refpair_loop.py holds that comparison within 15 % and checks the
measurement on ideal stand-in loops with known margins.

Sign-off after extraction
-------------------------

``signoff run signoff/refpair.toml`` on 2026-12-23 ended in SIGNOFF PASS. DRC
found no violation in the kit's KLayout deck or in Magic's full rules, LVS
matched 167 devices and the 5 ports, the R+C extraction gave 2,908 fF and 8,912
resistors of wiring, and the LEF check found 5 pins and no metal outside a PIN
or OBS. The run took 10 min 5 s wall and 39 min 48 s of CPU on 8 cores, of
which the rows took 270 s wall and the pnp_ratio fault 334 s. Every figure
below is from that run, on the extracted netlist with the combined model set.

.. list-table:: Rows on the extracted layout
   :header-rows: 1

   * - Row (limit)
     - tt, 3.3 V
     - ss, 3.0 V
     - ff, 3.6 V
   * - vbg1_flat (at most 30 ppm/°C)
     - 27.96
     - 28.41
     - 27.43
   * - dv_tracking (1,300 to 1,620 ppm/°C)
     - 1,438.2
     - 1,437.7
     - 1,438.9
   * - vbg2_sign (-3,000 to -100 ppm/°C)
     - -1,047.6
     - -1,048.1
     - -1,047.2
   * - VBG1 and VBG2 at 27 °C
     - 1.2151 V, 0.7152 V
     - 1.2155 V, 0.7155 V
     - 1.2147 V, 0.7149 V
   * - startup_slow (at most 100 µs), at -25 / 27 / 75 °C
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - startup_fast (at most 100 µs), at -25 / 27 / 75 °C
     - 16.28 / 10.40 / 8.63
     - 10.69 / 7.61 / 6.71
     - 10.18 / 7.11 / 7.80
   * - startup_vdd (at most 2.7 V), at -25 / 27 / 75 °C
     - 1.546 / 1.591 / 1.770
     - 1.587 / 1.635 / 1.705
     - 1.502 / 1.598 / 1.762
   * - supply current (idd_ua of rampup), at -25 / 27 / 75 °C
     - 11.58 / 14.00 / 16.25 µA
     - 11.56 / 13.98 / 16.13 µA
     - 11.59 / 14.02 / 16.27 µA

dv_tracking_spread (30 mismatch samples at tt) gave mean - 3 sigma =
1,354.8 and mean + 3 sigma = 1,529.6 ppm/°C against 1,300 to 1,620, with a mean
of 1,442.2 and a sigma of 29.1 ppm/°C. The sigma was 42.8 ppm/°C on the
schematic with the loads at 2/8 µm (below), and the longer loads of A1's
offset study brought it down.

The area is 74,174 µm² (signoff's figure, the GDS box of 371.9 by 199.3 µm).
The parts take about 35,600 µm² of it and the channel and the gaps between
parts the rest, so the converter's area table (about 30,000 µm² for the
reference pair) is not met by this floorplan. The cell has no area row of its
own, and the converter's area row will need a denser one.

With the pnp_ratio fault (tests/faults/pnp_ratio.patch, which makes seven of
the eight Q2 units dummies in the drawing and sets the schematic's ratio to 1)
the extracted core is not live at any temperature, the sweep gives no
dv_tc_ppm at tt, ss or ff, and signoff reports the fault caught by
dv_tracking.

VBG1 on the ngspice set after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make vbg1-sweep`` runs ``signoff extract`` and then the tcsweep bench on
build/extracted/refpair.spice with the kit's ngspice model set, where
res_xhigh_po drifts, at the three corners of the locked limits. It fails when
VBG1 is over the vbg1_flat limit at a corner or a corner gives no figure. On
2026-12-23 it gave 14.45, 29.16 and 12.68 ppm/°C at tt, ss and ff (dv_tc_ppm
1,455.3, 1,463.1 and 1,452.0; vbg2_tc_ppm -1,006.2, -974.8 and -1,029.4), in
353 s of ngspice CPU. On the schematic before the layout the same sweep gave
11.75, 25.11 and 16.02. The 0.84 ppm/°C left at ss is the smallest margin of
the cell.

The own sweep was compared once with signoff at points where both agree by
construction: run on the same extracted netlist with the combined set
(``python3 -m belcell.checks.vbg1_sweep --model-set combined``), it gave
27.965, 28.408 and 27.431 ppm/°C at tt, ss and ff, against signoff's 27.96,
28.41 and 27.43 above.

Crossings
~~~~~~~~~

``make crossings`` (belcell/blocks/refpair_crossings.py, outside CI) runs the
rampup bench on build/extracted/refpair.spice at the crossings that the ranges
allow. Each crossing gets a one-section model library of the combined set
that joins the transistor corner's parameters with the passive corner's
(parameters_res_*, parameters_cap_* and the rescap tables). Every crossing
passed on 2026-12-23, in 285 s of ngspice CPU for the six.

.. list-table:: Crossings on the extracted layout
   :header-rows: 1

   * - Crossing
     - VBG1, VBG2
     - Supply current
     - startup_fast
     - startup_vdd
   * - ss, typical passives, 3.0 V, -25 °C
     - 1.216 V, 0.7533 V
     - 11.56 µA
     - 10.69 µs
     - 1.587 V
   * - ff, typical passives, 3.0 V, 75 °C
     - 1.212 V, 0.6777 V
     - 16.22 µA
     - 7.62 µs
     - 1.762 V
   * - ss, low R and C, 3.0 V, -25 °C
     - 1.215 V, 0.7531 V
     - 13.59 µA
     - 14.62 µs
     - 1.634 V
   * - ss, low R and C, 3.0 V, 75 °C
     - 1.212 V, 0.6782 V
     - 18.74 µA
     - 6.62 µs
     - 1.759 V
   * - ff, high R and C, 3.6 V, -25 °C
     - 1.215 V, 0.7527 V
     - 10.09 µA
     - 7.74 µs
     - 1.866 V
   * - ff, high R and C, 3.0 V, 75 °C
     - 1.212 V, 0.6778 V
     - 14.12 µA
     - 7.93 µs
     - 1.725 V

startup_slow was 0 µs at every crossing. The same six crossings on the
schematic, with A1's loads still at 2/8 µm, also passed.

Results on the schematic before the layout
------------------------------------------

The figures of this section come from the schematic before the layout, with
each resistor one device and A1's loads at 2/8 µm.
``signoff run signoff/refpair.toml`` on 2026-12-23, with the sizing and
start-up above, ended in SIGNOFF OPEN with every schematic item passing. The
rows stayed open because there was no layout. The run took 1 min 11 s wall and
7 min 25 s of CPU on 8 cores.

.. list-table:: Schematic items
   :header-rows: 1

   * - Row (limit)
     - tt
     - ss
     - ff
   * - vbg1_flat (at most 30 ppm/°C)
     - 26.98
     - 27.51
     - 26.48
   * - dv_tracking (1,300 to 1,620 ppm/°C)
     - 1,440.7
     - 1,440.0
     - 1,441.4
   * - vbg2_sign (-3,000 to -100 ppm/°C)
     - -1,047.7
     - -1,048.2
     - -1,047.2
   * - startup_slow (at most 100 µs), at -25 / 27 / 75 °C
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - startup_fast (at most 100 µs), at -25 / 27 / 75 °C
     - 6.81 / 6.72 / 6.60
     - 18.49 / 7.74 / 5.78
     - 6.96 / 7.69 / 8.12
   * - startup_vdd (at most 2.7 V), at -25 / 27 / 75 °C
     - 1.593 / 1.688 / 1.773
     - 1.668 / 1.670 / 1.777
     - 1.520 / 1.687 / 1.763

dv_tracking_spread (30 mismatch samples at tt, in the same run) gave mean -
3 sigma = 1,312.8 and mean + 3 sigma = 1,569.9 ppm/°C against 1,300 to 1,620,
with sigma 42.8 ppm/°C. Single-parameter runs of the sweep at tt, on the first
sizing, gave the sensitivities of dv_tc_ppm that set the device sizes:
-17.5 ppm/°C per mV of A1 offset, +28.2 per % of leg 1 current, -10.6 per % of
leg 2 current, +8.7 per % of the Q1 branch current, and -13.3 and +19.7 per %
of R1 and Ra. With 4/16 µm mirror fingers two to a copy and an 8/4 µm pair,
sigma was 53.5 ppm/°C and the row failed at 1,291 ppm/°C.

startup_vdd moves by about 25 mV between runs of different time steps, because
the band entry on the 1 ms ramp falls in VBG2's overshoot. Both ramp figures
come from the schematic, without wiring parasitics. The crossings were run
later, on the extracted layout (Crossings, above).
