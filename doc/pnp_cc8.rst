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
     - met3 bar above the array, labelled in its middle
   * - E2
     - emitters of the eight Q2 units
     - met3 bar below the array, labelled in its middle
   * - B
     - every base and every dummy emitter
     - met3 bar below the E2 bar, labelled in its middle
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
     - 748.8 µm²
   * - pnp_cc8_m
     - W3p40L3p40
     - 5 x 5, one dummy ring
     - 6.70 µm
     - 1,678.2 µm²
   * - pnp_cc8_l
     - W3p40L3p40
     - 7 x 7, two dummy rings
     - 6.70 µm
     - 2,955.7 µm²

The areas are the figures CELL.area_um2 of ``signoff run
signoff/primitives.toml`` on the redrawn wiring. The n-well bases sit 1.53 µm
apart, above the 1.27 µm n-well spacing, and the p-tap strip between two sites
is 1.27 µm wide.

Routing
-------

Every active unit, Q1 and each Q2 alike, has one via1 in the middle of its
emitter plate, and a met2 band through the middle of its row runs across the
whole emitter. No met3 lies over an active emitter, so Q1 and the eight Q2
units see the same metal above them. The dummy rows carry the same band on B.

The bands of the top and bottom rows of the 3 x 3 block run from an E2 spine
on the left of the array to one on the right. The band of the centre row is cut
0.3 µm from each side of Q1, outside every emitter, so its left and right parts
serve only the Q2 units beside Q1. Q1's own part of the band reaches over the
collector lines on both sides of the centre column, where a via2 at each end
takes it to a met3 riser. The two risers run over the collector lines to a bar
above the array, where E1 is labelled. A bar below the array joins the two E2
spines. Each row also carries a met2 strap for B over the bottom side of every
base ring, from a B spine outside the E2 spine on the left to one on the right,
and a bar below the E2 bar joins the B spines. The dummy emitters are tied to
their base ring in met1.

Wiring resistance
-----------------

``python3 -m belcell.paths build/extracted/pnp_cc8_m.spice --port E1 --port
E2`` solves the resistor network of the R+C extracted netlist from each port to
its emitters. The figures below are from the netlists that ``signoff extract
signoff/primitives.toml pnp_cc8_s pnp_cc8_m pnp_cc8_l`` wrote on this machine.
"Tied" is the resistance to all of the port's emitters joined.

.. list-table:: Path resistances (Ω)
   :header-rows: 1

   * - Cell
     - E1
     - E2, least single unit
     - E2, greatest single unit
     - E2 tied
   * - pnp_cc8_s
     - 162.76
     - 165.20
     - 168.94
     - 22.16
   * - pnp_cc8_m
     - 16.89
     - 19.55
     - 23.62
     - 4.37
   * - pnp_cc8_l
     - 17.15
     - 21.16
     - 26.52
     - 5.25

Most of each path is the emitter's own contact stack, which is the same in
every active unit. Magic takes its resistances from the extract section of the
kit's tech file: 585 Ω for each licon on p+ diffusion, 9.3 Ω for each mcon,
4.5 Ω for each via1 and 3.41 Ω for each via2, and 0.125, 0.125 and 0.047 Ω per
square for met1, met2 and met3. By hand, for pnp_cc8_m:

- The stack of one W3p40L3p40 unit is 585/64 + 9.3/64 + 4.5 = 13.79 Ω (64
  licons and 64 mcons on the emitter, one via1 cut).
- E1 adds two equal paths in parallel, each 1.05 Ω of met2 band (3.35 µm at
  0.4 µm wide), 3.41 Ω of via2, 1.51 Ω of riser (19.3 µm at 0.6 µm) and 0.26 Ω
  of bar. That gives 13.79 + 6.23/2 = 16.90 Ω against 16.89 Ω extracted.
