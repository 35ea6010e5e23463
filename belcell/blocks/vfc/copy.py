# Copy bench of the converter input stage

import argparse
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from belcell import kit as kits
from belcell import sim
from belcell.blocks import refpair
from belcell.blocks.vfc import input_stage
from belcell.templates import render

CELL = input_stage.NAME
TEMPLATE = "bench_copy.sp.j2"
WORKERS = 2

# Steps of the DC bench: input voltages and the ends of the vcap window
VINS = (0.2, 1.0, 2.0)
ENDS = {"lo": 0.68, "hi": 1.22}
LOW, HIGH = ENDS["lo"], ENDS["hi"]

# Process, supply and temperature of the points
CORNERS = {"tt": 3.3, "ss": 3.0, "ff": 3.6}
TEMPS = (-25, 27, 75)
SHORT = ("tt_27", "ss_m25", "ff_75")

# Starting guesses of each instance, below VDD. A guess on O2 led ngspice to a dead point.
GUESS_GATE_DROP = 1.5
GUESS_TAIL_DROP = 0.9

# A live DC point
MAX_OFFSET_MV = 20.0
MAX_IDD_UA = 100.0

# Headroom ramps, and how far a ramp's reading at a window end may stray from the stepped
# point. Every DC point of the reference pair falls back to gmin stepping, some 4 s each, so
# vcap is ramped in a slow transient instead of a DC sweep.
HEADROOM_VIN = 2.0
KNEE_SHARE = 0.99
RAMP_TOP = 1.3
RAMP_MATCH = 1e-3
RAMP_HOLD = 10e-6
RAMP_SECONDS = 1.3e-3
RAMP_STEP = "1u"
RAMP_STOP = "1.32m"
RAMP_MAX_STEP = "2u"

# The source's ramp starts below the window, so that it crosses the low end
SOURCE_RAMP_START = LOW - 0.02

# Mismatch samples at the typical point, and the targets of issue 15
SPREAD_POINT = ("tt", 3.3, 27)
SPREAD_VIN = 0.2
SAMPLES = 30
MAX_SIGMA_EM = 0.8
MAX_SIGMA_OS_MV = 0.67
SECTION = "mismatch"

# Transient check of the charge current on a capacitor
TRANSIENT_POINT = ("tt", 3.3, 27)
TRANSIENT_VIN = 1.0
TRANSIENT_FARAD = 10e-12
TRANSIENT_START = 0.70
TRANSIENT_LEVELS = (0.75, 1.20)
TRANSIENT_STOP = "5u"
TRANSIENT_MAX_STEP = "2n"
TRANSIENT_MATCH = 1e-3


class CopyError(ValueError):
    pass


def point_name(corner, temp):
    return f"{corner}_{'m' if temp < 0 else ''}{abs(temp)}"


POINTS = {point_name(corner, temp): (corner, vdd, temp)
          for corner, vdd in CORNERS.items() for temp in TEMPS}


def label(vin, end):
    return f"{vin:.1f}".replace(".", "p") + f"_{end}"


def labels():
    return [label(vin, end) for vin in VINS for end in ENDS]


# Render the benches

def context(kit, refpair_netlist, block_netlist, corner, vdd, temp, model_lib, seed):
    return dict(cell=CELL, model_lib=model_lib or kit.model_lib, corner=corner, vdd=vdd,
                temp=temp, seed=seed, refpair_netlist=Path(refpair_netlist).resolve(),
                block_netlist=Path(block_netlist).resolve(), guess_vbg1=refpair.GUESS_VBG1,
                guess_vbg2=refpair.GUESS_VBG2, guess_pbias_drop=refpair.GUESS_PBIAS_DROP,
                guess_o1=refpair.GUESS_O1,
                guess_gate_drop=GUESS_GATE_DROP, guess_tail_drop=GUESS_TAIL_DROP,
                steps=[], ramp=None, transient=None)


def ramps(vdd):
    """The sink's vcap ramp from RAMP_TOP down to 0 V and the source's from the window's
    low end up to VDD, each after a short hold."""
    hold, end = f"{RAMP_HOLD:g}", f"{RAMP_HOLD + RAMP_SECONDS:g}"
    sink = dict(figure="discharge", instance="d", sign="-", reference=HIGH, direction="fall",
                share=KNEE_SHARE, pwl=f"0 {RAMP_TOP} {hold} {RAMP_TOP} {end} 0")
    source = dict(figure="charge", instance="c", sign="", reference=LOW, direction="rise",
                  share=KNEE_SHARE,
                  pwl=f"0 {SOURCE_RAMP_START:g} {hold} {SOURCE_RAMP_START:g} {end} {vdd}")
    return sink, source


