# Reference pair

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from belcell.blocks.amplifier import Amplifier, Part
from belcell.blocks.devices import device, repeat, string
from belcell.templates import render

NAME = "refpair"
PORTS = ("VDD", "VSS", "VBG1", "VBG2", "pbias")
SIZING = Path(__file__).with_name("refpair_sizing.toml")

# PTAT core and legs
CORE_RATIO = 8
QA_UNITS = 1
CORE_WIDTH = 5.73
DIVIDER_WIDTH = 0.69

# Equal units of each resistor string. The divider's 8 + 28 units set the tap at 7/9.
RESISTOR_UNITS = {"R1": 2, "Ra": 20, "Rb": 8, "Rc1": 8, "Rc2": 28}

# Mirror finger, four to a branch
MIRROR = dict(w=4, l=16)
MIRROR_FINGERS = 4

# A1
PAIR = dict(w=8, l=8)
PAIR_FINGERS = 8
LOAD = dict(w=2, l=16)
LOAD_FINGERS = 4
COMPENSATION = dict(w=60, l=60)

# Cascode bias diode
CASCODE_DIODE = dict(w=1, l=16)

# Start-up
SENSE_PULLDOWN = dict(w=1, l=1)
SENSE_FINGERS = 1
KICK = dict(w=1, l=4)

# The sense cascode needs no match, and at the mirror's 4/16 um ngspice stopped at the first
# time step of the ff sweep at 65 and 75 degC on the kit's ngspice model set
SENSE_CASCODE = dict(w=4, l=4)

# Dead core of the recovery bench, with the cascodes nearly off and the masters on. The drops
# below the supply give pbias 0.86 V and pcas 2.45 V at 3.3 V and the same gate drive at 3.0
# and 3.6 V.
HELD_PBIAS_DROP = 2.44
HELD_PCAS_DROP = 0.85
HELD_O1 = 0.05
RECOVER_WINDOW_US = 300.0

# Bench
SWEEP_RELTOL = 1e-5
SWEEP_VNTOL = 1e-8
SWEEP_TEMPS = (-25, -15, -5, 5, 15, 25, 27, 35, 45, 55, 65, 75)
SWEEP_RAMP_US = 1.0
SWEEP_SETTLE_US = 100.0
SWEEP_WINDOW_US = 30.0
SWEEP_DRIFT_V = 20e-6
NOMINAL_TEMP = 27
RAMPS_US = {"slow": 1000.0, "fast": 1.0}
SETTLE_WINDOW_US = 300.0
SETTLE_BAND = 0.01
TIME_STEP_US = 0.5

# Longest time step once the core has settled; it sets the cost of the extracted runs
MAX_STEP_US = 2.0

# Starting guess of the steady copy's DC point, from the design values
GUESS_VBG1 = 1.2
GUESS_VBG2 = 0.75
GUESS_PBIAS_DROP = 1.5

# Starting guess of O1, near the gate voltage of MN2 at the core current. Without it ngspice falls
# back to gmin stepping, which at ff and 75 degC strays far enough to overflow a resistor model,
# and in a bench that steps other sources it can land on a dead point with VBG1 above VDD.
GUESS_O1 = 0.95

# Live window of a DC or settled point. ngspice can report a converged point far outside it
# (VBG1 3.0 V at 125 mA), so both sides and the supply current are bounded.
LIVE_VBG1 = (1.1, 1.35)
LIVE_VBG2 = (0.55, 0.9)
LIVE_IDD_A = 50e-6


# Keys of the solver's table, and the figures it writes beside them for the reader
SOLVER_KEYS = {"r1": "r1_ohm", "ra_ratio": "ra_over_r1", "rb_ratio": "rb_over_r1",
               "rc_ratio": "rc_over_r1", "tap": "tap", "qb_units": "nb"}
