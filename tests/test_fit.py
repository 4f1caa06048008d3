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


def test_feedback_capacitance_is_recovered():
    frequency = np.logspace(6, 9.3, 67)
    impedance = 1 / (2e-6 + 2j * np.pi * frequency * 119e-15)
    assert fit.capacitance(frequency, impedance, 500e6) == pytest.approx(119e-15, rel=1e-3)


@pytest.mark.parametrize("admittance", [1e-4 + 0j, -2j * np.pi * 500e6 * 119e-15, 1e-4 + 2j * np.pi * 500e6 * 119e-15])
def test_feedback_that_is_not_a_capacitance_fails(admittance):
    frequency = np.logspace(6, 9.3, 67)
    with pytest.raises(fit.FitError):
        fit.capacitance(frequency, np.full(67, 1 / admittance), 500e6)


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


def stamped(densities, spot=500e6, feedback=0.9e-3 + 0.055e-3j, cs_gain=0.065 + 0.0002j, cs_feedback=0.37e-3j,
            s_cso=2.2e-21):
    """The three block figures and the arguments of the fit, from a network stamped element by element."""
    cg_gain, side, capacitance, drain, cs_drain = 0.02, 0.0005, 0.8e-12, 3.5e-3 + 1.5e-3j, 11e-3 + 3.5e-3j
    omega = 2 * math.pi * spot
    nodes = np.zeros((3, 3), dtype=complex)  # in, CG drain, CS drain

    def branch(first, second, admittance):
        nodes[first, first] += admittance
        if second is not None:
            nodes[second, second] += admittance
            nodes[first, second] -= admittance
            nodes[second, first] -= admittance

    def source(leaves, enters, control, gain):
        nodes[leaves, control] += gain
        if enters is not None:
            nodes[enters, control] -= gain

    branch(0, None, side + 1 / 50 + 1j * omega * capacitance)
    source(0, 1, 0, cg_gain)
    branch(1, None, drain)
    branch(1, 0, feedback)
    source(2, None, 0, cs_gain)
    branch(2, None, cs_drain)
    branch(2, 0, cs_feedback)

    figures = np.zeros(2)
    for injection, density in zip(([-1, 1, 0], [-1, 0, 0], [0, -1, 0], [0, 0, -1]), (*densities, s_cso)):
        figures += np.abs(np.linalg.solve(nodes, np.array(injection, dtype=complex))[:2]) ** 2 * density
    held = (densities[0] + densities[2]) / abs(drain + feedback) ** 2
    arguments = (spot, cg_gain, side, capacitance, drain, held, figures[0], figures[1])
    return arguments, {"feedback": feedback, "cs_gain": cs_gain, "cs_drain": cs_drain, "cs_feedback": cs_feedback,
                       "s_cso": s_cso}


def test_noise_densities_are_recovered_through_both_feedbacks():
    truth = (6.9e-22, 1.3e-22, 0.73e-22)
    arguments, network = stamped(truth)
    assert fit.input_noise(*arguments, **network) == pytest.approx(truth, rel=1e-6, abs=0)


def test_noise_densities_need_the_cg_feedback():
    truth = (6.9e-22, 1.3e-22, 0.73e-22)
    arguments, network = stamped(truth)
    try:
        recovered = fit.input_noise(*arguments, **dict(network, feedback=0j))
    except fit.FitError:
        return
    assert recovered != pytest.approx(truth, rel=0.02, abs=0)


def test_cs_drain_noise_left_out_falls_on_the_input_node():
    truth = (6.9e-22, 1.3e-22, 0.73e-22)
    arguments, network = stamped(truth)
    channel, node, load = fit.input_noise(*arguments, **dict(network, s_cso=0.0))
    assert (channel, load) == pytest.approx((truth[0], truth[2]), rel=1e-6, abs=0)
    assert node > 1.01 * truth[1]


def test_cs_drain_noise_without_its_feedback_does_not_reach_the_input():
    truth = (4.1e-22, 0.7e-22, 1.8e-22)
    arguments, network = stamped(truth, feedback=0j, cs_feedback=0j)
    assert fit.input_noise(*arguments, **network) == pytest.approx(truth, rel=1e-6, abs=0)
    assert fit.input_noise(*arguments, **dict(network, s_cso=0.0)) == pytest.approx(truth, rel=1e-6, abs=0)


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
