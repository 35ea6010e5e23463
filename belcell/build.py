# Build layouts, schematics and benches

import argparse
import sys
from pathlib import Path

from belcell import kit as kits
from belcell import magic
from belcell.templates import render
from belcell.primitives.guard import GuardRing
from belcell.primitives.pnp import PnpArray

CELLS = {
    "pnp_cc8_s": lambda: PnpArray("pnp_cc8_s", unit="0p68", dummy_rings=1),
    "pnp_cc8_m": lambda: PnpArray("pnp_cc8_m", unit="3p40", dummy_rings=1),
    "pnp_cc8_l": lambda: PnpArray("pnp_cc8_l", unit="3p40", dummy_rings=2),
    "guard_ptap_s": lambda: GuardRing("guard_ptap_s", "ptap", 10),
    "guard_ptap_m": lambda: GuardRing("guard_ptap_m", "ptap", 20),
    "guard_ptap_l": lambda: GuardRing("guard_ptap_l", "ptap", 40),
    "guard_nwell_s": lambda: GuardRing("guard_nwell_s", "nwell", 10),
    "guard_nwell_m": lambda: GuardRing("guard_nwell_m", "nwell", 20),
    "guard_nwell_l": lambda: GuardRing("guard_nwell_l", "nwell", 40),
}


def build_cell(name, out, kit):
    cell = CELLS[name]()
    for folder in ("gds", "mag", "spice", "tcl"):
        (out / folder).mkdir(parents=True, exist_ok=True)

    # paint in Magic
    layout = cell.layout(kit)
    script = layout.tcl(gds_path=(out / "gds" / f"{name}.gds").resolve(),
                        mag_dir=(out / "mag").resolve())
    (out / "tcl" / f"{name}.tcl").write_text(script)
    magic.run(script, out / "run" / "magic" / name, kit)

    # write the schematic
    (out / "spice" / f"{name}.spice").write_text(cell.schematic(kit))
    bbox = layout.bbox()
    return bbox.width * bbox.height / 1e6


def build_benches(out, kit):
    """Render the signoff decks; signoff swaps in its own models and netlists."""
    folder = out / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    deck = render("bench_pnp.sp.j2", model_lib=kit.model_lib, corner="tt",
                  netlist=(out / "spice" / "pnp_cc8_m.spice").resolve())
    (folder / "pnp.sp").write_text(deck)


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
        area = build_cell(name, out, kit)
        print(f"  {name}: drawn box {area:.1f} um2", flush=True)
    if not args.cells:
        print("build benches", flush=True)
        build_benches(out, kit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
