"""Folds the fingers of Magic's extracted netlist back into one device each."""

import sys
from collections import OrderedDict
from pathlib import Path

SIZES = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip():
            lines.append(raw.strip())
    return lines


def parse_device(line):
    """(name, drain, gate, source, bulk, model, parameters) of one MOS line."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6:
        raise NetlistError(f"not a four-terminal device: {line}")
    name, drain, gate, source, bulk, model = positional
    parameters = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                parameters[key.lower()] = float(value.replace("k", "e3") if value.endswith("k") else value)
            except ValueError:
                raise NetlistError(f"{name}: {key} is not a number: {value}") from None
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{name}: no {key}")
    return name, drain, gate, source, bulk, model, parameters


def fold(text):
    """The netlist with every set of fingers that share their nets, model and length as one device."""
    lines = logical_lines(text)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or not lines[-1].lower().startswith(".ends"):
        raise NetlistError("expected exactly one .subckt ... .ends")
    devices, others = OrderedDict(), []
    for line in lines[lines.index(header[0]) + 1:-1]:
        if line[0] in "xX" and "fet_" in line:
            name, drain, gate, source, bulk, model, parameters = parse_device(line)

            # Magic gives one shorted dummy the whole junction area of its net once more, besides each finger's
            # share (the pair's tail took 26.65 um2 twice). A shorted dummy carries no current, so it is dropped
            # with that copy, as LVS drops it; its own strips' 2 um2 go with it.
            if drain == gate == source:
                continue
            ends = tuple(sorted((drain, source)))
            if ends != (drain, source):
                parameters["ad"], parameters["as"] = parameters.get("as", 0.0), parameters.get("ad", 0.0)
                parameters["pd"], parameters["ps"] = parameters.get("ps", 0.0), parameters.get("pd", 0.0)
            key = (model, gate, bulk, ends, parameters["l"])
            folded = devices.setdefault(key, {size: 0.0 for size in SIZES} | {"nf": 0.0})
            for size in SIZES:
                folded[size] += parameters.get(size, 0.0)
            folded["nf"] += parameters.get("nf", 1.0)
        elif line[0] in "xXcCrR*":
            others.append(line)
        else:
            raise NetlistError(f"unexpected element: {line}")
    body = [header[0]]
    for index, ((model, gate, bulk, (drain, source), length), sizes) in enumerate(devices.items()):
        body.append(f"X{index} {drain} {gate} {source} {bulk} {model} l={length:g} w={sizes['w']:.9g} "
                    f"nf={sizes['nf']:.0f} ad={sizes['ad']:.9g} as={sizes['as']:.9g} pd={sizes['pd']:.9g} "
                    f"ps={sizes['ps']:.9g}")
    body += others
    body.append(lines[-1])
    return "\n".join(body) + "\n"


def main(arguments):
    if len(arguments) != 2:
        raise NetlistError("usage: python3 -m krivco.fingers EXTRACTED FOLDED")
    source, target = (Path(argument) for argument in arguments)
    try:
        text = source.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {source}: {error}") from None
    target.write_text(f"* {source.name} with its fingers folded by krivco/fingers.py\n" + fold(text))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
