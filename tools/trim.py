#!/usr/bin/env python3
"""Trim searches for trim_vout and trim_peak: untrimmed at the corner, one measurement at VIN 3.6 V
and 27 C that picks the code, then trimmed at the corner, all in one ngspice run so that the sample
keeps its mismatch draw."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from ngspice_session import Session  # noqa: E402
from waveform import (RESET_INPUTS, MeasurementError, average, load_wrdata, pulse_peaks,  # noqa: E402
                      pulses, reset_falls)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# TRIM STEPS AND SETTINGS
VOUT_STEP_PCT = 0.67          # divider, one trim_vout code, both ranges
PEAK_STEP_PCT = 100.0 / 32    # one trim_peak code moves the trip current by 1/32 of code 8
PEAK_SETTING = 50e-3          # trim_peak code 8
NOMINAL_CODE = 8
VREF = 1.2
TYPICAL = {"vdd": 3.6, "temp": 27.0, "vccd": 1.8, "vset": 9.0, "iload": 100e-6, "vref": VREF}

# TRIP LEVEL
# A regulation pulse starts where VOUT falls to the trip level, VREF over the divider's ratio moved
# by the comparator's offset and hysteresis. Before a sample has run, the level is taken to lie
# within TRIP_SPREAD_PCT of VREF over the ratio read after enable in the same circuit (three sigma
# of the offset is 0.36% of VOUT, and the offset drifts by up to 0.15% between -40 C and 85 C),
# and the transient starts at that ratio's output, so that it either decays to the level
# or gives a short burst. Once a transient of the sample has regulated, its level over VREF and the
# ratio places the band of the next: SAME_SPREAD_PCT wide at the same conditions, CARRIED_SPREAD_PCT
# at others. Such a transient starts above its band by the comparator's hysteresis and the fall of
# VOUT in START_CLEARANCE, so that its first pulse already comes from a threshold crossing. Note that
# the comparator can come up asserted at enable, so a start within the hysteresis above the trip
# level gives a start-up pulse.
TRIP_SPREAD_PCT = 0.5
CARRIED_SPREAD_PCT = 0.15
SAME_SPREAD_PCT = 0.03
HYSTERESIS_PCT = 0.17        # 2 mV at VFB, the most that comparator_hysteresis allows
START_CLEARANCE = 25e-6

# STOP TIME
BOARD_L = 47e-6
BOARD_COUT = 470e-9
DIODE_DROP = 0.4
PEAK_SPREAD = 0.10            # peak current before trim
CARRIED_PEAK_SPREAD = 0.05    # peak measured at other conditions (VIN, temperature)
SAME_PEAK_SPREAD = 0.02       # peak measured at the same conditions
PEAK_STEP_SPREAD = 0.005      # one trim_peak code, as a fraction of the peak
OFF_TIME_MAX = 2.5e-6
T_EN = 1e-6
FIRST_PULSE_MAX = 10e-6       # enable to the first gate rise
SPARE_TIME = 5e-6             # the last pulse, its peak margin and the rest of its on-time
DIVIDER_LIMIT = 1.5           # highest divider node over vset
MAX_STEP = 5e-6               # the idle wait between regulation pulses needs no finer step

# REGULATION RECORD
# In DCM every regulation period starts at the same threshold crossing with the inductor empty, so
# the state repeats from the first such pulse. WINDOW_PERIODS whole periods that agree on VOUT at
# their starts, on their mean VOUT and on their peaks are enough. Periods that do not agree, as
# with a mix of single and double pulses, need MIN_PERIODS.
BURST_GAP = 15e-6             # pulses closer than this belong to one burst
WINDOW_PERIODS = 2
MIN_PERIODS = 3
LONG_PERIODS = 2 * (MIN_PERIODS + 1)     # every period a double pulse
CROSSING_AGREE_PCT = 0.05     # VOUT at the period starts, of the setpoint
MEAN_AGREE_PCT = 0.01         # mean VOUT of each period, of the setpoint
PEAK_AGREE_PCT = 0.5          # peak of each period's first pulse
PEAK_MARGIN = 50e-9
VECTORS = ["vout", "gate", "cell", "i_ind", "divider_max"] + [name for name, _ in RESET_INPUTS]
SAVES = ("v(xboard.vout_b) v(xdut.gate) v(xboard.cell) i(l.xboard.lmain) v(divider_max) "
         + " ".join(f"v(xdut.{name})" for name, _ in RESET_INPUTS))

# DIVIDER RATIO
# The divider is open while en is low, so its ratio is read after enable, once the divider has
# closed and the comparator's start has left VFB (about 4 us after enable at every corner). VOUT
# starts RATIO_START_PCT above the setpoint, so that no pulse starts. The read fails unless the
# ratio holds within RATIO_SETTLED_PCT over the last RATIO_CHECK of its transient.
RATIO_START_PCT = 3.0
RATIO_TIME = T_EN + 6e-6
RATIO_CHECK = 1e-6
RATIO_SETTLED_PCT = 0.05
RATIO_VECTORS = ["vout", "vfb", "vref", "diode", "shunt", "pin", "gate"]

# VOUT at the pin, VFB and VREF at the comparator for the divider's ratio, the currents that
# drain Cout besides the load (the board Schottky's reverse current and the vout pin), and the gate
RATIO_SAVES = ("v(xboard.vout_b) v(xdut.vfb) v(vref) @d.xboard.xdiode.dmain[id] @r.xboard.xdiode.rshunt[i] "
               "@r.xboard.xpad_vout.rbond[i] v(xdut.gate)")

DECK = """{title}
.include {header}
.include {cells}
.include {root}/build/netlist/budvib.spice
.include {root}/benches/board.spice
.param vset={vset} iload={iload} code_peak=8 code_vout=8 t_en={t_en} vout_start={vout_start}
xboard vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd board
xdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 zcd budvib
.include {root}/benches/divider_start.spice
.ic v(xboard.vout_cap)={{vout_start}}
.save {saves}
.end
"""


class ShortRecord(MeasurementError):
    """The transient ended before its regulation periods were complete and steady."""

    def __init__(self, message, double_pulses=False):
        super().__init__(message)
        self.double_pulses = double_pulses


@dataclass
class Plan:
    """Start and expected regulation of one transient, in volts and amperes."""
    start: float
    trip_low: float
    trip_high: float
    ipk_low: float
    ipk_high: float
    charge: float = 1.0        # pulse charge measured over the one that pulse_charge gives
    periods: float = WINDOW_PERIODS


@dataclass
class Known:
    """Regulation of a transient of the sample: trip level over VREF and the ratio, mean peak at
    its trim_peak code, and the charge factor of Plan."""
    offset: float
    peak: float
    peak_code: int
    charge: float


def grouped(pairs):
    """Pulses in bursts, a new burst at each rise more than BURST_GAP after the previous one."""
    groups = []
    for k, pair in enumerate(pairs):
        if k == 0 or pair[0] - pairs[k - 1][0] > BURST_GAP:
            groups.append([])
        groups[-1].append(pair)
    return groups


def bursts(pairs):
    """Pulses that start a burst."""
    return [group[0] for group in grouped(pairs)]


def burst_sizes(pairs):
    """Number of pulses in each burst."""
    return [len(group) for group in grouped(pairs)]


def spread(values):
    return max(values) - min(values)


def steady(periods, vset):
    """True when periods, each (VOUT at its start, mean VOUT, peak) with the start of the next
    appended, agree within the CROSSING, MEAN and PEAK tolerances."""
    crossings_v = [period[0] for period in periods]
    means = [period[1] for period in periods[:-1]]
    peaks = [period[2] for period in periods]
    return (spread(crossings_v) <= CROSSING_AGREE_PCT / 100 * vset
            and spread(means) <= MEAN_AGREE_PCT / 100 * vset
            and spread(peaks) <= PEAK_AGREE_PCT / 100 * float(np.mean(peaks)))


def regulation_window(record, vset):
    """First pulses of the regulation periods used, after any start-up burst.

    Bursts that begin within FIRST_PULSE_MAX of enable are start-up, the rest start at a threshold
    crossing. The window is the latest run of at least WINDOW_PERIODS steady periods that reaches
    the end of the record, or else at least MIN_PERIODS periods whose starts agree on VOUT.
    """
    time, vout = record["time"], record["vout"]
    pairs = pulses(time, record["gate"], 0.5 * float(record["cell"][0]))
    groups = [(pair, size) for pair, size in zip(bursts(pairs), burst_sizes(pairs)) if pair[0] > T_EN + FIRST_PULSE_MAX]
    starts = [pair for pair, _ in groups]
    peaks = pulse_peaks(time, record["i_ind"], starts, PEAK_MARGIN)
    periods = [(float(np.interp(rise, time, vout)),
                average(time, vout, rise, starts[k + 1][0]) if k + 1 < len(starts) else None, peak)
               for k, ((rise, _), peak) in enumerate(zip(starts, peaks))]
    whole = len(starts) - 1
    for first in range(whole - WINDOW_PERIODS + 1):
        if steady(periods[first:], vset):
            return starts[first:]
    for first in range(whole - MIN_PERIODS + 1):
        if spread([period[0] for period in periods[first:]]) <= CROSSING_AGREE_PCT / 100 * vset:
            return starts[first:]
    raise ShortRecord(f"{max(whole, 0)} whole regulation periods, not {WINDOW_PERIODS} steady ones nor "
                      f"{MIN_PERIODS} from one trip level", double_pulses=any(size > 1 for _, size in groups))


def regulation(record, vset):
    """Mean VOUT over the regulation window and the pulses that start its periods, with the trip
    level, mean peak and mean period that place the next transient."""
    time, vout = record["time"], record["vout"]
    isolated = regulation_window(record, vset)
    start, stop = isolated[0][0], isolated[-1][0]
    return {"vout": average(time, vout, start, stop), "isolated": isolated,
            "trip": float(np.mean(np.interp([rise for rise, _ in isolated], time, vout))),
            "peak": float(np.mean(pulse_peaks(time, record["i_ind"], isolated, PEAK_MARGIN))),
            "period": (stop - start) / (len(isolated) - 1)}


def pick_code(error_pct, step_pct):
    """Nearest code that cancels error_pct, for a trim that raises the figure by step_pct a code."""
    code = NOMINAL_CODE - int(round(error_pct / step_pct))
    return min(15, max(0, code))


def worst_error(values, target):
    """Signed relative error in percent of the value farthest from target."""
    errors = [100.0 * (value - target) / target for value in values]
    if not errors:
        raise MeasurementError("no values to judge")
    return max(errors, key=abs)


def pulse_charge(vdd, vout, ipk):
    """Charge one DCM pulse delivers to the output."""
    return BOARD_L * ipk ** 2 / (2 * (vout + DIODE_DROP - vdd))


def start_vout(vset, start_pct):
    return vset * (1 + start_pct / 100)


def stop_time(conditions, plan, drain=0.0):
    """Enable, then the longer of a burst from the start to the highest trip level followed by the
    fall of one pulse step (when the start lies below that level and the hysteresis), and the decay
    from the start to the lowest trip level, then plan.periods
    periods at the top of the peak's band, and SPARE_TIME. drain adds to the load (the board
    Schottky's reverse current, twice the 10 uA load at 85 C, and the vout pin)."""
    vdd = conditions["vdd"]
    iload = conditions["iload"] + drain
    period = plan.charge * pulse_charge(vdd, plan.trip_low, plan.ipk_high) / iload

    wait = BOARD_COUT * max(0.0, plan.start - plan.trip_low) / iload
    if plan.start < plan.trip_high * (1 + HYSTERESIS_PCT / 100):
        spacing = (BOARD_L * plan.ipk_high / vdd + BOARD_L * plan.ipk_high / (plan.start + DIODE_DROP - vdd)
                   + OFF_TIME_MAX)
        net_charge = plan.charge * pulse_charge(vdd, plan.trip_high, plan.ipk_low) - iload * spacing
        if net_charge <= 0:
            raise MeasurementError(f"{iload} A of load outruns the pulses of a burst")
        burst = max(1, math.ceil(BOARD_COUT * (plan.trip_high - plan.start) / net_charge)) * spacing
        wait = max(wait, burst + period)
    return T_EN + FIRST_PULSE_MAX + wait + plan.periods * period + SPARE_TIME


