# belcell

belcell is a Python library that draws SKY130 analog layout primitives and builds analog blocks from them. Python writes Magic 8.3 Tcl, Magic paints the cells and writes GDS, and schematics and testbenches are Jinja2 SPICE templates run in batch ngspice. Its first block is a temperature-stable voltage-to-frequency converter for a sensor interface whose output is a frequency (f = VIN/(2RCΔV), 500 kHz at VIN = 2.0 V, VDD 3.0 to 3.6 V).

## Two commands on a fresh machine

```
make          # build every layout, schematic and testbench from source into build/
make test     # unit tests, the layout check and every signoff configuration
```

`.ci/run` installs the Python and system packages that these use and then runs `make test`. `make characterize` runs the testbenches on the extracted cells over every corner and temperature, outside CI.

## What you need

| Tool | Used for |
|---|---|
| Python 3.11 with numpy, Jinja2, klayout and pytest | the library, the layout check and the tests (`pip install -e '.[test]'`) |
| Magic 8.3 | painting cells and writing GDS |
| ngspice 45 | testbenches |
| netgen and KLayout | called by signoff for LVS and DRC |
| the sky130A kit under `$PDK_ROOT` | devices, rules and models |
| `signoff` | the project's sign-off |

`signoff` judges what belcell builds. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed items, each of which stands in `signoff/pending` with its reason. The specification is locked under `signoff/*.limits.toml`, copied unchanged from the project's shared specification.

`signoff run signoff/primitives.toml` ends in `SIGNOFF OPEN` today. Beside the primitives that are not built yet, the LVS items of the six guard rings stay open with a reason that starts with `tool:`, because signoff's LVS refuses a schematic without a device and a bare ring has none. The layout check stands in for them.

## Cells

| Cell | What it is | Ports |
|---|---|---|
| pnp_cc8_s | 1:8 common-centroid PNP array of W0p68L0p68 units, 5 x 5 with one dummy ring | E1, E2, B, C |
| pnp_cc8_m | the same with W3p40L3p40 units, 5 x 5 with one dummy ring | E1, E2, B, C |
| pnp_cc8_l | W3p40L3p40 units, 7 x 7 with two dummy rings | E1, E2, B, C |
| guard_ptap_s/m/l | p-tap guard ring around a 10, 20 or 40 µm square opening | VSS |
| guard_nwell_s/m/l | n-well guard ring with an n-tap around a 10, 20 or 40 µm square opening | VDD |

In the PNP arrays Q1 (port E1) is the centre unit of a 3 x 3 block and Q2 (port E2) is the eight units around it. Every base and every dummy emitter is on B. The shared p-tap grid between the units is the collector, and its outer loop is the guard ring and the substrate tie (port C). Each unit is painted to the geometry of the kit's pnp_05v5 device, so Magic extracts it as `sky130_fd_pr__pnp_05v5_W3p40L3p40` (or `_W0p68L0p68`) from its emitter area.

## Layout check

`make check-layout` reads each GDS with KLayout's Python module, apart from the generator. It traces the emitters to their port labels, confirms that the centroids of Q1's and Q2's emitters coincide within 0.01 µm, that every dummy site of each ring is filled, and that every guard ring is a closed loop around what it protects. It names each group and ring that it checked.

## Layout of the repository

| Path | Contents |
|---|---|
| belcell/ | kit facts, the Tcl writer, the Magic and ngspice runners, primitives, checks |
| belcell/templates/ | Jinja2 templates of schematics and testbenches |
| signoff/ | signoff configurations, the locked limits and the list of open items |
| tests/ | unit tests, tests/cases/ for inputs the project writes, tests/faults/ for planted faults |
| doc/ | the design review table, the cell reports (doc/pnp_cc8.rst) and study reports |
