# Loop gain of A2 in the converter input stage

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from belcell import kit as kits
from belcell.blocks import refpair
from belcell.blocks.loop import (PER_DECADE, START_HZ, STOP_HZ, TABLE, LoopError, Margins,
                                 LoopRun, instances, move_gates, run_loop)
from belcell.blocks.vfc import input_stage
from belcell.templates import render

CELL = "vfc_input_loop"
GATE = "A"
BROKEN_GATE = "AG"
GATE_DEVICES = ("MB",)
COPIES = ("voltage", "current")

# Points: process and supply at each temperature, at both ends of the measured input range
CORNERS = {"tt": 3.3, "ss": 3.0, "ff": 3.6}
TEMPS = (-25, 27, 75)
VINS = (0.2, 2.0)
SHORT = (("tt", 27), ("ss", -25), ("ff", 75))
MIN_PHASE_MARGIN = 60.0
WORKERS = 2

# vcap held at the window's low end; wiring on node A and on G
VCAP = 0.68
LOAD_A = "100f"
LOAD_G = "100f"

# Starting guesses that lead ngspice to the live point. A guess on O2 led it to a dead point
# with node A at 4.4 V at ss, -25 degC and 2.0 V.
GUESS_G_DROP = 1.5
GUESS_T_DROP = 0.9

# A's DC point is live when it follows vmid within this and the reference pair is live
LIVE_OFFSET_V = 0.02

# Hand estimate of the unity-gain frequency, read on the voltage copy
HAND_POINT = ("tt", 27, 2.0)
HAND_COPY = "voltage"
HAND_TOLERANCE = 0.3


@dataclass(frozen=True)
class Point:
    corner: str
    temp: int
    vin: float

    @property
    def name(self):
        return f"{self.corner}_{self.temp}_{self.vin:g}".replace("-", "m").replace(".", "p")

    @property
    def vdd(self):
        return CORNERS[self.corner]


@dataclass
class Result(LoopRun):
    point: Point

    @property
    def passed(self):
        return self.refusal is None and self.loop.phase_margin >= MIN_PHASE_MARGIN


def points(short=False):
    pairs = SHORT if short else [(corner, temp) for corner in CORNERS for temp in TEMPS]
    return [Point(corner, temp, vin) for corner, temp in pairs for vin in VINS]


# Break the loop

def break_loop(text, cell=input_stage.NAME):
    """The schematic with the gates of MB moved from A to a port of their own."""
    return move_gates(text, cell, CELL, GATE, BROKEN_GATE, GATE_DEVICES,
                      "belcell.blocks.vfc.a2_loop")


# Render the bench

def chains(devices, prefix, drain, source):
    """The fingers of a group as chains of series devices, each listed from its source end."""
    names = [name for name in devices if re.fullmatch(rf"X{prefix}_\d+", name, re.IGNORECASE)]
    by_drain = {}
    for name in names:
        by_drain.setdefault(devices[name][0][0], []).append(name)
    found = []
    for top in by_drain.get(drain, []):
        chain = [top]
        while devices[chain[-1]][0][2] != source:
            below = by_drain.get(devices[chain[-1]][0][2], [])
            if len(below) != 1 or len(chain) > len(names):
                raise LoopError(f"{chain[-1]} does not lead through one chain to {source}")
            chain.append(below[0])
        found.append(chain[::-1])
    if sum(len(chain) for chain in found) != len(names) or not found:
        raise LoopError(f"the {prefix} fingers do not all run from {drain} to {source}")
    return found


def chain_gm(devices):
    """Transconductance of a chain of series devices on one gate, drain and source held, from each
    device's gm, gds and gmbs listed from the source end. The source of the first device is also
    the body of every device."""
    count = len(devices)
    if count == 0:
        raise LoopError("an empty chain has no transconductance")

    # Unknowns: the inner node voltages v1..v(n-1) and the current i, for a gate at 1 V
    matrix = np.zeros((count, count))
    vector = np.zeros(count)
    for index, (gm, gds, gmbs) in enumerate(devices):
        # i = gm (1 - vs) - gmbs vs + gds (vd - vs), with vs = v(index), vd = v(index + 1)
        matrix[index, count - 1] = 1.0
        if index > 0:
            matrix[index, index - 1] += gm + gmbs + gds
        if index < count - 1:
            matrix[index, index] -= gds
        vector[index] = gm
    return float(np.linalg.solve(matrix, vector)[-1])