def check_divider(record, vset):
    """Fails when a divider node leaves the range that VOUT allows at any time of the record, the
    mark of a false solution of the kit's resistor model."""
    highest = float(np.max(np.abs(record["divider_max"])))
    if highest > DIVIDER_LIMIT * vset:
        raise MeasurementError(f"a divider node reached {highest:.4g} V during the transient")


def leakage_key(conditions):
    return conditions["vdd"], conditions["temp"], conditions["vset"]


def condition_key(conditions):
    return tuple(sorted(conditions.items()))


def expected_from_ratio(vout, vfb, vref):
    """VOUT at which VFB reaches VREF, for the divider ratio that vfb over vout gives."""
    if not (vout > 0 and vfb > 0 and vref > 0 and vfb < vout):
        raise MeasurementError(f"no divider ratio from VOUT {vout} V, VFB {vfb} V, VREF {vref} V")
    return vref * vout / vfb


def settled_ratio_output(record, vdd, check=RATIO_CHECK, settled_pct=RATIO_SETTLED_PCT):
    """VOUT at which VFB reaches VREF, from the last point of a ratio read. Fails when a pulse
    started in the read, or when the output that the ratio gives moved by more than settled_pct
    over the last check seconds, as while the divider still settles from open."""
    time = record["time"]
    if float(np.max(record["gate"])) > 0.5 * vdd:
        raise MeasurementError("a pulse started during the divider's ratio read")
    earlier = int(np.searchsorted(time, time[-1] - check))
    if earlier >= len(time) - 1 or time[-1] - time[0] < check:
        raise MeasurementError(f"the ratio read holds no point {check:g} s before its end")
    late = expected_from_ratio(float(record["vout"][-1]), float(record["vfb"][-1]), float(record["vref"][-1]))
    before = expected_from_ratio(float(record["vout"][earlier]), float(record["vfb"][earlier]),
                                 float(record["vref"][earlier]))
    if abs(late - before) > settled_pct / 100 * late:
        raise MeasurementError(f"the divider's ratio still moves: {before:.6g} V then {late:.6g} V")
    return late


