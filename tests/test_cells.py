# Cell declarations

import tomllib
from pathlib import Path

import pytest

from belcell import kit as kits
from belcell.primitives import CELLS, MODULES
from belcell.primitives.base import Primitive

ROOT = Path(__file__).resolve().parents[1]


def test_declarations_match_signoff_and_layout_check():
    print("compare the declared cells with signoff/primitives.toml and the layout check's list")
    signoff = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    checked = tomllib.loads((ROOT / "belcell" / "checks" / "layout" / "layout.toml").read_text())
    declared = list(CELLS)
    print(f"  {len(declared)} declared: {' '.join(declared)}")
    assert sorted(signoff["library"]["cells"]) == sorted(declared)
    assert sorted(cell["name"] for cell in checked["cell"]) == sorted(declared)


def test_one_size_feeds_each_signoff_bench():
    print("find the size whose bench deck signoff runs, one for each bench")
    signoff = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    benches = {bench["name"] for bench in signoff["bench"]}
    for module in MODULES:
        judged = [size.name for size in module.SIZES if size.signoff]
        if hasattr(module, "BENCH"):
            print(f"  {module.BENCH}: {' '.join(judged)}")
            assert len(judged) == 1
            assert module.BENCH in benches
        else:
            assert judged == []
    assert CELLS["pnp_cc8_m"].signoff and CELLS["pnp_cc8_m"].currents[0] == "2u"


@pytest.mark.parametrize("name", list(CELLS))
def test_every_cell_has_the_primitive_shape(name):
    print(f"make {name} and check its ports against its drawing")
    kit = kits.load()
    cell = CELLS[name].make()
    assert isinstance(cell, Primitive)
    assert cell.name == name
    layout = cell.layout(kit)
    assert [port.name for port in layout.ports] == list(cell.ports)
    assert f".subckt {name} {' '.join(cell.ports)}" in cell.schematic(kit)
