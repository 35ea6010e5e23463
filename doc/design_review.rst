Design review
=============

The converter turns VIN into a current, charges a 10 pF MIM capacitor between
VBG2 and VBG1 and gives f = VIN/(2RCΔV), 500 kHz at 2.0 V. Its plan is given
in "belcell architecture". Before any design work, the plan went through the
design review recorded in "Design review of the architecture", section
Findings, and the plan was changed as each finding states. This page keeps the
project's own account of those findings and, for each one, the test or run that
covers it.

The primitives exist: the 1:8 common-centroid PNP array, the guard rings, the
interdigitated differential pair, the cascode mirror, the resistor ladder and
the unit-cap MIM array, each at three sizes, with the layout check and the
benches pnp, pair, mirror, ladder and mim. The reference pair is drawn
and signed off after extraction with its benches tcsweep and rampup, its
resistor ratios come from the VBG2 solver, and doc/refpair.rst reports it. The
converter's input stage and timing currents exist as a schematic with their own
benches (doc/vfc_input.rst); nothing of the converter is drawn yet. A test
marked "not yet written" below covers nothing today, and the part named with it
is the one that will write it.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - 1
     - With VBG2 taken straight from the leg 2 node, the shunt needs about
       2.9 µA while the leg carries 2 µA. Qb is left with pA to nA, VBG2 rises
       with temperature (0.354, 0.428 and 0.488 V at -25, 27 and 75 °C) and f
       drifts by about ±15.6 % on the ngspice model set.
     - serious
     - VBG2 is the tap of a high-value divider that draws at most a tenth of
       the leg current. Node Y sits near 0.9 to 1.0 V, and the sizing is fitted
       from -25 to 75 °C with VEB(I, T) simulated on the kit, holding I_Qb
       above 0.5 µA at -25 °C at every corner.
     - tests/test_vbg2.py: the divider share just past a tenth and I_Qb just
       under 0.5 µA at -25 °C are refused (test_divider_share_limit,
       test_cold_qb_current_limit, test_divider_share_past_the_limit_fails,
       test_cold_qb_current_past_the_limit_fails), and a solve on the kit card
       meets both at every corner (test_card_solve_meets_its_limits). The
       solved design keeps I_Qb at 1.43 µA at -25 °C and the share at 0.064
       or less (doc/refpair.rst). The schematic items of the refpair rows
       dv_tracking and vbg2_sign pass at tt, ss and ff; the rows themselves
       wait for the layout. The drift check (not yet written).
   * - 2
     - A 10 µA two-stage comparator switched in 10.3 ns on an 80 mV step but
       needed 43 ns on the full-scale ramp and 90 ns on the 10 % ramp. That is
       7.8 % of gain error at 1.8 V against the 5 % row.
     - serious
     - The comparators are cascades of low-gain wide-band stages ahead of the
       latch, may draw up to 60 µA together, and are specified by their delay
       on the full-scale ramp, at most 10 ns at ss, -25 °C and 3.0 V.
     - The comparator ramp bench (converter design benches, not yet written).
       The vfc rows gain_error and nonlinearity (converter, not yet built).
   * - 3
     - vcap overshoots each threshold by S·τ and needs another τ to come
       back, so a period grows by 4τ, not 2τ. At τ = 10 ns the old formula
       gave 495.0 kHz where the converter runs at 490.2 kHz.
     - moderate
     - f = f0/(1 + 4·τ·f0) is used everywhere.
     - A hand check of the transfer bench at full scale against this formula
       and the comparator bench's τ (converter, not yet written).
   * - 4
     - The CI time plan left out the fault re-runs, the drift check and the
       stretch benches, which add 25 to 60 core-minutes. The total of 127 to
       149 core-minutes is 64 to 75 minutes on 2 cores against the 60-minute
       limit.
     - serious
     - Every run is counted by row, corner, temperature and fault, and the
       cheaper forms are used (jitter at tt with 100 periods, the PNP fault as
       a DC sweep, VDD stepped within one supply run, three drift points). The
       plan still stands at 102 against 90 core-minutes, so the first
       converter issue measures every line and shortens simulated time. No
       row, corner or temperature is dropped.
     - The CPU time that each bench reports (no bench reports it yet). The
       CI time of the first converter issue (not yet run).
   * - 5
     - With the PNP ratio at 1, ln n = 0 and I_P falls to what A1's offset
       allows (about 0.11 µA). Every bias copies I_P, so FOUT stops or crawls,
       and a stopped FOUT is a crash to signoff's fault check rather than a
       caught fault.
     - serious
     - The fault is a [[fault]] of refpair that must fail dv_tracking in a DC
       sweep. The drift check fails with its own reason when vbg1 is out of
       range or FOUT has no edges.
     - tests/test_refpair_benches.py: the refpair benches give no figure for
       a dead reference (test_sweep_refuses with the dead cases,
       test_ramp_with_a_dead_dc_point_gives_no_figure), so a dead core fails
       its rows rather than passing as settled. The pnp_ratio fault of
       refpair (tests/faults/pnp_ratio.patch, 1:1 in the schematic and in the
       drawn array) is caught in ``signoff run signoff/refpair.toml``: on the
       extracted 1:1 core the sweep gave no dv_tc_ppm at tt, ss and ff, since
       the core is not live, and signoff counts that as a catch of
       dv_tracking. A test of the drift check with a dead reference (drift
       check, not yet written). The primitives row pnp_ratio measures the
       array's ΔVBE and does not exercise this fault.
   * - 6
     - Halving the ladder unit halves Rtop, Rbot and Rvi together. f doubles,
       but f_ideal doubles with the measured R, so gain_error does not move.
     - serious
     - The fault halves the ladder unit and must fail the gain row, which
       holds the full-scale frequency to 475 to 525 kHz and reads about 1 MHz
       under the fault.
     - The r_halved fault entry of vfc (converter, not yet added).
   * - 7
     - The same resistor is 737 kΩ on the combined model set and 571 kΩ on
       the ngspice set at 27 °C, and the converter drifts by -6.6 % and +8.3 %
       on the combined set but by about 0 on the ngspice set. A Verilog-A
       model filled from either set misses the other by up to 8 % in drift and
       29 % in scale.
     - serious
     - The model takes R's scale, tc1 and tc2 as parameters. The signoff row
       runs it on the combined set with both coefficients at 0, and the
       datasheet's instance takes the kit's coefficients and says so.
       Case 1 of the second review (below) traces the scale gap to the narrow
       resistor width.
     - The model_tracking row (Verilog-A model, not yet built). A unit test of
       the model at both settings against a hand calculation (Verilog-A
       model, not yet written).
   * - 8
     - The combined set gives -6.6 % and +8.3 % of drift on every run, so the
       drift rows can never pass there, and signoff's corner library key takes
       Liberty files, so it can't be pointed at the ngspice set.
     - moderate
     - None within the rules. Re-centring the design on a resistor without a
       coefficient would make a converter that drifts on silicon. The drift
       rows stay open with their 'tool:' reason in the specification's list
       of open items, the drift check stands in and gates CI, and the README
       and the datasheet state that the converter ends in SIGNOFF OPEN.
     - The drift check in CI (not yet written).
   * - 9
     - At ss, -25 °C and 3.0 V the comparator input pair has VSG = 1.37 V with
       its n-well at VDD, which leaves 0.21 V of headroom at a 1.22 V common
       mode instead of 0.38 V.
     - moderate
     - Each PMOS input pair sits in its own n-well tied to its tail node.
     - The diffpair cells tie their n-well to S (the tail) through an n-tap
       ring that the layout check finds closed on S. The comparator ramp
       bench at ss, -25 °C and 3.0 V (converter design benches, not yet
       written).
   * - 10
     - About 60° of phase margin for A2 with pole splitting at the pass gate
       needs 15 to 50 pF, up to 25,000 µm² of MIM that the area table did not
       carry.
     - moderate
     - The area table carries it (68,000 µm² in the worst case against
       80,000 µm²). The loop-gain bench of A2 sets the real value.
     - The loop-gain bench of A2 (converter design benches, not yet written).
   * - 12
     - A start-up too weak at ss and -25 °C leaves VBG1 and VBG2 near 0 V,
       and a bench that takes its final values from the same run calls them
       settled at once.
     - serious
     - rampup takes its final values from the DC point of a live copy at the
       same corner, supply and temperature and gives no figure when that point
       is not live or a ramp ends more than 1 % off it.
     - The rows startup_slow, startup_fast and startup_vdd of refpair on the
       extracted layout at tt, ss and ff and -25, 27 and 75 °C (doc/refpair.rst,
       Sign-off after extraction). tests/test_refpair_benches.py: the ramp
       cases just past the 1 % bound, with a reference that never starts
       (test_ramp_gives_no_figure_without_the_start_up) and with missing or
       garbled output. tests/test_refpair_startup.py releases a held dead
       core at every corner.
   * - 14
     - I_P follows R1's absolute value, so on the ngspice set VEB moves by
       -1.7 mV at -25 °C and +2.0 mV at 75 °C, about +31 ppm/°C on VBG1.
     - serious
     - VBG1 is sized to hold 30 ppm/°C on both model sets (third review,
       finding 19), and an own sweep on the ngspice set holds it.
     - The vbg1_flat row of refpair on the extracted layout (combined set).
       ``make vbg1-sweep`` in CI, which runs the tcsweep bench on the netlist
       of ``signoff extract`` on the ngspice set at tt, ss and ff, with
       tests/test_vbg1_sweep.py (doc/refpair.rst, VBG1 on the ngspice set
       after extraction).
       The vfc area row (converter, not yet drawn).

