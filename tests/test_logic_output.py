import pytest

from krivco.logic import LogicError, figure, finished

OUTPUT = """FAIL at 1012.5 ns, threshold 13 floor 6: landed on 12, expected 13
logic.calibrations = 375
logic.failures = 2
bench.sv:239: $finish called at 41511250 (10ps)
"""


def test_count_is_read():
    assert figure(OUTPUT, "failures") == 2
    finished(OUTPUT)


@pytest.mark.parametrize("text", [
    "",
    "logic.failures = \n",
    "logic.failures = -1\n",
    "logic.failures = 2.5\n",
    "logic.failures = x\n",
    "logic.failures = 0\nlogic.failures = 0\n",
], ids=["missing", "blank", "negative", "fraction", "unknown", "twice"])
def test_garbled_count_fails(text):
    with pytest.raises(LogicError):
        figure(text, "failures")


def test_bench_that_stopped_early_fails():
    with pytest.raises(LogicError):
        finished("logic.failures = 0\n")