def copy_deck(kit, refpair_netlist, block_netlist, corner, vdd, temp, model_lib=None, seed=None,
              headroom=True):
    """DC bench of one charging and one discharging instance, stepped through VIN and vcap,
    then vcap ramped through the headroom of each current."""
    values = context(kit, refpair_netlist, block_netlist, corner, vdd, temp, model_lib, seed)
    instances = [dict(name="c", title="Charging instance, CHG high, into a held vcap",
                      steer="charge", vin=VINS[0], vcap=LOW, farad=None, ramp=None),
                 dict(name="d", title="Discharging instance, DIS high, from a held vcap",
                      steer="discharge", vin=VINS[0], vcap=LOW, farad=None, ramp=None)]
    steps = []
    for vin in VINS:
        for end, vcap in ENDS.items():
            steps.append(dict(label=label(vin, end), instances=("c", "d"),
                              alters=[("vinc", vin), ("vind", vin), ("vcapc", vcap),
                                      ("vcapd", vcap)],
                              currents=[("c", "", "c"), ("d", "-", "d")], mean=True))
    ramp = None
    if headroom:
        sink, source = ramps(vdd)
        instances[1]["ramp"], instances[0]["ramp"] = sink["pwl"], source["pwl"]
        ramp = dict(vin=HEADROOM_VIN, step=RAMP_STEP, stop=RAMP_STOP, max_step=RAMP_MAX_STEP,
                    sweeps=[sink, source])
    values.update(kind="dc", instances=instances, steps=steps, ramp=ramp)
    return render(TEMPLATE, **values)


def spread_steps(vin=SPREAD_VIN, vdd=SPREAD_POINT[1]):
    """Steps of one instance steered to charge, then to discharge, at each end of the window."""
    steps = []
    for end, vcap in ENDS.items():
        steps.append(dict(label=f"{end}_charge", instances=("s",),
                          alters=[("vins", vin), ("vcaps", vcap), ("vchgs", vdd), ("vdiss", 0)],
                          currents=[("s", "", "c")], mean=False))
        steps.append(dict(label=f"{end}_discharge", instances=("s",),
                          alters=[("vchgs", 0), ("vdiss", vdd)],
                          currents=[("s", "-", "d")], mean=False))
    return steps


def spread_deck(kit, refpair_netlist, block_netlist, model_lib, seed, vin=SPREAD_VIN):
    """DC bench of one instance of a mismatch sample, so its charge and discharge share A2."""
    corner, vdd, temp = SPREAD_POINT
    values = context(kit, refpair_netlist, block_netlist, SECTION, vdd, temp, model_lib, seed)
    instances = [dict(name="s", title="Instance steered by its own CHG and DIS sources",
                      steer="sources", vin=vin, vcap=LOW, farad=None, ramp=None)]
    values.update(kind="mismatch", instances=instances, steps=spread_steps(vin, vdd))
    return render(TEMPLATE, **values)


def transient_deck(kit, refpair_netlist, block_netlist):
    """The charging instance on an ideal capacitor, for its slope against the DC bench."""
    corner, vdd, temp = TRANSIENT_POINT
    values = context(kit, refpair_netlist, block_netlist, corner, vdd, temp, None, None)
    instances = [dict(name="c", title="Charging instance on a capacitor released at t = 0",
                      steer="charge", vin=TRANSIENT_VIN, vcap=TRANSIENT_START,
                      farad=f"{TRANSIENT_FARAD:g}", ramp=None)]
    low, high = TRANSIENT_LEVELS
    values.update(kind="transient", instances=instances,
                  transient=dict(instance="c", step="1n", stop=TRANSIENT_STOP,
                                 max_step=TRANSIENT_MAX_STEP, farad=f"{TRANSIENT_FARAD:g}",
                                 low=low, high=high))
    return render(TEMPLATE, **values)


def library(kit):
    """A one-section library of the combined set at tt with device mismatch on."""
    return kit.one_section(SECTION, "tt transistors and passives with device mismatch, "
                                    "process variation off", SPREAD_POINT[0], mismatch=True)


# Read the figures

