# Batch ngspice runner

import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

DECK = "deck.sp"
LOG = "run.log"
MARKER = ".belcell-run"
TIMEOUT_S = 600
TAIL_LINES = 40

# Lines of the kit's own spinit that the models need
KIT_INIT = ("set ngbehavior=hsa",)

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.:#()\[\]]*)\s*=\s*(\S+)\s*$")

ERROR_START = re.compile(r"^\s*error", re.IGNORECASE)
ERROR_PHRASES = (
    "error:",
    "could not find a valid modelname",
    "timestep too small",
    "no such vector",
    "is not available or has zero length",
    "unknown subckt",
    "can't find model",
    "not a valid",
    "simulation interrupted",
    "no simulations run",
)


class SimError(RuntimeError):
    pass


@dataclass
class SimResult:
    figures: dict
    run_dir: Path
    log: Path
    cpu_s: float
    returncode: int

    def __getitem__(self, name):
        return self.figures[name]


def spiceinit(seed=1, extra=()):
    lines = [*KIT_INIT, "set num_threads=1", f"set rndseed={int(seed)}", *extra]
    return "\n".join(lines) + "\n"


def error_lines(text):
    found = []
    for line in text.splitlines():
        lowered = line.lower()
        if ERROR_START.match(line) or any(phrase in lowered for phrase in ERROR_PHRASES):
            found.append(line.strip())
    return found


def parse_figures(text):
    """Return the `name = number` lines of an ngspice log as floats.

    A line of that shape whose value is not a finite number, or a name printed
    twice with different values, raises SimError.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value_text = match.groups()
        try:
            value = float(value_text)
        except ValueError:
            raise SimError(f"line {number}: {name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SimError(f"line {number}: {name} is not finite: {line.strip()!r}")
        if name in figures and figures[name] != value:
            raise SimError(f"line {number}: {name} printed twice, "
                           f"{figures[name]!r} then {value!r}")
        figures[name] = value
    return figures


def tail(text, count=TAIL_LINES):
    return "\n".join(text.splitlines()[-count:])


def prepare(run_dir):
    """Create a fresh run folder.

    An existing folder is emptied only when an earlier run() made it, so a
    wrong path never deletes someone else's files.
    """
    run_dir = Path(run_dir)
    if run_dir.exists():
        if not run_dir.is_dir():
            raise SimError(f"run folder {run_dir} is a file")
        if any(run_dir.iterdir()):
            if not (run_dir / MARKER).is_file():
                raise SimError(f"run folder {run_dir} holds files of another origin")
            shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / MARKER).write_text("")
    return run_dir


def wait_with_usage(process, timeout_s):
    """Reap one child and return (status, CPU seconds) of that child alone.

    RUSAGE_CHILDREN would add every child reaped meanwhile, which is wrong when
    several runs share the process, so the child is reaped with wait4.
    """
    deadline = time.monotonic() + timeout_s
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid == process.pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            process.wait()
            return None, None
        time.sleep(0.02)


def run(deck_text, run_dir, required=(), seed=1, timeout_s=TIMEOUT_S, init=()):
    """Run one deck in batch ngspice in its own folder and return its figures."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimError("ngspice is not on PATH")

    # Lay out the run folder
    run_dir = prepare(run_dir)
    deck = run_dir / DECK
    log = run_dir / LOG
    deck.write_text(deck_text)
    (run_dir / ".spiceinit").write_text(spiceinit(seed, init))

    # Run ngspice on one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        process = subprocess.Popen(
            [ngspice, "-b", DECK], cwd=run_dir, env=environment,
            stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        returncode, cpu_s = wait_with_usage(process, timeout_s)
    if returncode is None:
        text = log.read_text(errors="replace")
        raise SimError(f"ngspice ran past the {timeout_s} s guard in {run_dir}\n"
                       f"{tail(text)}")
    text = log.read_text(errors="replace")

    # Judge the log
    def fail(reason):
        raise SimError(f"{reason} ({log})\n{tail(text)}")

    if returncode != 0:
        fail(f"ngspice exited with {returncode}")
    errors = error_lines(text)
    if errors:
        fail(f"ngspice reported: {errors[0]}")
    try:
        figures = parse_figures(text)
    except SimError as error:
        fail(str(error))
    missing = [name for name in required if name not in figures]
    if missing:
        fail(f"figures not printed: {', '.join(missing)}")

    return SimResult(figures=figures, run_dir=run_dir, log=log, cpu_s=cpu_s,
                     returncode=returncode)
