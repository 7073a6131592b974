import numpy as np
import pytest

import trim
from waveform import MeasurementError

# REGULATION RECORDS

PERIOD = 100e-6


def regulation_record(rises, stop=700e-6, vout_start=9.0, peaks=None, bumps=None, step=0.1e-6):
    """Gate pulses of 0.5 us at rises, each with a peak (50 mA unless given), and VOUT that moves
    from vout_start to 9 V over the first 100 us and then ripples by 10 mV with PERIOD, so that it
    is 9 V at every multiple of PERIOD. bumps maps a period start to a half sine of 3 mV over the
    next PERIOD, which lifts that period's mean by 1.9 mV."""
    time = np.arange(0.0, stop, step)
    gate = np.zeros_like(time)
    current = np.zeros_like(time)
    for k, rise in enumerate(rises):
        on = (time >= rise) & (time < rise + 0.5e-6)
        gate[on] = 3.6
        current[on] = 50e-3 if peaks is None else peaks[k]
    vout = np.where(time < 100e-6, vout_start + (9.0 - vout_start) * time / 100e-6, 9.0)
    vout = vout + 0.01 * np.sin(2 * np.pi * time / PERIOD)
    for start in (bumps or ()):
        inside = (time >= start) & (time <= start + PERIOD)
        vout[inside] += 0.003 * np.sin(np.pi * (time[inside] - start) / PERIOD)
    return {"time": time, "gate": gate, "vout": vout, "cell": np.full_like(time, 3.6), "i_ind": current}


def window(record):
    return [rise for rise, _ in trim.regulation_window(record, 9.0)]


BURST = [6e-6 + k * 3e-6 for k in range(10)]


def test_window_skips_the_startup_burst():
    record = regulation_record(BURST + [300e-6, 400e-6, 500e-6, 600e-6], vout_start=8.7)
    assert window(record) == pytest.approx([300e-6, 400e-6, 500e-6, 600e-6], abs=0.2e-6)
    result = trim.regulation(record, 9.0)
    assert result["vout"] == pytest.approx(9.0, abs=1e-5)
    assert result["trip"] == pytest.approx(9.0, abs=1e-4)
    assert result["peak"] == pytest.approx(50e-3)
    assert result["period"] == pytest.approx(100e-6, rel=1e-3)


def test_window_from_above_starts_at_the_first_crossing():
    record = regulation_record([300e-6, 400e-6, 500e-6], stop=560e-6, vout_start=9.05)
    assert window(record) == pytest.approx([300e-6, 400e-6, 500e-6], abs=0.2e-6)
    assert trim.regulation(record, 9.0)["vout"] == pytest.approx(9.0, abs=1e-5)


def test_window_needs_two_whole_periods():
    with pytest.raises(trim.ShortRecord) as short:
        trim.regulation(regulation_record([300e-6, 400e-6], stop=460e-6, vout_start=9.05), 9.0)
    assert not short.value.double_pulses
    with pytest.raises(trim.ShortRecord):
        trim.regulation(regulation_record(BURST, vout_start=8.7), 9.0)
    with pytest.raises(trim.ShortRecord):
        trim.regulation(regulation_record([]), 9.0)


def test_window_counts_a_double_pulse_as_one_period():
    rises = BURST + [300e-6, 400e-6, 403e-6, 500e-6, 600e-6]
    assert window(regulation_record(rises, vout_start=8.7)) == pytest.approx([300e-6, 400e-6, 500e-6, 600e-6],
                                                                            abs=0.2e-6)


def test_window_drops_a_first_period_that_differs():
    rises = [300e-6, 400e-6, 500e-6, 600e-6]
    # first pulse 1% low
    low_first = regulation_record(rises, vout_start=9.05, peaks=[49.5e-3, 50e-3, 50e-3, 50e-3])
    assert window(low_first) == pytest.approx(rises[1:], abs=0.2e-6)
    # first period's mean 1.9 mV high
    high_mean = regulation_record(rises, vout_start=9.05, bumps=[300e-6])
    assert window(high_mean) == pytest.approx(rises[1:], abs=0.2e-6)
    # a late start-up pulse from 8.98 V, not from the trip level
    late = regulation_record([20e-6] + rises[1:], vout_start=8.9)
    late["vout"][late["time"] < 100e-6] = 8.98
    assert window(late) == pytest.approx(rises[1:], abs=0.2e-6)


