#!/usr/bin/env python3
"""Trim searches for trim_vout and trim_peak: untrimmed at the corner, one measurement at VIN 3.6 V
and 27 C that picks the code, then trimmed at the corner, all in one ngspice run so that the sample
keeps its mismatch draw."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from ngspice_session import Session  # noqa: E402
from waveform import (MeasurementError, average, crossings, load_wrdata, pulse_peaks,  # noqa: E402
                      pulses)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# TRIM STEPS AND SETTINGS
VOUT_STEP_PCT = 0.67          # divider, one trim_vout code, both ranges
PEAK_STEP_PCT = 100.0 / 32    # one trim_peak code moves the trip current by 1/32 of code 8
PEAK_SETTING = 50e-3          # trim_peak code 8
NOMINAL_CODE = 8
TYPICAL = {"vdd": 3.6, "temp": 27.0, "vccd": 1.8, "vset": 9.0, "iload": 100e-6}

# REGULATION RECORD
BOARD_L = 47e-6
DIODE_DROP = 0.4
BURST_GAP = 15e-6             # pulses closer than this belong to one burst
MIN_PERIODS = 3
VECTORS = ["vout", "gate", "cell", "i_ind"]
SAVES = "v(xboard.vout_b) v(xdut.gate) v(xboard.cell) i(l.xboard.lmain)"

DECK = """BUDVIB trim search
.include {header}
.include {cells}
.include {root}/build/netlist/budvib.spice
.include {root}/benches/board.spice
.param vset={vset} iload={iload} code_peak=8 code_vout=8 t_en=1u start_frac={start_frac}
xboard vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 board
xdut vin vccd vss lx vout vref ibias en range tp3 tp2 tp1 tp0 tv3 tv2 tv1 tv0 budvib
.ic v(xboard.vout_cap)={{start_frac*vset}}
.save {saves}
.end
"""


def regulation_window(time, gate, vdd):
    """First and last burst start of the regulation periods that follow the start-up burst."""
    rises = crossings(time, gate, 0.5 * vdd, "rise")
    starts = [float(rise) for k, rise in enumerate(rises) if k == 0 or rise - rises[k - 1] > BURST_GAP]
    regulation = starts[1:]
    if len(regulation) < MIN_PERIODS + 1:
        raise MeasurementError(f"{max(len(regulation) - 1, 0)} whole regulation periods, need {MIN_PERIODS}")
    return regulation[0], regulation[-1]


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


def regulation_period(vdd, vset, iload, ipk=PEAK_SETTING):
    charge = BOARD_L * ipk ** 2 / (2 * (vset + DIODE_DROP - vdd))
    return charge / iload


class Search:
    def __init__(self, folder, header, cells, conditions):
        self.folder = folder
        deck = os.path.join(folder, "trim.cir")
        with open(deck, "w") as handle:
            handle.write(DECK.format(header=header, cells=cells, root=ROOT, vset=conditions["vset"],
                                     iload=conditions["iload"], start_frac=conditions["start_frac"],
                                     saves=SAVES))
        self.session = Session(deck, os.path.join(folder, "ngspice.log"))
        self.runs = 0

    def run(self, conditions, codes, tstop):
        """One transient at the given conditions and codes; returns the record."""
        self.runs += 1
        changes = [f"alterparam {name}={value}" for name, value in
                   [("vdd", conditions["vdd"]), ("vccd", conditions["vccd"]), ("vset", conditions["vset"]),
                    ("iload", conditions["iload"]), ("code_vout", codes["vout"]), ("code_peak", codes["peak"])]]
        path = os.path.join(self.folder, f"run{self.runs}.txt")
        self.session.command("\n".join(changes + ["reset", f"option temp={conditions['temp']}",
                                                  f"tran 20n {tstop:.6g} 0 500n",
                                                  f"wrdata {path} {SAVES}", "destroy all"]))
        return load_wrdata(path, VECTORS)

    def close(self):
        self.session.close()


def vout_error(record, vset):
    time = record["time"]
    start, stop = regulation_window(time, record["gate"], float(record["cell"][0]))
    return 100.0 * (average(time, record["vout"], start, stop) - vset) / vset


def peak_error(record, target):
    time = record["time"]
    start, stop = regulation_window(time, record["gate"], float(record["cell"][0]))
    pairs = [pair for pair in pulses(time, record["gate"], 0.5 * float(record["cell"][0])) if start <= pair[0] <= stop]
    peaks = pulse_peaks(time, record["i_ind"], pairs, 50e-9)
    return float(np.mean([100.0 * (peak - target) / target for peak in peaks])), worst_error(peaks, target)


def tstop_for(conditions, spare_periods=1.5):
    period = regulation_period(conditions["vdd"], conditions["vset"], conditions["iload"])
    return 0.3e-3 + (MIN_PERIODS + spare_periods) * period


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    """A number as SPICE writes it (100u, 4.7meg, 1e-5)."""
    text = text.strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * SUFFIXES[suffix]
    return float(text)


def corner_conditions(environ):
    try:
        return {"vdd": spice_number(environ["SIGNOFF_VDD"]), "temp": spice_number(environ["SIGNOFF_TEMP"]),
                "vccd": spice_number(environ["SIGNOFF_VCCD"]),
                "vset": spice_number(environ.get("SIGNOFF_VSET", "9")),
                "iload": spice_number(environ.get("SIGNOFF_ILOAD", "100u"))}
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"corner conditions missing or garbled: {error}") from error


def trim_vout(search, corner):
    nominal = {"vout": NOMINAL_CODE, "peak": NOMINAL_CODE}
    untrimmed = vout_error(search.run(corner, nominal, tstop_for(corner)), corner["vset"])
    typical = vout_error(search.run(TYPICAL, nominal, tstop_for(TYPICAL)), TYPICAL["vset"])
    code = pick_code(typical, VOUT_STEP_PCT)
    trimmed = vout_error(search.run(corner, {"vout": code, "peak": NOMINAL_CODE}, tstop_for(corner)),
                         corner["vset"])
    return {"vout_untrim_err_pct": untrimmed, "vout_typical_err_pct": typical, "trim_vout_code": code,
            "vout_trim_err_pct": trimmed}


def trim_peak(search, corner):
    nominal = {"vout": NOMINAL_CODE, "peak": NOMINAL_CODE}
    tstop = tstop_for(corner, spare_periods=2.5)
    _, untrimmed = peak_error(search.run(corner, nominal, tstop), PEAK_SETTING)
    typical, _ = peak_error(search.run(TYPICAL, nominal, tstop_for(TYPICAL)), PEAK_SETTING)
    code = pick_code(typical, PEAK_STEP_PCT)
    _, trimmed = peak_error(search.run(corner, {"vout": NOMINAL_CODE, "peak": code}, tstop), PEAK_SETTING)
    return {"ipk_untrim_err_pct": untrimmed, "ipk_typical_err_pct": typical, "trim_peak_code": code,
            "ipk_trim_err_pct": trimmed}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("target", choices=["vout", "peak"])
    args = parser.parse_args(argv)
    search = None
    try:
        corner = corner_conditions(os.environ)
        folder = os.environ["SIGNOFF_DIR"]
        corner["start_frac"] = 0.92 if args.target == "vout" else 0.99
        if args.target == "peak":
            corner.update(vset=9.0, iload=100e-6)
        search = Search(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner)
        result = trim_vout(search, corner) if args.target == "vout" else trim_peak(search, corner)
    except (MeasurementError, KeyError, OSError) as error:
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