Second review of the plan
-------------------------

Four more cases were raised in an issue against the plan, found by reading it
without simulation. Each was then run here with the shortest deck that shows
it, on one device or block at tt. The decks are in doc/review/. Run each from
the repository root with PDK_ROOT set, for example::

   ngspice -b doc/review/res_combined.sp

Each deck runs on one thread in 3 to 14 s on this machine and prints its
figures to the terminal. The decks load no .spiceinit. Running the three decks
that use kit models again with the kit's spinit settings (ngbehavior=hsa) gave
the same figures.

.. list-table::
   :header-rows: 1
   :widths: 6 40 36 18

   * - Case
     - What the run showed
     - Deck
     - State
   * - 1
     - The 28 % gap between the sets comes from the 0.35 µm width. At 5.73 µm
       the sets agree within 0.93 % at 27 °C.
     - res_combined.sp, res_ngspice.sp
     - held, the ladder uses 5.73 µm units, the drift check is not built yet
   * - 2
     - The rampup bench takes its final values from the DC point of a copy on
       a steady supply and gives no figure when that point is not live or a
       ramp ends more than 1 % off it (doc/refpair.rst, Benches).
     - tests/test_refpair_benches.py (ramp cases)
     - held on the schematic, the rows wait for the layout
   * - 3
     - A one-sided 1 % error moves the period by 0.505 %, equal and opposite
       errors by 0.010 %. The low-end budget sums to 5.1 %.
     - mirror_mismatch.sp, and the hand calculation below
     - held, the converter is not built yet
   * - 4
     - R1's drift moves VEB by -1.74 mV at -25 °C and +2.03 mV at 75 °C, a
       slope of +30.9 ppm/°C on 1.22 V. The VBG2 solver first fitted Ra/R1
       between the two model sets at tt only, which left +37.6 ppm/°C on the
       ngspice set at ss. It now fits over both sets and all three corners.
     - veb_r1_drift.sp, the solver run in doc/refpair.rst
     - held on the schematic since the third review (finding 19): the own
       sweep on the ngspice set runs in CI

