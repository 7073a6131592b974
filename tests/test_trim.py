import numpy as np
import pytest

import trim
from waveform import MeasurementError


def gate_record(rises, stop, width=0.5e-6, step=0.1e-6):
    time = np.arange(0.0, stop, step)
    gate = np.zeros_like(time)
    for rise in rises:
        gate[(time >= rise) & (time < rise + width)] = 3.6
    return time, gate


def regulation_window(time, gate, vdd):
    """First and last start of the regulation periods that trim.regulation_pulses finds."""
    regulation = trim.regulation_pulses(time, gate, vdd)
    return regulation[0][0], regulation[-1][0]


def test_regulation_window_skips_the_startup_burst():
    burst = [10e-6 + k * 3e-6 for k in range(20)]
    regulation = [300e-6 + k * 100e-6 for k in range(4)]
    time, gate = gate_record(burst + regulation, 700e-6)
    start, stop = regulation_window(time, gate, 3.6)
    assert start == pytest.approx(300e-6, abs=0.2e-6)
    assert stop == pytest.approx(600e-6, abs=0.2e-6)


def test_regulation_window_counts_a_double_pulse_as_one_period():
    rises = [10e-6, 13e-6, 300e-6, 400e-6, 403e-6, 500e-6, 600e-6]
    time, gate = gate_record(rises, 700e-6)
    assert regulation_window(time, gate, 3.6) == pytest.approx((300e-6, 600e-6), abs=0.2e-6)


def test_regulation_window_fails_with_too_few_periods():
    time, gate = gate_record([10e-6, 300e-6, 400e-6, 500e-6], 700e-6)
    with pytest.raises(MeasurementError):
        regulation_window(time, gate, 3.6)


def test_regulation_window_fails_with_no_gate_edge():
    time, gate = gate_record([], 700e-6)
    with pytest.raises(MeasurementError):
        regulation_window(time, gate, 3.6)


def test_pick_code_sign_and_clamp():
    assert trim.pick_code(2.0, 0.67) == 5
    assert trim.pick_code(-2.0, 0.67) == 11
    assert trim.pick_code(0.2, 0.67) == 8
    assert trim.pick_code(-40.0, 0.67) == 15
    assert trim.pick_code(40.0, 0.67) == 0


def test_worst_error_in_both_orders():
    assert trim.worst_error([45e-3, 52e-3], 50e-3) == pytest.approx(-10.0)
    assert trim.worst_error([52e-3, 45e-3], 50e-3) == pytest.approx(-10.0)
    assert trim.worst_error([56e-3, 48e-3], 50e-3) == pytest.approx(12.0)
    with pytest.raises(MeasurementError):
        trim.worst_error([], 50e-3)


def test_spice_numbers_and_garbled_conditions():
    assert trim.spice_number("100u") == pytest.approx(100e-6)
    assert trim.spice_number("4.7meg") == pytest.approx(4.7e6)
    assert trim.spice_number("1e-5") == pytest.approx(1e-5)
    assert trim.spice_number("100u") == 100e-6
    assert trim.spice_number("1.2") == 1.2
    good = {"SIGNOFF_VDD": "2.7", "SIGNOFF_TEMP": "-40", "SIGNOFF_VCCD": "1.62", "SIGNOFF_ILOAD": "10u"}
    assert trim.corner_conditions(good)["iload"] == pytest.approx(10e-6)
    with pytest.raises(MeasurementError):
        trim.corner_conditions({**good, "SIGNOFF_VDD": "two"})
    with pytest.raises(MeasurementError):
        trim.corner_conditions({"SIGNOFF_TEMP": "27"})


def test_pulse_charge_matches_the_pulse_rate():
    # 9 V, 100 uA, VIN 3.6 V: about 10 kHz
    assert 100e-6 / trim.pulse_charge(3.6, 9.0, 50e-3) == pytest.approx(9.87e3, rel=0.01)


# START AND STOP

def test_expected_output_from_the_divider_ratio():
    # 9 V over 1.2 V: a ratio of 7.5
    assert trim.expected_from_ratio(9.0, 1.2, 1.2) == pytest.approx(9.0)
    # VFB reads 1% low, so the loop settles 1% high
    assert trim.expected_from_ratio(9.0, 1.188, 1.2) == pytest.approx(9.0909, rel=1e-4)
    assert trim.expected_from_ratio(6.0, 1.2, 1.17) == pytest.approx(5.85)
    for garbled in ((9.0, 0.0, 1.2), (9.0, 9.5, 1.2), (0.0, 1.2, 1.2), (9.0, 1.2, -1.2)):
        with pytest.raises(MeasurementError):
            trim.expected_from_ratio(*garbled)


