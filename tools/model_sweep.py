#!/usr/bin/env python3

import argparse
import json
import math
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_run  # noqa: E402
from model_params import check_log, figures  # noqa: E402
from trim import bursts  # noqa: E402
from waveform import MeasurementError, extremes, load_wrdata, pulses  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")
VSET = 9.0
SWEEP_LOADS = model_run.SWEEP_LOADS
STEPS = ((10e-6, 100e-6), (100e-6, 10e-6))
STEP_PERIODS_AFTER = 10        # model runs on after a step for this many periods of the new load

# RUN FOLDERS
BENCH_OUT = os.path.join("build", "model_sweep")
LOAD_STEP_OUT = os.path.join("build", "load_step")
LOAD_STEP_CONFIG = os.path.join("build", "dev", "load_step.toml")
MODEL_OUT = "model_runs"        # under the bench folder, filled after the bench has run
BENCH_TIMEOUT = 3600

# LOAD STEP RECORD
LOAD_STEP_VECTORS = ["vout", "gate", "cell", "i_ind", "vset", "iload", "iload_step", "t_step"]
MIN_PERIODS_BEFORE = 2
MIN_PERIODS_AFTER = 3

# LOAD STEP LIMITS
# The model places the pulse threshold at VREF times the divider bench's ratio and leaves out the
# comparator's offset (0.87 mV at VFB at tt, 6.5 mV at VOUT) and its delay. 0.2% of VOUT (18 mV)
# is about three times that and still under the 21 mV that one pulse adds to 470 nF.
DIP_LIMIT_PCT = 0.2
# The pulse rate is the load over the charge of a pulse, which goes with the square of the peak
# current. The model takes its peak from the static trip and the idle sense delay, while a first
# pulse after idle trips about 3% higher, 6% to 7% in charge.
RATE_LIMIT_PCT = 10.0

LOAD_STEP_TOML = """# Scratch configuration for the load-step bench of make model-sweep. Not a sign-off configuration.
include = ["signoff/budvib.toml"]
name = "budvib-load-step"

[[bench]]
name = "load_step"
deck = "benches/load_step.spice"
minutes = 20
"""


class SweepError(Exception):
    pass


# BENCH OUTPUT
def bench_folder(out, bench, corner):
    return os.path.join(out, "spec", bench, corner)


def log_figures(path, names):
    """The named "name = number" figures of a bench log, each finite and printed once."""
    try:
        with open(path) as handle:
            return figures(handle.read(), names)
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    except MeasurementError as error:
        raise SweepError(f"{path}: {error}") from None


def corner_parameters(path):
    """Model parameters for one corner from a model bench's parameters.json, on the board's parts
    and at VSET."""
    try:
        with open(path) as handle:
            measured = json.load(handle)
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}; make model-sweep writes it") from None
    except ValueError as error:
        raise SweepError(f"{path} is not JSON: {error}") from None
    if not isinstance(measured, dict) or not measured:
        raise SweepError(f"{path} holds no parameters")
    for name, value in measured.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SweepError(f"{path}: {name} = {value!r} is not a finite number")
    needed = ("ron", "ipk", "toff", "vref", "ratio", "rdiv", "vin", "temp")
    missing = [name for name in needed if name not in measured]
    if missing:
        raise SweepError(f"{path}: no {', '.join(missing)}")
    return {**model_run.typical_parameters(), **measured, "vset": VSET}


def model_bench_parameters(out, corner):
    return corner_parameters(os.path.join(bench_folder(out, "model", corner), "parameters.json"))


# MODEL RUNS
def period(parameters, iload):
    """Rough burst period at iload, as model_run.timing takes it."""
    whole = model_run.timing(parameters, iload)
    return (whole["t_stop"] - whole["t_settle"]) / (3 * (whole["periods"] + 1))


def sweep(parameters, folder, loads=SWEEP_LOADS):
    return model_run.sweep(parameters, folder, loads)


