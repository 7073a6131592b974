#!/usr/bin/env python3
"""Trim searches for trim_vout and trim_peak: untrimmed at the corner, one measurement at VIN 3.6 V
and 27 C that picks the code, then trimmed at the corner, all in one ngspice run so that the sample
keeps its mismatch draw."""

import argparse
import math
import os
import sys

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

# START POINTS
# Each transient starts just below the output it is expected to regulate at. Before an untrimmed
# transient, the operating point of the same circuit gives the divider's ratio, and the start lies
# EXPECTED_MARGIN_PCT below VREF over that ratio, the output at which a pulse starts, which covers
# three sigma of the comparator offset (0.36% of VOUT) and its hysteresis. A trimmed transient
# starts below the untrimmed mean output moved by the ratio that the code gives, by half of the
# largest ripple (the mean lies that far above the output at which a pulse starts, 0.6% at 6 V and
# VIN 4.2 V) and TRIMMED_MARGIN_PCT more. A transient that still starts at or above regulation is
# run once more from RESTART_DROP_PCT lower, the spread before trim taken as three times the
# 3 sigma of the comparator offset and the corner shift together.
EXPECTED_MARGIN_PCT = 0.6
TRIMMED_MARGIN_PCT = 0.3
RESTART_DROP_PCT = 1.5

# STOP TIME
BOARD_L = 47e-6
BOARD_COUT = 470e-9
DIODE_DROP = 0.4
PEAK_SPREAD = 0.10            # peak current before trim
OFF_TIME_MAX = 2.5e-6
T_EN = 1e-6
FIRST_PULSE_MAX = 10e-6       # enable to the first gate rise
SPARE_PERIODS = 0.25
DIVIDER_LIMIT = 1.5             # highest divider node over vset
MAX_STEP = 5e-6                # the idle wait between regulation pulses needs no finer step

# REGULATION RECORD
BURST_GAP = 15e-6             # pulses closer than this belong to one burst
MIN_PERIODS = 3
SHORT_PERIODS = MIN_PERIODS + 1 + SPARE_PERIODS
LONG_PERIODS = 2 * (MIN_PERIODS + 1) + SPARE_PERIODS   # every period a double pulse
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
RATIO_VECTORS = ["vout", "vfb", "vref", "diode", "shunt", "gate"]

# VOUT at the pin, VFB and VREF at the comparator, for the divider's ratio
RATIO_SAVES = ("v(xboard.vout_b) v(xdut.vfb) v(vref) @d.xboard.xdiode.dmain[id] @r.xboard.xdiode.rshunt[i] "
               "v(xdut.gate)")

DECK = """{title}
.include {header}
.include {cells}
.include {root}/build/netlist/budvib.spice
.include {root}/benches/board.spice
.param vset={vset} iload={iload} code_peak=8 code_vout=8 t_en={t_en} vout_start={vout_start}
xboard vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 board
xdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 budvib
.include {root}/benches/divider_start.spice
.ic v(xboard.vout_cap)={{vout_start}}
.save {saves}
.end
"""


def bursts(pairs):
    """Pulses that start a burst, each more than BURST_GAP after the previous rise."""
    return [pair for k, pair in enumerate(pairs) if k == 0 or pair[0] - pairs[k - 1][0] > BURST_GAP]


def regulation_pulses(time, gate, vdd):
    """First pulse of each regulation period after the start-up burst.

    Fails when the start-up burst does not follow enable, since the transient then started above
    regulation, or when fewer than MIN_PERIODS whole regulation periods follow it.
    """
    starts = bursts(pulses(time, gate, 0.5 * vdd))
    if not starts or starts[0][0] > T_EN + FIRST_PULSE_MAX:
        raise StartedHigh("no start-up burst after enable")
    regulation = starts[1:]
    if len(regulation) < MIN_PERIODS + 1:
        raise ShortRecord(f"{max(len(regulation) - 1, 0)} whole regulation periods, need {MIN_PERIODS}")
    return regulation


def regulation(record):
    """Mean VOUT over the regulation window and the pulses that start its periods from idle."""
    time, vout = record["time"], record["vout"]
    isolated = regulation_pulses(time, record["gate"], float(record["cell"][0]))
    start, stop = isolated[0][0], isolated[-1][0]
    vout_low = float(vout[(time >= start) & (time <= stop)].min())
    if vout[0] >= vout_low:
        raise StartedHigh(f"started at {vout[0]:.4g} V, not below regulation ({vout_low:.4g} V)")
    return {"vout": average(time, vout, start, stop), "isolated": isolated}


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


