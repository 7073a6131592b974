#!/usr/bin/env python3

import argparse
import glob
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_run  # noqa: E402
import model_sweep  # noqa: E402
from converter_post import STARTUP_WINDOW  # noqa: E402
from converter_post import VECTORS as CONVERTER_VECTORS  # noqa: E402
from model_params import block_deck, check_log  # noqa: E402
from source_commit import CommitError, source_commit  # noqa: E402
from waveform import MeasurementError, crossings, load_wrdata, pulses  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = model_sweep.CORNERS    # the corners whose model bench folders the sweep leaves
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# IMAGES
WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 100
MAX_BYTES = 100_000

# PLOT SPANS
EFFICIENCY_LOADS = np.logspace(math.log10(1e-6), math.log10(300e-6), 16)
STARTUP_SPAN = 1.0e-3          # after enable
PULSE_BEFORE = 0.3e-6          # shown before the gate rise
PULSE_SPAN = 2.0e-6
STEP_UP_AT = 4.2e-3            # model load steps, the up step timed as benches/load_step.spice
STEP_DOWN_AT = 1.0e-3
STEP_UP_AFTER = 1.0e-3
STEP_DOWN_AFTER = 3.0e-3
STEP_START_BELOW = 0.002       # start under the threshold, so the first pulse comes at time zero
WINDOW_EARLY = 10e-9           # each period's window opens this far ahead of its first pulse

# DIVIDER CODES
# The divider bench steps trim_vout every 20 us, codes 0 to 15 at 9 V, then 0 to 15 at 6 V, and
# takes each code's output 0.5 us before the next step.
DIVIDER_STEP = 20e-6
DIVIDER_SETTLED = 0.5e-6
DIVIDER_VREF = 1.2
DIVIDER_VECTORS = ["vout", "vfb"]
DIVIDER_SAVES = "v(vout) v(vfb)"
DIVIDER_RANGES = ((9.0, 0), (6.0, 16))
DIVIDER_CODES = 16
DIVIDER_CHECK_PCT = 0.005      # code 8 against the bench's own err9_pct and err6_pct
DECK_TIMEOUT = 600

DIVIDER_CODES_TOML = """# Scratch configuration for make divider-codes. Not a sign-off configuration.
include = ["signoff/budvib.toml"]
name = "budvib-divider-codes"

[[bench]]
name = "divider_codes"
command = "python3 tools/plots.py divider-codes"
minutes = 5
cell = ["divider"]
"""


class PlotError(Exception):
    pass


# RUN FOLDERS
def require_folder(folder, make_target):
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}; make {make_target} makes it")


def run_parameter(name, parameter):
    """Value text of a parameter in a run folder's name (tt_code_3.0 gives 3.0 for code)."""
    match = re.search(rf"(?:^|_){re.escape(parameter)}_([^_]+)(?:_|$)", name)
    return match.group(1) if match else None


def run_corner(name, corners=CORNERS):
    """Corner of a run folder's name, the longest corner name it starts with."""
    found = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    return max(found, key=len) if found else None


def corner_records(folder, bench, filename, make_target):
    """One file of a bench at each corner in folder/spec, where signoff sim and signoff run leave
    their runs. The fault runs of a signoff run lie elsewhere and are not read."""
    require_folder(folder, make_target)
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", bench, "*", filename))):
        corner = run_corner(os.path.basename(os.path.dirname(path)))
        if corner is None:
            continue
        if corner in found:
            raise PlotError(f"two {bench} runs at {corner} under {folder}: {found[corner]} and {path}")
        check_run(os.path.dirname(path))
        found[corner] = path
    if not found:
        raise PlotError(f"no {bench} {filename} under {folder}; make {make_target} makes it")
    return found


def check_run(folder, log="run.log"):
    """Fails when the run's log is missing or shows an ngspice error, as an aborted transient's."""
    path = os.path.join(folder, log)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    try:
        check_log(text)
    except MeasurementError as error:
        raise PlotError(f"the run in {folder} failed, {error}") from None


