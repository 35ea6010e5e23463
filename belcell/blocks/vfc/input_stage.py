# Converter input stage and timing currents

import math

from belcell.blocks.amplifier import Amplifier, Part
from belcell.blocks.base import Block
from belcell.blocks.devices import device, repeat, stack, string
from belcell.templates import render

NAME = "vfc_input"
PORTS = ("VDD", "VSS", "VIN", "pbias", "CHG", "DIS", "vcap", "vmid")

# Input resistor R = Rtop + Rbot and the replica Rvi, each half a string of equal 5.73 um units.
# The converter issue re-centres R from the delivered frequency.
R_OHMS = 370e3
HALF_UNITS = 4
RESISTOR_WIDTH = 5.73

# Bias copies of the reference pair's mirror gate, 0.5 uA a finger
BIAS_FINGER = dict(w=4, l=16)
TAIL = dict(w=2, l=20)

# A2: input pair in its own n-well on the tail, NMOS load, and the second stage MN2 that sinks the
# master's current. Long devices are chains of series gates, since the kit's models end at 20 um.
# The pair's gate area and the load's low W/L set the offset; R2 degenerates MN2, so the gain
# from O2 to A grows less with the input current than the pass device's transconductance does.
PAIR = dict(w=4, l=20)
PAIR_FINGERS = 12
PAIR_SERIES = 2
LOAD = dict(w=4, l=20)
LOAD_FINGERS = 2
LOAD_SERIES = 3
STAGE = dict(w=4, l=20)
STAGE_FINGERS = 12
STAGE_OHMS = 100e3
NARROW_WIDTH = 0.69

# Compensation on the first stage's output
COMPENSATION = dict(w=68, l=68)

# Copies of the gate G: master diode, pass device, charge source and discharge reference
COPY = dict(w=4, l=20)
COPY_FINGERS = 8
COPY_SERIES = 2
MASTER_FINGERS = 8
COPY_CASCODE = dict(w=4, l=4)
CASCODE_FINGERS = 4

# Discharge sink, a low-voltage cascode mirror
SINK = dict(w=8, l=16)
SINK_FINGERS = 6
SINK_SERIES = 2
SINK_CASCODE = dict(w=10, l=4)

# Cascode biases: a PMOS diode of three long fingers in series, an NMOS long diode
PCAS_DIODE = dict(w=1, l=20)
PCAS_STACK = 3
NCAS_DIODE = dict(w=0.6, l=20)

# Dump node, held by a complementary follower pair at one PMOS gate-source drop
DUMP_N = dict(w=8, l=2)
DUMP_P = dict(w=16, l=2)

# Junction on S2 that turns a model artefact into a non-solution: the kit's res_xhigh_po law
# lets ngspice converge with S2 near 37 kV and MN2 off. The PMOS channel never conducts.
CLAMP = dict(w=1, l=1)

# Steering switches
SWITCH = dict(w=1, l=0.5)


def check_ohms(value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) \
            or not math.isfinite(value) or value <= 0:
        raise ValueError(f"R must be a positive number of ohm, not {value!r}")
    return float(value)


def amplifier():
    """A2, from the sizes above as they stand when the schematic is written."""
    return Amplifier(pair=Part(PAIR, PAIR_FINGERS, PAIR_SERIES),
                     load=Part(LOAD, LOAD_FINGERS, LOAD_SERIES), stage=Part(STAGE, STAGE_FINGERS))


