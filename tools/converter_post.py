#!/usr/bin/env python3
"""Figures of the converter bench, from the record it writes in its run folder."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from waveform import (MeasurementError, average, crossings, efficiency, extremes,  # noqa: E402
                      first_time_above, integral, load_wrdata, pulse_peaks, pulses, reset_falls, vector,
                      whole_periods)

VECTORS = ["vout_cap", "vout", "lx", "gate", "cell", "i_cell", "ibias", "vccd", "i_vccd", "i_ind",
           "en", "vset", "iload", "vss", "trip", "limit", "en_v", "bias_ok"]
COUT = 470e-9          # board output capacitor
IBIAS = 1e-6           # board bias current source
STARTUP_WINDOW = 1.5e-3
REGULATION_PERIODS = 5
BURST_SKIP = 20e-6     # a run started below the threshold bursts after enable
SHORT_PERIODS = 4      # regulation bench
PEAK_MARGIN = 50e-9


def energies(signals, iload, start, stop):
    """Energy out (load and the change stored in COUT) and energy in (cell, IBIAS and VCCD) from
    start to stop."""
    time = signals["time"]
    energy_in = (integral(time, -signals["cell"] * signals["i_cell"], start, stop)
                 + IBIAS * integral(time, signals["ibias"], start, stop)
                 + integral(time, -signals["vccd"] * signals["i_vccd"], start, stop))
    cap = signals["vout_cap"]
    stored = 0.5 * COUT * (float(np.interp(stop, time, cap)) ** 2 - float(np.interp(start, time, cap)) ** 2)
    return iload * integral(time, signals["vout"], start, stop) + stored, energy_in


def figures(signals):
    time = signals["time"]
    vset = float(signals["vset"][0])
    iload = float(signals["iload"][0])
    vdd = float(signals["cell"][0])
    falls = reset_falls(signals, vdd)

    t_enable = enable_time(signals)

    edges = [rise for rise, _ in pulses(time, signals["gate"], 0.5 * vdd)]
    start, stop = whole_periods(edges, t_enable + STARTUP_WINDOW, REGULATION_PERIODS)

    vout = signals["vout"]
    settled = average(time, vout, start, stop)
    low, high = extremes(time, vout, start, stop)
    t_start = first_time_above(time, vout, 0.9 * vset, t_enable)
    _, peak_after_start = extremes(time, vout, t_start, time[-1])
    gnd_low, gnd_high = extremes(time, signals["vss"], t_enable, time[-1])

    return {
        "vout_err_pct": 100.0 * (settled - vset) / vset,
        "eff_pct": efficiency(*energies(signals, iload, start, stop)),
        "t_start_ms": 1e3 * (t_start - t_enable),
        "overshoot_pct": 100.0 * (peak_after_start - settled) / settled,
        "ripple_mv": 1e3 * (high - low),
        "lx_max_v": float(vector(signals, "lx").max()),
        "lx_min_v": lx_min(signals, t_enable),
        "pulse_hz": REGULATION_PERIODS / (stop - start),
        "gnd_bounce_mv": 1e3 * (gnd_high - gnd_low),
        "gate_falls": falls,
    }


def lx_min(signals, t_enable):
    """Lowest LX from enable to the end of the run."""
    time = signals["time"]
    return extremes(time, vector(signals, "lx"), t_enable, time[-1])[0]


def enable_time(signals):
    enable = crossings(signals["time"], signals["en"], 0.5 * float(signals["vccd"][0]), "rise")
    if not len(enable):
        raise MeasurementError("en never rises")
    return float(enable[0])


def regulation_figures(signals):
    """Output error, efficiency, peak current and pulse rate over the last whole regulation periods
    of a run started near regulation."""
    time = signals["time"]
    vset = float(signals["vset"][0])
    iload = float(signals["iload"][0])
    vdd = float(signals["cell"][0])
    falls = reset_falls(signals, vdd)

    t_enable = enable_time(signals)
    pairs = pulses(time, signals["gate"], 0.5 * vdd)
    start, stop = whole_periods([rise for rise, _ in pairs], t_enable + BURST_SKIP, SHORT_PERIODS)
    peaks = pulse_peaks(time, signals["i_ind"], [pair for pair in pairs if start <= pair[0] < stop], PEAK_MARGIN)
    low, high = extremes(time, signals["vout"], start, stop)
    return {
        "vout_err_pct": 100.0 * (average(time, signals["vout"], start, stop) - vset) / vset,
        "eff_pct": efficiency(*energies(signals, iload, start, stop)),
        "ipk_ma": 1e3 * float(np.mean(peaks)),
        "pulse_hz": SHORT_PERIODS / (stop - start),
        "ripple_mv": 1e3 * (high - low),
        "lx_min_v": lx_min(signals, t_enable),
        "gate_falls": falls,
    }


BENCHES = {"converter": figures, "regulation": regulation_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    bench = argv[0] if argv else "converter"
    if bench not in BENCHES:
        print(f"converter_post: no bench {bench!r}, one of {', '.join(BENCHES)}", file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        signals = load_wrdata(os.path.join(folder, f"{bench}.txt"), VECTORS)
        result = BENCHES[bench](signals)
    except MeasurementError as error:
        print(f"converter_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
