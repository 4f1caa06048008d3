import argparse
import csv
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.interpolate import CubicSpline
from skrf.mathFunctions import complex_2_db, complex_2_db10

PREDICTION = Path(__file__).with_name("prediction.csv")
BENCHES = ("ac", "noise", "stability", "supply", "enable", "startup", "function", "csloop", "twotone",
           "rangechange")
PREDICTION_HEADER = ["corner", "process", "vdd", "temp", "res", "quantity", "value", "unit"]
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESISTOR_CORNERS = ("typ", "low", "high")

SOURCE_OHM = 50.0
BAND_HZ = (100e6, 1e9)
STABILITY_HZ = (10e6, 10e9)
SPOTS_HZ = {"100m": 100e6, "500m": 500e6, "1g": 1e9}
RANGE_LABELS = ("hg", "lg", "r3")
TWO_TONE_PREFIXES = {"lg": "twotone", "r3": "twotone_r3"}  # the transistor two-tone's files of each range

FINAL_SHARE = 0.10  # last part of a window that gives its final value
FLAT_SHARE = 0.005  # allowed spread over that part, of the final value
PREDICTION_RANGE = (0.5, 1.5)
SETTLE_BAND = 0.02
STARTUP_SHARE = 0.01  # of the core current, for the released start-up device
TONE_HZ = 500e6
TONE_WINDOW_S = 20e-9
FIT_RESIDUAL_SHARE = 0.10

# Sweep edges are printed with 9 digits, so a point meant at 1 GHz may read a hair below it.
EDGE_TOLERANCE = 1e-6

AC_COLUMNS = ("frequency", "vport", "vport", "vin", "vin", "voutp", "voutp", "voutn", "voutn",
              "vcgo", "vcgo", "vcso", "vcso")
NOISE_COLUMNS = ("frequency", "onoise_spectrum", "inoise_spectrum")
STABILITY_COLUMNS = ("frequency", "vport", "vport", "zoutp", "zoutp", "zoutn", "zoutn")
LOOP_COLUMNS = ("frequency", "vgate", "vgate", "vdrain", "vdrain")
LOOP_START_DEG = 30  # largest phase of the loop gain at the first point of the sweep
TRANSIENT_COLUMNS = ("time", "v_en", "v_hg", "idd")
PEAK_SHARE = 1.2  # of the final supply current: the enable peak is timed above it
EDGE_START_SHARE = 0.98  # of vdd: where a falling control edge begins
FUNCTION_COLUMNS = ("time", "v_in", "v_outp", "v_outn", "v_hg", "v_lo", "v_en")
RANGECHANGE_COLUMNS = ("time", "v_in", "v_outp", "v_outn", "v_hg", "v_lo")
DC_BLOCKS = ("470p", "1n")
ENVELOPE_STEP_S = 2e-9  # one period of the tone; each fit spans two
FINAL_S = 100e-9  # end of the run that gives the final values
TONE_SETTLE_DB = 0.5
DC_SETTLE_SHARE = 0.02  # of each output's DC step
FUNCTION_CODES = (("high-gain", True, False), ("high-gain, lo high", True, True), ("third-range", False, True),
                  ("low-gain", False, False))  # the bench's order, hg and lo in each
CURRENT_NAME = re.compile(r"i_[a-z0-9_]+")
STARTUP_DEVICE = "i_start"
CORE_CURRENT = "i_core"


class MeasureError(Exception):
    pass


# FILES

class Table(dict):
    """Columns of one wrdata file by name, with the file's path for messages."""

    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path


def read_table(path, columns, extra=None):
    """Read an ngspice wrdata file with the exact header columns.

    A name given twice in a row is one complex vector, real part first. With extra, any number of
    further real columns whose names match that pattern may follow.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path}: empty")

    # ngspice ends every row with a newline, so a last row without one was cut short
    lines = text.split("\n")
    if lines[-1] != "":
        raise MeasureError(f"{path}: line {len(lines)}: cut off mid-line")
    lines = lines[:-1]

    header = lines[0].split()
    fixed = list(columns)
    tail = header[len(fixed):]
    if extra is None:
        header_ok = header == fixed
    else:
        header_ok = (header[:len(fixed)] == fixed and len(set(tail)) == len(tail)
                     and all(extra.fullmatch(name) for name in tail))
    if not header_ok:
        expected = " ".join(fixed) + (" [i_<name> ...]" if extra is not None else "")
        raise MeasureError(f"{path}: line 1: header '{' '.join(header)}', expected '{expected}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number}: field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number}: NaN or infinite value")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, a sweep needs at least 2")
    data = np.array(rows)

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        line = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}: line {line}: {header[0]} does not increase")

    columns = {header[0]: data[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return Table(path, columns)


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str

    def matches(self, process, vdd, temp, res):
        return (process == self.process and res == self.res and math.isclose(vdd, self.vdd, abs_tol=1e-6)
                and math.isclose(temp, self.temp, abs_tol=1e-6))

    def __str__(self):
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C, res {self.res})"


def read_prediction(path, corner):
    """Rows of the prediction table whose process, supply, temperature and resistor corner are the corner's.

    The corner's name is not used to pick rows, so a corner that the table names differently still
    finds its prediction. An empty result means the table has nothing for this corner.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: prediction table missing")
    lines = [line for line in path.read_text().splitlines() if not line.lstrip().startswith("#")]
    lines = [line for line in lines if line.strip()]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or [field.strip() for field in header] != PREDICTION_HEADER:
        raise MeasureError(f"{path}: header must be '{','.join(PREDICTION_HEADER)}'")
    table = {}
    for row in reader:
        row = [field.strip() for field in row]
        if len(row) != len(PREDICTION_HEADER):
            raise MeasureError(f"{path}: row '{','.join(row)}' does not have {len(PREDICTION_HEADER)} fields")
        name, process, vdd, temp, res, quantity, value, unit = row
        where = f"{path}: {name} {quantity}"
        if process not in PROCESSES:
            raise MeasureError(f"{where}: process '{process}' is not one of {', '.join(PROCESSES)}")
        if res not in RESISTOR_CORNERS:
            raise MeasureError(f"{where}: resistor corner '{res}' is not one of {', '.join(RESISTOR_CORNERS)}")
        fields = (("vdd", vdd), ("temp", temp), ("value", value))
        numbers = [number(text, f"{where}: {label}") for label, text in fields]
        if not corner.matches(process, numbers[0], numbers[1], res):
            continue
        if quantity in table:
            raise MeasureError(f"{path}: {quantity} given twice for corner {corner}")
        table[quantity] = (numbers[2], unit)
    return table


