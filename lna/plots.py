import argparse
import csv
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter
from skrf.mathFunctions import complex_2_db

from . import measure
from .datasheet import DatasheetError, netlist_view
from .measure import MeasureError

TYPICAL = "tt"
SAMPLE_MARK = "_sample_"  # signoff names a mismatch sample CORNER_sample_N
FIGURE_INCHES = (5, 3.5)
DPI = 100
LARGEST_BYTES = 100_000
SETTLE_LIMIT_US = 1.0
ENABLE_SPAN_US = (-0.1, 1.5)
ENABLE_SPAN_SHARE = (0.8, 1.2)
SPECTRUM_HZ = (440e6, 570e6)
NOISE_SPAN_MHZ = (50, 2000)
NOISE_SPAN_DB = (0, 12)
SPECTRUM_FLOOR_DBV = -160
RANGES = {"hg": "high gain", "lg": "low gain", "r3": "third range"}
CELLS = ("lna_core", "lna_tail", "lna_cscoup", "lna_sf", "lna_bias")

# the model bench's low-power two-tone window and its IIP3 row
MODEL_TWO_TONE = "twotone_low.dat"
MODEL_TWO_TONE_R3 = "twotone_r3/twotone_low.dat"
MODEL_IIP3_ROW = "iip3_lg"
MODEL_IIP3_ROW_R3 = "iip3_r3"


class PlotError(Exception):
    pass


# RUN FOLDERS

def bench_folder(run, bench, corner):
    folder = Path(run, "spec", bench, corner)
    if not folder.is_dir():
        raise PlotError(f"{folder}: missing, the run has no {bench} bench at {corner}")
    return folder


def run_corners(run, bench):
    """Corners of one bench in a run, mismatch samples left out."""
    folder = Path(run, "spec", bench)
    if not folder.is_dir():
        raise PlotError(f"{folder}: missing, the run has no {bench} bench")
    corners = sorted(path.name for path in folder.iterdir() if path.is_dir() and SAMPLE_MARK not in path.name)
    if TYPICAL not in corners:
        raise PlotError(f"{folder}: no {TYPICAL} run")
    return corners


def worst_noise_corner(run):
    """Corner with the highest high-gain NF at 500 MHz, and that NF."""
    figures = {corner: measure.measure_noise(bench_folder(run, "noise", corner))["nf_hg_500m_db"]
               for corner in run_corners(run, "noise")}
    worst = max(figures, key=figures.get)
    return worst, figures[worst]


def model_iip3(run, name=MODEL_IIP3_ROW):
    path = Path(run, "spec", "values.csv")
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    with path.open(newline="") as stream:
        rows = [row for row in csv.DictReader(stream)
                if row.get("row") == name and row.get("where") == TYPICAL]
    if len(rows) != 1:
        raise PlotError(f"{path}: {len(rows)} rows of {name} at {TYPICAL}, expected 1")
    return measure.number(rows[0]["value"], f"{path}: {name}")


# FIGURES

def new_figure(rows=1):
    figure = Figure(figsize=FIGURE_INCHES, dpi=DPI)
    return figure, figure.subplots(rows, 1, sharex=True, squeeze=False)[:, 0]


def save(figure, source, path):
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    size = path.stat().st_size
    if size > LARGEST_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {LARGEST_BYTES}")
    return path


def frequency_axis(axis):
    axis.axvspan(*(np.array(measure.BAND_HZ) / 1e6), color="0.92", zorder=0)
    axis.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.grid(True, which="both", linewidth=0.3)


def view(folder):
    """What a run simulated, shortened where every cell of the lna is extracted."""
    try:
        text = netlist_view(folder)
    except DatasheetError as error:
        raise PlotError(str(error)) from None
    return "every cell extracted" if text == f"{', '.join(CELLS)} extracted" else text


