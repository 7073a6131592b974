#!/usr/bin/env python3
"""Builds the real-number model with Verilator and runs it, or its testbench, with parameters
given as plusargs."""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "model")
BUILD = os.path.join(ROOT, "build", "model")

FIGURES = ("eff_pct", "vout_mean_v", "ripple_mv", "pulse_hz", "ipk_mean_a", "ton_mean_s", "pulses")
STEP_FIGURES = ("vout_step_min_v", "vout_step_max_v")
ZCD_FIGURES = ("demag_mean_s",)
SWEEP_LOADS = (1e-6, 3e-6, 10e-6, 30e-6, 100e-6, 300e-6)
TIMEOUT = 60.0

# board parts: 47 uH with Q of 30 at 1 MHz, 470 nF output, cell behind 0.1 ohm
BOARD = {"l": 47e-6, "dcr": 1.5, "rpar": 10.4e3, "cout": 470e-9, "esr": 0.02, "rin": 0.1}

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class ModelError(Exception):
    pass


def typical_parameters():
    return dict(BOARD)


def build(source=SOURCE, folder=BUILD, binaries=("budvib", "budvib_tb")):
    """Binaries built from source into folder by `make model`, rebuilt when a source is newer."""
    source, folder = os.path.abspath(source), os.path.abspath(folder)
    targets = [os.path.join(folder, name) for name in binaries]
    result = subprocess.run(["make", "-s", "-C", ROOT, f"MODEL_SOURCE={source}", f"MODEL_BUILD={folder}"]
                            + targets, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model build failed:\n{result.stdout}{result.stderr}")
    return dict(zip(binaries, targets))


def plusargs(parameters):
    return [f"+{name}={float(value)!r}" for name, value in parameters.items()]


def execute(binary, parameters, folder, name):
    """Exit code and output of one run, both kept in folder as name.log."""
    os.makedirs(folder, exist_ok=True)
    try:
        result = subprocess.run([binary] + plusargs(parameters), capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{binary} ran longer than {TIMEOUT} s") from error
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-60:])
        raise ModelError(f"{os.path.basename(binary)} exited with {result.returncode}:\n{tail}")
    return result.stdout


def parse(text, required):
    """Figures from the "name = number" lines. Verilator's own lines start with "- " and are
    skipped, and every other line must be a figure."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("- "):
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise ModelError(f"garbled line: {line!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise ModelError(f"garbled number: {line!r}") from None
        if not math.isfinite(value) or name in figures:
            raise ModelError(f"garbled line: {line!r}")
        figures[name] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise ModelError(f"missing figures: {', '.join(missing)}")
    return figures


def run(parameters, folder, binary=None):
    """Figures of one model run."""
    binary = binary or build(binaries=("budvib",))["budvib"]
    required = (FIGURES + (STEP_FIGURES if float(parameters.get("t_step", 0)) > 0 else ())
                + (ZCD_FIGURES if float(parameters.get("zcd", 0)) == 1 else ()))
    return parse(execute(binary, parameters, folder, "model"), required)


def check(parameters, folder, binary=None):
    """Output of the testbench, which must end in PASS."""
    binary = binary or build(binaries=("budvib_tb",))["budvib_tb"]
    text = execute(binary, parameters, folder, "testbench")
    if "PASS" not in text.splitlines():
        raise ModelError(f"testbench printed no PASS:\n{text}")
    return text


def timing(parameters, iload):
    """Start, settling time, window and stop time for a run at iload from a rough burst period,
    the hysteresis band plus one pulse's rise."""
    p = parameters
    setpoint = p["ratio"] * p["vref"]
    pulse_rise = p["l"] * p["ipk"] ** 2 / (2 * (setpoint + 0.4 - p["vin"])) / p["cout"]
    burst_rise = p["ratio"] * p["vhyst"] + pulse_rise
    period = p["cout"] * burst_rise / (iload + setpoint / p["rdiv"])
    periods = 4
    return {"vout_start": setpoint + 0.5 * burst_rise, "t_settle": 1.5 * period, "periods": periods,
            "t_stop": 1.5 * period + 3 * (periods + 1) * period}


def sweep(parameters, folder, loads=SWEEP_LOADS):
    """Figures at each load, with no load step."""
    rows = []
    for iload in loads:
        point = {**parameters, "iload": iload, "iload_step": 0.0, "t_step": 0.0, **timing(parameters, iload)}
        rows.append((iload, run(point, os.path.join(folder, f"iload_{iload:g}"))))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="*", metavar="name=value",
                        help="model parameters, the board parts' defaults from typical_parameters()")
    parser.add_argument("--sweep", action="store_true", help="efficiency over load, 1 uA to 300 uA")
    parser.add_argument("--out", default=os.path.join(BUILD, "runs"), help="folder for the run logs")
    arguments = parser.parse_args()

    parameters = typical_parameters()
    try:
        for item in arguments.parameters:
            name, _, value = item.partition("=")
            parameters[name] = float(value)
    except ValueError:
        parser.error(f"garbled parameter {item!r}")

    try:
        if arguments.sweep:
            print(f"{'iload_a':>10} {'eff_pct':>8} {'vout_mean_v':>12} {'ripple_mv':>10} {'pulse_hz':>10}")
            for iload, figures in sweep(parameters, arguments.out):
                print(f"{iload:10.3g} {figures['eff_pct']:8.2f} {figures['vout_mean_v']:12.5f} "
                      f"{figures['ripple_mv']:10.2f} {figures['pulse_hz']:10.1f}")
        else:
            for name, value in run(parameters, arguments.out).items():
                print(f"{name} = {value:.6g}")
    except ModelError as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
