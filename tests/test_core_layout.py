import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import bank  # noqa: E402
import core  # noqa: E402
import pair  # noqa: E402
import parts  # noqa: E402
import tail_dac  # noqa: E402


def schematic_ports():
    text = (ROOT / "analog" / "krivco_core.spice").read_text().replace("\n+", " ")
    return re.search(r"(?im)^\.subckt krivco_core (.*)$", text)[1].split()


@pytest.fixture(scope="module")
def drawn():
    cells = {}
    for block in (pair, tail_dac, bank):
        cell = block.draw(gdstk.Library())
        cells[cell.name] = cell
    return core.draw(gdstk.Library(), cells)


def test_every_port_of_the_schematic_is_labelled_once(drawn):
    texts = [label.text for label in drawn.labels]
    assert sorted(texts) == sorted(schematic_ports())


def test_the_core_keeps_its_currents(drawn):
    worst = max(ratio for ratio, *_ in core.RATINGS.values())
    assert 0.3 < worst <= 1.0
    assert "tail down to the DAC, met4" in core.RATINGS
    assert "tank route, met4, RMS" in core.RATINGS


def test_the_tank_routes_are_mirrored(drawn):
    # Everything on met3 and met4 from the middle of the pair to the near edge of the bank, mirrored about x = 0
    tankp = [label.origin for label in drawn.labels if label.text == "tankp"][0]
    tankn = [label.origin for label in drawn.labels if label.text == "tankn"][0]
    assert tankp[0] == pytest.approx(-tankn[0]) and tankp[1] == pytest.approx(tankn[1])
    low, high = core.PAIR_Y, tankp[1] + core.PIN / 2 + core.SHEET_OVERLAP
    for layer in ("met3", "met4"):
        shapes = gdstk.boolean([polygon for polygon in drawn.polygons if (polygon.layer, polygon.datatype)
                                == parts.LAYER[layer]], gdstk.rectangle((-60, low), (60, high)), "and")
        mirrored = [polygon.copy().mirror((0, 0), (0, 1)) for polygon in shapes]
        assert shapes and not gdstk.boolean(shapes, mirrored, "xor", precision=1e-3)


def test_a_current_over_its_limit_fails():
    ratings = parts.Ratings()
    ratings.rate("wire", "met4", 1.0, 15.0, rms=True)
    with pytest.raises(ValueError):
        ratings.report("case")
    with pytest.raises(ValueError):
        ratings.rate("cuts", "via3", 4, 1.0, rms=True)
