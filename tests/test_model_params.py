import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import numpy as np
import pytest

import model_params
from waveform import MeasurementError

LOG = """Note: Compatibility modes selected: hs a
Circuit: BUDVIB power switch: on-resistance and sense ratio
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
toff2               =  2.184900e-06 targ=  2.818490e-05 trig=  2.600000e-05
ron_ohm = 0.3512
vd_10m_v            =  3.092068e-01
sense_ratio = 1001.7
"""


# FIGURES
def test_figures_known_answer():
    found = model_params.figures(LOG, ["ron_ohm", "vd_10m_v"])
    assert found == {"ron_ohm": pytest.approx(0.3512), "vd_10m_v": pytest.approx(0.3092068)}


def test_figures_garbled_line_fails():
    with pytest.raises(MeasurementError):
        model_params.figures(LOG + "toff_us = $&toff_us\n", ["toff_us"])
    with pytest.raises(MeasurementError):
        model_params.figures(LOG, ["toff2"])


def test_figures_missing_or_non_finite_fails():
    with pytest.raises(MeasurementError):
        model_params.figures(LOG, ["ron_ohm", "itrip_static_ma"])
    with pytest.raises(MeasurementError):
        model_params.figures(LOG + "hyst_mv = nan\n", ["hyst_mv"])


def test_figures_printed_twice_must_agree_in_both_orders():
    assert model_params.figures("iq_ua = 12.1\niq_ua = 12.1\n", ["iq_ua"]) == {"iq_ua": 12.1}
    with pytest.raises(MeasurementError):
        model_params.figures("iq_ua = 12.1\niq_ua = 15.3\n", ["iq_ua"])
    with pytest.raises(MeasurementError):
        model_params.figures("iq_ua = 15.3\niq_ua = 12.1\n", ["iq_ua"])


def test_log_with_an_error_fails():
    model_params.check_log(LOG)
    with pytest.raises(MeasurementError):
        model_params.check_log(LOG + "Error: measure  vd_100m_v  find(AT) : out of interval\n")
    with pytest.raises(MeasurementError):
        model_params.check_log("doAnalyses: TRAN:  Timestep too small\n")


# DECKS
def test_block_deck_includes_after_the_title(tmp_path):
    bench = tmp_path / "bench.spice"
    bench.write_text("BUDVIB bench\n.include $ROOT/benches/board.spice\nxfwd a 0 schottky\n.end\n")
    lines = model_params.block_deck(str(bench), "/run/header.spice", "/run/cells.spice").splitlines()
    assert lines[:3] == ["BUDVIB bench", ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3] == f".include {model_params.ROOT}/benches/board.spice"


def test_parameter_is_set_on_its_own_param_line():
    deck = "title\n.param vset=9 iload=100u\n.param vsetx=3\nv1 a 0 {vset}\n.end\n"
    lines = model_params.with_parameters(deck, {"vset": 6.0}).splitlines()
    assert lines[1] == ".param vset=6 iload=100u"
    assert lines[2] == ".param vsetx=3" and lines[3] == "v1 a 0 {vset}"


def test_parameter_missing_or_set_twice_fails():
    with pytest.raises(MeasurementError, match="vset"):
        model_params.with_parameters("title\nv1 a 0 {vset}\n.end\n", {"vset": 6.0})
    with pytest.raises(MeasurementError, match="vset"):
        model_params.with_parameters("title\n.param vset=9\n.param vset=6\n.end\n", {"vset": 6.0})


def test_record_is_written_after_the_control_block_runs():
    deck = "title\nv1 a 0 1\n.control\nrun\necho \"x = 1\"\n.endc\n.end\n"
    lines = model_params.with_record(deck, "out.txt", "v(a)").splitlines()
    assert lines.index(".save v(a)") < lines.index(".control")
    assert lines.index("run") < lines.index("wrdata out.txt v(a)") < lines.index(".endc")
    with pytest.raises(MeasurementError):
        model_params.with_record("title\nv1 a 0 1\n.end\n", "out.txt", "v(a)")