def pct_from(vset, vout):
    return 100.0 * (vout - vset) / vset


def peak_at_code(known, code):
    """Peak expected at a trim_peak code, from one measured at known.peak_code."""
    return known.peak * (1 + (code - known.peak_code) * PEAK_STEP_PCT / 100)


def plan_for(conditions, codes, expected, known=None, carried=None, drain=0.0, forced_pct=None,
             periods=WINDOW_PERIODS):
    """Plan of a transient whose trip level is near expected: from a known regulation at the same
    conditions, one carried from other conditions of the sample, or the spread before trim. A
    forced start (in percent from the setpoint) replaces the planned one."""
    source = known or carried
    if source is None:
        trip, trip_spread, peak, peak_spread, charge = expected, TRIP_SPREAD_PCT, PEAK_SETTING, PEAK_SPREAD, 1.0
    else:
        steps = abs(codes["peak"] - source.peak_code)
        trip, peak, charge = expected * source.offset, peak_at_code(source, codes["peak"]), source.charge
        trip_spread = SAME_SPREAD_PCT if known else CARRIED_SPREAD_PCT
        peak_spread = (SAME_PEAK_SPREAD if known else CARRIED_PEAK_SPREAD) + steps * PEAK_STEP_SPREAD
    low, high = trip * (1 - trip_spread / 100), trip * (1 + trip_spread / 100)

    if forced_pct is not None:
        start = start_vout(conditions["vset"], forced_pct)
    elif source is None:
        start = trip
    else:
        start = high * (1 + HYSTERESIS_PCT / 100) + (conditions["iload"] + drain) * START_CLEARANCE / BOARD_COUT
    return Plan(start, low, high, peak * (1 - peak_spread), peak * (1 + peak_spread), charge, periods)


