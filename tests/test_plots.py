import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import numpy as np
import pytest

import plots
import source_commit
from waveform import MeasurementError

STEP = 0.1e-6


def converter_record(stop=2.11e-3, t_en=10e-6, rises=(1.7e-3, 1.8e-3, 1.9e-3, 2.0e-3)):
    """VOUT ramps from 3.4 V at enable to 9 V at 0.5 ms; gate pulses 1 us wide at rises."""
    time = np.arange(0.0, stop, STEP)
    gate = np.zeros_like(time)
    for rise in rises:
        gate[(time >= rise) & (time < rise + 1e-6)] = 3.6
    vout = np.clip(3.4 + (9.0 - 3.4) * (time - t_en) / 0.5e-3, 3.4, 9.0)
    return {"time": time, "en": np.where(time >= t_en, 1.8, 0.0), "vccd": np.full_like(time, 1.8),
            "vout": vout, "gate": gate, "cell": np.full_like(time, 3.6), "lx": np.where(gate > 0, 0.05, 9.4),
            "i_ind": np.zeros_like(time)}


# RUN FOLDERS
@pytest.mark.parametrize("name, corner", [("tt", "tt"), ("ss_cold", "ss_cold"), ("ff_hot_iload_100u_vset_9", "ff_hot"),
                                          ("tt_code_3.0", "tt"), ("ttx", None), ("typical", None)])
def test_run_corner(name, corner):
    assert plots.run_corner(name) == corner


def test_run_parameter():
    assert plots.run_parameter("tt_code_3.0", "code") == "3.0"
    assert plots.run_parameter("tt_iload_100u_vset_9", "iload") == "100u"
    assert plots.run_parameter("tt_iload_100u_vset_9", "vset") == "9"
    assert plots.run_parameter("tt_iload_100u", "code") is None


def write(path, text=""):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def converter_run(root, corner, log="ngspice-45 done\n"):
    folder = root / "spec" / "converter" / corner
    write(str(folder / "converter.txt"))
    write(str(folder / "run.log"), log)


def test_corner_records(tmp_path):
    for corner in ("tt", "ss_cold_iload_100u_vset_9", "other"):
        converter_run(tmp_path, corner)
    records = plots.corner_records(str(tmp_path), "converter", "converter.txt", "converter-runs")
    assert sorted(records) == ["ss_cold", "tt"]
    assert records["ss_cold"].endswith(os.path.join("ss_cold_iload_100u_vset_9", "converter.txt"))


def test_corner_records_missing_or_twice(tmp_path):
    with pytest.raises(plots.PlotError, match="make converter-runs"):
        plots.corner_records(str(tmp_path / "absent"), "converter", "converter.txt", "converter-runs")
    with pytest.raises(plots.PlotError, match="make converter-runs"):
        plots.corner_records(str(tmp_path), "converter", "converter.txt", "converter-runs")
    for corner in ("tt_vset_9", "tt_vset_6"):
        converter_run(tmp_path, corner)
    with pytest.raises(plots.PlotError, match="two converter runs"):
        plots.corner_records(str(tmp_path), "converter", "converter.txt", "converter-runs")


def test_corner_records_failed_run(tmp_path):
    converter_run(tmp_path, "tt", "doAnalyses: TRAN:  Timestep too small; time = 0.000254052\n"
                                  "run simulation(s) aborted\n")
    with pytest.raises(plots.PlotError, match="failed"):
        plots.corner_records(str(tmp_path), "converter", "converter.txt", "converter-runs")
    (tmp_path / "spec" / "converter" / "tt" / "run.log").unlink()
    with pytest.raises(plots.PlotError, match="run.log"):
        plots.corner_records(str(tmp_path), "converter", "converter.txt", "converter-runs")


def test_netlist_source(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench model\n* sense_amp, extracted by the project\n* sense_amp\n"
                     ".subckt sense_amp a b\n.ends\n* power_switch, extracted by the project\n* power_switch\n"
                     ".subckt power_switch a b\n.ends\n* divider\n.subckt divider a b\n.ends\n")
    assert plots.netlist_source(str(cells)) == "extracted sense_amp and power_switch, other blocks schematic"
    cells.write_text("* divider\n.subckt divider a b\n.ends\n")
    assert plots.netlist_source(str(cells)) == "schematic"
    cells.write_text("")
    with pytest.raises(plots.PlotError):
        plots.netlist_source(str(cells))
    with pytest.raises(plots.PlotError):
        plots.netlist_source(str(tmp_path / "absent.spice"))