def netlist_source(cells_path):
    """Which netlists a run simulated, from the cells file that signoff wrote into its folder."""
    try:
        with open(cells_path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {cells_path}: {error}") from None
    if ".subckt" not in text:
        raise PlotError(f"{cells_path} holds no cells")
    extracted = re.findall(r"^\* (\w+), extracted", text, re.MULTILINE)
    if extracted:
        return f"extracted {' and '.join(extracted)}, other blocks schematic"
    return "schematic"


def same_source(paths):
    sources = {netlist_source(path) for path in paths}
    if len(sources) != 1:
        raise PlotError(f"the runs simulated different netlists: {'; '.join(sorted(sources))}")
    return sources.pop()


# EFFICIENCY
def bench_efficiency(folder, corner):
    """Model parameters, and the model and transistor efficiency at 100 uA that the bench printed."""
    run = model_sweep.bench_folder(folder, "model", corner)
    if not os.path.isdir(run):
        raise PlotError(f"no model bench run at {corner} in {folder}; make model-sweep makes it")
    parameters = model_sweep.corner_parameters(os.path.join(run, "parameters.json"))
    printed = model_sweep.log_figures(os.path.join(run, "command.log"), ["eff_model_pct", "eff_transistor_pct"])
    return parameters, printed, os.path.join(run, "cells.spice")


def check_agreement(swept, printed, corner, tolerance=0.05):
    """The sweep's point at 100 uA must repeat the bench's own model run."""
    if abs(swept - printed) > tolerance:
        raise PlotError(f"model at 100 uA, {corner}: {swept:.3f}% here against {printed:.3f}% in the bench log; "
                        "the model or parameters.json changed since the bench ran, make model-sweep reruns it")


# CONVERTER
def enable_time(signals):
    edges = crossings(signals["time"], signals["en"], 0.5 * float(signals["vccd"][0]), "rise")
    if not len(edges):
        raise MeasurementError("en never rises")
    return float(edges[0])


def startup_trace(signals, span=STARTUP_SPAN):
    """Time from enable and VOUT over span after enable."""
    time_axis = signals["time"]
    t_enable = enable_time(signals)
    if time_axis[-1] < t_enable + span:
        raise MeasurementError(f"the record ends {1e3 * (time_axis[-1] - t_enable):.3g} ms after enable, "
                               f"short of {1e3 * span:g} ms")
    inside = (time_axis >= t_enable) & (time_axis <= t_enable + span)
    return time_axis[inside] - t_enable, signals["vout"][inside]


def regulation_pulse(signals, before=PULSE_BEFORE, span=PULSE_SPAN):
    """Rise and fall of the last gate pulse in regulation whose window fits in the record."""
    time_axis = signals["time"]
    vin = float(signals["cell"][0])
    after = enable_time(signals) + STARTUP_WINDOW
    fitting = [(rise, fall) for rise, fall in pulses(time_axis, signals["gate"], 0.5 * vin)
               if rise >= after and rise - before >= time_axis[0] and rise - before + span <= time_axis[-1]]
    if not fitting:
        raise MeasurementError(f"no gate pulse in regulation later than {1e3 * after:.3g} ms")
    return fitting[-1]


def pulse_window(signals, rise, before=PULSE_BEFORE, span=PULSE_SPAN):
    time_axis = signals["time"]
    inside = (time_axis >= rise - before) & (time_axis <= rise - before + span)
    return {name: signals[name][inside] for name in ("gate", "lx", "i_ind")}, time_axis[inside] - rise


# TRIP CURRENT AGAINST CODE
def trip_codes(folder):
    """(code, static trip current in mA) of every sense_delay run at tt under folder, by code."""
    require_folder(folder, "trip-codes")
    points = {}
    cells = []
    for path in sorted(glob.glob(os.path.join(folder, "spec", "sense_delay", "*", "run.log"))):
        name = os.path.basename(os.path.dirname(path))
        if run_corner(name) != "tt":
            continue
        text = run_parameter(name, "code")
        try:
            code = float(text)
        except (TypeError, ValueError):
            raise PlotError(f"no code in the run folder's name {name}") from None
        if code != round(code) or code in points:
            raise PlotError(f"code {text} of {name} is not a whole number or is repeated")
        check_run(os.path.dirname(path))
        points[int(code)] = model_sweep.log_figures(path, ["itrip_static_ma"])["itrip_static_ma"]
        cells.append(os.path.join(os.path.dirname(path), "cells.spice"))
    if len(points) < 2:
        raise PlotError(f"{len(points)} sense_delay runs at tt with a code under {folder}; make trip-codes makes them")
    codes = sorted(points)
    return codes, [points[code] for code in codes], cells


def code_step(codes, values):
    """Slope of the least-squares line through the points, and the largest distance from it."""
    codes, values = np.asarray(codes, dtype=float), np.asarray(values, dtype=float)
    if codes.shape != values.shape or codes.ndim != 1 or len(codes) < 2 or len(set(codes.tolist())) < 2:
        raise MeasurementError("need two or more distinct codes")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise MeasurementError("a code or value is not finite")
    slope, offset = np.polyfit(codes, values, 1)
    residual = values - (slope * codes + offset)
    return float(slope), float(offset), float(np.max(np.abs(residual)))


# DIVIDER CODES
def divider_outputs(signals, vref=DIVIDER_VREF):
    """VOUT that puts VFB at vref at each code, as the divider bench takes it: VOUT times vref over
    VFB, 0.5 us before each step. 32 values, the 9 V codes then the 6 V codes."""
    time_axis = signals["time"]
    outputs = []
    for index in range(2 * DIVIDER_CODES):
        at = (index + 1) * DIVIDER_STEP - DIVIDER_SETTLED
        if at > time_axis[-1]:
            raise MeasurementError(f"the record ends at {time_axis[-1]:.6g} s, before code {index % DIVIDER_CODES} "
                                   f"of the {'9 V' if index < DIVIDER_CODES else '6 V'} range")
        vout = float(np.interp(at, time_axis, signals["vout"]))
        vfb = float(np.interp(at, time_axis, signals["vfb"]))
        if not (vfb > 0 and vout > vfb):
            raise MeasurementError(f"VOUT {vout} V and VFB {vfb} V give no divider ratio at {at:.6g} s")
        outputs.append(vout * vref / vfb)
    return outputs


def divider_figures(outputs):
    figures = {}
    for vset, first in DIVIDER_RANGES:
        for code in range(DIVIDER_CODES):
            figures[f"vout{vset:g}_code{code}_v"] = outputs[first + code]
    return figures


def with_record_after_run(text, record, saves):
    """The deck with saves written to record straight after its run command, ahead of its own
    measures and the quit that ends them."""
    lines = text.splitlines()
    runs = [index for index, line in enumerate(lines) if line.strip().lower() == "run"]
    if len(runs) != 1:
        raise MeasurementError(f"the deck has {len(runs)} run commands, need exactly one")
    lines.insert(runs[0] + 1, f"wrdata {record} {saves}")
    return "\n".join(lines) + "\n"


def divider_codes_bench():
    """The divider bench at the corner with its VOUT and VFB kept, and the output at every code."""
    folder = os.environ["SIGNOFF_DIR"]
    text = block_deck(os.path.join(ROOT, "benches", "divider.spice"), os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"])
    record = os.path.join(folder, "divider.txt")
    deck = os.path.join(folder, "divider.cir")
    with open(deck, "w") as handle:
        handle.write(with_record_after_run(text, record, DIVIDER_SAVES))

    log = os.path.join(folder, "divider.log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=DECK_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"the divider bench ran longer than {DECK_TIMEOUT} s") from None
    with open(log) as handle:
        check_log(handle.read())
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, log {log}")

    outputs = divider_outputs(load_wrdata(record, DIVIDER_VECTORS))
    own = model_sweep.log_figures(log, ["err9_pct", "err6_pct"])
    for (vset, first), name in zip(DIVIDER_RANGES, ("err9_pct", "err6_pct")):
        error = 100.0 * (outputs[first + 8] / vset - 1)
        if abs(error - own[name]) > DIVIDER_CHECK_PCT:
            raise MeasurementError(f"code 8 at {vset:g} V reads {error:.4f}% here and {own[name]:.4f}% in the bench")
    return divider_figures(outputs)


def divider_codes(folder):
    """Output at every code of both ranges from a divider_codes run at tt."""
    require_folder(folder, "divider-codes")
    run = model_sweep.bench_folder(folder, "divider_codes", "tt")
    check_run(run, "divider.log")
    names = list(divider_figures([0.0] * 2 * DIVIDER_CODES))
    figures = model_sweep.log_figures(os.path.join(run, "command.log"), names)
    return {vset: [figures[f"vout{vset:g}_code{code}_v"] for code in range(DIVIDER_CODES)]
            for vset, _ in DIVIDER_RANGES}, os.path.join(run, "cells.spice")


# MODEL LOAD STEP
def burst_periods(parameters, iload, iload_step, t_step, t_end, folder, run=model_run.run):
    """(start, stop, mean VOUT, ripple, pulses) of each burst period of a model run with a load
    step, from time zero to t_end.

    The model prints its figures over a window of whole burst periods that opens at the first burst
    after t_settle, and keeps no waveform. One window of a single period is run for each period in
    turn, opened WINDOW_EARLY ahead of the burst that closed the last one. The run starts under the
    threshold, so the first period starts at time zero.
    """
    setpoint = parameters["ratio"] * parameters["vref"]
    longest = max(model_sweep.period(parameters, iload), model_sweep.period(parameters, iload_step))
    periods = []
    start = 0.0
    while start < t_end:
        point = {**parameters, "iload": iload, "iload_step": iload_step, "t_step": t_step,
                 "vout_start": setpoint * (1 - STEP_START_BELOW), "t_settle": max(start - WINDOW_EARLY, 0.0),
                 "periods": 1, "t_stop": max(start, t_step) + 3 * longest}
        figures = run(point, os.path.join(folder, f"period_{len(periods)}"))
        if not figures["pulse_hz"] > 0 or not figures["pulses"] >= 1:
            raise MeasurementError(f"the period from {start:.6g} s has no pulse")
        stop = start + figures["pulses"] / figures["pulse_hz"]
        if not stop > start:
            raise MeasurementError(f"the period from {start:.6g} s does not end")
        periods.append((start, stop, figures["vout_mean_v"], 1e-3 * figures["ripple_mv"], int(figures["pulses"])))
        start = stop
    return periods


def step_low(parameters, iload, iload_step, t_step, t_end, folder):
    """Lowest and highest VOUT from the step to t_end, as the model prints them."""
    setpoint = parameters["ratio"] * parameters["vref"]
    point = {**parameters, "iload": iload, "iload_step": iload_step, "t_step": t_step,
             "vout_start": setpoint * (1 - STEP_START_BELOW), "t_settle": 0.0, "periods": 1, "t_stop": t_end}
    figures = model_run.run(point, folder)
    return figures["vout_step_min_v"], figures["vout_step_max_v"]


# DRAWING
def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is missing; python3 -m pip install matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "lines.linewidth": 1.0})
    return plt


def figure(plt, rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)


def commit_note():
    try:
        return source_commit()
    except CommitError as error:
        raise PlotError(str(error)) from None


def run_note(bench, corners):
    """Footer naming the run by bench, corner and commit, never by a folder of this machine."""
    return f"Run: {bench}, {', '.join(corners)}, commit {commit_note()}"


def save(plt, fig, out, name, run_note):
    fig.text(0.01, 0.005, run_note, fontsize=6, color="0.35", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = os.path.join(out, name)
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"plots: {path}, {size} bytes")
    return path


def draw_efficiency(plt, folder, out):
    fig, axes = figure(plt)
    cells = []
    for corner in CORNERS:
        parameters, printed, cells_path = bench_efficiency(folder, corner)
        cells.append(cells_path)
        rows = model_sweep.sweep(parameters, os.path.join(folder, model_sweep.MODEL_OUT, corner, "plot_sweep"),
                                 EFFICIENCY_LOADS)
        loads = np.array([iload for iload, _ in rows])
        efficiency = [figures["eff_pct"] for _, figures in rows]
        point = model_sweep.sweep(parameters, os.path.join(folder, model_sweep.MODEL_OUT, corner, "plot_100u"),
                                  (100e-6,))[0][1]["eff_pct"]
        check_agreement(point, printed["eff_model_pct"], corner)
        axes.semilogx(loads * 1e6, efficiency, color=COLOURS[corner], label=f"model, {corner}")
        axes.semilogx([100], [printed["eff_transistor_pct"]], "o", color=COLOURS[corner], markersize=5,
                      label=f"transistor, {corner}")
    source = same_source(cells)
    axes.set_xlabel("load (uA)")
    axes.set_ylabel("efficiency (%)")
    axes.set_title(f"Efficiency at 9 V, model over load and transistor runs at 100 uA\n"
                   f"transistor netlists: {source}")
    axes.grid(True, which="both", color="0.9")
    axes.legend(ncol=2, fontsize=7)
    print(f"plots: efficiency from the model bench runs in {folder}")
    return save(plt, fig, out, "efficiency.png", run_note("model bench (make model-sweep)", CORNERS))


def draw_startup(plt, folder, out):
    records = corner_records(folder, "converter", "converter.txt", "converter-runs")
    missing = [corner for corner in CORNERS if corner not in records]
    if missing:
        raise PlotError(f"no converter record at {', '.join(missing)} under {folder}")
    fig, axes = figure(plt)
    cells = []
    for corner in CORNERS:
        signals = load_wrdata(records[corner], CONVERTER_VECTORS)
        time_axis, vout = startup_trace(signals)
        axes.plot(time_axis * 1e3, vout, color=COLOURS[corner], label=corner)
        cells.append(os.path.join(os.path.dirname(records[corner]), "cells.spice"))
        print(f"plots: start-up at {corner} from {records[corner]}")
    axes.set_xlabel("time from enable (ms)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title(f"Start-up at 9 V and 100 uA, converter bench\nnetlists: {same_source(cells)}")
    axes.grid(True, color="0.9")
    axes.legend()
    return save(plt, fig, out, "startup.png", run_note("converter bench (make converter-runs)", CORNERS))


def draw_pulse(plt, folder, out):
    records = corner_records(folder, "converter", "converter.txt", "converter-runs")
    if "tt" not in records:
        raise PlotError(f"no converter record at tt under {folder}")
    signals = load_wrdata(records["tt"], CONVERTER_VECTORS)
    rise, fall = regulation_pulse(signals)
    window, time_axis = pulse_window(signals, rise)
    source = netlist_source(os.path.join(os.path.dirname(records["tt"]), "cells.spice"))
    fig, axes = figure(plt, 3, 1, sharex=True)
    axes[0].plot(time_axis * 1e6, window["gate"], color="tab:blue")
    axes[0].set_ylabel("gate (V)")
    axes[1].plot(time_axis * 1e6, window["lx"], color="tab:red")
    axes[1].set_ylabel("LX (V)")
    axes[2].plot(time_axis * 1e6, window["i_ind"] * 1e3, color="tab:green")
    axes[2].set_ylabel("inductor (mA)")
    axes[2].set_xlabel(f"time from the gate rise at {rise * 1e3:.4f} ms (us)")
    for axis in axes:
        axis.grid(True, color="0.9")
    axes[0].set_title(f"One regulation pulse at tt, 9 V and 100 uA, converter bench\nnetlists: {source}")
    print(f"plots: pulse at {rise * 1e3:.4f} ms, {1e9 * (fall - rise):.0f} ns gate high, from {records['tt']}")
    return save(plt, fig, out, "pulse.png", run_note("converter bench (make converter-runs)", ["tt"]))


def draw_trip_codes(plt, folder, out):
    codes, currents, cells = trip_codes(folder)
    slope, offset, worst = code_step(codes, currents)
    fig, axes = figure(plt)
    axes.plot(codes, currents, "o-", color="tab:blue", markersize=4, label="static trip current")
    axes.plot(codes, [slope * code + offset for code in codes], "--", color="0.5",
              label=f"line, {slope:.3f} mA a code, worst {worst:.3f} mA off")
    axes.set_xlabel("trim_peak code")
    axes.set_ylabel("static trip current (mA)")
    axes.set_title(f"Static trip current at tt, sense_delay bench\nnetlists: {same_source(cells)}")
    axes.grid(True, color="0.9")
    axes.legend()
    print(f"plots: {len(codes)} trip codes from {folder}, {slope:.4f} mA a code, worst {worst:.4f} mA from the line")
    return save(plt, fig, out, "trip_codes.png", run_note("sense_delay bench at codes 0 to 15 (make trip-codes)", ["tt"]))


def draw_divider_codes(plt, folder, out):
    outputs, cells = divider_codes(folder)
    fig, axes = figure(plt)
    for (vset, _), colour, marker in zip(DIVIDER_RANGES, ("tab:blue", "tab:orange"), ("o", "x")):
        error = [100.0 * (value / vset - 1) for value in outputs[vset]]
        axes.plot(range(DIVIDER_CODES), error, marker=marker, color=colour, markersize=5, label=f"{vset:g} V range")
    axes.set_xlabel("trim_vout code")
    axes.set_ylabel("VOUT at VFB = 1.2 V, from the setpoint (%)")
    axes.set_title(f"Divider output against trim_vout at tt, divider bench\nnetlists: {netlist_source(cells)}")
    axes.grid(True, color="0.9")
    axes.legend()
    print(f"plots: divider codes from {folder}")
    return save(plt, fig, out, "divider_codes.png", run_note("divider bench at every trim_vout code (make divider-codes)", ["tt"]))


def draw_load_step(plt, folder, out):
    parameters, _, _ = bench_efficiency(folder, "tt")
    runs = os.path.join(folder, model_sweep.MODEL_OUT, "tt", "plot_step")
    fig, axes = figure(plt, 2, 2, sharex="col")
    cases = ((10e-6, 100e-6, STEP_UP_AT, STEP_UP_AFTER), (100e-6, 10e-6, STEP_DOWN_AT, STEP_DOWN_AFTER))
    for column, (iload, iload_step, t_step, after) in enumerate(cases):
        name = f"{iload * 1e6:g}u_{iload_step * 1e6:g}u"
        periods = burst_periods(parameters, iload, iload_step, t_step, t_step + after, os.path.join(runs, name))
        low, _ = step_low(parameters, iload, iload_step, t_step, t_step + after, os.path.join(runs, f"{name}_low"))

        # the first period is the burst from the start under the threshold
        vout_axis, rate_axis = axes[0][column], axes[1][column]
        for start, stop, mean, _, count in periods[1:]:
            span = [1e3 * (start - t_step), 1e3 * (stop - t_step)]
            vout_axis.plot(span, [mean, mean], color="tab:blue")
            rate_axis.plot(span, [1e-3 * count / (stop - start)] * 2, color="tab:blue")
        vout_axis.axhline(low, color="tab:red", linestyle="--", label=f"lowest after the step, {low:.4f} V")
        vout_axis.set_title(f"{iload * 1e6:g} uA to {iload_step * 1e6:g} uA", fontsize=8)
        vout_axis.legend(loc="center right", fontsize=7)
        rate_axis.set_xlabel("time from the step (ms)")
        for axis in (vout_axis, rate_axis):
            axis.axvline(0, color="0.5", linestyle=":")
            axis.grid(True, color="0.9")
        print(f"plots: load step {iload * 1e6:g} uA to {iload_step * 1e6:g} uA, {len(periods) - 1} model periods, "
              f"lowest {low:.5f} V after the step")
    axes[0][0].set_ylabel("mean VOUT (V)")
    axes[1][0].set_ylabel("pulse rate (kHz)")
    fig.suptitle("Load steps in the model at tt, 9 V: each burst period's mean VOUT and pulse rate", fontsize=9)
    return save(plt, fig, out, "load_step.png", run_note("model with the model bench's parameters (make model-sweep)", ["tt"]))


# COMMANDS
def draw(arguments):
    plt = pyplot()
    os.makedirs(arguments.out, exist_ok=True)
    jobs = [(draw_efficiency, arguments.model_runs), (draw_load_step, arguments.model_runs),
            (draw_startup, arguments.converter_runs), (draw_pulse, arguments.converter_runs),
            (draw_trip_codes, arguments.trip_codes), (draw_divider_codes, arguments.divider_codes)]
    failures = 0
    for job, folder in jobs:
        try:
            job(plt, folder, arguments.out)
        except (PlotError, MeasurementError, model_sweep.SweepError, model_run.ModelError) as error:
            print(f"plots: {job.__name__[5:]}: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description="Plots of the converter and its model from the runs' folders.")
    commands = parser.add_subparsers(dest="command", required=True)
    plots = commands.add_parser("draw", help="draw every plot into --out")
    plots.add_argument("--model-runs", default=model_sweep.BENCH_OUT)
    plots.add_argument("--converter-runs", default=os.path.join("build", "converter"))
    plots.add_argument("--trip-codes", default=os.path.join("build", "trip_codes"))
    plots.add_argument("--divider-codes", default=os.path.join("build", "divider_codes"))
    plots.add_argument("--out", default="doc")
    commands.add_parser("divider-codes", help="bench command: the divider's output at every trim_vout code")
    commands.add_parser("divider-config", help="print the scratch configuration of the divider_codes bench")
    arguments = parser.parse_args()

    if arguments.command == "divider-config":
        print(DIVIDER_CODES_TOML, end="")
        return 0
    if arguments.command == "divider-codes":
        start = time.monotonic()
        try:
            figures = divider_codes_bench()
        except (MeasurementError, model_sweep.SweepError, KeyError, OSError) as error:
            print(f"plots: divider codes: {error}", file=sys.stderr)
            return 1
        print(f"plots: divider bench ran {time.monotonic() - start:.1f} s", file=sys.stderr)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    return draw(arguments)


if __name__ == "__main__":
    sys.exit(main())
