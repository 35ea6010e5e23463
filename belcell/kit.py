# Process kit facts

import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rules:
    """Drawing rules in nm, each named after the kit rule it comes from."""

    grid: int
    licon: int                 # licon.1
    mcon: int                  # mcon.1
    tap_licon_enclosure: int   # licon.7, in one direction
    via1: int                  # via.1a + 2 * via.4a, the smallest via1 box in Magic
    via2: int                  # via2.1a + 2 * via2.4, the smallest via2 box in Magic
    met1_width: int            # met1.1
    met2_spacing: int          # met2.2
    met3_width: int            # met3.1
    met3_spacing: int          # met3.2
    nwell_width: int           # nwell.1
    nwell_spacing: int         # nwell.2a
    nwell_nsd_enclosure: int   # n+ tap inside n-well, Magic's "surround *nsd allnwell"

    # Thick-oxide (g5v0d10v5) MOS
    mv_gate_length: int        # poly.13, the shortest 5 V PMOS gate
    mv_diff_width: int         # difftap.14
    mv_nwell_enclosure: int    # difftap.17 and difftap.19, 5 V diffusion and tap inside n-well
    gate_extension: int        # poly.8
    diff_extension: int        # poly.7
    licon_gate_spacing: int    # licon.11
    diff_contact_enclosure: int    # licon.5c, in one direction
    poly_contact_enclosure: int    # licon.8a, in one direction
    poly_contact_diff_spacing: int  # licon.9 + psdm.5a, poly contact to p+ diffusion
    li_contact_enclosure: int  # li.5, in one direction
    mcon_met1_enclosure: int   # met1.5, in one direction
    mv_diff_spacing: int       # difftap.15a
    mv_diff_tap_spacing: int   # difftap.3, 5 V diffusion to 5 V tap
    mv_ndiff_ptap_spacing: int # difftap.15b
    diff_contact_side: int     # licon.5a
    poly_contact_side: int     # licon.8
    li_spacing: int            # li.3
    met1_spacing: int          # met1.2

    # Precision resistor
    res_head_length: int       # licon.1c + li.5, Magic's "extend xpc/a uhrpoly"
    res_spacing: int           # poly.9, the bar gap of the kit's own resistor generator
    res_diff_spacing: int      # poly.9, precision resistor to diffusion

    # MIM capacitor
    mim_width: int             # capm.1
    mim_spacing: int           # capm.2a
    mim_met3_enclosure: int    # capm.3
    mim_contact_enclosure: int # capm.4 - via3.4, Magic's "surround *mimcc *mimcap"
    mim_via3_spacing: int      # capm.5 - via3.4, Magic's "spacing *mimcap via3/m3"
    via3: int                  # via3.1 + 2 * via3.4, the smallest via3 box in Magic
    met4_wide_spacing: int     # met4.5b, beside metal4 wider than 3 um


@dataclass(frozen=True)
class PnpUnit:
    """One vertical PNP site of the kit's pnp_05v5 device, in nm from its lower left corner.

    The site repeats at its pitch. Its p-tap collector strip is shared with the
    neighbours, so each grid line carries one strip of 2 x tap_half wide.
    """

    device: str
    pitch: int
    base: tuple                # n-well base (Magic nbase), square, lo and hi
    emitter: tuple             # p+ emitter
    emitter_contact: tuple
    emitter_li: tuple
    emitter_mcon: tuple
    emitter_met1: tuple
    base_ring: tuple           # outer lo and hi of the n-tap base contact ring
    ring_width: int = 360
    base_strap: tuple = (905, 1385)    # met1 band over the bottom side of the base ring
    base_track: tuple = (975, 1295)    # met2 band of the base strap
    tap_half: int = 635
    tap_contact_half: int = 85

    @property
    def centre(self):
        return (self.emitter[0] + self.emitter[1]) // 2


@dataclass(frozen=True)
class ResistorBar:
    """One poly resistor device of fixed width, painted as a body with a contact head at each end.

    Magic extracts l as the drawn body length plus extracted_extra, and picks
    the device by the body width.
    """

    device: str
    width: int
    extracted_extra: int
    head_inset: int = 90       # mcon area inside the head, each side


