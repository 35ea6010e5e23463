Resistor ladder with dummy ends
===============================

The ladder holds several equal resistor strings in one row, so that their
ratios hold while their absolute value follows the process. Each string is a
series chain of equal bars of the kit's 5.73 µm wide res_xhigh_po. All bars of
all strings stand side by side at one pitch and in a common-centroid order, so
the centroids of all strings fall on the middle of the row. A dummy bar at each
end sees the same neighbours as the actives, and a p-tap ring around the row is
the substrate tie and the resistor body terminal.

Belcell paints each bar as a uhrpoly body with an xpc head at each end, so
Magic extracts it as sky130_fd_pr__res_xhigh_po_5p73 with l equal to the drawn
body length plus 0.16 µm. The converter's input stage does not use a ladder
cell: it draws its own resistor strings, which doc/vfc_input.rst sizes.

Ports
-----

A ladder of G strings of U units has a port at every junction of every string,
named Rg_k for string g = 1 to G and junction k = 0 to U, and then VSS. Rg_0
and Rg_U are the two ends of string g.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
     - Layer
   * - Rg_0, Rg_U
     - the ends of string g, both on bottom heads
     - met2 riser below the bottom tracks, labelled over its last 1 µm
   * - Rg_k, 0 < k < U
     - the link between units k and k + 1 of string g
     - met3 track beyond the ring, labelled over the whole track
   * - VSS
     - p-tap ring, both heads of each dummy, the resistor body
     - met1 on the left side of the ring

You tie VSS to the ground of the block. The ladder draws no current from it.

Row order
---------

The strings run A B C C B A and the block repeats, so each string has as many
bars on the left of the middle as on the right, at mirrored places. Each
string climbs one bar and comes down the next, so its links alternate between
the top and the bottom heads, and every string ends on the bottom. The table
gives the row of res_ladder_m from the left.

.. list-table::
   :header-rows: 1

   * - Bar
     - Unit
     - Top head
     - Bottom head
   * - 0
     - dummy
     - VSS
     - VSS
   * - 1, 2, 3
     - 1_1, 2_1, 3_1
     - R1_1, R2_1, R3_1
     - R1_0, R2_0, R3_0
   * - 4, 5, 6
     - 3_2, 2_2, 1_2
     - R3_1, R2_1, R1_1
     - R3_2, R2_2, R1_2
   * - 7, 8, 9
     - 1_3, 2_3, 3_3
     - R1_3, R2_3, R3_3
     - R1_2, R2_2, R3_2
   * - 10, 11, 12
     - 3_4, 2_4, 1_4
     - R3_3, R2_3, R1_3
     - R3_4, R2_4, R1_4
   * - 13
     - dummy
     - VSS
     - VSS

res_ladder_s runs A B B A with one link per string at the top, and
res_ladder_l repeats the A B C C B A block four times.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Strings x units
     - Bars with dummies
     - Body length
     - Unit
     - String
     - Area
   * - res_ladder_s
     - 2 x 2
     - 6
     - 28.00 µm
     - 9,958 Ω
     - 19.92 kΩ
     - 1,646.2 µm²
   * - res_ladder_m
     - 3 x 4
     - 14
     - 141.60 µm
     - 50,001 Ω
     - 200.0 kΩ
     - 14,540.2 µm²
   * - res_ladder_l
     - 3 x 8
     - 26
     - 141.60 µm
     - 50,001 Ω
     - 400.0 kΩ
     - 26,591.6 µm²

The bars are 5.73 µm wide at a pitch of 6.21 µm, and each head is 2.16 µm long.
The unit and string values are those of the model card at zero bias, which
``xhigh_card()`` in belcell/primitives/ladder.py reads from the kit's combined
model set at run time (2,000 Ω per square over the effective length and width,
and 26.57 Ω for each head of a 5.73 µm bar). The areas are the figures
CELL.area_um2 of ``signoff run signoff/primitives.toml``.

Links and their resistance
--------------------------

Each head carries an mcon array and a met1 pad over its whole area. A link
rises from the middle of both heads on a 1 µm met2 riser, over the guard
ring, to a 1 µm met3 track outside the ring, with a via1 array on the pad and a
via2 array on the track. The narrowest link of each side takes the track next
to the ring, so no riser crosses the track of another string. No metal above
met1 lies over any bar body.

The figures below are the resistors of the netlist that ``signoff extract
signoff/primitives.toml res_ladder_m`` wrote, from the port label to each head.
A link is two equal halves, one on each side of its label.

.. list-table:: Wiring of res_ladder_m (Ω)
   :header-rows: 1

   * - String
     - Top links
     - Bottom link
     - Each end
     - Whole string
   * - 1
     - 6.47 and 6.47
     - 9.23
     - 4.29
     - 30.75
   * - 2
     - 5.44 and 5.44
     - 10.26
     - 4.29
     - 29.72
   * - 3
     - 4.40 and 4.40
     - 11.30
     - 4.29
     - 28.68