def ratio_record(vfb_end, step, vout=9.27, stop=7e-6, gate_high=()):
    """A ratio read: VFB starts step above vfb_end at enable (1 us) and settles with a 1 us time
    constant, VOUT and VREF hold, and the gate is high over the given spans."""
    time = np.linspace(0.0, stop, 701)
    vfb = vfb_end + step * np.exp(-np.maximum(time - 1e-6, 0.0) / 1e-6)
    gate = np.zeros_like(time)
    for start, end in gate_high:
        gate[(time >= start) & (time < end)] = 3.6
    return {"time": time, "vout": np.full_like(time, vout), "vfb": vfb, "vref": np.full_like(time, 1.2),
            "gate": gate}


def test_ratio_read_takes_the_settled_divider():
    # 9.27 V over 1.236 V settled: the comparator trips at 9.0 V
    assert trim.settled_ratio_output(ratio_record(1.236, 0.0), 3.6) == pytest.approx(9.0, rel=1e-9)
    # 1% low on VFB gives 1% more output
    assert trim.settled_ratio_output(ratio_record(1.2236, 0.0), 3.6) == pytest.approx(9.0909, rel=1e-4)
    # 72.5 mV at enable leaves 0.025% of change over the last 1 us, half the bound, from either side
    for step in (0.0725, -0.0725):
        assert trim.settled_ratio_output(ratio_record(1.236, step), 3.6) == pytest.approx(9.0, rel=5e-4)


def test_ratio_read_fails_while_the_divider_settles_or_a_pulse_runs():
    # 290 mV at enable leaves 0.1% of change over the last 1 us, twice the bound, from either side
    for step in (0.29, -0.29):
        with pytest.raises(MeasurementError):
            trim.settled_ratio_output(ratio_record(1.236, step), 3.6)
    with pytest.raises(MeasurementError):
        trim.settled_ratio_output(ratio_record(1.236, 0.0, gate_high=[(5e-6, 5.5e-6)]), 3.6)
    # a gate at 1 V is no pulse at VIN 3.6 V
    low_gate = ratio_record(1.236, 0.0)
    low_gate["gate"][:] = 1.0
    assert trim.settled_ratio_output(low_gate, 3.6) == pytest.approx(9.0, rel=1e-9)


def test_ratio_read_fails_on_a_short_or_garbled_record():
    with pytest.raises(MeasurementError):
        trim.settled_ratio_output(ratio_record(1.236, 0.0, stop=0.5e-6), 3.6)
    with pytest.raises(MeasurementError):
        trim.settled_ratio_output(ratio_record(-1.0, 0.0), 3.6)
    with pytest.raises(KeyError):
        trim.settled_ratio_output({key: value for key, value in ratio_record(1.236, 0.0).items()
                                   if key != "vfb"}, 3.6)


def test_expected_start_below_and_above_in_both_ranges():
    # expected 9.09 V at the 9 V setpoint, 0.6% below: 9.03546 V, +0.394%
    assert trim.expected_start_pct(9.0, 9.09, 0.6) == pytest.approx(0.394, abs=1e-3)
    assert trim.expected_start_pct(9.0, 9.09, -0.6) == pytest.approx(1.606, abs=1e-3)
    # expected 5.94 V at 6 V, 0.4% below: 5.91624 V, -1.396%
    assert trim.expected_start_pct(6.0, 5.94, 0.4) == pytest.approx(-1.396, abs=1e-3)
    # 6 V at VIN 4.2 V: 55 mA pulses of 32.3 nC step 470 nF by 68.75 mV, 1.146% of 6 V
    hot = {"vdd": 4.2, "vset": 6.0}
    assert trim.ripple_pct(hot) == pytest.approx(1.1458, rel=1e-3)
    # expected mean 5.94 V: start 0.573% + 0.3% below it, top 0.3% above it
    start, high = trim.trimmed_span(hot, 5.94)
    assert start == pytest.approx(100 * (5.94 * (1 - 0.008733) - 6) / 6, abs=2e-3)
    assert high == pytest.approx(100 * (5.94 * 1.003 - 6) / 6, abs=1e-6)
    # at 9 V and VIN 3.6 V the ripple is 0.290%, so the start lies closer
    assert trim.ripple_pct({"vdd": 3.6, "vset": 9.0}) == pytest.approx(0.2898, rel=1e-3)


