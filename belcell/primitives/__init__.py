# Primitive cells

from belcell.primitives import guard, mirror, pnp

# Modules that declare SIZES, and BENCH with bench_deck() where a row judges them
MODULES = (pnp, guard, mirror)

CELLS = {size.name: size for module in MODULES for size in module.SIZES}
