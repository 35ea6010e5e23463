# Path resistance tests

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from belcell import paths

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "paths"
TABLE = tomllib.loads((CASES / "cases.toml").read_text())


def solve(case):
    cell = paths.read(CASES / case["file"], case.get("cell"))
    return paths.port_paths(cell, case["port"])


def cli(*arguments):
    run = subprocess.run([sys.executable, "-m", "belcell.paths", *map(str, arguments)],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(run.stdout, run.stderr)
    return run


# Networks worked out by hand

@pytest.mark.parametrize("case", TABLE["good"], ids=[f"{case['file']}:{case['port']}"
                                                      for case in TABLE["good"]])
def test_good(case):
    print(f"{case['file']} port {case['port']}: {case['about']}")
    result = solve(case)
    found = {path.device: path.ohms for path in result.paths}
    assert found == pytest.approx(case["paths"], rel=1e-9, abs=1e-12)
    assert result.least.device == case["least"]
    assert result.greatest.device == case["greatest"]
    assert result.tied_ohms == pytest.approx(case["tied"], rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("case", TABLE["bad"], ids=[f"{case['file']}:{case['port']}"
                                                     for case in TABLE["bad"]])
def test_bad(case):
    print(f"{case['file']} port {case['port']}: {case['about']} must fail")
    with pytest.raises(paths.PathError) as error:
        solve(case)
    print(error.value)
    assert case["says"] in str(error.value)


def test_same_node_is_named():
    print("same_node.spice: the emitter on the port node is marked as such")
    result = solve({"file": "same_node.spice", "port": "E2"})
    assert [path.same_node for path in result.paths] == [True, False]


# Node limit

def test_node_limit():
    print("bridge.spice has 4 nodes: a limit of 4 solves, a limit of 3 fails")
    cell = paths.read(CASES / "bridge.spice")
    assert paths.port_paths(cell, "E1", max_nodes=4).tied_ohms == pytest.approx(14.0)
    with pytest.raises(paths.PathError, match="net of 4 nodes is over the 3 that are solved"):
        paths.port_paths(cell, "E1", max_nodes=3)


# Command line

def test_cli_figures():
    print("command line on shared.spice, ports E1 and E2")
    run = cli(CASES / "shared.spice", "--port", "E1", "--port", "E2", "--emitters", "E2=2")
    assert run.returncode == 0
    lines = set(run.stdout.splitlines())
    for line in ("E1.emitters = 1", "E1.tied_ohm = 7", "E2.emitters = 2", "E2.least_ohm = 15",
                 "E2.least_device = X1", "E2.greatest_ohm = 45", "E2.greatest_device = X2",
                 "E2.tied_ohm = 13"):
        assert line in lines


def test_cli_same_node_is_said():
    print("command line on same_node.spice says that X1 is on the port node")
    run = cli(CASES / "same_node.spice", "--port", "E2")
    assert run.returncode == 0
    assert "emitter of X1 is the port node itself, 0 ohm" in run.stdout


@pytest.mark.parametrize("arguments, says", [
    (["not_there.spice", "--port", "E1"], "cannot read netlist"),
    (["open.spice", "--port", "E1"], "(open path)"),
    (["value_text.spice", "--port", "E1"], "is not a number"),
    (["shared.spice", "--port", "E2", "--emitters", "E2=3"], "reaches 2 emitters, not 3"),
    (["shared.spice", "--port", "E2", "--emitters", "E2=two"], "is not PORT=COUNT"),
    (["shared.spice", "--port", "E2", "--emitters", "E1=1"], "not given with --port: e1"),
], ids=["missing", "open", "garbled", "count", "count garbled", "count of another port"])
def test_cli_fails(arguments, says):
    print(f"command line {' '.join(arguments)} must exit non-zero")
    run = cli(CASES / arguments[0], *arguments[1:])
    assert run.returncode == 1
    assert says in run.stderr


# Least and greatest of nearly equal paths

@pytest.mark.parametrize("step, least, greatest", [
    (3e-9, "X1", "X2"), (-3e-9, "X2", "X1"), (0.5e-9, "X1", "X1"), (-0.5e-9, "X1", "X1"),
], ids=["just over, rising", "just over, falling", "within, rising", "within, falling"])
def test_pick_near_tie(step, least, greatest):
    print(f"10 ohm and 10 ohm x (1 {step:+.1e}): least {least}, greatest {greatest}")
    result = paths.PortPaths("E2", 2, 2, [
        paths.EmitterPath("X1", "E2__t1", 10.0, False),
        paths.EmitterPath("X2", "E2__t2", 10.0 * (1 + step), False)], 5.0)
    assert (result.least.device, result.greatest.device) == (least, greatest)
