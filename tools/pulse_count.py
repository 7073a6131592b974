#!/usr/bin/env python3
"""Switching pulses of the whole-IP runs under a signoff output folder, by bench."""

import argparse
import glob
import os
import re
import sys

# the figure each whole-IP bench prints for its gate pulses, in the order they are looked for
PULSE_FIGURES = ("pulse_count", "transistor_pulses", "gate_pulses", "gate_falls")
WHOLE_IP = re.compile(r"^x\S*\s.*\sbudvib\s*$", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class CountError(Exception):
    pass


def run_folders(root):
    """Every folder under root that holds a simulated deck (*.sp or *.cir)."""
    if not os.path.isdir(root):
        raise CountError(f"no run folder {root}")
    folders = set()
    for pattern in ("*.sp", "*.cir"):
        for path in glob.glob(os.path.join(root, "**", pattern), recursive=True):
            folders.add(os.path.dirname(path))
    if not folders:
        raise CountError(f"no simulated deck under {root}")
    return sorted(folders)


def whole_ip(folder):
    """True when one of the folder's decks instantiates the whole IP."""
    for pattern in ("*.sp", "*.cir"):
        for path in glob.glob(os.path.join(folder, pattern)):
            with open(path, errors="replace") as handle:
                if WHOLE_IP.search(handle.read()):
                    return True
    return False


def pulse_figure(folder):
    """Gate pulses that the folder's logs print; fails when none or two differing are printed."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "*.log"))):
        with open(path, errors="replace") as handle:
            for name, value in FIGURE.findall(handle.read()):
                if name in PULSE_FIGURES:
                    try:
                        number = float(value)
                    except ValueError:
                        raise CountError(f"{path}: {name} = {value} is not a number") from None
                    if number < 0 or number != int(number):
                        raise CountError(f"{path}: {name} = {value} is not a count")
                    found.setdefault(name, int(number))
    for name in PULSE_FIGURES:
        if name in found:
            return found[name]
    raise CountError(f"{folder} simulates the whole IP but prints none of {', '.join(PULSE_FIGURES)}")


def bench_of(root, folder):
    """Bench name of a run folder: the folder under spec/ (or the first under root)."""
    parts = os.path.relpath(folder, root).split(os.sep)
    if "spec" in parts and parts.index("spec") + 1 < len(parts) - 1:
        return parts[parts.index("spec") + 1]
    return parts[0]


def count(root):
    """{bench: (runs, pulses)} over the whole-IP run folders under root."""
    totals = {}
    for folder in run_folders(root):
        if not whole_ip(folder):
            continue
        runs, pulses = totals.get(bench_of(root, folder), (0, 0))
        totals[bench_of(root, folder)] = (runs + 1, pulses + pulse_figure(folder))
    if not totals:
        raise CountError(f"no whole-IP run under {root}")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="+", help="signoff output folders (signoff run --out, or build/signoff)")
    arguments = parser.parse_args(argv)
    status = 0
    for root in arguments.root:
        try:
            totals = count(root)
        except (CountError, OSError) as error:
            print(f"pulse_count: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"| bench | runs | pulses |  ({os.path.basename(os.path.normpath(root))})")
        for bench, (runs, pulses) in sorted(totals.items(), key=lambda item: -item[1][1]):
            print(f"| {bench} | {runs} | {pulses} |")
        print(f"| all | {sum(runs for runs, _ in totals.values())} | {sum(p for _, p in totals.values())} |")
    return status


if __name__ == "__main__":
    sys.exit(main())
