# Loop gain of A1 in the reference pair

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from belcell import kit as kits
from belcell.blocks import refpair
from belcell.blocks.loop import (PER_DECADE, START_HZ, STOP_HZ, TABLE, LoopError, Margins,
                                 LoopRun, instances, move_gates, run_loop)
from belcell.templates import render

CELL = "refpair_loop"
GATE = "O1"
BROKEN_GATE = "O1G"
GATE_DEVICES = ("MN2", "MN3")

# Points of the check: process, supply and temperature
POINTS = {"tt": ("tt", 3.3, 27), "ss": ("ss", 3.0, -25), "ff": ("ff", 3.6, 75)}
MIN_PHASE_MARGIN = 60.0
WORKERS = 2

# Copies of the broken cell, one per injection and one for the inductor break
COPIES = ("voltage", "current", "inductor")
BREAK_HENRY = 1e9
DRIVE_FARAD = 1.0

# Hand estimate, read on the inductor copy
HAND_POINT = "tt"
HAND_COPY = "inductor"
HAND_FREQUENCY_HZ = 1e4


@dataclass
class LoopPoint(LoopRun):
    name: str
    corner: str
    vdd: float
    temp: float
    run_dir: Path = None

    @property
    def passed(self):
        return self.refusal is None and self.loop.phase_margin >= MIN_PHASE_MARGIN


# Break the loop

def break_loop(text, cell=refpair.NAME):
    """The schematic with the gates of MN2 and MN3 moved from O1 to a port of their own."""
    return move_gates(text, cell, CELL, GATE, BROKEN_GATE, GATE_DEVICES,
                      "belcell.blocks.refpair_loop")


# Render the bench

def fingers(devices, prefix):
    return [name for name in devices if re.fullmatch(rf"X{prefix}(_\d+)?", name, re.IGNORECASE)]


def hand_vectors(text):
    """ngspice vectors of the hand estimate, by figure name, and the nodes of A1's input."""
    devices = instances(text.splitlines())

    def device(kind, name, parameter):
        model = devices[name][1].lower()
        return f"@{kind}.x{HAND_COPY}.{name.lower()}.{kind}{model}[{parameter}]"

    def node(name):
        return f"x{HAND_COPY}.{name.lower()}"

    groups = {prefix: fingers(devices, prefix)
              for prefix in ("MB", "MN2", "MN3", "Q1", "Q2", "R1", "CC")}
    counts = {prefix: len(names) for prefix, names in groups.items()}
    if min(counts.values()) == 0 or any(counts[prefix] != 1 for prefix in ("Q1", "CC")):
        found = ", ".join(f"{prefix} {count}" for prefix, count in counts.items())
        raise LoopError(f"the hand estimate needs MB, MN2, MN3, Q2 and R1 units and one Q1 "
                        f"and CC; found {found}")

    vectors = {}
    for index, name in enumerate(groups["MB"]):
        vectors[f"gm_pair_{index}"] = device("m", name, "gm")
    for index, name in enumerate(groups["MN2"]):
        vectors[f"gm_sink_{index}"] = device("m", name, "gm")
        vectors[f"cgg_sink_{index}"] = device("m", name, "cgg")
    for index, name in enumerate(groups["MN3"]):
        vectors[f"cgg_cascode_{index}"] = device("m", name, "cgg")
    vectors["gm_q1"] = device("q", groups["Q1"][0], "gm")
    vectors["gpi_q1"] = device("q", groups["Q1"][0], "gpi")
    for index, name in enumerate(groups["Q2"]):
        vectors[f"gm_q2_{index}"] = device("q", name, "gm")
        vectors[f"gpi_q2_{index}"] = device("q", name, "gpi")
        vectors[f"ie_q2_{index}"] = device("q", name, "ie")
    # R1 is a string of units in series, written from its top
    top, bottom = devices[groups["R1"][0]][0][0], devices[groups["R1"][-1]][0][1]
    vectors["r1_drop"] = f"v({node(top)}) - v({node(bottom)})"
    vectors["cc_farad"] = f"@c.x{HAND_COPY}.{groups['CC'][0].lower()}.c1[capacitance]"

    # A1's inputs are Q1's emitter and the top of R1
    emitter = devices[groups["Q1"][0]][0][2]
    return vectors, (node(top), node(emitter))


def loop_deck(kit, netlist, corner, vdd, temp, hand=False):
    """AC bench of the broken cell at one point."""
    vectors, stage_nodes = hand_vectors(Path(netlist).read_text()) if hand else ({}, ())
    return render("bench_loop.sp.j2", cell=CELL, model_lib=kit.model_lib, corner=corner,
                  netlist=Path(netlist).resolve(), vdd=vdd, temp=temp, copies=COPIES,
                  henry=f"{BREAK_HENRY:g}", farad=f"{DRIVE_FARAD:g}", per_decade=PER_DECADE,
                  start=f"{START_HZ:g}", stop=f"{STOP_HZ:g}", table=TABLE,
                  guess_vbg1=refpair.GUESS_VBG1, guess_vbg2=refpair.GUESS_VBG2,
                  guess_pbias_drop=refpair.GUESS_PBIAS_DROP, guess_o1=refpair.GUESS_O1, hand=vectors,
                  stage_nodes=stage_nodes, hand_frequency=f"{HAND_FREQUENCY_HZ:g}")


