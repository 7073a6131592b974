import numpy as np
import pytest

import reference
from waveform import MeasurementError


def test_compare_finds_the_largest_peak_difference():
    peaks = np.array([49.0e-3, 49.4e-3, 50.0e-3])
    result = reference.compare(peaks, np.array([49.0e-3, 49.2e-3, 50.0e-3]))
    assert result["pulse_count_diff"] == 0
    assert result["peak_diff_max_pct"] == pytest.approx(100 * 0.2 / 49.2, rel=1e-9)


def test_compare_takes_the_reference_as_the_base_in_both_orders():
    low, high = np.array([48e-3]), np.array([50e-3])
    assert reference.compare(high, low)["peak_diff_max_pct"] == pytest.approx(100 * 2 / 48)
    assert reference.compare(low, high)["peak_diff_max_pct"] == pytest.approx(100 * 2 / 50)


def test_compare_counts_a_missing_pulse():
    result = reference.compare(np.array([49e-3, 49e-3]), np.array([49e-3, 49e-3, 49e-3]))
    assert (result["pulses"], result["pulses_reference"], result["pulse_count_diff"]) == (2, 3, 1)


def test_compare_fails_with_no_pulse():
    with pytest.raises(MeasurementError):
        reference.compare(np.array([]), np.array([49e-3]))


def test_usage_reads_rusage_output():
    lines = ["Transient analysis time = 12.5\n", "Transient timepoints = 5400\n"]
    assert reference.usage(lines) == {"seconds": 12.5, "points": 5400.0}


def test_usage_fails_on_garbled_output():
    with pytest.raises(MeasurementError):
        reference.usage(["Transient analysis time = \n", "Transient timepoints = 5400\n"])
