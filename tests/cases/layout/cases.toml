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

[config.pair]
group = [{ name = "pair", kind = "mos_gate", terminals = ["gate", "source_drain"], members = { inp = ["INP", "D1"], inn = ["INN", "D2"] }, shared = ["S"], dummy_net = "S", dummy_ends = 1 }]
ring = [{ name = "ntap", layer = "ntap", net = "S", protects = ["mos_gate"] }]

[config.pair_two_ends]
group = [{ name = "pair", kind = "mos_gate", terminals = ["gate", "source_drain"], members = { inp = ["INP", "D1"], inn = ["INN", "D2"] }, shared = ["S"], dummy_net = "S", dummy_ends = 2 }]

[config.pair_reversed]
group = [{ name = "pair", kind = "mos_gate", terminals = ["gate", "source_drain"], members = { inn = ["INN", "D2"], inp = ["INP", "D1"] }, shared = ["S"], dummy_net = "S", dummy_ends = 1 }]

[config.pair_unknown_pattern]
group = [{ name = "pair", kind = "mos_gate", terminals = ["gate", "source_drain"], members = { inp = ["INP", "D1"], inn = ["INN", "D2"], other = ["Q*"] }, shared = ["S"], dummy_net = "S", dummy_ends = 1 }]

[config.pair_extra_member]
group = [{ name = "pair", kind = "mos_gate", terminals = ["gate", "source_drain"], members = { inp = ["INP", "D1"], inn = ["INN", "D2"], cross = ["INP", "D2"] }, shared = ["S"], dummy_net = "S", dummy_ends = 1 }]

[config.pair_gate_only]
group = [{ name = "pair", kind = "mos_gate", terminals = ["gate"], members = { inp = ["INP"], inn = ["INN"] }, dummy_net = "S", dummy_ends = 1 }]

[config.pair_overlap]
group = [{ name = "pair", kind = "mos_gate", terminals = ["gate"], members = { inp = ["INP"], inn = ["INN"], either = ["IN*"] }, dummy_net = "S", dummy_ends = 1 }]

[config.mirror]
group = [
    { name = "bottom", kind = "mos_gate", terminals = ["gate", "source_drain"], members = { input = ["XIN"], output = ["XOUT"] }, shared = ["S", "IN"], dummy_net = "S", dummy_ends = 1 },
    { name = "cascode", kind = "mos_gate", terminals = ["gate", "source_drain"], members = { input = ["XIN", "IN"], output = ["XOUT", "OUT"] }, shared = ["VB"], dummy_net = "S", dummy_ends = 1 },
]
ring = [{ name = "ntap", layer = "ntap", net = "S", protects = ["mos_gate"] }]

[config.ladder]
group = [{ name = "strings", kind = "resistor_body", terminals = ["heads"], members = { string1 = ["R1_*"], string2 = ["R2_*"], string3 = ["R3_*"] }, dummy_net = "VSS", dummy_ends = 1 }]
ring = [{ name = "ptap", layer = "ptap", net = "VSS", protects = ["resistor_body"] }]

[config.ladder_two]
group = [{ name = "strings", kind = "resistor_body", terminals = ["heads"], members = { string1 = ["R1_*"], string2 = ["R2_*"] }, dummy_net = "VSS", dummy_ends = 1 }]

[config.ladder_one]
group = [{ name = "string", kind = "resistor_body", terminals = ["heads"], members = { string1 = ["R1_*"] }, dummy_net = "VSS", dummy_ends = 1 }]

[config.ladder_reordered]
group = [{ name = "strings", kind = "resistor_body", terminals = ["heads"], members = { string2 = ["R2_*"], string3 = ["R3_*"], string1 = ["R1_*"] }, dummy_net = "VSS", dummy_ends = 1 }]

[config.mim]
group = [{ name = "units", kind = "mim_top", terminals = ["top"], members = { active = ["T*"] }, dummy_net = "B", active_block = [2, 2], dummy_rings = 1 }]
ring = [{ name = "ptap", layer = "ptap", net = "VSS", protects = ["mim_top"] }]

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

