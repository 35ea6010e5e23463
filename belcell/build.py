# Build layouts, schematics and benches

import argparse
import sys
from pathlib import Path

from belcell import kit as kits
from belcell import magic, tcl
from belcell.blocks import BLOCKS
from belcell.primitives import CELLS, MODULES

# Bench folder of the primitives, beside one folder a block
PRIMITIVE_BENCHES = "primitives"


def build_cell(size, out, kit):
    name = size.name
    cell = size.make()
    for folder in ("gds", "mag", "spice", "tcl"):
        (out / folder).mkdir(parents=True, exist_ok=True)

    # Paint in Magic
    layout = cell.layout(kit)
    script = tcl.script(layout, gds_path=(out / "gds" / f"{name}.gds").resolve(),
                        mag_dir=(out / "mag").resolve())
    (out / "tcl" / f"{name}.tcl").write_text(script)
    magic.run(script, out / "run" / "magic" / name, kit)

    # Write the schematic
    (out / "spice" / f"{name}.spice").write_text(cell.schematic(kit))
    bbox = layout.bbox()
    return bbox.width * bbox.height / 1e6


def bench_folder(out, name):
    """Folder of the bench decks of one block, or of the primitives."""
    return out / "benches" / name


def build_benches(out, kit):
    """Render the signoff decks; signoff swaps in its own models, corner and netlists."""
    folder = bench_folder(out, PRIMITIVE_BENCHES)
    folder.mkdir(parents=True, exist_ok=True)
    for module in MODULES:
        if not hasattr(module, "BENCH"):
            continue
        judged = [size for size in module.SIZES if size.signoff]
        if len(judged) != 1:
            raise ValueError(f"bench {module.BENCH}: {len(judged)} sizes marked for signoff, need 1")
        netlist = out / "spice" / f"{judged[0].name}.spice"
        (folder / f"{module.BENCH}.sp").write_text(module.bench_deck(judged[0], kit, netlist))


def build_block(block, out, kit):
    """Draw a block if it has a layout, and write its schematic and benches."""
    name = block.name

    # Paint in Magic and write the abstract
    if block.layout is None:
        print(f"  {name}: no layout yet, schematic and benches only", flush=True)
    else:
        for folder in ("gds", "mag", "tcl", "lef"):
            (out / folder).mkdir(parents=True, exist_ok=True)
        layout = block.layout(kit)
        script = tcl.script(layout, gds_path=(out / "gds" / f"{name}.gds").resolve(),
                            mag_dir=(out / "mag").resolve(),
                            lef_path=(out / "lef" / f"{name}.lef").resolve())
        (out / "tcl" / f"{name}.tcl").write_text(script)
        magic.run(script, out / "run" / "magic" / name, kit)
        bbox = layout.bbox()
        print(f"  {name}: drawn box {bbox.width / 1000:.1f} x {bbox.height / 1000:.1f} um, "
              f"{bbox.width * bbox.height / 1e6:.0f} um2", flush=True)

    # Write the schematic and the benches
    (out / "spice").mkdir(parents=True, exist_ok=True)
    netlist = out / "spice" / f"{name}.spice"
    netlist.write_text(block.schematic(kit))
    for bench, deck in block.benches.items():
        folder = bench_folder(out, name)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{bench}.sp").write_text(deck(kit, netlist))


def check_names(cells, blocks):
    """Refuse a name that is both a cell and a block, or a block in the primitives' bench folder."""
    shared = sorted(set(cells) & set(blocks))
    if shared:
        raise ValueError(f"names both of a cell and of a block: {' '.join(shared)}")
    if PRIMITIVE_BENCHES in blocks:
        raise ValueError(f"block {PRIMITIVE_BENCHES} would share the primitives' bench folder")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m belcell.build")
    parser.add_argument("names", nargs="*", help="cells and blocks to build (default: all)")
    parser.add_argument("--out", default="build")
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)

    check_names(CELLS, BLOCKS)
    unknown = [name for name in args.names if name not in CELLS and name not in BLOCKS]
    if unknown:
        parser.error(f"unknown cells or blocks: {' '.join(unknown)}")
    kit = kits.load(args.kit)
    out = Path(args.out)

    # Build each cell and block, then the primitives' benches
    for name in args.names or [*CELLS, *BLOCKS]:
        print(f"build {name}", flush=True)
        if name in CELLS:
            area = build_cell(CELLS[name], out, kit)
            print(f"  {name}: drawn box {area:.1f} um2", flush=True)
        else:
            build_block(BLOCKS[name], out, kit)
    if not args.names:
        print("build the primitives' benches", flush=True)
        build_benches(out, kit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