def test_window_of_periods_that_disagree_needs_three():
    rises = [300e-6, 400e-6, 403e-6, 500e-6, 600e-6]
    # the first period holds a double pulse and a mean 1.9 mV high, the last one a low pulse
    peaks = [50e-3, 50e-3, 40e-3, 50e-3, 49.5e-3]
    mixed = regulation_record(rises, vout_start=9.05, peaks=peaks, bumps=[300e-6])
    assert window(mixed) == pytest.approx([300e-6, 400e-6, 500e-6, 600e-6], abs=0.2e-6)
    short = regulation_record(rises[:4], stop=560e-6, vout_start=9.05, peaks=peaks[:4], bumps=[300e-6])
    with pytest.raises(trim.ShortRecord) as error:
        trim.regulation(short, 9.0)
    assert error.value.double_pulses
    # the other order: the last period is the one that differs
    late = regulation_record(rises[:4], stop=560e-6, vout_start=9.05, bumps=[400e-6])
    with pytest.raises(trim.ShortRecord):
        trim.regulation(late, 9.0)


def test_steady_in_both_orders():
    steady = [(9.0, 9.01, 50e-3), (9.0, 9.01, 50e-3), (9.0, None, 50e-3)]
    assert trim.steady(steady, 9.0)
    for k in range(3):
        crossing = list(steady)
        crossing[k] = (9.005, *crossing[k][1:])
        assert not trim.steady(crossing, 9.0)
        peak = list(steady)
        peak[k] = (*peak[k][:2], 49.7e-3)
        assert not trim.steady(peak, 9.0)
    for k in range(2):
        mean = list(steady)
        mean[k] = (9.0, 9.0111, 50e-3)
        assert not trim.steady(mean, 9.0)
    # within the tolerances: 4 mV at the starts, 0.8 mV on the means, 0.4% on the peaks
    assert trim.steady([(9.0, 9.01, 50e-3), (9.004, 9.0108, 50.2e-3), (9.0, None, 50e-3)], 9.0)


def test_burst_sizes():
    pairs = [(t, t + 0.5e-6) for t in [6e-6, 9e-6, 12e-6, 300e-6, 400e-6, 403e-6]]
    assert trim.burst_sizes(pairs) == [3, 1, 2]
    assert [rise for rise, _ in trim.bursts(pairs)] == [6e-6, 300e-6, 400e-6]
    assert trim.burst_sizes([]) == []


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


def test_pulse_charge_matches_the_pulse_rate():
    # 9 V, 100 uA, VIN 3.6 V: about 10 kHz
    assert 100e-6 / trim.pulse_charge(3.6, 9.0, 50e-3) == pytest.approx(9.87e3, rel=0.01)


# PLANS AND STOP TIME

TT = {"vdd": 3.6, "temp": 27.0, "vccd": 1.8, "vset": 9.0, "iload": 100e-6, "vref": 1.2}
NOMINAL = {"vout": 8, "peak": 8}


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


def test_stop_time_from_the_middle_of_the_band():
    # periods of 123.4 us (55 mA from 8.96 V), a decay of 188 us from 9.0 V to 8.96 V, longer than
    # a burst of three 3.664 us pulses and one period; then two periods and the spare, after 11 us
    plan = trim.Plan(9.0, 8.96, 9.04, 45e-3, 55e-3)
    assert trim.stop_time(TT, plan) == pytest.approx(11e-6 + 188e-6 + 2 * 123.42e-6 + 5e-6, rel=1e-3)
    # from below the band a burst and one period come first: 15 pulses of 3.680 us from 8.8 V to 9.04 V
    below = trim.Plan(8.8, 8.96, 9.04, 45e-3, 55e-3)
    assert trim.stop_time(TT, below) == pytest.approx(11e-6 + 15 * 3.680e-6 + 3 * 123.42e-6 + 5e-6, rel=1e-3)
    # at 10 uA the periods are ten times longer; the charge factor scales them
    light = {**TT, "iload": 10e-6}
    assert trim.stop_time(light, plan) == pytest.approx(11e-6 + 1880e-6 + 2 * 1234.2e-6 + 5e-6, rel=1e-3)
    half = trim.Plan(9.0, 8.96, 9.04, 45e-3, 55e-3, charge=0.5, periods=4)
    assert trim.stop_time(light, half) == pytest.approx(11e-6 + 1880e-6 + 4 * 617.1e-6 + 5e-6, rel=1e-3)