# Differential pair rows
# Fingers sit at x = (index + 0.5) * 2.0 um with gates 0.5 um long and 2.0 um wide,
# so a row's gates are centred on y = 1.000 um and a second row on y = 15.000 um.

[[case]]
name = "pair_good"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair" }
config = "pair"
expect = { "group pair" = "ok", "dummies pair" = "ok", "ring ntap" = "ok" }
contains = { "group pair" = "inp (2 units) at (6.000, 1.000), inn (2 units) at (6.000, 1.000), distance 0.000 um", "dummies pair" = "row of 6 sites along x at 2.000 um pitch: 1 dummy, 4 actives, 1 dummy", "ring ntap" = "ntap is a closed loop on net S around 6 mos_gate shapes in 1 hole" }

[[case]]
name = "pair_gate_only"
about = "the same row grouped by gate nets alone"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair" }
config = "pair_gate_only"
expect = { "group pair" = "ok", "dummies pair" = "ok" }
contains = { "group pair" = "inp (2 units) at (6.000, 1.000), inn (2 units) at (6.000, 1.000), distance 0.000 um" }

[[case]]
name = "pair_centroid_past_limit"
about = "both INP gates moved by 0.011 um"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair", shift_letters = { A = [0.011, 0.0] } }
config = "pair"
expect = { "group pair" = "FAIL", "dummies pair" = "FAIL", "ring ntap" = "ok" }
contains = { "group pair" = "inp (2 units) at (6.011, 1.000), inn (2 units) at (6.000, 1.000), distance 0.011 um exceeds 0.010 um", "dummies pair" = "active at (3.011, 1.000) is off the row's pitch" }

[[case]]
name = "pair_centroid_within_limit"
about = "both INP gates moved by 0.009 um, which passes the centroid but leaves the row's pitch"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair", shift_letters = { A = [0.009, 0.0] } }
config = "pair"
expect = { "group pair" = "ok", "dummies pair" = "FAIL", "ring ntap" = "ok" }
contains = { "group pair" = "inp (2 units) at (6.009, 1.000), inn (2 units) at (6.000, 1.000), distance 0.009 um" }

[[case]]
name = "pair_centroid_members_reversed"
about = "the 0.011 um case with inn listed first"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair", shift_letters = { A = [0.011, 0.0] } }
config = "pair_reversed"
expect = { "group pair" = "FAIL", "dummies pair" = "FAIL" }
contains = { "group pair" = "inn (2 units) at (6.000, 1.000), inp (2 units) at (6.011, 1.000), distance 0.011 um exceeds 0.010 um" }

[[case]]
name = "pair_hand_calculation"
about = "AABB order: INP gates at 3 and 5 um, INN gates at 7 and 9 um, so the centroids are two pitches apart"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DAaBbD"], legend = "pair" }
config = "pair"
expect = { "group pair" = "FAIL", "dummies pair" = "ok", "ring ntap" = "ok" }
contains = { "group pair" = "inp (2 units) at (4.000, 1.000), inn (2 units) at (8.000, 1.000), distance 4.000 um exceeds 0.010 um" }

[[case]]
name = "pair_dummy_missing_left"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["ABbaD"], legend = "pair" }
config = "pair"
expect = { "group pair" = "ok", "dummies pair" = "FAIL", "ring ntap" = "ok" }
contains = { "dummies pair" = "0 dummies at the left end, 1 declared; row of 5 sites along x at 2.000 um pitch: 0 dummies, 4 actives, 1 dummy" }

[[case]]
name = "pair_dummy_missing_right"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABba"], legend = "pair" }
config = "pair"
expect = { "group pair" = "ok", "dummies pair" = "FAIL", "ring ntap" = "ok" }
contains = { "dummies pair" = "0 dummies at the right end, 1 declared; row of 5 sites along x at 2.000 um pitch: 1 dummy, 4 actives, 0 dummies" }

