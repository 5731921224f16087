"""Stock OpenROAD flow of krivco_cal on sky130hd, then timing of the routed block at the slow and fast corners."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
THREADS = 2
SLACKS = ("setup_slack_ns", "hold_slack_ns")
UNCONSTRAINED_NS = 1e6  # OpenSTA reports about 1e30 when no path is timed


class ReportError(Exception):
    pass


def corner_slacks(text):
    """Worst setup and hold slack that time_corners.tcl printed for one corner."""
    slacks = {}
    for name in SLACKS:
        values = re.findall(rf"(?m)^{name}\s+(\S+)\s*$", text)
        if len(values) != 1:
            raise ReportError(f"the corner report holds {len(values)} lines of {name}, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise ReportError(f"{name} reads '{values[0]}', not a number") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"{name} reads {values[0]}, so no path was timed")
        slacks[name] = value
    return slacks


def worst_slacks(by_corner):
    """Least setup and least hold slack over the corners, each with its corner."""
    if not by_corner:
        raise ReportError("no corner was timed")
    worst = {}
    for name in SLACKS:
        corner = min(by_corner, key=lambda key: by_corner[key][name])
        worst[name] = (by_corner[corner][name], corner)
    return worst


def route_violations(log):
    """Violations left by the detailed router: the last count that it printed before it completed."""
    end = log.rfind("Complete detail routing")
    if end < 0:
        raise ReportError("the detailed-route log does not say that routing completed")
    counts = re.findall(r"Number of violations = (\d+)\.", log[:end])
    if not counts:
        raise ReportError("the detailed-route log holds no count of violations")
    return int(counts[-1])


def run(command, log, env):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise ReportError(f"{command[0]} exited with {done.returncode}, see {log.relative_to(ROOT)}")


def main():
    start = time.time()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ReportError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    env = dict(os.environ, KRIVCO_ROOT=str(ROOT), WORK_HOME=str(BUILD), NUM_CORES=str(THREADS),
               KRIVCO_SDC=str(ROOT / "flow" / "krivco_cal.sdc"))

    # STOCK FLOW
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={BUILD}", f"NUM_CORES={THREADS}",
         "finish"], BUILD / "flow.log", env)
    flow_time = time.time() - start
    results = BUILD / "results" / "sky130hd" / "krivco_cal" / "base"
    logs = BUILD / "logs" / "sky130hd" / "krivco_cal" / "base"

    # CORNER TIMING
    by_corner = {}
    for corner, liberty in LIBERTY.items():
        report = BUILD / f"timing_{corner}.rpt"
        corner_env = dict(env, CORNER_LIB=str(library / liberty), RESULTS=str(results))
        run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
             str(ROOT / "flow" / "time_corners.tcl")], report, corner_env)
        by_corner[corner] = corner_slacks(report.read_text())

    violations = route_violations((logs / "5_2_route.log").read_text())
    worst = worst_slacks(by_corner)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name in SLACKS:
        print(f"flow {name.replace('_ns', '')} at {worst[name][1]}")
    print(f"flow wall time {time.time() - start:.0f} s (stock flow {flow_time:.0f} s), "
          f"cpu {cpu.ru_utime + cpu.ru_stime:.0f} s")
    for name in SLACKS:
        print(f"{name} = {worst[name][0]:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
