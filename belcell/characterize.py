# Characterisation of the extracted primitives

import argparse
import csv
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from belcell import kit as kits
from belcell import sim
from belcell.primitives import CELLS, pnp

LIMITS = Path("signoff/primitives.limits.toml")
PNP_FIGURES = ("dvbe_mv", "vt_ln8_mv", "dvbe_error_pct")


def conditions(limits=LIMITS):
    """Corners and temperatures of the pnp_ratio row, from the locked limits."""
    try:
        spec = tomllib.loads(Path(limits).read_text())
        corners = {corner["name"]: (corner["process"], corner["vdd"]) for corner in spec["corner"]}
        row = next(row for row in spec["spec"] if row["name"] == "pnp_ratio")
        temperatures = tuple(row["at"]["temp"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration) as error:
        raise SystemExit(f"characterize: cannot read the pnp_ratio corners from {limits}: {error!r}")
    return corners, temperatures


def pnp_point(kit, netlists, out, corners, cell, current, corner, temp):
    process, vdd = corners[corner]
    deck = pnp.bench_deck(CELLS[cell], kit, netlists / f"{cell}.spice", corner=process,
                          temp=temp, vdd=vdd, current=current)
    result = sim.run(deck, out / "pnp" / f"{cell}_{current}_{corner}_{temp}",
                     required=PNP_FIGURES)
    return {"cell": cell, "current": current, "corner": corner, "temp": temp,
            "cpu_s": round(result.cpu_s, 2),
            **{name: result[name] for name in PNP_FIGURES}}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m belcell.characterize")
    parser.add_argument("--netlists", default="build/extracted",
                        help="folder of the netlists that signoff extract wrote")
    parser.add_argument("--out", default="build/characterize")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)

    kit = kits.load()
    netlists, out = Path(args.netlists), Path(args.out)
    missing = [size.name for size in pnp.SIZES
               if not (netlists / f"{size.name}.spice").is_file()]
    if missing:
        parser.error(f"no extracted netlist of {', '.join(missing)} in {netlists}; "
                     "run signoff extract first")

    # Run every point, one ngspice thread per worker
    corners, temperatures = conditions(args.limits)
    points = [(size.name, current, corner, temp) for size in pnp.SIZES
              for current in size.currents for corner in corners for temp in temperatures]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        rows = list(pool.map(lambda point: pnp_point(kit, netlists, out, corners, *point),
                             points))

    # Write the table
    out.mkdir(parents=True, exist_ok=True)
    table = out / "pnp_cc8.csv"
    with open(table, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"{'cell':10} {'current':7} {'corner':6} {'temp':>5} {'dvbe_mv':>9} {'vt_ln8_mv':>9} "
          f"{'error_pct':>9} {'cpu_s':>6}")
    for row in rows:
        print(f"{row['cell']:10} {row['current']:7} {row['corner']:6} {row['temp']:>5} "
              f"{row['dvbe_mv']:9.3f} "
              f"{row['vt_ln8_mv']:9.3f} {row['dvbe_error_pct']:9.3f} {row['cpu_s']:6.2f}")
    print(f"wrote {table}; total ngspice CPU {sum(row['cpu_s'] for row in rows):.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