def test_stop_time_counts_a_burst_within_the_hysteresis():
    # from 9.045 V, within 0.17% above the band's top, the comparator may come up asserted: one
    # pulse of 3.660 us and a period of 121.83 us (55 mA from 9.035 V) outlast the 47 us decay
    within = trim.Plan(9.045, 9.035, 9.04, 45e-3, 55e-3)
    assert trim.stop_time(TT, within) == pytest.approx(11e-6 + 3.660e-6 + 3 * 121.83e-6 + 5e-6, rel=1e-3)
    # from 9.06 V only the decay of 470 nF by 25 mV at 100 uA
    above = trim.Plan(9.06, 9.035, 9.04, 45e-3, 55e-3)
    assert trim.stop_time(TT, above) == pytest.approx(11e-6 + 117.5e-6 + 2 * 121.83e-6 + 5e-6, rel=1e-3)


def test_stop_time_shortens_with_the_drain():
    # 6 V at ff_hot, 10 uA: the 21 uA that the Schottky leaks at 85 C makes the periods 3.1 times shorter
    hot = {"vdd": 4.2, "vset": 6.0, "iload": 10e-6}
    plan = trim.Plan(6.0, 5.97, 6.03, 45e-3, 55e-3)
    alone = trim.stop_time(hot, plan)
    leaking = trim.stop_time(hot, plan, 21e-6)
    # a one-pulse burst and one period outlast the decay, then two periods
    period = trim.pulse_charge(4.2, 5.97, 55e-3)
    assert alone - leaking == pytest.approx(3 * period * (1 / 10e-6 - 1 / 31e-6), rel=1e-6)
    assert trim.stop_time(hot, plan, 0.0) == alone


def test_stop_time_fails_when_the_load_outruns_a_burst():
    with pytest.raises(MeasurementError):
        trim.stop_time({**TT, "iload": 10e-3}, trim.Plan(8.8, 8.96, 9.04, 45e-3, 55e-3))


def test_plan_before_any_transient():
    plan = trim.plan_for(TT, NOMINAL, 9.05, drain=1e-6)
    assert plan.start == 9.05
    assert (plan.trip_low, plan.trip_high) == pytest.approx((9.05 * 0.995, 9.05 * 1.005))
    assert (plan.ipk_low, plan.ipk_high) == pytest.approx((45e-3, 55e-3))
    assert plan.charge == 1.0 and plan.periods == trim.WINDOW_PERIODS
    forced = trim.plan_for(TT, NOMINAL, 9.05, forced_pct=-4.0)
    assert forced.start == pytest.approx(8.64)
    assert forced.trip_low == plan.trip_low


def test_plan_from_a_known_and_a_carried_regulation():
    known = trim.Known(offset=0.998, peak=52e-3, peak_code=8, charge=0.95)
    # same conditions, trim_vout moved: the band is 0.03% either side of the measured level, and
    # the start lies 0.17% of hysteresis and 25 us of fall above it (101 uA on 470 nF: 5.37 mV)
    same = trim.plan_for(TT, {"vout": 6, "peak": 8}, 8.9, known=known, drain=1e-6)
    trip = 8.9 * 0.998
    assert (same.trip_low, same.trip_high) == pytest.approx((trip * 0.9997, trip * 1.0003))
    assert same.start == pytest.approx(trip * 1.0003 * 1.0017 + 5.372e-3, rel=1e-6)
    assert (same.ipk_low, same.ipk_high) == pytest.approx((52e-3 * 0.98, 52e-3 * 1.02))
    assert same.charge == 0.95
    # trim_peak moved by -2 codes: 6.25% less, and 1% more spread
    peak = trim.plan_for(TT, {"vout": 8, "peak": 6}, 8.9, known=known)
    assert (peak.ipk_low, peak.ipk_high) == pytest.approx((52e-3 * 0.9375 * 0.97, 52e-3 * 0.9375 * 1.03))
    # carried from other conditions: wider bands
    carried = trim.plan_for(TT, NOMINAL, 8.9, carried=known)
    assert (carried.trip_low, carried.trip_high) == pytest.approx((trip * 0.9985, trip * 1.0015))
    assert (carried.ipk_low, carried.ipk_high) == pytest.approx((52e-3 * 0.95, 52e-3 * 1.05))
    # a known regulation wins over a carried one
    other = trim.Known(offset=1.01, peak=48e-3, peak_code=8, charge=1.0)
    assert trim.plan_for(TT, NOMINAL, 8.9, known=known, carried=other) == trim.plan_for(TT, NOMINAL, 8.9, known=known)


