Cascode current mirror
======================

The cascode mirror copies the current that you draw from IN (pfet) or feed into
IN (nfet) to OUT, 1:1 or 1:n. It is a wide-swing cascode. The bottom devices M1
(input side) and M2 (output side) have their sources on S and their gates on
IN. The cascodes M3 and M4 have their gates on a separate bias VB. M3 runs from
XIN, the drain of M1, to IN, and M4 from XOUT, the drain of M2, to OUT. Every
device is built from equal unit fingers of sky130_fd_pr__pfet_g5v0d10v5 or
sky130_fd_pr__nfet_g5v0d10v5, and the output side has n times the input side's
units. The converter uses the pfet mirror as its charge source and the nfet
mirror as its discharge sink (belcell architecture, section Timing current and
capacitor).

The bottom units lie in one row and the cascodes in a row above it, both in the
same interdigitated order, with a dummy unit at each end of every row. A closed
tap ring on S surrounds both rows. In the pfet cells it is an n-tap in the
n-well that holds the devices, so the well sits on S. In the nfet cell it is a
p-tap, which makes S the substrate tie.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Net
     - Layer
   * - IN
     - gates of M1 and M2, drain of M3
     - met2 rail at the top of the cell, joined by a strap on the left to the
       gate bar under the bottom row
   * - OUT
     - drain of M4
     - met2 rail below the IN rail
   * - VB
     - gates of M3 and M4
     - met2 bar above the cascode row
   * - S
     - sources of M1 and M2, every dummy, the tap ring and the well or substrate
     - met1 source bar along the bottom side of the ring
   * - XIN
     - drain of M1, source of M3
     - met2 rail between the rows
   * - XOUT
     - drain of M2, source of M4
     - met2 rail between the rows, above XIN

Every label sits in the middle of its rail or bar. XIN and XOUT are labelled so
that the layout check can trace them and benches can probe them. Leave them
open in a circuit.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Polarity
     - Units, input + output
     - Unit W / L
     - Design current into IN
     - VB
     - Size
     - Area
   * - cascode_mirror_s
     - pfet
     - 2 + 2
     - 2 µm / 3 µm
     - 2 µA (0.2 µA low)
     - VDD - 1.8 V
     - 27.18 x 10.99 µm
     - 298.7 µm²
   * - cascode_mirror_m
     - pfet
     - 4 + 4
     - 4 µm / 4 µm
     - 5 µA (0.5 µA low)
     - VDD - 1.8 V
     - 52.66 x 14.99 µm
     - 789.4 µm²
   * - cascode_mirror_l
     - nfet
     - 2 + 4 (1:2)
     - 6 µm / 4 µm
     - 2.5 µA (0.25 µA low)
     - 1.3 V
     - 42.63 x 18.70 µm
     - 797.2 µm²

The areas are the figures CELL.area_um2 of ``signoff run signoff/primitives.toml
--only drc,lvs,pex``. cascode_mirror_m is the converter's full-scale source at
5 µA, and its low current is the 10 % point of the input range. The l cell
copies 2.5 µA to 5 µA.

Keep L at 3 µm or more. In a schematic of four single pfet devices 16 µm
wide, at ss with OUT at 1.0 V and VB at VDD - 1.8 V, L = 2 µm gave a ratio
error of 1.59 %. The model reported 80 nA of impact-ionisation current (isub)
in M4, which adds to OUT, against 1.7 nA in M3. L of 3 and 4 µm gave 0.016 %
and 0.013 % in the same schematic.

Layout
------

Each unit is its own diffusion island with the source contact on the left, the
gate in the middle and the drain contact on the right, so every unit and every
dummy has the same width, length, contacts and pitch. The units of a row are
placed in a palindrome of input (A) and output (B) units, so both sides have
their centroid on the middle of the row. The cascode row repeats the order of
the bottom row, unit for unit.