SOLVER_NOTES = {"divider_share", "ra_ohm", "rb_ohm", "rc1_ohm", "rc2_ohm", "residual_pct"}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Sizing:
    """Resistor ratios, divider tap and Qb count of the two legs."""

    r1: float
    ra_ratio: float
    rb_ratio: float
    rc_ratio: float
    tap: float
    qb_units: int

    @classmethod
    def load(cls, path=SIZING):
        """Read the table that python3 -m belcell.sizing.vbg2 --write makes."""
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise SizingError(f"cannot read sizing {path}: {error}") from None
        table = data.get("vbg2")
        if not isinstance(table, dict):
            raise SizingError(f"{path}: no [vbg2] table")
        missing = sorted(set(SOLVER_KEYS.values()) - set(table))
        unknown = sorted(set(table) - set(SOLVER_KEYS.values()) - SOLVER_NOTES)
        if missing or unknown:
            raise SizingError(f"{path}: missing {missing}, unknown {unknown}")
        sizing = cls(**{name: table[key] for name, key in SOLVER_KEYS.items()})
        sizing.check()
        return sizing

    def check(self):
        if not isinstance(self.qb_units, int) or isinstance(self.qb_units, bool) \
                or self.qb_units < 1:
            raise SizingError(f"qb_units must be a whole count of at least 1, not {self.qb_units!r}")
        for name in ("r1", "ra_ratio", "rb_ratio", "rc_ratio"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) \
                    or not math.isfinite(value) or value <= 0:
                raise SizingError(f"{name} must be a positive number, not {value!r}")
        if not isinstance(self.tap, (int, float)) or not 0 < self.tap < 1:
            raise SizingError(f"tap must lie between 0 and 1, not {self.tap!r}")

    def strings(self, kit):
        """Each resistor as a string of equal units: (count, width in um, unit l in um).

        Both divider strings take one unit, so the tap is set by their counts alone.
        """
        divider = self.rc_ratio * self.r1 / (RESISTOR_UNITS["Rc1"] + RESISTOR_UNITS["Rc2"])
        found = {}
        for name, (ohms, width) in self.resistors().items():
            count = RESISTOR_UNITS[name]
            unit = divider if name in ("Rc1", "Rc2") else ohms / count
            found[name] = (count, width, round(kit.xhigh.length(width, unit), 2))
        return found

    def resistors(self):
        """Each resistor's value in ohm and its width in um."""
        divider = self.rc_ratio * self.r1
        return {
            "R1": (self.r1, CORE_WIDTH),
            "Ra": (self.ra_ratio * self.r1, CORE_WIDTH),
            "Rb": (self.rb_ratio * self.r1, CORE_WIDTH),
            "Rc1": ((1 - self.tap) * divider, DIVIDER_WIDTH),
            "Rc2": (self.tap * divider, DIVIDER_WIDTH),
        }


def amplifier():
    """A1, from the sizes above as they stand when the schematic is written."""
    return Amplifier(pair=Part(PAIR, PAIR_FINGERS), load=Part(LOAD, LOAD_FINGERS),
                     stage=Part(LOAD, 2 * LOAD_FINGERS))


class RefPair:
    """PTAT core with a 1:8 PNP array, A1, cascoded PMOS mirrors, two legs and a start-up."""

    name = NAME
    ports = PORTS

    def __init__(self, sizing=None):
        self.sizing = sizing or Sizing.load()

    def groups(self, kit):
        pnp = kit.devices["pnp_3p40"]
        pfet = kit.devices["pfet_5v"]
        nfet = kit.devices["nfet_5v"]
        sizing = self.sizing
        models = {CORE_WIDTH: kit.devices["res_xhigh_5p73"],
                  DIVIDER_WIDTH: kit.devices["res_xhigh_0p69"]}

        strings = sizing.strings(kit)

        def resistor(name, first, second):
            count, width, length = strings[name]
            return string(name, first, second, count, models[width], length)

        def branch(index, output):
            return (repeat(f"MP{index}", MIRROR_FINGERS, (f"S{index}", "pbias", "VDD", "VDD"),
                           pfet, MIRROR)
                    + repeat(f"MC{index}", MIRROR_FINGERS, (output, "pcas", f"S{index}", "VDD"),
                             pfet, MIRROR))

        groups = [
            ("PTAT core", [device("Q1", ("VSS", "VSS", "E1"), pnp)]
             + repeat("Q2", CORE_RATIO, ("VSS", "VSS", "E2"), pnp)
             + resistor("R1", "N2", "E2")),
            ("Mirror master, set by the second stage of A1", branch(0, "pbias")),
            ("Core copies", branch(1, "E1") + branch(2, "N2")),
            ("Leg 1", branch(3, "VBG1") + resistor("Ra", "VBG1", "EA")
             + repeat("QA", QA_UNITS, ("VSS", "VSS", "EA"), pnp)),
            ("Leg 2 and the VBG2 divider", branch(4, "Y") + resistor("Rb", "Y", "EB")
             + repeat("QB", sizing.qb_units, ("VSS", "VSS", "EB"), pnp)
             + resistor("Rc1", "Y", "VBG2") + resistor("Rc2", "VBG2", "VSS")),
            ("A1 tail", repeat("MT", MIRROR_FINGERS, ("T", "pbias", "VDD", "VDD"), pfet, MIRROR)),
            ("A1 input pair in its own n-well on the tail",
             amplifier().pair_devices(pfet, "T", "E1", "N2", "D1", "O1")),
            ("A1 load and second stage",
             amplifier().stage_devices(nfet, "D1", "O1", "pbias")
             + [device("CC", ("O1", "VSS"), kit.devices["mim"], **COMPENSATION)]),
            ("Cascode bias",
             repeat("MN3", 2 * LOAD_FINGERS, ("pcas", "O1", "VSS", "VSS"), nfet, LOAD)
             + [device("MD", ("pcas", "pcas", "VDD", "VDD"), pfet, **CASCODE_DIODE)]),
            ("Start-up, off once a cascoded copy of the core current lifts K",
             [device("MW", ("K", "pcas", "VBG1", "VSS"), nfet, **SENSE_PULLDOWN)]
             + repeat("MK", SENSE_FINGERS, ("SK", "pbias", "VDD", "VDD"), pfet, MIRROR)
             + repeat("MKC", SENSE_FINGERS, ("K", "pcas", "SK", "VDD"), pfet, SENSE_CASCODE)
             + [device("MS", ("O1", "K", "VDD", "VDD"), pfet, **KICK)]),
        ]
        return groups

    def schematic(self, kit):
        return render("refpair.spice.j2", cell=self.name, ports=self.ports,
                      groups=self.groups(kit))


