#!/usr/bin/env python3
"""Whole-IP transient from near regulation with the project's options, rerun at reltol=1e-4 in the
same ngspice session and compared pulse by pulse."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from ngspice_session import Session  # noqa: E402
from trim import DECK, ROOT, T_EN  # noqa: E402
from waveform import (RESET_INPUTS, MeasurementError, load_wrdata, pulse_peaks, pulses,  # noqa: E402
                      reset_falls)

VSET = 9.0
ILOAD = 100e-6
START_FRACTION = 0.98         # about ten pulses of start-up burst, then regulation
TSTOP = 1.2e-3                # about 25 pulses at 9 V and 100 uA
REFERENCE_RELTOL = 1e-4
PEAK_MARGIN = 50e-9

VECTORS = ["gate", "cell", "i_ind"] + [name for name, _ in RESET_INPUTS]
SAVES = "v(xdut.gate) v(xboard.cell) i(l.xboard.lmain) " + " ".join(f"v(xdut.{name})" for name, _ in RESET_INPUTS)



def pulse_record(path):
    """Peak inductor current of every pulse, after the check that each gate fall had a reset."""
    record = load_wrdata(path, VECTORS)
    vin = float(record["cell"][0])
    reset_falls(record, vin)
    pairs = pulses(record["time"], record["gate"], 0.5 * vin)
    if not pairs:
        raise MeasurementError(f"{path} has no gate pulse")
    return np.array(pulse_peaks(record["time"], record["i_ind"], pairs, PEAK_MARGIN))


def compare(peaks, reference):
    """Pulse counts and the largest peak difference in percent of the reference, pulse by pulse."""
    common = min(len(peaks), len(reference))
    if common == 0:
        raise MeasurementError("no pulse to compare")
    difference = 100.0 * np.abs(peaks[:common] - reference[:common]) / np.abs(reference[:common])
    return {"pulses": len(peaks), "pulses_reference": len(reference),
            "pulse_count_diff": abs(len(peaks) - len(reference)), "peak_diff_max_pct": float(difference.max())}


def usage(lines):
    """Transient CPU time and time points from ngspice's rusage output."""
    text = "".join(lines)
    found = {}
    for key, pattern in (("seconds", r"Transient analysis time\s*=\s*([0-9.eE+-]+)"),
                         ("points", r"Transient timepoints\s*=\s*([0-9]+)")):
        match = re.search(pattern, text)
        if not match:
            raise MeasurementError(f"rusage printed no {key}")
        found[key] = float(match.group(1))
    return found


def main():
    session = None
    try:
        folder = os.environ["SIGNOFF_DIR"]
        deck = os.path.join(folder, "reference.cir")
        with open(deck, "w") as handle:
            handle.write(DECK.format(title="BUDVIB reference transient", header=os.environ["SIGNOFF_HEADER"],
                                     cells=os.environ["SIGNOFF_NETLIST"], root=ROOT, vset=VSET, iload=ILOAD,
                                     t_en=T_EN, vout_start=START_FRACTION * VSET, saves=SAVES))
        session = Session(deck, os.path.join(folder, "ngspice.log"))
        tran = f"tran 20n {TSTOP:g} 0 500n"
        project = os.path.join(folder, "project.txt")
        lines = session.command("\n".join([tran, f"wrdata {project} {SAVES}", "rusage trantime tranpoints"]))
        cost = usage(lines)
        reference = os.path.join(folder, "reference.txt")
        session.command("\n".join(["destroy all", f"option reltol={REFERENCE_RELTOL:g}", tran,
                                   f"wrdata {reference} {SAVES}"]))
        peaks = pulse_record(project)
        result = compare(peaks, pulse_record(reference))
    except (MeasurementError, KeyError, OSError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()
    result["peak_ma_min"] = 1e3 * float(peaks.min())
    result["peak_ma_max"] = 1e3 * float(peaks.max())
    result["cpu_s_per_pulse"] = cost["seconds"] / result["pulses"]
    result["points_per_pulse"] = cost["points"] / result["pulses"]
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