.. list-table:: Order from left to right, both rows (D is a dummy)
   :header-rows: 1

   * - Cell
     - Order
   * - cascode_mirror_s
     - D A B B A D
   * - cascode_mirror_m
     - D A B B A A B B A D
   * - cascode_mirror_l
     - D B A B B A B D

.. list-table:: Nets of each unit (the body of every unit is S)
   :header-rows: 1

   * - Unit
     - Row
     - Gate
     - Source
     - Drain
   * - M1
     - bottom, A
     - IN
     - S
     - XIN
   * - M2
     - bottom, B
     - IN
     - S
     - XOUT
   * - M3
     - cascode, A
     - VB
     - XIN
     - IN
   * - M4
     - cascode, B
     - VB
     - XOUT
     - OUT
   * - DB, DC
     - both ends of the bottom and cascode rows
     - S
     - S
     - S

The schematic lists one kit device line per unit, dummies included, in the
order of the layout: the bottom row from left to right and then the cascode
row.

Every contact column carries a met1 stub. The bottom row's sources drop to the
source bar, and its drains rise over both rails between the rows, with the via
on XIN or XOUT. The cascodes' sources drop over the same two rails, and their
drains rise over both OUT and IN, with the via on their own rail. Every stub of
a kind therefore has the same length and one via, whichever side it serves.
Each active gate has one row of poly contacts, joined in li to the other gates
of its row, and one mcon and via1 stack to its met2 bar. The dummies tie their
gates to the ring in li and their sources and drains to the ring in met1.

Bias
----

The bench sets VB a fixed voltage from S, 1.8 V below VDD for the pfet cells
and 1.3 V above ground for the nfet cell. The cascodes then hold XIN and XOUT
a cascode VGS away from VB, which keeps M1 and M2 in saturation and gives the
rest of the voltage to M3 and M4. The mirror tests run the bench on each
schematic with vds - vdsat printed for one unit of each device, and the least
margins they printed were these (``python3 -m pytest -q -s
tests/test_mirror.py``).

.. list-table:: Least vds - vdsat at the design current (V)
   :header-rows: 1

   * - Cell
     - Corner
     - M1, M2
     - M3
     - M4
   * - cascode_mirror_m
     - tt
     - 0.175
     - 0.598
     - 1.638
   * - cascode_mirror_m
     - ss
     - 0.138
     - 0.674
     - 1.369
   * - cascode_mirror_m
     - ff
     - 0.212
     - 0.523
     - 1.906
   * - cascode_mirror_s
     - ss
     - 0.112
     - 0.655
     - 1.346
   * - cascode_mirror_l
     - ss
     - 0.149
     - 0.533
     - 0.607

vdsat is the kit model's own figure. The same tests compare it for M1 with
vgs - vth, and it came within 0.03 V in every run (0.239 V against 0.268 V for
cascode_mirror_m at tt). M1's vds agreed with the voltage between S and XIN to
0.3 mV. At the low current every margin in these runs is above 0.3 V. XIN and XOUT
follow VB nearly volt for volt, so a VB closer to S by the M1 margin in the
table would take M1 and M2 to the edge of saturation. In a block you give VB from a bias
that tracks the process, such as the reference pair's cascode line.

The bench
---------

The mirror bench (deck build/benches/primitives/mirror.sp, rendered by ``bench_deck`` in
belcell/primitives/mirror.py from bench_mirror.sp.j2) draws the design current
from IN of a pfet cell, or feeds it into IN of an nfet cell, through an ideal
source. It holds OUT at 1.0 V, the middle of the converter's capacitor window,
and measures both currents through zero-volt sources. It prints these
figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ratio
     - Iout/Iin at the design current
   * - ratio_error_pct
     - \|Iout/(n·Iin) - 1\| · 100 at the design current, judged by the row
       mirror_ratio
   * - ratio_low
     - Iout/Iin at the low current
   * - ratio_error_low_pct
     - the same error at the low current

