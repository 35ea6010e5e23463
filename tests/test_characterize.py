# Characterisation runner

import pytest

from belcell import characterize


def test_missing_netlists_fail(tmp_path, capsys):
    print("characterise without extracted netlists")
    with pytest.raises(SystemExit) as stop:
        characterize.main(["--netlists", str(tmp_path / "none"), "--out", str(tmp_path / "out")])
    assert stop.value.code == 2
    assert "run signoff extract first" in capsys.readouterr().err


def test_every_point_is_listed():
    print("count the characterisation points")
    points = sum(len(currents) for currents in characterize.PNP_CURRENTS.values())
    assert set(characterize.PNP_CURRENTS) == set(characterize.PNP_CELLS)
    assert points * len(characterize.CORNERS) * len(characterize.TEMPERATURES) == 36