class FakeSearch:
    """Stands in for the ngspice session: a divider that predicts expected volts at code 8 and
    0.67% more a code, and transients whose regulation is given in order."""

    def __init__(self, expected=9.09, regulations=()):
        self.expected = expected
        self.regulations = list(regulations)
        self.runs = []
        self.restarts = 0
        self.periods = {}

    def expected_vout(self, conditions, codes):
        return self.expected * (1 + 0.0067 * (codes["vout"] - 8))

    def run(self, conditions, codes, start_pct, high_pct, periods=trim.SHORT_PERIODS):
        self.runs.append((start_pct, high_pct, periods))
        return self.regulations.pop(0)

    regulated = trim.Search.regulated


def test_untrimmed_span_from_the_ratio_or_forced():
    corner = {"vset": 9.0}
    start, high = trim.untrimmed_span(FakeSearch(9.09), corner, None)
    assert (start, high) == pytest.approx((0.394, 1.606), abs=1e-3)
    assert trim.untrimmed_span(FakeSearch(9.09), corner, -8.0) == (-8.0, trim.RESTART_DROP_PCT)


def test_trimmed_output_follows_the_code_ratio():
    search = FakeSearch(9.0)
    assert trim.trimmed_vout(search, {"vset": 9.0}, 9.1, 8) == 9.1
    # code 6: two steps down
    assert trim.trimmed_vout(search, {"vset": 9.0}, 9.1, 6) == pytest.approx(9.1 * (1 - 0.0134) / 1.0, rel=1e-9)


def judged(record):
    """Regulation of a fake record: the record itself, or the error it stands for."""
    if isinstance(record, Exception):
        raise record
    return record


def test_nominal_code_reuses_the_untrimmed_run(monkeypatch):
    monkeypatch.setattr(trim, "regulation", judged)
    tt = dict(trim.TYPICAL)
    # typical error 0.1%: code 8, so the untrimmed run is the trimmed one
    search = FakeSearch(regulations=[{"vout": 9.009}])
    result = trim.trim_vout(search, tt)
    assert result["trim_vout_code"] == 8 and result["vout_trim_err_pct"] == pytest.approx(0.1)
    assert len(search.runs) == 1
    # typical error +1.4%: code 6 and a second transient
    search = FakeSearch(regulations=[{"vout": 9.126}, {"vout": 9.004}])
    result = trim.trim_vout(search, tt)
    assert result["trim_vout_code"] == 6 and result["vout_trim_err_pct"] == pytest.approx(0.0444, abs=1e-3)
    assert len(search.runs) == 2
    # the peak search alike
    monkeypatch.setattr(trim, "peak_errors", lambda record, regulated, target: (regulated["ipk"], regulated["ipk"]))
    search = FakeSearch(regulations=[{"vout": 9.0, "ipk": 1.0}])
    result = trim.trim_peak(search, tt)
    assert result["trim_peak_code"] == 8 and result["ipk_trim_err_pct"] == 1.0 and len(search.runs) == 1
    search = FakeSearch(regulations=[{"vout": 9.0, "ipk": -7.0}, {"vout": 9.0, "ipk": -0.8}])
    result = trim.trim_peak(search, tt)
    assert result["trim_peak_code"] == 10 and result["ipk_trim_err_pct"] == -0.8 and len(search.runs) == 2


def test_restart_from_lower_once_a_run_starts_high(monkeypatch):
    monkeypatch.setattr(trim, "regulation", judged)
    search = FakeSearch(regulations=[trim.StartedHigh("no start-up burst after enable"), {"vout": 9.0}])
    record, regulated = search.regulated({"vset": 9.0}, {"vout": 8, "peak": 8}, 0.4, 1.6)
    assert regulated == {"vout": 9.0}
    assert [run[:2] for run in search.runs] == [(0.4, 1.6), (0.4 - trim.RESTART_DROP_PCT, 1.6)]
    assert search.restarts == 1