[[case]]
name = "pair_dummy_ends_short"
about = "one dummy at each end where two are declared"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair" }
config = "pair_two_ends"
expect = { "group pair" = "ok", "dummies pair" = "FAIL" }
contains = { "dummies pair" = "1 dummy at the left end, 2 declared; 1 dummy at the right end, 2 declared" }

[[case]]
name = "pair_dummy_ends_two"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DDABbaDD"], legend = "pair" }
config = "pair_two_ends"
expect = { "group pair" = "ok", "dummies pair" = "ok" }
contains = { "dummies pair" = "row of 8 sites along x at 2.000 um pitch: 2 dummies, 4 actives, 2 dummies" }

[[case]]
name = "pair_dummy_other_size"
about = "the left dummy's gate is 0.6 um long"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair", lengths = [{ finger = [0, 0], length = 0.6 }] }
config = "pair"
expect = { "group pair" = "ok", "dummies pair" = "FAIL", "ring ntap" = "ok" }
contains = { "dummies pair" = "dummy at (1.000, 1.000) is 0.600 x 2.000 um, the active unit is 0.500 x 2.000 um" }

[[case]]
name = "pair_active_other_size"
about = "one INP gate 0.6 um long weighs 1.2 against 1.0, so inp moves to (3 x 1.2 + 9 x 1.0) / 2.2 = 5.727 um"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair", lengths = [{ finger = [0, 1], length = 0.6 }] }
config = "pair"
expect = { "group pair" = "FAIL", "dummies pair" = "FAIL", "ring ntap" = "ok" }
contains = { "group pair" = "inp (2 units) at (5.727, 1.000), inn (2 units) at (6.000, 1.000), distance 0.273 um exceeds", "dummies pair" = "active at (3.000, 1.000) is 0.600 x 2.000 um, the active unit is 0.500 x 2.000 um" }

[[case]]
name = "pair_dummy_off_pitch"
about = "the left dummy's gate moved by 0.020 um"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair", shift = [{ finger = [0, 0], by = [0.02, 0.0] }] }
config = "pair"
expect = { "group pair" = "ok", "dummies pair" = "FAIL", "ring ntap" = "ok" }
contains = { "dummies pair" = "dummy at (1.020, 1.000) is off the row's pitch; 0 dummies at the left end, 1 declared" }

[[case]]
name = "pair_dummy_off_pitch_right"
about = "the right dummy's gate moved by 0.020 um, so the pitch is fitted from the other end"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair", shift = [{ finger = [0, 5], by = [0.02, 0.0] }] }
config = "pair"
expect = { "group pair" = "ok", "dummies pair" = "FAIL", "ring ntap" = "ok" }
contains = { "dummies pair" = "dummy at (11.020, 1.000) is off the row's pitch; 0 dummies at the right end, 1 declared; row of 5 sites along x at 2.000 um pitch: 1 dummy, 4 actives, 0 dummies" }

[[case]]
name = "pair_member_overlap"
about = "a third member IN* that every gate also fits"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair" }
config = "pair_overlap"
expect = { "group pair" = "FAIL", "dummies pair" = "FAIL" }
contains = { "group pair" = "mos_gate at (3.000, 1.000) fits members inp and either; mos_gate at (5.000, 1.000) fits members inn and either" }

[[case]]
name = "pair_two_rows"
about = "the same row drawn twice: the centroids coincide, but the actives are on two rows"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD", "DABbaD"], legend = "pair" }
config = "pair"
expect = { "group pair" = "ok", "dummies pair" = "FAIL", "ring ntap" = "ok" }
contains = { "group pair" = "inp (4 units) at (6.000, 8.000)", "dummies pair" = "the actives lie in 2 rows and 4 columns, not in one row" }