def hand_vectors(text):
    """ngspice vectors of the hand estimate, by figure name."""
    devices = instances(text.splitlines())

    def fingers(prefix):
        return [name for name in devices if re.fullmatch(rf"X{prefix}(_\d+)?", name, re.IGNORECASE)]

    def probe(kind, name, parameter):
        model = devices[name][1].lower()
        prefix = "m" if kind == "m" else ""
        return f"@{kind}.x{HAND_COPY}.{name.lower()}.{prefix}{model}[{parameter}]"

    groups = {prefix: fingers(prefix) for prefix in ("MB", "MN2", "MCP", "CC")}
    empty = [prefix for prefix, names in groups.items() if not names]
    if empty or len(groups["CC"]) != 1:
        raise LoopError(f"the hand estimate needs MB, MN2 and MCP fingers and one CC; "
                        f"missing {', '.join(empty) or 'nothing'}, {len(groups['CC'])} CC")
    vectors = {}
    for number, chain in enumerate(chains(devices, "MB", "O2", "T")):
        for place, name in enumerate(chain):
            for parameter in ("gm", "gds", "gmbs"):
                vectors[f"pair_{parameter}_{number}_{place}"] = probe("m", name, parameter)
    for index, name in enumerate(groups["MN2"]):
        vectors[f"gm_stage_{index}"] = probe("m", name, "gm")
        vectors[f"id_stage_{index}"] = probe("m", name, "id")
        vectors[f"gmbs_stage_{index}"] = probe("m", name, "gmbs")
    for index, name in enumerate(groups["MCP"]):
        vectors[f"id_pass_{index}"] = probe("m", name, "id")
    vectors["v_source_stage"] = f"v(x{HAND_COPY}.{devices[groups['MN2'][0]][0][2].lower()})"
    vectors["v_a"] = f"v(a_{HAND_COPY})"
    vectors["cc_farad"] = f"@c.x{HAND_COPY}.{groups['CC'][0].lower()}.c1[capacitance]"
    return vectors


def pair_gm(figures):
    """gm of MB, each finger's chain solved from its devices' small-signal figures."""
    found = {}
    for name in figures:
        match = re.fullmatch(r"pair_gm_(\d+)_(\d+)", name)
        if match:
            found.setdefault(int(match.group(1)), []).append(int(match.group(2)))
    if not found:
        raise LoopError("no pair_gm figures for the hand estimate")
    total = 0.0
    for number, places in sorted(found.items()):
        if sorted(places) != list(range(len(places))):
            raise LoopError(f"pair chain {number} has devices {sorted(places)}")
        total += chain_gm([tuple(figures[f"pair_{parameter}_{number}_{place}"]
                                 for parameter in ("gm", "gds", "gmbs"))
                           for place in range(len(places))])
    return total


def loop_deck(kit, refpair_netlist, netlist, point, hand=False):
    """AC bench of the broken cell at one point."""
    vectors = hand_vectors(Path(netlist).read_text()) if hand else {}
    return render("bench_a2_loop.sp.j2", cell=CELL, model_lib=kit.model_lib,
                  corner=point.corner, vdd=point.vdd, temp=point.temp, vin=f"{point.vin:g}",
                  vcap=VCAP, refpair=Path(refpair_netlist).resolve(),
                  netlist=Path(netlist).resolve(), copies=COPIES, load_a=LOAD_A, load_g=LOAD_G,
                  guess_vbg1=refpair.GUESS_VBG1, guess_vbg2=refpair.GUESS_VBG2,
                  guess_pbias_drop=refpair.GUESS_PBIAS_DROP, guess_o1=refpair.GUESS_O1,
                  guess_g_drop=GUESS_G_DROP,
                  guess_t_drop=GUESS_T_DROP, hand=vectors, per_decade=PER_DECADE,
                  start=f"{START_HZ:g}", stop=f"{STOP_HZ:g}", table=TABLE)


# Judge the DC point