def corner_prediction(path, corner):
    table = read_prediction(path, corner)
    if not table:
        raise MeasureError(f"{path}: no prediction for corner {corner}; the sizing must predict "
                           "every corner that is measured")
    return table


# SWEEPS

def check_span(table, low, high):
    frequency = table["frequency"]
    if frequency[0] <= 0:
        raise MeasureError(f"{table.path}: frequency must be positive")
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasureError(f"{table.path}: sweep covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                           f"needs {low:.4g} to {high:.4g} Hz")


def at_frequency(frequency, values, point):
    """Linear interpolation in log frequency, complex values included."""
    if point < frequency[0] * (1 - EDGE_TOLERANCE) or point > frequency[-1] * (1 + EDGE_TOLERANCE):
        raise MeasureError(f"{point:.4g} Hz lies outside the sweep")
    axis = np.log10(frequency)
    where = math.log10(point)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return complex(np.interp(where, axis, values.real), np.interp(where, axis, values.imag))
    return float(np.interp(where, axis, values))


def over_band(frequency, values, low, high):
    """Sweep points inside the band with both edges interpolated."""
    inside = (frequency > low) & (frequency < high)
    return np.concatenate(([at_frequency(frequency, values, low)], values[inside],
                           [at_frequency(frequency, values, high)]))


def reflection_db(vport):
    # A perfect match reads as S11 = 0 from a file of 9 digits, so floor it at -200 dB.
    return complex_2_db(np.maximum(np.abs(2 * vport - 1), 1e-10))


# AC

def measure_ac_range(table):
    check_span(table, *BAND_HZ)
    frequency, vin = table["frequency"], table["vin"]
    if np.any(vin == 0):
        raise MeasureError(f"{table.path}: vin is zero")
    gain = (table["voutp"] - table["voutn"]) / vin
    cg_path = table["vcgo"] / vin
    cs_path = table["vcso"] / vin

    for point in (100e6, 500e6):
        if at_frequency(frequency, gain, point).real <= 0:
            raise MeasureError(f"{table.path}: wrong output sign at {point / 1e6:.0f} MHz "
                               "(voutp - voutn against vin)")
    if at_frequency(frequency, cg_path, 100e6).real <= 0:
        raise MeasureError(f"{table.path}: wrong CG path sign at 100 MHz (vcgo against vin)")
    if at_frequency(frequency, cs_path, 100e6).real >= 0:
        raise MeasureError(f"{table.path}: wrong CS path sign at 100 MHz (vcso against vin)")

    gain_db = complex_2_db(at_frequency(frequency, gain, 500e6))
    band_db = complex_2_db(over_band(frequency, gain, *BAND_HZ))
    a1_db = complex_2_db(at_frequency(frequency, cg_path, 500e6))
    a2_db = complex_2_db(at_frequency(frequency, cs_path, 500e6))
    return {
        "gain": gain_db,
        "deviation": float(np.max(np.abs(band_db - gain_db))),
        "s11": float(np.max(reflection_db(over_band(frequency, table["vport"], *BAND_HZ)))),
        "a1": a1_db,
        "a2": a2_db,
        "path_mismatch": a1_db - a2_db,
    }


def measure_ac(folder):
    high = measure_ac_range(read_table(Path(folder, "ac_hg.dat"), AC_COLUMNS))
    low = measure_ac_range(read_table(Path(folder, "ac_lg.dat"), AC_COLUMNS))
    third = measure_ac_range(read_table(Path(folder, "ac_r3.dat"), AC_COLUMNS))
    both = measure_ac_range(read_table(Path(folder, "ac_hglo.dat"), AC_COLUMNS))
    figures = {
        "gain_hg_db": high["gain"],
        "gain_hg_dev_db": high["deviation"],
        "s11_hg_db": high["s11"],
        "s11_lg_db": low["s11"],
        "gain_lg_db": low["gain"],
        "step_db": high["gain"] - low["gain"],
        "gain_r3_db": third["gain"],
        "s11_r3_db": third["s11"],
        "r3_step_db": low["gain"] - third["gain"],
        "code_hg_lo_db": abs(both["gain"] - high["gain"]),
    }
    for label, results in (("hg", high), ("lg", low), ("r3", third)):
        for name in ("a1", "a2", "path_mismatch"):
            figures[f"{name}_{label}_db"] = results[name]
    return figures


# NOISE

def noise_figure_db(inoise):
    """Noise figure of a source-referred EMF density in V/sqrt(Hz), against Rs at T0."""
    source = 4 * skrf.constants.K_BOLTZMANN * skrf.constants.T0 * SOURCE_OHM
    return complex_2_db10(1 + inoise ** 2 / source)


def measure_noise(folder):
    figures = {}
    for label in RANGE_LABELS:
        table = read_table(Path(folder, f"noise_{label}.dat"), NOISE_COLUMNS)
        check_span(table, *BAND_HZ)
        for name in ("onoise_spectrum", "inoise_spectrum"):
            if np.any(table[name] <= 0):
                raise MeasureError(f"{table.path}: {name} is not positive everywhere")
        for spot, point in SPOTS_HZ.items():
            density = at_frequency(table["frequency"], table["inoise_spectrum"] ** 2, point)
            figures[f"nf_{label}_{spot}_db"] = float(noise_figure_db(math.sqrt(density)))
    order = [f"nf_{label}_{spot}_db" for label in RANGE_LABELS for spot in ("500m", "100m", "1g")]
    return {name: figures[name] for name in order}


# STABILITY

def measure_stability(folder):
    peaks = []
    resistances = []
    for label in ("hg", "lg"):
        table = read_table(Path(folder, f"stab_{label}.dat"), STABILITY_COLUMNS)
        check_span(table, *STABILITY_HZ)
        peaks.append(np.max(reflection_db(table["vport"])))
        resistances.append(min(np.min(table["zoutp"].real), np.min(table["zoutn"].real)))
    return {"s11_peak_db": float(max(peaks)), "zout_re_min_ohm": float(min(resistances))}


# LOCAL LOOP

def measure_loop(folder):
    """Loop gain of a loop through two nodes, from a test current injected at each node in turn.

    With the rest of the circuit reduced to the two nodes, T = -Y12 Y21 / (Y11 Y22). Each run gives
    one ratio of node voltages, -Y21/Y22 from the gate run and -Y12/Y11 from the drain run, so
    T = -(v_drain/v_gate)_gate run * (v_gate/v_drain)_drain run, with no break in the loop.
    """
    gate = read_table(Path(folder, "loop_gate.dat"), LOOP_COLUMNS)
    drain = read_table(Path(folder, "loop_drain.dat"), LOOP_COLUMNS)
    frequency = gate["frequency"]
    if len(frequency) != len(drain["frequency"]) or not np.allclose(frequency, drain["frequency"], rtol=1e-6):
        raise MeasureError(f"{drain.path}: frequencies differ from {gate.path}")
    if frequency[0] <= 0:
        raise MeasureError(f"{gate.path}: frequency must be positive")
    for table, name in ((gate, "vgate"), (drain, "vdrain")):
        if np.any(table[name] == 0):
            raise MeasureError(f"{table.path}: {name} is zero where the test current goes in")
    gain = -(gate["vdrain"] / gate["vgate"]) * (drain["vgate"] / drain["vdrain"])

    if gain[0].real <= 0 or abs(np.angle(gain[0], deg=True)) > LOOP_START_DEG:
        raise MeasureError(f"{gate.path}: loop gain at {frequency[0]:.4g} Hz is {gain[0]:.4g}, not near the "
                           "positive real axis: no negative feedback there, or the sweep starts too high")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"{gate.path}: loop gain at {frequency[0]:.4g} Hz is {magnitude[0]:.4g}, under 1")
    if magnitude[-1] >= 1:
        raise MeasureError(f"{gate.path}: loop gain at {frequency[-1]:.4g} Hz is {magnitude[-1]:.4g}, "
                           "the sweep ends before unity")

    # every unity crossing counts, and the least margin is kept
    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log(magnitude)
    index = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    margins, unity = [], []
    for start in index:
        share = level[start] / (level[start] - level[start + 1])
        axis = np.log(frequency[start:start + 2])
        unity.append(float(np.exp(axis[0] + share * (axis[1] - axis[0]))))
        margins.append(180 + float(phase[start] + share * (phase[start + 1] - phase[start])))
    worst = int(np.argmin(margins))
    return {"phase_margin_deg": margins[worst], "unity_mhz": unity[worst] / 1e6,
            "loop_gain_db": float(complex_2_db(magnitude[0]))}


