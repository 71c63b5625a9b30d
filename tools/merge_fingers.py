#!/usr/bin/env python3
"""Merge the parallel MOS fingers of a Magic extraction into multi-finger devices."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZES = ("w", "ad", "as", "pd", "ps")


class ExtractionError(Exception):
    pass


def parse_parameters(words, line_number):
    parameters = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise ExtractionError(f"line {line_number}: parameter '{word}' is not name=value")
        try:
            parameters[name.lower()] = float(value)
        except ValueError:
            raise ExtractionError(f"line {line_number}: parameter '{word}' has no number") from None
    return parameters


def merge(text):
    """Return the netlist with every group of parallel fingers as one device, and the counts."""
    lines = text.splitlines()
    output = []
    devices = 0
    groups = {}
    order = []
    subcircuits = 0
    open_subcircuits = 0
    fingers = 0
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuits += 1
            open_subcircuits += 1
        if not words or not words[0].upper().startswith("X") or not MOS.match(words[5] if len(words) > 5 else ""):
            if words and words[0].lower() == ".ends":
                open_subcircuits -= 1
                devices += len(order)
                output.extend(render(groups, order))
                groups, order = {}, []
            output.append(line)
            continue
        name, drain, gate, source, body, model = words[:6]
        parameters = parse_parameters(words[6:], number)
        missing = [key for key in SIZES + ("l",) if key not in parameters]
        if missing:
            raise ExtractionError(f"line {number}: {name} lacks {', '.join(missing)}")
        key = (model, parameters["l"], gate, body, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "nf": 0,
                           **{size: 0.0 for size in SIZES}}
            order.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        group["w"] += parameters["w"]
        group["nf"] += int(parameters.get("nf", 1))
        group["ad"] += parameters["as"] if flipped else parameters["ad"]
        group["as"] += parameters["ad"] if flipped else parameters["as"]
        group["pd"] += parameters["ps"] if flipped else parameters["pd"]
        group["ps"] += parameters["pd"] if flipped else parameters["ps"]
        fingers += 1
    if subcircuits == 0:
        raise ExtractionError("no .subckt found")
    if groups or open_subcircuits:
        raise ExtractionError("the netlist ends inside a subcircuit")
    return "\n".join(output) + "\n", fingers, devices


def render(groups, order):
    lines = []
    for model, length, gate, body, _ in order:
        group = groups[(model, length, gate, body, _)]
        lines.append(
            f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
            f"ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} ps={group['ps']:.6g} "
            f"w={group['w']:.6g} l={length:.6g} nf={group['nf']}"
        )
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args()
    try:
        text = arguments.source.read_text()
        merged, fingers, devices = merge(text)
    except (OSError, ExtractionError) as error:
        print(f"merge_fingers: {arguments.source}: {error}", file=sys.stderr)
        return 1
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(merged)
    print(f"merge_fingers: {arguments.source} -> {arguments.target}: {fingers} fingers in {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