def plot_gain(run, out):
    folder = bench_folder(run, "ac", TYPICAL)
    figure, (gain_axis, match_axis) = new_figure(rows=2)
    for label, name in RANGES.items():
        table = measure.read_table(folder / f"ac_{label}.dat", measure.AC_COLUMNS)
        frequency = table["frequency"]
        if np.any(table["vin"] == 0):
            raise PlotError(f"{table.path}: vin is zero")
        gain = (table["voutp"] - table["voutn"]) / table["vin"]
        spot = complex_2_db(measure.at_frequency(frequency, gain, 500e6))
        gain_axis.semilogx(frequency / 1e6, complex_2_db(gain), label=f"{name}, {spot:.1f} dB at 500 MHz")
        match_axis.semilogx(frequency / 1e6, measure.reflection_db(table["vport"]), label=name)

    for axis in (gain_axis, match_axis):
        frequency_axis(axis)
        axis.legend(fontsize=7)
    gain_axis.set_ylabel("Gain (dB)")
    match_axis.set_ylabel("S11 (dB)")
    match_axis.set_xlabel("Frequency (MHz)")
    gain_axis.set_title("Gain and input match", fontsize=10)
    return save(figure, f"{run}, {TYPICAL}, {view(folder)}", out / "gain_s11.png")


def plot_noise(run, out):
    worst, _ = worst_noise_corner(run)
    corners = [TYPICAL] if worst == TYPICAL else [TYPICAL, worst]
    figure, (axis,) = new_figure()
    for color, corner in zip(("C0", "C3"), corners):
        folder = bench_folder(run, "noise", corner)
        for style, (label, name) in zip(("-", "--", ":"), RANGES.items()):
            table = measure.read_table(folder / f"noise_{label}.dat", measure.NOISE_COLUMNS)
            if np.any(table["inoise_spectrum"] <= 0):
                raise PlotError(f"{table.path}: inoise_spectrum is not positive everywhere")
            axis.semilogx(table["frequency"] / 1e6, measure.noise_figure_db(table["inoise_spectrum"]),
                          style, color=color, label=f"{corner}, {name}")

    frequency_axis(axis)
    axis.set_xlim(*NOISE_SPAN_MHZ)
    axis.set_ylim(*NOISE_SPAN_DB)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("NF (dB)")
    title = "Noise figure" + ("" if worst == TYPICAL else f", typical and worst corner ({worst})")
    axis.set_title(title, fontsize=10)
    return save(figure, f"{run}, {', '.join(corners)}, {view(folder)}", out / "nf.png")


def plot_enable(run, out):
    folder = bench_folder(run, "enable", TYPICAL)
    table = measure.read_table(folder / "enable.dat", measure.TRANSIENT_COLUMNS, measure.CURRENT_NAME)
    time = table["time"]

    # en is driven to the supply through 1 kohm, so its last sample stands in for vdd
    start = measure.enable_edge(table, table["v_en"][-1])
    figure, (axis,) = new_figure()
    for name in measure.bias_currents(table):
        final = measure.final_value(table, name, start, time[-1], f"{table.path}: ")
        axis.plot((time - start) * 1e6, table[name] / final, linewidth=1,
                  label=f"{name.removeprefix('i_')}, {final * 1e3:.3g} mA")

    band = measure.SETTLE_BAND
    axis.axhspan(1 - band, 1 + band, color="0.85", zorder=0, label=f"{100 * band:g} % band")
    axis.axvline(SETTLE_LIMIT_US, color="k", linestyle=":", linewidth=1)
    axis.text(SETTLE_LIMIT_US, ENABLE_SPAN_SHARE[1] - 0.02, f" {SETTLE_LIMIT_US:g} us", fontsize=7, va="top")
    axis.set_xlim(*ENABLE_SPAN_US)
    axis.set_ylim(*ENABLE_SPAN_SHARE)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2, loc="lower right", framealpha=1)
    axis.set_xlabel("Time after en rises (us)")
    axis.set_ylabel("Current over its final value")
    axis.set_title("Bias settling after enable, high gain", fontsize=10)
    return save(figure, f"{run}, {TYPICAL}, {view(folder)}", out / "enable.png")