# TRANSIENTS

def crossings(time, values, level, rising):
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def clip(time, values, start, stop):
    """Samples from start to stop with both ends interpolated."""
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    return span, np.concatenate(([np.interp(start, time, values)], values[inside],
                                 [np.interp(stop, time, values)]))


def final_value(table, name, start, stop, where):
    """Time mean over the last tenth of the window, refused unless that tenth is flat."""
    time = table["time"]
    begin = stop - FINAL_SHARE * (stop - start)
    if np.count_nonzero((time >= begin) & (time <= stop)) < 2:
        raise MeasureError(f"{where}{name}: fewer than 2 samples in the last 10 % of its window")
    span, values = clip(time, table[name], begin, stop)
    mean = float(np.trapezoid(values, span) / (span[-1] - span[0]))
    spread = float(np.max(values) - np.min(values))
    if spread > FLAT_SHARE * abs(mean):
        raise MeasureError(f"{where}{name} still drifting: spreads {spread:.4g} over the last 10 % of its "
                           f"window, against 0.5 % of its final value {mean:.4g}")
    return mean


def bias_currents(table):
    names = [name for name in table if CURRENT_NAME.fullmatch(name) and name != STARTUP_DEVICE]
    if not names:
        raise MeasureError(f"{table.path}: no bias current column (i_<name>)")
    return names