Case 1: resistor scale on the two model sets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Full scale is set by the absolute value of R. If the ladder unit differs
between the two model sets, full scale can pass at 500 kHz on the combined set
and sit far off on the ngspice set, which the gain row never sees.

Each width was instantiated as 35 squares of the kit's fixed-width cell
(sky130_fd_pr__res_xhigh_po_0p35 and so on, l = 35·w) with 0.1 V across it. R
was taken from the source current. Both model cards state 2,000 Ω/sq. The
combined card applies a narrow-width correction (an effective width of
w - 0.056 µm, less a further term below 0.69 µm) that the ngspice set's
fixed-width cells don't have. Runs: ``ngspice -b doc/review/res_combined.sp``
and ``ngspice -b doc/review/res_ngspice.sp``, on this machine.

.. list-table:: R of 35 squares of res_xhigh_po, tt
   :header-rows: 1

   * - w (µm)
     - l (µm)
     - combined, 27 °C (kΩ)
     - ngspice, -25 °C (kΩ)
     - ngspice, 27 °C (kΩ)
     - ngspice, 75 °C (kΩ)
     - Ω/sq at 27 °C, combined / ngspice
     - combined over ngspice at 27 °C
     - full scale on ngspice if 500 kHz on combined
   * - 0.35
     - 12.25
     - 90.14
     - 76.44
     - 70.58
     - 66.08
     - 2,575 / 2,017
     - +27.7 %
     - 639 kHz
   * - 0.69
     - 24.15
     - 76.18
     - 76.26
     - 70.40
     - 65.89
     - 2,177 / 2,011
     - +8.2 %
     - 541 kHz
   * - 1.41
     - 49.35
     - 72.94
     - 76.09
     - 70.23
     - 65.72
     - 2,084 / 2,006
     - +3.9 %
     - 519 kHz
   * - 2.85
     - 99.75
     - 71.45
     - 75.99
     - 70.12
     - 65.62
     - 2,041 / 2,004
     - +1.9 %
     - 510 kHz
   * - 5.73
     - 200.55
     - 70.72
     - 75.93
     - 70.07
     - 65.57
     - 2,021 / 2,002
     - +0.93 %
     - 505 kHz

