# Layout check cases

# draw.kind names the function of synth.py and the other draw keys are its
# arguments. Sites are [column, row] from the lower left at a 6.7 um pitch, so
# the centre site of a 5 x 5 array is at (16.750, 16.750).

[config.pnp]
group = [{ name = "q1_q2", kind = "pnp_emitter", nets = ["E1", "E2"], dummy_net = "B", active_block = [3, 3], dummy_rings = 1 }]
ring = [{ name = "collector", layer = "ptap", protects = ["pnp_emitter", "pnp_base"] }]

[config.pnp_two_rings]
group = [{ name = "q1_q2", kind = "pnp_emitter", nets = ["E1", "E2"], dummy_net = "B", active_block = [3, 3], dummy_rings = 2 }]

[config.pnp_centroid]
group = [{ name = "q1_q2", kind = "pnp_emitter", nets = ["E1", "E2"] }]

[config.pnp_centroid_reversed]
group = [{ name = "q1_q2", kind = "pnp_emitter", nets = ["E2", "E1"] }]

[config.pnp_three_nets]
group = [{ name = "q1_q2_b", kind = "pnp_emitter", nets = ["E1", "E2", "B"] }]

[config.pnp_three_nets_reordered]
group = [{ name = "q1_q2_b", kind = "pnp_emitter", nets = ["E2", "B", "E1"] }]

[config.ptap_20]
ring = [{ name = "ring", layer = "ptap", encloses = [20, 20] }]

[config.ptap_21]
ring = [{ name = "ring", layer = "ptap", encloses = [21, 21] }]

[config.ptap_20_net]
ring = [{ name = "ring", layer = "ptap", net = "VSS", encloses = [20, 20] }]

[config.nwell_20_net]
ring = [{ name = "ntap", layer = "ntap", net = "VDD", encloses = [20, 20] }]

[config.nwell_20]
ring = [
    { name = "nwell", layer = "nwell", encloses = [20, 20] },
    { name = "ntap", layer = "ntap", encloses = [20, 20] },
]

# Arrays

[[case]]
name = "array_good"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", rings = 1 }
config = "pnp"
expect = { "group q1_q2" = "ok", "dummies q1_q2" = "ok", "ring collector" = "ok" }
contains = { "group q1_q2" = "E1 (1 unit) at (16.750, 16.750), E2 (8 units) at (16.750, 16.750), distance 0.000 um", "dummies q1_q2" = "1 ring on a 5 x 5 grid at 6.700 x 6.700 um pitch, 16 of 16 sites hold dummies", "ring collector" = "25 pnp_emitter, 25 pnp_base shapes in 25 holes" }

[[case]]
name = "array_two_rings"
cell = "pnp_cc8_l"
draw = { kind = "pnp_array", rings = 2 }
config = "pnp_two_rings"
expect = { "group q1_q2" = "ok", "dummies q1_q2" = "ok" }
contains = { "group q1_q2" = "E1 (1 unit) at (23.450, 23.450)", "dummies q1_q2" = "2 rings on a 7 x 7 grid at 6.700 x 6.700 um pitch, 40 of 40 sites hold dummies" }

[[case]]
name = "centroid_past_limit"
about = "Q1 moved by 0.015 um"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", shift = [{ site = [2, 2], by = [0.015, 0.0] }] }
config = "pnp"
expect = { "group q1_q2" = "FAIL", "dummies q1_q2" = "FAIL", "ring collector" = "ok" }
contains = { "group q1_q2" = "E1 (1 unit) at (16.765, 16.750), E2 (8 units) at (16.750, 16.750), distance 0.015 um exceeds 0.010 um", "dummies q1_q2" = "active at (16.765, 16.750) is off the grid" }

[[case]]
name = "centroid_at_limit"
about = "Q1 moved by exactly 0.010 um, which passes the centroid limit but is two grid steps off its site"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", shift = [{ site = [2, 2], by = [0.0, 0.010] }] }
config = "pnp"
expect = { "group q1_q2" = "ok", "dummies q1_q2" = "FAIL", "ring collector" = "ok" }
contains = { "group q1_q2" = "E1 (1 unit) at (16.750, 16.760), E2 (8 units) at (16.750, 16.750), distance 0.010 um", "dummies q1_q2" = "active at (16.750, 16.760) is off the grid" }