[[case]]
name = "pair_stray_row"
about = "a finger with gate INP and drain D2 on a second row"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD", "X"], legend = "pair" }
config = "pair"
expect = { "group pair" = "FAIL", "dummies pair" = "ok", "ring ntap" = "ok" }
contains = { "group pair" = "1 mos_gate on nets D2, INP, S, first at (1.000, 15.000), is neither active in a group nor a dummy; inp (2 units) at (6.000, 1.000)" }

[[case]]
name = "pair_stray_in_row"
about = "the same finger between the last active and the right dummy"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaXD"], legend = "pair" }
config = "pair"
expect = { "group pair" = "FAIL", "dummies pair" = "FAIL", "ring ntap" = "ok" }
contains = { "dummies pair" = "mos_gate on nets D2, INP, S at (11.000, 1.000) sits at the right end" }

[[case]]
name = "pair_label_missing"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair", omit_labels = ["INN"] }
config = "pair"
expect = { "group pair" = "FAIL", "dummies pair" = "FAIL", "ring ntap" = "ok" }
contains = { "group pair" = "net INN has no label", "dummies pair" = "mos_gate on nets D2, S and an unlabelled net at (5.000, 1.000) lies between the actives" }

[[case]]
name = "pair_label_floating"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair", float_labels = ["INP"] }
config = "pair"
expect = { "group pair" = "FAIL", "dummies pair" = "FAIL", "ring ntap" = "ok" }
contains = { "group pair" = "label INP on met2 datatype 5 touches no conductor" }

[[case]]
name = "pair_layer_absent"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair", omit = ["poly"] }
config = "pair"
expect = { "group pair" = "FAIL", "dummies pair" = "FAIL", "ring ntap" = "FAIL" }
contains = { "group pair" = "layer poly (66/20) is absent, so no mos_gate can be found", "dummies pair" = "not checked, because layer poly (66/20) is absent", "ring ntap" = "found no mos_gate shape to protect (layer poly (66/20) is absent)" }

[[case]]
name = "pair_unknown_pattern"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair" }
config = "pair_unknown_pattern"
expect = { "group pair" = "FAIL", "dummies pair" = "ok" }
contains = { "group pair" = "pattern Q* of member other matches no label; member other has no mos_gate" }

[[case]]
name = "pair_member_without_device"
about = "a member INP with D2 that no finger has"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair" }
config = "pair_extra_member"
expect = { "group pair" = "FAIL", "dummies pair" = "ok" }
contains = { "group pair" = "member cross has no mos_gate; inp (2 units) at (6.000, 1.000), inn (2 units) at (6.000, 1.000)" }

[[case]]
name = "pair_ring_gap"
about = "a 0.005 um slot through the n-tap ring"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair", ring_gap = 0.005 }
config = "pair"
expect = { "group pair" = "ok", "dummies pair" = "ok", "ring ntap" = "FAIL" }
contains = { "ring ntap" = "is not a closed loop around mos_gate (ntap has no hole)" }

[[case]]
name = "pair_ring_off_net"
about = "the n-tap ring is not tied to S"
cell = "diffpair_m"
draw = { kind = "mos_rows", rows = ["DABbaD"], legend = "pair", tie_ring = false }
config = "pair"
expect = { "group pair" = "ok", "dummies pair" = "ok", "ring ntap" = "FAIL" }
contains = { "ring ntap" = "has 1 piece off net S" }

# Cascode mirror rows

[[case]]
name = "mirror_good"
cell = "cascode_mirror_m"
draw = { kind = "mos_rows", rows = ["DABBAD", "DCEECD"], legend = "mirror" }
config = "mirror"
expect = { "group bottom" = "ok", "dummies bottom" = "ok", "group cascode" = "ok", "dummies cascode" = "ok", "ring ntap" = "ok" }
contains = { "group bottom" = "input (2 units) at (6.000, 1.000), output (2 units) at (6.000, 1.000), distance 0.000 um", "group cascode" = "input (2 units) at (6.000, 15.000), output (2 units) at (6.000, 15.000), distance 0.000 um", "dummies cascode" = "row of 6 sites along x at 2.000 um pitch: 1 dummy, 4 actives, 1 dummy", "ring ntap" = "around 12 mos_gate shapes in 1 hole" }