def point_figures():
    names = []
    for step in labels():
        names += [f"{kind}_{step}" for kind in ("ec", "ed", "em", "ic", "id", "irc", "ird",
                                                 "osc", "osd", "iddc", "iddd", "vbg1", "vbg2")]
    return names + ["discharge_ref_ua", "knee_discharge", "charge_ref_ua", "knee_charge"]


def spread_figures():
    names = []
    for end in ENDS:
        for steer, current in (("charge", "c"), ("discharge", "d")):
            step = f"{end}_{steer}"
            names += [f"{kind}_{step}" for kind in (f"e{current}", f"i{current}", "irs", "oss",
                                                     "idds", "vbg1", "vbg2")]
    return names


def require(figures, names):
    """The named figures as floats; a missing or non-finite one raises CopyError."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise CopyError(f"figures not printed: {', '.join(missing)}")
    values = {}
    for name in names:
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise CopyError(f"figure {name} is not a finite number: {value!r}")
        values[name] = float(value)
    return values


# Judge the DC point

def dead_reasons(figures, steps, instances):
    """Why a step's DC point is not live, empty when every step is."""
    reasons = []
    for step in steps:
        vbg1, vbg2 = figures[f"vbg1_{step}"], figures[f"vbg2_{step}"]
        low, high = refpair.LIVE_VBG1
        if not low <= vbg1 <= high:
            reasons.append(f"{step}: VBG1 {vbg1:.4g} V is outside {low} to {high} V")
        low, high = refpair.LIVE_VBG2
        if not low <= vbg2 <= high:
            reasons.append(f"{step}: VBG2 {vbg2:.4g} V is outside {low} to {high} V")
        for instance in instances:
            offset = figures[f"os{instance}_{step}"]
            if not abs(offset) <= MAX_OFFSET_MV:
                reasons.append(f"{step}: A2 offset of instance {instance} {offset:.3g} mV is "
                               f"over {MAX_OFFSET_MV:g} mV")
            supply = figures[f"idd{instance}_{step}"]
            if not supply <= MAX_IDD_UA:
                reasons.append(f"{step}: supply current of instance {instance} {supply:.1f} uA "
                               f"is over {MAX_IDD_UA:g} uA")
    return reasons


def ramp_reasons(figures):
    """Why a headroom ramp strays from the stepped point at its window end; empty when
    neither does."""
    reasons = []
    for figure, stepped in (("discharge", f"id_{label(HEADROOM_VIN, 'hi')}"),
                            ("charge", f"ic_{label(HEADROOM_VIN, 'lo')}")):
        ramped = figures[f"{figure}_ref_ua"]
        if not abs(ramped - figures[stepped]) <= RAMP_MATCH * abs(figures[stepped]):
            reasons.append(f"the {figure} ramp reads {ramped:.5g} uA where the stepped point "
                           f"{stepped} gives {figures[stepped]:.5g} uA")
    return reasons


def worst_error(figures, steps=None):
    """The greatest |em| of the steps and its step; on a tie the first step."""
    steps = steps or labels()
    found = None
    for step in steps:
        value = figures[f"em_{step}"]
        if found is None or abs(value) > abs(found[0]):
            found = (value, step)
    return found


def margins(figures):
    """Knees and margins of the sink under and the source over the vcap window."""
    sink, source = figures["knee_discharge"], figures["knee_charge"]
    return dict(knee_discharge=sink, margin_discharge=LOW - sink,
                knee_charge=source, margin_charge=source - HIGH)


@dataclass
class CopyPoint:
    name: str
    corner: str
    vdd: float
    temp: float
    cpu_s: float = None
    figures: dict = None
    refusal: str = None
    worst: tuple = None
    headroom: dict = None
    run_dir: Path = None

    def misses(self):
        if self.refusal:
            return [self.refusal]
        return [f"the {kind} margin {self.headroom[f'margin_{kind}']:.3f} V is negative"
                for kind in ("discharge", "charge") if not self.headroom[f"margin_{kind}"] >= 0]


def judge(point, figures):
    """Fill a point from its figures, or refuse it."""
    try:
        figures = require(figures, point_figures())
    except CopyError as error:
        point.refusal = str(error)
        return point
    point.figures = figures
    reasons = dead_reasons(figures, labels(), ("c", "d"))
    if reasons:
        point.refusal = "the DC point is not live: " + "; ".join(reasons)
        return point
    reasons = ramp_reasons(figures)
    if reasons:
        point.refusal = "; ".join(reasons)
        return point
    point.worst = worst_error(figures)
    point.headroom = margins(figures)
    return point


