# Primitive cells

from belcell.primitives import guard, pnp

CELLS = {size.name: size for module in (pnp, guard) for size in module.SIZES}