The combined set stays within 0.02 % of its 27 °C value at -25 and 75 °C at
every width. The ngspice set moves by +8.3 to +8.4 % at -25 °C and -6.4 % at
75 °C, about -1,470 ppm/°C. At -25 and 75 °C the sets therefore differ by this
drift at every width, and no width makes them agree there. The 0.35 µm by
100 µm resistor of the temperature table in "belcell architecture", section
Temperature coefficients, gave 737.4 kΩ on the combined set at every
temperature and 619.8, 572.0 and 535.2 kΩ on the ngspice set at -25, 27 and
75 °C. The figures at 0.35 µm and 5.73 µm agree within 0.02 % with a hand
calculation from the formulas of the two model cards.

The generic cell sky130_fd_pr__res_xhigh_po with w and l gives the combined
set's value on both sets (within 0.003 % at 27 °C) and the drift on the
ngspice set. Magic extracts the kit's generated resistor as the fixed-width
cell, though (a scratch extraction of the 0.35 µm and 5.73 µm generators on
this machine gave sky130_fd_pr__res_xhigh_po_0p35 and _5p73 with l), so the
fixed-width rows above are the ones that apply to an extracted netlist. The
combined card also states that its data came from 1.4 kΩ/sq silicon, so
neither set is a measurement of the 2 kΩ/sq process.

Rules for the ladder and the drift check:

* The units of Rtop, Rbot and Rvi are 5.73 µm wide, the only width at which
  the two sets agree within 1 % at 27 °C. If area forces a narrower unit, the
  width and its gap from this table are written into the ladder's report.
* Every resistor ratio is formed from identical units.
* The drift check also holds the full-scale frequency on the ngspice set at
  27 °C to 475 to 525 kHz, at tt, ss and ff.

The width costs area. Rtop, Rbot and Rvi together are about 600 kΩ, or 300
squares, which is about 9,850 µm² of resistor body at 5.73 µm and 2,440 µm² at
2.85 µm (hand estimate), against 12,000 µm² for every ladder and
the divider in the area table. The VBG2 divider of several MΩ can't use the
wide unit, so its ratio to R1 differs between the sets, and the VBG2 solver
must check its result with both sets' values.

The ladder is now drawn with 5.73 µm units only. res_ladder_m (three strings of
four 50 kΩ units) covers 14,540 µm² (the CELL.area_um2 figure of ``signoff
run signoff/primitives.toml``), so the area table's 12,000 µm² for every
ladder and divider can't hold, and the converter's area budget must carry the
ladder at its drawn size.

Case 2: start-up rows that pass on a dead reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

startup_slow and startup_fast measure the time until VBG1 and VBG2 are within
1 % of their final values. If the ramp bench takes the final values from the
end of the same transient, a reference that never starts is within 1 % of its
own dead values at once, and both rows pass.

Rules for the ramp bench (reference pair), as the second review set them:

* The final values of VBG1 and VBG2 come from a DC operating point of the same
  netlist at the same corner, supply and temperature.
* That operating point must itself be live (VBG1 and I_P inside stated
  windows), because a bandgap also has a dead DC solution, and a dead DC point
  would again agree with a dead ramp.
* The bench fails if VBG1 or VBG2 does not end within 1 % of those values.
* A test runs the bench on a copy with the start-up circuit removed (a patch
  under tests/faults/) and must see both rows fail.