# PULSE CHARGE
def pulse_record(charges, idle, period=3e-6, first=10e-6, stop=40e-6, vin=3.6):
    """Gate pulses every period from first, each with a triangle of vin pin current of the given charge."""
    time = np.arange(0.0, stop, 1e-9)
    gate = np.zeros_like(time)
    current = np.full_like(time, idle)
    width = 100e-9
    for index, charge in enumerate(charges):
        rise = first + index * period
        gate += vin * np.clip((time - rise) / 5e-9, 0, 1) * np.clip((rise + 600e-9 - time) / 5e-9, 0, 1)
        peak = 2 * charge / width
        current += peak * np.clip(1 - np.abs(time - rise - width / 2) / (width / 2), 0, None)
    return {"time": time, "gate": gate, "cell": np.full_like(time, vin), "i_vin": current}


def test_charge_per_pulse_known_answer():
    # the first pulse, after enable, draws four times as much and is left out
    record = pulse_record([160e-12] + [40e-12] * 9, idle=11e-6)
    rises = model_params.gate_rises(record)
    assert len(rises) == 9
    charge = model_params.charge_per_pulse(record["time"], record["i_vin"], rises, 11e-6)
    assert charge == pytest.approx(40e-12, rel=0.01)


def test_charge_per_pulse_needs_whole_periods():
    record = pulse_record([40e-12] * 4, idle=11e-6)
    with pytest.raises(MeasurementError):
        model_params.gate_rises(record)
    with pytest.raises(MeasurementError):
        model_params.charge_per_pulse(record["time"], record["i_vin"], [13e-6], 11e-6)


# TRIP TO GATE FALL
def trip_record(delays, period=3e-6, first=10e-6, width=600e-9, vin=3.6, stop=40e-6):
    """Gate pulses every period from first, each with a trip rise delays[i] before its gate fall."""
    time = np.arange(0.0, stop, 0.5e-9)
    gate = np.zeros_like(time)
    trip = np.zeros_like(time)
    for index, delay in enumerate(delays):
        rise = first + index * period
        fall = rise + width
        gate += vin * np.clip((time - rise) / 2e-9 + 0.5, 0, 1) * np.clip((fall - time) / 2e-9 + 0.5, 0, 1)
        trip += vin * np.clip((time - fall + delay) / 1e-9 + 0.5, 0, 1) * np.clip((fall + 200e-9 - time) / 1e-9, 0, 1)
    return {"time": time, "gate": gate, "trip": trip, "cell": np.full_like(time, vin)}


def test_trip_to_gate_fall_known_answer():
    # the first pulse, after enable, is slower and left out
    delays = [40e-9] + [8e-9, 12e-9] * 4
    assert model_params.trip_to_gate_fall(trip_record(delays)) == pytest.approx(10e-9, abs=0.1e-9)


def test_trip_to_gate_fall_needs_a_trip_before_each_fall():
    record = trip_record([8e-9] * 6)
    assert model_params.trip_to_gate_fall(record) == pytest.approx(8e-9, abs=0.1e-9)
    late = dict(record, trip=np.roll(record["trip"], int(20e-9 / 0.5e-9)))
    with pytest.raises(MeasurementError, match="no trip rise"):
        model_params.trip_to_gate_fall(late)
    early = dict(record, trip=np.roll(record["trip"], -int(150e-9 / 0.5e-9)))
    with pytest.raises(MeasurementError, match="no trip rise"):
        model_params.trip_to_gate_fall(early)
    with pytest.raises(MeasurementError):
        model_params.trip_to_gate_fall(trip_record([8e-9] * 3))


# PLAUSIBLE RANGES
PLAUSIBLE = {"ron": 1.04, "ipk": 48.8e-3, "tsense": 33.8e-9, "tgate": 1.95e-9, "clx": 7.04e-12, "iq": 12.1e-6,
             "toff": 2.18e-6}


def test_parameters_in_range_pass():
    model_params.check_ranges(PLAUSIBLE)


