# ============================================================================
# test_plot_figures.py - mismatch bands and integrated noise
# ============================================================================
import numpy as np
import pytest

from rubias.figures import FigureError, sigma_band
from rubias.measure import MeasureError, integrated_rms


# ---------------------------------------------------------------- mismatch band
def test_known_band():
    low, mean, high = sigma_band([4.0, 2.0, 1.0, 3.0])
    assert mean == pytest.approx(2.5)
    assert low == pytest.approx(2.5 - 3 * 1.2909944, rel=1e-6)
    assert high == pytest.approx(2.5 + 3 * 1.2909944, rel=1e-6)


def test_band_width_follows_sigmas():
    one = sigma_band([4.9, 5.1, 5.0], sigmas=1)
    three = sigma_band([4.9, 5.1, 5.0], sigmas=3)
    assert (three[2] - three[0]) / (one[2] - one[0]) == pytest.approx(3.0)


@pytest.mark.parametrize("values, sigmas", [([5.0], 3), ([4.9, float("nan")], 3), ([4.9, 5.1], 0),
                                            ([4.9, 5.1], -3), ([4.9, 5.1], float("nan"))])
def test_bad_band_fails(values, sigmas):
    with pytest.raises(FigureError):
        sigma_band(values, sigmas)


# ---------------------------------------------------------------- integrated noise
def test_white_density():
    frequency = np.linspace(1.0, 101.0, 51)
    assert integrated_rms(frequency, np.full(51, 2e-9)) == pytest.approx(20e-9)


def test_flicker_density_on_log_grid():
    frequency = np.logspace(0, 3, 151)
    density = 1e-7 / np.sqrt(frequency)
    assert integrated_rms(frequency, density) == pytest.approx(1e-7 * np.sqrt(np.log(1000.0)), rel=1e-3)


@pytest.mark.parametrize("frequency, density", [([1.0, 10.0], [1e-9]), ([10.0, 1.0], [1e-9, 1e-9]),
                                                ([0.0, 1.0], [1e-9, 1e-9]), ([1.0, 10.0], [1e-9, float("inf")]),
                                                ([1.0], [1e-9])])
def test_bad_density_fails(frequency, density):
    with pytest.raises(MeasureError):
        integrated_rms(frequency, density)
