import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import tail_dac  # noqa: E402

PORTS = {"vdd", "vss", "nbias", "en", "done", "code0", "code1", "code2", "code3", "code4", "tail"}


@pytest.fixture(autouse=True)
def fresh_ratings():
    tail_dac.RATINGS.clear()
    yield
    tail_dac.RATINGS.clear()


def test_limits_are_derated_to_100_c():
    assert tail_dac.DERATE == pytest.approx(0.680, abs=0.002)


def test_a_wire_at_its_derated_limit_rates_one():
    tail_dac.rate("wire", "met2", 1.0, 2.8 * 0.680)
    tail_dac.rate("cuts", "via2", 2, 0.48)
    assert tail_dac.RATINGS["wire"][0] == pytest.approx(1.0, abs=0.005)
    assert tail_dac.RATINGS["cuts"][0] == pytest.approx(0.735, abs=0.005)


def test_the_larger_current_is_kept_in_either_order():
    tail_dac.rate("up", "met1", 1.0, 0.5)
    tail_dac.rate("up", "met1", 1.0, 1.5)
    tail_dac.rate("down", "met1", 1.0, 1.5)
    tail_dac.rate("down", "met1", 1.0, 0.5)
    assert tail_dac.RATINGS["up"][3] == 1.5
    assert tail_dac.RATINGS["down"][3] == 1.5


def test_nothing_drawn_for_a_current_fails():
    with pytest.raises(ValueError):
        tail_dac.rate("wire", "via1", 0, 0.1)


def test_rise_on_a_rail_fed_from_both_ends():
    # 1 um of met2 is 0.125 ohm a micron; 1 mA at 10 um of a 40 um rail sees 10 um and 30 um in parallel
    rows = [{"y": 0.0, "tracks": {"vss": (0.0, 1.0)}, "sources": [(10.0, 1.0, ("unit", 1), 0.0)]},
            {"y": 5.0, "tracks": {"vss": (0.0, 1.0)}, "sources": [(20.0, 1.0, ("reference", 4), 2.0)]}]
    rise = tail_dac.source_rise(rows, (0.0, 40.0))
    assert rise["unit"][0] == pytest.approx(0.9375, rel=1e-3)
    assert rise["reference"][0] == pytest.approx(1.25 + 2.0, rel=1e-3)


def test_the_drawn_dac_keeps_its_currents_and_labels_its_ports(capsys):
    cell = tail_dac.draw(gdstk.Library())
    worst = max(ratio for ratio, *_ in tail_dac.RATINGS.values())
    assert 0.5 < worst <= 1.0
    assert "worst current ratio" in capsys.readouterr().out
    assert PORTS <= {label.text for label in cell.labels}