def step_run(parameters, before, after, folder):
    """VOUT through a load step from before to after: the mean before it, from a window that closes
    well ahead of the step, and the lowest and highest VOUT from the step to STEP_PERIODS_AFTER
    periods of the new load later."""
    settled = model_run.timing(parameters, before)
    t_step = settled["t_stop"]
    point = {**parameters, **settled, "iload": before, "iload_step": after, "t_step": t_step,
             "t_stop": t_step + STEP_PERIODS_AFTER * period(parameters, after)}
    figures = model_run.run(point, folder)
    return {"vout_before_v": figures["vout_mean_v"], "vout_step_min_v": figures["vout_step_min_v"],
            "vout_step_max_v": figures["vout_step_max_v"]}


def mirrored_step(parameters, conditions, folder):
    """Lowest VOUT after the step in a model run timed as the transistor run: the same start,
    step and stop. Its window spans the first period only and is not used."""
    point = {**parameters, "vset": conditions["vset"], "iload": conditions["iload"],
             "iload_step": conditions["iload_step"], "t_step": conditions["t_step"],
             "vout_start": conditions["vout_start"], "t_settle": 0.0, "periods": 1, "t_stop": conditions["t_stop"]}
    return model_run.run(point, folder)


def steady_rate(parameters, iload, folder):
    point = {**parameters, "iload": iload, "iload_step": 0.0, "t_step": 0.0, **model_run.timing(parameters, iload)}
    return model_run.run(point, folder)["pulse_hz"]


# TRANSISTOR LOAD STEP
def burst_rate(time_axis, gate, vin, start, stop):
    """Pulses a second over the whole burst periods that start between start and stop: the pulses
    from the first burst to the last, over the time between their rises. Fails with fewer than
    one whole period."""
    pairs = pulses(time_axis, gate, 0.5 * vin)
    starts = [rise for rise, _ in bursts(pairs) if start <= rise < stop]
    if len(starts) < 2:
        raise MeasurementError(f"{max(len(starts) - 1, 0)} whole burst periods from {start:.6g} s to {stop:.6g} s")
    first, last = starts[0], starts[-1]
    count = sum(1 for rise, _ in pairs if first <= rise < last)
    return count / (last - first), len(starts) - 1


def load_step_figures(signals):
    """Pulse rate before and after the step and VOUT through it, from the load_step record.

    Before the step the start-up burst is left out. After it, every burst counts, because the first
    one comes when VOUT has fallen to the threshold and starts a regular period.
    """
    time_axis, gate, vout = signals["time"], signals["gate"], signals["vout"]
    t_step = float(signals["t_step"][0])
    vin = float(signals["cell"][0])
    if not time_axis[0] < t_step < time_axis[-1]:
        raise MeasurementError(f"the step at {t_step:.6g} s lies outside the record")
    starts = [rise for rise, _ in bursts(pulses(time_axis, gate, 0.5 * vin))]
    if len(starts) < 2 or starts[1] >= t_step:
        raise MeasurementError("no regulation burst after the start-up burst and before the step")

    before, periods_before = burst_rate(time_axis, gate, vin, starts[1], t_step)
    after, periods_after = burst_rate(time_axis, gate, vin, t_step, time_axis[-1])
    if periods_before < MIN_PERIODS_BEFORE or periods_after < MIN_PERIODS_AFTER:
        raise MeasurementError(f"{periods_before} whole periods before the step and {periods_after} after it, "
                               f"need {MIN_PERIODS_BEFORE} and {MIN_PERIODS_AFTER}")
    low, high = extremes(time_axis, vout, t_step, float(time_axis[-1]))
    return {"rate_before_hz": before, "rate_after_hz": after, "periods_before": periods_before,
            "periods_after": periods_after, "vout_step_min_v": low, "vout_step_max_v": high}


def load_step_conditions(signals):
    return {"vset": float(signals["vset"][0]), "iload": float(signals["iload"][0]),
            "iload_step": float(signals["iload_step"][0]), "t_step": float(signals["t_step"][0]),
            "vout_start": float(signals["vout"][0]), "t_stop": float(signals["time"][-1])}