class InputStage:
    """Input resistor, A2 with the replica Rvi and pass device, and the steered timing currents."""

    name = NAME
    ports = PORTS

    def __init__(self, r_ohms=R_OHMS):
        self.r_ohms = check_ohms(r_ohms)

    def unit_length(self, kit):
        """Body length in um of one unit; 2 x HALF_UNITS units make R."""
        return round(kit.xhigh.length(RESISTOR_WIDTH, self.r_ohms / (2 * HALF_UNITS)), 2)

    def groups(self, kit):
        pfet = kit.devices["pfet_5v"]
        nfet = kit.devices["nfet_5v"]
        resistor = kit.devices["res_xhigh_5p73"]
        length = self.unit_length(kit)

        def copy(prefix, output):
            return (stack(f"MP{prefix}", COPY_FINGERS, COPY_SERIES, (f"B{prefix}", "G", "VDD", "VDD"),
                          pfet, COPY)
                    + repeat(f"MC{prefix}", CASCODE_FINGERS, (output, "pcas", f"B{prefix}", "VDD"),
                             pfet, COPY_CASCODE))

        return [
            ("Input resistor, tap vmid at VIN/2",
             string("Rtop", "VIN", "vmid", HALF_UNITS, resistor, length)
             + string("Rbot", "vmid", "VSS", HALF_UNITS, resistor, length)),
            ("Replica Rvi of Rbot from node A",
             string("Rvi", "A", "VSS", HALF_UNITS, resistor, length)),
            ("A2 tail", [device("MT", ("T", "pbias", "VDD", "VDD"), pfet, **TAIL)]),
            ("A2 input pair in its own n-well on the tail",
             amplifier().pair_devices(pfet, "T", "vmid", "A", "D2", "O2")),
            ("A2 load, second stage and compensation",
             amplifier().stage_devices(nfet, "D2", "O2", "G", "S2")
             + string("R2", "S2", "VSS", 1, kit.devices["res_xhigh_0p69"],
                      round(kit.xhigh.length(NARROW_WIDTH, STAGE_OHMS), 2))
             + [device("MCL", ("S2", "VDD", "VDD", "VDD"), pfet, **CLAMP)]
             + [device("CC", ("O2", "VSS"), kit.devices["mim"], **COMPENSATION)]),
            ("Master diode on G",
             stack("MPM", MASTER_FINGERS, COPY_SERIES, ("G", "G", "VDD", "VDD"), pfet, COPY)),
            ("Pass device into A", copy("P", "A")),
            ("Charge source", copy("C", "OC")),
            ("Discharge reference", copy("D", "ND")),
            ("Discharge sink, low-voltage cascode mirror",
             stack("MNI", SINK_FINGERS, SINK_SERIES, ("NI", "ND", "VSS", "VSS"), nfet, SINK)
             + repeat("MNCI", SINK_FINGERS, ("ND", "ncas", "NI", "VSS"), nfet, SINK_CASCODE)
             + stack("MNO", SINK_FINGERS, SINK_SERIES, ("NO", "ND", "VSS", "VSS"), nfet, SINK)
             + repeat("MNCO", SINK_FINGERS, ("OD", "ncas", "NO", "VSS"), nfet, SINK_CASCODE)),
            ("Cascode biases",
             [device("MBN", ("ncas", "pbias", "VDD", "VDD"), pfet, **BIAS_FINGER),
              device("MDN", ("ncas", "ncas", "VSS", "VSS"), nfet, **NCAS_DIODE),
              device("MDN2", ("pcas", "ncas", "VSS", "VSS"), nfet, **NCAS_DIODE)]
             + stack("MDP", 1, PCAS_STACK, ("pcas", "pcas", "VDD", "VDD"), pfet, PCAS_DIODE)),
            ("Dump node DP, held near the middle of the window",
             [device("MHB", ("GN", "pbias", "VDD", "VDD"), pfet, **BIAS_FINGER),
              device("MHNR", ("GN", "GN", "M", "VSS"), nfet, **DUMP_N),
              device("MHPR", ("VSS", "VSS", "M", "M"), pfet, **DUMP_P),
              device("MHN", ("VDD", "GN", "DP", "VSS"), nfet, **DUMP_N),
              device("MHP", ("VSS", "VSS", "DP", "DP"), pfet, **DUMP_P)]),
            ("Steering, each current into vcap or into DP",
             [device("MSC1", ("OC", "CHG", "vcap", "VSS"), nfet, **SWITCH),
              device("MSC2", ("OC", "DIS", "DP", "VSS"), nfet, **SWITCH),
              device("MSD1", ("OD", "DIS", "vcap", "VSS"), nfet, **SWITCH),
              device("MSD2", ("OD", "CHG", "DP", "VSS"), nfet, **SWITCH)]),
        ]

    def schematic(self, kit):
        return render("vfc_input.spice.j2", cell=self.name, ports=self.ports,
                      groups=self.groups(kit))


def schematic(kit):
    return InputStage().schematic(kit)


# Drawn in a later issue, so the block is a schematic only
BLOCK = Block(name=NAME, ports=PORTS, schematic=schematic)