def test_no_restart_for_a_sound_run_and_no_second_restart(monkeypatch):
    monkeypatch.setattr(trim, "regulation", judged)
    search = FakeSearch(regulations=[{"vout": 9.0}])
    assert search.regulated({"vset": 9.0}, {"vout": 8, "peak": 8}, 0.4, 1.6)[1] == {"vout": 9.0}
    assert search.restarts == 0
    high = trim.StartedHigh("started at 9.1 V, not below regulation (9.05 V)")
    search = FakeSearch(regulations=[high, high])
    with pytest.raises(trim.StartedHigh):
        search.regulated({"vset": 9.0}, {"vout": 8, "peak": 8}, 0.4, 1.6)
    # a failure of another kind is not a reason to run again
    search = FakeSearch(regulations=[MeasurementError("a divider node reached 1618 V"), {"vout": 9.0}])
    with pytest.raises(MeasurementError):
        search.regulated({"vset": 9.0}, {"vout": 8, "peak": 8}, 0.4, 1.6)
    assert len(search.runs) == 1


def test_a_short_record_runs_once_more_for_double_pulses(monkeypatch):
    monkeypatch.setattr(trim, "regulation", judged)
    short = trim.ShortRecord("2 whole regulation periods, need 3")
    search = FakeSearch(regulations=[short, {"vout": 6.0}])
    assert search.regulated({"vset": 6.0}, {"vout": 7, "peak": 8}, -0.9, 0.3)[1] == {"vout": 6.0}
    assert search.runs == [(-0.9, 0.3, 4.25), (-0.9, 0.3, trim.LONG_PERIODS)]
    assert trim.LONG_PERIODS == 8.25 and search.restarts == 1
    search = FakeSearch(regulations=[short, short])
    with pytest.raises(trim.ShortRecord):
        search.regulated({"vset": 6.0}, {"vout": 7, "peak": 8}, -0.9, 0.3)
    # started high and then short: lowered once, then lengthened once
    high = trim.StartedHigh("no start-up burst after enable")
    search = FakeSearch(regulations=[high, short, {"vout": 6.0}])
    search.regulated({"vset": 6.0}, {"vout": 8, "peak": 8}, 0.2, 0.8)
    assert search.runs == [(0.2, 0.8, 4.25), (0.2 - trim.RESTART_DROP_PCT, 0.8, 4.25),
                           (0.2 - trim.RESTART_DROP_PCT, 0.8, trim.LONG_PERIODS)]


def test_later_runs_at_a_setpoint_with_double_pulses_start_long(monkeypatch):
    monkeypatch.setattr(trim, "regulation", judged)
    short = trim.ShortRecord("2 whole regulation periods, need 3")
    search = FakeSearch(regulations=[short, {"vout": 6.0}, {"vout": 6.02}, {"vout": 9.0}])
    search.regulated({"vset": 6.0}, {"vout": 8, "peak": 8}, -0.9, 0.3)
    search.regulated({"vset": 6.0}, {"vout": 7, "peak": 8}, -0.5, 0.3)
    search.regulated({"vset": 9.0}, {"vout": 8, "peak": 8}, -0.5, 0.3)
    assert [run[2] for run in search.runs] == [4.25, trim.LONG_PERIODS, trim.LONG_PERIODS, 4.25]
    assert search.restarts == 1
    # a long run that is still short fails at once
    search = FakeSearch(regulations=[short, {"vout": 6.0}, short])
    search.regulated({"vset": 6.0}, {"vout": 8, "peak": 8}, -0.9, 0.3)
    with pytest.raises(trim.ShortRecord):
        search.regulated({"vset": 6.0}, {"vout": 7, "peak": 8}, -0.5, 0.3)
    assert len(search.runs) == 3


def test_stop_time_at_100u_and_10u():
    # 37 burst pulses of 3.689 us at most, then 4.25 periods of 129.6 us at 55 mA, after 11 us
    tt = {"vdd": 3.6, "vset": 9.0, "iload": 100e-6}
    assert trim.stop_time(tt, -3.5, 3.0) == pytest.approx(698.5e-6, rel=1e-3)
    # 35 burst pulses, periods ten times longer
    assert trim.stop_time({**tt, "iload": 10e-6}, -3.5, 3.0) == pytest.approx(5652e-6, rel=1e-3)


def test_stop_time_fails_when_the_load_outruns_a_burst():
    with pytest.raises(MeasurementError):
        trim.stop_time({"vdd": 3.6, "vset": 9.0, "iload": 10e-3}, -3.5, 3.0)