def compare(transistor, model, vset, dip_limit_pct=DIP_LIMIT_PCT, rate_limit_pct=RATE_LIMIT_PCT):
    """Rows of name, transistor, model, difference, limit, unit, unit of the difference and verdict.
    The lowest VOUT differs in percent of vset, each pulse rate in percent of the transistor's."""
    rows = [("lowest VOUT after the step", transistor["vout_step_min_v"], model["vout_step_min_v"],
             100.0 * (model["vout_step_min_v"] - transistor["vout_step_min_v"]) / vset, dip_limit_pct, "V",
             "% of VSET")]
    for name, key in (("pulse rate before the step", "rate_before_hz"), ("pulse rate after the step", "rate_after_hz")):
        if not transistor[key] > 0:
            raise MeasurementError(f"transistor {name} {transistor[key]} Hz")
        rows.append((name, transistor[key], model[key], 100.0 * (model[key] - transistor[key]) / transistor[key],
                     rate_limit_pct, "Hz", "%"))
    return [row + ("pass" if abs(row[3]) <= row[4] else "MISS",) for row in rows]


# SIGNOFF RUNS
def run_signoff(arguments, log):
    start = time.monotonic()
    print(f"model_sweep: {' '.join(arguments)}", flush=True)
    with open(log, "w") as handle:
        try:
            result = subprocess.run(arguments, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=BENCH_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise SweepError(f"{' '.join(arguments)} ran longer than {BENCH_TIMEOUT} s") from None
    elapsed = time.monotonic() - start
    print(f"model_sweep: {elapsed / 60:.1f} min, log {log}", flush=True)
    if result.returncode != 0:
        with open(log) as handle:
            tail = "".join(handle.readlines()[-20:])
        raise SweepError(f"{' '.join(arguments[:4])} exited with {result.returncode}:\n{tail}")


def run_model_bench(out, corners):
    run_signoff(["signoff", "sim", "signoff/budvib.toml", "model", "--corner", ",".join(corners), "-j", "2",
                 "--out", out], os.path.join(ROOT, out + ".log"))


def run_load_step(out):
    os.makedirs(os.path.join(ROOT, os.path.dirname(LOAD_STEP_CONFIG)), exist_ok=True)
    with open(os.path.join(ROOT, LOAD_STEP_CONFIG), "w") as handle:
        handle.write(LOAD_STEP_TOML)
    run_signoff(["signoff", "sim", LOAD_STEP_CONFIG, "load_step", "--corner", "tt", "--out", out],
                os.path.join(ROOT, out + ".log"))


# TABLES
def print_sweep(corner, rows):
    print(f"\nmodel at {corner}, 9 V")
    print(f"{'iload':>8} {'eff':>7} {'vout':>9} {'ripple':>7} {'pulse rate':>11}")
    print(f"{'uA':>8} {'%':>7} {'V':>9} {'mV':>7} {'Hz':>11}")
    for iload, figures in rows:
        print(f"{iload * 1e6:8g} {figures['eff_pct']:7.2f} {figures['vout_mean_v']:9.4f} "
              f"{figures['ripple_mv']:7.2f} {figures['pulse_hz']:11.1f}")


def print_steps(corner, steps):
    print(f"\nmodel at {corner}, 9 V, load steps")
    print(f"{'step':>12} {'vout before':>12} {'min':>9} {'max':>9} {'dip':>7} {'overshoot':>10}")
    print(f"{'uA':>12} {'V':>12} {'V':>9} {'V':>9} {'mV':>7} {'mV':>10}")
    for (before, after), figures in steps:
        mean = figures["vout_before_v"]
        print(f"{before * 1e6:5g} to {after * 1e6:3g} {mean:12.4f} {figures['vout_step_min_v']:9.4f} "
              f"{figures['vout_step_max_v']:9.4f} {1e3 * (mean - figures['vout_step_min_v']):7.1f} "
              f"{1e3 * (figures['vout_step_max_v'] - mean):10.1f}")


def print_comparison(rows, folder):
    print(f"\nload step 10 uA to 100 uA at tt, transistor run {folder} against the model")
    print(f"{'':28} {'transistor':>12} {'model':>12} {'difference':>11} {'limit':>7}")
    for name, transistor, model, difference, limit, unit, difference_unit, verdict in rows:
        print(f"{name:28} {transistor:10.5g} {unit:1} {model:10.5g} {unit:1} {difference:+10.3f} "
              f"{limit:6.2f} {difference_unit} {verdict}")


def tabulate(parameters, runs):
    for corner in CORNERS:
        folder = os.path.join(runs, corner)
        print_sweep(corner, sweep(parameters[corner], os.path.join(folder, "sweep")))
        steps = [((before, after), step_run(parameters[corner], before, after,
                                            os.path.join(folder, f"step_{before * 1e6:g}u_{after * 1e6:g}u")))
                 for before, after in STEPS]
        print_steps(corner, steps)


def check_load_step(parameters, run_folder, runs):
    """Rows of the comparison of the transistor load step in run_folder with the model."""
    record = os.path.join(run_folder, "load_step.txt")
    if not os.path.isfile(record):
        raise SweepError(f"no transistor load-step record {record}; make model-sweep runs the bench")
    try:
        with open(os.path.join(run_folder, "run.log")) as handle:
            check_log(handle.read())
    except OSError as error:
        raise SweepError(f"no log of the load-step run: {error}") from None
    except MeasurementError as error:
        raise SweepError(f"the load-step run in {run_folder} failed, {error}") from None
    signals = load_wrdata(record, LOAD_STEP_VECTORS)
    transistor = load_step_figures(signals)
    conditions = load_step_conditions(signals)
    mirrored = mirrored_step(parameters, conditions, os.path.join(runs, "step"))
    model = {"vout_step_min_v": mirrored["vout_step_min_v"],
             "rate_before_hz": steady_rate(parameters, conditions["iload"], os.path.join(runs, "before")),
             "rate_after_hz": steady_rate(parameters, conditions["iload_step"], os.path.join(runs, "after"))}
    rows = compare(transistor, model, conditions["vset"])
    print_comparison(rows, os.path.relpath(run_folder, ROOT))
    print(f"transistor periods measured: {transistor['periods_before']} before the step, "
          f"{transistor['periods_after']} after it; model pulse rates from runs at "
          f"{conditions['iload'] * 1e6:g} uA and {conditions['iload_step'] * 1e6:g} uA with no step")
    return rows


def main():
    parser = argparse.ArgumentParser(description="The model over load and through load steps at each corner, "
                                                 "with one load step checked against a transistor run at tt.")
    parser.add_argument("--out", default=BENCH_OUT, help="folder of the model bench runs, from the project's root")
    parser.add_argument("--load-step-out", default=LOAD_STEP_OUT,
                        help="folder of the transistor load-step run, from the project's root")
    parser.add_argument("--no-sim", action="store_true", help="read the bench runs already in the folders")
    arguments = parser.parse_args()
    out = os.path.join(ROOT, arguments.out)
    load_step_out = os.path.join(ROOT, arguments.load_step_out)

    try:
        if not arguments.no_sim:
            run_model_bench(out, CORNERS)
        parameters = {corner: model_bench_parameters(out, corner) for corner in CORNERS}
        print(f"model_sweep: parameters from {arguments.out}/spec/model/<corner>/parameters.json")
        tabulate(parameters, os.path.join(out, MODEL_OUT))

        if not arguments.no_sim:
            run_load_step(load_step_out)
        rows = check_load_step(parameters["tt"], bench_folder(load_step_out, "load_step", "tt"),
                               os.path.join(out, MODEL_OUT, "tt", "load_step"))
    except (SweepError, MeasurementError, model_run.ModelError, OSError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1

    misses = [row[0] for row in rows if row[-1] != "pass"]
    if misses:
        print(f"model_sweep: missed: {', '.join(misses)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