def stop_time(conditions, start_pct, high_pct, leakage=0.0, periods=SHORT_PERIODS):
    """Enable, a start-up burst from start_pct to as high as high_pct, the wait for the first
    regulation pulse, MIN_PERIODS regulation periods and a spare, with the peak current at either
    end of its spread before trim. leakage adds to the load (the board Schottky's reverse current,
    which is twice the 10 uA load at 85 C)."""
    vdd, vset = conditions["vdd"], conditions["vset"]
    iload = conditions["iload"] + leakage
    v_start, v_high = start_vout(vset, start_pct), start_vout(vset, high_pct)
    ipk_low, ipk_high = PEAK_SETTING * (1 - PEAK_SPREAD), PEAK_SETTING * (1 + PEAK_SPREAD)

    spacing = BOARD_L * ipk_high / vdd + BOARD_L * ipk_high / (v_start + DIODE_DROP - vdd) + OFF_TIME_MAX
    net_charge = pulse_charge(vdd, v_high, ipk_low) - iload * spacing
    if net_charge <= 0:
        raise MeasurementError(f"{iload} A of load outruns the pulses of a burst")
    burst = math.ceil(BOARD_COUT * (v_high - v_start) / net_charge) * spacing

    period = pulse_charge(vdd, v_start, ipk_high) / iload
    return T_EN + FIRST_PULSE_MAX + burst + periods * period


def check_divider(record, vset):
    """Fails when a divider node leaves the range that VOUT allows at any time of the record, the
    mark of a false solution of the kit's resistor model."""
    highest = float(np.max(np.abs(record["divider_max"])))
    if highest > DIVIDER_LIMIT * vset:
        raise MeasurementError(f"a divider node reached {highest:.4g} V during the transient")


class StartedHigh(MeasurementError):
    """The transient started at or above regulation, so it holds no start-up burst to skip."""


class ShortRecord(MeasurementError):
    """The transient ended before MIN_PERIODS whole regulation periods, as after double pulses."""


def leakage_key(conditions):
    return conditions["vdd"], conditions["temp"], conditions["vset"]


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


def expected_start_pct(vset, expected, margin_pct):
    """Start in percent from the setpoint, margin_pct below the expected output."""
    return pct_from(vset, expected * (1 - margin_pct / 100))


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
        self.leakage = {}
        self.expected = {}
        self.periods = {}
        self.pulses = 0
        self.divider_start_max = 0.0

    def settle(self, conditions, codes, start_pct):
        """Set the conditions, codes and starting VOUT, and reset the circuit."""
        settings = [("vdd", conditions["vdd"]), ("vccd", conditions["vccd"]), ("vset", conditions["vset"]),
                    ("iload", conditions["iload"]), ("vref", conditions["vref"]), ("code_vout", codes["vout"]),
                    ("code_peak", codes["peak"]), ("vout_start", start_vout(conditions["vset"], start_pct))]
        self.session.command("\n".join([f"alterparam {name}={value:.6g}" for name, value in settings]
                                       + ["reset", f"option temp={conditions['temp']}"]))

    def expected_vout(self, conditions, codes):
        """VREF at the comparator over the divider's ratio, read after enable with VOUT above the
        setpoint: the output at which the comparator trips, offset aside. The board Schottky's
        reverse current at the first point is kept for the stop time."""
        key = (*leakage_key(conditions), conditions["vref"], codes["vout"], codes["peak"])
        if key in self.expected:
            return self.expected[key]
        self.settle(conditions, codes, RATIO_START_PCT)
        path = os.path.join(self.folder, f"ratio{self.runs + 1}.txt")
        self.session.command("\n".join([f"tran 20n {RATIO_TIME:g} 0 {MAX_STEP:g}", f"wrdata {path} {RATIO_SAVES}",
                                        "destroy all"]))
        record = load_wrdata(path, RATIO_VECTORS)
        self.leakage[leakage_key(conditions)] = -float(record["diode"][0] + record["shunt"][0])
        self.expected[key] = settled_ratio_output(record, conditions["vdd"])
        return self.expected[key]

    def regulated(self, conditions, codes, start_pct, high_pct):
        """A transient started at start_pct and its regulation, which may lie as high as high_pct.
        A run that started at or above regulation is run once more from RESTART_DROP_PCT lower, and
        one that ended too soon, because double pulses stretched its periods, once more for
        LONG_PERIODS. Later transients of the search at the same setpoint then start with
        LONG_PERIODS, so that a sample with double pulses pays for one short run, not three."""
        periods = self.periods.get(conditions["vset"], SHORT_PERIODS)
        lowered = False
        while True:
            record = self.run(conditions, codes, start_pct, high_pct, periods)
            try:
                return record, regulation(record)
            except StartedHigh:
                if lowered:
                    raise
                lowered = True
                self.restarts += 1
                start_pct -= RESTART_DROP_PCT
            except ShortRecord:
                if periods == LONG_PERIODS:
                    raise
                self.restarts += 1
                periods = self.periods[conditions["vset"]] = LONG_PERIODS

    def run(self, conditions, codes, start_pct, high_pct, periods=SHORT_PERIODS):
        """One transient with VOUT started start_pct from the setpoint, long enough for periods
        regulation periods, with the reset check; returns the record."""
        self.runs += 1
        path = os.path.join(self.folder, f"run{self.runs}.txt")
        leakage = max(0.0, self.leakage.get(leakage_key(conditions), 0.0))
        tstop = stop_time(conditions, start_pct, high_pct, leakage, periods)
        self.settle(conditions, codes, start_pct)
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


