import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def bench_figures(bench, corner, names):
    """Run one bench at one corner through signoff sim and read the figures that ngspice printed."""
    done = subprocess.run(["signoff", "sim", "signoff/krivco.toml", bench, "--corner", corner, "--samples", "0"], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    log = ROOT / "build/signoff" / f"krivco.sim.{bench}" / "spec" / bench / corner / "run.log"
    figures = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)", log.read_text()):
        figures[name.lower()] = float(value)
    missing = set(names) - figures.keys()
    assert not missing, f"bench {bench} printed no {missing}"
    return figures
