import pytest

from bench_run import bench_figures

SUPPLY = {"typical": 1.8, "slow_cold": 1.62, "fast_hot": 1.98}


@pytest.mark.parametrize("corner", sorted(SUPPLY))
def test_decision_holds_through_reset(corner):
    figures = bench_figures("comparator", corner, ["cmp_pos_v", "cmp_neg_v", "resolve_ns"])
    vdd = SUPPLY[corner]
    assert figures["cmp_pos_v"] > 0.9 * vdd
    assert figures["cmp_neg_v"] < 0.1 * vdd
    assert 0 < figures["resolve_ns"] < 2