def measure_point(kit, refpair_netlist, block_netlist, folder, name):
    corner, vdd, temp = POINTS[name]
    point = CopyPoint(name, corner, vdd, temp, run_dir=Path(folder))
    try:
        deck = copy_deck(kit, refpair_netlist, block_netlist, corner, vdd, temp)
        result = sim.run(deck, folder)
    except sim.SimError as error:
        point.refusal = f"the run failed: {str(error).splitlines()[0]}"
        return point
    point.cpu_s = result.cpu_s
    return judge(point, result.figures)


# Judge the mismatch samples

def sample_sigma(values):
    """Sample standard deviation, n - 1 in the denominator."""
    if len(values) < 2:
        raise CopyError(f"a sample sigma needs at least 2 values, not {len(values)}")
    return statistics.stdev(values)


@dataclass
class Sample:
    seed: int
    cpu_s: float = None
    figures: dict = field(default_factory=dict)
    refusal: str = None


def read_sample(seed, figures, cpu_s=None):
    """ec, ed and em at both ends and the offset of one sample, or the reason it has none."""
    sample = Sample(seed, cpu_s)
    try:
        values = require(figures, spread_figures())
    except CopyError as error:
        sample.refusal = str(error)
        return sample
    steps = [f"{end}_{steer}" for end in ENDS for steer in ("charge", "discharge")]
    reasons = dead_reasons(values, steps, ("s",))
    if reasons:
        sample.refusal = "the DC point is not live: " + "; ".join(reasons)
        return sample
    read = {}
    for end in ENDS:
        read[f"ec_{end}"] = values[f"ec_{end}_charge"]
        read[f"ed_{end}"] = values[f"ed_{end}_discharge"]
        read[f"em_{end}"] = (read[f"ec_{end}"] + read[f"ed_{end}"]) / 2
    read["os"] = values["oss_lo_charge"]
    sample.figures = read
    return sample


def spread(samples, expected):
    """Mean and sample sigma of em at each end and of os, and the misses against the targets."""
    misses = [f"sample {sample.seed}: {sample.refusal}" for sample in samples if sample.refusal]
    good = [sample for sample in samples if not sample.refusal]
    if len(good) != expected:
        misses.append(f"{len(good)} of {expected} samples ran")
    if len(good) < 2:
        return {}, misses
    stats = {}
    for name in ("em_lo", "em_hi", "os"):
        values = [sample.figures[name] for sample in good]
        stats[name] = (statistics.fmean(values), sample_sigma(values))
    for name in ("em_lo", "em_hi"):
        if not stats[name][1] <= MAX_SIGMA_EM:
            misses.append(f"sigma of {name} {stats[name][1]:.3f} % is over {MAX_SIGMA_EM:g} %")
    if not stats["os"][1] <= MAX_SIGMA_OS_MV:
        misses.append(f"sigma of os {stats['os'][1]:.3f} mV is over {MAX_SIGMA_OS_MV:g} mV")
    return stats, misses


def run_sample(kit, refpair_netlist, block_netlist, lib, folder, seed):
    try:
        deck = spread_deck(kit, refpair_netlist, block_netlist, lib, seed)
        result = sim.run(deck, folder, seed=seed)
    except sim.SimError as error:
        return Sample(seed, refusal=f"the run failed: {str(error).splitlines()[0]}")
    return read_sample(seed, result.figures, result.cpu_s)


# Compare the transient with the DC bench

def transient_comparison(transient, dc):
    """The capacitor's slope against the DC charge current at the same VIN, and the misses."""
    values = require(transient, ("slope_ua", "ir_tran", "idd_tran", "vbg1_tran", "vbg2_tran",
                                 "os_tran", "vcap_end"))
    steps = [label(TRANSIENT_VIN, end) for end in ENDS]
    reference = require(dc, [f"{kind}_{step}" for step in steps for kind in ("ic", "irc")])
    current = statistics.fmean(reference[f"ic_{step}"] for step in steps)
    input_current = statistics.fmean(reference[f"irc_{step}"] for step in steps)
    misses = dead_reasons(dict(vbg1_tran=values["vbg1_tran"], vbg2_tran=values["vbg2_tran"],
                               osc_tran=values["os_tran"], iddc_tran=values["idd_tran"]),
                          ["tran"], ("c",))
    deviation = values["slope_ua"] / current - 1
    if not abs(deviation) <= TRANSIENT_MATCH:
        misses.append(f"the slope gives {values['slope_ua']:.5g} uA, the DC bench "
                      f"{current:.5g} uA, {100 * deviation:+.3f} %")
    return dict(slope_ua=values["slope_ua"], dc_ua=current, deviation=deviation,
                input_tran_ua=values["ir_tran"], input_dc_ua=input_current,
                vcap_end=values["vcap_end"]), misses