# Judge the DC point

def dc_figures():
    return [f"{name}_{copy}" for copy in COPIES for name in ("vbg1", "vbg2", "idd")]


def live_reasons(figures):
    """Why each copy's DC point is not the live core, empty when every copy is."""
    reasons = []
    for copy in COPIES:
        vbg1, vbg2, idd = (figures[f"{name}_{copy}"] for name in ("vbg1", "vbg2", "idd"))
        low, high = refpair.LIVE_VBG1
        if not low <= vbg1 <= high:
            reasons.append(f"{copy} copy: VBG1 {vbg1:.4g} V is outside {low} to {high} V")
        low, high = refpair.LIVE_VBG2
        if not low <= vbg2 <= high:
            reasons.append(f"{copy} copy: VBG2 {vbg2:.4g} V is outside {low} to {high} V")
        if not idd < refpair.LIVE_IDD_A:
            reasons.append(f"{copy} copy: supply current {idd * 1e6:.1f} uA is not under "
                           f"{refpair.LIVE_IDD_A * 1e6:g} uA")
    return reasons


# Estimate the unity-gain frequency by hand

def hand_estimate(figures, measured_hz):
    def total(prefix):
        names = [name for name in figures if re.fullmatch(rf"{prefix}_\d+", name)]
        return sum(figures[name] for name in names), len(names)

    pair, pair_count = total("gm_pair")
    sink, sink_count = total("gm_sink")
    sink_gate, _ = total("cgg_sink")
    cascode_gate, cascode_count = total("cgg_cascode")
    emitter_current, _ = total("ie_q2")
    q2 = total("gm_q2")[0] + total("gpi_q2")[0]
    r1 = figures["r1_drop"] / emitter_current
    compensation = figures["cc_farad"]
    gates = sink_gate + cascode_gate
    stage = sink * r1
    estimate = pair * stage / (2 * math.pi * compensation)
    return dict(pair_gm=pair, pair_fingers=pair_count, sink_gm=sink, sink_fingers=sink_count,
                cascode_fingers=cascode_count, r1_ohm=r1, cc_farad=compensation,
                gate_farad=gates, re_q1=1 / (figures["gm_q1"] + figures["gpi_q1"]),
                re_q2=1 / q2, stage=stage, stage_measured=figures["stage_gain"],
                estimate_hz=estimate,
                estimate_loaded_hz=pair * stage / (2 * math.pi * (compensation + gates)),
                measured_hz=measured_hz)


# Run the points

def measure_point(kit, netlist, folder, name, corner, vdd, temp, hand=False):
    """Loop margins of the broken cell at one point, or the reason it gives none."""
    point = LoopPoint(name, corner, vdd, temp, run_dir=Path(folder))
    try:
        deck = loop_deck(kit, netlist, corner, vdd, temp, hand=hand)
        required = dc_figures()
        if hand:
            required += [*hand_vectors(Path(netlist).read_text())[0], "stage_gain"]
    except LoopError as error:
        point.refusal = str(error).splitlines()[0]
        return point
    run_loop(point, deck, folder, required, live_reasons, "the DC point is not the live core")
    if hand and point.refusal is None:
        point.hand = hand_estimate(point.figures, point.loop.unity_hz)
    return point


def worst(points, figure):
    """The least value of a figure of the measured points, and its point."""
    measured = [(getattr(point.loop, figure), point) for point in points
                if point.loop is not None and getattr(point.loop, figure) is not None]
    if not measured:
        return None, None
    return min(measured, key=lambda pair: pair[0])


# Report

def khz(value):
    return "-" if value is None else f"{value / 1e3:.1f}"


def fixed(value, digits=1):
    return "-" if value is None else f"{value:.{digits}f}"


