#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from ngspice_session import ERROR_MARKS  # noqa: E402
from trim import corner_conditions  # noqa: E402
from waveform import MeasurementError, average, crossings, integral, load_wrdata  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

IBIAS = 1e-6                  # board bias current source
DIVIDER_VOUT = 9.0            # divider bench, VOUT while ivout9_ua is taken
DIVIDER_VREF = 1.2            # divider bench, the VFB of its equivalent output at each code
BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_CELSIUS = 273.15
DECK_TIMEOUT = 600

# QUIESCENT AND PULSE RECORDS
# The quiescent bench averages over 200 us to 300 us, so p_aux and the idle vin pin current use the
# same window. The first pulse of the off-time run follows enable rather than an off-time, so the
# pulse charge is taken from the second gate rise on.
QUIESCENT_WINDOW = (200e-6, 300e-6)
QUIESCENT_VECTORS = ["vccd", "i_vccd", "ibias", "i_vin"]
QUIESCENT_SAVES = "v(xboard.vccd_b) i(v.xboard.vvccd) v(xboard.ibias_b) i(v.xboard.vvin_pin)"
PULSE_VECTORS = ["gate", "trip", "cell", "i_vin"]
PULSE_SAVES = "v(xdut.gate) v(xdut.trip) v(xboard.cell) i(v.xboard.vvin_pin)"
SKIPPED_PULSES = 1
MIN_PERIODS = 3
TRIP_WINDOW = 100e-9          # a gate fall takes the last trip rise within this as its own
LEAK_VOLTAGE_TOLERANCE = 1e-3

# PLAUSIBLE RANGES
# Wide enough for every corner and trim code, narrow enough to stop a unit or scale slip.
RANGES = {
    "ron": (0.5, 2.5, "ohm", 1.0),
    "ipk": (30e-3, 70e-3, "mA", 1e3),
    "tsense": (5e-9, 60e-9, "ns", 1e9),
    "tgate": (0.3e-9, 20e-9, "ns", 1e9),
    "clx": (2e-12, 25e-12, "pF", 1e12),
    "iq": (2e-6, 60e-6, "uA", 1e6),
}

# ZERO-CURRENT DETECTOR
# No block run gives the detector's delay or its blanking yet, so zcd mode takes typical figures
# here, held to plausible ranges as the measured parameters are.
ZCD_RANGES = {
    "tzcd": (10e-9, 200e-9, "ns", 1e9),
    "tblank": (10e-9, 200e-9, "ns", 1e9),
}
ZCD_TYPICAL = {"tzcd": 40e-9, "tblank": 50e-9}

# DIODE FIT
# forward points of benches/schottky_forward.spice, figure label and current
FORWARD_POINTS = [("10u", 10e-6), ("20u", 20e-6), ("50u", 50e-6), ("100u", 100e-6), ("200u", 200e-6),
                  ("500u", 500e-6), ("1m", 1e-3), ("2m", 2e-3), ("5m", 5e-3), ("10m", 10e-3),
                  ("20m", 20e-3), ("50m", 50e-3), ("100m", 100e-3)]
MIN_FIT_POINTS = 6
FIT_SPAN = 40.0               # natural-log span of the is search below the smallest current
FIT_GRID = 801
FIT_TOLERANCE = 1e-3          # largest voltage residual of an accepted fit