# CONVERTER
def test_startup_trace():
    time, vout = plots.startup_trace(converter_record(t_en=20e-6), span=1e-3)
    assert time[0] == pytest.approx(0.0, abs=STEP)
    assert time[-1] == pytest.approx(1e-3, abs=STEP)
    assert vout[0] == pytest.approx(3.4, abs=2e-3)
    assert float(np.interp(0.25e-3, time, vout)) == pytest.approx(6.2, abs=2e-3)


def test_startup_trace_short_or_no_enable():
    with pytest.raises(MeasurementError):
        plots.startup_trace(converter_record(stop=0.8e-3), span=1e-3)
    record = converter_record()
    record["en"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError):
        plots.startup_trace(record)


def test_regulation_pulse():
    rise, fall = plots.regulation_pulse(converter_record())
    assert rise == pytest.approx(2.0e-3, abs=STEP)
    assert fall - rise == pytest.approx(1e-6, abs=2 * STEP)
    # the last pulse's window runs past the record, so the one before it is taken
    rise, _ = plots.regulation_pulse(converter_record(rises=(1.7e-3, 1.8e-3, 2.109e-3)))
    assert rise == pytest.approx(1.8e-3, abs=STEP)


def test_regulation_pulse_none_after_start():
    with pytest.raises(MeasurementError):
        plots.regulation_pulse(converter_record(rises=(0.1e-3, 0.2e-3)))


# TRIP CURRENT AGAINST CODE
def trip_folder(root, points, corner="tt"):
    for code, current in points.items():
        folder = os.path.join(root, "spec", "sense_delay", f"{corner}_code_{code}")
        write(os.path.join(folder, "run.log"), f"itrip_static_ma = {current}\nngspice-45 done\n")
        write(os.path.join(folder, "cells.spice"), "* power_switch, extracted by the project\n.subckt power_switch\n")


def test_trip_codes(tmp_path):
    trip_folder(str(tmp_path), {"10.0": 52.0, "2.0": 39.5, "0.0": 36.0})
    trip_folder(str(tmp_path), {"1.0": 99.0}, corner="ss_cold")
    codes, currents, cells = plots.trip_codes(str(tmp_path))
    assert codes == [0, 2, 10]
    assert currents == [36.0, 39.5, 52.0]
    assert len(cells) == 3


@pytest.mark.parametrize("points", [{"0.0": "abc", "1.0": 37.0}, {"0.5": 36.0, "1.0": 37.0}, {"0.0": 36.0}])
def test_trip_codes_garbled(tmp_path, points):
    trip_folder(str(tmp_path), points)
    with pytest.raises((plots.PlotError, plots.model_sweep.SweepError)):
        plots.trip_codes(str(tmp_path))


def test_trip_codes_no_folder(tmp_path):
    with pytest.raises(plots.PlotError, match="make trip-codes"):
        plots.trip_codes(str(tmp_path / "absent"))


def test_code_step():
    codes = list(range(16))
    currents = [35.0 + 1.5625 * code for code in codes]
    currents[5] += 0.2
    slope, offset, worst = plots.code_step(codes, currents)
    assert slope == pytest.approx(1.5625, rel=2e-3)
    assert offset == pytest.approx(35.0, abs=0.05)
    assert worst == pytest.approx(0.2, rel=0.1)
    falling = plots.code_step(codes[::-1], currents)
    assert falling[0] == pytest.approx(-1.5625, rel=2e-3)


@pytest.mark.parametrize("codes, values", [([8], [50.0]), ([8, 8], [50.0, 51.0]), ([0, 1], [50.0, float("nan")]),
                                           ([0, 1, 2], [50.0, 51.0])])
def test_code_step_garbled(codes, values):
    with pytest.raises(MeasurementError):
        plots.code_step(codes, values)


