* Made-up resistor whose value names a parameter that nothing sets
.subckt probe a b
r1 a b r = {nokit_rs*2}
.ends probe