What was built differs in two points. The live window is on VBG1 (1.1 to
1.35 V), VBG2 (0.55 to 0.9 V) and the supply current (under 50 µA), not on
I_P, because the bench sees only the cell's ports. It was one-sided until
finding 20 of the third review. The copy without start-up is a planted test input
(tests/cases/refpair/startup_removed.patch) that
test_ramp_gives_no_figure_without_the_start_up applies to the rendered
schematic, not a [[fault]] entry, since signoff can't judge a row of a cell
with no layout. That test sees neither settling time given at tt, 27 °C.

Case 3: mismatch at the low end of the input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a charge current Ic and a discharge current Id, the period is
T = CΔV/Ic + CΔV/Id and the nominal period is T0 = 2CΔV/I. Writing
Ic = I(1 + a) and Id = I(1 + b)::

   T/T0 = (1/(1 + a) + 1/(1 + b)) / 2  ≈  1 - (a + b)/2 + (a² + b²)/2

* Equal and opposite errors (a = ε, b = -ε): T/T0 = 1/(1 - ε²). The first
  order cancels, and 1 % costs 0.010 %.
* One-sided error (a = 0, b = -ε): T/T0 = 1 + ε/(2(1 - ε)), so the first
  order is ε/2, and 1 % costs 0.505 %.

The statement in "belcell architecture", section Timing current and
capacitor, that a mismatch changes the period only by 1/(1 - ε²) holds for
case (a) only. The charge source and the discharge sink are separate copies
(the sink through a second mirror), so their errors are independent, and the
first-order error is the mean of the two current errors. "Design review of the architecture",
section Checked and found sound, carries the same statement.

An ideal triangle oscillator (10 pF, window 0.72 to 1.22 V, 5 µA) gave
periods of 2.00008 µs with equal currents, 2.00029 µs with 5.05 and 4.95 µA
(+0.0103 %) and 2.01018 µs with 5.00 and 4.95 µA (+0.505 %). Run:
``ngspice -b doc/review/mirror_mismatch.sp``, on this machine. This agrees
with the hand figures within 0.001 %.

The error budget of "belcell architecture", section Budgets, at VIN = 0.2 V
adds A2's offset (3 %), the comparator overshoot (1.2 %), the timing-node
parasitics (0.5 %), the Rvi mismatch (0.2 %) and the delay (4·10 ns·50 kHz =
0.2 %) to 5.1 %, past the 5 % of gain_error before any mirror error. The
spread bench runs at VIN = 2.0 V only, so no bench looks at mismatch where it
is largest.

Rules for the converter:

* The spread samples include VIN = 0.2 V.
* An own check holds the 3-sigma law error at 0.2 V within 5 %.
* The error budget carries the mirror error as the mean of the charge and
  discharge current errors, not as ε².

Case 4: VBG1 under a drifting R1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core current is I_P = VT·ln 8/R1, so R1's own drift moves VEB of the leg
device, while the PTAT part of VBG1 (Ra·I_P) is a resistor ratio and doesn't
move. On the combined set R1 is flat, so vbg1_flat can pass there while the
real VBG1 carries the extra slope.

One pnp_05v5_W3p40L3p40 (base and collector grounded) was run on the combined
set at I_P for R1 = 27 kΩ flat and for R1 with the drift of the 5.73 µm unit
in case 1 (R1(T)/R1(27 °C) = 1.08365 at -25 °C and 0.93573 at 75 °C). Run:
``ngspice -b doc/review/veb_r1_drift.sp``, on this machine.

.. list-table:: VEB at flat and drifting R1, combined set, tt
   :header-rows: 1

   * - Temperature
     - I_P, flat R1
     - I_P, drifting R1
     - VEB, flat R1
     - VEB, drifting R1
     - Shift
   * - -25 °C
     - 1.647 µA
     - 1.520 µA
     - 0.78776 V
     - 0.78602 V
     - -1.74 mV
   * - 27 °C
     - 1.992 µA
     - 1.992 µA
     - 0.69764 V
     - 0.69764 V
     - 0
   * - 75 °C
     - 2.311 µA
     - 2.469 µA
     - 0.61126 V
     - 0.61329 V
     - +2.03 mV

The shift adds a slope of +30.9 ppm/°C to a 1.22 V reference, more than the
whole 30 ppm/°C of vbg1_flat. An ideal junction gives -1.72 mV and +1.99 mV by hand
(VT·ln of the current ratio).