# Report

def report_point(point):
    print(f"point {point.name}: {point.corner}, {point.vdd:g} V, {point.temp} degC, "
          f"run {point.run_dir}")
    if point.figures is None:
        print(f"  refused: {point.refusal}")
        return
    figures = point.figures
    print(f"  {'step':8} {'ir_uA':>8} {'ic_uA':>8} {'id_uA':>8} {'ec_%':>7} {'ed_%':>7} "
          f"{'em_%':>7} {'osc_mV':>7} {'osd_mV':>7} {'iddc_uA':>7} {'iddd_uA':>7} "
          f"{'vbg1_V':>7} {'vbg2_V':>7}")
    for step in labels():
        print(f"  {step:8} {figures[f'irc_{step}']:8.4f} {figures[f'ic_{step}']:8.4f} "
              f"{figures[f'id_{step}']:8.4f} {figures[f'ec_{step}']:7.3f} "
              f"{figures[f'ed_{step}']:7.3f} {figures[f'em_{step}']:7.3f} "
              f"{figures[f'osc_{step}']:7.3f} {figures[f'osd_{step}']:7.3f} "
              f"{figures[f'iddc_{step}']:7.2f} {figures[f'iddd_{step}']:7.2f} "
              f"{figures[f'vbg1_{step}']:7.4f} {figures[f'vbg2_{step}']:7.4f}")
    if point.refusal:
        print(f"  refused: {point.refusal}")
        return
    headroom = point.headroom
    print(f"  CPU {point.cpu_s:.1f} s, worst |em| {abs(point.worst[0]):.3f} % at {point.worst[1]}, "
          f"sink knee {headroom['knee_discharge']:.3f} V margin "
          f"{headroom['margin_discharge']:.3f} V, source knee {headroom['knee_charge']:.3f} V "
          f"margin {headroom['margin_charge']:.3f} V")


def report_summary(points):
    print(f"{'point':7} {'corner':6} {'vdd':>4} {'temp':>4} {'cpu_s':>6} {'worst_em_%':>10} "
          f"{'at':8} {'sink_margin_V':>13} {'source_margin_V':>15}")
    for point in points:
        head = f"{point.name:7} {point.corner:6} {point.vdd:4.1f} {point.temp:4d}"
        cpu = "-" if point.cpu_s is None else f"{point.cpu_s:.1f}"
        if point.refusal:
            print(f"{head} {cpu:>6} refused")
            continue
        print(f"{head} {cpu:>6} {point.worst[0]:10.3f} {point.worst[1]:8} "
              f"{point.headroom['margin_discharge']:13.3f} {point.headroom['margin_charge']:15.3f}")
    cpu = sum(point.cpu_s for point in points if point.cpu_s is not None)
    print(f"total ngspice CPU {cpu:.1f} s")


def report_spread(samples, stats):
    print(f"{'seed':>4} {'ec_lo_%':>8} {'ed_lo_%':>8} {'em_lo_%':>8} {'ec_hi_%':>8} "
          f"{'ed_hi_%':>8} {'em_hi_%':>8} {'os_mV':>7} {'cpu_s':>6}")
    for sample in samples:
        if sample.refusal:
            print(f"{sample.seed:4d} refused: {sample.refusal}")
            continue
        values = sample.figures
        print(f"{sample.seed:4d} " + " ".join(
            f"{values[name]:8.3f}" for name in ("ec_lo", "ed_lo", "em_lo", "ec_hi", "ed_hi",
                                                "em_hi")) + f" {values['os']:7.3f} "
              f"{sample.cpu_s:6.1f}")
    for name, unit in (("em_lo", "%"), ("em_hi", "%"), ("os", "mV")):
        if name in stats:
            mean, sigma = stats[name]
            print(f"{name}: mean {mean:.4f} {unit}, sample sigma {sigma:.4f} {unit}")
    cpu = sum(sample.cpu_s for sample in samples if sample.cpu_s is not None)
    print(f"total ngspice CPU {cpu:.1f} s")


