# Reference pair start-up at the crossings

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from belcell import kit as kits
from belcell import sim
from belcell.blocks import refpair

SECTION = "crossing"
MAX_WORKERS = 2
FIGURES = ("final1", "final2", "idd_ua", "settle_slow_us", "settle_fast_us", "ready_vdd_slow")
SETTLE_MAX_US = 100.0
READY_MAX_V = 2.7

@dataclass(frozen=True)
class Crossing:
    name: str
    fet: str
    passives: str
    vdd: float
    temp: float


# Slow and cold, fast and hot on the low supply, and each passive extreme against the
# opposite transistor extreme at both ends of the temperature range
CROSSINGS = (
    Crossing("ss_cold_low", "ss", "nom", 3.0, -25),
    Crossing("ff_hot_low", "ff", "nom", 3.0, 75),
    *(Crossing(f"ss_rclow_{label}", "ss", "low", 3.0, temp)
      for label, temp in (("cold", -25), ("hot", 75))),
    *(Crossing(f"ff_rchigh_{label}", "ff", "high", vdd, temp)
      for label, temp, vdd in (("cold", -25, 3.6), ("hot", 75, 3.0))),
)


def library(kit, crossing):
    """A one-section model library of the combined set with the crossing's FET and passive corners."""
    return kit.one_section(SECTION, f"{crossing.name}: {crossing.fet} transistors with "
                                    f"{crossing.passives} passives", crossing.fet, crossing.passives)


def verdict(figures):
    """Reasons that a crossing's figures miss the start-up rows; an empty list passes."""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        return [f"no {name}" for name in missing]
    reasons = []
    for name in ("settle_slow_us", "settle_fast_us"):
        if figures[name] > SETTLE_MAX_US:
            reasons.append(f"{name} {figures[name]:.2f} over {SETTLE_MAX_US:g}")
    if figures["ready_vdd_slow"] > READY_MAX_V:
        reasons.append(f"ready_vdd_slow {figures['ready_vdd_slow']:.3f} over {READY_MAX_V:g}")
    return reasons


def run_crossing(kit, netlist, crossing, out):
    folder = Path(out) / crossing.name
    folder.mkdir(parents=True, exist_ok=True)
    lib = folder / "crossing.lib.spice"
    lib.write_text(library(kit, crossing))
    deck = refpair.rampup_deck(kit, netlist, corner=SECTION, vdd=crossing.vdd, temp=crossing.temp,
                               model_lib=lib.resolve())
    try:
        result = sim.run(deck, folder / "run")
    except sim.SimError as error:
        return crossing, {}, [f"the run failed: {str(error).splitlines()[0]}"], None
    return crossing, result.figures, verdict(result.figures), result.cpu_s


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m belcell.blocks.refpair_crossings")
    parser.add_argument("--netlist", required=True, help="refpair schematic or extracted netlist")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS)
    args = parser.parse_args(argv)
    kit = kits.load("sky130A")
    if not Path(args.netlist).is_file():
        print(f"crossings: no netlist {args.netlist}", file=sys.stderr)
        return 1

    # Run every crossing, two at a time
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(lambda c: run_crossing(kit, args.netlist, c, args.out), CROSSINGS))

    failed = 0
    for crossing, figures, reasons, cpu in results:
        shown = " ".join(f"{name} {figures[name]:.4g}" for name in FIGURES if name in figures)
        state = "PASS" if not reasons else "MISS " + "; ".join(reasons)
        cpu_text = f", {cpu:.1f} s CPU" if cpu is not None else ""
        print(f"crossings: {crossing.name} ({crossing.fet}, {crossing.passives} passives, "
              f"{crossing.vdd:g} V, {crossing.temp:g} degC{cpu_text}): {shown} {state}", flush=True)
        failed += bool(reasons)
    print(f"crossings: {len(results) - failed} of {len(results)} pass", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
