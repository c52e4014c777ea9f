# ============================================================================
# test_model.py - channel model equations and the capacitor reader
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from model import check
from model import netlist as cells
from model import rubias_model as rm

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------- bandwidth
def test_single_pole_corner():
    # beta = 1/106, gm1 = 19.5 uS, C_out = 6 pF: 19.5e-6 / (106 * 2 pi * 6e-12) = 4879.9 Hz
    assert rm.upper_corner_hz(1 / 106, 19.5e-6, 6e-12) == pytest.approx(4879.9, rel=1e-4)


def test_factor_of_two_in_gm_or_load_is_seen():
    reference = rm.upper_corner_hz(1 / 106, 19.5e-6, 6e-12)
    assert rm.upper_corner_hz(1 / 106, 39.0e-6, 6e-12) == pytest.approx(2 * reference, rel=1e-9)
    assert rm.upper_corner_hz(1 / 106, 19.5e-6, 12e-12) == pytest.approx(reference / 2, rel=1e-9)


def test_output_load_counts_feedback_in_series():
    beta = rm.feedback_factor(20e-12, 0.2e-12, 1e-12)
    # 0.2 pF in series with 21 pF is 0.19813 pF
    load = rm.output_load(4.8e-12, 1e-12, 0.1e-12, 0.2e-12, beta)
    assert load == pytest.approx(4.8e-12 + 1e-12 + 0.1e-12 + 0.2e-12 * 21 / 21.2, rel=1e-12)


# ---------------------------------------------------------------- gain
def test_capacitor_ratio_gain():
    beta = rm.feedback_factor(100.0, 1.0, 5.0)
    assert beta == pytest.approx(1 / 106)
    gain = rm.midband_gain(100.0, 1.0, beta, 1e4)
    assert gain == pytest.approx(100 / (1 + 106 / 1e4), rel=1e-12)
    assert rm.decibels(gain) == pytest.approx(39.9084, abs=1e-4)


def test_dc_gain_from_output_conductance():
    assert rm.dc_gain(20e-6, 1e-9) == pytest.approx(2e4)


# ---------------------------------------------------------------- offset
def test_single_device_sensitivity_is_its_gm():
    assert rm.stack_sensitivities([3e-6], [1e-8], [0.0]) == pytest.approx([3e-6])


def test_two_device_stack_sensitivity():
    gm, gds = 1e-6, 1e-7
    top = gm + gds
    # bottom device: top's source conductance times gm over the node's total
    expected_bottom = top * gm / (top + gds)
    expected_top = gm * gds / (top + gds)
    assert rm.stack_sensitivities([gm, gm], [gds, gds], [0.0, 0.0]) == pytest.approx([expected_top, expected_bottom])


def test_offset_sigma_adds_in_quadrature():
    sigma = rm.input_offset_sigma(20e-6, [(20e-6, 0.6e-3), (20e-6, 0.8e-3), (10e-6, 0.0)])
    assert sigma == pytest.approx(1.0e-3)
    assert rm.output_offset_3sigma(sigma) == pytest.approx(3.0e-3)


# ---------------------------------------------------------------- noise
def test_white_and_flicker_integral_closed_form():
    white, flicker = 3e-15, 1e-12
    expected = white * (1000 - 1) + flicker * math.log(1000)
    assert rm.band_power(white, flicker, 1.0, 1.0, 1000.0) == pytest.approx(expected, rel=1e-12)
    shaped = rm.band_power(white, flicker, 1.0, 1.0, 1000.0, shape=np.ones_like)
    assert shaped == pytest.approx(expected, rel=1e-4)


def test_fit_recovers_floor_and_flicker():
    frequency = np.geomspace(1, 1000, 31)
    density = 2.6e-15 + 5.9e-13 / frequency ** 0.86
    white, flicker, alpha = rm.fit_density(frequency, density)
    assert white == pytest.approx(2.6e-15, rel=1e-2)
    assert flicker == pytest.approx(5.9e-13, rel=1e-2)
    assert alpha == pytest.approx(0.86, abs=0.005)


def test_noise_gain_in_band():
    assert rm.noise_gain_power(100.0, 20e-12, 0.2e-12, 0.5e-12) == pytest.approx((20.7 / 20) ** 2)


def test_current_noise_through_input_capacitor():
    # 1e-34 A^2/Hz through 20 pF from 1 Hz to 1 kHz: S/(2 pi C)^2 * (1/f1 - 1/f2)
    frequency = np.geomspace(0.5, 2000, 200)
    density = 1e-34 * rm.current_to_input_power(frequency, 20e-12)
    expected = 1e-34 / (2 * math.pi * 20e-12) ** 2 * (1 - 1e-3)
    assert rm.sampled_band_power(frequency, density, 1.0, 1000.0) == pytest.approx(expected, rel=1e-4)