def dc_figures():
    return [f"{name}_{copy}" for copy in COPIES for name in ("vbg1", "vbg2", "offset", "idd")]


def live_reasons(figures):
    """Why each copy's DC point is not live, empty when every copy is."""
    reasons = []
    for copy in COPIES:
        vbg1, vbg2, offset = (figures[f"{name}_{copy}"] for name in ("vbg1", "vbg2", "offset"))
        for name, value, (low, high) in (("VBG1", vbg1, refpair.LIVE_VBG1),
                                         ("VBG2", vbg2, refpair.LIVE_VBG2)):
            if not low <= value <= high:
                reasons.append(f"{copy} copy: {name} {value:.4g} V is outside {low} to {high} V")
        if not abs(offset) <= LIVE_OFFSET_V:
            reasons.append(f"{copy} copy: node A is {offset * 1e3:.1f} mV from vmid, "
                           f"more than {LIVE_OFFSET_V * 1e3:g} mV")
    return reasons


# Estimate the unity-gain frequency by hand

def hand_estimate(figures, measured_hz):
    """gm(MB) gm2' Rvi (I_pass/I_master) / (2 pi CC), gm2' = gm(MN2)/(1 + (gm + gmbs)(MN2) R2).

    gm(MB) is the sum over its fingers, each a chain of series devices (chain_gm).

    The master and the pass device are equal copies of G, so the gain from the master's current
    to the pass device's is their current ratio. MN2 carries the master's current.
    """
    def total(prefix):
        names = [name for name in figures if re.fullmatch(rf"{prefix}_\d+", name)]
        if not names:
            raise LoopError(f"no {prefix} figures for the hand estimate")
        return sum(figures[name] for name in names)

    pair = pair_gm(figures)
    stage, stage_body = total("gm_stage"), total("gmbs_stage")
    stage_current, pass_current = total("id_stage"), total("id_pass")
    if min(pair, stage, stage_current, pass_current) <= 0:
        raise LoopError("a transconductance or current of the hand estimate is not positive")
    degeneration = figures["v_source_stage"] / stage_current
    replica = figures["v_a"] / pass_current
    stage_effective = stage / (1 + (stage + stage_body) * degeneration)
    gain = stage_effective * replica * pass_current / stage_current
    estimate = pair * gain / (2 * math.pi * figures["cc_farad"])
    return dict(pair_gm=pair, stage_gm=stage, stage_body_gm=stage_body, stage_ohm=degeneration,
                stage_effective=stage_effective, copy_ratio=pass_current / stage_current,
                replica_ohm=replica, cc_farad=figures["cc_farad"], gain=gain,
                estimate_hz=estimate, measured_hz=measured_hz,
                ratio=measured_hz / estimate)


# Run the points

def measure(kit, refpair_netlist, netlist, folder, point, hand=False):
    """Loop margins of the broken cell at one point, or the reason it gives none."""
    result = Result(point)
    try:
        deck = loop_deck(kit, refpair_netlist, netlist, point, hand=hand)
        required = dc_figures() + (list(hand_vectors(Path(netlist).read_text())) if hand else [])
    except LoopError as error:
        result.refusal = str(error).splitlines()[0]
        return result
    run_loop(result, deck, folder, required, live_reasons, "the DC point is not live")
    if hand and result.refusal is None:
        try:
            result.hand = hand_estimate(result.figures, result.loop.unity_hz)
        except (LoopError, KeyError, ZeroDivisionError) as error:
            result.refusal = f"the hand estimate failed: {error}"
    return result


def least(results, figure):
    """The least value of a margin over the measured points, and its result."""
    found = [(getattr(result.loop, figure), result) for result in results
             if result.loop is not None and getattr(result.loop, figure) is not None]
    return min(found, key=lambda pair: pair[0]) if found else (None, None)


def hand_reason(hand):
    """Why the hand estimate disagrees with the simulation, or None."""
    if hand is None:
        return "no hand estimate was made"
    if not abs(hand["ratio"] - 1) <= HAND_TOLERANCE:
        return (f"the simulated unity-gain frequency is {hand['ratio']:.3f} times the hand "
                f"estimate, outside 1 +- {HAND_TOLERANCE:g}")
    return None


