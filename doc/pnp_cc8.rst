1:8 common-centroid PNP array
=============================

The array holds the two PNP devices of a PTAT core. Q1 is one unit in the
centre of a 3 x 3 block and Q2 is the eight units around it, so both have
their centroid on the centre site. One or two rings of dummy units surround the
block, and a p-tap grid between the units forms the collector. The outer loop of
that grid is the guard ring and the substrate tie. Every unit is a vertical
pnp_05v5 (p+ emitter, n-well base, p-substrate collector) painted to the
geometry of the kit's device, and Magic extracts it by its emitter area as
sky130_fd_pr__pnp_05v5_W3p40L3p40 or sky130_fd_pr__pnp_05v5_W0p68L0p68.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Net
     - Layer
   * - E1
     - emitter of Q1
     - met3, riser above the centre column
   * - E2
     - emitters of the eight Q2 units
     - met3 spine at the left
   * - B
     - every base and every dummy emitter
     - met3 spine at the left
   * - C
     - collector grid and guard ring, the substrate
     - met1 on the outer loop

In a PTAT core you tie B and C to VSS. The dummies then sit with their emitter
on their base and carry no current.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Unit
     - Array
     - Site pitch
     - Area
   * - pnp_cc8_s
     - W0p68L0p68
     - 5 x 5, one dummy ring
     - 3.98 µm
     - 562.9 µm²
   * - pnp_cc8_m
     - W3p40L3p40
     - 5 x 5, one dummy ring
     - 6.70 µm
     - 1,393.7 µm²
   * - pnp_cc8_l
     - W3p40L3p40
     - 7 x 7, two dummy rings
     - 6.70 µm
     - 2,574.2 µm²

The areas are the figures CELL.area_um2 of ``signoff run
signoff/primitives.toml``. The n-well bases sit 1.53 µm apart, above the
1.27 µm n-well spacing, and the p-tap strip between two sites is 1.27 µm wide.

Routing
-------

Each row of sites carries a met2 strap for B over the bottom side of every
base ring. The three rows of the 3 x 3 block also carry a met2 strap for E2
across the emitters. Both straps end on met3 spines at the left of the array.
Q1 takes its emitter up a via stack to a met3 riser. The dummy emitters are
tied to their base ring in met1.

ΔVBE at equal emitter currents
------------------------------

The pnp bench forces equal currents into E1 and E2, grounds B and C, and
prints dvbe_error_pct = \|ΔVBE/(VT·ln 8) - 1\| · 100. The row pnp_ratio holds
pnp_cc8_m to 1.5 %. The figures below were made by ``make characterize`` on
this machine, which runs the same bench on the netlists that ``signoff
extract`` writes, at each corner's supply. The pnp_cc8_m figures agree to four
digits with the ones signoff printed for the row in ``signoff run
signoff/primitives.toml``.

.. list-table:: dvbe_error_pct (%) at 2 µA per side
   :header-rows: 1

   * - Cell
     - Corner
     - -25 °C
     - 27 °C
     - 75 °C
   * - pnp_cc8_m
     - tt
     - 1.138
     - 1.232
     - 1.319
   * - pnp_cc8_m
     - ss
     - 1.160
     - 1.235
     - 1.331
   * - pnp_cc8_m
     - ff
     - 1.112
     - 1.218
     - 1.307
   * - pnp_cc8_l
     - tt, ss, ff
     - 1.112 to 1.160
     - 1.218 to 1.235
     - 1.307 to 1.331
   * - pnp_cc8_s
     - tt, ss, ff
     - 6.353 to 6.488
     - 7.024 to 7.145
     - 7.405 to 7.518

The remaining error of the W3p40L3p40 arrays lies in the kit's model, not in
the layout. pnp_cc8_m and pnp_cc8_l give the same figures because wiring
resistance is not extracted and the devices are identical. Note that the worst
case, 1.331 % at ss and 75 °C, leaves 0.17 points of margin, and mismatch was
not simulated because the row takes no samples.

pnp_cc8_s misses 1.5 % at every corner and is not meant for a 2 µA core. At
80 nA per side, the current density of the large unit at 2 µA, it still gives
3.84 to 4.06 %, because its model card has an emission coefficient nf of 1.028
(2.8 % on its own) where the large unit's is 1.000. Use pnp_cc8_s only where a
few percent of ΔVBE error is acceptable.

Mismatch
--------

The row pnp_ratio takes no mismatch samples, so signoff judges the nominal
device only. ``signoff sim signoff/primitives.toml pnp --corner tt --samples
30`` on this machine ran 30 mismatch samples of the extracted pnp_cc8_m at tt
and 27 °C with signoff's fixed seeds. ΔVBE spread with a sigma of 0.079 mV,
and dvbe_error_pct ran from 0.888 to 1.510 % (mean 1.233 %, sigma 0.146 %).
One of the 30 samples is past 1.5 %. The mean plus three sigma is 1.67 % at
27 °C, and at 75 °C, where the nominal error is 0.09 points higher, it would
be larger still (not simulated). By area scaling of the mismatch, a core that
needs ΔVBE within 1.5 % on every part would need more emitter area on the Q1
side than one W3p40L3p40 unit. No such array was drawn or simulated.
