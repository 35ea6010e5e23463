# Block declarations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Block:
    """A block that the build draws, writes and renders benches for.

    layout is None while the block exists on the schematic only. Each bench is a
    function deck(kit, netlist) whose deck the build writes to
    build/benches/NAME/BENCH.sp.
    """

    name: str
    ports: tuple
    schematic: object
    layout: object = None
    benches: dict = field(default_factory=dict)
