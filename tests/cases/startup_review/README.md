# Start-up review cases

These decks come from a review of the reference pair's start-up on the schematic. Render a deck by replacing the text {netlist} with build/spice/refpair.spice (from `python -m belcell.build --out build`) and {model_lib} with $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, and run it with `ngspice -b` in a folder whose .spiceinit holds `set ngbehavior=hsa`.

The review found no start-up failure of the design. The case below is a failure of the simulator, kept so that the ngspice set's ramp runs can be reproduced.

| Deck | Figure | Why it fails |
|---|---|---|
| ngspice_ff75_slow_ramp.sp | "Timestep too small" at 0.6 ps to 0.17 us, with the supply still under 1 mV | On the ngspice set at ff and 75 °C every ramp from 0 V that is slower than 1 us (1 ms, 10 ms and 100 ms, at 3.6 V and at 3.0 V) stops at its first time steps. Gear integration, reltol 1e-5 with vntol 1e-8 and a 0.1 us step, gmin 1e-10 with rshunt 1e12, and a start at 1 mV all stop the same way. The same ramp from 0.1 V or 0.5 V runs, and both references are ready at 1.776 V. The 1 us ramp runs. |
