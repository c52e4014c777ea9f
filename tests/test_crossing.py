# ============================================================================
# test_crossing.py - gain read at one frequency for the crossing run
# ============================================================================
import numpy as np
import pytest

from rubias.measure import MeasureError, gain_db_at
from rubias.raw import read_raw


def test_flat_band_gain():
    frequency = np.logspace(-2, 6, 401)
    response = np.full(frequency.shape, 100.0 + 0j)
    assert gain_db_at(frequency, response, 100.0) == pytest.approx(40.0, abs=1e-9)


def test_between_points_follows_a_slope():
    frequency = np.array([10.0, 1000.0])
    response = np.array([1000.0, 10.0])
    assert gain_db_at(frequency, response, 100.0) == pytest.approx(40.0, abs=1e-9)


def test_simulated_band_pass(bandpass_raw):
    traces = read_raw(bandpass_raw, "AC Analysis", ["frequency", "v(out)"], min_points=100)
    gain = gain_db_at(traces["frequency"].real, traces["v(out)"], 100.0)
    assert gain == pytest.approx(40.0, abs=0.05)


def test_frequency_outside_sweep_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="outside"):
        gain_db_at(frequency, np.ones(frequency.shape), 100.0)


def test_zero_response_fails():
    frequency = np.logspace(0, 4, 41)
    with pytest.raises(MeasureError, match="non-zero"):
        gain_db_at(frequency, np.zeros(frequency.shape), 100.0)


def test_decreasing_frequency_fails():
    frequency = np.logspace(4, 0, 41)
    with pytest.raises(MeasureError, match="increasing"):
        gain_db_at(frequency, np.ones(frequency.shape), 100.0)
