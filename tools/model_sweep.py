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
from model_params import check_log, figures, zcd_parameters  # noqa: E402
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

# LARGEST LOAD
# A load regulates when the mean output of a run lies within REGULATION_PCT of the setpoint once it
# has settled. A run starts at the setpoint and settles toward the output where the pulses carry the
# load within a few spans of cout*setpoint/iload, so the window opens SETTLING_SPANS spans in.
REGULATION_PCT = 6.0
LOAD_VINS = (2.7, 3.0, 3.6, 4.2)
MODES = ("fixed", "zcd")
SETTLING_SPANS = 4
LOAD_RESOLUTION = 0.005        # of the load, between the last load that regulates and the first that fails
BRACKET_STEPS = 4
LARGEST_LOAD_FILE = "largest_load.json"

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


# LARGEST LOAD
def setpoint(parameters):
    return parameters["ratio"] * parameters["vref"]


def regulates(vout, target, band_pct=REGULATION_PCT):
    """Whether a mean output lies within band_pct of target."""
    if not (math.isfinite(vout) and math.isfinite(target) and target > 0):
        raise MeasurementError(f"mean output {vout!r} V against a setpoint of {target!r} V")
    return abs(vout - target) <= band_pct / 100.0 * target


def load_point(parameters, iload):
    """A run at iload from the setpoint, with its window SETTLING_SPANS spans in and one span long."""
    target = setpoint(parameters)
    span = parameters["cout"] * target / iload
    return {**parameters, "iload": iload, "iload_step": 0.0, "t_step": 0.0, "vout_start": target,
            "t_settle": SETTLING_SPANS * span, "t_window": span, "periods": 1, "t_stop": (SETTLING_SPANS + 3) * span}


def load_estimate(parameters):
    """Textbook largest load: the pulse energy over the output and the shortest period, the rise
    and the fixed off-time, or the rise, the demagnetising time and tzcd in zcd mode."""
    p = parameters
    peak = p["ipk"] + (p["tsense"] + p["tgate"]) * p["vin"] / p["l"]
    demag_voltage = setpoint(p) + 0.4 - p["vin"]
    rise = p["l"] * peak / p["vin"]
    off_time = p["l"] * peak / demag_voltage + p["tzcd"] if p.get("zcd", 0) == 1 else p["toff"]
    return p["l"] * peak ** 2 / (2 * demag_voltage * (rise + off_time))


def largest_load(parameters, folder, run=model_run.run, resolution=LOAD_RESOLUTION):
    """Largest load that regulates, by bisection between a load that regulates and one that does not,
    both found from the textbook estimate. Fails when neither end can be found."""
    if not 0 < resolution < 1:
        raise SweepError(f"load resolution {resolution!r}")
    positive = ["l", "ipk", "vin", "ratio", "vref", "cout", "tzcd" if parameters.get("zcd", 0) == 1 else "toff"]
    missing = [name for name in positive + ["tsense", "tgate"] if name not in parameters]
    if missing:
        raise SweepError(f"no {', '.join(missing)} among the model parameters")

    def number(name):
        value = parameters[name]
        return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)

    bad = [name for name in positive if not (number(name) and parameters[name] > 0)] + [
        name for name in ("tsense", "tgate") if not (number(name) and parameters[name] >= 0)]
    if bad:
        raise SweepError(f"{', '.join(bad)} out of range among the model parameters")
    target = setpoint(parameters)
    estimate = load_estimate(parameters)

    def regulated(iload):
        figures = run(load_point(parameters, iload), folder)
        if "vout_mean_v" not in figures:
            raise SweepError(f"no vout_mean_v from the model run at {iload:.4g} A")
        return regulates(figures["vout_mean_v"], target)

    low = 0.7 * estimate
    for _ in range(BRACKET_STEPS):
        if regulated(low):
            break
        low *= 0.5
    else:
        raise SweepError(f"no load from {0.7 * estimate:.4g} A down to {2 * low:.4g} A regulates")
    high = 1.5 * estimate
    for _ in range(BRACKET_STEPS):
        if not regulated(high):
            break
        high *= 2.0
    else:
        raise SweepError(f"every load from {1.5 * estimate:.4g} A up to {0.5 * high:.4g} A regulates")

    while high - low > resolution * low:
        middle = 0.5 * (low + high)
        if regulated(middle):
            low = middle
        else:
            high = middle
    return low


def largest_loads(parameters, folder, vins=LOAD_VINS, run=model_run.run):
    """Largest load of each mode at each VIN, as {mode: [load, ...]} in the order of vins."""
    loads = {mode: [] for mode in MODES}
    for vin in vins:
        for mode in MODES:
            point = {**parameters, "vin": vin, **zcd_parameters()}
            if mode == "fixed":
                point["zcd"] = 0
            loads[mode].append(largest_load(point, os.path.join(folder, f"{mode}_{vin:g}v"), run))
    return loads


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


def print_largest_loads(corner, vins, loads):
    print(f"\nmodel at {corner}, largest load within {REGULATION_PCT:g}% of 9 V")
    print(f"{'vin':>6} {'fixed':>8} {'zcd':>8} {'ratio':>6}")
    print(f"{'V':>6} {'mA':>8} {'mA':>8} {'':>6}")
    for vin, fixed, zcd in zip(vins, loads["fixed"], loads["zcd"]):
        print(f"{vin:6.2f} {fixed * 1e3:8.3f} {zcd * 1e3:8.3f} {zcd / fixed:6.2f}")


def write_largest_loads(path, vins, corners):
    """The largest loads of each corner, with the detector figures that zcd mode took."""
    detector = zcd_parameters()
    record = {"regulation_pct": REGULATION_PCT, "vin_v": list(vins), "tzcd_s": detector["tzcd"],
              "tblank_s": detector["tblank"], "corners": {corner: {f"{mode}_a": loads[mode] for mode in MODES} for corner, loads in corners.items()}}
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)


def tabulate_largest_loads(parameters, runs):
    binary = model_run.build(binaries=("budvib",))["budvib"]

    def run(point, folder):
        return model_run.run(point, folder, binary)

    corners = {}
    for corner in CORNERS:
        corners[corner] = largest_loads(parameters[corner], os.path.join(runs, corner, "largest_load"), run=run)
        print_largest_loads(corner, LOAD_VINS, corners[corner])
    path = os.path.join(runs, LARGEST_LOAD_FILE)
    write_largest_loads(path, LOAD_VINS, corners)
    print(f"model_sweep: largest loads in {os.path.relpath(path, ROOT)}")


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
        tabulate_largest_loads(parameters, os.path.join(out, MODEL_OUT))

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