[[case]]
name = "mirror_cascode_past_limit"
about = "the cascode input gates moved by 0.011 um; the bottom row stays"
cell = "cascode_mirror_m"
draw = { kind = "mos_rows", rows = ["DABBAD", "DCEECD"], legend = "mirror", shift_letters = { C = [0.011, 0.0] } }
config = "mirror"
expect = { "group bottom" = "ok", "dummies bottom" = "ok", "group cascode" = "FAIL", "dummies cascode" = "FAIL", "ring ntap" = "ok" }
contains = { "group cascode" = "input (2 units) at (6.011, 15.000), output (2 units) at (6.000, 15.000), distance 0.011 um exceeds 0.010 um", "dummies cascode" = "active at (3.011, 15.000) is off the row's pitch" }

[[case]]
name = "mirror_cascode_within_limit"
about = "the cascode input gates moved by 0.009 um, which passes the centroid but leaves the row's pitch"
cell = "cascode_mirror_m"
draw = { kind = "mos_rows", rows = ["DABBAD", "DCEECD"], legend = "mirror", shift_letters = { C = [0.009, 0.0] } }
config = "mirror"
expect = { "group bottom" = "ok", "dummies bottom" = "ok", "group cascode" = "ok", "dummies cascode" = "FAIL", "ring ntap" = "ok" }
contains = { "group cascode" = "distance 0.009 um" }

[[case]]
name = "mirror_cascode_dummy_missing"
cell = "cascode_mirror_m"
draw = { kind = "mos_rows", rows = ["DABBAD", "CEECD"], legend = "mirror" }
config = "mirror"
expect = { "group bottom" = "ok", "dummies bottom" = "ok", "group cascode" = "ok", "dummies cascode" = "FAIL", "ring ntap" = "ok" }
contains = { "dummies cascode" = "0 dummies at the left end, 1 declared; row of 5 sites along x at 2.000 um pitch" }

[[case]]
name = "mirror_stray_reported_once"
about = "a third row holds a finger from XIN to OUT, which the first group of the kind reports and the second leaves"
cell = "cascode_mirror_m"
draw = { kind = "mos_rows", rows = ["DABBAD", "DCEECD", "X"], legend = "mirror" }
config = "mirror"
expect = { "group bottom" = "FAIL", "dummies bottom" = "ok", "group cascode" = "ok", "dummies cascode" = "ok", "ring ntap" = "ok" }
contains = { "group bottom" = "1 mos_gate on nets IN, OUT, XIN, first at (1.000, 29.000), is neither active in a group nor a dummy" }

# Resistor ladder rows
# Bars sit at x = (index + 0.5) * 2.0 um with bodies 1.0 um wide from y = 0 to 4 um.

[[case]]
name = "ladder_good"
about = "three strings of four units in the order A B C C B A A B C C B A; a body that conducted would short each unit's heads"
cell = "res_ladder_m"
draw = { kind = "resistor_row", order = "DABCCBAABCCBAD" }
config = "ladder"
expect = { "group strings" = "ok", "dummies strings" = "ok", "ring ptap" = "ok" }
contains = { "group strings" = "string1 (4 units) at (14.000, 2.000), string2 (4 units) at (14.000, 2.000), string3 (4 units) at (14.000, 2.000), largest distance 0.000 um (string1 to string2)", "dummies strings" = "row of 14 sites along x at 2.000 um pitch: 1 dummy, 12 actives, 1 dummy", "ring ptap" = "ptap is a closed loop on net VSS around 14 resistor_body shapes in 1 hole" }

[[case]]
name = "ladder_worst_pair"
about = "string1 at +0.006 um and string3 at -0.006 um: each against string2 passes, string1 to string3 fails"
cell = "res_ladder_m"
draw = { kind = "resistor_row", order = "DABCCBAABCCBAD", shift_letters = { A = [0.006, 0.0], C = [-0.006, 0.0] } }
config = "ladder"
expect = { "group strings" = "FAIL", "dummies strings" = "FAIL", "ring ptap" = "ok" }
contains = { "group strings" = "largest distance 0.012 um (string1 to string3) exceeds 0.010 um" }

