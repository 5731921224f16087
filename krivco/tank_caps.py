"""Wiring capacitance of each tank node in an extracted netlist, and the difference between the two sides."""

import re
import sys
from pathlib import Path

from krivco.fingers import NetlistError, logical_lines

SIDES = ("tankp", "tankn")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(f|p|n|u|a)?(?:f|farad)?", re.I)


def farads(word, line):
    match = VALUE.fullmatch(word.lower())
    if not match:
        raise NetlistError(f"not a capacitance: {line}")
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def tank_caps(text):
    """{side: {other net: fF}} for every capacitor with one end on tankp or tankn."""
    found = {side: {} for side in SIDES}
    for line in logical_lines(text):
        if line[0] not in "cC":
            continue
        words = line.split()
        if len(words) != 4:
            raise NetlistError(f"not a two-terminal capacitor: {line}")
        _, first, second, value = words
        femto = farads(value, line) * 1e15
        for side, other in ((first, second), (second, first)):
            if side in found and other != side:
                found[side][other] = found[side].get(other, 0.0) + femto
    for side in SIDES:
        if not found[side]:
            raise NetlistError(f"no capacitor on {side}")
    return found


def report(found):
    totals = {side: sum(found[side].values()) for side in SIDES}
    lines = []
    for side in SIDES:
        other = next(net for net in SIDES if net != side)
        across = found[side].get(other, 0.0)
        lines.append(f"{side}: {totals[side]:.2f} fF of wiring ({across:.2f} fF of it to {other}, "
                     f"{totals[side] - across:.2f} fF to {len(found[side]) - (other in found[side])} other nets)")
    difference = totals["tankp"] - totals["tankn"]
    lines.append(f"tankp - tankn: {difference:+.2f} fF ({100 * difference / max(totals.values()):+.2f}%)")
    return "\n".join(lines), totals, difference


def main(arguments):
    if len(arguments) != 1:
        raise NetlistError("usage: python3 -m krivco.tank_caps EXTRACTED")
    path = Path(arguments[0])
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    print(report(tank_caps(text))[0])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
