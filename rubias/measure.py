# ============================================================================
# measure.py - bandwidth and worst-corner measurements
# ============================================================================
import numpy as np


class MeasureError(ValueError):
    """A response or a set of figures that cannot give the measurement."""


def checked_response(frequency, response, hz, least_points):
    """Frequency and |response| as arrays, after checking that hz lies in a clean sweep."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < least_points:
        raise MeasureError(f"frequency and response must be equal 1-D arrays of {least_points} points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must be positive and increasing")
    if not frequency[0] <= hz <= frequency[-1]:
        raise MeasureError(f"{hz} Hz lies outside the sweep")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("response must be finite and non-zero")
    return frequency, magnitude


def gain_db_at(frequency, response, hz):
    """|response| in dB at hz, interpolated in log frequency and log magnitude."""
    frequency, magnitude = checked_response(frequency, response, hz, 2)
    return 20 * float(np.interp(np.log10(hz), np.log10(frequency), np.log10(magnitude)))


def upper_3db_hz(frequency, response, reference_hz=100.0):
    """Upper -3 dB frequency of a band-pass response, relative to |H| at reference_hz.

    Log-log interpolation between the two points around the crossing.
    """
    frequency, magnitude = checked_response(frequency, response, reference_hz, 3)

    log_f = np.log10(frequency)
    log_m = np.log10(magnitude)
    reference = np.interp(np.log10(reference_hz), log_f, log_m)
    target = reference - 0.5 * np.log10(2.0)

    start = np.searchsorted(frequency, reference_hz)
    below = np.nonzero(log_m[start:] < target)[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB below its reference level")
    index = start + below[0]
    if index == 0:
        raise MeasureError("response is already 3 dB down at the sweep's start")

    fraction = (log_m[index - 1] - target) / (log_m[index - 1] - log_m[index])
    return 10 ** (log_f[index - 1] + fraction * (log_f[index] - log_f[index - 1]))


def integrated_rms(frequency, density):
    """RMS over the whole sweep of a density given per root hertz, by the trapezoid rule on its square."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.abs(np.asarray(density))
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("frequency and density must be equal 1-D arrays of 2 points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must be positive and increasing")
    if not np.all(np.isfinite(density)):
        raise MeasureError("density must be finite")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def worst_corner(figures, minimum=None, maximum=None):
    """Corner whose figure has the least margin to its limits, and that figure.

    figures maps corner name to value. With only a maximum the highest value is
    worst, with only a minimum the lowest. With both, the margin is the
    distance to the nearer limit, so either side can win.
    """
    if not figures:
        raise MeasureError("no figures to choose from")
    if minimum is None and maximum is None:
        raise MeasureError("a worst corner needs a minimum, a maximum or both")
    for corner, value in figures.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"corner {corner} has no finite figure")

    def margin(value):
        sides = []
        if minimum is not None:
            sides.append(value - minimum)
        if maximum is not None:
            sides.append(maximum - value)
        return min(sides)

    corner = min(figures, key=lambda name: margin(figures[name]))
    return corner, figures[corner]