def check_prediction(name, final, prediction, corner, where):
    quantity = f"{name}_ma"
    if quantity not in prediction:
        raise MeasureError(f"{where}{name} has no prediction {quantity} at corner {corner}")
    predicted, unit = prediction[quantity]
    if unit != "mA" or predicted <= 0:
        raise MeasureError(f"prediction {quantity} at {corner} is {predicted} {unit}, "
                           "expected a positive value in mA")
    share = final * 1e3 / predicted
    low, high = PREDICTION_RANGE
    if not low <= share <= high:
        raise MeasureError(f"{where}{name} final {final * 1e3:.4g} mA is {100 * share:.3g} % of the "
                           f"prediction {predicted:.4g} mA at {corner}, outside 50 to 150 %")


def bias_finals(table, start, stop, prediction, corner, where):
    """Final value of every bias current in one window, each flat and near its prediction."""
    finals = {}
    for name in bias_currents(table):
        finals[name] = final_value(table, name, start, stop, where)
        check_prediction(name, finals[name], prediction, corner, where)
    return finals


def supply_final(table, start, stop, where):
    idd = final_value(table, "idd", start, stop, where)
    if idd <= 0:
        raise MeasureError(f"{where}idd final {idd:.4g} A is not positive")
    return idd


def enable_edge(table, vdd):
    """Time of the single rise of en through half of its final level."""
    time, enable = table["time"], table["v_en"]
    if enable[-1] < 0.5 * vdd:
        raise MeasureError(f"{table.path}: en ends at {enable[-1]:.3g} V, not high")
    level = 0.5 * enable[-1]
    rises = crossings(time, enable, level, rising=True)
    falls = crossings(time, enable, level, rising=False)
    if len(rises) != 1 or len(falls) != 0:
        raise MeasureError(f"{table.path}: en must rise once and stay high, it rises {len(rises)} "
                           f"and falls {len(falls)} times")
    return float(rises[0])


def measure_supply(folder, corner, prediction):
    table = read_table(Path(folder, "supply.dat"), TRANSIENT_COLUMNS, CURRENT_NAME)
    start = enable_edge(table, corner.vdd)
    if np.any(table["v_hg"][table["time"] >= start] < 0.5 * corner.vdd):
        raise MeasureError(f"{table.path}: hg is not high over the whole run after en rises")
    stop = table["time"][-1]
    where = f"{table.path}: "
    bias_finals(table, start, stop, prediction, corner, where)
    return {"idd_hg_ma": supply_final(table, start, stop, where) * 1e3}


def measure_enable(folder, corner, prediction):
    table = read_table(Path(folder, "enable.dat"), TRANSIENT_COLUMNS, CURRENT_NAME)
    currents = bias_currents(table)
    if "i_m1" not in currents:
        raise MeasureError(f"{table.path}: no i_m1 column")
    time = table["time"]
    start = enable_edge(table, corner.vdd)
    finals = bias_finals(table, start, time[-1], prediction, corner, f"{table.path}: ")

    latest = start
    after = time >= start
    for name in currents:
        span, current = time[after], table[name][after]
        outside = np.abs(current - finals[name]) > SETTLE_BAND * abs(finals[name])
        if not np.any(outside):
            continue
        last = int(np.nonzero(outside)[0][-1])

        # the flat last tenth keeps the final sample inside the band, so last + 1 exists
        edge = finals[name] * (1 + math.copysign(SETTLE_BAND, current[last] - finals[name]))
        share = (edge - current[last]) / (current[last + 1] - current[last])
        latest = max(latest, span[last] + share * (span[last + 1] - span[last]))

    # supply peak, and how long after en the supply stays above PEAK_SHARE of its final value
    idd = supply_final(table, start, time[-1], f"{table.path}: ")
    span, supply = time[after], table["idd"][after]
    above = np.nonzero(supply > PEAK_SHARE * idd)[0]
    over = start
    if above.size:
        last = int(above[-1])
        share = (PEAK_SHARE * idd - supply[last]) / (supply[last + 1] - supply[last])
        over = span[last] + share * (span[last + 1] - span[last])
    return {"settle_us": (latest - start) * 1e6, "idd_peak_ma": float(np.max(supply)) * 1e3,
            "idd_over_us": (over - start) * 1e6}