Rules for the reference pair:

* VBG1 is sized to stay within 30 ppm/°C on both model sets, so its slope on
  the combined set is placed between the two.
* An own check runs the refpair temperature sweep on the ngspice set and holds
  VBG1 to the same 30 ppm/°C.

Third review of the reference pair
----------------------------------

A probe ran the reference pair schematic at every corner, at the crossings and
under supply faults ("Design review of the architecture", section Third
review). Its four findings on the reference pair are below. Findings 15 to 18
concern the converter and come with its issues. Findings 16 and 17 are listed
with what covers them so far, since the converter's input stage exists as a
schematic (doc/vfc_input.rst).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - 16
     - With C taken as the 16 MIM devices (9.969 pF), the array's own fringe
       (504 fF) and about 52 fF of comparator input made the full scale
       460 kHz at tt and the gain error 8.1 % at 1.8 V.
     - serious
     - The law's C is every extracted capacitance between vcap and the
       bottom-plate net, other loading of vcap is held under 1 %, and R is
       re-centred from the delivered frequency. The input stage takes R as one
       parameter (R_OHMS, 370 kΩ), with Rtop, Rbot and Rvi as four 5.73 µm
       units each whose length follows R.
     - tests/test_vfc_input_stage.py: test_resistor_units_make_r and
       test_r_is_one_parameter (R within 0.01 % of the parameter from the
       units' law, and a halved R). The copy bench's second simulation found
       about 8 fF of the cell's own capacitance on vcap (doc/vfc_input.rst),
       0.08 % of C. The transfer bench and the gain row (converter, not yet
       written).
   * - 17
     - cascode_mirror_m gave a ratio sigma of 3.33 % at 0.5 µA and diffpair_m
       an offset sigma of 3.7 mV, so the spread row could not pass.
     - serious
     - The input stage's devices are sized from the matching budget:
       1,920 µm² a side for A2's pair, low-W/L loads of 480 µm², copies of
       1,280 µm² and a sink of 1,536 µm² a device (doc/vfc_input.rst, Device
       sizes).
     - ``make copy-spread`` in CI: 30 samples at VIN = 0.2 V gave a sigma of
       0.719 % for the mean copy error (target 0.8 %) and 0.547 mV for A2's
       offset (target 0.67 mV); it fails past either target. The spread bench
       and the gain_error_spread row (converter, not yet written).
   * - 19
     - On the ngspice model set, where the PNP card follows the corner, VBG1
       reached 33.5 ppm/°C at ss against 30, with 17.5 at tt and 10.2 at ff.
     - serious
     - The VBG2 solver chooses Ra/R1 to minimise the worst VBG1 box over both
       model sets and all three corners, and holds ΔV's box inside 1,300 to
       1,620 ppm/°C on both. Ra/R1 went from 9.5686 to 9.5018. VBG1 is now
       11.75, 25.11 and 16.02 ppm/°C on the ngspice set and 26.98, 27.51 and
       26.48 on the combined set (tt, ss, ff). With Ra/R1 alone the worst can't
       go below about 26.3 ppm/°C (doc/refpair.rst, VBG1 on both model sets).
     - The own sweep ``make vbg1-sweep`` (belcell/checks/vbg1_sweep.py) in CI
       on the ngspice set, with tests/test_vbg1_sweep.py. The solver's tests
       test_worst_box_takes_the_largest_magnitude and the ΔV window cases (test_dv_window, test_dv_window_past_the_fit_fails) in
       tests/test_vbg2.py. ``make study-check`` in CI, which fails when a
       fresh solve differs from the committed sizing.
   * - 20
     - A plain .op on the ngspice set at tt, 3.3 V and 15 °C converged at
       VBG1 3.035 V, VBG2 2.135 V and 125.6 mA, which the one-sided live test
       (VBG1 at least 1.0 V, VBG2 at least 0.5 V) accepted.
     - serious
     - The live window of tcsweep, rampup, the recovery bench and the loop
       bench is two-sided (VBG1 1.1 to 1.35 V, VBG2 0.55 to 0.9 V) and holds
       the supply current under 50 µA.
     - tests/test_refpair_benches.py: test_ramp_refuses_the_false_operating_point
       plants that point, test_ramp_with_a_dead_dc_point_gives_no_figure and
       test_sweep_refuses take each bound just past, and
       test_ramp_just_inside_the_live_window_gives_figures each just inside.
       tests/test_refpair_loop.py (test_false_dc_point_is_refused) refuses the same point in the loop bench.
   * - 21
     - From pbias 0.86 V, pcas 2.45 V and O1 0.05 V, the uncascoded sense copy
       MK sent 1.73 µA through MW into the VBG1 leg, so VBG1 read 1.15 V, K
       stayed high and the start-up stayed off.
     - minor
     - The sense copy is cascoded on pcas like every other copy of I_P, so K
       can only be held high by core current (doc/refpair.rst, Start-up).
     - tests/test_refpair_startup.py: the recovery bench releases that state
       at tt, ss and ff at -25, 27 and 75 °C and requires the start-up
       asserted and both references within 1 % in 100 µs (6.2 to 12.1 µs).
       With the uncascoded copy put back (a planted patch), K reads 3.14 V in
       that state and the test sees the start-up not asserted.
   * - 22
     - Both references came within 1 % from VDD of 1.71 to 1.81 V, so every
       ramp slower than about 100 µs gave startup_slow = 0 µs and the row
       could not fail.
     - minor
     - rampup also prints ready_vdd_slow, the supply on the 1 ms ramp at which
       both references first come within 1 %, held to 2.7 V by the new row
       startup_vdd. It reads 1.52 to 1.78 V on the schematic.
     - The startup_vdd/schematic items of ``signoff run
       signoff/refpair.toml``. tests/test_refpair_benches.py:
       test_ramp_ready_supply_matches_hand_calculation (both orders and a case
       at 2.713 V), test_ramp_ready_supply_takes_the_first_fall_into_the_band,
       and test_ready_supply_matches_a_slower_ramp, which compares the bench
       with a 10 ms ramp because an upward .dc sweep of VDD landed on false
       points.

Review of the start-up before the layout
----------------------------------------

Before the layout, a reviewer who had no part in the start-up tried to break
it on the schematic (loads of A1 still at 2/8 µm), with the combined set and
the ngspice set as a second opinion. The runs were 585 ngspice jobs and 5,530 s
of CPU: supply ramps of 1 µs, 1 ms, 10 ms and 100 ms at the nine corner and
temperature points and four crossings, ramps stalled for 1 ms at 1.5, 2.0 and
2.5 V, dips to 0.5 to 2.0 V with 1 µs and 100 µs edges, steps held at 0.8 and
1.2 V, a DC search from 72 nodesets at four points (288 of 288 ended on the
live core), and the current of MW and MS after start-up (at most 5e-17 A and
4.4e-15 A). No case failed. The worst 1 µs ramp settled in 12.7 µs and the
worst ready supply on a slow ramp was 1.89 V.

One stop was kept as a case of the simulator, not of the design. On the
ngspice set at ff and 75 °C, ramps slower than 1 µs from 0 V stop with
"Timestep too small" while the supply is under 1 mV. Gear integration, tighter
tolerances, gmin of 1e-10 with rshunt, and a start at 1 mV all stopped the same
way, and the same 1 ms ramp from 0.1 V ran and was ready at 1.776 V.
tests/cases/startup_review/ holds the deck and says how to render it. No bench
of the project ramps the ngspice set slowly: the own VBG1 sweep ramps in 1 µs.
A search of this kind is not a proof that the live core is the only DC
solution, and it was not repeated on the extracted layout, where the rows and
the crossings ran instead.

Review of the input stage before the layout
-------------------------------------------

Before the converter's input stage was drawn, a reviewer who had no part in it
tried to break its own choices on the schematic: A2's topology and
compensation, the steering and the dump node's bias, with the plan and the
requirements. It ran about 40 minutes of wall time on a copy of the first
sizing (pair 8 x 8/16 µm a side at a 0.2 µA tail, loads 2 x 5/20 µm, copies
4 x 8/20 µm, sink 4 x 10/20 µm, R2 50 kΩ). It did not run extracted
parasitics, the sf and fs corners, mismatch other than at tt and 27 °C, noise
or supply rejection. Findings 23, 25 and 29 were answered by runs of the
project's benches on the final sizes. The failing cases of 24, 26, 27 and 28
are the reviewer's runs on the first sizing and were not run again.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - 23
     - 39 live mismatch samples at tt, 27 °C, VIN 0.2 V gave a sigma of 1.20 %
       for the mean copy error and 0.86 mV for A2's offset, against 0.8 % and
       0.67 mV. The load gave about 0.82 mV of the offset, and the copies'
       fingers spread by 1.3 %.
     - serious
     - The pair grew to 12 fingers of 2 x 4/20 µm a side, whose larger gate
       voltage also keeps it working at ff and 75 °C; the loads to 2 fingers of
       3 x 4/20 µm (W/L 0.13); the copies to 8 fingers of 2 x 4/20 µm; the sink
       to 6 fingers of 2 x 8/16 µm. R2 went to 100 kΩ and MN2 to 12 x 4/20 µm
       to hold the phase margin and O2's level.
     - ``make copy-spread`` in CI: 0.719 % and 0.547 mV over 30 samples, failing
       past either target. tests/test_vfc_copy.py takes each sigma just past its
       limit.
   * - 24
     - ngspice converged with S2 near 37 kV, MN2 off, A at 8 µV and no timing
       current (tt, 27 °C, VIN 5 mV, and 3 of 160 mismatch solves), and a
       200 µs transient held that point. The kit's res_xhigh_po law turns
       negative there, so it is a model artefact.
     - serious for the benches
     - A PMOS junction MCL with its drain on S2 and gate, source and body on
       VDD, which never conducts in operation. The reviewer saw no dead solve in
       120 with it; with its body on S2 it made a real latch. Every bench also
       refuses a point with A more than 20 mV from vmid or the references out
       of their window.
     - tests/test_vfc_input_stage.py: test_clamp_on_s2_can_only_conduct_above_vdd.
       tests/test_vfc_a2_loop.py and tests/test_vfc_copy.py refuse dead points
       just past each bound. On the final sizes, every point of ``make
       input-full`` and all 30 samples of ``make copy-spread`` were live.
   * - 25
     - The phase margin held at every point run, but its least, 63.0° with
       6.0 dB of gain margin, came at ff, -25 °C with high resistors, low
       capacitors and 200 fF on A and G, 3° before any extracted parasitic.
     - watch
     - No change beyond finding 23's. On the final sizes the schematic holds
       63.3 to 67.5° and at least 15.7 dB at every corner, temperature and
       input end with 100 fF on A and G.
     - ``make a2-loop`` in CI (fails under 60°), ``make input-full``. The
       crossings and the extracted netlist are left to the layout.
   * - 26
     - At ss, -25 °C and 3.0 V, with a 10 µs supply ramp and VIN applied, node A
       came within 1 % after 96 µs (0.2 V) and 109 µs (2.0 V), overshooting
       by +39 % at 0.2 V on the way, since O2 slews at 0.2 µA into 9.3 pF.
     - moderate
     - None in this issue. The converter's start-up bench must allow for it,
       and the stretch row startup (50 µs) is likely to miss.
     - Not covered. The stretch row startup stays pending as
       unbuilt:stretch:startup.
   * - 27
     - At VIN = 0 a systematic offset of +1.0 to +2.0 mV leaves 5.5 to 10.6 nA
       flowing, so FOUT would run at about 0.5 to 1 kHz instead of stopping,
       and the error is +4 to +12 % at VIN 20 mV.
     - minor
     - None; the law is judged from 0.2 V. The dead zone below the measured
       range that "belcell architecture", section Window comparator and latch,
       expects does not hold, and the datasheet must say so.
     - Not covered.
   * - 28
     - DP spans 0.75 to 1.31 V at full scale over the corners, above VBG1 at
       ss, -25 °C. With 0.1 ns edges at most 12 fC reaches vcap per edge
       (0.24 % of C·ΔV), and the discharge slope was 0.26 % shallower than the
       charge slope, about 25 fF more on vcap from OD while discharging.
     - minor
     - None yet. Nothing collapsed in the steering transient. The 25 fF counts
       against the 100 fF that the error budget allows on vcap.
     - The copy bench's second simulation (about 8 fF seen on the charging
       side). The converter's transfer bench (not yet written).
   * - 29
     - The cell draws 23.8 µA at full scale, against the 18 µA that the
       supply table gives the copies.
     - minor
     - None; the total stays far under 200 µA. On the final sizes the cell
       draws 28.5 to 29.1 µA while charging and 23.1 to 23.6 µA while
       discharging at 2.0 V, about 7 µA over its share.
     - ``make copy`` prints each instance's supply current at every step.