def untrimmed_span(search, conditions, forced_pct):
    """Start of an untrimmed transient and the highest output it may regulate at, in percent from
    the setpoint: EXPECTED_MARGIN_PCT either side of the output that the divider's ratio predicts,
    or forced_pct and the spread before trim when a start is forced."""
    if forced_pct is not None:
        return forced_pct, RESTART_DROP_PCT
    expected = search.expected_vout(conditions, {"vout": NOMINAL_CODE, "peak": NOMINAL_CODE})
    return (expected_start_pct(conditions["vset"], expected, EXPECTED_MARGIN_PCT),
            expected_start_pct(conditions["vset"], expected, -EXPECTED_MARGIN_PCT))


def measurements(search, corner, forced_pct=None):
    """Untrimmed record at the corner and typical record, each with its regulation; at the typical
    corner one transient serves as both."""
    nominal = {"vout": NOMINAL_CODE, "peak": NOMINAL_CODE}
    untrimmed = search.regulated(corner, nominal, *untrimmed_span(search, corner, forced_pct))
    typical = typical_for(corner)
    if typical is None:
        return untrimmed, untrimmed
    return untrimmed, search.regulated(typical, nominal, *untrimmed_span(search, typical, forced_pct))


def ripple_pct(conditions):
    """VOUT step of one pulse at the top of the peak current's spread, in percent of the setpoint."""
    vset = conditions["vset"]
    step = pulse_charge(conditions["vdd"], vset, PEAK_SETTING * (1 + PEAK_SPREAD)) / BOARD_COUT
    return 100.0 * step / vset


def trimmed_span(conditions, expected):
    """Start and highest output of a trimmed transient whose mean output is expected: half a ripple
    and TRIMMED_MARGIN_PCT below it, and TRIMMED_MARGIN_PCT above it."""
    vset = conditions["vset"]
    return (expected_start_pct(vset, expected, ripple_pct(conditions) / 2 + TRIMMED_MARGIN_PCT),
            expected_start_pct(vset, expected, -TRIMMED_MARGIN_PCT))


def trimmed_vout(search, corner, untrimmed_vout, code):
    """Output expected with the code: the untrimmed output moved by the ratio that the code gives."""
    nominal = {"vout": NOMINAL_CODE, "peak": NOMINAL_CODE}
    moved = search.expected_vout(corner, {**nominal, "vout": code}) / search.expected_vout(corner, nominal)
    return untrimmed_vout * moved


def trim_vout(search, corner, forced_pct=None):
    (_, untrimmed_regulation), (_, typical_regulation) = measurements(search, corner, forced_pct)
    untrimmed = vout_error_pct(untrimmed_regulation, corner["vset"])
    typical = vout_error_pct(typical_regulation, TYPICAL["vset"])
    code = pick_code(typical, VOUT_STEP_PCT)

    # at the nominal code the trimmed part is the untrimmed one, already run at the corner
    trimmed_regulation = untrimmed_regulation
    if code != NOMINAL_CODE:
        expected = trimmed_vout(search, corner, untrimmed_regulation["vout"], code)
        _, trimmed_regulation = search.regulated(corner, {"vout": code, "peak": NOMINAL_CODE},
                                                 *trimmed_span(corner, expected))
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
        record, regulated = search.regulated(corner, {"vout": NOMINAL_CODE, "peak": code},
                                             *trimmed_span(corner, untrimmed_run[1]["vout"]))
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