def test_reference_feed_density():
    # 100 kOhm at 27 C: 40.7 nV/rtHz
    assert math.sqrt(rm.thermal_density(100e3, 27.0)) == pytest.approx(40.7e-9, rel=2e-3)


# ---------------------------------------------------------------- bad block results
@pytest.mark.parametrize("gm", [None, float("nan"), float("inf"), "none"])
def test_missing_or_non_finite_gm_is_refused(gm):
    with pytest.raises(ValueError, match="gm1"):
        rm.upper_corner_hz(1 / 106, gm, 6e-12)


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_zero_or_negative_capacitance_is_refused(value):
    with pytest.raises(ValueError, match="Cin"):
        rm.feedback_factor(value, 0.2e-12, 1e-12)
    with pytest.raises(ValueError, match="C_out"):
        rm.upper_corner_hz(1 / 106, 19.5e-6, value)


def test_negative_noise_is_refused():
    with pytest.raises(ValueError, match="noise density"):
        rm.fit_density([1, 10, 100], [1e-15, -1e-15, 1e-15])


# ---------------------------------------------------------------- capacitor reader
def test_capacitor_reader_on_small_network(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".param corner_factor=1\n.include {CASES / 'parameters_cap_case.spice'}\n")
    card = cells.mim_card(header)
    assert card.area_f_per_um2 == pytest.approx(2.25e-15)
    assert card.edge_um == pytest.approx(0.25)

    network = cells.read_subcircuits(CASES / "mim_network.spice")["network"]
    unit = 2.25e-15 * 10.25 ** 2
    assert cells.capacitance(network, "inn", "in", card) == pytest.approx(3 * unit)
    assert cells.capacitance(network, "out", "inn", card) == pytest.approx(unit)
    assert cells.capacitance(network, "out", "vss", card, kinds=("mim",)) == pytest.approx(2.25e-15 * 20.25 * 5.25)
    assert cells.capacitance(network, "out", "vss", card, kinds=("wire",)) == pytest.approx(30e-15)
    assert cells.capacitance(network, "inn", "vss", card) == pytest.approx(0.5e-12)


def test_nominal_card_drops_the_corner_term(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".param corner_factor=0\n.include {CASES / 'parameters_cap_case.spice'}\n")
    card = cells.mim_card(header)
    assert card.capacitance(10, 10) == pytest.approx(2e-15 * 10.15 ** 2)


def test_header_without_card_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no capacitor parameters\n")
    with pytest.raises(cells.NetlistError, match="capacitor parameters"):
        cells.mim_card(header)


# ---------------------------------------------------------------- gain check
@pytest.mark.parametrize("gain, code", [(39.96, 0), (40.49, 0), (33.96, 1), (46.02, 1)])
def test_gain_check(tmp_path, capsys, gain, code):
    log = tmp_path / "command.log"
    log.write_text(f"fh_khz = 4.72\ngain_db = {gain}\n")
    assert check.main(["check", str(log)]) == code
    assert ("model gain lies outside" in capsys.readouterr().out) == bool(code)


def test_gain_check_without_figure_fails(tmp_path, capsys):
    log = tmp_path / "command.log"
    log.write_text("fh_khz = 4.72\n")
    assert check.main(["check", str(log)]) == 1
    assert check.main(["check", str(tmp_path / "missing.log")]) == 1
    assert "model gain lies outside" not in capsys.readouterr().out


def test_junction_thermal_noise_closed_form():
    # 4kTG at 27 C and 1 pS is 1.657e-32 A^2/Hz; through 20 pF from 1 Hz to 1 kHz
    expected = 4 * rm.BOLTZMANN * 300.15 * 1e-12 / (2 * math.pi * 20e-12) ** 2 * (1 - 1e-3)
    assert rm.junction_thermal_power(1e-12, 27.0, 20e-12, 1.0, 1e3) == pytest.approx(expected, rel=1e-12)
    numeric = rm.band_power(4 * rm.BOLTZMANN * 300.15 * 1e-12, 0.0, 1.0, 1.0, 1e3,
                            shape=lambda frequency: rm.current_to_input_power(frequency, 20e-12))
    assert numeric == pytest.approx(expected, rel=1e-3)
    with pytest.raises(ValueError, match="Cin"):
        rm.junction_thermal_power(1e-12, 27.0, 0.0, 1.0, 1e3)