# Magic layer names of the sky130 tech file
SKY130_MAGIC = {
    "pwell": "pwell",
    "nwell": "nwell",
    "pnp_base": "nbase",
    "pdiff": "pdiff",
    "pdiff_contact": "pdiffc",
    "ptap": "psubdiff",
    "ptap_contact": "psubdiffcont",
    "ntap": "nsubdiff",
    "ntap_contact": "nsubdiffcont",
    "li": "locali",
    "mcon": "viali",
    "met1": "metal1",
    "via1": "via1",
    "met2": "metal2",
    "via2": "via2",
    "met3": "metal3",
    "poly": "poly",
    "poly_contact": "polycont",
    "res_xhigh": "uhrpoly",
    "res_head": "xpc",
    "mim": "mimcap",
    "mim_contact": "mimcc",
    "via3": "via3",
    "met4": "metal4",
    "via4": "via4",
    "met5": "metal5",
    "mv_pdiff": "mvpdiff",
    "mv_pdiff_contact": "mvpdiffc",
    "mv_ndiff": "mvndiff",
    "mv_ndiff_contact": "mvndiffc",
    "mv_ntap": "mvnsubdiff",
    "mv_ntap_contact": "mvnsubdiffcont",
    "mv_ptap": "mvpsubdiff",
    "mv_ptap_contact": "mvpsubdiffcont",
}

# GDS layer and datatype pairs as Magic writes them
SKY130_GDS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "capm": (89, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "pnp_marker": (82, 44),
    "npc": (95, 20),
    "hvi": (75, 20),
    "urpm": (79, 20),
    "hvntm": (125, 20),
}

SKY130_DEVICES = {
    "pnp_3p40": "sky130_fd_pr__pnp_05v5_W3p40L3p40",
    "pnp_0p68": "sky130_fd_pr__pnp_05v5_W0p68L0p68",
    "pfet_5v": "sky130_fd_pr__pfet_g5v0d10v5",
    "res_xhigh_5p73": "sky130_fd_pr__res_xhigh_po_5p73",
    "res_xhigh_0p69": "sky130_fd_pr__res_xhigh_po_0p69",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "nfet_5v": "sky130_fd_pr__nfet_g5v0d10v5",
}

SKY130_RULES = Rules(
    grid=5,
    licon=170,
    mcon=170,
    tap_licon_enclosure=120,
    via1=260,
    via2=280,
    met1_width=140,
    met2_spacing=140,
    met3_width=300,
    met3_spacing=300,
    nwell_width=840,
    nwell_spacing=1270,
    nwell_nsd_enclosure=180,
    mv_gate_length=500,
    mv_diff_width=290,
    mv_nwell_enclosure=330,
    gate_extension=130,
    diff_extension=250,
    licon_gate_spacing=55,
    diff_contact_enclosure=60,
    poly_contact_enclosure=80,
    poly_contact_diff_spacing=235,
    li_contact_enclosure=80,
    mcon_met1_enclosure=60,
    res_head_length=2160,
    res_spacing=480,
    res_diff_spacing=480,
    mim_width=1000,
    mim_spacing=840,
    mim_met3_enclosure=140,
    mim_contact_enclosure=80,
    mim_via3_spacing=80,
    via3=320,
    met4_wide_spacing=400,
    mv_diff_spacing=300,
    mv_diff_tap_spacing=270,
    mv_ndiff_ptap_spacing=370,
    diff_contact_side=40,
    poly_contact_side=50,
    li_spacing=170,
    met1_spacing=140,
)

# The kit's W3p40L3p40 site is 6.70 um with a 3.40 um square emitter, its
# W0p68L0p68 site 3.98 um with a 0.68 um one. Magic tells the two apart by
# emitter area alone, and both share the base ring, straps and collector strip.
SKY130_PNP_UNITS = {
    "3p40": PnpUnit(
        device="pnp_3p40",
        pitch=6700,
        base=(765, 5935),
        emitter=(1650, 5050),
        emitter_contact=(1920, 4780),
        emitter_li=(1615, 5085),
        emitter_mcon=(1980, 4720),
        emitter_met1=(1825, 4875),
        base_ring=(945, 5755),
    ),
    "0p68": PnpUnit(
        device="pnp_0p68",
        pitch=3980,
        base=(765, 3215),
        emitter=(1650, 2330),
        emitter_contact=(1735, 2245),
        emitter_li=(1615, 2365),
        emitter_mcon=(1735, 2245),
        emitter_met1=(1575, 2405),
        base_ring=(945, 3035),
    ),
}