- E2 tied is symmetric about the centre line, so no current crosses it and each
  half carries half the current. In one half, the bar from the label to the
  spine is 1.51 Ω, the spine up to the first row 0.99 Ω and 0.53 Ω between rows,
  each row takes 3.41 Ω of via2 and 3.93 Ω of band to the first unit, and the
  top and bottom rows go on by 2.09 Ω to half of the centre unit (27.57 Ω).
  The top and bottom rows are then 16.76 Ω each and the centre row 21.13 Ω, the
  half comes to 8.77 Ω, and E2 tied to 4.39 Ω against 4.37 Ω extracted.

The small unit has only four licons on its 0.68 µm emitter, so its E1 path is
163 Ω, nearly all of it in the contact stack. At 2 µA that puts 0.28 mV more on
E1 than on E2, about 0.5 % of ΔVBE, which is part of why pnp_cc8_s is far from
VT·ln 8 at that current.

ΔVBE at equal emitter currents
------------------------------

The pnp bench forces equal currents into E1 and E2, grounds B and C, and
prints dvbe_error_pct = \|ΔVBE/(VT·ln 8) - 1\| · 100. The row pnp_ratio holds
pnp_cc8_m to 1.5 % at -25, 27 and 75 °C at every corner, on the R+C extracted
netlist. The figures below were made by ``make characterize`` on this machine,
which runs the same bench on the netlists that ``signoff extract`` writes, at
each corner's supply. The pnp_cc8_m figures agree to three digits with the ones
that ``signoff run signoff/primitives.toml`` printed for the row (1.2040,
1.2844 and 1.3635 % at tt, 1.2243, 1.2861 and 1.3747 % at ss, 1.1799, 1.2716
and 1.3519 % at ff).

.. list-table:: dvbe_error_pct (%) at 2 µA per side, R+C extraction
   :header-rows: 1

   * - Cell
     - Corner
     - -25 °C
     - 27 °C
     - 75 °C
   * - pnp_cc8_m
     - tt
     - 1.204
     - 1.284
     - 1.364
   * - pnp_cc8_m
     - ss
     - 1.224
     - 1.286
     - 1.375
   * - pnp_cc8_m
     - ff
     - 1.180
     - 1.272
     - 1.352
   * - pnp_cc8_l
     - tt, ss, ff
     - 1.177 to 1.221
     - 1.270 to 1.283
     - 1.350 to 1.373
   * - pnp_cc8_s
     - tt, ss, ff
     - 7.011 to 7.139
     - 7.561 to 7.678
     - 7.865 to 7.975

The wiring adds about 0.05 points to the figures of the schematic, because E1
carries its 2 µA through one unit's contact stack while the E2 current shares
eight. The rest of the error of the W3p40L3p40 arrays comes from the kit's
model, not from the layout. The worst case, 1.375 % at ss and 75 °C, leaves
0.125 points of margin. The spread of a real part comes on top of this (see
Mismatch).

The review deck pnp_terms shows which model terms make the error. It builds the
1:8 bench from kit devices on the combined model set, with one
sky130_fd_pr__pnp_05v5_W3p40L3p40 for Q1 and eight repeated ones for Q2, and
leaves out the dummies, which carry no current with B and C grounded. It then
removes one term at a time from the card with altermod and runs the operating
point again at tt and 27 °C. The share of a term is the fall in
dvbe_error_pct when it is removed. The full model gives 1.232 %, the figure of
the array's schematic without its wiring. Run the deck from the repository root
with PDK_ROOT set::

   ngspice -b doc/review/pnp_terms.sp

It runs on one thread in 6 to 7 s of CPU on this machine and loads no
.spiceinit. The figures below are from that run. Running it again with the
kit's spinit setting ngbehavior=hsa gave the same figures.