def report(points):
    print(f"{'point':5} {'corner':6} {'vdd':>4} {'temp':>4} {'ugf_khz':>8} {'pm_deg':>6} "
          f"{'f180_khz':>8} {'gm_db':>6} {'break_ugf_khz':>13} {'break_pm_deg':>12} "
          f"{'break_gm_db':>11} {'cpu_s':>6}")
    for point in points:
        head = f"{point.name:5} {point.corner:6} {point.vdd:4.1f} {point.temp:4d}"
        if point.refusal:
            print(f"{head} refused: {point.refusal}")
            continue
        loop, probe = point.loop, point.probe or Margins(None, None)
        print(f"{head} {khz(loop.unity_hz):>8} {fixed(loop.phase_margin):>6} "
              f"{khz(loop.crossover_hz):>8} {fixed(loop.gain_margin_db):>6} "
              f"{khz(probe.unity_hz):>13} {fixed(probe.phase_margin):>12} "
              f"{fixed(probe.gain_margin_db):>11} {point.cpu_s:6.1f}")
    for point in points:
        if point.loop is not None and point.loop.crossover_hz is None:
            print(f"{point.name}: the phase stays above -180 deg up to {STOP_HZ / 1e6:g} MHz, "
                  f"so there is no gain margin to give")
        if point.probe_reason:
            print(f"{point.name}: the inductor break gives no figure: {point.probe_reason}")


def report_hand(point):
    hand = point.hand
    print(f"hand estimate at {point.name} ({point.vdd} V, {point.temp} degC)")
    print(f"  gm of the input pair (MB, {hand['pair_fingers']} fingers)   "
          f"{hand['pair_gm'] * 1e6:.3f} uS")
    print(f"  gm of MN2 ({hand['sink_fingers']} fingers)                   "
          f"{hand['sink_gm'] * 1e6:.3f} uS")
    print(f"  R1, its drop over Q2's emitter current   {hand['r1_ohm'] / 1e3:.3f} kohm")
    print(f"  emitter resistance of Q1 and of Q2       {hand['re_q1'] / 1e3:.3f} and "
          f"{hand['re_q2'] / 1e3:.3f} kohm")
    print(f"  CC                                       {hand['cc_farad'] * 1e12:.3f} pF")
    print(f"  MN2 and MN3 gate capacitance             {hand['gate_farad'] * 1e12:.3f} pF, "
          f"{100 * hand['gate_farad'] / hand['cc_farad']:.1f} % of CC")
    print(f"  gates to A1's input, gm(MN2) R1          {hand['stage']:.4f}, simulated "
          f"{hand['stage_measured']:.4f} at {HAND_FREQUENCY_HZ:g} Hz")
    print(f"  unity gain, gm(MB) gm(MN2) R1/(2 pi CC)  {hand['estimate_hz'] / 1e3:.1f} kHz "
          f"({hand['estimate_loaded_hz'] / 1e3:.1f} kHz with the gates on CC), "
          f"simulated {hand['measured_hz'] / 1e3:.1f} kHz")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m belcell.blocks.refpair_loop")
    parser.add_argument("--netlist", default="build/spice/refpair.spice")
    parser.add_argument("--out", default="build/loop")
    parser.add_argument("--point", action="append", choices=list(POINTS),
                        help="point to run, repeatable (default: all)")
    parser.add_argument("--no-hand", action="store_true",
                        help=f"skip the hand estimate at {HAND_POINT}")
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)

    netlist, out = Path(args.netlist), Path(args.out)
    if not netlist.is_file():
        parser.error(f"no netlist {netlist}, run python3 -m belcell.build first")
    kit = kits.load(args.kit)

    # Write the broken cell
    try:
        text = break_loop(netlist.read_text())
    except LoopError as error:
        print(f"loop: FAIL, cannot break the loop in {netlist}: {error}")
        return 1
    out.mkdir(parents=True, exist_ok=True)
    broken = out / f"{CELL}.spice"
    broken.write_text(text)
    print(f"wrote {broken}", flush=True)

    # Run every point, one ngspice thread per worker
    names = list(dict.fromkeys(args.point or POINTS))

    def run(name):
        corner, vdd, temp = POINTS[name]
        print(f"run {name}: {corner}, {vdd} V, {temp} degC", flush=True)
        return measure_point(kit, broken, out / name, name, corner, vdd, temp,
                             hand=name == HAND_POINT and not args.no_hand)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        points = list(pool.map(run, names))

    # Report and judge
    report(points)
    for point in points:
        if point.hand:
            report_hand(point)
    least, at = worst(points, "phase_margin")
    if least is not None:
        print(f"least phase margin {least:.1f} deg at {at.name}")
    least_gain, at_gain = worst(points, "gain_margin_db")
    if least_gain is not None:
        print(f"least gain margin {least_gain:.1f} dB at {at_gain.name}")
    cpu = sum(point.cpu_s for point in points if point.cpu_s is not None)
    print(f"total ngspice CPU {cpu:.1f} s")
    failed = [point for point in points if not point.passed]
    for point in failed:
        reason = point.refusal or (f"phase margin {point.loop.phase_margin:.1f} deg is under "
                                   f"{MIN_PHASE_MARGIN:g} deg")
        print(f"loop: FAIL at {point.name}, {reason}")
    if failed:
        return 1
    print(f"loop: every point holds at least {MIN_PHASE_MARGIN:g} deg of phase margin")
    return 0


if __name__ == "__main__":
    sys.exit(main())