# Run

def run_points(kit, args, out):
    names = list(dict.fromkeys(args.point or (SHORT if args.short else POINTS)))

    def run(name):
        print(f"run {name}", flush=True)
        return measure_point(kit, args.refpair, args.block, out / name, name)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        points = list(pool.map(run, names))
    for point in points:
        report_point(point)
    report_summary(points)
    failed = [(point, miss) for point in points for miss in point.misses()]
    for point, miss in failed:
        print(f"copy: FAIL at {point.name}, {miss}")
    if failed:
        return 1
    print(f"copy: every point is live and both margins are at least 0 V")
    return 0


def run_spread(kit, args, out):
    out.mkdir(parents=True, exist_ok=True)
    lib = out / "mismatch.lib.spice"
    lib.write_text(library(kit))
    seeds = range(1, args.samples + 1)

    def run(seed):
        return run_sample(kit, args.refpair, args.block, lib.resolve(), out / f"seed_{seed}",
                          seed)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        samples = list(pool.map(run, seeds))
    stats, misses = spread(samples, args.samples)
    report_spread(samples, stats)
    for miss in misses:
        print(f"spread: FAIL, {miss}")
    if misses:
        return 1
    print(f"spread: sigma of em at most {MAX_SIGMA_EM:g} % at both ends, "
          f"sigma of os at most {MAX_SIGMA_OS_MV:g} mV")
    return 0


def run_transient(kit, args, out):
    name = point_name(TRANSIENT_POINT[0], TRANSIENT_POINT[2])
    try:
        dc = sim.run(copy_deck(kit, args.refpair, args.block, *TRANSIENT_POINT, headroom=False),
                     out / "dc")
        transient = sim.run(transient_deck(kit, args.refpair, args.block), out / "tran")
        comparison, misses = transient_comparison(transient.figures, dc.figures)
    except (sim.SimError, CopyError) as error:
        print(f"transient: FAIL, {str(error).splitlines()[0]}")
        return 1
    print(f"transient at {name}, VIN = {TRANSIENT_VIN:g} V, ideal {TRANSIENT_FARAD * 1e12:g} pF "
          f"from {TRANSIENT_START:g} V (runs {out / 'tran'} and {out / 'dc'})")
    print(f"  slope C dV/dt {comparison['slope_ua']:.5f} uA between {TRANSIENT_LEVELS[0]:g} and "
          f"{TRANSIENT_LEVELS[1]:g} V, DC charge current {comparison['dc_ua']:.5f} uA, "
          f"{100 * comparison['deviation']:+.4f} %")
    print(f"  input current {comparison['input_tran_ua']:.5f} uA in the transient, "
          f"{comparison['input_dc_ua']:.5f} uA in the DC bench; vcap "
          f"{comparison['vcap_end']:.4f} V at {TRANSIENT_STOP}s")
    print(f"  CPU {transient.cpu_s:.1f} s transient, {dc.cpu_s:.1f} s DC")
    for miss in misses:
        print(f"transient: FAIL, {miss}")
    return 1 if misses else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m belcell.blocks.vfc.copy")
    parser.add_argument("--refpair", default="build/spice/refpair.spice")
    parser.add_argument("--block", default="build/spice/vfc_input.spice")
    parser.add_argument("--out", default="build/vfc_input/copy")
    parser.add_argument("--point", action="append", choices=list(POINTS),
                        help="point to run, repeatable (default: all nine)")
    parser.add_argument("--short", action="store_true", help=f"run {', '.join(SHORT)} only")
    parser.add_argument("--samples", type=int, nargs="?", const=SAMPLES,
                        help=f"run this many mismatch samples at VIN = {SPREAD_VIN:g} V instead, "
                             f"seeds 1 up (default {SAMPLES})")
    parser.add_argument("--transient", action="store_true",
                        help="compare a capacitor's slope with the DC charge current instead")
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)

    for path in (args.refpair, args.block):
        if not Path(path).is_file():
            parser.error(f"no netlist {path}, run python -m belcell.build first")
    if args.samples is not None and args.samples < 2:
        parser.error("--samples needs at least 2")
    kit = kits.load(args.kit)
    out = Path(args.out)
    if args.samples is not None:
        return run_spread(kit, args, out)
    if args.transient:
        return run_transient(kit, args, out)
    return run_points(kit, args, out)


if __name__ == "__main__":
    sys.exit(main())
