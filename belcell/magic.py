# Magic batch runner

import os
import shutil
import subprocess
from pathlib import Path

# Magic reports most faults on stdout and carries on, so the log is scanned as well
ERROR_MARKERS = (
    "error",
    "unrecognized layer",
    "unknown layer",
    "not a valid",
    "invalid command",
    "couldn't",
    "cannot",
    "can't",
    "no such",
)
# Lines Magic prints on every start
HARMLESS = (
    "rlimit_nofile",
    "the following types are not handled by extraction",
)
DONE = "belcell: magic done"


class MagicError(RuntimeError):
    pass


def wrap(body):
    """Run a script body so that any Tcl error stops Magic with a marked line."""
    return (
        "if {[catch {\n"
        f"{body}"
        "} message]} {\n"
        '    puts "belcell: tcl error: $message"\n'
        "    quit -noprompt\n"
        "}\n"
        f'puts "{DONE}"\n'
        "quit -noprompt\n"
    )


def faults(log):
    found = []
    for line in log.splitlines():
        lower = line.lower()
        if any(word in lower for word in HARMLESS):
            continue
        if any(word in lower for word in ERROR_MARKERS):
            found.append(line.strip())
    if DONE not in log:
        found.append("the script did not run to its end")
    return found


def run(body, run_dir, kit, timeout=600):
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    script = run_dir / "script.tcl"
    script.write_text(wrap(body))

    # Start Magic in its own folder with the kit's rc file
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)]
    env = dict(os.environ, PDK_ROOT=str(kit.root.parent), PDK=kit.name)
    try:
        result = subprocess.run(command, cwd=run_dir, env=env, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise MagicError(f"magic did not finish within {timeout} s in {run_dir}") from exc
    log = result.stdout
    (run_dir / "magic.log").write_text(log)

    problems = faults(log)
    if result.returncode != 0:
        problems.append(f"magic exited with status {result.returncode}")
    if problems:
        raise MagicError(f"magic failed in {run_dir}:\n  " + "\n  ".join(problems))
    return log