signoff runs the bench on cascode_mirror_m only. The figures below came from
``signoff sim signoff/primitives.toml mirror --corner CORNER`` on the R+C
extracted cell, and again with ``--schematic``. Each run took about 3 s of
wall time and 3 s of CPU on this machine. ``signoff run
signoff/primitives.toml`` gave the same three extracted values for the row.

.. list-table:: cascode_mirror_m, OUT at 1.0 V
   :header-rows: 1

   * - Corner
     - VDD
     - ratio_error_pct, extracted
     - ratio_error_low_pct, extracted
     - ratio_error_pct, schematic
   * - tt
     - 3.3 V
     - 0.0137
     - 0.0098
     - 0.0141
   * - ss
     - 3.0 V
     - 0.0122
     - 0.0073
     - 0.0126
   * - ff
     - 3.6 V
     - 0.0150
     - 0.0123
     - 0.0155

The row allows 0.5 %, so the worst case at ff leaves more than 30 times
margin. The wiring changes the figure by less than 0.001 points, so the error
is that of the circuit itself. In every run at OUT = 1.0 V the output was a
little high.

To run the bench on another size, render its deck for the netlist that
``signoff extract signoff/primitives.toml cascode_mirror_s cascode_mirror_m
cascode_mirror_l`` wrote and run it with belcell's batch runner::

   from pathlib import Path
   from belcell import kit, sim
   from belcell.primitives import CELLS, mirror

   size = CELLS["cascode_mirror_l"]
   deck = mirror.bench_deck(size, kit.load(), Path("build/extracted/cascode_mirror_l.spice"),
                            corner="ss", vdd=3.0)
   print(sim.run(deck, Path("build/run/mirror_l_ss")).figures)

Run that way at each corner and its supply, the extracted cells gave the
figures below. The cascode_mirror_m values agree with signoff's to the digits
shown.

.. list-table:: ratio_error_pct, R+C extracted, at the design current (and at the low current)
   :header-rows: 1

   * - Cell
     - tt
     - ss
     - ff
   * - cascode_mirror_s
     - 0.0298 (0.0198)
     - 0.0274 (0.0143)
     - 0.0361 (0.0291)
   * - cascode_mirror_m
     - 0.0137 (0.0098)
     - 0.0122 (0.0073)
     - 0.0150 (0.0123)
   * - cascode_mirror_l
     - 0.0023 (0.0019)
     - 0.0020 (0.0017)
     - 0.0025 (0.0022)

Hand checks
-----------

The mirror tests run the bench on copies of the cascode_mirror_m schematic with
one planted error each. With one output unit added to M2 and to M4, the output
side has five units against four, and the bench reported a ratio of 1.25018
and an error of 25.02 % against 1.25 and 25 % by hand. With one input unit
added to M1 and to M3, it reported 0.80009 and 19.99 % against 0.8 and 20 %.
A bench that divided the wrong way or lost a factor of two would miss both.

Bench that cannot run
---------------------

The bench fails when it cannot measure. With no input current the ratio
divides by zero and ngspice stops, and with a missing netlist ngspice exits
with an error. belcell's runner raises on both, and signoff voids such a run.

Not covered
-----------

The row mirror_ratio judges the systematic error only. Over 30 mismatch
samples of the extracted cascode_mirror_m at tt (``signoff sim
signoff/primitives.toml mirror --corner tt --samples 30``), the ratio has a
sigma of 1.53 % at 5 µA (samples from 0.979 to 1.031) and 3.33 % at 0.5 µA
(0.953 to 1.068). That is far more than the converter's charge and discharge
mirrors can carry at the low end of the input, where the error budget is
already near its 5 % (design review, case 3). The converter must use larger
units, or a lower gm/Id, than cascode_mirror_m has. The extracted cells were
simulated at 27 °C only, as the row asks. At the window
edges, OUT at 0.68 V for cascode_mirror_l and 1.25 V for cascode_mirror_m, the
schematics gave 0.0095 % and 0.0085 % at ss in one run each, and no extracted
cell was run there.