[[case]]
name = "centroid_within_site"
about = "Q1 moved by one grid step, inside both limits"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", shift = [{ site = [2, 2], by = [0.005, 0.0] }] }
config = "pnp"
expect = { "group q1_q2" = "ok", "dummies q1_q2" = "ok", "ring collector" = "ok" }
contains = { "group q1_q2" = "distance 0.005 um" }

[[case]]
name = "centroid_hand_calculation"
about = "one Q2 unit dropped, E2 centroid = 16.750 - 6.7/7 = 15.793 um"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", drop = [[3, 2]] }
config = "pnp_centroid"
expect = { "group q1_q2" = "FAIL" }
contains = { "group q1_q2" = "E1 (1 unit) at (16.750, 16.750), E2 (7 units) at (15.793, 16.750), distance 0.957 um exceeds 0.010 um" }

[[case]]
name = "order_e1_e2"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", shift = [{ site = [2, 2], by = [0.015, 0.0] }] }
config = "pnp_centroid"
expect = { "group q1_q2" = "FAIL" }
contains = { "group q1_q2" = "distance 0.015 um exceeds" }

[[case]]
name = "order_e2_e1"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", shift = [{ site = [2, 2], by = [0.015, 0.0] }] }
config = "pnp_centroid_reversed"
expect = { "group q1_q2" = "FAIL" }
contains = { "group q1_q2" = "E2 (8 units) at (16.750, 16.750), E1 (1 unit) at (16.765, 16.750), distance 0.015 um exceeds" }

[[case]]
name = "worst_pair_in_order"
about = "E1 at +0.006 um and B at -0.006 um: E1 to E2 and E2 to B pass, E1 to B fails"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", shift_net = { E1 = [0.006, 0.0], B = [-0.006, 0.0] } }
config = "pnp_three_nets"
expect = { "group q1_q2_b" = "FAIL" }
contains = { "group q1_q2_b" = "largest distance 0.012 um (E1 to B) exceeds 0.010 um" }

[[case]]
name = "worst_pair_reordered"
about = "the same array with E2 first, so comparing against the first net alone would find 0.006 um"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", shift_net = { E1 = [0.006, 0.0], B = [-0.006, 0.0] } }
config = "pnp_three_nets_reordered"
expect = { "group q1_q2_b" = "FAIL" }
contains = { "group q1_q2_b" = "largest distance 0.012 um (B to E1) exceeds 0.010 um" }

[[case]]
name = "dummy_missing"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", drop = [[0, 4]] }
config = "pnp"
expect = { "group q1_q2" = "ok", "dummies q1_q2" = "FAIL", "ring collector" = "ok" }
contains = { "dummies q1_q2" = "1 site without a device at (3.350, 30.150); 1 ring on a 5 x 5 grid at 6.700 x 6.700 um pitch, 15 of 16 sites hold dummies" }

[[case]]
name = "dummy_wrong_size"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", resize = [{ site = [4, 0], size = [3.4, 3.0] }] }
config = "pnp"
expect = { "group q1_q2" = "ok", "dummies q1_q2" = "FAIL", "ring collector" = "ok" }
contains = { "dummies q1_q2" = "dummy at (30.150, 3.350) is 3.400 x 3.000 um, the active unit is 3.400 x 3.400 um" }

[[case]]
name = "dummy_off_grid"
about = "an extra dummy placed left of the array, off the grid and outside the collector mesh"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", extra = [[-4.0, 16.75]] }
config = "pnp"
expect = { "group q1_q2" = "ok", "dummies q1_q2" = "FAIL", "ring collector" = "FAIL" }
contains = { "dummies q1_q2" = "dummy at (-4.000, 16.750) is off the grid", "ring collector" = "1 of 26 pnp_emitter shapes outside every hole" }

[[case]]
name = "dummy_off_grid_right"
about = "the same extra dummy right of the array, so the lattice is fitted from the other end"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", extra = [[37.5, 16.75]] }
config = "pnp"
expect = { "group q1_q2" = "ok", "dummies q1_q2" = "FAIL", "ring collector" = "FAIL" }
contains = { "dummies q1_q2" = "dummy at (37.500, 16.750) is off the grid; 1 ring on a 5 x 5 grid at 6.700 x 6.700 um pitch, 16 of 16 sites hold dummies" }

