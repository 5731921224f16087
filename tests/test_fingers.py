from pathlib import Path

import pytest

from krivco.fingers import NetlistError, fold, parse_device

CASE = Path(__file__).parent / "cases" / "fingers_extracted.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        if "fet_" in line:
            name, drain, gate, source, bulk, model, parameters = parse_device(line)
            found[(drain, gate, source)] = parameters
    return found


def test_fingers_of_one_device_add_up():
    folded = devices(fold(CASE.read_text()))
    assert len(folded) == 2
    a_side = folded[("a", "b", "tail")]
    assert a_side["w"] == pytest.approx(10)
    assert a_side["nf"] == 2
    assert a_side["l"] == pytest.approx(0.15)
    b_side = folded[("b", "a", "tail")]
    assert b_side["w"] == pytest.approx(10)


def test_a_finger_written_source_first_keeps_its_drain_area():
    a_side = devices(fold(CASE.read_text()))[("a", "b", "tail")]
    assert a_side["ad"] == pytest.approx(1.4)
    assert a_side["as"] == pytest.approx(1.0)
    assert a_side["pd"] == pytest.approx(10.56)


def test_other_elements_pass_unchanged():
    text = fold(CASE.read_text())
    assert "X5 a b sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75" in text
    assert "Cw0 a b 3.6e-15" in text
    assert text.splitlines()[0] == ".subckt pair_case a b tail vss"


def test_a_shorted_dummy_is_dropped_with_its_copy_of_the_junctions():
    line = next(line for line in CASE.read_text().splitlines() if line.startswith("X4 "))
    assert parse_device(line)[6]["ps"] == pytest.approx(200.66)
    assert ("tail", "tail", "tail") not in devices(fold(CASE.read_text()))


def test_sizes_keep_nine_figures():
    text = fold(CASE.read_text().replace("w=5 l=0.15\nX1", "w=5.000001 l=0.15\nX1"))
    assert devices(text)[("a", "b", "tail")]["w"] == pytest.approx(10.000001, abs=1e-9)


def test_a_garbled_width_fails():
    with pytest.raises(NetlistError):
        fold(CASE.read_text().replace("w=5 l=0.15\nX1", "w=five l=0.15\nX1"))


def test_a_missing_end_fails():
    with pytest.raises(NetlistError):
        fold(CASE.read_text().replace(".ends pair_case", ""))


def test_an_unknown_element_fails():
    with pytest.raises(NetlistError):
        fold(CASE.read_text().replace("Cw0 a b 3.6e-15", "L1 a b 1n"))