def line_spectrum(time, values):
    """Amplitude in dBV of every whole-window line, from a uniform resampling of the window."""
    duration = time[-1] - time[0]
    count = max(len(time) - 1, int(round(16 * SPECTRUM_HZ[1] * duration)))
    _, samples = measure.resample(time, values, time[0], time[-1], count)
    amplitude = np.abs(np.fft.rfft(samples)) * 2 / count
    frequency = np.arange(len(amplitude)) / duration
    inside = (frequency >= SPECTRUM_HZ[0]) & (frequency <= SPECTRUM_HZ[1])
    return frequency[inside], np.maximum(complex_2_db(amplitude[inside]), SPECTRUM_FLOOR_DBV)


def two_tone_panel(axis, table, label, model_table=None, model_label=None):
    """One range's output spectrum: the transistors as lines, the model as markers, the products marked."""
    frequency, level = line_spectrum(table["time"], table["v_out"])
    axis.vlines(frequency / 1e6, SPECTRUM_FLOOR_DBV, level, color="C0", linewidth=1.5, label=label)
    heights = dict(zip(np.round(frequency / 1e6, 3), level))
    if model_table is not None:
        model_frequency, model_level = line_spectrum(model_table["time"], model_table["v_out"])
        axis.plot(model_frequency / 1e6, model_level, "_", color="C1", markersize=10, markeredgewidth=2,
                  label=model_label)

    # fundamentals and third-order products
    f1, f2 = measure.TWO_TONE_HZ
    marks = {f1: "f1", f2: "f2", 2 * f1 - f2: "2f1-f2", 2 * f2 - f1: "2f2-f1"}
    for point, name in marks.items():
        height = heights[round(point / 1e6, 3)]
        axis.annotate(name, (point / 1e6, height), textcoords="offset points", xytext=(0, 4), ha="center",
                      fontsize=7)
    top = max(heights.values())
    axis.set_ylim(top - 110, top + 15)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right")
    axis.set_ylabel("outp - outn (dBV)", fontsize=8)


def plot_twotone(run, out, model=None):
    """The two-tone spectra of low gain and of the third range at the lower power, at tt."""
    folder = bench_folder(run, "twotone", TYPICAL)
    figures = measure.measure_twotone_ranges(folder)

    figure, axes = new_figure(2)
    sources = [str(run)]
    if model is not None:
        sources.append(f"model {model}")
    panels = (("lg", "low gain", MODEL_TWO_TONE, MODEL_IIP3_ROW),
              ("r3", "third range", MODEL_TWO_TONE_R3, MODEL_IIP3_ROW_R3))
    for axis, (gain_range, name, model_dat, row) in zip(axes, panels):
        table = measure.read_table(folder / f"{measure.TWO_TONE_PREFIXES[gain_range]}_low.dat",
                                   measure.TWO_TONE_COLUMNS)
        source = measure.tone_lines(table["time"], table["v_src"], measure.TWO_TONE_HZ)
        model_table = model_label = None
        if model is not None:
            model_table = measure.read_table(bench_folder(model, "model", TYPICAL) / model_dat,
                                             measure.TWO_TONE_COLUMNS)
            model_label = f"model, IIP3 {model_iip3(model, row):.1f} dBm"
        two_tone_panel(axis, table, f"transistors, IIP3 {figures[f'iip3_{gain_range}_dbm']:.1f} dBm",
                       model_table, model_label)
        axis.set_title(f"Two tones, {name}, {measure.tone_power_dbm(abs(source[0])):.0f} dBm a tone", fontsize=9)
    axes[-1].set_xlabel("Frequency (MHz)")
    return save(figure, f"{', '.join(sources)}, {TYPICAL}, {view(folder)}", out / "twotone.png")


# COMMAND

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PlotError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m lna.plots", description="Draw the datasheet plots from a signoff run folder.")
    parser.add_argument("run", help="folder with spec/BENCH/CORNER/ as signoff sim --out leaves it")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--twotone", help="run folder of the two-tone bench (default: run)")
    parser.add_argument("--model", help="run folder of the model bench, drawn beside the transistor two-tone")
    try:
        arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        drawn = [plot_gain(arguments.run, out), plot_noise(arguments.run, out), plot_enable(arguments.run, out),
                 plot_twotone(arguments.twotone or arguments.run, out, arguments.model)]
    except (PlotError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in drawn:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
