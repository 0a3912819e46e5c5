"""Combine the parallel fingers of a Magic extraction into one transistor instance each.

Magic writes every finger of a drawn transistor as a device of its own, so the OTA's input pair
is 40 instances of 7 um. A group of fingers with the same model, W and L, the same gate and bulk
and the same two channel nets (in either order) is one device: it is written once with the
fingers' mean junction areas and perimeters on each channel net and m = N, so that ngspice evaluates it once and
multiplies its currents and charges by N, and with the kit's mult = N, so that its mismatch is
that of N fingers' gate area. Every other line (parasitic capacitors, resistors, dummies whose
channel nets are one net) is kept as it is.

    python3 scripts/combine_fingers.py build/extracted/ota.spice -o build/extracted/ota_fingers.spice
"""

import argparse
import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"^([A-Za-z]+)=([0-9.eE+-]+)$")
GEOMETRY = ("ad", "pd", "as", "ps")
SIZE = ("w", "l")


class CombineError(Exception):
    pass


def parameters(text, line_number):
    """{name: value} of a transistor line's parameters, plain numbers in um and um^2 as Magic
    writes them; a value with a unit or a scale is refused rather than guessed."""
    values = {}
    for token in text.split():
        match = PARAMETER.match(token)
        if not match:
            raise CombineError(f"line {line_number}: cannot read parameter {token!r}")
        values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in SIZE if name not in values]
    if missing:
        raise CombineError(f"line {line_number}: transistor without {', '.join(missing)}")
    return values


def combine(text):
    """The netlist text with each group of parallel fingers written as one instance; and the
    number of transistor lines before and after."""
    lines = text.splitlines()
    out = []
    groups = None
    order = []
    before = after = 0
    for number, line in enumerate(lines, 1):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if groups is not None:
                raise CombineError(f"line {number}: .subckt inside another subcircuit")
            groups, order = {}, []
            out.append(line)
            continue
        if lowered.startswith(".ends"):
            if groups is None:
                raise CombineError(f"line {number}: .ends without .subckt")
            for key in order:
                name, members = groups[key]
                out.append(written(name, key, members))
                after += 1
            groups = None
            out.append(line)
            continue
        if line.startswith("+"):
            raise CombineError(f"line {number}: continuation lines are not read; Magic writes none")
        match = TRANSISTOR.match(line)
        if not match:
            out.append(line)
            continue
        if groups is None:
            raise CombineError(f"line {number}: transistor outside a subcircuit")
        drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest, number)
        before += 1
        if drain == source:
            # a dummy whose channel is shorted carries no current; it is kept as drawn
            out.append(line)
            after += 1
            continue
        low, high = sorted((drain, source))
        key = (model.lower(), low, gate, high, bulk, round(values["w"], 6), round(values["l"], 6))
        if key not in groups:
            groups[key] = (line.split()[0], [])
            order.append(key)
        # junction area and perimeter of each channel net, whichever side Magic named the drain
        side = {drain: ("ad", "pd"), source: ("as", "ps")}
        for part in GEOMETRY:
            if part not in values:
                raise CombineError(f"line {number}: transistor without {part}")
        groups[key][1].append({"ad": values[side[low][0]], "pd": values[side[low][1]],
                               "as": values[side[high][0]], "ps": values[side[high][1]]})
    if groups is not None:
        raise CombineError("the netlist ends inside a subcircuit")
    if before == 0:
        raise CombineError("no transistor in the netlist")
    return "\n".join(out) + "\n", before, after


def written(name, key, members):
    model, low, gate, high, bulk, w, l = key
    count = len(members)
    means = {part: sum(values[part] for values in members) / count for part in GEOMETRY}
    geometry = " ".join(f"{part}={means[part]:.6g}" for part in GEOMETRY)
    return f"{name} {low} {gate} {high} {bulk} {model} {geometry} w={w:.6g} l={l:.6g} mult={count} m={count}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="a flat netlist from Magic's extraction")
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        text, before, after = combine(arguments.netlist.read_text())
    except (OSError, CombineError) as error:
        print(f"combine_fingers: {error}", file=sys.stderr)
        return 1
    header = (f"* Generated by scripts/combine_fingers.py from {arguments.netlist.name}: {before} transistor lines,\n"
              f"* {after} after the parallel fingers of each device were combined (m and mult = fingers).\n")
    arguments.output.write_text(header + text)
    print(f"combine_fingers: {arguments.netlist} {before} transistors, {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