def fallback_plan(plan, double_pulses):
    """Plan of the one rerun of a transient that fell short: the same start, the trip band widened by
    TRIP_SPREAD_PCT either side, the peak band by PEAK_SPREAD, and MIN_PERIODS, or LONG_PERIODS
    after double pulses."""
    return Plan(plan.start, plan.trip_low * (1 - TRIP_SPREAD_PCT / 100), plan.trip_high * (1 + TRIP_SPREAD_PCT / 100),
                plan.ipk_low * (1 - PEAK_SPREAD), plan.ipk_high * (1 + PEAK_SPREAD), max(plan.charge, 1.0),
                LONG_PERIODS if double_pulses else max(plan.periods, MIN_PERIODS))


class Search:
    vectors = VECTORS
    saves = SAVES

    def __init__(self, folder, header, cells, conditions):
        self.folder = folder
        deck = os.path.join(folder, "trim.cir")
        with open(deck, "w") as handle:
            handle.write(DECK.format(title="BUDVIB trim search", header=header, cells=cells, root=ROOT, vset=conditions["vset"],
                                     iload=conditions["iload"], t_en=T_EN,
                                     vout_start=conditions["vset"],
                                     saves=f"{self.saves} {RATIO_SAVES}"))
        self.session = Session(deck, os.path.join(folder, "ngspice.log"))
        self.runs = 0
        self.restarts = 0
        self.drain = {}
        self.expected = {}
        self.known = {}
        self.carried = None
        self.periods = {}
        self.pulses = 0
        self.divider_start_max = 0.0

    def settle(self, conditions, codes, vout_start):
        """Set the conditions, codes and starting VOUT, and reset the circuit."""
        settings = [("vdd", conditions["vdd"]), ("vccd", conditions["vccd"]), ("vset", conditions["vset"]),
                    ("iload", conditions["iload"]), ("vref", conditions["vref"]), ("code_vout", codes["vout"]),
                    ("code_peak", codes["peak"]), ("vout_start", vout_start)]
        self.session.command("\n".join([f"alterparam {name}={value:.8g}" for name, value in settings]
                                       + ["reset", f"option temp={conditions['temp']}"]))

    def expected_vout(self, conditions, codes):
        """VREF at the comparator over the divider's ratio, read after enable with VOUT above the
        setpoint: the output at which the comparator trips, offset aside. The Schottky's reverse
        current and the vout pin current at the end of the read are kept for the stop time."""
        key = (*leakage_key(conditions), conditions["vref"], codes["vout"], codes["peak"])
        if key in self.expected:
            return self.expected[key]
        self.settle(conditions, codes, conditions["vset"] * (1 + RATIO_START_PCT / 100))
        path = os.path.join(self.folder, f"ratio{len(self.expected) + 1}.txt")
        self.session.command("\n".join([f"tran 20n {RATIO_TIME:g} 0 {MAX_STEP:g}", f"wrdata {path} {RATIO_SAVES}",
                                        "destroy all"]))
        record = load_wrdata(path, RATIO_VECTORS)
        drain = -float(record["diode"][-1] + record["shunt"][-1]) + float(record["pin"][-1])
        self.drain[leakage_key(conditions)] = max(0.0, drain)
        self.expected[key] = settled_ratio_output(record, conditions["vdd"])
        return self.expected[key]

    def plan(self, conditions, codes, forced_pct=None):
        expected = self.expected_vout(conditions, codes)
        return plan_for(conditions, codes, expected, self.known.get(condition_key(conditions)), self.carried,
                        self.drain[leakage_key(conditions)], forced_pct,
                        self.periods.get(conditions["vset"], WINDOW_PERIODS))

    def learn(self, conditions, codes, regulated):
        """Keep the trip level, peak and charge factor of a regulated transient for the next plans."""
        expected = self.expected_vout(conditions, codes)
        iload = conditions["iload"] + self.drain[leakage_key(conditions)]
        charge = regulated["period"] * iload / pulse_charge(conditions["vdd"], regulated["trip"], regulated["peak"])
        known = Known(regulated["trip"] / expected, regulated["peak"], codes["peak"], charge)
        self.known[condition_key(conditions)] = self.carried = known

    def regulated(self, conditions, codes, forced_pct=None):
        """A transient and its regulation. One that ends short of steady periods is run once more
        from its fallback plan, and after double pulses the later transients of the search at the
        same setpoint are planned for LONG_PERIODS, so that a sample with double pulses pays for
        one short run, not three."""
        plan = self.plan(conditions, codes, forced_pct)
        record = self.run(conditions, codes, plan)
        try:
            result = regulation(record, conditions["vset"])
        except ShortRecord as short:
            self.restarts += 1
            if short.double_pulses:
                self.periods[conditions["vset"]] = LONG_PERIODS
            record = self.run(conditions, codes, fallback_plan(plan, short.double_pulses))
            result = regulation(record, conditions["vset"])
        self.learn(conditions, codes, result)
        return record, result

    def run(self, conditions, codes, plan):
        """One transient from plan.start, long enough for its plan, with the reset check; returns
        the record."""
        self.runs += 1
        path = os.path.join(self.folder, f"run{self.runs}.txt")
        tstop = stop_time(conditions, plan, self.drain.get(leakage_key(conditions), 0.0))
        self.settle(conditions, codes, plan.start)
        self.session.command("\n".join([f"tran 20n {tstop:.6g} 0 {MAX_STEP:g}", f"wrdata {path} {self.saves}",
                                        "destroy all"]))
        record = load_wrdata(path, self.vectors)
        vdd = float(record["cell"][0])
        reset_falls(record, vdd)
        self.pulses += len(pulses(record["time"], record["gate"], 0.5 * vdd))
        self.divider_start_max = max(self.divider_start_max, abs(float(record["divider_max"][0])))
        check_divider(record, conditions["vset"])
        return record

    def figures(self):
        return {"transient_count": self.runs, "restart_count": self.restarts, "pulse_count": self.pulses,
                "divider_start_max_v": self.divider_start_max}

    def close(self):
        self.session.close()