def test_fallback_plan_widens_every_band():
    plan = trim.Plan(9.0, 8.99, 9.01, 49e-3, 51e-3, charge=0.95)
    wide = trim.fallback_plan(plan, False)
    assert wide.start == 9.0
    assert (wide.trip_low, wide.trip_high) == pytest.approx((8.99 * 0.995, 9.01 * 1.005))
    assert (wide.ipk_low, wide.ipk_high) == pytest.approx((49e-3 * 0.9, 51e-3 * 1.1))
    assert wide.charge == 1.0 and wide.periods == trim.MIN_PERIODS
    assert trim.fallback_plan(plan, True).periods == trim.LONG_PERIODS
    assert trim.fallback_plan(trim.Plan(9.0, 8.99, 9.01, 49e-3, 51e-3, 1.05, trim.LONG_PERIODS), False).charge == 1.05
    assert trim.fallback_plan(trim.Plan(9.0, 8.99, 9.01, 49e-3, 51e-3, 1.05, trim.LONG_PERIODS), False).periods == 8


class FakeSearch:
    """Stands in for the ngspice session: a divider that predicts expected volts at code 8 and
    0.67% more a code, a drain of 1 uA, and transients whose regulation is given in order."""

    def __init__(self, expected=9.09, regulations=()):
        self.expected = expected
        self.regulations = list(regulations)
        self.runs = []
        self.restarts = 0
        self.periods = {}
        self.known = {}
        self.carried = None
        self.drain = {}

    def expected_vout(self, conditions, codes):
        self.drain[trim.leakage_key(conditions)] = 1e-6
        return self.expected * (1 + 0.0067 * (codes["vout"] - 8))

    def run(self, conditions, codes, plan):
        self.runs.append(plan)
        return self.regulations.pop(0)

    plan = trim.Search.plan
    learn = trim.Search.learn
    regulated = trim.Search.regulated


def judged(record, vset):
    """Regulation of a fake record: the record itself, or the error it stands for."""
    if isinstance(record, Exception):
        raise record
    return record


def regulated(vout, trip=9.0, peak=50e-3, period=100e-6, ipk=None):
    result = {"vout": vout, "trip": trip, "peak": peak, "period": period}
    return result if ipk is None else {**result, "ipk": ipk}


def test_learn_keeps_the_level_peak_and_charge(monkeypatch):
    monkeypatch.setattr(trim, "regulation", judged)
    search = FakeSearch(9.0, [regulated(9.01, trip=8.982, peak=52e-3, period=98e-6)])
    search.regulated(TT, NOMINAL)
    known = search.known[trim.condition_key(TT)]
    assert known.offset == pytest.approx(0.998)
    assert known.peak == 52e-3 and known.peak_code == 8
    # 98 us at 101 uA: 9.898 nC against 10.99 nC from the formula at 52 mA and 8.982 V
    assert known.charge == pytest.approx(98e-6 * 101e-6 / trim.pulse_charge(3.6, 8.982, 52e-3))
    assert known.charge == pytest.approx(0.9006, rel=1e-3)
    assert search.carried is known
    # the next plan at these conditions uses it
    assert search.plan(TT, {"vout": 7, "peak": 8}).trip_low == pytest.approx(9.0 * (1 - 0.0067) * 0.998 * 0.9997)


def test_nominal_code_reuses_the_untrimmed_run(monkeypatch):
    monkeypatch.setattr(trim, "regulation", judged)
    tt = dict(trim.TYPICAL)
    # typical error 0.1%: code 8, so the untrimmed run is the trimmed one
    search = FakeSearch(regulations=[regulated(9.009)])
    result = trim.trim_vout(search, tt)
    assert result["trim_vout_code"] == 8 and result["vout_trim_err_pct"] == pytest.approx(0.1)
    assert len(search.runs) == 1
    # typical error +1.4%: code 6 and a second transient, planned from the first
    search = FakeSearch(regulations=[regulated(9.126), regulated(9.004)])
    result = trim.trim_vout(search, tt)
    assert result["trim_vout_code"] == 6 and result["vout_trim_err_pct"] == pytest.approx(0.0444, abs=1e-3)
    assert len(search.runs) == 2 and search.runs[1].trip_high - search.runs[1].trip_low < 0.01
    # the peak search alike
    monkeypatch.setattr(trim, "peak_errors", lambda record, result, target: (result["ipk"], result["ipk"]))
    search = FakeSearch(regulations=[regulated(9.0, ipk=1.0)])
    result = trim.trim_peak(search, tt)
    assert result["trim_peak_code"] == 8 and result["ipk_trim_err_pct"] == 1.0 and len(search.runs) == 1
    search = FakeSearch(regulations=[regulated(9.0, ipk=-7.0), regulated(9.0, ipk=-0.8)])
    result = trim.trim_peak(search, tt)
    assert result["trim_peak_code"] == 10 and result["ipk_trim_err_pct"] == -0.8 and len(search.runs) == 2
    assert search.runs[1].ipk_high == pytest.approx(50e-3 * 1.0625 * 1.03)


