Interdigitated PMOS differential pair
=====================================

The pair is the PMOS input stage of the converter's amplifiers and
comparators. Every finger is a sky130_fd_pr__pfet_g5v0d10v5 painted by belcell
(mvpdiff under poly in an n-well, with Magic adding the thick-oxide marker) and
all fingers lie in one row of shared diffusion. Two fingers of a side share
their drain, so the ABBA order is laid in drain-sharing pairs: AABBBBAA at s
and m, and twice that at l. Source regions lie between the pairs and at both
ends of the active fingers, and a dummy finger closes each end of the row. Both
sides then have their gate centroid on the middle of the row, to the nm.

The n-well holds only this pair, and an n-tap ring around it ties the well to
S. The same ring is the pair's guard ring. You therefore connect S to the tail
current source, which keeps the well at the tail node as the comparator
headroom needs.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Net
     - Layer
   * - INP
     - gates of the A fingers
     - met2 bus below the row, labelled in its middle
   * - INN
     - gates of the B fingers
     - met2 bus above the row, labelled in its middle
   * - D1
     - drains of the A fingers
     - met2 bus outside the INN bus, labelled in its middle
   * - D2
     - drains of the B fingers
     - met2 bus outside the INP bus, labelled in its middle
   * - S
     - every source, the n-well, the n-tap ring and all terminals of both dummies
     - met1 on the ring, labelled in the middle of its bottom side

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - W
     - L
     - Fingers a side
     - Gate area a side
     - Offset sigma by hand
     - Bench tail
     - Area
   * - diffpair_s
     - 2 µm
     - 1 µm
     - 4
     - 8 µm²
     - 6.0 mV
     - 10 µA
     - 153.24 µm²
   * - diffpair_m
     - 4 µm
     - 2 µm
     - 4
     - 32 µm²
     - 3.0 mV
     - 4 µA
     - 300.04 µm²
   * - diffpair_l
     - 9 µm
     - 4 µm
     - 8
     - 288 µm²
     - 1.0 mV
     - 4 µA
     - 1,323.77 µm²

The areas are the figures CELL.area_um2 of ``signoff run
signoff/primitives.toml --only drc,lvs,pex`` on this machine, where all three
cells pass drc, lvs and pex. The row is 13.19 µm, 23.19 µm and 77.51 µm long.
Choose diffpair_l for A1 of the reference pair, which needs an offset sigma
near 1 mV.

The sigma column is the hand figure √2 · A / √(n W L), where n is the number
of fingers a side and A is the kit's 12 mV·µm threshold mismatch of
sky130_fd_pr__pfet_g5v0d10v5 (sw_mm_vth0 in the combined model set, its only
mismatch term for this device). ``signoff sim signoff/primitives.toml pair
--corner tt --samples 30`` on the extracted diffpair_m gave a sample sigma of
3.70 mV for the signed offset, against 3.00 mV by hand. With 30 samples the
estimate itself scatters by about 13 %.

Layout
------

The fingers run from left to right in this order, D being a dummy:

.. list-table::
   :header-rows: 1

   * - Cell
     - Fingers
     - Diffusion regions
   * - diffpair_s, diffpair_m
     - D A A B B B B A A D
     - S S D1 S D2 S D2 S D1 S S
   * - diffpair_l
     - D A A B B B B A A A A B B B B A A D
     - S S D1 S D2 S D2 S D1 S D1 S D2 S D2 S D1 S S

Every region is 0.29 µm wide and carries one column of contacts along the
finger width, so the gate pitch is L + 0.29 µm for every finger, the dummies
included. The dummies have the same W and L as the active fingers.

A gates are contacted below the row and B gates above it, each by one poly
contact, one mcon and one via1 to its met2 bus. D1 regions leave upward and D2
regions downward, each on one met1 strip and one via1 to the outer bus. The
wiring of B is therefore the wiring of A mirrored about the middle of the row,
with the same via counts and the same metal lengths. Each source region has a
met1 strip that runs across all four buses to the ring at both ends. Each
dummy gate is contacted at both ends and bridged in met1 to the source strips
on either side of it. The whole drawing is also symmetric about the middle of
the row.

Offset bench
------------

The bench ``pair`` (belcell/templates/bench_pair.sp.j2) drives the tail
current from {vdd} into S, holds both drains at 0.5 V with voltage sources and
splits a differential input about a common mode of 1.0 V. A DC sweep of the
difference over -2, 0 and +2 mV gives the drain current difference at both
ends, and the zero of the line through those two points is the input at which
both drain currents are equal. The bench prints that input signed
(balance_mv) and as a magnitude (offset_mv), the slope as gm_us, the two drain
currents at zero input and the voltage of S. The row pair_offset judges
offset_mv of the extracted diffpair_m at 4 µA against at most 0.5 mV.

.. list-table:: Extracted diffpair_m at 4 µA
   :header-rows: 1

   * - Corner
     - offset_mv
     - gm_us
     - id1_ua
     - id2_ua
     - vs
   * - tt, 3.3 V
     - 0.02202
     - 26.745
     - 2.0003
     - 1.9997
     - 2.0825
   * - ss, 3.0 V
     - 0.02159
     - 26.632
     - 2.0003
     - 1.9997
     - 2.1244
   * - ff, 3.6 V
     - 0.02203
     - 26.956
     - 2.0003
     - 1.9997
     - 2.0390

The figures are from ``signoff sim signoff/primitives.toml pair --corner tt``
(and ``--corner ss``, ``--corner ff``) on this machine. The same command with
``--schematic`` reads 1.6e-10 mV, since the two sides of the schematic are
alike.

Most of the offset that remains after extraction comes from the source
contacts. Every source region between two active fingers carries the current
of both, while the two end regions, which A shares with a dummy, carry the
current of one A finger only. At 585 Ω a contact cut (Magic's figure for
mvpdc) and 11 cuts a region in diffpair_m, an inner region drops about 53 µV at
1 µA and an end region about 27 µV. The A fingers then see on average about
13 µV more gate-source voltage than the B fingers, which is the larger part of
the 0.022 mV that the bench reads. Magic's resistance extraction adds a little more on one side. It joins
the two diffusion terminals of the right-hand dummy into one node, which
places the end source region in parallel with the outer region across the
dummy's channel, while the left-hand dummy keeps two nodes. The effect scales
with the finger current over the number of cuts, so diffpair_s at its bench
current of 10 µA is the most exposed of the three sizes.

Tests
-----

``python3 -m pytest -q tests/test_diffpair.py`` checks the generator and the
bench. The generator tests trace the ports, the ABBA order, the dummies on S,
the finger sizes and pitch, the centroids, the mirror symmetry and the wiring
of both sides from the drawn shapes. The bench tests run the bench on the
schematic with 1.000 mV in series with INP and then with INN, and require
-1.000 mV and +1.000 mV within 2 %. They also plant 0.52 mV and 0.48 mV on
either side of the row's limit, compare gm_us with the sum of the device gm of
each side, and require a failed run for an unknown cell, a missing offset
line and a garbled one.
