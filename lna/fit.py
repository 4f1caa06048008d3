import math

import numpy as np

from lna.measure import SOURCE_OHM

FIT_ORDER = 7  # polynomial order behind each cubic
SMOOTH_SHARE = 1e-3  # largest rms residual of a sweep fit, of the swing over its window
NOISE_ROUNDING = 0.02  # of the largest density


class FitError(Exception):
    pass


# SWEEPS

def check_sweep(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError(f"{what}: sweep and response must be equal 1-D arrays")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{what}: NaN or infinite point")
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise FitError(f"{what}: sweep does not increase")
    return x, y


def taylor_cubic(x, y, center, window, what="sweep"):
    """Value, slope, and second- and third-order coefficients of y around center.

    A seventh-order polynomial is fitted over center plus or minus window, so that the cubic term is the
    curve's own and not a compromise over the window.
    """
    x, y = check_sweep(x, y, what)
    if not window > 0:
        raise FitError(f"{what}: window must be positive")
    if x[0] > center - window or x[-1] < center + window:
        raise FitError(f"{what}: sweep {x[0]:.4g} to {x[-1]:.4g} does not cover {center:.4g} "
                       f"plus or minus {window:.4g}")
    inside = np.abs(x - center) <= window * (1 + 1e-9)
    if np.count_nonzero(inside) < 2 * FIT_ORDER + 1:
        raise FitError(f"{what}: {np.count_nonzero(inside)} points in the window, need {2 * FIT_ORDER + 1}")

    offset = x[inside] - center
    coefficients = np.polynomial.polynomial.polyfit(offset, y[inside], FIT_ORDER)
    residual = y[inside] - np.polynomial.polynomial.polyval(offset, coefficients)
    swing = np.ptp(y[inside])
    if swing == 0:
        raise FitError(f"{what}: response is flat over the window")
    if np.sqrt(np.mean(residual ** 2)) > SMOOTH_SHARE * swing:
        raise FitError(f"{what}: fit residual over {SMOOTH_SHARE:.0e} of the swing, sweep not smooth")
    return tuple(float(value) for value in coefficients[:4])


# SMALL-SIGNAL RESPONSES

def at_frequency(frequency, response, spot, what):
    """Complex response at spot, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise FitError(f"{what}: frequency and response must be equal 1-D arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise FitError(f"{what}: NaN or infinite point")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError(f"{what}: frequency does not increase from above zero")
    if not frequency[0] <= spot <= frequency[-1]:
        raise FitError(f"{what}: {spot:.4g} Hz is outside the sweep")
    scale = np.log(frequency)
    return complex(np.interp(math.log(spot), scale, response.real),
                   np.interp(math.log(spot), scale, response.imag))


def conductance(frequency, impedance, what="node"):
    """Conductance of a test-current impedance at the lowest frequency of its sweep."""
    low = at_frequency(frequency, impedance, frequency[0], what)
    if low.real <= 0 or abs(low.imag) > 0.05 * low.real:
        raise FitError(f"{what}: impedance at {frequency[0]:.3g} Hz is {low:.4g} ohm, not a resistance")
    return 1 / low.real


def admittance(frequency, impedance, spot, what="node"):
    """Conductance and capacitance of a test-current impedance at spot."""
    value = 1 / at_frequency(frequency, impedance, spot, what)
    if value.real <= 0 or value.imag <= 0:
        raise FitError(f"{what}: admittance {value:.4g} S at {spot:.3g} Hz is not a conductance with a capacitance")
    return value.real, value.imag / (2 * math.pi * spot)


def capacitance(frequency, impedance, spot, what="node"):
    """Capacitance of a branch that is a capacitor at spot, its conductance under a tenth of its susceptance."""
    value = 1 / at_frequency(frequency, impedance, spot, what)
    if value.imag <= 0 or abs(value.real) > 0.1 * value.imag:
        raise FitError(f"{what}: admittance {value:.4g} S at {spot:.3g} Hz is not a capacitance")
    return value.imag / (2 * math.pi * spot)


def coupling(frequency, ratio, spot, what="coupling"):
    """Gain and time constant of a high-pass coupling, from its response at the lowest frequency and at spot."""
    gain = abs(at_frequency(frequency, ratio, spot, what))
    low = abs(at_frequency(frequency, ratio, frequency[0], what)) / gain
    if not 0 < low < 0.99:
        raise FitError(f"{what}: the sweep starts above the corner ({low:.3f} of the band gain)")
    return gain, low / math.sqrt(1 - low ** 2) / (2 * math.pi * frequency[0])


# NOISE

def input_noise(spot, cg_gain, input_conductance, input_capacitance, drain_admittance,
                s_cgo_held, s_in_term, s_cgo_term, rs=SOURCE_OHM, feedback=0j,
                cs_gain=0j, cs_drain=1.0, cs_feedback=0j, s_cso=0.0):
    """Current densities of the CG channel, the input node and the CG load, in A^2/Hz.

    The model's network gives three equations at spot. With the input held, the CG drain sees the
    channel and the load. Through rs the input sees the channel and the input node, and the drain sees
    all three, the channel only in part. Each drain admittance is its load's alone, and each feedback
    is the admittance from that drain back to the input. The CS drain's own density, s_cso, is known
    and reaches the input through its feedback.
    """
    omega = 2 * math.pi * spot
    network = np.array([
        [input_conductance + cg_gain + feedback + cs_feedback + 1 / rs + 1j * omega * input_capacitance,
         -feedback, -cs_feedback],
        [-(cg_gain + feedback), drain_admittance + feedback, 0],
        [cs_gain - cs_feedback, 0, cs_drain + cs_feedback]])
    injections = np.array([[-1.0, -1.0, 0.0, 0.0],
                           [1.0, 0.0, -1.0, 0.0],
                           [0.0, 0.0, 0.0, -1.0]])  # CG channel, input node, CG load, CS drain
    response = np.abs(np.linalg.solve(network, injections)) ** 2
    held = abs(drain_admittance + feedback) ** -2
    equations = np.array([[held, 0.0, held], response[0, :3], response[1, :3]])
    measured = np.array([s_cgo_held, s_in_term - response[0, 3] * s_cso, s_cgo_term - response[1, 3] * s_cso])
    densities = np.linalg.solve(equations, measured)

    # A source far below the others can come out slightly negative from rounding in the runs; it is
    # taken as zero. Anything larger means the block runs disagree with the model's network.
    if np.any(densities < -NOISE_ROUNDING * densities.max()):
        raise FitError(f"noise: a negative density {densities} A^2/Hz, the block runs disagree with the model")
    return tuple(float(max(value, 0.0)) for value in densities)


def white_and_flicker(low, high, low_hz, high_hz):
    """White density and flicker coefficient (density k/f) through the densities at two spots.

    A density that rises with frequency gets no flicker term, and one that falls too steeply for a
    positive white part gets no white term; either way the higher spot is matched.
    """
    if not (low >= 0 and high >= 0 and 0 < low_hz < high_hz):
        raise FitError("noise: densities must not be negative and the spots must be in order")
    flicker = (low - high) / (1 / low_hz - 1 / high_hz)
    if flicker <= 0:
        return high, 0.0
    white = high - flicker / high_hz
    if white < 0:
        return 0.0, high * high_hz
    return white, flicker


# LINEARITY

def iip3_dbm(gain, cubic, rs=SOURCE_OHM, source_share=0.5):
    """Input IP3 in dBm of available power, for y = gain x + cubic x^3 with x a share of the source EMF."""
    if gain == 0 or cubic == 0:
        raise FitError("iip3: needs a gain and a cubic term")
    amplitude = math.sqrt(4 / 3 * abs(gain / cubic)) / source_share
    return 10 * math.log10(amplitude ** 2 / (8 * rs) / 1e-3)