[[case]]
name = "ladder_worst_pair_reordered"
about = "the same ladder with string2 first, so comparing against the first member alone would find 0.006 um"
cell = "res_ladder_m"
draw = { kind = "resistor_row", order = "DABCCBAABCCBAD", shift_letters = { A = [0.006, 0.0], C = [-0.006, 0.0] } }
config = "ladder_reordered"
expect = { "group strings" = "FAIL", "dummies strings" = "FAIL" }
contains = { "group strings" = "largest distance 0.012 um (string3 to string1) exceeds 0.010 um" }

[[case]]
name = "ladder_centroid_past_limit"
cell = "res_ladder_s"
draw = { kind = "resistor_row", order = "DABBAD", shift_letters = { A = [0.011, 0.0] } }
config = "ladder_two"
expect = { "group strings" = "FAIL", "dummies strings" = "FAIL" }
contains = { "group strings" = "string1 (2 units) at (6.011, 2.000), string2 (2 units) at (6.000, 2.000), distance 0.011 um exceeds 0.010 um" }

[[case]]
name = "ladder_centroid_within_limit"
cell = "res_ladder_s"
draw = { kind = "resistor_row", order = "DABBAD", shift_letters = { A = [0.009, 0.0] } }
config = "ladder_two"
expect = { "group strings" = "ok", "dummies strings" = "FAIL" }
contains = { "group strings" = "string1 (2 units) at (6.009, 2.000), string2 (2 units) at (6.000, 2.000), distance 0.009 um" }

[[case]]
name = "ladder_hand_calculation"
about = "order A B A B: string1 at (3 + 7) / 2 = 5 um, string2 at (5 + 9) / 2 = 7 um"
cell = "res_ladder_s"
draw = { kind = "resistor_row", order = "DABABD" }
config = "ladder_two"
expect = { "group strings" = "FAIL", "dummies strings" = "ok" }
contains = { "group strings" = "string1 (2 units) at (5.000, 2.000), string2 (2 units) at (7.000, 2.000), distance 2.000 um exceeds 0.010 um" }

[[case]]
name = "ladder_one_string"
about = "one string of four units held against its two dummies"
cell = "res_ladder_s"
draw = { kind = "resistor_row", order = "DAAAAD" }
config = "ladder_one"
expect = { "group string" = "ok", "dummies string" = "ok" }
contains = { "group string" = "string1 (4 units) at (6.000, 2.000), dummies (2 units) at (6.000, 2.000), distance 0.000 um" }

[[case]]
name = "ladder_one_string_uneven"
about = "a second dummy on the right: the dummies centre on (1 + 11 + 13) / 3 = 8.333 um"
cell = "res_ladder_s"
draw = { kind = "resistor_row", order = "DAAAADD" }
config = "ladder_one"
expect = { "group string" = "FAIL", "dummies string" = "FAIL" }
contains = { "group string" = "string1 (4 units) at (6.000, 2.000), dummies (3 units) at (8.333, 2.000), distance 2.333 um exceeds 0.010 um", "dummies string" = "2 dummies at the right end, 1 declared" }

[[case]]
name = "ladder_dummy_missing_right"
cell = "res_ladder_m"
draw = { kind = "resistor_row", order = "DABCCBAABCCBA" }
config = "ladder"
expect = { "group strings" = "ok", "dummies strings" = "FAIL", "ring ptap" = "ok" }
contains = { "dummies strings" = "0 dummies at the right end, 1 declared; row of 13 sites along x at 2.000 um pitch: 1 dummy, 12 actives, 0 dummies" }

