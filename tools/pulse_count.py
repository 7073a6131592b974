#!/usr/bin/env python3
"""Switching pulses of the whole-IP runs under a signoff output folder, by bench."""

import argparse
import glob
import os
import re
import sys

# the figure each whole-IP simulation prints for its gate pulses, in the order they are looked for
# in one log; a run's pulses are the sum over its logs
PULSE_FIGURES = ("pulse_count", "transistor_pulses", "gate_pulses", "gate_falls")
WHOLE_IP = re.compile(r"^x\S*\s.*\sbudvib\s*$", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class CountError(Exception):
    pass


def run_folders(root):
    """Every folder under root where signoff started a run (it leaves a *.cmd file there)."""
    if not os.path.isdir(root):
        raise CountError(f"no run folder {root}")
    folders = sorted({os.path.dirname(path) for path in glob.glob(os.path.join(root, "**", "*.cmd"), recursive=True)})
    if not folders:
        raise CountError(f"no run under {root}")
    return folders


def own_files(folder, runs):
    """Files under folder, its subfolders included, but not those of another run nested in it."""
    found = []
    for path, subfolders, files in os.walk(folder):
        subfolders[:] = [name for name in subfolders if os.path.join(path, name) not in runs]
        found.extend(os.path.join(path, name) for name in files)
    return found


def whole_ip(files):
    """True when one of the decks instantiates the whole IP."""
    for path in files:
        if path.endswith((".sp", ".cir")):
            with open(path, errors="replace") as handle:
                if WHOLE_IP.search(handle.read()):
                    return True
    return False


def log_pulses(path):
    """Gate pulses that one log prints (the first of PULSE_FIGURES found), or None."""
    found = {}
    with open(path, errors="replace") as handle:
        for name, value in FIGURE.findall(handle.read()):
            if name in PULSE_FIGURES and name not in found:
                try:
                    number = float(value)
                except ValueError:
                    raise CountError(f"{path}: {name} = {value} is not a number") from None
                if number < 0 or number != int(number):
                    raise CountError(f"{path}: {name} = {value} is not a count")
                found[name] = int(number)
    for name in PULSE_FIGURES:
        if name in found:
            return found[name]
    return None


def run_pulses(folder, files):
    """Gate pulses of a run: the sum over its logs, each log's own count taken once. Fails when a
    run that simulates the whole IP prints no count at all."""
    counts = [count for count in (log_pulses(path) for path in sorted(files) if path.endswith(".log"))
              if count is not None]
    if not counts:
        raise CountError(f"{folder} simulates the whole IP but prints none of {', '.join(PULSE_FIGURES)}")
    return sum(counts)


def bench_of(root, folder):
    """Bench of a run folder: the folder under spec/, or the fault's name for a planted fault's run."""
    parts = os.path.relpath(folder, root).split(os.sep)
    if parts[0] == "faults" and len(parts) > 1:
        return f"fault {parts[1]}"
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        return parts[parts.index("spec") + 1]
    return parts[0]


def count(root):
    """{bench: (runs, pulses)} over the whole-IP runs under root."""
    runs = set(run_folders(root))
    totals = {}
    for folder in sorted(runs):
        files = own_files(folder, runs)
        if not whole_ip(files):
            continue
        bench = bench_of(root, folder)
        done, pulses = totals.get(bench, (0, 0))
        totals[bench] = (done + 1, pulses + run_pulses(folder, files))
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
