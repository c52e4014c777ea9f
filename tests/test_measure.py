# ============================================================================
# test_measure.py - gain, upper -3 dB point and worst-corner pick
# ============================================================================
import numpy as np
import pytest

from rubias.measure import MeasureError, gain_db_at, upper_3db_hz, worst_corner
from rubias.raw import read_raw


def single_pole(frequency, gain, pole_hz):
    return gain / (1 + 1j * frequency / pole_hz)


# ---------------------------------------------------------------- upper -3 dB
def test_single_pole_corner():
    frequency = np.logspace(-2, 6, 161)
    response = single_pole(frequency, 100.0, 4900.0)
    assert upper_3db_hz(frequency, response) == pytest.approx(4900.0, rel=0.01)


def test_factor_of_two_is_seen():
    frequency = np.logspace(-2, 6, 161)
    narrow = upper_3db_hz(frequency, single_pole(frequency, 100.0, 2450.0))
    wide = upper_3db_hz(frequency, single_pole(frequency, 100.0, 4900.0))
    assert wide / narrow == pytest.approx(2.0, rel=0.02)


def test_band_pass_ignores_low_corner():
    frequency = np.logspace(-2, 6, 161)
    high_pass = (1j * frequency / 1.0) / (1 + 1j * frequency / 1.0)
    response = high_pass * single_pole(frequency, 100.0, 4900.0)
    assert upper_3db_hz(frequency, response) == pytest.approx(4900.0, rel=0.01)


def test_simulated_band_pass(bandpass_raw):
    traces = read_raw(bandpass_raw, "AC Analysis", ["frequency", "v(out)"])
    corner = upper_3db_hz(traces["frequency"].real, traces["v(out)"])
    assert corner == pytest.approx(1 / (2 * np.pi * 10e3 * 1e-9), rel=0.01)


def test_response_that_never_falls_fails():
    frequency = np.logspace(0, 4, 41)
    with pytest.raises(MeasureError, match="never falls"):
        upper_3db_hz(frequency, np.full(frequency.shape, 100.0))


def test_reference_outside_sweep_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="outside"):
        upper_3db_hz(frequency, single_pole(frequency, 1.0, 1e4), reference_hz=100.0)


def test_decreasing_frequency_fails():
    frequency = np.logspace(6, -2, 161)
    with pytest.raises(MeasureError, match="increasing"):
        upper_3db_hz(frequency, single_pole(frequency, 1.0, 1e4))


# ---------------------------------------------------------------- worst corner
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_maximum_in_both_orders(order):
    figures = dict(list({"tt": 5.0, "ss": 4.1, "ff": 6.2}.items())[::order])
    assert worst_corner(figures, maximum=8.0) == ("ff", 6.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_minimum_in_both_orders(order):
    figures = dict(list({"tt": 5.0, "ss": 4.1, "ff": 6.2}.items())[::order])
    assert worst_corner(figures, minimum=3.0) == ("ss", 4.1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window_in_both_orders(order):
    figures = dict(list({"tt": 4.9, "ss": 3.4, "ff": 7.2}.items())[::order])
    assert worst_corner(figures, minimum=3.0, maximum=8.0) == ("ss", 3.4)


def test_window_upper_side_wins():
    assert worst_corner({"ss": 3.9, "ff": 7.5}, minimum=3.0, maximum=8.0) == ("ff", 7.5)


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="no finite"):
        worst_corner({"tt": 5.0, "ss": float("nan")}, maximum=8.0)


def test_no_limit_fails():
    with pytest.raises(MeasureError):
        worst_corner({"tt": 5.0}, None, None)


# ---------------------------------------------------------------- gain at one frequency
def test_flat_band_gain():
    frequency = np.logspace(-2, 6, 401)
    response = np.full(frequency.shape, 100.0 + 0j)
    assert gain_db_at(frequency, response, 100.0) == pytest.approx(40.0, abs=1e-9)


def test_between_points_follows_a_slope():
    frequency = np.array([10.0, 1000.0])
    response = np.array([1000.0, 10.0])
    assert gain_db_at(frequency, response, 100.0) == pytest.approx(40.0, abs=1e-9)


def test_simulated_band_pass_gain(bandpass_raw):
    traces = read_raw(bandpass_raw, "AC Analysis", ["frequency", "v(out)"], min_points=100)
    gain = gain_db_at(traces["frequency"].real, traces["v(out)"], 100.0)
    assert gain == pytest.approx(40.0, abs=0.05)


def test_gain_outside_sweep_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="outside"):
        gain_db_at(frequency, np.ones(frequency.shape), 100.0)


def test_zero_gain_fails():
    frequency = np.logspace(0, 4, 41)
    with pytest.raises(MeasureError, match="non-zero"):
        gain_db_at(frequency, np.zeros(frequency.shape), 100.0)


def test_gain_with_decreasing_frequency_fails():
    frequency = np.logspace(4, 0, 41)
    with pytest.raises(MeasureError, match="increasing"):
        gain_db_at(frequency, np.ones(frequency.shape), 100.0)
