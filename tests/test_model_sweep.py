import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import numpy as np
import pytest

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
