import json
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import numpy as np
import pytest

import model_params
import model_run
import model_sweep
from waveform import MeasurementError, load_wrdata

STEP = 0.1e-6


def gate_for(rises, stop, width=1e-6, high=3.6):
    time = np.arange(0.0, stop, STEP)
    gate = np.zeros_like(time)
    for rise in rises:
        gate[(time >= rise) & (time < rise + width)] = high
    return time, gate


def step_record(before=0.9e-3, after=0.1e-3, t_step=3.5e-3, stop=4.3e-3, dip=8.990):
    """Start-up burst of three pulses at 10 us, single pulses every `before` until the step, every
    `after` from 50 us after it. VOUT is 9 V with its lowest point, `dip`, at 3.6 ms."""
    rises = [10e-6, 13e-6, 16e-6]
    rises += list(np.arange(0.5e-3, t_step, before))
    rises += list(np.arange(t_step + 50e-6, stop - 1e-6, after))
    time, gate = gate_for(rises, stop)
    vout = np.full_like(time, 9.0)
    vout[np.argmin(np.abs(time - 3.6e-3))] = dip
    vout[np.argmin(np.abs(time - 3.0e-3))] = 8.95       # before the step, not counted
    return {"time": time, "gate": gate, "vout": vout, "cell": np.full_like(time, 3.6),
            "i_ind": np.zeros_like(time), "vset": np.full_like(time, 9.0), "iload": np.full_like(time, 10e-6),
            "iload_step": np.full_like(time, 100e-6), "t_step": np.full_like(time, t_step)}


# BENCH OUTPUT
def test_log_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model_params: divider ran 4.0 s\neff_model_pct = 86.321\neff_transistor_pct = 86.8538\n"
                   "node_max = 7.0 at= 2e-05\n")
    assert model_sweep.log_figures(str(log), ["eff_model_pct", "eff_transistor_pct"]) == \
        {"eff_model_pct": 86.321, "eff_transistor_pct": 86.8538}


@pytest.mark.parametrize("text", ["eff_model_pct = 86.3\n", "eff_model_pct = abc\neff_transistor_pct = 1\n",
                                  "eff_model_pct = nan\neff_transistor_pct = 1\n",
                                  "eff_model_pct = 1\neff_model_pct = 2\neff_transistor_pct = 1\n"])
