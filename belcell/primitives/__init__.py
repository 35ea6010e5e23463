# Primitive cells

from belcell.primitives import diffpair, guard, ladder, mim, mirror, pnp

# Modules that declare SIZES, and BENCH with bench_deck() where a row judges them
MODULES = (pnp, guard, diffpair, mirror, ladder, mim)

CELLS = {size.name: size for module in MODULES for size in module.SIZES}