# Report

def fixed(value, digits=1):
    return "-" if value is None else f"{value:.{digits}f}"


def report(results):
    print(f"{'point':14} {'ugf_khz':>8} {'pm_deg':>6} {'gm_db':>6} {'v_only_pm':>9} {'cpu_s':>6}")
    for result in results:
        if result.refusal:
            print(f"{result.point.name:14} refused: {result.refusal}")
            continue
        loop, probe = result.loop, result.probe or Margins(None, None)
        print(f"{result.point.name:14} {loop.unity_hz / 1e3:8.1f} {loop.phase_margin:6.1f} "
              f"{fixed(loop.gain_margin_db):>6} {fixed(probe.phase_margin):>9} {result.cpu_s:6.1f}")
    for result in results:
        if result.probe_reason:
            print(f"{result.point.name}: the voltage injection alone gives no figure: "
                  f"{result.probe_reason}")


def report_hand(result):
    hand = result.hand
    print(f"hand estimate at {result.point.name}")
    print(f"  gm of MB {hand['pair_gm'] * 1e6:.3f} uS, of MN2 {hand['stage_gm'] * 1e6:.3f} uS "
          f"over R2 {hand['stage_ohm'] / 1e3:.1f} kohm ({hand['stage_effective'] * 1e6:.3f} uS)")
    print(f"  pass over master current {hand['copy_ratio']:.4f}, Rvi "
          f"{hand['replica_ohm'] / 1e3:.1f} kohm, CC {hand['cc_farad'] * 1e12:.3f} pF")
    print(f"  unity gain {hand['estimate_hz'] / 1e3:.1f} kHz by hand, "
          f"{hand['measured_hz'] / 1e3:.1f} kHz simulated (ratio {hand['ratio']:.3f})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m belcell.blocks.vfc.a2_loop")
    parser.add_argument("--refpair", default="build/spice/refpair.spice")
    parser.add_argument("--netlist", default="build/spice/vfc_input.spice")
    parser.add_argument("--out", default="build/vfc_input/loop")
    parser.add_argument("--short", action="store_true",
                        help="tt 27, ss -25 and ff 75 degC only, as CI runs it")
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)

    for path in (args.refpair, args.netlist):
        if not Path(path).is_file():
            parser.error(f"no netlist {path}, run python3 -m belcell.build first")
    kit = kits.load(args.kit)
    try:
        text = break_loop(Path(args.netlist).read_text())
    except LoopError as error:
        print(f"a2-loop: FAIL, cannot break the loop in {args.netlist}: {error}")
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    broken = out / f"{CELL}.spice"
    broken.write_text(text)

    # Run every point, one ngspice thread per worker
    chosen = points(args.short)
    hand_point = Point(*HAND_POINT)

    def run(point):
        print(f"run {point.name}", flush=True)
        return measure(kit, args.refpair, broken, out / point.name, point,
                       hand=point == hand_point)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run, chosen))

    # Report and judge
    report(results)
    failures = []
    for result in results:
        if result.hand:
            report_hand(result)
            reason = hand_reason(result.hand)
            if reason:
                failures.append(f"{result.point.name}: {reason}")
    if hand_point in chosen and not any(result.hand for result in results):
        failures.append(f"{hand_point.name}: no hand estimate was made")
    for figure, label, unit in (("phase_margin", "phase margin", "deg"),
                                ("gain_margin_db", "gain margin", "dB")):
        value, at = least(results, figure)
        if value is not None:
            print(f"least {label} {value:.1f} {unit} at {at.point.name}")
    print(f"total ngspice CPU {sum(result.cpu_s or 0 for result in results):.1f} s")
    for result in results:
        if not result.passed:
            failures.append(f"{result.point.name}: " + (
                result.refusal or f"phase margin {result.loop.phase_margin:.1f} deg is under "
                                  f"{MIN_PHASE_MARGIN:g} deg"))
    for failure in failures:
        print(f"a2-loop: FAIL at {failure}")
    if failures:
        return 1
    print(f"a2-loop: every point holds at least {MIN_PHASE_MARGIN:g} deg of phase margin")
    return 0


if __name__ == "__main__":
    sys.exit(main())
