# Package contents

import shutil
import subprocess
import sys
import zipfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

LOAD_SIZING = """
import sys
sys.path.insert(0, sys.argv[1])
import belcell
from belcell.blocks.refpair import SIZING, RefPair
print(belcell.__file__)
print(SIZING)
print(RefPair().sizing.r1)
"""


def tracked():
    if shutil.which("git") is None:
        pytest.fail("git is not on PATH")
    done = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"git ls-files failed in {ROOT}: {done.stderr}"
    names = [name for name in done.stdout.split("\0") if name]
    assert names, f"git tracks no files in {ROOT}"
    return names


def pip(*arguments):
    command = [sys.executable, "-m", "pip", *arguments, "--no-index", "--no-cache-dir",
               "--disable-pip-version-check"]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, (f"{' '.join(command)} failed:\n"
                                  f"{done.stdout[-4000:]}{done.stderr[-4000:]}")


@pytest.fixture(scope="module")
def wheel(tmp_path_factory):
    # Build from a copy of the tracked files. setuptools would pack stale files from the
    # tree's build/lib, and without .git no SCM plugin can add what package-data misses.
    folder = tmp_path_factory.mktemp("package")
    source = folder / "source"
    names = tracked()
    print(f"copy {len(names)} tracked files to {source}")
    for name in names:
        if (ROOT / name).is_file():
            (source / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, source / name)

    print(f"build the wheel with {sys.executable} and no build isolation")
    pip("wheel", "--no-deps", "--no-build-isolation", "--wheel-dir", str(folder / "dist"),
        str(source))
    wheels = sorted((folder / "dist").glob("belcell-*.whl"))
    assert len(wheels) == 1, f"expected one belcell wheel, found {[path.name for path in wheels]}"
    print(f"  {wheels[0].name}")
    return wheels[0]


def test_wheel_holds_every_data_file(wheel):
    data = [name for name in tracked() if name.startswith("belcell/") and not name.endswith(".py")]
    assert data, "git tracks no data files under belcell/"
    print(f"look for {len(data)} tracked data files in {wheel.name}")
    with zipfile.ZipFile(wheel) as archive:
        packed = set(archive.namelist())
    for name in data:
        print(f"  {'found' if name in packed else 'MISSING'} {name}")
    missing = [name for name in data if name not in packed]
    assert not missing, f"{wheel.name} lacks {missing}"


def test_installed_refpair_loads_its_sizing(wheel, tmp_path):
    target = tmp_path / "site"
    print(f"install {wheel.name} into {target}")
    pip("install", "--no-deps", "--no-compile", "--target", str(target), str(wheel))

    print("load RefPair() from the install in a fresh interpreter")
    done = subprocess.run([sys.executable, "-I", "-c", LOAD_SIZING, str(target)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, f"RefPair() failed from the install:\n{done.stdout}{done.stderr}"
    lines = done.stdout.splitlines()
    assert len(lines) == 3, f"unexpected output: {done.stdout!r}"
    module, sizing, r1 = lines
    print(f"  belcell from {module}")
    print(f"  sizing from {sizing}, r1 {r1} ohm")
    assert Path(module).resolve().is_relative_to(target.resolve()), \
        f"belcell was imported from {module}, not from {target}"
    assert Path(sizing).resolve().is_relative_to(target.resolve())
    assert float(r1) > 0
