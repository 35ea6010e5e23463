# belcell

belcell is a Python library that draws SKY130 analog layout primitives and builds analog blocks from them. Python writes Magic 8.3 Tcl, Magic paints the cells and writes GDS, and schematics and testbenches are Jinja2 SPICE templates run in batch ngspice. Its first block is a temperature-stable voltage-to-frequency converter for a sensor interface whose output is a frequency (f = VIN/(2RCΔV), 500 kHz at VIN = 2.0 V, VDD 3.0 to 3.6 V).

## Two commands on a fresh machine

Debian's Python refuses `pip install` outside a virtual environment, so you first make one in the repository and install belcell into it:

```
python3 -m venv .venv         # needs python3-venv on Debian
. .venv/bin/activate
pip install -e '.[test]'
```

With the environment active, two commands build and check everything:

```
make          # build every layout, schematic and testbench from source into build/
make test     # unit tests, the layout check, every signoff configuration and the own checks
```

`.ci/run` does the same in .venv, installing python3-venv with apt when `python3 -m venv` fails, and then runs `make test`.

## Building one cell

```
python3 -m belcell.build pnp_cc8_m
```

writes build/tcl/pnp_cc8_m.tcl (the Magic script), build/mag/pnp_cc8_m.mag, build/gds/pnp_cc8_m.gds and build/spice/pnp_cc8_m.spice (the schematic, written apart from the layout). `python3 -m belcell.build` with no name builds every cell, every block and the signoff benches. Each cell is declared once, with its parameters and bench currents, in the SIZES list of its primitive's module, and the build, the characterisation and the benches read that list.

Blocks are declared the same way: each block module holds a `BLOCK` (belcell/blocks/base.py) with its name, ports, schematic, layout (None while it is a schematic only) and benches, and belcell/blocks/__init__.py lists the modules. `python3 -m belcell.build refpair` builds one block. The benches of each block go to build/benches/NAME/, and the primitives' to build/benches/primitives/. The converter's parts live in belcell/blocks/vfc/, and the netlist helpers that every block shares (a device line, repeated fingers, chains of series gates, resistor strings) in belcell/blocks/devices.py. A1 of the reference pair and A2 of the converter have one form, written once in belcell/blocks/amplifier.py. The loop-gain reading that both amplifier benches use (breaking the loop at a gate, reading margins from the sweep) is belcell/blocks/loop.py.

## Using a primitive from Python

Every primitive has a name, its ports, a `layout(kit)` method that returns the drawn cell and a `schematic(kit)` method that returns its SPICE subcircuit. Sizes are in nm.

```python
from belcell import kit, tcl
from belcell.primitives.guard import GuardRing

sky130 = kit.load("sky130A")
ring = GuardRing("my_ring", "ptap", opening=15000)
layout = ring.layout(sky130)
script = tcl.script(layout, gds_path="/tmp/my_ring.gds", mag_dir="/tmp")
```

Run the script with `belcell.magic.run(script, run_dir, sky130)`, which fails on any Magic or Tcl error. The kit's layer names, drawing rules (each named after its kit rule) and PNP unit geometry are in belcell/kit.py, and the shared drawing routines (boxes, rings, tap rings, contact strips and via stacks) in belcell/geometry.py.

## Running signoff

```
signoff run signoff/primitives.toml
signoff run signoff/refpair.toml
```

