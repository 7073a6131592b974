import numpy as np
import pytest

import converter_post
from waveform import MeasurementError


def record(with_pulses=True, with_trip=True):
    """A converter that settles at 9.09 V: 1 mW from the cell, 100 uA out, 20 mV of ripple, 5 mV of
    ground bounce."""
    time = np.arange(0.0, 2.2e-3, 0.1e-6)
    period = 100e-6
    gate = np.where((np.mod(time - 20e-6, period) < 1e-6) & (time >= 20e-6), 3.6, 0.0) if with_pulses \
        else np.zeros_like(time)
    phase = np.mod(time - 20e-6, period) / period
    ripple = 0.02 * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase) - 0.01
    vout = np.where(time < 0.5e-3, 3.5 + (9.09 - 3.5) * time / 0.5e-3, 9.09 + ripple)
    vout = np.where((time > 0.6e-3) & (time < 0.61e-3), 9.5, vout)
    after_fall = (np.mod(time - 20e-6, period) >= 1e-6) & (np.mod(time - 20e-6, period) < 1.5e-6)
    vss = np.where(gate > 0, 3e-3, np.where(after_fall & (time >= 20e-6), -2e-3, 0.0))
    vss = np.where((time > 4e-6) & (time < 5e-6), 0.1, vss)
    fall_edge = (np.mod(time - 20e-6, period) >= 0.85e-6) & (np.mod(time - 20e-6, period) < 1.05e-6)
    trip = np.where(fall_edge & (time >= 20e-6), 3.6, 0.0) if with_trip else np.zeros_like(time)
    signals = {
        "time": time,
        "vout_cap": vout,
        "vout": vout,
        "lx": np.where(gate > 0, 0.05, 9.6) - np.where(time > 1.0e-3, 0.0, 0.1),
        "gate": gate,
        "cell": np.full_like(time, 3.6),
        "i_cell": np.full_like(time, -(1.2e-3 - 1.2e-6) / 3.6),
        "ibias": np.full_like(time, 1.2),
        "vccd": np.full_like(time, 1.8),
        "i_vccd": np.zeros_like(time),
        "i_ind": np.zeros_like(time),
        "en": np.where(time > 10e-6, 1.8, 0.0),
        "vset": np.full_like(time, 9.0),
        "iload": np.full_like(time, 100e-6),
        "vss": vss,
        "trip": trip,
        "limit": np.zeros_like(time),
        "en_v": np.where(time > 10e-6, 3.6, 0.0),
        "bias_ok": np.where(time > 10e-6, 3.6, 0.0),
    }
    return signals


def test_known_converter():
    result = converter_post.figures(record())
    assert result["vout_err_pct"] == pytest.approx(1.0, abs=0.01)
    assert result["eff_pct"] == pytest.approx(100 * 100e-6 * 9.09 / 1.2e-3, rel=1e-3)
    assert result["t_start_ms"] == pytest.approx((8.1 - 3.5) / (9.09 - 3.5) * 0.5 - 0.01, abs=1e-3)
    assert result["overshoot_pct"] == pytest.approx(100 * (9.5 - 9.09) / 9.09, rel=1e-2)
    assert result["ripple_mv"] == pytest.approx(20.0, rel=1e-2)
    assert result["lx_max_v"] == pytest.approx(9.6)
    assert result["pulse_hz"] == pytest.approx(10e3, rel=1e-3)
    assert result["gnd_bounce_mv"] == pytest.approx(5.0, rel=1e-6)
    assert result["gate_falls"] == 22


def test_gate_fall_with_no_reset_fails():
    with pytest.raises(MeasurementError, match="no reset input"):
        converter_post.figures(record(with_trip=False))


def test_no_gate_pulses_fails():
    with pytest.raises(MeasurementError):
        converter_post.figures(record(with_pulses=False))


def with_lx_dips(signals):
    """LX rings to -0.35 V after enable and to -2 V before it."""
    time = signals["time"]
    lx = np.where((time > 50e-6) & (time < 50.5e-6), -0.35, signals["lx"])
    return {**signals, "lx": np.where((time > 4e-6) & (time < 5e-6), -2.0, lx)}


def test_lx_min_from_enable():
    assert converter_post.figures(with_lx_dips(record()))["lx_min_v"] == pytest.approx(-0.35, abs=1e-3)
    regulation = converter_post.regulation_figures(with_inductor(with_lx_dips(record())))
    assert regulation["lx_min_v"] == pytest.approx(-0.35, abs=1e-3)


def test_lx_min_missing_vector_fails():
    signals = with_inductor(record())
    del signals["lx"]
    with pytest.raises(MeasurementError, match="no lx"):
        converter_post.figures(signals)
    with pytest.raises(MeasurementError, match="no lx"):
        converter_post.regulation_figures(signals)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert converter_post.main([]) == 1


# REGULATION BENCH
def with_inductor(signals, peak=50e-3):
    """Each pulse's inductor current rises to peak 0.8 us after the gate rise and falls back by 1.6 us."""
    phase = np.mod(signals["time"] - 20e-6, 100e-6)
    current = np.where(phase <= 0.8e-6, peak * phase / 0.8e-6, np.clip(peak * (1.6e-6 - phase) / 0.8e-6, 0.0, None))
    return {**signals, "i_ind": np.where(signals["time"] >= 20e-6, current, 0.0)}


def test_known_regulation():
    result = converter_post.regulation_figures(with_inductor(record()))
    assert result["vout_err_pct"] == pytest.approx(1.0, abs=0.01)
    assert result["eff_pct"] == pytest.approx(100 * 100e-6 * 9.09 / 1.2e-3, rel=1e-3)
    assert result["ipk_ma"] == pytest.approx(50.0, rel=1e-3)
    assert result["pulse_hz"] == pytest.approx(10e3, rel=1e-3)
    assert result["ripple_mv"] == pytest.approx(20.0, rel=1e-2)


def test_regulation_peak_scales():
    result = converter_post.regulation_figures(with_inductor(record(), peak=25e-3))
    assert result["ipk_ma"] == pytest.approx(25.0, rel=1e-3)


def test_regulation_gate_fall_with_no_reset_fails():
    with pytest.raises(MeasurementError, match="no reset input"):
        converter_post.regulation_figures(with_inductor(record(with_trip=False)))


def test_regulation_too_few_periods_fails():
    signals = with_inductor(record())
    short = signals["time"] < 0.3e-3
    with pytest.raises(MeasurementError):
        converter_post.regulation_figures({name: values[short] for name, values in signals.items()})


def test_regulation_missing_record_or_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert converter_post.main(["regulation"]) == 1
    assert converter_post.main(["nobench"]) == 1