[[case]]
name = "active_wrong_size"
about = "the Q2 emitter at (+1, +1) pitch 0.1 um narrower, so its weight drops and E2 moves by -0.34 x 6.7 / 92.14 = -0.0247 um in x and y"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", resize = [{ site = [3, 3], size = [3.3, 3.4] }] }
config = "pnp"
expect = { "group q1_q2" = "FAIL", "dummies q1_q2" = "FAIL", "ring collector" = "ok" }
contains = { "group q1_q2" = "E2 (8 units) at (16.725, 16.725), distance 0.035 um exceeds", "dummies q1_q2" = "active at (23.450, 23.450) is 3.300 x 3.400 um, the active unit is 3.400 x 3.400 um" }

[[case]]
name = "dummy_extra_ring"
about = "a 7 x 7 array checked against one declared ring"
cell = "pnp_cc8_l"
draw = { kind = "pnp_array", rings = 2 }
config = "pnp"
expect = { "group q1_q2" = "ok", "dummies q1_q2" = "FAIL", "ring collector" = "ok" }
contains = { "dummies q1_q2" = "2 rings found around the 3 x 3 block, 1 declared; 2 rings on a 7 x 7 grid at 6.700 x 6.700 um pitch, 40 of 40 sites hold dummies, 16 declared" }

[[case]]
name = "dummy_ring_short"
about = "a 5 x 5 array checked against two declared rings"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", rings = 1 }
config = "pnp_two_rings"
expect = { "group q1_q2" = "ok", "dummies q1_q2" = "FAIL" }
contains = { "dummies q1_q2" = "1 ring found around the 3 x 3 block, 2 declared; 1 ring on a 5 x 5 grid at 6.700 x 6.700 um pitch, 16 of 16 sites hold dummies, 40 declared" }

[[case]]
name = "label_missing"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", omit_labels = ["E2"] }
config = "pnp"
expect = { "group q1_q2" = "FAIL", "dummies q1_q2" = "FAIL", "ring collector" = "ok" }
contains = { "group q1_q2" = "net E2 has no label", "dummies q1_q2" = "8 pnp_emitters on an unlabelled net, first at" }

[[case]]
name = "label_floating"
about = "the E2 label placed away from every conductor"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", float_labels = ["E2"] }
config = "pnp"
expect = { "group q1_q2" = "FAIL", "dummies q1_q2" = "FAIL", "ring collector" = "ok" }
contains = { "group q1_q2" = "label E2 on met2 datatype 5 touches no conductor" }

[[case]]
name = "subcell_labels_ignored"
about = "the unit cell labels its emitter, which must not name or short the nets of the array"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", unit_label = "EMITTER" }
config = "pnp"
expect = { "group q1_q2" = "ok", "dummies q1_q2" = "ok", "ring collector" = "ok" }

[[case]]
name = "nets_shorted"
about = "a via joins the E1 emitter to the E2 plate"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", short_e1 = true }
config = "pnp"
expect = { "group q1_q2" = "FAIL", "dummies q1_q2" = "ok", "ring collector" = "ok" }
contains = { "group q1_q2" = "net E1 is shorted to E2, net E2 is shorted to E1, E1 (9 units) at (16.750, 16.750), E2 (9 units) at (16.750, 16.750)" }

[[case]]
name = "layer_absent"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", omit = ["psdm"] }
config = "pnp"
expect = { "group q1_q2" = "FAIL", "dummies q1_q2" = "FAIL", "ring collector" = "FAIL" }
contains = { "group q1_q2" = "layer psdm (94/20) is absent, so no pnp_emitter can be found", "ring collector" = "layer psdm (94/20) is absent" }

[[case]]
name = "collector_gap"
about = "a 0.005 um slot through the outer collector wall"
cell = "pnp_cc8_m"
draw = { kind = "pnp_array", collector_gap = 0.005 }
config = "pnp"
expect = { "group q1_q2" = "ok", "dummies q1_q2" = "ok", "ring collector" = "FAIL" }
contains = { "ring collector" = "is not a closed loop around pnp_emitter and pnp_base (1 of 25 pnp_emitter shapes outside every hole; 1 of 25 pnp_base shapes outside every hole)" }

[[case]]
name = "top_cell_missing"
cell = "pnp_cc8_m"
top = "pnp_cc8_x"
draw = { kind = "pnp_array" }
config = "pnp"
expect = { "cell" = "FAIL", "group q1_q2" = "FAIL", "dummies q1_q2" = "FAIL", "ring collector" = "FAIL" }
contains = { "cell" = "has no cell pnp_cc8_m (top cells: pnp_cc8_x)", "ring collector" = "not checked" }

# Guard rings