@pytest.mark.parametrize("name, value", [
    ("ron", 0.4), ("ron", 3.0), ("ipk", 25e-3), ("ipk", 97.6e-3), ("ipk", 48.8),
    ("tsense", 2e-9), ("tsense", 80e-9), ("tsense", 33.8), ("tgate", 0.1e-9), ("tgate", 30e-9),
    ("clx", 1e-12), ("clx", 40e-12), ("clx", 7.04), ("iq", 1e-6), ("iq", 100e-6), ("iq", 12.1),
    ("iq", float("nan")),
])
def test_parameter_out_of_range_fails(name, value):
    with pytest.raises(MeasurementError, match=f"{name} = .* outside its plausible range"):
        model_params.check_ranges({**PLAUSIBLE, name: value})


@pytest.mark.parametrize("name", ["ron", "ipk", "tsense", "tgate", "clx", "iq"])
def test_missing_parameter_fails(name):
    with pytest.raises(MeasurementError, match=f"no {name}"):
        model_params.check_ranges({key: value for key, value in PLAUSIBLE.items() if key != name})


# DIODE
CURRENTS = [current for _, current in model_params.FORWARD_POINTS]


@pytest.mark.parametrize("saturation, emission, series, temp", [
    (2.117e-7, 1.016, 2.637, 27.0),      # the board's BAT54 at 27 C
    (7e-11, 1.016, 2.637, -40.0),
    (2e-5, 1.016, 2.637, 85.0),          # is above the lowest point
    (1e-9, 1.4, 0.8, 27.0),
])
def test_diode_fit_recovers_known_parameters(saturation, emission, series, temp):
    voltages = model_params.diode_voltage(CURRENTS, saturation, emission, series, temp)
    fit = model_params.fit_diode(CURRENTS, voltages, temp)
    assert fit["d_is"] == pytest.approx(saturation, rel=0.01)
    assert fit["d_n"] == pytest.approx(emission, rel=0.01)
    assert fit["d_rs"] == pytest.approx(series, rel=0.01)


def test_diode_fit_fails_on_too_few_or_bad_points():
    voltages = model_params.diode_voltage(CURRENTS, 2.117e-7, 1.016, 2.637, 27.0)
    with pytest.raises(MeasurementError):
        model_params.fit_diode(CURRENTS[:5], voltages[:5], 27.0)
    with pytest.raises(MeasurementError):
        model_params.fit_diode([-current for current in CURRENTS], voltages, 27.0)
    garbled = np.array(voltages)
    garbled[3] = np.nan
    with pytest.raises(MeasurementError):
        model_params.fit_diode(CURRENTS, garbled, 27.0)


def test_diode_fit_fails_off_the_diode_law():
    voltages = np.linspace(0.1, 0.6, len(CURRENTS)) ** 2
    with pytest.raises(MeasurementError):
        model_params.fit_diode(CURRENTS, voltages, 27.0)


# COMMAND
def test_main_fails_without_the_corner(monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    assert model_params.main() == 1


# ZERO-CURRENT DETECTOR
def test_zcd_parameters_typical():
    assert model_params.zcd_parameters() == {"zcd": 1, "tzcd": 40e-9, "tblank": 50e-9}
    assert model_params.zcd_parameters({"tzcd": 150e-9, "tblank": 20e-9})["tzcd"] == 150e-9


@pytest.mark.parametrize("values", [{"tzcd": 5e-9, "tblank": 50e-9}, {"tzcd": 40e-6, "tblank": 50e-9},
                                    {"tzcd": 40e-9, "tblank": 0.5e-6}, {"tzcd": 40e-9},
                                    {"tzcd": "40n", "tblank": 50e-9}, {"tzcd": float("nan"), "tblank": 50e-9},
                                    {"tzcd": True, "tblank": 50e-9}])
def test_zcd_parameters_out_of_range_missing_or_garbled(values):
    with pytest.raises(MeasurementError):
        model_params.zcd_parameters(values)