def measure_startup(folder, corner, prediction):
    table = read_table(Path(folder, "startup.dat"), TRANSIENT_COLUMNS, CURRENT_NAME)
    for name in (STARTUP_DEVICE, CORE_CURRENT):
        if name not in table:
            raise MeasureError(f"{table.path}: no {name} column")
    time, enable = table["time"], table["v_en"]
    falls = crossings(time, enable, 0.5 * corner.vdd, rising=False)
    if len(falls) != 1:
        raise MeasureError(f"{table.path}: en must fall once, it falls {len(falls)} times")
    # State A ends where en leaves its high level, before the bias starts to turn off.
    leaves = crossings(time, enable, EDGE_START_SHARE * corner.vdd, rising=False)
    leaves = leaves[leaves <= falls[0]]
    rises = crossings(time, enable, 0.5 * corner.vdd, rising=True)
    rises = rises[rises > falls[0]]
    if len(rises) != 1:
        raise MeasureError(f"{table.path}: en must rise once after it falls, it rises {len(rises)} times")

    idd = {}
    for state, start, stop in (("A", time[0], leaves[-1]), ("B", rises[0], time[-1])):
        where = f"{table.path}: state {state}: "
        finals = bias_finals(table, start, stop, prediction, corner, where)
        _, device = clip(time, table[STARTUP_DEVICE], stop - FINAL_SHARE * (stop - start), stop)
        peak = float(np.max(np.abs(device)))
        limit = STARTUP_SHARE * abs(finals[CORE_CURRENT])
        if peak >= limit:
            raise MeasureError(f"{where}start-up device still on: {STARTUP_DEVICE} reaches {peak:.4g} A "
                               f"over the last 10 %, against 1 % of {CORE_CURRENT} ({limit:.4g} A)")
        idd[state] = supply_final(table, start, stop, where)
    return {"idd_ratio": idd["A"] / idd["B"]}


# TONE FITS

def resample(time, values, start, stop, count):
    """Cubic spline through the samples around the window, on count uniform points."""
    first = max(int(np.searchsorted(time, start)) - 2, 0)
    last = min(int(np.searchsorted(time, stop)) + 2, len(time))
    grid = start + (stop - start) * np.arange(count) / count
    return grid, CubicSpline(time[first:last], values[first:last])(grid)


def check_density(time, start, stop, frequency, what):
    samples = np.count_nonzero((time >= start) & (time <= stop))
    if samples < 10 * frequency * (stop - start):
        raise MeasureError(f"{what}: {samples} samples is under 10 a period of {frequency / 1e6:.4g} MHz")


def fit_tone(time, values, frequency):
    """Least-squares a + b cos + c sin; gives amplitude, phase in degrees and residual rms."""
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack((np.ones_like(time), np.cos(phase), np.sin(phase)))
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    residual = values - basis @ coefficients
    _, cosine, sine = coefficients
    return (float(np.hypot(cosine, sine)), math.degrees(math.atan2(-sine, cosine)),
            float(np.sqrt(np.mean(residual ** 2))))


def tone_gain(table, start, stop, label):
    time = table["time"]
    check_density(time, start, stop, TONE_HZ, f"{label} window")
    count = int(round(200 * TONE_HZ * (stop - start)))
    grid, source = resample(time, table["v_in"], start, stop, count)
    _, output = resample(time, table["v_outp"] - table["v_outn"], start, stop, count)

    fits = {}
    for name, values in (("v_in", source), ("v_outp - v_outn", output)):
        amplitude, phase, residual = fit_tone(grid, values, TONE_HZ)
        if amplitude == 0 or residual > FIT_RESIDUAL_SHARE * amplitude:
            raise MeasureError(f"{label} window: {name} fit residual {residual:.3g} V rms is over 10 % of "
                               f"the {amplitude:.3g} V tone, distorted or not settled")
        fits[name] = amplitude, phase
    shift = (fits["v_outp - v_outn"][1] - fits["v_in"][1] + 180) % 360 - 180
    if abs(shift) > 90:
        raise MeasureError(f"{label} window: wrong output sign, output is {shift:.1f} degrees from v_in")
    return float(complex_2_db(fits["v_outp - v_outn"][0] / fits["v_in"][0]))


def control_edges(time, values, vdd):
    """Times where a control leaves its level. The switches start to turn on well before a control
    reaches vdd/2, so a window ends where the control leaves its level, not at the half crossing."""
    falls = crossings(time, values, EDGE_START_SHARE * vdd, rising=False)
    rises = crossings(time, values, (1 - EDGE_START_SHARE) * vdd, rising=True)
    return [float(edge) for edge in np.concatenate([falls, rises])]


