Unit-cap MIM array
==================

The array is the converter's timing capacitor. It is a square block of equal
sky130_fd_pr__cap_mim_m3_1 units centred in a ring of dummy units of the same
size, all at one pitch, so that every active unit sees the same neighbours.
Each active unit's top plate is a port of its own, which lets you measure every
unit and leaves the strapping of the top plates to the level above. All bottom
plates are one met3 sheet, and every dummy has its top plate shorted to that
sheet. A p-tap ring around the sheet ties the substrate.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Net
     - Layer
   * - T0 .. T(n-1)
     - top plate of one active unit, numbered row by row from the lower left of
       the active block
     - met4 stub on the right of the unit
   * - B
     - bottom plate of every unit and top plate of every dummy
     - met3 sheet, labelled along its bottom edge
   * - VSS
     - p-tap ring and the substrate under the sheet
     - met1 on the bottom side of the ring

In the converter you strap all T ports to vcap and tie B to VSS. The dummies
then hold no charge.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Unit
     - Active block in sites
     - Pitch
     - Area
     - Unit, schematic
     - Unit, R+C extracted
     - Active block, extracted
   * - mim_array_s
     - 10 µm
     - 2 x 2 in 4 x 4
     - 12.5 µm
     - 3,130.4 µm²
     - 206.05 fF
     - 218.63 fF
     - 0.875 pF
   * - mim_array_m
     - 17.5 µm
     - 4 x 4 in 6 x 6
     - 20 µm
     - 15,863 µm²
     - 623.05 fF
     - 655.69 fF
     - 10.49 pF
   * - mim_array_l
     - 17.5 µm
     - 6 x 6 in 8 x 8
     - 20 µm
     - 27,539 µm²
     - 623.05 fF
     - 655.69 fF
     - 23.60 pF

The areas are the figures CELL.area_um2 of ``signoff run
signoff/primitives.toml``. The unit capacitances are the mean_ff of the mim
bench at tt, run with ``belcell.sim`` on the rendered schematic and on the
netlists that ``signoff extract signoff/primitives.toml mim_array_s
mim_array_m mim_array_l`` wrote. mim_array_m is the converter's 10 pF
capacitor, and its bench is the one that signoff runs.

Drawing
-------

Each unit is a square mimcap with a mimcc array inset by 0.2 µm on all sides
and a met4 plate over the whole mimcap. A met4 stub 2 µm wide runs 1.5 µm to
the right of every plate, over the met3 sheet. On an active unit the stub
carries the unit's port label. On a dummy a 1 µm via3 sits in the stub 0.3 µm
from the mimcap and drops onto the sheet. Every unit therefore has the same
plate, contact array and stub, and the only difference between an active unit
and a dummy is the via3 in the dummy's stub.

The gap between units is 2.5 µm, which keeps each stub 1 µm from the next
plate and above the 0.4 µm that metal4 wider than 3 µm needs (met4.5b). The
sheet reaches 1.25 µm past the outer sites, so the outer stubs and their via3
stay on it. The p-tap ring is 0.6 µm wide and 1 µm outside the sheet, with li
and met1 over it. ``MimArray`` refuses a unit or pitch that breaks capm.1,
capm.2a or met4.5b with this stub.

Parasitics
----------

Magic's R+C extraction runs on all three cells, so each keeps parasitics =
"rc". It adds 32.64 fF to every unit of mim_array_m, alike to five digits for
inner and edge units. For T0 that is 31.47 fF to B, 0.59 and 0.54 fF to the
neighbouring top plates and 0.04 fF to VSS. By hand, Magic's met4 to met3
overlap of 84.03 aF/µm² over the plate and stub (309.25 µm²) gives 25.99 fF,
and its met4 edge to met3 figure of 70.52 aF/µm over the 73 µm of plate and
stub edge gives 5.15 fF, 31.13 fF in all.

Most of that is the met4 plate counted against the met3 sheet straight through
the mimcap. The capm plate lies between them at the met4 potential, so on
silicon it should screen that field, and the extracted unit is likely about
4 % high for that reason. The excess is the same on every unit and does not
move the ratio figure, but you should keep it in mind when you size R against
the extracted C.

The mim bench
-------------

The bench holds B and VSS at 0 V and puts every T port on its own source. It
measures the units twice, first with every top plate at 1.0 V, the middle of
the converter's capacitor window, then at the corner's supply, the highest
voltage that a top plate can see. At each level its control block drives one
source at a time with an AC magnitude of 1 at 1 MHz, with the others at 0, and
takes C_k = -Im(I_k)/(2πf) for each unit. It prints every unit as
c_tK_middle_ff and c_tK_supply_ff, the plate voltage it read at each level
(bias_middle_v, bias_supply_v), the mean at the window middle as mean_ff, the
largest \|C_k/mean - 1\| · 100 at each level, and ratio_error_pct, the larger
of the two. The row mim_ratio holds ratio_error_pct of the R+C extracted
mim_array_m to 0.5 % at every corner. The kit's MIM model has no voltage
coefficient, so both levels read alike today.

.. list-table:: mim bench on the extracted mim_array_m
   :header-rows: 1

   * - Corner
     - mean_ff
     - ratio_error_pct
   * - tt, 3.3 V
     - 655.685
     - 8.39e-06
   * - ss, 3.0 V
     - 655.685
     - 8.39e-06
   * - ff, 3.6 V
     - 655.685
     - 8.39e-06

The figures come from ``signoff sim signoff/primitives.toml mim --corner tt``
and the same with ``--corner ss`` and ``--corner ff``. The corners only change
the transistor models, and the kit's MIM model is the same at all three. The
figure is the systematic error of the layout as Magic extracts it. It holds no
random mismatch, which the row does not ask for, and no gradient across the
die.

The figures of the table were run before the bench took its second level. The
full ``signoff run signoff/primitives.toml`` after that change gave the same
8.39e-06 % at tt, ss and ff.

Tests
-----

``python3 -m pytest -q tests/test_mim.py`` checks the drawing of all three
sizes (port order, the active block centred in the dummy ring, one drawing for
every active unit, each T label on its own unit's stub, the via3 ties of the
dummies, the grid and a closed p-tap ring), the schematic, the layers that
Magic writes, and the rendering of the bench. It then runs the bench in ngspice
on the schematic:

- Each unit of mim_array_s and mim_array_m agrees within 2 % with the kit's
  area and perimeter capacitance (camimc and cpmimc of the combined model set,
  read at run time) times W·L and 2(W + L). The kit's model gives 206.05 and
  623.05 fF where that formula gives 207.60 and 625.80 fF.
- Patches under tests/cases/mim plant a wider or narrower unit in a copy of
  mim_array_s, alone and in pairs. The bench reports each within 5 % of the
  hand value, names the planted unit as the worst and gives its sign. One
  patch puts the figure just past the row's 0.5 % (0.553 % against 0.551 % by
  hand).
- A stand-in with 50 fF between T0 and T1 reads 50 fF more on those two units
  only, which shows that each source is driven alone.
- Two stand-ins give T0 a capacitance that rises or falls with its bias. The
  bench reads each level within 2 % of the hand value and reports the worse
  one, in both orders, and the plate voltages read back as 1.0 V and 3.3 V.
- A missing, cut-off, short-ported or open netlist makes the run fail.
