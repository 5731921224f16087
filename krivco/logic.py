"""Self-checking Icarus bench and reset test of krivco_cal, run from the project's root."""

import os
import re
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/krivco_cal.sv")
BENCHES = {
    "failures": Path("benches/logic/krivco_cal_tb.sv"),
    "unknown_outputs": Path("benches/logic/krivco_cal_reset_tb.sv"),
}
TIMEOUT_S = 300
SHOWN = 50  # reasons echoed from each bench; its log keeps every one


class LogicError(Exception):
    pass


def figure(output, name):
    """The count that a bench printed as logic.NAME, which must appear exactly once."""
    lines = re.findall(rf"(?m)^logic\.{name}\s*=\s*(.*?)\s*$", output)
    if len(lines) != 1:
        raise LogicError(f"the bench printed {len(lines)} lines of logic.{name}, not one")
    if not re.fullmatch(r"\d+", lines[0]):
        raise LogicError(f"logic.{name} reads '{lines[0]}', not a count")
    return int(lines[0])


def finished(output):
    """Icarus reports $finish only when the bench ran to its end."""
    if not re.search(r"\$finish called at", output):
        raise LogicError("the bench did not reach $finish")


def simulate(bench, folder):
    image = folder / f"{bench.stem}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(bench)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {bench}:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S)
    output = ran.stdout + ran.stderr
    if ran.returncode != 0:
        raise LogicError(f"vvp exited with {ran.returncode} on {bench}:\n{output}")
    finished(output)
    return output


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    counts = {}
    for name, bench in BENCHES.items():
        output = simulate(bench, folder)
        (folder / f"{bench.stem}.log").write_text(output)
        reasons = [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN", "note"))]
        for line in reasons[:SHOWN]:
            print(line)
        if len(reasons) > SHOWN:
            print(f"{len(reasons) - SHOWN} more in {folder / bench.stem}.log")
        counts[name] = figure(output, name)
    for name, count in counts.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
