* Made-up model set for the card reader
.lib tt
.param mc_mm_switch=0 size=2
.include probe_cards.spice
.endl tt

.lib unknown
.include unknown_parameter.spice
.endl unknown
