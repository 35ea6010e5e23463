# Batch ngspice runner

import math
import os
import resource
import stat
from concurrent.futures import ThreadPoolExecutor

import pytest

from belcell import sim

DIVIDER = """* divider
V1 a 0 DC 1
R1 a b 1k
R2 b 0 3k
.control
set num_threads=1
op
let ratio = v(b)/v(a)
print ratio
{extra}
.endc
.end
"""


def divider(extra=""):
    return DIVIDER.format(extra=extra)


def fake_ngspice(folder, body):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return folder


def test_parse_good_output():
    print("parse a clean log")
    text = ("Circuit: * bench\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            " Reference value :  0.00000e+00\n"
            "dvbe_mv = 5.444705e+01\n"
            "vt_ln8_mv = 5.378460e+01\n"
            "offset = -1.5\n")
    figures = sim.parse_figures(text)
    assert figures == {"dvbe_mv": 54.44705, "vt_ln8_mv": 53.7846, "offset": -1.5}


@pytest.mark.parametrize("line", [
    "dvbe_error_pct = abc",
    "dvbe_error_pct = nan",
    "dvbe_error_pct = -nan",
    "dvbe_error_pct = inf",
    "dvbe_error_pct = 1.2m",
])
def test_parse_garbled_value_fails(line):
    print(f"parse {line!r}")
    with pytest.raises(sim.SimError, match="dvbe_error_pct"):
        sim.parse_figures("dvbe_mv = 5.4e+01\n" + line + "\n")


def test_parse_conflicting_repeat_fails():
    print("parse a figure printed twice")
    assert sim.parse_figures("x = 1\nx = 1.0\n") == {"x": 1.0}
    with pytest.raises(sim.SimError, match="twice"):
        sim.parse_figures("x = 1\nx = 2\n")


def test_error_lines():
    print("spot ngspice error lines")
    assert sim.error_lines("Note: fine\nx = 1\n") == []
    for line in ["Error: RHS \"v(zz)*2\" invalid",
                 "Error on line 3 or its substitute:",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                 "could not find a valid modelname",
                 "Warning: 'r1 a' is not a valid resistor instance line, ignored!",
                 "warning, can't find model 'nokit_pnp' from line",
                 "print: no such vector zz"]:
        assert sim.error_lines("x = 1\n" + line + "\n") == [line.strip()]