def vout_error_pct(regulated, vset):
    return 100.0 * (regulated["vout"] - vset) / vset


def peak_errors(record, regulated, target):
    """Mean and worst error in percent of the isolated regulation pulses' peak current."""
    peaks = pulse_peaks(record["time"], record["i_ind"], regulated["isolated"], PEAK_MARGIN)
    return float(np.mean([100.0 * (peak - target) / target for peak in peaks])), worst_error(peaks, target)


SUFFIXES = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6"}


def spice_number(text):
    """A number as SPICE writes it (100u, 4.7meg, 1e-5), read as its decimal literal would be."""
    text = text.strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[: -len(suffix)] + SUFFIXES[suffix])
    return float(text)


def corner_conditions(environ):
    try:
        return {"vdd": spice_number(environ["SIGNOFF_VDD"]), "temp": spice_number(environ["SIGNOFF_TEMP"]),
                "vccd": spice_number(environ["SIGNOFF_VCCD"]),
                "vset": spice_number(environ.get("SIGNOFF_VSET", "9")),
                "iload": spice_number(environ.get("SIGNOFF_ILOAD", "100u")),
                "vref": spice_number(environ.get("SIGNOFF_VREF", str(VREF)))}
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"corner conditions missing or garbled: {error}") from error


def typical_for(corner):
    """Conditions of the typical measurement, with the corner's VREF; None when the corner is typical."""
    typical = {**TYPICAL, "vref": corner["vref"]}
    return None if typical == corner else typical


