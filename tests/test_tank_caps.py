from pathlib import Path

import pytest

from krivco.fingers import NetlistError
from krivco.tank_caps import main, report, tank_caps

CASE = Path(__file__).parent / "cases" / "tank_caps_extracted.spice"


def test_each_side_sums_its_capacitors_to_every_net():
    found = tank_caps(CASE.read_text())
    assert sum(found["tankp"].values()) == pytest.approx(13.5)
    assert sum(found["tankn"].values()) == pytest.approx(13.0)
    assert found["tankp"]["tankn"] == pytest.approx(2.0)
    assert "dp0" not in found["tankp"]


def test_the_difference_follows_the_heavier_side():
    _, totals, difference = report(tank_caps(CASE.read_text()))
    assert difference == pytest.approx(0.5)
    swapped = CASE.read_text().replace("tankp", "side").replace("tankn", "tankp").replace("side", "tankn")
    _, totals, difference = report(tank_caps(swapped))
    assert difference == pytest.approx(-0.5)
    assert totals["tankn"] == pytest.approx(13.5)


def test_a_missing_tank_net_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if "tankn" not in line and "1.0f" not in line)
    with pytest.raises(NetlistError):
        tank_caps(text)


def test_a_garbled_value_fails():
    with pytest.raises(NetlistError):
        tank_caps(CASE.read_text().replace("10f", "ten"))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        main([str(tmp_path / "absent.spice")])
