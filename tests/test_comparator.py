import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = {"typical": 1.8, "slow_cold": 1.62, "fast_hot": 1.98}


def bench_figures(corner):
    """Run the comparator bench at one corner and read the figures that ngspice printed."""
    done = subprocess.run(["signoff", "sim", "signoff/krivco.toml", "comparator", "--corner", corner], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    log = ROOT / "build/signoff/krivco.sim.comparator/spec/comparator" / corner / "run.log"
    figures = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)", log.read_text()):
        figures[name.lower()] = float(value)
    missing = {"cmp_pos_v", "cmp_neg_v", "resolve_ns"} - figures.keys()
    assert not missing, f"the bench printed no {missing}"
    return figures


@pytest.mark.parametrize("corner", sorted(SUPPLY))
def test_decision_holds_through_reset(corner):
    figures = bench_figures(corner)
    vdd = SUPPLY[corner]
    assert figures["cmp_pos_v"] > 0.9 * vdd
    assert figures["cmp_neg_v"] < 0.1 * vdd
    assert 0 < figures["resolve_ns"] < 2