.. list-table:: Shares of the pnp_cc8_m error at tt and 27 °C, from pnp_terms
   :header-rows: 1

   * - Term
     - Card parameters
     - Altered to
     - dvbe_error_pct without the term (%)
     - Share (points)
   * - Reverse Early voltage
     - var = 4.3 V
     - var = 0 (infinite)
     - 0.503
     - 0.73
   * - Recombination base current
     - ise, ne
     - ise = 0
     - 0.991
     - 0.24
   * - High injection
     - ikf, nkf
     - ikf = 0 (infinite)
     - 1.038
     - 0.19
   * - Emission coefficient
     - nf = 1.0009, tnf1, tnf2
     - nf = 1, tnf1 = tnf2 = 0
     - 1.139
     - 0.09
   * - Series resistances
     - rb, rbm, re, rc
     - 0
     - 1.199
     - 0.03

The shares add up to 1.29 points, 0.06 more than the error, because the terms
interact. With all five removed together the deck gives 0.0001 %, so these
five terms make the whole error.

The reverse Early voltage makes most of it. The model divides the collector
current by 1 - VBE/var, and Q1 runs at a VBE 54 mV above that of a Q2 unit, so
Q1 needs more VBE for its share of the current. By hand, with the full-model
VBE of 0.6977 V for Q1 and 0.6433 V for a Q2 unit, VT·ln((1 - 0.6433/4.3)/(1 -
0.6977/4.3)) is 0.388 mV, or 0.72 % of VT·ln 8, against 0.73 points from the
deck. The recombination base current takes a larger part of the emitter current
in a Q2 unit at 0.25 µA than in Q1 at 2 µA, so the collector currents end up
more than 8:1 apart. High injection cuts the collector current at a given VBE
more in Q1, at eight times the current density, than in a Q2 unit. The card
writes nf as 1.000 times dknfpp5x, which it sets to 1.0009, and with tnf1 and
tnf2 about the card's tref of 30 °C the emission coefficient is 1.00088 at
27 °C. That alone puts ΔVBE 0.088 % above VT·ln 8. The deck's 0.09 points for
the same term also take in the smaller recombination current at the lower VBE.

pnp_cc8_s misses 1.5 % at every corner and is not meant for a 2 µA core. At
80 nA per side, the current density of the large unit at 2 µA, it still gives
3.86 to 4.08 %. The card of sky130_fd_pr__pnp_05v5_W0p68L0p68 gives nf =
1.028, which alone puts ΔVBE 2.8 % above VT·ln 8, against 1.0009 for the large
unit. The rest of the small unit's error has not been broken down by term. Use
pnp_cc8_s only where a few percent of ΔVBE error is acceptable.

Mismatch
--------

The row pnp_ratio_spread holds the mean plus three sigma of dvbe_error_pct of
pnp_cc8_m over 30 mismatch samples at tt and 27 °C to 2.0 %. ``signoff run
signoff/primitives.toml`` gave 1.724 %, on the R+C extracted netlist with
signoff's fixed seeds. The table gives the figures of the same 30 runs, read
from their logs under build/signoff/primitives/spec/pnp/.

.. list-table:: Mismatch of pnp_cc8_m at tt and 27 °C, R+C extraction
   :header-rows: 1

   * - Figure
     - Value
   * - Samples
     - 30
   * - Sigma of ΔVBE
     - 0.079 mV
   * - Least dvbe_error_pct
     - 0.940 %
   * - Greatest dvbe_error_pct
     - 1.562 %
   * - Mean dvbe_error_pct
     - 1.286 %
   * - Sigma of dvbe_error_pct
     - 0.146 %
   * - Mean plus three sigma
     - 1.724 %
   * - Samples past 1.5 %
     - 3

Three of the 30 samples are past the 1.5 % of the nominal row, so a part
whose core needs ΔVBE within 1.5 % would need more emitter area on the Q1 side
than one W3p40L3p40 unit. No such array was drawn or simulated. At 75 °C the
nominal error is 0.08 points higher, and the spread was not simulated there
because the row asks for 27 °C only.