Magic gives a bottom link about 2.4 Ω more than a top link of the same span.
The cause was not traced. The strings differ by about 1 Ω in 200 kΩ, 5 ppm.
The bench confirms the sums. At 2.0 V, the extracted strings are 30.74,
29.70 and 28.67 Ω above the schematic ones (``signoff sim
signoff/primitives.toml ladder --corner tt --at vdd=2.0``, with and without
``--schematic``). In res_ladder_s the links are 5.44 Ω (R1_1) and 4.40 Ω
(R2_1) and each end 3.62 Ω.

The tap ratio bench
-------------------

The bench ``ladder`` judges res_ladder_m. It joins the strings in series (R1_U
to R2_0 and R2_U to R3_0), drives R1_0 from the corner supply, grounds R3_U and
VSS, and solves one operating point. For each tap it prints the error of its
voltage against its ideal share k/N of the drive, where k counts the units
below the tap and N = 12, as ``r1_1_error_pct`` and so on. ``ratio_error_pct``
is the largest magnitude of these. It also prints each string's resistance
(``r1_ohm``, ``r2_ohm``, ``r3_ohm``), the ratios ``r2_over_r1`` and
``r3_over_r2``, and the drive current.

signoff refuses a deck that does not use the corner supply, so the bench drives
the strings from it, between 3.0 and 3.6 V. That is harder on the ladder than
the converter's full scale of 2.0 V, since the voltage terms of the resistor
card grow with the drive. Its substrate term lowers R as the voltage on a head
rises, so the units near ground read high and the tap next to ground has the
largest error.

.. list-table:: Bench ladder on res_ladder_m
   :header-rows: 1

   * - Corner
     - Drive
     - ratio_error_pct, extracted
     - ratio_error_pct, schematic
     - r2_over_r1, extracted
     - r3_over_r2, extracted
   * - tt
     - 3.3 V
     - 0.0859
     - 0.0878
     - 1.00059
     - 1.00058
   * - ss
     - 3.0 V
     - 0.0778
     - 0.0797
     - 1.00053
     - 1.00053
   * - ff
     - 3.6 V
     - 0.0940
     - 0.0959
     - 1.00064
     - 1.00063
   * - tt
     - 2.0 V
     - 0.0511
     - 0.0529
     - 1.00035
     - 1.00035

The first three rows are from ``signoff sim signoff/primitives.toml ladder``
and the same with ``--schematic``, and the last from the same commands with
``--corner tt --at vdd=2.0``. The limit of the row ladder_ratio is 0.2 %. The
corners leave the resistors typical, so the three corners differ only by their
supply. The extracted string resistances at tt are 199,739, 199,857 and
199,972 Ω. The extracted run of all three corners took 4.9 s of CPU, as
``/usr/bin/time`` measured it.

The card takes its substrate term from the head that is listed second, so the
schematic lists the top head first, as Magic does, and the schematic and
extracted figures differ only by the wiring.

Hand checks
-----------

tests/test_ladder.py runs the schematic of res_ladder_m in ngspice and checks
it against the card.

- One unit at 0.1 V reads 49,997.9 Ω against 50,000.5 Ω by hand, and one
  string 199,996.7 Ω against 200,002.2 Ω.
- The bench at 2.0 V gives 0.0529 %, the largest of its eleven tap errors.
- Unit 3_4, next to ground, drawn 14.18 µm longer (9.996 % more resistance,
  from a patch in tests/cases/ladder), reads 9.145 % at the bottom tap against
  9.088 % by hand, and r3_over_r2 1.0254 against 1.0250.
- Unit 1_2, second below the drive, drawn as much longer, pulls every tap below
  it low by 0.817 % against 0.826 % by hand, while the tap above it reads
  +0.080 % against +0.075 %. ratio_error_pct is the magnitude of the low side.
- A bench whose netlist is missing, lacks the cell or stops before its last
  units fails.

Mismatch
--------

The row ladder_ratio judges the systematic error only. Over 30 mismatch samples
of the extracted res_ladder_m at tt (``signoff sim signoff/primitives.toml
ladder --corner tt --samples 30``, 12.1 s of CPU), R2/R1 has a sigma of
0.109 % and R3/R2 of 0.125 %, and ratio_error_pct ranges from 0.033 % to
0.455 %. Three sigma of R3/R2, the ratio of Rvi to Rbot in the converter, is
0.375 %, nearly twice the 0.2 % that the converter's error budget allows for
Rvi against Rbot. No locked row holds the ladder's spread, so the converter's
own gain rows will show it. Halving that sigma takes four times the resistor
area at the same width.