# FIGURES AND LOGS
def figures(text, names):
    """The named "name = number" figures of an ngspice log, each finite and printed once."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        try:
            number = float(value.strip())
        except ValueError as error:
            raise MeasurementError(f"garbled figure line: {line.strip()}") from error
        if not math.isfinite(number):
            raise MeasurementError(f"{name} is not finite: {line.strip()}")
        if name in found and found[name] != number:
            raise MeasurementError(f"{name} printed twice, as {found[name]} and {number}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the log")
    return found


def check_log(text):
    errors = [line.strip() for line in text.splitlines() if any(mark in line for mark in ERROR_MARKS)]
    if errors:
        raise MeasurementError(f"ngspice reported: {errors[0]}")


# DECKS
def block_deck(path, header, netlist):
    """A bench's text with the corner's models and cells included after its title line."""
    with open(path) as handle:
        title, _, body = handle.read().partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body.replace('$ROOT', ROOT)}"


def with_parameters(text, values):
    """The deck with each named .param set to its given value; the deck must set each one once."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*[^\s=]+", re.IGNORECASE)
        found = [index for index, line in enumerate(lines)
                 if line.strip().lower().startswith(".param") and pattern.search(line)]
        if len(found) != 1:
            raise MeasurementError(f"the deck sets {name} in {len(found)} .param lines, not one")
        lines[found[0]] = pattern.sub(f"{name}={value:.9g}", lines[found[0]], count=1)
    return "\n".join(lines) + "\n"


def with_record(text, record, saves):
    """The deck with saves written to record once its control block has run."""
    lines = text.splitlines()
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(controls) != 1 or len(ends) != 1 or ends[0] < controls[0]:
        raise MeasurementError("the deck has no single control block to extend")
    lines.insert(ends[0], f"wrdata {record} {saves}")
    lines.insert(controls[0], f".save {saves}")
    return "\n".join(lines) + "\n"


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist

    def run(self, bench, names, saves=None, vectors=None, parameters=None):
        """Figures of one bench run in the run folder, and its record when saves are given."""
        text = block_deck(os.path.join(ROOT, "benches", f"{bench}.spice"), self.header, self.netlist)
        if parameters:
            text = with_parameters(text, parameters)
        record = os.path.join(self.folder, f"{bench}.txt")
        if saves:
            text = with_record(text, record, saves)
        deck = os.path.join(self.folder, f"{bench}.cir")
        with open(deck, "w") as handle:
            handle.write(text)

        start = time.monotonic()
        log = os.path.join(self.folder, f"{bench}.log")
        with open(log, "w") as handle:
            try:
                result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                        stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=DECK_TIMEOUT)
            except subprocess.TimeoutExpired as error:
                raise MeasurementError(f"{bench} ran longer than {DECK_TIMEOUT} s") from error
        print(f"model_params: {bench} ran {time.monotonic() - start:.1f} s", file=sys.stderr)
        with open(log) as handle:
            output = handle.read()
        if result.returncode != 0:
            raise MeasurementError(f"{bench}: ngspice exited with {result.returncode}")
        try:
            check_log(output)
            found = figures(output, names)
        except MeasurementError as error:
            raise MeasurementError(f"{bench}: {error}") from error
        if saves:
            return found, load_wrdata(record, vectors)
        return found


# PULSE CHARGE
def gate_rises(record):
    """Gate rises at half of VIN, the first SKIPPED_PULSES left out."""
    vin = float(record["cell"][0])
    rises = crossings(record["time"], record["gate"], 0.5 * vin, "rise")[SKIPPED_PULSES:]
    if len(rises) < MIN_PERIODS + 1:
        raise MeasurementError(f"{max(len(rises) - 1, 0)} whole pulse periods, need {MIN_PERIODS}")
    return [float(rise) for rise in rises]


def charge_per_pulse(time_axis, current, rises, idle_current):
    """Charge a pulse draws beyond idle_current, over the whole periods from the first to the last rise."""
    if len(rises) < 2:
        raise MeasurementError("no whole pulse period")
    start, stop = rises[0], rises[-1]
    return (integral(time_axis, current, start, stop) - idle_current * (stop - start)) / (len(rises) - 1)


