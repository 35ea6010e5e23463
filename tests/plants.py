# Planted bench inputs

import shutil
import subprocess

import pytest


def apply_plant(folder, patch):
    """Apply a planted-error patch to the rendered schematic copy in folder."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    print(f"  apply {patch.name} in {folder}")
    done = subprocess.run(["patch", "--batch", "--forward", "-p1", "-d", str(folder), "-i", str(patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, f"{patch.name} does not apply: {done.stdout}{done.stderr}"


def stand_in_parameters(netlist):
    """The .param values of a stand-in netlist."""
    values = {}
    for line in netlist.read_text().splitlines():
        if line.lower().startswith(".param"):
            for word in line.split()[1:]:
                name, sign, value = word.partition("=")
                assert sign, f"{netlist.name}: unread parameter {word!r}"
                values[name] = float(value)
    assert values, f"{netlist.name}: no parameters"
    return values