def test_typical_measurement_reused_only_at_the_typical_conditions():
    assert trim.typical_for(dict(trim.TYPICAL)) is None
    assert trim.typical_for({**trim.TYPICAL, "vref": 1.17}) is None
    assert trim.typical_for({**trim.TYPICAL, "iload": 10e-6}) == trim.TYPICAL
    tt = {"SIGNOFF_VDD": "3.6", "SIGNOFF_TEMP": "27", "SIGNOFF_VCCD": "1.8", "SIGNOFF_VSET": "9.0",
          "SIGNOFF_ILOAD": "100u"}
    assert trim.typical_for(trim.corner_conditions(tt)) is None
    ss_cold = {**trim.TYPICAL, "vdd": 2.7, "temp": -40.0, "vccd": 1.62, "vref": 1.17}
    assert trim.typical_for(ss_cold) == {**trim.TYPICAL, "vref": 1.17}


# REGULATION

def regulation_record(rises, vout_start, stop=700e-6, double_peak=40e-3):
    """VOUT climbing from vout_start through a burst to 9 V, then regulating; 50 mA pulses, and
    double_peak in a pulse that follows another within the burst gap."""
    time, gate = gate_record(rises, stop)
    vout = np.where(time < 100e-6, vout_start + (9.0 - vout_start) * time / 100e-6, 9.0)
    vout = vout + 0.01 * np.sin(2 * np.pi * time / 100e-6)
    current = np.zeros_like(time)
    for k, rise in enumerate(rises):
        peak = double_peak if k and rise - rises[k - 1] < trim.BURST_GAP else 50e-3
        current[(time >= rise) & (time < rise + 0.5e-6)] = peak
    return {"time": time, "gate": gate, "vout": vout, "cell": np.full_like(time, 3.6), "i_ind": current}


def test_regulation_takes_the_pulses_from_idle():
    rises = [6e-6 + k * 3e-6 for k in range(10)] + [300e-6, 400e-6, 403e-6, 500e-6, 600e-6]
    result = trim.regulation(regulation_record(rises, 8.7))
    assert [rise for rise, _ in result["isolated"]] == pytest.approx([300e-6, 400e-6, 500e-6, 600e-6], abs=0.2e-6)
    assert result["vout"] == pytest.approx(9.0, abs=1e-4)
    assert trim.peak_errors(regulation_record(rises, 8.7), result, 48e-3) == pytest.approx((100 / 24, 100 / 24))


def test_regulation_fails_when_started_above():
    rises = [6e-6, 300e-6, 400e-6, 500e-6, 600e-6]
    with pytest.raises(trim.StartedHigh, match="not below regulation"):
        trim.regulation(regulation_record(rises, 9.2))


def test_regulation_fails_without_a_startup_burst():
    rises = [40e-6, 300e-6, 400e-6, 500e-6, 600e-6]
    with pytest.raises(trim.StartedHigh, match="start-up burst"):
        trim.regulation(regulation_record(rises, 8.7))


def test_regulation_fails_with_no_gate_edge_after_the_burst():
    rises = [6e-6 + k * 3e-6 for k in range(10)]
    with pytest.raises(MeasurementError):
        trim.regulation(regulation_record(rises, 8.7))


def test_divider_check_passes_a_sound_record_and_fails_a_jump():
    sound = {"divider_max": np.array([7.0, 7.1, 6.9])}
    trim.check_divider(sound, 9.0)
    with pytest.raises(MeasurementError):
        trim.check_divider({"divider_max": np.array([7.0, 1618.0, 7.0])}, 9.0)
    with pytest.raises(MeasurementError):
        trim.check_divider({"divider_max": np.array([7.0, -1260.0])}, 9.0)



def test_stop_time_shortens_with_the_schottky_leakage():
    # 6 V at ff_hot, 10 uA: the 21 uA that the Schottky leaks at 85 C makes the periods 3.1 times shorter
    hot = {"vdd": 4.2, "vset": 6.0, "iload": 10e-6}
    alone = trim.stop_time(hot, -0.5, 0.7)
    leaking = trim.stop_time(hot, -0.5, 0.7, 21e-6)
    period = trim.pulse_charge(4.2, 6.0 * 0.995, 55e-3)
    assert alone - leaking == pytest.approx(period * (1 / 10e-6 - 1 / 31e-6) * 4.25, rel=1e-6)
    assert trim.stop_time(hot, -0.5, 0.7, 0.0) == alone