# DIVIDER CODES
def divider_record(targets, stop=640e-6):
    """VOUT 9 V then 6 V, VFB such that VOUT over VFB is target over 1.2 V at each code."""
    time = np.arange(0.0, stop, 0.05e-6)
    index = np.minimum((time // 20e-6).astype(int), len(targets) - 1)
    vout = np.where(index < 16, 9.0, 6.0) * 1.001
    vfb = vout * 1.2 / np.asarray(targets)[index]
    return {"time": time, "vout": vout, "vfb": vfb}


def test_divider_outputs():
    targets = [9.0 * (1 + 0.0067 * (code - 8)) for code in range(16)]
    targets += [6.0 * (1 + 0.0067 * (code - 8)) for code in range(16)]
    outputs = plots.divider_outputs(divider_record(targets))
    assert outputs == pytest.approx(targets, rel=1e-9)
    figures = plots.divider_figures(outputs)
    assert figures["vout9_code0_v"] == pytest.approx(targets[0])
    assert figures["vout9_code15_v"] == pytest.approx(targets[15])
    assert figures["vout6_code0_v"] == pytest.approx(targets[16])
    assert len(figures) == 32


def test_divider_outputs_short_or_garbled():
    targets = [9.0] * 16 + [6.0] * 16
    with pytest.raises(MeasurementError):
        plots.divider_outputs(divider_record(targets, stop=600e-6))
    record = divider_record(targets)
    record["vfb"] = -record["vfb"]
    with pytest.raises(MeasurementError):
        plots.divider_outputs(record)


def test_with_record_after_run():
    deck = "title\n.control\nrun\nmeas tran x avg v(a)\nquit\n.endc\n.end"
    lines = plots.with_record_after_run(deck, "divider.txt", "v(vout) v(vfb)").splitlines()
    assert lines[3] == "wrdata divider.txt v(vout) v(vfb)"
    assert lines.index("quit") > 3
    for garbled in ("title\n.control\nquit\n.endc", "title\n.control\nrun\nrun\n.endc"):
        with pytest.raises(MeasurementError):
            plots.with_record_after_run(garbled, "divider.txt", "v(vout)")


# EFFICIENCY
def test_check_agreement():
    plots.check_agreement(86.32, 86.34, "tt")
    for printed in (86.5, 86.1):
        with pytest.raises(plots.PlotError):
            plots.check_agreement(86.32, printed, "tt")


# MODEL LOAD STEP
PARAMETERS = {"ratio": 7.5, "vref": 1.2, "l": 47e-6, "ipk": 0.05, "vin": 3.6, "cout": 470e-9, "vhyst": 1e-3,
              "rdiv": 9e6}


def fake_model(starts):
    """A model run whose bursts start at the given times, a pulse each, VOUT mean 9 V plus the
    period's index in mV."""
    def run(point, folder):
        after = [index for index, start in enumerate(starts) if start >= point["t_settle"]]
        index = after[0]
        duration = starts[index + 1] - starts[index]
        return {"pulse_hz": 1 / duration, "pulses": 1.0, "vout_mean_v": 9.0 + 1e-3 * index, "ripple_mv": 20.0}
    return run


def test_burst_periods():
    starts = [0.0, 0.9e-3, 1.8e-3, 2.7e-3, 3.55e-3, 3.65e-3, 3.75e-3, 3.85e-3, 3.95e-3]
    periods = plots.burst_periods(PARAMETERS, 10e-6, 100e-6, 3.5e-3, 3.8e-3, "unused", run=fake_model(starts))
    assert [period[0] for period in periods] == pytest.approx(starts[:7])
    assert [period[1] for period in periods] == pytest.approx(starts[1:8])
    assert [period[2] for period in periods] == pytest.approx([9.0 + 1e-3 * index for index in range(7)])
    assert periods[0][3] == pytest.approx(0.02)


def test_burst_periods_no_pulse():
    def run(point, folder):
        return {"pulse_hz": 0.0, "pulses": 0.0, "vout_mean_v": 9.0, "ripple_mv": 0.0}
    with pytest.raises(MeasurementError):
        plots.burst_periods(PARAMETERS, 10e-6, 100e-6, 3.5e-3, 3.8e-3, "unused", run=run)


# RUN NOTE
def test_run_note_names_bench_corner_and_commit():
    note = plots.run_note("converter bench (make converter-runs)", ["tt", "ss_cold"])
    assert note.startswith("Run: converter bench (make converter-runs), tt, ss_cold, commit ")
    assert re.search(r"commit [0-9a-f]{7}", note)
    assert "/" not in note.split("commit")[1]


def test_run_note_without_git_fails(monkeypatch):
    def no_git(*args, **kwargs):
        raise OSError("git: not found")
    monkeypatch.setattr(source_commit.subprocess, "run", no_git)
    with pytest.raises(plots.PlotError):
        plots.run_note("converter bench", ["tt"])
