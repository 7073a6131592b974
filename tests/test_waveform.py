import os

import numpy as np
import pytest

from waveform import (MeasurementError, average, crossings, efficiency, extremes, first_time_above,
                      integral, load_wrdata, off_times, on_times, pulse_peaks, pulses, reset_falls, vector,
                      whole_periods)


def write_wrdata(path, time, *columns):
    with open(path, "w") as handle:
        for row in range(len(time)):
            handle.write(" ".join(f"{time[row]:.12e} {column[row]:.12e}" for column in columns) + "\n")


def square(period, high_time, cycles, step=1e-9, delay=0.0):
    time = np.arange(0.0, cycles * period + delay, step)
    phase = np.mod(time - delay, period)
    gate = np.where((time >= delay) & (phase < high_time), 3.6, 0.0)
    return time, gate


# READING

def test_load_wrdata_reads_columns(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "record.txt"
    write_wrdata(path, time, 2 * time, -time)
    signals = load_wrdata(path, ["a", "b"])
    assert np.allclose(signals["time"], time)
    assert np.allclose(signals["a"], 2 * time)
    assert np.allclose(signals["b"], -time)


def test_load_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        load_wrdata(tmp_path / "absent.txt", ["a"])


def test_load_wrdata_garbled_line_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 1\n1e-9 x\n")
    with pytest.raises(MeasurementError):
        load_wrdata(path, ["a"])


def test_load_wrdata_wrong_width_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(MeasurementError):
        load_wrdata(path, ["a"])


def test_load_wrdata_empty_file_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("")
    with pytest.raises(MeasurementError):
        load_wrdata(path, ["a"])


def test_vector_missing_fails():
    signals = {"time": np.arange(3.0), "lx": np.ones(3)}
    assert vector(signals, "lx") is signals["lx"]
    with pytest.raises(MeasurementError, match="no gate"):
        vector(signals, "gate")


# EDGES AND WINDOWS

def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert np.allclose(crossings(time, values, 0.5, "rise"), [0.25])
    assert np.allclose(crossings(time, values, 0.5, "fall"), [2.75])


def test_crossings_rejects_unknown_edge():
    with pytest.raises(ValueError):
        crossings(np.arange(3.0), np.arange(3.0), 1.0, "up")


def test_average_of_ramp_is_its_midpoint():
    time = np.linspace(0, 10, 101)
    assert average(time, time, 2.0, 6.0) == pytest.approx(4.0)
    assert integral(time, np.ones_like(time), 2.0, 6.0) == pytest.approx(4.0)


def test_window_outside_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        average(time, time, 0.5, 2.0)


def test_extremes_order_does_not_matter():
    time = np.linspace(0, 4, 5)
    assert extremes(time, np.array([1.0, 5.0, 2.0, -3.0, 0.0]), 0, 4) == (-3.0, 5.0)
    assert extremes(time, np.array([0.0, -3.0, 2.0, 5.0, 1.0]), 0, 4) == (-3.0, 5.0)


def test_whole_periods_counts_and_fails_short():
    edges = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert whole_periods(edges, 1.5, 3) == (2.0, 5.0)
    with pytest.raises(MeasurementError):
        whole_periods(edges, 1.5, 4)
    with pytest.raises(MeasurementError):
        whole_periods([], 0.0, 1)


def test_pulses_on_and_off_times():
    time, gate = square(period=3e-6, high_time=1e-6, cycles=4, delay=0.5e-6)
    pairs = pulses(time, gate, 1.8)
    assert len(pairs) == 4
    assert np.allclose(on_times(pairs), 1e-6, rtol=1e-2)
    assert np.allclose(off_times(pairs), 2e-6, rtol=1e-2)


def test_pulse_peaks_of_triangles():
    time, gate = square(period=4e-6, high_time=1e-6, cycles=2, delay=1e-6)
    current = np.where(gate > 0, 50e-3 * np.mod(time - 1e-6, 4e-6) / 1e-6, 0.0)
    current[(time > 5e-6)] *= 0.5
    peaks = pulse_peaks(time, current, pulses(time, gate, 1.8), 10e-9)
    assert peaks == pytest.approx([50e-3, 25e-3], rel=1e-2)


def test_first_time_above_needs_the_event():
    time = np.linspace(0, 1, 11)
    assert first_time_above(time, 10 * time, 5.0, 0.0) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        first_time_above(time, 10 * time, 50.0, 0.0)


def test_efficiency_and_bad_input():
    assert efficiency(0.8, 1.0) == pytest.approx(80.0)
    with pytest.raises(MeasurementError):
        efficiency(1.0, 0.0)


# RESET CHECK

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
RESET_VECTORS = ["gate", "trip", "limit", "en_v", "bias_ok"]


def test_reset_falls_counts_each_reset_input():
    # four pulses at VIN 3.6 V, ended by trip, limit, bias_ok and en_v in turn
    signals = load_wrdata(os.path.join(CASES, "reset_falls.txt"), RESET_VECTORS)
    assert reset_falls(signals, 3.6) == 4


def test_reset_falls_fails_on_a_fall_with_no_reset():
    signals = load_wrdata(os.path.join(CASES, "reset_falls.txt"), RESET_VECTORS)
    signals["limit"] = np.zeros_like(signals["limit"])
    with pytest.raises(MeasurementError, match="1.4005e-06"):
        reset_falls(signals, 3.6)


def test_reset_falls_window_is_30_ns():
    # trip falls at about 1.003 us and the gate 40 ns later
    time = np.array([0.0, 1.0e-6, 1.0005e-6, 1.0025e-6, 1.003e-6, 1.043e-6, 1.0435e-6, 1.1e-6])
    high = np.array([0.0, 0.0, 3.6, 3.6, 0.0, 0.0, 0.0, 0.0])
    low = np.full_like(time, 3.6)
    signals = {"time": time, "trip": high, "limit": 0 * time, "en_v": low, "bias_ok": low,
               "gate": np.array([3.6, 3.6, 3.6, 3.6, 3.6, 3.6, 0.0, 0.0])}
    with pytest.raises(MeasurementError):
        reset_falls(signals, 3.6)
    assert reset_falls(signals, 3.6, window=50e-9) == 1


def test_reset_falls_garbled_record_fails():
    with pytest.raises(MeasurementError):
        reset_falls(load_wrdata(os.path.join(CASES, "reset_falls_cut.txt"), RESET_VECTORS), 3.6)
    signals = load_wrdata(os.path.join(CASES, "reset_falls.txt"), RESET_VECTORS)
    with pytest.raises(MeasurementError):
        reset_falls({name: values for name, values in signals.items() if name != "bias_ok"}, 3.6)
    signals["trip"][3] = np.nan
    with pytest.raises(MeasurementError):
        reset_falls(signals, 3.6)
    signals = load_wrdata(os.path.join(CASES, "reset_falls.txt"), RESET_VECTORS)
    signals["gate"] = signals["gate"][:-1]
    with pytest.raises(MeasurementError):
        reset_falls(signals, 3.6)
