#!/usr/bin/env python3
"""Model bench: the model's efficiency at 100 uA, with parameters from block runs at the corner,
against a whole-IP transient in regulation at the same corner, and the model alone at 10 uA."""

import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_params  # noqa: E402
import model_run  # noqa: E402
import trim  # noqa: E402
from converter_post import energies  # noqa: E402
from waveform import MeasurementError, efficiency  # noqa: E402

VSET = 9.0
ILOAD = 100e-6
ILOAD_LIGHT = 10e-6
NOMINAL = {"vout": trim.NOMINAL_CODE, "peak": trim.NOMINAL_CODE}

EFFICIENCY_VECTORS = ["vout_cap", "i_cell", "ibias", "vccd", "i_vccd"]
EFFICIENCY_SAVES = "v(xboard.vout_cap) i(v.xboard.vcell) v(xboard.ibias_b) v(xboard.vccd_b) i(v.xboard.vvccd)"


# the model's parameters as printed: name, unit and scale
PRINTED = {"ron": ("ohm", 1.0), "ipk": ("ma", 1e3), "tsense": ("ns", 1e9), "tgate": ("ns", 1e9), "toff": ("us", 1e6),
           "tonmax": ("us", 1e6), "iq": ("ua", 1e6), "p_aux": ("uw", 1e6), "qpulse": ("pc", 1e12),
           "clx": ("pf", 1e12), "d_ileak": ("ua", 1e6), "ratio": ("", 1.0), "vhyst": ("mv", 1e3),
           "rdiv": ("mohm", 1e-6)}


class EfficiencySearch(trim.Search):
    vectors = trim.VECTORS + EFFICIENCY_VECTORS
    saves = f"{trim.SAVES} {EFFICIENCY_SAVES}"


def regulation_efficiency(record, regulated, iload):
    """Efficiency over the whole regulation periods of a trim-search transient, from the rise of
    its first isolated pulse to the rise of its last."""
    start, stop = regulated["isolated"][0][0], regulated["isolated"][-1][0]
    return efficiency(*energies(record, iload, start, stop))


def transistor_efficiency(folder, header, netlist, conditions):
    """Efficiency and mean output of the whole IP in regulation, from a transient started at the
    output that the divider's ratio predicts."""
    search = EfficiencySearch(folder, header, netlist, conditions)
    try:
        record, regulated = search.regulated(conditions, NOMINAL)
        figures = {"eff_transistor_pct": regulation_efficiency(record, regulated, conditions["iload"]),
                   "vout_transistor_v": regulated["vout"],
                   "transistor_pulses": search.pulses}
    finally:
        search.close()
    return figures


def model_efficiency(parameters, iload, folder):
    point = {**model_run.typical_parameters(), **parameters, "iload": iload, "iload_step": 0.0, "t_step": 0.0,
             "vset": VSET}
    point.update(model_run.timing(point, iload))
    return model_run.run(point, folder)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        conditions = {**trim.corner_conditions(os.environ), "vset": VSET, "iload": ILOAD}

        for part in ("blocks", "transistor"):
            os.makedirs(os.path.join(folder, part), exist_ok=True)
        parameters = model_params.corner_parameters(os.path.join(folder, "blocks"), header, netlist, conditions)
        full = model_efficiency(parameters, ILOAD, os.path.join(folder, "model_100u"))
        light = model_efficiency(parameters, ILOAD_LIGHT, os.path.join(folder, "model_10u"))
        with open(os.path.join(folder, "parameters.json"), "w") as handle:
            json.dump(parameters, handle, indent=1)
        transistor = transistor_efficiency(os.path.join(folder, "transistor"), header, netlist, conditions)
    except (MeasurementError, model_run.ModelError, KeyError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    result = {
        "eff_err_pts": full["eff_pct"] - transistor["eff_transistor_pct"],
        "eff_model_pct": full["eff_pct"],
        "eff_model_10u_pct": light["eff_pct"],
        "vout_model_v": full["vout_mean_v"],
        **transistor,
        **{f"{name}_{unit}".rstrip("_"): scale * parameters[name] for name, (unit, scale) in PRINTED.items()},
    }
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
