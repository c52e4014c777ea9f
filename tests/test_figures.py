# ============================================================================
# test_figures.py - printed figures and sample statistics
# ============================================================================
import pytest

from rubias.figures import FigureError, printed_figures, sample_statistics

LOG = """\
Circuit: Rubias channel gain and upper bandwidth
supply_ua = 4.62
gain_db = 39.96
Note: no compatibility mode selected!
fh_khz = 4.75e+00
"""


# ---------------------------------------------------------------- printed figures
def test_reads_named_figures():
    assert printed_figures(LOG, ("fh_khz", "gain_db")) == {"fh_khz": 4.75, "gain_db": 39.96}


def test_missing_figure_fails():
    with pytest.raises(FigureError, match="fl_hz was not printed"):
        printed_figures(LOG, ("fh_khz", "fl_hz"))


def test_garbled_figure_fails():
    with pytest.raises(FigureError, match="not a number"):
        printed_figures(LOG.replace("4.75e+00", "4.75e+0x"), ("fh_khz",))


def test_empty_log_fails():
    with pytest.raises(FigureError):
        printed_figures("", ("fh_khz",))


# ---------------------------------------------------------------- statistics
def test_known_statistics():
    mean, sigma, least, greatest = sample_statistics([4.0, 2.0, 1.0, 3.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944, rel=1e-6)
    assert (least, greatest) == (1.0, 4.0)


def test_sigma_scales_with_spread():
    narrow = sample_statistics([4.9, 5.1, 5.0])[1]
    wide = sample_statistics([4.8, 5.2, 5.0])[1]
    assert wide / narrow == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[], [5.0], [4.9, float("nan")], [4.9, float("inf")]])
def test_bad_samples_fail(values):
    with pytest.raises(FigureError):
        sample_statistics(values)
