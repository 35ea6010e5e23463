# Block declarations

import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from belcell import build
from belcell import kit as kits
from belcell.blocks import BLOCKS, MODULES, collect
from belcell.blocks.base import Block

ROOT = Path(__file__).resolve().parents[1]


def stub(name="stub", layout=None):
    """A schematic-only block with one bench, built without Magic."""
    return Block(name=name, ports=("A", "B"),
                 schematic=lambda kit: f".subckt {name} A B\nR1 A B 1k\n.ends {name}\n",
                 layout=layout, benches={"dc": lambda kit, netlist: f"* dc of {netlist}\n"})


def refuse_magic(*arguments, **keywords):
    raise AssertionError("Magic ran for a block without a layout")


@pytest.mark.parametrize("module", MODULES, ids=[module.__name__ for module in MODULES])
def test_every_module_declares_its_block(module):
    print(f"render the schematic of {module.__name__} and compare its .subckt line")
    block = module.BLOCK
    assert isinstance(block, Block)
    subckt = re.findall(r"^\.subckt (\S+)(.*)$", block.schematic(kits.load()), re.MULTILINE)
    print(f"  {block.name}: {subckt}")
    assert subckt == [(block.name, "".join(f" {port}" for port in block.ports))]


def test_blocks_have_one_name_each():
    print(f"blocks {' '.join(BLOCKS)} from {len(MODULES)} modules")
    assert list(BLOCKS) == [module.BLOCK.name for module in MODULES]
    assert all(BLOCKS[name].name == name for name in BLOCKS)


def test_two_modules_with_one_name_fail():
    print("collect two modules that both declare stub")
    first = SimpleNamespace(__name__="first", BLOCK=stub())
    second = SimpleNamespace(__name__="second", BLOCK=stub())
    with pytest.raises(ValueError, match="stub is declared twice, again in second"):
        collect([first, second])


def test_build_names_no_block():
    print("read belcell/build.py for a block's name")
    source = (ROOT / "belcell" / "build.py").read_text().lower()
    assert "refpair" not in source


def test_block_without_layout_is_built_without_magic(tmp_path, monkeypatch, capsys):
    print("build a schematic-only block into a scratch folder")
    capsys.readouterr()
    monkeypatch.setattr(build.magic, "run", refuse_magic)
    build.build_block(stub(), tmp_path, kit=None)
    said = capsys.readouterr().out
    print(said)
    assert said.splitlines() == ["  stub: no layout yet, schematic and benches only"]
    assert (tmp_path / "spice" / "stub.spice").read_text().startswith(".subckt stub A B")
    deck = tmp_path / "benches" / "stub" / "dc.sp"
    assert deck.read_text() == f"* dc of {tmp_path / 'spice' / 'stub.spice'}\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["benches", "spice"]


def test_build_takes_a_block_by_name(tmp_path, monkeypatch):
    print("python3 -m belcell.build stub, with stub the only block")
    monkeypatch.setattr(build, "BLOCKS", {"stub": stub()})
    monkeypatch.setattr(build.magic, "run", refuse_magic)
    assert build.main(["stub", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "benches" / "stub" / "dc.sp").is_file()
    with pytest.raises(SystemExit):
        build.main(["nosuch", "--out", str(tmp_path)])


def test_bench_folder_is_named_after_the_block():
    print("bench folders of a block and of the primitives")
    assert build.bench_folder(Path("build"), "refpair") == Path("build/benches/refpair")
    assert build.bench_folder(Path("build"), build.PRIMITIVE_BENCHES) == \
        Path("build/benches/primitives")


@pytest.mark.parametrize("name", ["primitives", "refpair"])
def test_signoff_reads_the_decks_the_build_writes(name):
    print(f"deck paths of signoff/{name}.toml")
    configuration = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    decks = {bench["name"]: bench["deck"] for bench in configuration["bench"]}
    print(f"  {decks}")
    assert decks == {bench: f"build/benches/{name}/{bench}.sp" for bench in decks}
    if name in BLOCKS:
        assert set(decks) == set(BLOCKS[name].benches)


@pytest.mark.parametrize("cells, blocks, says", [
    (["pnp_cc8_m"], ["pnp_cc8_m"], "names both of a cell and of a block: pnp_cc8_m"),
    (["pnp_cc8_m"], ["primitives"], "block primitives would share the primitives' bench folder"),
])
def test_clashing_names_fail(cells, blocks, says):
    print(f"cells {cells} and blocks {blocks} must fail")
    with pytest.raises(ValueError, match=re.escape(says)):
        build.check_names(cells, blocks)