judge what `make` built: DRC, LVS, R+C extraction (parasitics = "rc" on every cell) and the rows of the specification on the extracted netlists. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed items, each of which stands in signoff/pending with its reason. The specification is locked under signoff/*.limits.toml, copied unchanged from the project's shared specification. `signoff extract signoff/primitives.toml pnp_cc8_m` writes the extracted netlist to build/extracted/.

`make characterize` runs the pnp bench on the extracted arrays over every corner and temperature of the locked limits, outside CI. `python3 -m belcell.paths build/extracted/pnp_cc8_m.spice --port E1 --port E2` gives the wiring resistance from each emitter port to its devices.

## What you need

| Tool | Used for |
|---|---|
| Python 3.11 or later with numpy, Jinja2, klayout, pytest and setuptools 70.1 | the library, the layout check and the tests (`pip install -e '.[test]'` in .venv) |
| Magic 8.3 | painting cells and writing GDS |
| ngspice 45 | testbenches |
| netgen and KLayout | called by signoff for LVS and DRC |
| the sky130A kit under `$PDK_ROOT` | devices, rules and models |
| `signoff` | the project's sign-off |

## Cells

| Cell | What it is | Ports |
|---|---|---|
| pnp_cc8_s | 1:8 common-centroid PNP array of W0p68L0p68 units, 5 x 5 with one dummy ring | E1, E2, B, C |
| pnp_cc8_m | the same with W3p40L3p40 units, 5 x 5 with one dummy ring | E1, E2, B, C |
| pnp_cc8_l | W3p40L3p40 units, 7 x 7 with two dummy rings | E1, E2, B, C |
| guard_ptap_s/m/l | p-tap guard ring around a 10, 20 or 40 µm square opening | VSS |
| guard_nwell_s/m/l | n-well guard ring with an n-tap around a 10, 20 or 40 µm square opening | VDD |
| diffpair_s/m/l | PMOS input pair of pfet_g5v0d10v5 fingers in ABBA order, a dummy at each end, n-well tied to S | INP, INN, D1, D2, S |
| cascode_mirror_s/m/l | wide-swing cascode mirror of equal units, interdigitated, a dummy at each row end (s and m pfet 1:1, l nfet 1:2) | IN, OUT, VB, S, XIN, XOUT |
| res_ladder_s/m/l | equal strings of 5.73 µm res_xhigh_po bars in a common-centroid row, a dummy bar at each end | Rg_k at every junction, VSS |
| mim_array_s/m/l | cap_mim_m3_1 units, an active block centred in a ring of dummy units, each active top plate on its own port | T0 to Tn-1, B, VSS |

In the PNP arrays Q1 (port E1) is the centre unit of a 3 x 3 block and Q2 (port E2) is the eight units around it. Every active unit has the same via in the middle of its emitter under the same met2 band, so Q1 and Q2 see alike wiring. Every base and every dummy emitter is on B. The shared p-tap grid between the units is the collector, and its outer loop is the guard ring and the substrate tie (port C). Each unit is painted to the geometry of the kit's pnp_05v5 device, so Magic extracts it as `sky130_fd_pr__pnp_05v5_W3p40L3p40` (or `_W0p68L0p68`) from its emitter area. doc/pnp_cc8.rst is the arrays' report.

The converter takes its parts from the m sizes, except its resistors: the input stage draws its own resistor strings of 131.12 µm units (R = 370 kΩ). res_ladder_m holds three strings of four 50 kΩ units, mim_array_m sixteen units of about 0.62 pF (the 10 pF timing capacitor, once the level above straps T0 to T15 together), and cascode_mirror_m copies 5 µA 1:1. doc/diffpair.rst, doc/cascode_mirror.rst, doc/res_ladder.rst and doc/mim_array.rst describe each primitive, its sizes and its bench.

| Bench | Cell it judges | Figure | Method |
|---|---|---|---|
| pnp | pnp_cc8_m | dvbe_error_pct | equal emitter currents of 2 µA, ΔVBE against VT·ln 8 |
| pair | diffpair_m | offset_mv | 4 µA tail, drains held equal, the input difference at which the drain currents are equal |
| mirror | cascode_mirror_m | ratio_error_pct | 5 µA drawn from IN, OUT held at 1.0 V, VB at VDD - 1.8 V |
| ladder | res_ladder_m | ratio_error_pct | the strings joined in series across VDD, every tap against its ideal fraction |
| mim | mim_array_m | ratio_error_pct | each top plate driven alone at 1 MHz, with the plates at 1.0 V and at VDD, each unit against the mean |

## Reference pair

The reference pair (cell refpair) gives VBG1, flat in temperature, and VBG2, which falls so that VBG1 - VBG2 rises by about +1,460 ppm/°C and cancels the coefficient of res_xhigh_po in R·C·ΔV. It also exports pbias, the gate of its PMOS mirrors, to bias the converter. Its schematic is build/spice/refpair.spice (from belcell/templates/refpair.spice.j2 and belcell/blocks/refpair.py), and its layout build/gds/refpair.gds, drawn by belcell/blocks/refpair_layout.py from the parts in refpair_pnp.py, refpair_resistors.py and refpair_mos.py. Its LEF is committed as views/refpair.lef. `signoff run signoff/refpair.toml` ends in `SIGNOFF PASS`: DRC, LVS, R+C extraction, the LEF, every row of the specification on the extracted netlist and the pnp_ratio fault. doc/refpair.rst is the block's user guide, with the figures of that run.

| Port | What it is |
|---|---|
| VDD, VSS | supply, 3.0 to 3.6 V |
| VBG1 | about 1.215 V, first-order bandgap |
| VBG2 | about 0.715 V, tap of the leg 2 divider |
| pbias | gate of the PMOS mirrors, about 2 µA per copy |

VBG1 and VBG2 are unbuffered (VBG2 is the tap of a divider of several MΩ), so load each only with a MOS gate or a buffer.

Its resistor ratios, divider tap and Qb count come from the VBG2 solver. `make study` runs the temperature-coefficient benches of res_xhigh_po and cap_mim_m3_1 on both of the kit's model sets (`python3 -m belcell.sizing.tc`), simulates VEB(I, T) of the PNP unit and solves the legs (`python3 -m belcell.sizing.vbg2`). It rewrites belcell/blocks/refpair_sizing.toml, which the schematic reads and which is committed with a first line naming the command. CI runs `make study-check`, which solves again into build/ and fails when the solved table differs from the committed one.

| Bench | Figures | Method |
|---|---|---|
| tcsweep | vbg1_tc_ppm, dv_tc_ppm, vbg2_tc_ppm | at each of 12 temperatures from -25 to 75 °C the supply ramps in 1 µs and the core settles for 100 µs; box coefficient against 27 °C |
| rampup | settle_slow_us, settle_fast_us, ready_vdd_slow, idd_ua | supply ramps of 1 ms and 1 µs against the DC point of a copy on a steady supply; ready_vdd_slow is the supply on the 1 ms ramp where both references first come within 1 %; no figure when that point is not live or a ramp ends more than 1 % off it |

A point is live when VBG1 lies from 1.1 to 1.35 V, VBG2 from 0.55 to 0.9 V and the supply current is under 50 µA. Three own checks of the reference pair run in `make test`:

| Command | What it holds |
|---|---|
| `make vbg1-sweep` | the tcsweep bench on the extracted netlist of `signoff extract` with the kit's ngspice model set, where res_xhigh_po drifts, at every corner of the locked limits; fails when VBG1 is over the vbg1_flat limit or a corner gives no figure |
| `make loop` | A1's loop gain by double injection at the gates of MN2 and MN3, at tt 27 °C, ss -25 °C and ff 75 °C; fails under 60° of phase margin |
| `make study-check` | the VBG2 solver against the committed sizing |

## Converter input stage

The input stage (cell vfc_input, belcell/blocks/vfc/input_stage.py) is the first part of the converter, a schematic only so far. It turns VIN into the two timing currents: Rtop and Rbot (R = 370 kΩ, one parameter), A2 with the replica Rvi and a cascoded pass device, and a charge source and a discharge sink that are steered into vcap or into a dump node and never switched off. Its ports are VDD, VSS, VIN, pbias (from the reference pair), CHG and DIS (steering), vcap and vmid. doc/vfc_input.rst gives its sizes, the estimated area and every figure per corner and temperature.

| Command | What it holds |
|---|---|
| `make a2-loop` | A2's loop gain by double injection at the pair's gate, VIN 0.2 and 2.0 V, at tt 27 °C, ss -25 °C and ff 75 °C; fails under 60° of phase margin or when the unity-gain frequency is outside ±30 % of the hand estimate |
| `make copy` | the charge and discharge currents against VIN/R at VIN 0.2, 1.0 and 2.0 V with vcap at 0.68 and 1.22 V, the supply current, and the headroom of both currents at 2.0 V, at the same three points; fails on a dead DC point or a negative headroom margin |
| `make copy-spread` | 30 mismatch samples at tt, 27 °C, VIN = 0.2 V; fails when the sigma of the mean copy error is over 0.8 % or A2's offset sigma over 0.67 mV |
| `make input-full` | both benches at all nine corner and temperature points, outside CI |

`make crossings` runs the rampup bench on the extracted netlist at the crossings of the ranges (ss at -25 °C and 3.0 V, ff at 75 °C and 3.0 V, and ss with low passives and ff with high passives at both ends of the temperature range). It is outside CI, and doc/refpair.rst gives its figures.

tests/test_refpair_startup.py also releases the core from a held dead state (pbias low, pcas high, A1's output low) at every corner and at -25, 27 and 75 °C, and requires the start-up on and both references within 1 % in 100 µs.

## Layout check

`make check-layout` reads each GDS with KLayout's Python module, apart from the generator. It traces nets from the port labels through the conductors and contacts, finds the devices (PNP emitters, MOS gates, resistor bodies and MIM top plates), and sorts them into the matched groups of belcell/checks/layout/layout.toml by the nets of their terminals. It confirms that the centroids of every group's members coincide within 0.01 µm, that the dummies fill their ring (PNP and MIM arrays) or the ends of their row (pair, mirror and ladder) with devices of the active unit's size, and that every guard ring is a closed loop on its net around what it protects. It names each group and ring that it checked.

## Open items

`signoff run signoff/refpair.toml` ends in `SIGNOFF PASS`. `signoff run signoff/primitives.toml` ends in `SIGNOFF OPEN` today. Its LVS items of the six guard rings stay open with a reason that starts with `tool:`, because signoff's LVS refuses a schematic without a device and a bare guard ring has none. The layout check stands in for them. signoff/pending lists every open item, and CI prints it.

## Layout of the repository

| Path | Contents |
|---|---|
| belcell/ | kit facts, geometry, the Tcl writer, the Magic and ngspice runners, the build, characterisation and path resistances |
| belcell/primitives/ | the primitives and their declared sizes |
| belcell/blocks/ | the reference pair, its solved sizing, its layout parts and assembly, the loop-gain bench of A1 and the crossings runner |
| belcell/sizing/ | the temperature-coefficient benches, the VEB bench and the VBG2 solver |
| belcell/checks/ | the layout check and its list of cells (layout/), and the own VBG1 sweep on the ngspice model set |
| belcell/templates/ | Jinja2 templates of schematics and testbenches |
| signoff/ | signoff configurations, the locked limits and the list of open items |
| tests/ | unit tests, tests/cases/ for inputs the project writes, tests/faults/ for planted faults |
| views/ | committed hand-over views (views/refpair.lef, written by `make` into build/lef/ and compared by signoff's rebuilt check) |
| doc/ | the design review table, the cell reports (doc/pnp_cc8.rst and the others), the reference pair and its study (doc/refpair.rst) and study decks under doc/review/ |
