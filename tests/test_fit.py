import math

import numpy as np
import pytest

from lna import fit

CUBIC = (1.3, 5.2, -11.0, -50.0)  # value, slope, second and third order, as in a CG drain sweep
CENTER = 0.59


def sweep(coefficients, center=CENTER, span=0.2, step=0.005):
    x = np.arange(center - span, center + span + step / 2, step)
    return x, np.polynomial.polynomial.polyval(x - center, coefficients)


# CUBIC FITS


def test_fit_recovers_a_known_cubic():
    x, y = sweep(CUBIC)
    assert fit.taylor_cubic(x, y, CENTER, 0.1) == pytest.approx(CUBIC, rel=1e-6)


def test_fit_recovers_the_cubic_of_a_curve_with_fifth_order():
    x, y = sweep(CUBIC + (30.0, 200.0))
    assert fit.taylor_cubic(x, y, CENTER, 0.1) == pytest.approx(CUBIC, rel=1e-6)


@pytest.mark.parametrize("term", [1, 2, 3])
@pytest.mark.parametrize("factor", [2.0, -1.0])
def test_fit_tells_a_doubled_or_flipped_term(term, factor):
    wrong = list(CUBIC)
    wrong[term] *= factor
    x, y = sweep(wrong)
    recovered = fit.taylor_cubic(x, y, CENTER, 0.1)
    assert recovered[term] != pytest.approx(CUBIC[term], rel=0.1)


def test_fit_is_centred_on_the_operating_point():
    x, y = sweep(CUBIC)
    shifted = fit.taylor_cubic(x, y, CENTER + 0.02, 0.1)
    assert shifted[1] != pytest.approx(CUBIC[1], rel=0.01)


@pytest.mark.parametrize("garble", ["nan", "reversed", "short", "narrow", "noisy", "flat"])
def test_fit_refuses_a_garbled_sweep(garble):
    x, y = sweep(CUBIC)
    if garble == "nan":
        y[10] = math.nan
    elif garble == "reversed":
        x = x[::-1].copy()
    elif garble == "short":
        x, y = x[:12], y[:12]
    elif garble == "narrow":
        x, y = sweep(CUBIC, span=0.08)
    elif garble == "noisy":
        y = y + np.random.default_rng(1).normal(0, 0.01, len(y))
    elif garble == "flat":
        y = np.full_like(x, 1.2)
    with pytest.raises(fit.FitError):
        fit.taylor_cubic(x, y, CENTER, 0.1)


# SMALL-SIGNAL FITS


def test_node_admittance_of_a_known_rc():
    frequency = np.logspace(6, 9.3, 67)
    conductance, capacitance = 1 / 205.0, 466e-15
    impedance = 1 / (conductance + 2j * np.pi * frequency * capacitance)
    assert fit.conductance(frequency, impedance) == pytest.approx(conductance, rel=1e-3)
    assert fit.admittance(frequency, impedance, 500e6) == pytest.approx((conductance, capacitance), rel=1e-3)


def test_node_that_is_not_a_resistance_fails():
    frequency = np.logspace(6, 9.3, 67)
    impedance = 1 / (2j * np.pi * frequency * 466e-15)
    with pytest.raises(fit.FitError):
        fit.conductance(frequency, impedance)
    with pytest.raises(fit.FitError):
        fit.admittance(frequency, -impedance, 500e6)


def test_coupling_of_a_known_high_pass():
    frequency = np.logspace(6, 9.3, 67)
    gain, tau = 0.886, 58e-9
    ratio = gain * 2j * np.pi * frequency * tau / (1 + 2j * np.pi * frequency * tau)
    assert fit.coupling(frequency, ratio, 500e6) == pytest.approx((gain, tau), rel=1e-3)


def test_response_outside_the_sweep_fails():
    frequency = np.logspace(6, 8, 41)
    with pytest.raises(fit.FitError):
        fit.at_frequency(frequency, np.ones(41, dtype=complex), 500e6, "input")


# NOISE


def measured(densities, spot=500e6, cg_gain=0.025, side=-0.0046, capacitance=1.8e-12, drain=5.2e-3 + 1.5e-3j):
    """The three block figures that the model's network gives for known densities."""
    cg, node, load = densities
    total = cg_gain + side + 1 / 50 + 2j * math.pi * spot * capacitance
    ratio = cg_gain / total
    held = (cg + load) / abs(drain) ** 2
    terminated_input = (cg + node) / abs(total) ** 2
    terminated_drain = (abs(1 - ratio) ** 2 * cg + abs(ratio) ** 2 * node + load) / abs(drain) ** 2
    return (spot, cg_gain, side, capacitance, drain, held, terminated_input, terminated_drain)


def test_noise_densities_are_recovered():
    truth = (4.1e-22, 0.7e-22, 1.8e-22)
    assert fit.input_noise(*measured(truth)) == pytest.approx(truth, rel=1e-9, abs=0)


def test_noise_densities_tell_channel_from_load():
    truth = (4.1e-22, 0.7e-22, 1.8e-22)
    swapped = (1.8e-22, 0.7e-22, 4.1e-22)
    assert fit.input_noise(*measured(swapped)) != pytest.approx(truth, rel=0.1, abs=0)


def test_noise_that_the_network_cannot_give_fails():
    args = list(measured((4.1e-22, 0.7e-22, 1.8e-22)))
    args[6] *= 0.1  # far too little noise at the terminated input
    with pytest.raises(fit.FitError):
        fit.input_noise(*args)


def test_white_and_flicker_through_two_spots():
    white, flicker = 2e-22, 3e-14
    low, high = white + flicker / 1e8, white + flicker / 5e8
    assert fit.white_and_flicker(low, high, 1e8, 5e8) == pytest.approx((white, flicker), rel=1e-9, abs=0)
    assert fit.white_and_flicker(high, low, 1e8, 5e8) == (low, 0.0)
    assert fit.white_and_flicker(10 * high, high, 1e8, 5e8) == pytest.approx((0.0, high * 5e8), rel=1e-9, abs=0)
    with pytest.raises(fit.FitError):
        fit.white_and_flicker(-low, high, 1e8, 5e8)


# IIP3 OF A CUBIC


def test_iip3_of_a_known_cubic():
    # y = x - x^3 / 30 at the pin, with the pin at half the EMF: A = 2 sqrt(40) V of EMF
    expected = 10 * math.log10((2 * math.sqrt(40)) ** 2 / 400 / 1e-3)
    assert fit.iip3_dbm(1.0, -1 / 30) == pytest.approx(expected, abs=1e-9)
    assert fit.iip3_dbm(2.0, -1 / 30) == pytest.approx(expected + 3.0103, abs=1e-3)