def test_run_good_deck(tmp_path):
    print("run a divider deck")
    result = sim.run(divider(), tmp_path / "run", required=["ratio"])
    assert result.figures == {"ratio": pytest.approx(0.75, rel=1e-6)}
    assert result["ratio"] == result.figures["ratio"]
    assert result.returncode == 0
    assert result.log.is_file() and "ratio = 7.5" in result.log.read_text()
    assert result.cpu_s >= 0
    init = (result.run_dir / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in init and "set rndseed=1" in init
    assert "set ngbehavior=hsa" in init


def test_run_echo_figure_and_seed(tmp_path):
    print("run with an echoed figure and seed 7")
    result = sim.run(divider('echo "gain_db = 12.5"'), tmp_path / "run",
                     required=["ratio", "gain_db"], seed=7)
    assert result["gain_db"] == 12.5
    assert "set rndseed=7" in (result.run_dir / ".spiceinit").read_text()


def test_missing_required_figure_fails(tmp_path):
    print("require a figure the deck does not print")
    with pytest.raises(sim.SimError, match="not printed: dvbe_error_pct"):
        sim.run(divider(), tmp_path / "run", required=["ratio", "dvbe_error_pct"])


@pytest.mark.parametrize("echo", ['echo "dvbe_error_pct = abc"',
                                  'echo "dvbe_error_pct = nan"'])
def test_garbled_run_fails(tmp_path, echo):
    print(f"run a deck that prints {echo}")
    with pytest.raises(sim.SimError, match="dvbe_error_pct"):
        sim.run(divider(echo), tmp_path / "run")


def test_unknown_model_fails(tmp_path):
    print("run a deck naming an unknown model")
    deck = "* unknown model\nV1 a 0 1\nQ1 0 0 a nokit_pnp\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(sim.SimError, match="nokit_pnp|modelname|exited"):
        sim.run(deck, tmp_path / "run")


@pytest.mark.parametrize("line", ["R1 a", "foo bar"])
def test_syntax_error_fails(tmp_path, line):
    print(f"run a deck holding the bad line {line!r}")
    deck = f"* syntax\nV1 a 0 1\nR2 a 0 1k\n{line}\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(sim.SimError):
        sim.run(deck, tmp_path / "run")


def test_control_syntax_error_fails(tmp_path):
    print("run a deck with a broken expression in its control block")
    with pytest.raises(sim.SimError, match="ngspice reported"):
        sim.run(divider("let bad = (v(b)*\nprint bad"), tmp_path / "run")


def test_missing_vector_fails(tmp_path):
    print("run a deck that reads a vector that does not exist")
    with pytest.raises(sim.SimError, match="ngspice reported"):
        sim.run(divider("let bad = v(nowhere)*2\nprint bad"), tmp_path / "run")


def test_ngspice_not_on_path_fails(tmp_path, monkeypatch):
    print("run with an empty PATH")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(sim.SimError, match="not on PATH"):
        sim.run(divider(), tmp_path / "run")


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    print("run a stand-in ngspice that prints a figure and exits 1")
    folder = fake_ngspice(tmp_path / "bin", 'echo "ratio = 0.75"\nexit 1')
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(sim.SimError, match="exited with 1"):
        sim.run(divider(), tmp_path / "run", required=["ratio"])


def test_time_guard_fails(tmp_path, monkeypatch):
    print("run a stand-in ngspice that outlasts a 1 s guard")
    folder = fake_ngspice(tmp_path / "bin", 'echo "ratio = 0.75"\nexec sleep 5')
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(sim.SimError, match="1 s guard"):
        sim.run(divider(), tmp_path / "run", timeout_s=1)


def test_each_run_has_its_own_folder(tmp_path):
    print("run twice into two folders, then again into the first")
    first = sim.run(divider(), tmp_path / "first")
    second = sim.run(divider('echo "extra = 2"'), tmp_path / "second")
    assert first.run_dir != second.run_dir
    assert "extra" not in first.figures and second["extra"] == 2
    assert "extra" not in first.log.read_text()

    (first.run_dir / "left_over.raw").write_text("")
    again = sim.run(divider(), tmp_path / "first")
    assert not (again.run_dir / "left_over.raw").exists()
    assert sorted(path.name for path in again.run_dir.iterdir()) == sorted(
        [".belcell-run", ".spiceinit", "deck.sp", "run.log"])


def test_foreign_folder_is_left_alone(tmp_path):
    print("refuse a folder that run() did not make")
    foreign = tmp_path / "foreign"
    foreign.mkdir()
    (foreign / "notes.txt").write_text("keep")
    with pytest.raises(sim.SimError, match="another origin"):
        sim.run(divider(), foreign)
    assert (foreign / "notes.txt").read_text() == "keep"


BUSY = """* busy RC for CPU timing
R1 a b 1k
V1 a 0 SIN(0 1 1meg)
C1 b 0 1p
.control
set num_threads=1
tran 1n 0.3m
let done = 1
print done
.endc
.end
"""


def test_cpu_time_is_the_run_alone(tmp_path):
    # Time one run against the process's own child usage
    print("time one busy run alone")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    alone = sim.run(BUSY, tmp_path / "alone", required=["done"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    measured = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"  runner {alone.cpu_s:.3f} s, getrusage {measured:.3f} s")
    assert alone.cpu_s > 0.05
    assert alone.cpu_s == pytest.approx(measured, rel=0.1, abs=0.02)

    # Check that two runs at once each report about one run, not both
    print("time two busy runs side by side")
    with ThreadPoolExecutor(max_workers=2) as pool:
        pair = list(pool.map(lambda n: sim.run(BUSY, tmp_path / f"pair{n}", required=["done"]),
                             range(2)))
    for result in pair:
        print(f"  runner {result.cpu_s:.3f} s")
        assert result.cpu_s < 1.6 * alone.cpu_s + 0.05