def measure_function(folder, vdd):
    table = read_table(Path(folder, "function.dat"), FUNCTION_COLUMNS)
    time = table["time"]
    edges = sorted(control_edges(time, table["v_hg"], vdd) + control_edges(time, table["v_lo"], vdd))
    stop = float(time[-1])
    if len(edges) != len(FUNCTION_CODES) - 1:
        raise MeasureError(f"{table.path}: hg and lo change {len(edges)} times, the bench walks "
                           f"{len(FUNCTION_CODES)} codes with {len(FUNCTION_CODES) - 1} changes")
    ends = edges + [stop]
    if ends[0] - TONE_WINDOW_S < time[0] - EDGE_TOLERANCE * TONE_WINDOW_S:
        raise MeasureError(f"{table.path}: first window is shorter than 20 ns")
    for before, after in zip(ends, ends[1:]):
        if after - before < TONE_WINDOW_S:
            raise MeasureError(f"{table.path}: a code lasts {(after - before) * 1e9:.1f} ns, under 20 ns")

    gains = {}
    for (label, hg, lo), end in zip(FUNCTION_CODES, ends):
        start = end - TONE_WINDOW_S
        inside = (time > start) & (time < end)
        if np.any(table["v_en"][inside] < 0.5 * vdd):
            raise MeasureError(f"{table.path}: en is not high over the {label} window")
        for name, level in (("hg", hg), ("lo", lo)):
            if np.any((table[f"v_{name}"][inside] >= 0.5 * vdd) != level):
                raise MeasureError(f"{table.path}: {name} is not {'high' if level else 'low'} over the "
                                   f"{label} window")
        gains[label] = tone_gain(table, start, end, f"{table.path}: {label}")
    return {"gain_hg_db": gains["high-gain"], "gain_lg_db": gains["low-gain"],
            "gain_hglo_db": gains["high-gain, lo high"], "gain_r3_db": gains["third-range"],
            "step_db": gains["high-gain"] - gains["low-gain"],
            "r3_step_db": gains["low-gain"] - gains["third-range"],
            "code_hg_lo_db": abs(gains["high-gain, lo high"] - gains["high-gain"])}


# RANGE CHANGE

def envelope(table, start, stop):
    """Tone amplitude of v_outp - v_outn and the DC of each output, fitted two periods at a time."""
    time = table["time"]
    ends = np.arange(start + 2 * ENVELOPE_STEP_S, stop + EDGE_TOLERANCE * ENVELOPE_STEP_S, ENVELOPE_STEP_S)
    amplitude, dc_p, dc_n = [], [], []
    for end in ends:
        begin = end - 2 * ENVELOPE_STEP_S
        check_density(time, begin, end, TONE_HZ, f"{table.path}: window ending at {end * 1e9:.1f} ns")
        count = int(round(200 * TONE_HZ * (end - begin)))
        grid, output = resample(time, table["v_outp"] - table["v_outn"], begin, end, count)
        amplitude.append(fit_tone(grid, output, TONE_HZ)[0])
        dc_p.append(float(np.mean(resample(time, table["v_outp"], begin, end, count)[1])))
        dc_n.append(float(np.mean(resample(time, table["v_outn"], begin, end, count)[1])))
    return ends, np.array(amplitude), np.array(dc_p), np.array(dc_n)


def last_outside(ends, outside, edge):
    """Time after the edge until the figure stays inside its band."""
    if not np.any(outside):
        return 0.0
    return float(ends[np.nonzero(outside)[0][-1]] - edge)


def range_change(path, vdd):
    table = read_table(path, RANGECHANGE_COLUMNS)
    time = table["time"]
    falls = crossings(time, table["v_hg"], EDGE_START_SHARE * vdd, rising=False)
    if len(falls) != 1:
        raise MeasureError(f"{table.path}: hg falls {len(falls)} times, the bench has one jump")
    edge = float(falls[0])
    stop = float(time[-1])
    if stop - edge < 5 * FINAL_S:
        raise MeasureError(f"{table.path}: the run ends {(stop - edge) * 1e9:.0f} ns after the jump")
    if np.any(table["v_lo"][time >= edge - FINAL_S] < 0.5 * vdd):
        raise MeasureError(f"{table.path}: lo is not high around the jump")

    before_ends, _, before_p, before_n = envelope(table, edge - FINAL_S, edge)
    ends, amplitude, dc_p, dc_n = envelope(table, edge, stop)
    final = ends > stop - FINAL_S
    level_db = complex_2_db(amplitude)
    final_db = float(np.mean(level_db[final]))
    settle = {"tone": last_outside(ends, np.abs(level_db - final_db) > TONE_SETTLE_DB, edge)}
    steps = []
    for name, start, values in (("outp", before_p, dc_p), ("outn", before_n, dc_n)):
        step = float(np.mean(values[final]) - np.mean(start))
        if abs(step) < 1e-4:
            raise MeasureError(f"{table.path}: {name} DC moves {step * 1e3:.3f} mV, too little to time")
        spread = float(np.ptp(values[final]))
        if spread > DC_SETTLE_SHARE * abs(step):
            raise MeasureError(f"{table.path}: {name} DC still moves {spread * 1e3:.3f} mV over the last "
                               f"100 ns, over 2 % of its {step * 1e3:.2f} mV step")
        settle[name] = last_outside(ends, np.abs(values - np.mean(values[final])) > DC_SETTLE_SHARE * abs(step), edge)
        steps.append(step)
    if np.ptp(level_db[final]) > 0.1 * TONE_SETTLE_DB:
        raise MeasureError(f"{table.path}: the tone still moves {np.ptp(level_db[final]):.3f} dB over the "
                           "last 100 ns")
    return {("settle_tone", "ns"): settle["tone"] * 1e9,
            ("settle_dc", "ns"): max(settle["outp"], settle["outn"]) * 1e9,
            ("outp_step", "mv"): steps[0] * 1e3, ("outn_step", "mv"): steps[1] * 1e3}


