# Sizing table in the format of python3 -m belcell.sizing.vbg2 --write, with the values of an earlier solve, as input to the comparison tests

[vbg2]
nb = 1
ra_over_r1 = 9.5685974
rb_over_r1 = 4.3974906
rc_over_r1 = 339.35282
tap = 0.77797435
divider_share = 0.05
r1_ohm = 27224.308
ra_ohm = 260498.45
rb_ohm = 119718.64
rc1_ohm = 2051216.3
rc2_ohm = 7187429.4
residual_pct = 0.12648473