def test_log_figures_missing_or_garbled(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(model_sweep.SweepError):
        model_sweep.log_figures(str(log), ["eff_model_pct", "eff_transistor_pct"])


def test_log_figures_no_file(tmp_path):
    with pytest.raises(model_sweep.SweepError):
        model_sweep.log_figures(str(tmp_path / "absent.log"), ["eff_model_pct"])


PARAMETERS = {"ron": 1.04, "ipk": 0.0488, "toff": 2.18e-6, "vref": 1.2, "ratio": 7.5, "rdiv": 9e6, "vin": 3.6,
              "temp": 27.0, "l": 22e-6}


def test_corner_parameters(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(PARAMETERS))
    parameters = model_sweep.corner_parameters(str(path))
    assert parameters["vset"] == 9.0
    assert parameters["ipk"] == 0.0488
    assert parameters["l"] == 22e-6             # the bench's value over the board's
    assert parameters["cout"] == 470e-9         # the board's where the bench has none


@pytest.mark.parametrize("text", ["{", "[]", "{}", json.dumps({**PARAMETERS, "ipk": "big"}),
                                  json.dumps({**PARAMETERS, "ipk": float("nan")}),
                                  json.dumps({key: value for key, value in PARAMETERS.items() if key != "ratio"})])
def test_corner_parameters_garbled(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(model_sweep.SweepError):
        model_sweep.corner_parameters(str(path))


def test_corner_parameters_no_file(tmp_path):
    with pytest.raises(model_sweep.SweepError, match="make model-sweep"):
        model_sweep.corner_parameters(str(tmp_path / "parameters.json"))


# TRANSISTOR LOAD STEP
def test_burst_rate_single_and_double_pulses():
    time, gate = gate_for(np.arange(50e-6, 1e-3, 100e-6), 1e-3)
    rate, periods = model_sweep.burst_rate(time, gate, 3.6, 0.0, 1e-3)
    assert rate == pytest.approx(10e3, rel=1e-3)
    assert periods == 9

    doubled = sorted(list(np.arange(50e-6, 1e-3, 200e-6)) + list(np.arange(55e-6, 1e-3, 200e-6)))
    time, gate = gate_for(doubled, 1e-3)
    rate, periods = model_sweep.burst_rate(time, gate, 3.6, 0.0, 1e-3)
    assert rate == pytest.approx(10e3, rel=1e-3)
    assert periods == 4


def test_burst_rate_window():
    time, gate = gate_for(np.arange(50e-6, 1e-3, 100e-6), 1e-3)
    _, periods = model_sweep.burst_rate(time, gate, 3.6, 0.3e-3, 0.7e-3)
    assert periods == 3                          # rises at 0.35, 0.45, 0.55 and 0.65 ms
    with pytest.raises(MeasurementError):
        model_sweep.burst_rate(time, gate, 3.6, 0.3e-3, 0.4e-3)


def test_load_step_figures():
    figures = model_sweep.load_step_figures(step_record())
    assert figures["rate_before_hz"] == pytest.approx(1 / 0.9e-3, rel=1e-3)
    assert figures["rate_after_hz"] == pytest.approx(10e3, rel=1e-3)
    assert figures["periods_before"] == 3       # 0.5, 1.4, 2.3 and 3.2 ms, after the start-up burst
    assert figures["periods_after"] == 7
    assert figures["vout_step_min_v"] == pytest.approx(8.990)
    assert figures["vout_step_max_v"] == pytest.approx(9.0)


def test_load_step_figures_rates_not_swapped():
    figures = model_sweep.load_step_figures(step_record(before=0.8e-3, after=0.12e-3))
    assert figures["rate_before_hz"] == pytest.approx(1 / 0.8e-3, rel=1e-3)
    assert figures["rate_after_hz"] == pytest.approx(1 / 0.12e-3, rel=1e-3)


def test_load_step_figures_short():
    with pytest.raises(MeasurementError):
        model_sweep.load_step_figures(step_record(before=1.6e-3))
    with pytest.raises(MeasurementError):
        model_sweep.load_step_figures(step_record(t_step=5e-3))


def test_load_step_record_garbled(tmp_path):
    path = tmp_path / "load_step.txt"
    path.write_text("0 9.0 0 0 0 3.6\n1e-6 abc 1e-6 0 1e-6 3.6\n")
    with pytest.raises(MeasurementError):
        load_wrdata(str(path), model_sweep.LOAD_STEP_VECTORS)


def test_load_step_conditions():
    conditions = model_sweep.load_step_conditions(step_record())
    assert conditions == pytest.approx({"vset": 9.0, "iload": 10e-6, "iload_step": 100e-6, "t_step": 3.5e-3,
                                        "vout_start": 9.0, "t_stop": 4.3e-3 - STEP}, rel=1e-6)


def test_compare():
    transistor = {"vout_step_min_v": 8.990, "rate_before_hz": 1000.0, "rate_after_hz": 10000.0}
    model = {"vout_step_min_v": 9.008, "rate_before_hz": 1050.0, "rate_after_hz": 8000.0}
    rows = model_sweep.compare(transistor, model, 9.0)
    assert [row[0] for row in rows] == ["lowest VOUT after the step", "pulse rate before the step",
                                        "pulse rate after the step"]
    assert rows[0][3] == pytest.approx(0.2)
    assert rows[1][3] == pytest.approx(5.0)
    assert rows[2][3] == pytest.approx(-20.0)
    assert [row[-1] for row in rows] == ["pass", "pass", "MISS"]

    swapped = model_sweep.compare(model, transistor, 9.0)
    assert swapped[0][3] == pytest.approx(-0.2)
    assert swapped[2][3] == pytest.approx(25.0)


def test_compare_dip_miss():
    transistor = {"vout_step_min_v": 8.990, "rate_before_hz": 1000.0, "rate_after_hz": 10000.0}
    model = {**transistor, "vout_step_min_v": 8.970}
    assert model_sweep.compare(transistor, model, 9.0)[0][-1] == "MISS"
    assert model_sweep.compare(model, transistor, 9.0)[0][-1] == "MISS"


def test_compare_no_rate():
    transistor = {"vout_step_min_v": 8.990, "rate_before_hz": 0.0, "rate_after_hz": 10000.0}
    with pytest.raises(MeasurementError):
        model_sweep.compare(transistor, transistor, 9.0)


def test_check_load_step_missing_or_failed_run(tmp_path):
    with pytest.raises(model_sweep.SweepError, match="make model-sweep"):
        model_sweep.check_load_step(PARAMETERS, str(tmp_path), str(tmp_path / "model"))
    (tmp_path / "load_step.txt").write_text("0 9.0\n")
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 0.00254\n")
    with pytest.raises(model_sweep.SweepError, match="failed"):
        model_sweep.check_load_step(PARAMETERS, str(tmp_path), str(tmp_path / "model"))
    (tmp_path / "run.log").unlink()
    with pytest.raises(model_sweep.SweepError, match="no log"):
        model_sweep.check_load_step(PARAMETERS, str(tmp_path), str(tmp_path / "model"))


# LARGEST LOAD
@pytest.mark.parametrize("vout, regulated", [(8.47, True), (8.45, False), (9.53, True), (9.55, False)])
def test_regulates_within_six_percent(vout, regulated):
    assert model_sweep.regulates(vout, 9.0) is regulated


def test_regulates_band():
    assert model_sweep.regulates(8.8, 9.0, band_pct=3.0)
    assert not model_sweep.regulates(8.7, 9.0, band_pct=3.0)


@pytest.mark.parametrize("vout, target", [(float("nan"), 9.0), (9.0, 0.0), (9.0, float("inf"))])
def test_regulates_garbled(vout, target):
    with pytest.raises(MeasurementError):
        model_sweep.regulates(vout, target)


LOAD_PARAMETERS = {"l": 47e-6, "ipk": 0.05, "tsense": 0.0, "tgate": 0.0, "vin": 2.7, "ratio": 7.5, "vref": 1.2,
                   "toff": 2e-6, "tzcd": 40e-9, "cout": 470e-9}


def test_load_estimate():
    # 58.75 nJ a pulse into 6.7 V, over a rise of 0.8704 us and the off-time
    assert model_sweep.load_estimate(LOAD_PARAMETERS) == pytest.approx(3.055e-3, rel=1e-3)
    assert model_sweep.load_estimate({**LOAD_PARAMETERS, "zcd": 1}) == pytest.approx(6.953e-3, rel=1e-3)


def test_load_point():
    point = model_sweep.load_point(LOAD_PARAMETERS, 1e-3)
    assert point["vout_start"] == pytest.approx(9.0)
    assert point["t_window"] == pytest.approx(4.23e-3)
    assert point["t_settle"] == pytest.approx(4 * 4.23e-3)
    assert point["t_stop"] > point["t_settle"] + point["t_window"]


def threshold_model(limit, calls=None):
    """A model run whose output holds 9 V up to limit and drops 10% above it."""
    def run(point, folder):
        if calls is not None:
            calls.append(point["iload"])
        return {"vout_mean_v": 9.0 if point["iload"] <= limit else 8.1}
    return run


@pytest.mark.parametrize("limit", [3.21e-3, 0.4e-3, 30e-3])
def test_largest_load_finds_the_threshold(tmp_path, limit):
    found = model_sweep.largest_load(LOAD_PARAMETERS, str(tmp_path), threshold_model(limit))
    assert limit * (1 - model_sweep.LOAD_RESOLUTION) <= found <= limit


def test_largest_load_never_or_always_regulates(tmp_path):
    with pytest.raises(model_sweep.SweepError, match="no load"):
        model_sweep.largest_load(LOAD_PARAMETERS, str(tmp_path), threshold_model(1e-6))
    with pytest.raises(model_sweep.SweepError, match="every load"):
        model_sweep.largest_load(LOAD_PARAMETERS, str(tmp_path), threshold_model(1.0))


def test_largest_load_missing_or_garbled_input(tmp_path):
    for name in ("ipk", "cout", "ratio"):
        parameters = {key: value for key, value in LOAD_PARAMETERS.items() if key != name}
        with pytest.raises(model_sweep.SweepError, match=name):
            model_sweep.largest_load(parameters, str(tmp_path), threshold_model(3e-3))
    for garbled in (-0.05, "big", float("nan")):
        with pytest.raises(model_sweep.SweepError, match="ipk"):
            model_sweep.largest_load({**LOAD_PARAMETERS, "ipk": garbled}, str(tmp_path), threshold_model(3e-3))
    with pytest.raises(model_sweep.SweepError, match="vout_mean_v"):
        model_sweep.largest_load(LOAD_PARAMETERS, str(tmp_path), lambda point, folder: {"vout_min_v": 9.0})
    with pytest.raises(MeasurementError):
        model_sweep.largest_load(LOAD_PARAMETERS, str(tmp_path), lambda point, folder: {"vout_mean_v": float("nan")})


def test_largest_loads_by_mode(tmp_path):
    # the fake model holds 9 V up to 1 mA in the fixed mode and 2.5 mA in zcd mode
    def run(point, folder):
        limit = 2.5e-3 if point["zcd"] == 1 else 1e-3
        return {"vout_mean_v": 9.0 if point["iload"] <= limit else 8.0}
    loads = model_sweep.largest_loads(LOAD_PARAMETERS, str(tmp_path), vins=(2.7, 4.2), run=run)
    assert loads["fixed"] == [pytest.approx(1e-3, rel=0.01)] * 2
    assert loads["zcd"] == [pytest.approx(2.5e-3, rel=0.01)] * 2


def test_write_largest_loads(tmp_path):
    path = tmp_path / "largest_load.json"
    model_sweep.write_largest_loads(str(path), (2.7, 4.2), {"tt": {"fixed": [1e-3, 2e-3], "zcd": [3e-3, 4e-3]}})
    record = json.loads(path.read_text())
    assert record["vin_v"] == [2.7, 4.2]
    assert record["corners"]["tt"] == {"fixed_a": [1e-3, 2e-3], "zcd_a": [3e-3, 4e-3]}
    assert record["tzcd_s"] == 40e-9 and record["tblank_s"] == 50e-9 and record["regulation_pct"] == 6.0


@pytest.mark.parametrize("zcd", [0, 1])
def test_largest_load_of_the_ideal_converter(tmp_path, zcd):
    # At 94% of the setpoint a pulse of the lossless converter carries L*ipk^2/(2*(VOUT+VD-VIN)), with
    # VD the time-averaged drop n*Vt*(ln(ipk/is) - 1), once every rise plus toff, or plus the
    # demagnetising time and tzcd in zcd mode.
    from test_model import IDEAL

    binary = model_run.build(binaries=("budvib",))["budvib"]
    parameters = {**IDEAL, **model_params.zcd_parameters(), "zcd": zcd}
    found = model_sweep.largest_load(parameters, str(tmp_path),
                                     lambda point, folder: model_run.run(point, folder, binary))

    thermal = 1.380649e-23 * (IDEAL["temp"] + 273.15) / 1.602176634e-19
    drop = IDEAL["d_n"] * thermal * (math.log(IDEAL["ipk"] / IDEAL["d_is"]) - 1)
    voltage = 0.94 * IDEAL["ratio"] * IDEAL["vref"] + drop - IDEAL["vin"]
    demag = IDEAL["l"] * IDEAL["ipk"] / voltage
    off_time = demag + parameters["tzcd"] if zcd else IDEAL["toff"]
    expected = 0.5 * IDEAL["ipk"] * demag / (IDEAL["l"] * IDEAL["ipk"] / IDEAL["vin"] + off_time)
    assert found == pytest.approx(expected, rel=0.015)