def test_typical_transient_carries_the_corner_level(monkeypatch):
    monkeypatch.setattr(trim, "regulation", judged)
    cold = {**TT, "vdd": 2.7, "temp": -40.0, "vccd": 1.62, "vset": 6.0, "iload": 10e-6}
    search = FakeSearch(6.0, [regulated(6.03, trip=6.012), regulated(9.03, trip=9.018), regulated(6.0)])
    trim.trim_vout(search, cold)
    untrimmed, typical = search.runs
    assert untrimmed.start == 6.0 and untrimmed.trip_high == pytest.approx(6.0 * 1.005)
    # the typical expected 6.0 V too, with the corner's offset of +0.2%
    assert (typical.trip_low, typical.trip_high) == pytest.approx((6.012 * 0.9985, 6.012 * 1.0015))
    # code 8 - round(0.333 / 0.67) = 8: no trimmed run
    assert len(search.regulations) == 1


def test_a_short_record_runs_once_more_from_the_fallback(monkeypatch):
    monkeypatch.setattr(trim, "regulation", judged)
    short = trim.ShortRecord("1 whole regulation periods")
    search = FakeSearch(9.0, [short, regulated(9.0)])
    assert search.regulated(TT, NOMINAL)[1]["vout"] == 9.0
    first, second = search.runs
    assert second == trim.fallback_plan(first, False)
    assert search.restarts == 1 and search.periods == {}
    search = FakeSearch(9.0, [short, short])
    with pytest.raises(trim.ShortRecord):
        search.regulated(TT, NOMINAL)
    assert len(search.runs) == 2
    # a failure of another kind is not a reason to run again
    search = FakeSearch(9.0, [MeasurementError("a divider node reached 1618 V"), regulated(9.0)])
    with pytest.raises(MeasurementError):
        search.regulated(TT, NOMINAL)
    assert len(search.runs) == 1 and search.restarts == 0


def test_later_runs_at_a_setpoint_with_double_pulses_plan_long(monkeypatch):
    monkeypatch.setattr(trim, "regulation", judged)
    double = trim.ShortRecord("1 whole regulation periods", double_pulses=True)
    six = {**TT, "vset": 6.0}
    search = FakeSearch(6.0, [double, regulated(6.0, trip=6.0), regulated(6.02, trip=6.0), regulated(9.0)])
    search.regulated(six, NOMINAL)
    search.regulated(six, {"vout": 7, "peak": 8})
    search.regulated(TT, NOMINAL)
    assert [plan.periods for plan in search.runs] == [2, trim.LONG_PERIODS, trim.LONG_PERIODS, 2]
    assert search.restarts == 1


def test_typical_measurement_reused_only_at_the_typical_conditions():
    assert trim.typical_for(dict(trim.TYPICAL)) is None
    assert trim.typical_for({**trim.TYPICAL, "vref": 1.17}) is None
    assert trim.typical_for({**trim.TYPICAL, "iload": 10e-6}) == trim.TYPICAL
    tt = {"SIGNOFF_VDD": "3.6", "SIGNOFF_TEMP": "27", "SIGNOFF_VCCD": "1.8", "SIGNOFF_VSET": "9.0",
          "SIGNOFF_ILOAD": "100u"}
    assert trim.typical_for(trim.corner_conditions(tt)) is None
    ss_cold = {**trim.TYPICAL, "vdd": 2.7, "temp": -40.0, "vccd": 1.62, "vref": 1.17}
    assert trim.typical_for(ss_cold) == {**trim.TYPICAL, "vref": 1.17}


# DIVIDER

def test_divider_check_passes_a_sound_record_and_fails_a_jump():
    sound = {"divider_max": np.array([7.0, 7.1, 6.9])}
    trim.check_divider(sound, 9.0)
    with pytest.raises(MeasurementError):
        trim.check_divider({"divider_max": np.array([7.0, 1618.0, 7.0])}, 9.0)
    with pytest.raises(MeasurementError):
        trim.check_divider({"divider_max": np.array([7.0, -1260.0])}, 9.0)