@dataclass(frozen=True)
class ResistorLaw:
    """Typical value of a poly resistor from its drawn size, as the kit's model card states it.

    Widths and lengths are in um. The law leaves out the narrow-width term,
    so it holds from narrow_width up.
    """

    sheet: float               # ohm per square of body
    length_offset: float       # leff = l - length_offset
    width_offset: float        # weff = w - width_offset
    head: float                # each head is head / (weff + head_width)
    head_width: float
    narrow_width: float

    def ohms(self, width, length):
        effective = self._effective_width(width)
        return (self.sheet * (length - self.length_offset) / effective
                + 2 * self.head / (effective + self.head_width))

    def length(self, width, ohms):
        """Body length in um that gives a resistance, heads included."""
        effective = self._effective_width(width)
        body = ohms - 2 * self.head / (effective + self.head_width)
        if body <= 0:
            raise KitError(f"{ohms} ohm is less than the heads of a {width} um resistor")
        return body * effective / self.sheet + self.length_offset

    def _effective_width(self, width):
        if width < self.narrow_width:
            raise KitError(f"width {width} um is under the {self.narrow_width} um the law covers")
        return width - self.width_offset


# Every timing resistor is built from the 5.73 um res_xhigh_po (design review, case 11)
SKY130_RESISTOR_BARS = {
    "xhigh_5p73": ResistorBar(device="res_xhigh_5p73", width=5730, extracted_extra=160),
    "xhigh_0p69": ResistorBar(device="res_xhigh_0p69", width=690, extracted_extra=160),
}

SKY130_XHIGH = ResistorLaw(sheet=2000.0, length_offset=0.0592, width_offset=0.056,
                           head=188.2, head_width=1.41, narrow_width=0.69)


# Folders of the kit's two model sets under libs.tech
MODEL_SETS = {"combined": "combined", "ngspice": "ngspice"}

# Passive corners of the combined set: parameter file and table name of the resistors and the
# capacitors
PASSIVE_CORNERS = {"low": ("low", "res_low", "cap_low"), "high": ("high", "res_high", "cap_high"),
                   "nom": ("nom", "res_typical", "cap_typical")}


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    rules: Rules
    magic_layers: dict = field(default_factory=dict)
    gds_layers: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    pnp_units: dict = field(default_factory=dict)
    resistor_bars: dict = field(default_factory=dict)
    xhigh: ResistorLaw = None

    @property
    def grid_nm(self):
        return self.rules.grid

    @property
    def magicrc(self):
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def model_lib(self):
        return self.model_set("combined")

    def model_set(self, name):
        """Path of one of the kit's SPICE model sets.

        signoff loads the combined set. The ngspice set is the one that applies
        the temperature coefficients of res_xhigh_po (skywater-pdk issue 169).
        """
        if name not in MODEL_SETS:
            raise KitError(f"unknown model set {name!r}; known: {', '.join(MODEL_SETS)}")
        return self.root / "libs.tech" / MODEL_SETS[name] / "sky130.lib.spice"

    def one_section(self, section, title, fet, passives="nom", mismatch=False):
        """A model library of one section of the combined set, with the given transistor and
        passive corners, and device mismatch on or off (process variation always off)."""
        root = Path(self.model_set("combined")).parent
        parameters, resistors, capacitors = PASSIVE_CORNERS[passives]
        rescap = f"{resistors}__{capacitors}"
        files = [f"continuous/parameters_fet_{fet}.spice",
                 f"continuous/parameters_res_{parameters}.spice",
                 f"continuous/parameters_cap_{parameters}.spice",
                 "continuous/models_global.spice", "continuous/models_fet.spice",
                 "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                 "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                 f"corners/{fet}.spice", f"corners/{fet}/specialized_cells.spice",
                 f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
        missing = [name for name in files if not (root / name).is_file()]
        if missing:
            raise FileNotFoundError(f"{section}: the kit has no {', '.join(missing)} under {root}")
        switches = [f"MC_MM_SWITCH={int(bool(mismatch))}", "MC_PR_SWITCH=0", "corner_factor=1",
                    "process_mc_factor=1", "mismatch_factor=1"]
        lines = [f"* {title}", f".lib {section}"]
        lines += [f".param {switch}" for switch in switches]
        lines += [f".include {root / name}" for name in files]
        lines.append(f".endl {section}")
        return "\n".join(lines) + "\n"

    def check(self):
        if not self.magicrc.is_file():
            raise KitError(f"kit {self.name}: no magicrc at {self.magicrc}")
        return self

    def on_grid(self, value_nm):
        return value_nm % self.rules.grid == 0


KITS = {
    "sky130A": dict(rules=SKY130_RULES, magic_layers=SKY130_MAGIC, gds_layers=SKY130_GDS,
                    devices=SKY130_DEVICES, pnp_units=SKY130_PNP_UNITS,
                    resistor_bars=SKY130_RESISTOR_BARS, xhigh=SKY130_XHIGH),
}


def load(name="sky130A", pdk_root=None):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known: {', '.join(sorted(KITS))}")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / name
    if not root.is_dir():
        raise KitError(f"kit {name}: no folder {root}")
    return Kit(name=name, root=root, **KITS[name]).check()
