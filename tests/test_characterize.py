# Characterisation runner

import pytest

from belcell import characterize
from belcell.primitives import pnp


def test_missing_netlists_fail(tmp_path, capsys):
    print("characterise without extracted netlists")
    with pytest.raises(SystemExit) as stop:
        characterize.main(["--netlists", str(tmp_path / "none"), "--out", str(tmp_path / "out")])
    assert stop.value.code == 2
    assert "run signoff extract first" in capsys.readouterr().err


def test_conditions_come_from_the_locked_limits():
    print("read the pnp_ratio corners from the locked limits")
    corners, temperatures = characterize.conditions()
    assert corners == {"tt": ("tt", 3.3), "ss": ("ss", 3.0), "ff": ("ff", 3.6)}
    assert temperatures == (-25, 27, 75)
    points = sum(len(size.currents) for size in pnp.SIZES)
    assert points * len(corners) * len(temperatures) == 36


@pytest.mark.parametrize("text", ["", "kind = [", "[[corner]]\nname = \"tt\"\n"],
                         ids=["empty", "garbled", "no row"])
def test_unreadable_limits_fail(tmp_path, text):
    print("read corners from a broken limits file")
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(SystemExit, match="cannot read the pnp_ratio corners"):
        characterize.conditions(limits)


def test_missing_limits_fail(tmp_path):
    print("read corners from a limits file that is not there")
    with pytest.raises(SystemExit, match="cannot read the pnp_ratio corners"):
        characterize.conditions(tmp_path / "none.toml")
