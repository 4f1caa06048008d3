import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]

# plain pytest puts only tests/ on the path, so add the project root for lna
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lna import plots  # noqa: E402
from lna.measure import MeasureError  # noqa: E402


@pytest.fixture
def run(request):
    path = ROOT / "build" / "tests" / re.sub(r"[^A-Za-z0-9_.-]", "_", request.node.name)
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def write_noise(run, corner, nf_db):
    """Flat noise files of every range whose source-referred noise gives nf_db in high gain."""
    folder = run / "spec" / "noise" / corner
    folder.mkdir(parents=True)
    frequency = np.logspace(7, math.log10(2e9), 51)
    source = 4 * skrf.constants.K_BOLTZMANN * skrf.constants.T0 * 50
    for label, figure in (("hg", nf_db), ("lg", nf_db + 1), ("r3", nf_db + 3.5)):
        inoise = np.full(len(frequency), math.sqrt((10 ** (figure / 10) - 1) * source))
        lines = [" frequency       onoise_spectrum inoise_spectrum "]
        lines += [f" {f: .8e}  {4 * v: .8e}  {v: .8e} " for f, v in zip(frequency, inoise)]
        (folder / f"noise_{label}.dat").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text("* lna_core, extracted by signoff\n")


# WORST CORNER

@pytest.mark.parametrize("figures, worst", [({"tt": 4.0, "ss_hot": 4.6, "ff_hot": 4.3}, "ss_hot"),
                                            ({"tt": 4.0, "ss_hot": 4.3, "ff_hot": 4.6}, "ff_hot"),
                                            ({"tt": 4.6, "ss_hot": 4.3, "ff_hot": 4.0}, "tt")])
def test_worst_noise_corner(run, figures, worst):
    for corner, nf_db in figures.items():
        write_noise(run, corner, nf_db)
    corner, nf_db = plots.worst_noise_corner(run)
    assert corner == worst
    assert nf_db == pytest.approx(figures[worst], abs=1e-6)


def test_mismatch_sample_is_no_corner(run):
    write_noise(run, "tt", 4.0)
    write_noise(run, "ss_hot", 4.3)
    write_noise(run, "tt_sample_1", 4.9)
    assert plots.worst_noise_corner(run)[0] == "ss_hot"


# MISSING FILES

def test_missing_noise_file_fails(run):
    write_noise(run, "tt", 4.0)
    write_noise(run, "ss_hot", 4.3)
    (run / "spec" / "noise" / "ss_hot" / "noise_hg.dat").unlink()
    with pytest.raises(MeasureError, match=r"ss_hot/noise_hg\.dat: missing"):
        plots.worst_noise_corner(run)


def test_run_without_typical_fails(run):
    write_noise(run, "ss_hot", 4.3)
    with pytest.raises(plots.PlotError, match="no tt run"):
        plots.worst_noise_corner(run)


def test_command_with_missing_bench_fails(run, capsys):
    write_noise(run, "tt", 4.0)
    assert plots.main([str(run), str(run / "doc")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("plots: ") and len(error.splitlines()) == 1
    assert "spec/ac/tt: missing" in error


# DRAWING

def test_noise_plot_is_small(run):
    write_noise(run, "tt", 4.0)
    write_noise(run, "ss_hot", 4.3)
    path = plots.plot_noise(run, run)
    assert path.name == "nf.png"
    assert 0 < path.stat().st_size < plots.LARGEST_BYTES
    assert path.read_bytes()[16:24] == (500).to_bytes(4, "big") + (350).to_bytes(4, "big")


def write_columns(path, columns):
    names = list(columns)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f" {value: .8e} " for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


def write_two_tone(run, bench, cubic, columns, subfolder="", prefix="twotone"):
    folder = run / "spec" / bench / "tt"
    (folder / subfolder).mkdir(parents=True, exist_ok=True)
    for name, amplitude in (("low", 0.02), ("high", 0.035566)):
        time = 400e-9 + np.linspace(0, 100e-9, 5001)
        source = amplitude * (np.sin(2 * np.pi * 500e6 * time) + np.sin(2 * np.pi * 510e6 * time))
        pin = source / 2
        values = {"time": time, "v_src": source, "v_in": pin, "v_out": 2 * pin + cubic * pin ** 3}
        write_columns(folder / subfolder / f"{prefix}_{name}.dat", {column: values[column] for column in columns})
    (folder / "cells.spice").write_text("".join(f"* {cell}, extracted by Magic\n" for cell in plots.CELLS))


def write_both_ranges(run):
    """Both ranges' two-tone windows of the transistor bench and of the model bench."""
    columns = ("time", "v_src", "v_in", "v_out")
    write_two_tone(run / "transistors", "twotone", -80.0, columns)
    write_two_tone(run / "transistors", "twotone", -40.0, columns, prefix="twotone_r3")
    write_two_tone(run / "model", "model", -40.0, columns)
    write_two_tone(run / "model", "model", -20.0, columns, "twotone_r3")


def test_two_tone_plot_with_model(run):
    write_both_ranges(run)
    (run / "model" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                       "iip3_lg,ss_hot,-2.5,dBm,schematic\n"
                                                       "iip3_lg,tt,-1.75,dBm,schematic\n"
                                                       "iip3_r3,tt,1.25,dBm,schematic\n")
    path = plots.plot_twotone(run / "transistors", run, run / "model")
    assert 0 < path.stat().st_size < plots.LARGEST_BYTES
    assert plots.model_iip3(run / "model") == -1.75
    assert plots.model_iip3(run / "model", "iip3_r3") == 1.25
    assert plots.view(run / "transistors" / "spec" / "twotone" / "tt") == "every cell extracted"


def test_two_tone_plot_without_third_range_fails(run):
    write_two_tone(run / "transistors", "twotone", -80.0, ("time", "v_src", "v_in", "v_out"))
    with pytest.raises(MeasureError, match="twotone_r3_low.dat: missing"):
        plots.plot_twotone(run / "transistors", run)


def test_model_without_iip3_row_fails(run):
    write_both_ranges(run)
    (run / "model" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                       "iip3_lg,ss_hot,-2.5,dBm,schematic\n")
    with pytest.raises(plots.PlotError, match="0 rows of iip3_lg at tt, expected 1"):
        plots.plot_twotone(run / "transistors", run, run / "model")