def measurements(search, corner, forced_pct=None):
    """Untrimmed record at the corner and typical record, each with its regulation; at the typical
    corner one transient serves as both."""
    nominal = {"vout": NOMINAL_CODE, "peak": NOMINAL_CODE}
    untrimmed = search.regulated(corner, nominal, forced_pct)
    typical = typical_for(corner)
    if typical is None:
        return untrimmed, untrimmed
    return untrimmed, search.regulated(typical, nominal, forced_pct)


def trim_vout(search, corner, forced_pct=None):
    (_, untrimmed_regulation), (_, typical_regulation) = measurements(search, corner, forced_pct)
    untrimmed = vout_error_pct(untrimmed_regulation, corner["vset"])
    typical = vout_error_pct(typical_regulation, TYPICAL["vset"])
    code = pick_code(typical, VOUT_STEP_PCT)

    # at the nominal code the trimmed part is the untrimmed one, already run at the corner
    trimmed_regulation = untrimmed_regulation
    if code != NOMINAL_CODE:
        _, trimmed_regulation = search.regulated(corner, {"vout": code, "peak": NOMINAL_CODE})
    trimmed = vout_error_pct(trimmed_regulation, corner["vset"])
    return {"vout_untrim_err_pct": untrimmed, "vout_typical_err_pct": typical, "trim_vout_code": code,
            "vout_trim_err_pct": trimmed}


def trim_peak(search, corner, forced_pct=None):
    untrimmed_run, typical_run = measurements(search, corner, forced_pct)
    _, untrimmed = peak_errors(*untrimmed_run, PEAK_SETTING)
    typical, _ = peak_errors(*typical_run, PEAK_SETTING)
    code = pick_code(typical, PEAK_STEP_PCT)

    # trim_peak leaves the output where it was
    record, regulated = untrimmed_run
    if code != NOMINAL_CODE:
        record, regulated = search.regulated(corner, {"vout": NOMINAL_CODE, "peak": code})
    _, trimmed = peak_errors(record, regulated, PEAK_SETTING)
    return {"ipk_untrim_err_pct": untrimmed, "ipk_typical_err_pct": typical, "trim_peak_code": code,
            "ipk_trim_err_pct": trimmed}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("target", choices=["vout", "peak"])
    args = parser.parse_args(argv)
    search = None
    try:
        corner = corner_conditions(os.environ)

        # a start of the untrimmed transients of its own, for the run from two starting charges
        forced = os.environ.get("SIGNOFF_START_PCT")
        forced_pct = None if forced is None else spice_number(forced)
        folder = os.environ["SIGNOFF_DIR"]
        if args.target == "peak":
            corner.update(vset=9.0, iload=100e-6)
        search = Search(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner)
        search_figures = trim_vout if args.target == "vout" else trim_peak
        result = {**search_figures(search, corner, forced_pct), **search.figures()}
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        if search is not None:
            search.close()
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
