#!/usr/bin/env python3
"""Merges the parallel transistors of an extracted netlist into one instance each."""

import argparse
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    """The extracted netlist is missing or holds a line that can't be read."""


def parameters(words):
    values = {}
    for word in words:
        name, sep, value = word.partition("=")
        if not sep:
            raise NetlistError(f"not a parameter: {word}")
        try:
            values[name.lower()] = float(value)
        except ValueError as error:
            raise NetlistError(f"parameter {word} is not a number") from error
    return values


def device(line):
    """(drain, gate, source, bulk, model, parameters) of a transistor line, or None for another line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    models = [k for k, word in enumerate(words) if MOS.match(word)]
    if not models:
        return None
    if models[0] != 5:
        raise NetlistError(f"a transistor needs four nets: {line.strip()}")
    values = parameters(words[6:])
    for name in ("w", "l"):
        if name not in values:
            raise NetlistError(f"no {name} in: {line.strip()}")
    if values.get("m", 1) != 1 or values.get("mult", 1) != 1:
        raise NetlistError(f"already a multiple: {line.strip()}")
    return words[1], words[2], words[3], words[4], words[5], values


def merge(lines):
    """The netlist with every group of transistors that share gate, bulk, model, W, L and the pair
    of channel nets written once, as m=N mult=N with the group's mean junction areas."""
    groups = {}
    order = []
    output = []
    for line in lines:
        found = device(line)
        if found is None:
            output.append(line.rstrip("\n"))
            continue
        drain, gate, source, bulk, model, values = found
        key = (frozenset((drain, source)), gate, bulk, model, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"nets": (drain, source), "units": []}
            order.append(key)
            output.append(key)
        first_drain = groups[key]["nets"][0]
        if drain != first_drain and drain != source:
            # the same device seen from its other end
            values = {**values, "ad": values.get("as", 0.0), "as": values.get("ad", 0.0),
                      "pd": values.get("ps", 0.0), "ps": values.get("pd", 0.0)}
        groups[key]["units"].append(values)

    merged = []
    for index, entry in enumerate(output):
        if isinstance(entry, str):
            merged.append(entry)
            continue
        _, gate, bulk, model, width, length = entry
        drain, source = groups[entry]["nets"]
        units = groups[entry]["units"]
        count = len(units)
        areas = " ".join(f"{name}={sum(unit.get(name, 0.0) for unit in units) / count:.9g}" for name in AREAS)
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {areas} w={width:g} l={length:g} "
                      f"m={count} mult={count}")
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{args.extracted} holds no subcircuit")
        result = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    with open(args.merged, "w") as handle:
        handle.write("\n".join(result) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
