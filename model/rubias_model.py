# ============================================================================
# rubias_model.py - gain, bandwidth, offset and noise of the channel
# ============================================================================
import math

import numpy as np

BOLTZMANN = 1.380649e-23   # J/K
KELVIN    = 273.15


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
def finite(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number ({value!r})") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite ({number})")
    return number


def positive(name, value):
    number = finite(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def not_negative(name, value):
    number = finite(name, value)
    if number < 0:
        raise ValueError(f"{name} must not be negative, got {number}")
    return number


# ---------------------------------------------------------------------------
# Gain and bandwidth
# ---------------------------------------------------------------------------
def feedback_factor(c_in, c_f, c_p):
    """beta = Cf / (Cin + Cf + Cp)."""
    c_in, c_f, c_p = positive("Cin", c_in), positive("Cf", c_f), not_negative("Cp", c_p)
    return c_f / (c_in + c_f + c_p)


def midband_gain(c_in, c_f, beta, a0):
    """(Cin/Cf) / (1 + 1/(beta*A0))."""
    c_in, c_f = positive("Cin", c_in), positive("Cf", c_f)
    beta, a0 = positive("beta", beta), positive("A0", a0)
    return (c_in / c_f) / (1 + 1 / (beta * a0))


def decibels(ratio):
    return 20 * math.log10(positive("gain", ratio))


def dc_gain(gm, g_out):
    """A0 = gm1 / g_out, the OTA's gain into its own output conductance."""
    return positive("gm1", gm) / positive("g_out", g_out)


def output_load(c_load, c_next, c_ota, c_f, beta):
    """C_out = CL + next stage + OTA output and wiring + Cf in series with Cin + Cp."""
    c_load, c_next = positive("CL", c_load), not_negative("next-stage load", c_next)
    c_ota, c_f, beta = not_negative("OTA output capacitance", c_ota), positive("Cf", c_f), positive("beta", beta)
    if beta >= 1:
        raise ValueError(f"beta must lie below 1, got {beta}")
    return c_load + c_next + c_ota + c_f * (1 - beta)


def upper_corner_hz(beta, gm, c_out):
    """f_H = beta * gm1 / (2 pi C_out)."""
    beta, gm, c_out = positive("beta", beta), positive("gm1", gm), positive("C_out", c_out)
    return beta * gm / (2 * math.pi * c_out)


def lower_corner_hz(conductance, c_f):
    """f_L = G / (2 pi Cf), G being every conductance from x to out."""
    return positive("pseudo-resistor conductance", conductance) / (2 * math.pi * positive("Cf", c_f))


def series(*conductances):
    return 1 / sum(1 / positive("conductance", value) for value in conductances)


# ---------------------------------------------------------------------------
# Offset
# ---------------------------------------------------------------------------
def stack_sensitivities(gm, gds, gmbs):
    """Drain current per gate shift of each device of a series stack with one gate (A/V).

    Devices run from the drain (held) to the source (on the body's rail).
    """
    gm = [positive("stack gm", value) for value in gm]
    gds = [positive("stack gds", value) for value in gds]
    gmbs = [not_negative("stack gmbs", value) for value in gmbs]
    if not len(gm) == len(gds) == len(gmbs):
        raise ValueError("stack gm, gds and gmbs must have one value for each device")
    count = len(gm)
    if count == 1:
        return np.array(gm)

    # Device k runs from node k to node k + 1, and nodes 0 and count are held.
    # Its current is gm*shift - (gm + gds + gmbs)*v[k+1] + gds*v[k].
    source_conductance = [g + d + b for g, d, b in zip(gm, gds, gmbs)]
    sensitivities = []
    for shifted in range(count):
        matrix = np.zeros((count - 1, count - 1))
        vector = np.zeros(count - 1)
        for node in range(1, count):
            upper, lower, row = node - 1, node, node - 1
            matrix[row, row] -= source_conductance[upper] + gds[lower]
            if row >= 1:
                matrix[row, row - 1] += gds[upper]
            if row + 1 <= count - 2:
                matrix[row, row + 1] += source_conductance[lower]
            vector[row] = (gm[lower] if shifted == lower else 0.0) - (gm[upper] if shifted == upper else 0.0)
        voltages = np.linalg.solve(matrix, vector)
        sensitivities.append((gm[0] if shifted == 0 else 0.0) - source_conductance[0] * voltages[0])
    return np.array(sensitivities)


def input_offset_sigma(gm_input, terms):
    """Input-referred offset sigma from (sensitivity A/V, threshold sigma V) terms (V)."""
    gm_input = positive("gm1", gm_input)
    total = 0.0
    for sensitivity, sigma in terms:
        total += (positive("sensitivity", sensitivity) * not_negative("threshold sigma", sigma) / gm_input) ** 2
    return math.sqrt(total)


def output_offset_3sigma(sigma_in, dc_gain_to_output=1.0):
    """Output offset at 3 sigma: the pseudo-resistor sets a DC gain of one."""
    return 3 * not_negative("input offset sigma", sigma_in) * positive("DC gain", dc_gain_to_output)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def thermal_density(resistance, temperature_c):
    """4kTR of a resistor (V^2/Hz)."""
    kelvin = finite("temperature", temperature_c) + KELVIN
    return 4 * BOLTZMANN * positive("temperature (K)", kelvin) * positive("resistance", resistance)


def noise_gain_power(frequency, c_in, c_f, c_p, conductance=0.0):
    """OTA input noise to the channel's input, as a power ratio.

    |G + jw(Cin + Cf + Cp)|^2 / (w Cin)^2, which is ((Cin + Cf + Cp)/Cin)^2 in the band.
    The upper corner shapes the noise and the signal alike, so it drops out.
    """
    c_in, c_f, c_p = positive("Cin", c_in), positive("Cf", c_f), not_negative("Cp", c_p)
    conductance = not_negative("pseudo-resistor conductance", conductance)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    if np.any(omega <= 0):
        raise ValueError("frequency must be positive")
    return (conductance ** 2 + (omega * (c_in + c_f + c_p)) ** 2) / (omega * c_in) ** 2


def junction_thermal_power(conductance, temperature_c, c_in, f_low, f_high):
    """4kTG of the conductance from x to out, referred through Cin and integrated (V^2).

    The integral of 4kTG/(2 pi f Cin)^2 from f1 to f2 is 4kTG/(2 pi Cin)^2 * (1/f1 - 1/f2).
    """
    current = 4 * BOLTZMANN * (finite("temperature", temperature_c) + KELVIN) * not_negative("conductance",
                                                                                              conductance)
    f_low, f_high = positive("lower band edge", f_low), positive("upper band edge", f_high)
    if f_high <= f_low:
        raise ValueError("the band's upper edge must lie above its lower edge")
    return current / (2 * math.pi * positive("Cin", c_in)) ** 2 * (1 / f_low - 1 / f_high)


def current_to_input_power(frequency, c_in):
    """A noise current at x, referred to the input through Cin: 1/(w Cin)^2."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    if np.any(omega <= 0):
        raise ValueError("frequency must be positive")
    return 1 / (omega * positive("Cin", c_in)) ** 2


def fit_density(frequency, density):
    """White floor S0, flicker K and slope alpha of S(f) = S0 + K/f^alpha, fitted in relative error."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 3:
        raise ValueError("a noise fit needs three or more frequencies with one density each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("noise density is not finite")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise ValueError("noise density and frequency must be positive")

    best = None
    for alpha in np.arange(0.5, 1.5001, 0.0025):
        basis = np.column_stack([np.ones_like(frequency), frequency ** -alpha]) / density[:, None]
        (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
        if white < 0 or flicker < 0:
            continue
        error = np.sum((basis @ np.array([white, flicker]) - 1) ** 2)
        if best is None or error < best[0]:
            best = (error, white, flicker, alpha)
    if best is None:
        raise ValueError("noise density fits no positive white floor and flicker term")
    return best[1], best[2], float(best[3])


def band_power(white, flicker, alpha, f_low, f_high, shape=None):
    """Integral of (S0 + K/f^alpha) * shape(f) from f_low to f_high (V^2).

    Without a shape the closed form is used: S0*(f2 - f1) + K*ln(f2/f1) at alpha = 1.
    """
    white, flicker = not_negative("white noise floor", white), not_negative("flicker coefficient", flicker)
    alpha = finite("flicker slope", alpha)
    f_low, f_high = positive("lower band edge", f_low), positive("upper band edge", f_high)
    if f_high <= f_low:
        raise ValueError("the band's upper edge must lie above its lower edge")

    if shape is None:
        if abs(alpha - 1) < 1e-9:
            flicker_part = flicker * math.log(f_high / f_low)
        else:
            flicker_part = flicker * (f_high ** (1 - alpha) - f_low ** (1 - alpha)) / (1 - alpha)
        return white * (f_high - f_low) + flicker_part

    frequency = np.geomspace(f_low, f_high, 4001)
    density = (white + flicker * frequency ** -alpha) * np.asarray(shape(frequency), dtype=float)
    return float(np.trapezoid(density, frequency))


def sampled_band_power(frequency, density, f_low, f_high):
    """Integral of a sampled density over the band, interpolated in log-log (V^2 or A^2)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("a sampled density needs two or more frequencies with one value each")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise ValueError("sampled noise density must be finite and positive")
    if not (frequency[0] <= f_low < f_high <= frequency[-1]):
        raise ValueError(f"the band {f_low} to {f_high} Hz lies outside the sampled densities")
    grid = np.geomspace(f_low, f_high, 4001)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return float(np.trapezoid(values, grid))


def rms(*powers):
    return math.sqrt(sum(not_negative("noise power", power) for power in powers))