[[case]]
name = "ladder_dummy_other_size"
about = "the left dummy's body is 3.5 um long"
cell = "res_ladder_m"
draw = { kind = "resistor_row", order = "DABCCBAABCCBAD", lengths = [{ bar = 0, length = 3.5 }] }
config = "ladder"
expect = { "group strings" = "ok", "dummies strings" = "FAIL", "ring ptap" = "ok" }
contains = { "dummies strings" = "dummy at (1.000, 1.750) is 1.000 x 3.500 um, the active unit is 1.000 x 4.000 um" }

[[case]]
name = "ladder_unit_between_strings"
about = "the second unit of string1 runs from R1_2 to R2_1"
cell = "res_ladder_m"
draw = { kind = "resistor_row", order = "DABCCBAABCCBAD", heads = { "6" = ["R1_2", "R2_1"] } }
config = "ladder"
expect = { "group strings" = "FAIL", "dummies strings" = "FAIL", "ring ptap" = "ok" }
contains = { "group strings" = "1 resistor_body on nets R1_2, R2_1, first at (13.000, 2.000), is neither active in a group nor a dummy", "dummies strings" = "resistor_body on nets R1_2, R2_1 at (13.000, 2.000) lies between the actives" }

[[case]]
name = "ladder_label_missing"
cell = "res_ladder_m"
draw = { kind = "resistor_row", order = "DABCCBAABCCBAD", omit_labels = ["R3_2"] }
config = "ladder"
expect = { "group strings" = "FAIL", "dummies strings" = "FAIL", "ring ptap" = "ok" }
contains = { "group strings" = "1 resistor_body on net R3_1 and an unlabelled net, first at (9.000, 2.000), is neither active in a group nor a dummy; 1 resistor_body on net R3_3 and an unlabelled net, first at (19.000, 2.000)" }

[[case]]
name = "ladder_layer_absent"
cell = "res_ladder_m"
draw = { kind = "resistor_row", order = "DABCCBAABCCBAD", omit = ["poly_res"] }
config = "ladder"
expect = { "group strings" = "FAIL", "dummies strings" = "FAIL", "ring ptap" = "FAIL" }
contains = { "group strings" = "layer poly_res (66/13) is absent, so no resistor_body can be found", "ring ptap" = "found no resistor_body shape to protect (layer poly_res (66/13) is absent)" }

[[case]]
name = "ladder_ring_gap"
cell = "res_ladder_m"
draw = { kind = "resistor_row", order = "DABCCBAABCCBAD", ring_gap = 0.005 }
config = "ladder"
expect = { "group strings" = "ok", "dummies strings" = "ok", "ring ptap" = "FAIL" }
contains = { "ring ptap" = "is not a closed loop around resistor_body (ptap has no hole)" }

# MIM arrays
# A 2 x 2 active block in one dummy ring, 4 x 4 sites at 6.0 um, centred on (12, 12).

[[case]]
name = "mim_good"
about = "every top plate reaches its port only through via3 over capm, every dummy's reaches B only through via3 beside capm"
cell = "mim_array_s"
draw = { kind = "mim_array" }
config = "mim"
expect = { "group units" = "ok", "dummies units" = "ok", "ring ptap" = "ok" }
contains = { "group units" = "active (4 units) at (12.000, 12.000), dummies (12 units) at (12.000, 12.000), distance 0.000 um", "dummies units" = "1 ring on a 4 x 4 grid at 6.000 x 6.000 um pitch, 12 of 12 sites hold dummies", "ring ptap" = "ptap is a closed loop on net VSS around 16 mim_top shapes in 1 hole" }

[[case]]
name = "mim_centroid_past_limit"
about = "one of four actives moved by 0.044 um moves their centroid by 0.011 um"
cell = "mim_array_s"
draw = { kind = "mim_array", shift = [{ site = [1, 1], by = [0.044, 0.0] }] }
config = "mim"
expect = { "group units" = "FAIL", "dummies units" = "FAIL", "ring ptap" = "ok" }
contains = { "group units" = "active (4 units) at (12.011, 12.000), dummies (12 units) at (12.000, 12.000), distance 0.011 um exceeds 0.010 um" }