def trip_to_gate_fall(record):
    """Mean delay from a trip rise to the gate fall that follows it, both at half of VIN, over
    the pulses after the first SKIPPED_PULSES. Every gate fall must have its trip rise."""
    vin = float(record["cell"][0])
    trips = crossings(record["time"], record["trip"], 0.5 * vin, "rise")
    falls = crossings(record["time"], record["gate"], 0.5 * vin, "fall")[SKIPPED_PULSES:]
    if len(falls) < MIN_PERIODS:
        raise MeasurementError(f"{len(falls)} gate falls after the first, need {MIN_PERIODS}")
    delays = []
    for fall in falls:
        before = trips[(trips <= fall) & (trips > fall - TRIP_WINDOW)]
        if len(before) == 0:
            raise MeasurementError(f"gate fall at {fall:.9g} s with no trip rise in the "
                                   f"{TRIP_WINDOW * 1e9:g} ns before it")
        delays.append(fall - before[-1])
    return float(np.mean(delays))


# DIODE
def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + ZERO_CELSIUS)


def diode_voltage(current, saturation, emission, series, temp):
    """Forward voltage of I = is (exp((V - I rs) / (n Vt)) - 1)."""
    current = np.asarray(current, dtype=float)
    return current * series + emission * thermal_voltage(temp) * np.log1p(current / saturation)


def fit_diode(currents, voltages, temp):
    """is, n and rs of the forward points, least squares in voltage.

    For a given is the voltage is linear in rs and n Vt, so those are solved directly and is is
    found by a grid over its logarithm and a golden-section refinement.
    """
    current = np.asarray(currents, dtype=float)
    voltage = np.asarray(voltages, dtype=float)
    if current.shape != voltage.shape or current.ndim != 1 or len(current) < MIN_FIT_POINTS:
        raise MeasurementError(f"{current.size} forward points, need at least {MIN_FIT_POINTS}")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage)) and np.all(current > 0)):
        raise MeasurementError("a forward point is non-finite or not forward")

    def solve(log_saturation):
        basis = np.column_stack((current, np.log1p(current / math.exp(log_saturation))))
        coefficients, *_ = np.linalg.lstsq(basis, voltage, rcond=None)
        residual = voltage - basis @ coefficients
        return float(residual @ residual), coefficients, residual

    # coarse grid
    low = math.log(current.min()) - FIT_SPAN
    high = math.log(current.max())
    grid = np.linspace(low, high, FIT_GRID)
    costs = [solve(point)[0] for point in grid]
    best = int(np.argmin(costs))
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, FIT_GRID - 1)]

    # golden section
    ratio = (math.sqrt(5) - 1) / 2
    inner_left, inner_right = right - ratio * (right - left), left + ratio * (right - left)
    cost_left, cost_right = solve(inner_left)[0], solve(inner_right)[0]
    for _ in range(80):
        if cost_left < cost_right:
            right, inner_right, cost_right = inner_right, inner_left, cost_left
            inner_left = right - ratio * (right - left)
            cost_left = solve(inner_left)[0]
        else:
            left, inner_left, cost_left = inner_left, inner_right, cost_right
            inner_right = left + ratio * (right - left)
            cost_right = solve(inner_right)[0]
    log_saturation = 0.5 * (left + right)

    _, (series, emission_vt), residual = solve(log_saturation)
    emission = emission_vt / thermal_voltage(temp)
    worst = float(np.max(np.abs(residual)))
    if not (series >= 0 and emission > 0 and worst <= FIT_TOLERANCE):
        raise MeasurementError(f"no diode fit: rs {series:.4g} ohm, n {emission:.4g}, "
                               f"worst residual {worst * 1e3:.3g} mV")
    return {"d_is": math.exp(log_saturation), "d_n": float(emission), "d_rs": float(series)}


# PARAMETERS
def check_ranges(parameters, ranges=RANGES):
    """Fails on a parameter that is missing or lies outside its plausible range."""
    missing = [name for name in ranges if name not in parameters]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} among the parameters")
    for name, (low, high, unit, scale) in ranges.items():
        value = parameters[name]
        if not low <= value <= high:
            raise MeasurementError(f"{name} = {value * scale:.4g} {unit} lies outside its plausible range "
                                   f"{low * scale:g} {unit} to {high * scale:g} {unit}")