def live_window():
    return dict(live_vbg1=LIVE_VBG1, live_vbg2=LIVE_VBG2, live_idd=LIVE_IDD_A)


def tcsweep_deck(kit, netlist, corner="tt", vdd=None, temps=SWEEP_TEMPS, model_set="combined"):
    """The temperature sweep of VBG1, VBG2 and their difference."""
    temps = list(temps)
    if temps != sorted(set(temps)) or NOMINAL_TEMP not in temps or len(temps) < 3:
        raise ValueError(f"sweep temperatures must rise and hold {NOMINAL_TEMP} degC: {temps}")
    return render("bench_tcsweep.sp.j2", model_lib=kit.model_set(model_set), corner=corner,
                  netlist=Path(netlist).resolve(), cell=NAME, vdd=vdd, temps=temps,
                  nominal_index=temps.index(NOMINAL_TEMP), span=temps[-1] - temps[0],
                  reltol=SWEEP_RELTOL, vntol=SWEEP_VNTOL, ramp=SWEEP_RAMP_US, settle=SWEEP_SETTLE_US,
                  window=SWEEP_WINDOW_US, drift=SWEEP_DRIFT_V, step=TIME_STEP_US, max_step=MAX_STEP_US,
                  **live_window())


def rampup_deck(kit, netlist, corner="tt", vdd=None, temp=None, ramps_us=None, model_lib=None):
    """Supply ramps of the reference pair against its own live DC point."""
    ramps_us = RAMPS_US if ramps_us is None else dict(ramps_us)
    if not ramps_us or any(not (isinstance(time, (int, float)) and math.isfinite(time)
                                and time > 0) for time in ramps_us.values()):
        raise ValueError(f"ramp times must be positive numbers of us: {ramps_us}")
    return render("bench_rampup.sp.j2", model_lib=model_lib or kit.model_lib, corner=corner,
                  netlist=Path(netlist).resolve(), cell=NAME, vdd=vdd, temp=temp,
                  ramps=ramps_us, window=SETTLE_WINDOW_US, band=SETTLE_BAND,
                  step=TIME_STEP_US, max_step=MAX_STEP_US, **live_window(),
                  guess_vbg1=GUESS_VBG1, guess_vbg2=GUESS_VBG2, guess_pbias_drop=GUESS_PBIAS_DROP)


def recover_deck(kit, netlist, corner="tt", vdd=None, temp=None, window_us=RECOVER_WINDOW_US):
    """Release of a dead core from a held state, against its own live DC point."""
    if not (isinstance(window_us, (int, float)) and math.isfinite(window_us) and window_us > 0):
        raise ValueError(f"the recovery window must be a positive number of us: {window_us}")
    return render("bench_recover.sp.j2", model_lib=kit.model_lib, corner=corner,
                  netlist=Path(netlist).resolve(), cell=NAME, vdd=vdd, temp=temp,
                  window=window_us, band=SETTLE_BAND, step=TIME_STEP_US, **live_window(),
                  guess_vbg1=GUESS_VBG1, guess_vbg2=GUESS_VBG2, guess_pbias_drop=GUESS_PBIAS_DROP,
                  held_pbias_drop=HELD_PBIAS_DROP, held_pcas_drop=HELD_PCAS_DROP, held_o1=HELD_O1)


BENCHES = {"tcsweep": tcsweep_deck, "rampup": rampup_deck}


def schematic(kit):
    return RefPair().schematic(kit)
