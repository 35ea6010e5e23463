# Process kit facts

import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    grid_nm: int
    magic_layers: dict = field(default_factory=dict)
    gds_layers: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)

    @property
    def tech_dir(self):
        return self.root / "libs.tech"

    @property
    def magicrc(self):
        return self.tech_dir / "magic" / f"{self.name}.magicrc"

    @property
    def model_lib(self):
        return self.tech_dir / "combined" / "sky130.lib.spice"

    @property
    def ngspice_model_lib(self):
        return self.tech_dir / "ngspice" / "sky130.lib.spice"

    def check(self):
        if not self.magicrc.is_file():
            raise KitError(f"kit {self.name}: no magicrc at {self.magicrc}")
        return self

    def on_grid(self, value_nm):
        return value_nm % self.grid_nm == 0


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
}

# GDS layer and datatype pairs as Magic writes them
SKY130_GDS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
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
    "pnp_marker": (82, 44),
}

SKY130_DEVICES = {
    "pnp_3p40": "sky130_fd_pr__pnp_05v5_W3p40L3p40",
    "pnp_0p68": "sky130_fd_pr__pnp_05v5_W0p68L0p68",
    "nfet_5v": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet_5v": "sky130_fd_pr__pfet_g5v0d10v5",
    "res_xhigh": "sky130_fd_pr__res_xhigh_po",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}

KITS = {
    "sky130A": dict(grid_nm=5, magic_layers=SKY130_MAGIC, gds_layers=SKY130_GDS,
                    devices=SKY130_DEVICES),
}


def load(name="sky130A", pdk_root=None):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known: {', '.join(sorted(KITS))}")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / name
    if not root.is_dir():
        raise KitError(f"kit {name}: no folder {root}")
    return Kit(name=name, root=root, **KITS[name]).check()