def zcd_parameters(values=ZCD_TYPICAL):
    """The model's parameters for zcd mode from the detector's delay and blanking."""
    for name in ZCD_RANGES:
        value = values.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} = {value!r} is not a finite number")
    check_ranges(values, ZCD_RANGES)
    return {"zcd": 1, **{name: float(values[name]) for name in ZCD_RANGES}}


def corner_parameters(folder, header, netlist, conditions):
    runner = Runner(folder, header, netlist)

    # power stage
    ron = runner.run("power_switch", ["ron_ohm"])["ron_ohm"]
    sense = runner.run("sense_delay", ["itrip_static_ma", "delay_idle_ns"])
    clx = runner.run("lx_cap", ["clx_pf"])["clx_pf"] * 1e-12

    # timers
    tonmax = runner.run("limit_timer", ["tmax_us"])["tmax_us"] * 1e-6
    vhyst = runner.run("comparator", ["hyst_mv"])["hyst_mv"] * 1e-3

    # divider
    divider = runner.run("divider", ["err9_pct", "ivout9_ua"])
    ratio = DIVIDER_VOUT * (1 + divider["err9_pct"] / 100) / DIVIDER_VREF
    rdiv = DIVIDER_VOUT / (divider["ivout9_ua"] * 1e-6)

    # whole IP, idle
    # iq is the vin pin's own idle current, because IBIAS's power is counted in p_aux
    quiescent, idle = runner.run("quiescent", ["iq_ua"], QUIESCENT_SAVES, QUIESCENT_VECTORS)
    idle_time = idle["time"]
    p_aux = (average(idle_time, -idle["vccd"] * idle["i_vccd"], *QUIESCENT_WINDOW)
             + IBIAS * average(idle_time, idle["ibias"], *QUIESCENT_WINDOW))
    idle_vin = average(idle_time, idle["i_vin"], *QUIESCENT_WINDOW)

    # whole IP, pulses at the off-time
    off_time, pulsing = runner.run("off_time", ["toff_us"], PULSE_SAVES, PULSE_VECTORS)
    qpulse = charge_per_pulse(pulsing["time"], pulsing["i_vin"], gate_rises(pulsing), idle_vin)
    tgate = trip_to_gate_fall(pulsing)

    # board Schottky
    forward = runner.run("schottky_forward", [f"vd_{label}_v" for label, _ in FORWARD_POINTS])
    diode = fit_diode([current for _, current in FORWARD_POINTS],
                      [forward[f"vd_{label}_v"] for label, _ in FORWARD_POINTS], conditions["temp"])

    # The model takes the reverse current beyond is as a resistance, so it is read at the
    # range's own output.
    leak = runner.run("schottky", ["ileak_ua", "vleak_v"], parameters={"vset": conditions["vset"]})
    if abs(leak["vleak_v"] - conditions["vset"]) > LEAK_VOLTAGE_TOLERANCE:
        raise MeasurementError(f"schottky: leakage read at {leak['vleak_v']:g} V, not at {conditions['vset']:g} V")

    parameters = {
        "ron": ron,
        "ipk": sense["itrip_static_ma"] * 1e-3,
        "tsense": sense["delay_idle_ns"] * 1e-9,
        "tgate": tgate,
        "toff": off_time["toff_us"] * 1e-6,
        "tonmax": tonmax,
        "iq": idle_vin,
        "p_aux": p_aux,
        "qpulse": qpulse,
        "clx": clx,
        **diode,
        "d_ileak": leak["ileak_ua"] * 1e-6,
        "vref": conditions["vref"],
        "ratio": ratio,
        "vhyst": vhyst,
        "rdiv": rdiv,
        "vin": conditions["vdd"],
        "temp": conditions["temp"],
    }
    bad = [name for name, value in parameters.items() if not math.isfinite(value)]
    if bad:
        raise MeasurementError(f"non-finite {', '.join(bad)}")
    check_ranges(parameters)
    return parameters


def main():
    try:
        conditions = corner_conditions(os.environ)
        parameters = corner_parameters(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                       os.environ["SIGNOFF_NETLIST"], conditions)
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