def measure_rangechange(folder, vdd):
    figures = {}
    for block in DC_BLOCKS:
        for (name, unit), value in range_change(Path(folder, f"rangechange_{block}.dat"), vdd).items():
            figures[f"{name}_{block}_{unit}"] = value
    return figures


# IIP3

def iip3_dbm(time, vout, vs_amp, f1, f2, rs=SOURCE_OHM):
    """IIP3 in dBm of available power per tone, from a two-tone output over whole periods.

    The window runs from time[0] to time[-1] and must hold whole periods of both tones. Each
    third-order product is set against its neighbouring tone and the worse side is returned.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if time.shape != vout.shape or time.ndim != 1 or len(time) < 4:
        raise MeasureError("two-tone waveform: time and vout must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vout))):
        raise MeasureError("two-tone waveform: NaN or infinite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("two-tone waveform: time does not increase")
    if not 0 < f1 < f2 < 2 * f1 or vs_amp <= 0 or rs <= 0:
        raise MeasureError("two-tone waveform: need 0 < f1 < f2 < 2 f1, vs_amp > 0 and rs > 0")

    duration = time[-1] - time[0]
    periods = []
    for frequency in (f1, f2):
        count = frequency * duration
        if abs(count - round(count)) > EDGE_TOLERANCE * count:
            raise MeasureError(f"two-tone window of {duration * 1e9:.6g} ns holds {count:.6g} periods of "
                               f"{frequency / 1e6:.6g} MHz, not a whole number")
        periods.append(int(round(count)))
    bin1, bin2 = periods
    check_density(time, time[0], time[-1], f2, "two-tone waveform")

    count = max(len(time) - 1, 16 * bin2)
    steps = np.diff(time)
    if count == len(time) - 1 and np.allclose(steps, steps.mean(), rtol=1e-6, atol=0):
        samples = vout[:-1]
    else:
        _, samples = resample(time, vout, time[0], time[-1], count)
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / count

    fundamental = (spectrum[bin1], spectrum[bin2])
    products = (spectrum[2 * bin1 - bin2], spectrum[2 * bin2 - bin1])
    if min(fundamental) == 0 or max(products) <= 1e-9 * max(fundamental):
        raise MeasureError("two-tone waveform: no third-order product above the numerical floor")
    available_dbm = 10 * math.log10(vs_amp ** 2 / (8 * rs) / 1e-3)
    sides = [10 * math.log10(tone / product) for tone, product in zip(fundamental, products) if product > 0]
    return available_dbm + min(sides)


# TRANSISTOR TWO-TONE

TWO_TONE_HZ = (500e6, 510e6)
TWO_TONE_WINDOW_S = 100e-9
TWO_TONE_COLUMNS = ("time", "v_src", "v_in", "v_out")
TONE_BALANCE = 0.01  # largest difference between the two source tones, of their mean
POWER_STEP_DB = 3  # least step between the two powers
SLOPE_TOLERANCE = 0.3  # on the 3:1 slope of each product against its neighbouring tone


def tone_lines(time, values, frequencies):
    """Complex amplitude of each tone that fits whole periods into the window, cosine phase."""
    duration = time[-1] - time[0]
    count = max(len(time) - 1, int(round(16 * max(frequencies) * duration)))
    grid, samples = resample(time, values, time[0], time[-1], count)
    return [complex(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - time[0]))))
            for frequency in frequencies]


def tone_power_dbm(amplitude):
    """Available power of a source tone of this open-circuit amplitude into the source resistance."""
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_OHM) / 1e-3)


def two_tone_run(path):
    table = read_table(path, TWO_TONE_COLUMNS)
    time = table["time"]
    duration = time[-1] - time[0]
    if abs(duration - TWO_TONE_WINDOW_S) > EDGE_TOLERANCE * TWO_TONE_WINDOW_S:
        raise MeasureError(f"{path}: window of {duration * 1e9:.6g} ns, expected 100 ns")
    f1, f2 = TWO_TONE_HZ

    source = [abs(line) for line in tone_lines(time, table["v_src"], TWO_TONE_HZ)]
    amplitude = (source[0] + source[1]) / 2
    if amplitude == 0 or abs(source[0] - source[1]) > TONE_BALANCE * amplitude:
        raise MeasureError(f"{path}: source tones of {source[0]:.4g} and {source[1]:.4g} V are not equal")

    try:
        iip3 = iip3_dbm(time, table["v_out"], amplitude, f1, f2)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    tone1, tone2, lower, upper = tone_lines(time, table["v_out"], (f1, f2, 2 * f1 - f2, 2 * f2 - f1))
    pin = tone_lines(time, table["v_in"], (f1,))[0]
    gain = tone1 / pin
    if gain.real <= 0:
        raise MeasureError(f"{path}: wrong output sign, v_out is {math.degrees(np.angle(gain)):.1f} degrees "
                           "from v_in at 500 MHz")
    return {"power_dbm": tone_power_dbm(amplitude), "iip3_dbm": iip3,
            "gain_db": float(complex_2_db(gain)),
            "sides": ((abs(tone1), abs(lower)), (abs(tone2), abs(upper)))}


def im3_slope_name(gain_range):
    """Low gain's slope is im3_slope, another range's im3_slope_<range>."""
    return "im3_slope" if gain_range == "lg" else f"im3_slope_{gain_range}"


def measure_twotone(folder, prefix="twotone", gain_range="lg"):
    """A range's IIP3 at the lower of two powers, once the products rise 3 dB for every dB of tone.
    The range names the figures."""
    low = two_tone_run(Path(folder, f"{prefix}_low.dat"))
    high = two_tone_run(Path(folder, f"{prefix}_high.dat"))
    if high["power_dbm"] - low["power_dbm"] < POWER_STEP_DB:
        raise MeasureError(f"{folder}: powers of {low['power_dbm']:.2f} and {high['power_dbm']:.2f} dBm are "
                           f"less than {POWER_STEP_DB} dB apart")

    slopes = []
    for (tone_low, product_low), (tone_high, product_high) in zip(low["sides"], high["sides"]):
        slopes.append(math.log10(product_high / product_low) / math.log10(tone_high / tone_low))
    slope = max(slopes, key=lambda value: abs(value - 3))
    if abs(slope - 3) > SLOPE_TOLERANCE:
        raise MeasureError(f"{folder}: third-order products rise {slopes[0]:.3f} and {slopes[1]:.3f} dB a dB "
                           f"of tone between {low['power_dbm']:.2f} and {high['power_dbm']:.2f} dBm, "
                           f"not 3 within {SLOPE_TOLERANCE}")
    return {f"iip3_{gain_range}_dbm": low["iip3_dbm"], im3_slope_name(gain_range): slope,
            f"gain_{gain_range}_db": low["gain_db"]}


def measure_twotone_ranges(folder):
    """The transistor two-tone bench's figures in every range it runs."""
    figures = {}
    for gain_range, prefix in TWO_TONE_PREFIXES.items():
        figures.update(measure_twotone(folder, prefix, gain_range))
    return figures


