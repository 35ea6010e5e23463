# Analog blocks built from the primitives

from belcell.blocks import refpair_layout
from belcell.blocks.vfc import input_stage

# Modules that declare BLOCK
MODULES = (refpair_layout, input_stage)


def collect(modules):
    """Each module's BLOCK by name; a name declared twice is an error."""
    blocks = {}
    for module in modules:
        block = module.BLOCK
        if block.name in blocks:
            raise ValueError(f"block {block.name} is declared twice, again in {module.__name__}")
        blocks[block.name] = block
    return blocks


BLOCKS = collect(MODULES)
