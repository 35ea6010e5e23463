* {{ cell }}: {{ kind }} guard ring, rendered by belcell from guard_ring.spice.j2
.subckt {{ cell }} {{ port }}
.ends {{ cell }}