# COMMAND

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def environment(value, name, what):
    if value is None:
        value = os.environ.get(name)
    if value in (None, ""):
        raise MeasureError(f"no {what} (set {name} or pass its option)")
    return value


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} '{text}' is not finite")
    return value


def supply_voltage(arguments):
    vdd = number(environment(arguments.vdd, "SIGNOFF_VDD", "supply voltage"), "supply voltage")
    if not vdd > 0:
        raise MeasureError(f"supply voltage {vdd} is not positive")
    return vdd


def run_corner(arguments):
    return Corner(name=environment(arguments.corner, "SIGNOFF_CORNER", "corner"),
                  process=environment(arguments.process, "SIGNOFF_PROCESS", "process"),
                  vdd=supply_voltage(arguments),
                  temp=number(environment(arguments.temp, "SIGNOFF_TEMP", "temperature"), "temperature"),
                  res=environment(arguments.res, "SIGNOFF_RES", "resistor corner"))


def run(arguments):
    folder = Path(environment(arguments.dir, "SIGNOFF_DIR", "run folder"))
    if not folder.is_dir():
        raise MeasureError(f"{folder}: run folder missing")
    bench = arguments.bench
    if bench == "ac":
        figures = measure_ac(folder)

        # The sizing's predicted path mismatch is printed beside the simulated one, for the record.
        # A corner the sizing does not predict (a crossing) still gives its simulated figures.
        if arguments.corner or os.environ.get("SIGNOFF_CORNER"):
            corner = run_corner(arguments)
            prediction = read_prediction(arguments.prediction, corner)
            if not prediction:
                print(f"measure: ac: note: {arguments.prediction} has no prediction for corner {corner}, "
                      "so the sizing's path mismatch is not printed", file=sys.stderr)
                return figures
            for gain_range in ("hg", "lg"):
                name = f"mismatch_{gain_range}_500m_db"
                if name not in prediction:
                    raise MeasureError(f"{arguments.prediction}: no {name} for corner {corner}")
                figures[f"path_mismatch_{gain_range}_sizing_db"] = prediction[name][0]
        return figures
    if bench == "noise":
        return measure_noise(folder)
    if bench == "stability":
        return measure_stability(folder)
    if bench == "csloop":
        return measure_loop(folder)
    if bench == "function":
        return measure_function(folder, supply_voltage(arguments))
    if bench == "twotone":
        return measure_twotone_ranges(folder)
    if bench == "rangechange":
        return measure_rangechange(folder, supply_voltage(arguments))

    corner = run_corner(arguments)
    prediction = corner_prediction(arguments.prediction, corner)
    benches = {"supply": measure_supply, "enable": measure_enable, "startup": measure_startup}
    return benches[bench](folder, corner, prediction)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    bench = next((word for word in argv if word in BENCHES), "?")
    parser = Parser(prog="python3 -m lna.measure")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir")
    parser.add_argument("--corner")
    parser.add_argument("--process")
    parser.add_argument("--vdd")
    parser.add_argument("--temp")
    parser.add_argument("--res")
    parser.add_argument("--prediction", default=str(PREDICTION))
    try:
        arguments = parser.parse_args(argv)
        figures = run(arguments)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure: {bench}: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # a crash is a failed check too, kept to one line
        print(f"measure: {bench}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