[[case]]
name = "mim_centroid_within_limit"
about = "one of four actives moved by 0.036 um moves their centroid by 0.009 um"
cell = "mim_array_s"
draw = { kind = "mim_array", shift = [{ site = [1, 1], by = [0.036, 0.0] }] }
config = "mim"
expect = { "group units" = "ok", "dummies units" = "FAIL", "ring ptap" = "ok" }
contains = { "group units" = "distance 0.009 um", "dummies units" = "active at (9.036, 9.000) is off the grid" }

[[case]]
name = "mim_hand_calculation"
about = "the dummy at (3, 3) dropped: the other eleven centre on 12 + 9/11 = 12.818 um in x and y, 1.157 um from the actives"
cell = "mim_array_s"
draw = { kind = "mim_array", drop = [[0, 0]] }
config = "mim"
expect = { "group units" = "FAIL", "dummies units" = "FAIL", "ring ptap" = "ok" }
contains = { "group units" = "active (4 units) at (12.000, 12.000), dummies (11 units) at (12.818, 12.818), distance 1.157 um exceeds 0.010 um", "dummies units" = "1 site without a device at (3.000, 3.000)" }

[[case]]
name = "mim_dummy_other_size"
cell = "mim_array_s"
draw = { kind = "mim_array", resize = [{ site = [0, 3], size = [4.0, 3.8] }] }
config = "mim"
expect = { "group units" = "FAIL", "dummies units" = "FAIL", "ring ptap" = "ok" }
contains = { "dummies units" = "dummy at (3.000, 21.000) is 4.000 x 3.800 um, the active unit is 4.000 x 4.000 um" }

[[case]]
name = "mim_top_shorted"
about = "T0's top plate also has a via3 beside its capm, down to the bottom plate B"
cell = "mim_array_s"
draw = { kind = "mim_array", short = [[1, 1]] }
config = "mim"
expect = { "group units" = "FAIL", "dummies units" = "FAIL", "ring ptap" = "ok" }
contains = { "group units" = "nets B, T0 are shorted, first at" }

[[case]]
name = "mim_dummy_untied"
about = "the dummy at (3, 3) has no via3 down to B, so its top plate floats"
cell = "mim_array_s"
draw = { kind = "mim_array", untied = [[0, 0]] }
config = "mim"
expect = { "group units" = "FAIL", "dummies units" = "FAIL", "ring ptap" = "ok" }
contains = { "group units" = "1 mim_top on net B and an unlabelled net, first at (3.000, 3.000), is neither active in a group nor a dummy; active (4 units) at (12.000, 12.000), dummies (11 units) at (12.818, 12.818)", "dummies units" = "1 site around the block without a dummy at (3.000, 3.000); 1 ring on a 4 x 4 grid at 6.000 x 6.000 um pitch, 11 of 12 sites hold dummies" }

[[case]]
name = "mim_label_missing"
cell = "mim_array_s"
draw = { kind = "mim_array", omit_labels = ["T3"] }
config = "mim"
expect = { "group units" = "FAIL", "dummies units" = "FAIL", "ring ptap" = "ok" }
contains = { "group units" = "1 mim_top on net B and an unlabelled net, first at (15.000, 15.000), is neither active in a group nor a dummy" }

[[case]]
name = "mim_layer_absent"
cell = "mim_array_s"
draw = { kind = "mim_array", omit = ["capm"] }
config = "mim"
expect = { "group units" = "FAIL", "dummies units" = "FAIL", "ring ptap" = "FAIL" }
contains = { "group units" = "layer capm (89/44) is absent, so no mim_top can be found" }

[[case]]
name = "mim_ring_gap"
cell = "mim_array_s"
draw = { kind = "mim_array", ring_gap = 0.005 }
config = "mim"
expect = { "group units" = "ok", "dummies units" = "ok", "ring ptap" = "FAIL" }
contains = { "ring ptap" = "is not a closed loop around mim_top (ptap has no hole)" }
