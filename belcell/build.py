# Build layouts, schematics and benches

import argparse
import sys
from pathlib import Path

from belcell import kit as kits
from belcell import magic, tcl
from belcell.blocks import refpair
from belcell.blocks.refpair_layout import refpair_layout
from belcell.primitives import CELLS, MODULES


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


def build_benches(out, kit):
    """Render the signoff decks; signoff swaps in its own models, corner and netlists."""
    folder = out / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    for module in MODULES:
        if not hasattr(module, "BENCH"):
            continue
        judged = [size for size in module.SIZES if size.signoff]
        if len(judged) != 1:
            raise ValueError(f"bench {module.BENCH}: {len(judged)} sizes marked for signoff, need 1")
        netlist = out / "spice" / f"{judged[0].name}.spice"
        (folder / f"{module.BENCH}.sp").write_text(module.bench_deck(judged[0], kit, netlist))


def build_blocks(out, kit):
    """Draw the blocks and write their schematics, LEF and benches."""
    for folder in ("gds", "mag", "spice", "tcl", "lef", "benches"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    name = refpair.NAME

    # Paint in Magic and write the abstract
    layout = refpair_layout(kit)
    script = tcl.script(layout, gds_path=(out / "gds" / f"{name}.gds").resolve(),
                        mag_dir=(out / "mag").resolve(),
                        lef_path=(out / "lef" / f"{name}.lef").resolve())
    (out / "tcl" / f"{name}.tcl").write_text(script)
    magic.run(script, out / "run" / "magic" / name, kit)
    bbox = layout.bbox()
    print(f"  {name}: drawn box {bbox.width / 1000:.1f} x {bbox.height / 1000:.1f} um, "
          f"{bbox.width * bbox.height / 1e6:.0f} um2", flush=True)

    netlist = out / "spice" / f"{refpair.NAME}.spice"
    netlist.write_text(refpair.RefPair().schematic(kit))
    for bench, deck in refpair.BENCHES.items():
        (out / "benches" / f"{bench}.sp").write_text(deck(kit, netlist))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m belcell.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build")
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    kit = kits.load(args.kit)
    out = Path(args.out)
    for name in args.cells or CELLS:
        print(f"build {name}", flush=True)
        area = build_cell(CELLS[name], out, kit)
        print(f"  {name}: drawn box {area:.1f} um2", flush=True)
    if not args.cells:
        print("build benches", flush=True)
        build_benches(out, kit)
        print(f"build {refpair.NAME} schematic and benches", flush=True)
        build_blocks(out, kit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