[[case]]
name = "ptap_closed"
cell = "guard_ptap_m"
draw = { kind = "guard_ring", ring = "ptap", opening = 20.0 }
config = "ptap_20"
expect = { "ring ring" = "ok" }
contains = { "ring ring" = "ptap is a closed loop around the 20.00 x 20.00 um opening" }

[[case]]
name = "ptap_gap"
about = "a one-grid slot through the tap"
cell = "guard_ptap_m"
draw = { kind = "guard_ring", ring = "ptap", opening = 20.0, gap = 0.005 }
config = "ptap_20"
expect = { "ring ring" = "FAIL" }
contains = { "ring ring" = "is not a closed loop around the 20.00 x 20.00 um opening" }

[[case]]
name = "ptap_implant_gap"
about = "the tap is closed but the p implant over it has a one-grid slot"
cell = "guard_ptap_m"
draw = { kind = "guard_ring", ring = "ptap", opening = 20.0, gap = 0.005, gap_layer = "psdm" }
config = "ptap_20"
expect = { "ring ring" = "FAIL" }
contains = { "ring ring" = "is not a closed loop" }

[[case]]
name = "ptap_opening_small"
about = "a closed 20 um ring declared to enclose 21 um"
cell = "guard_ptap_m"
draw = { kind = "guard_ring", ring = "ptap", opening = 20.0 }
config = "ptap_21"
expect = { "ring ring" = "FAIL" }
contains = { "ring ring" = "is not a closed loop around the 21.00 x 21.00 um opening (the opening is not inside a hole of ptap)" }

[[case]]
name = "ptap_layer_absent"
about = "a p-tap ring drawn without its p implant"
cell = "guard_ptap_m"
draw = { kind = "guard_ring", ring = "ptap", opening = 20.0, omit = ["psdm"] }
config = "ptap_20"
expect = { "ring ring" = "FAIL" }
contains = { "ring ring" = "is not a closed loop around the 20.00 x 20.00 um opening (layer psdm (94/20) is absent)" }

[[case]]
name = "nwell_closed"
cell = "guard_nwell_m"
draw = { kind = "guard_ring", ring = "nwell", opening = 20.0 }
config = "nwell_20"
expect = { "ring nwell" = "ok", "ring ntap" = "ok" }

[[case]]
name = "nwell_gap"
about = "a one-grid slot through the n-well only"
cell = "guard_nwell_m"
draw = { kind = "guard_ring", ring = "nwell", opening = 20.0, gap = 0.005 }
config = "nwell_20"
expect = { "ring nwell" = "FAIL", "ring ntap" = "ok" }
contains = { "ring nwell" = "is not a closed loop around the 20.00 x 20.00 um opening (nwell has no hole)" }

# Rings on their port's net

[[case]]
name = "ptap_on_net"
cell = "guard_ptap_m"
draw = { kind = "guard_ring", ring = "ptap", opening = 20.0 }
config = "ptap_20_net"
expect = { "ring ring" = "ok" }
contains = { "ring ring" = "ptap is a closed loop on net VSS around the 20.00 x 20.00 um opening" }

[[case]]
name = "ptap_wrong_label"
about = "the ring is labelled GND where VSS is declared"
cell = "guard_ptap_m"
draw = { kind = "guard_ring", ring = "ptap", opening = 20.0, label = "GND" }
config = "ptap_20_net"
expect = { "ring ring" = "FAIL" }
contains = { "ring ring" = "carries no VSS label" }

[[case]]
name = "ptap_no_contact"
about = "the label sits on local interconnect that no contact joins to the tap"
cell = "guard_ptap_m"
draw = { kind = "guard_ring", ring = "ptap", opening = 20.0, licon = false }
config = "ptap_20_net"
expect = { "ring ring" = "FAIL" }
contains = { "ring ring" = "has 1 piece off net VSS" }

[[case]]
name = "ntap_on_net"
cell = "guard_nwell_m"
draw = { kind = "guard_ring", ring = "nwell", opening = 20.0 }
config = "nwell_20_net"
expect = { "ring ntap" = "ok" }
contains = { "ring ntap" = "ntap is a closed loop on net VDD around the 20.00 x 20.00 um opening" }

[[case]]
name = "ntap_no_contact"
about = "the n-tap ring with its label on local interconnect that no contact joins to it"
cell = "guard_nwell_m"
draw = { kind = "guard_ring", ring = "nwell", opening = 20.0, licon = false }
config = "nwell_20_net"
expect = { "ring ntap" = "FAIL" }
contains = { "ring ntap" = "has 1 piece off net VDD" }
