import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]

# plain pytest puts only tests/ on the path, so add the project root for lna
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lna import measure  # noqa: E402
from lna.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PREDICTION = CASES / "prediction.csv"
VDD = 1.8
TT = measure.Corner("tt", "tt", 1.8, 27, "typ")
SS_COLD = measure.Corner("ss_cold", "ss", 1.62, -40, "high")
FF_HOT = measure.Corner("ff_hot", "ff", 1.98, 85, "low")


@pytest.fixture
def folder(request):
    path = ROOT / "build" / "tests" / re.sub(r"[^A-Za-z0-9_.-]", "_", request.node.name)
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def write_wrdata(path, columns):
    """Write (name, values) pairs as ngspice wrdata does, a complex vector as two columns."""
    names, data = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f" {value: .8e} " for value in row) for row in zip(*data)]
    path.write_text("\n".join(lines) + "\n")


def expect_error(pattern, function, *arguments):
    with pytest.raises(MeasureError, match=pattern):
        function(*arguments)


# 6 DB PAD IN NGSPICE

@pytest.fixture(scope="module")
def pad_run():
    assert shutil.which("ngspice"), "ngspice is not installed"
    path = ROOT / "build" / "tests" / "pad"
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    shutil.copy(CASES / "pad.cir", path)
    (path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "pad.cir"], cwd=path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


def pad_network():
    media = skrf.media.DefinedGammaZ0(frequency=skrf.Frequency(500, 500, 1, "MHz"), z0=50)
    pad = media.shunt_resistor(150) ** media.resistor(37.5) ** media.shunt_resistor(150)
    into_150 = pad ** media.resistor(150) ** media.short()
    into_25 = pad ** media.resistor(25) ** media.short()
    return pad, into_150, into_25


def test_pad_gain_and_match(pad_run):
    pad, into_150, into_25 = pad_network()
    figures = measure.measure_ac(pad_run)

    assert figures["gain_hg_db"] == pytest.approx(20 * math.log10(abs(pad.s[0, 1, 0])), abs=1e-4)
    assert figures["gain_hg_dev_db"] == pytest.approx(0, abs=1e-4)
    assert figures["s11_hg_db"] < -100
    assert figures["s11_lg_db"] == pytest.approx(20 * math.log10(abs(into_150.s[0, 0, 0])), abs=1e-4)
    assert figures["s11_lg_db"] == pytest.approx(-18.0618, abs=1e-3)

    # into 150 ohm the pin sees 37.5 ohm ahead of 75 ohm
    assert figures["gain_lg_db"] == pytest.approx(20 * math.log10(75 / 112.5), abs=1e-4)
    assert figures["step_db"] == pytest.approx(20 * math.log10(0.5 / (75 / 112.5)), abs=1e-4)
    assert figures["a1_hg_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["a2_hg_db"] == pytest.approx(-12.0412, abs=1e-3)
    assert figures["path_mismatch_hg_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["path_mismatch_lg_db"] == pytest.approx(6.0206, abs=1e-3)

    # into 25 ohm the pin sees 37.5 ohm ahead of 150 ohm and 25 ohm in parallel
    r3_out = 150 * 25 / 175
    assert figures["gain_r3_db"] == pytest.approx(20 * math.log10(r3_out / (37.5 + r3_out)), abs=1e-4)
    assert figures["r3_step_db"] == pytest.approx(figures["gain_lg_db"] - figures["gain_r3_db"], abs=1e-9)
    assert figures["s11_r3_db"] == pytest.approx(20 * math.log10(abs(into_25.s[0, 0, 0])), abs=1e-4)
    assert figures["path_mismatch_r3_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["code_hg_lo_db"] == pytest.approx(0, abs=1e-9)


def test_pad_noise_figure_is_its_loss(pad_run):
    pad, _, _ = pad_network()
    loss_db = -20 * math.log10(abs(pad.s[0, 1, 0]))
    figures = measure.measure_noise(pad_run)
    assert len(figures) == 9
    for name, value in figures.items():
        assert value == pytest.approx(loss_db, abs=2e-3), name


def test_command_prints_figures(pad_run):
    result = subprocess.run([sys.executable, "-m", "lna.measure", "ac", "--dir", str(pad_run)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    figures = {}
    for line in lines:
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line)
        assert match, line
        figures[match[1]] = float(match[2])
    assert figures["gain_hg_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["s11_lg_db"] == pytest.approx(-18.0618, abs=1e-3)


def test_command_error_is_one_line(folder):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "-m", "lna.measure", "noise"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("measure: noise: ")
    assert "noise_hg.dat: missing" in result.stderr


# GARBLED FILES

def pad_copy(pad_run, folder):
    for name in ("ac_hg.dat", "ac_lg.dat", "ac_r3.dat", "ac_hglo.dat"):
        shutil.copy(pad_run / name, folder)
    return (folder / "ac_hg.dat").read_text()


def test_swapped_port_order_fails(pad_run, folder):
    lines = pad_copy(pad_run, folder).splitlines()
    swapped = []
    for line in lines:
        fields = line.split()
        fields[1:3], fields[3:5] = fields[3:5], fields[1:3]
        swapped.append(" ".join(fields))
    (folder / "ac_hg.dat").write_text("\n".join(swapped) + "\n")
    expect_error(r"ac_hg\.dat: line 1: header 'frequency vin vin vport vport", measure.measure_ac, folder)


def test_cut_mid_line_fails(pad_run, folder):
    text = pad_copy(pad_run, folder)
    cut = text.index("\n", len(text) // 2) + 40
    (folder / "ac_hg.dat").write_text(text[:cut])
    line = text[:cut].count("\n") + 1
    expect_error(rf"ac_hg\.dat: line {line}: cut off mid-line", measure.measure_ac, folder)


def test_cut_before_1ghz_fails(pad_run, folder):
    lines = pad_copy(pad_run, folder).splitlines()
    kept = lines[:1] + [line for line in lines[1:] if float(line.split()[0]) < 8e8]
    (folder / "ac_hg.dat").write_text("\n".join(kept) + "\n")
    expect_error(r"ac_hg\.dat: sweep covers 1e\+07 to 7\.943e\+08 Hz", measure.measure_ac, folder)


def test_nan_fails(pad_run, folder):
    lines = pad_copy(pad_run, folder).splitlines()
    fields = lines[30].split()
    fields[5] = "nan"
    lines[30] = " ".join(fields)
    (folder / "ac_hg.dat").write_text("\n".join(lines) + "\n")
    expect_error(r"ac_hg\.dat: line 31: NaN", measure.measure_ac, folder)


# AC AND STABILITY WORST VALUES

# rounded as wrdata prints them, so that the band edges fall on sweep points
FREQUENCY = np.unique([float(f"{value:.8e}") for value in np.append(np.logspace(7, 10, 61), 5e8)])


def in_band_line(low, middle, high):
    """Piecewise linear in log frequency through 100 MHz, 500 MHz and 1 GHz."""
    axis = np.log10(FREQUENCY)
    return np.interp(axis, np.log10([1e8, 5e8, 1e9]), [low, middle, high])


def write_ac(path, s11, gain, a1=4.0, a2=2.4):
    vport = (1 + s11) / 2
    vin = 0.8 * vport * np.exp(-0.1j)
    write_wrdata(path, [("frequency", FREQUENCY), ("vport", vport), ("vin", vin),
                        ("voutp", vin * gain / 2), ("voutn", -vin * gain / 2),
                        ("vcgo", a1 * vin), ("vcso", -a2 * vin)])


@pytest.mark.parametrize("s11_ends, deviation_ends", [((0.3, 0.1), (-2.0, 1.0)),
                                                     ((0.1, 0.3), (1.0, -2.0))])
def test_ac_picks_worst_in_band(folder, s11_ends, deviation_ends):
    band = (FREQUENCY >= 1e8) & (FREQUENCY <= 1e9)
    s11 = np.where(band, in_band_line(s11_ends[0], 0.2, s11_ends[1]), 0.9)
    deviation_db = np.where(band, in_band_line(deviation_ends[0], 0, deviation_ends[1]), 10)
    write_ac(folder / "ac_hg.dat", s11 + 0j, 6.4 * 10 ** (deviation_db / 20) + 0j)
    write_ac(folder / "ac_lg.dat", np.full(len(FREQUENCY), 0.05 + 0j), np.full(len(FREQUENCY), 3.2 + 0j),
             a1=2.0, a2=1.6)
    write_ac(folder / "ac_r3.dat", np.full(len(FREQUENCY), 0.04 + 0j), np.full(len(FREQUENCY), 1.6 + 0j),
             a1=1.0, a2=0.9)
    write_ac(folder / "ac_hglo.dat", s11 + 0j, 6.3 * 10 ** (deviation_db / 20) + 0j)
    figures = measure.measure_ac(folder)

    assert figures["s11_hg_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    assert figures["s11_lg_db"] == pytest.approx(20 * math.log10(0.05), abs=1e-6)
    assert figures["gain_hg_dev_db"] == pytest.approx(2.0, abs=1e-6)
    assert figures["gain_hg_db"] == pytest.approx(20 * math.log10(6.4), abs=1e-6)
    assert figures["step_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert figures["a1_hg_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-6)
    assert figures["path_mismatch_hg_db"] == pytest.approx(20 * math.log10(4.0 / 2.4), abs=1e-6)
    assert figures["path_mismatch_lg_db"] == pytest.approx(20 * math.log10(2.0 / 1.6), abs=1e-6)
    assert figures["s11_r3_db"] == pytest.approx(20 * math.log10(0.04), abs=1e-6)
    assert figures["r3_step_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert figures["path_mismatch_r3_db"] == pytest.approx(20 * math.log10(1.0 / 0.9), abs=1e-6)
    assert figures["code_hg_lo_db"] == pytest.approx(20 * math.log10(6.4 / 6.3), abs=1e-6)


@pytest.mark.parametrize("swap, pattern", [("outputs", "wrong output sign at 100 MHz"),
                                           ("paths", "wrong CG path sign")])
def test_ac_wrong_sign_fails(folder, swap, pattern):
    flat = np.ones(len(FREQUENCY))
    write_ac(folder / "ac_lg.dat", 0.1 * flat + 0j, 3.2 * flat + 0j)
    write_ac(folder / "ac_r3.dat", 0.1 * flat + 0j, 1.6 * flat + 0j)
    write_ac(folder / "ac_hglo.dat", 0.1 * flat + 0j, 6.4 * flat + 0j)
    if swap == "outputs":
        write_ac(folder / "ac_hg.dat", 0.1 * flat + 0j, -6.4 * flat + 0j)
    else:
        write_ac(folder / "ac_hg.dat", 0.1 * flat + 0j, 6.4 * flat + 0j, a1=-4.0, a2=-2.4)
    expect_error(pattern, measure.measure_ac, folder)


def write_stability(path, s11_peak, zoutp_least, zoutn_least):
    frequency = np.logspace(7, 10, 61)
    s11 = np.full(len(frequency), 0.1 + 0j)
    s11[45] = s11_peak
    zoutp = np.full(len(frequency), 40 + 5j)
    zoutn = np.full(len(frequency), 40 + 5j)
    zoutp[50] = zoutp_least + 80j
    zoutn[55] = zoutn_least - 80j
    write_wrdata(path, [("frequency", frequency), ("vport", (1 + s11) / 2), ("zoutp", zoutp),
                        ("zoutn", zoutn)])


@pytest.mark.parametrize("high, low", [((1.2, -3.0, 20.0), (0.8, 20.0, 10.0)),
                                       ((0.8, 20.0, 10.0), (1.2, -3.0, 20.0)),
                                       ((0.8, 20.0, -3.0), (1.2 * 1j, 10.0, 20.0))])
def test_stability_picks_worst_over_ranges_and_outputs(folder, high, low):
    write_stability(folder / "stab_hg.dat", *high)
    write_stability(folder / "stab_lg.dat", *low)
    figures = measure.measure_stability(folder)
    assert figures["s11_peak_db"] == pytest.approx(20 * math.log10(1.2), abs=1e-6)
    assert figures["zout_re_min_ohm"] == pytest.approx(-3.0, abs=1e-9)


# TRANSIENTS

def transient_time(stop, step):
    return np.linspace(0, stop, int(round(stop / step)) + 1)


def settling(time, start, final, tau):
    return np.where(time >= start, final * (1 - np.exp(-np.clip(time - start, 0, None) / tau)), 0)


def enable_run(folder, tau_m1, tau_tail, drift=0.0, scale=1.0, idd=None):
    time = transient_time(10e-6, 1e-9)
    v_en = np.clip((time - 1e-6) / 1e-9, 0, 1) * VDD
    start = 1e-6 + 0.5e-9
    columns = [("time", time), ("v_en", v_en), ("v_hg", np.full(len(time), VDD)),
               ("idd", settling(time, start, 7e-3, 0.1e-6) if idd is None else idd(time - start)),
               ("i_m1", settling(time, start, 2e-3 * scale, tau_m1)),
               ("i_tail", settling(time, start, 2e-3 * scale, tau_tail) * (1 + drift * time / 10e-6)),
               ("i_core", settling(time, start, 0.05e-3 * scale, 0.05e-6))]
    write_wrdata(folder / "enable.dat", columns)
    return folder


@pytest.mark.parametrize("tau_m1, tau_tail", [(0.1e-6, 0.2e-6), (0.2e-6, 0.1e-6)])
def test_settle_takes_slowest_current(folder, tau_m1, tau_tail):
    enable_run(folder, tau_m1, tau_tail)
    figures = measure.measure_enable(folder, TT, measure.read_prediction(PREDICTION, TT))
    assert figures["settle_us"] == pytest.approx(0.2 * math.log(50), abs=1e-3)


def overshoot(elapsed, first, second):
    """Supply current of 7 mA with two decaying bumps, first at en and second 0.5 us later."""
    bump = lambda height, delay: height * np.exp(-np.clip(elapsed - delay, 0, None) / 0.2e-6) * (elapsed >= delay)
    return np.where(elapsed >= 0, 7e-3 * (1 + bump(first, 0.0) + bump(second, 0.5e-6)), 0.0)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_enable_peak_and_time_above_its_share(folder, first, second):
    enable_run(folder, 0.1e-6, 0.1e-6, idd=lambda elapsed: overshoot(elapsed, first, second))
    figures = measure.measure_enable(folder, TT, measure.read_prediction(PREDICTION, TT))
    elapsed = np.linspace(0, 3e-6, 300001)
    supply = overshoot(elapsed, first, second)
    assert figures["idd_peak_ma"] == pytest.approx(1e3 * supply.max(), rel=5e-3)
    assert figures["idd_peak_ma"] > 7 * (1 + 0.9 * max(first, second))
    above = elapsed[supply > 1.2 * 7e-3]
    assert figures["idd_over_us"] == pytest.approx(1e6 * above[-1], abs=2e-3)


def test_enable_without_overshoot_is_never_above(folder):
    enable_run(folder, 0.1e-6, 0.1e-6)
    figures = measure.measure_enable(folder, TT, measure.read_prediction(PREDICTION, TT))
    assert figures["idd_over_us"] == 0.0
    assert figures["idd_peak_ma"] == pytest.approx(7.0, rel=1e-3)


def test_drifting_current_fails(folder):
    enable_run(folder, 0.1e-6, 0.1e-6, drift=0.1)
    expect_error(r"enable\.dat: i_tail still drifting", measure.measure_enable, folder, TT,
                 measure.read_prediction(PREDICTION, TT))


def test_current_without_prediction_fails(folder):
    enable_run(folder, 0.1e-6, 0.1e-6)
    expect_error(r"i_m1 has no prediction i_m1_ma at corner ff_hot \(ff, 1\.98 V, 85 C, res low\)",
                 measure.measure_enable, folder, FF_HOT, measure.read_prediction(PREDICTION, FF_HOT))


def test_supply_current(folder):
    time = transient_time(5e-6, 2e-9)
    on = time >= 1e-6
    columns = [("time", time), ("v_en", np.where(on, VDD, 0)), ("v_hg", np.full(len(time), VDD)),
               ("idd", np.where(on, 7.25e-3, 1e-9)), ("i_m1", np.where(on, 1.7e-3, 0)),
               ("i_tail", np.where(on, 1.7e-3, 0)), ("i_core", np.where(on, 0.04e-3, 0))]
    write_wrdata(folder / "supply.dat", columns)
    figures = measure.measure_supply(folder, SS_COLD, measure.read_prediction(PREDICTION, SS_COLD))
    assert figures == pytest.approx({"idd_hg_ma": 7.25}, rel=1e-9)


def startup_run(folder, share_a=1.0, share_b=1.0, idd_b=7.0e-3, device_on=None):
    """Supply ramp with en high (state A), en low from 10 to 12 us, then state B to 20 us."""
    time = transient_time(20e-6, 2e-9)
    ramp = np.interp(time, [0, 2e-6], [0, VDD])
    v_en = ramp * np.interp(time, [0, 10e-6, 10.001e-6, 12e-6, 12.001e-6], [1, 1, 0, 0, 1])

    # the currents follow en 10 ns late, and the core starts within 3 us of the ramp
    off = (time >= 10.01e-6) & (time < 12.01e-6)
    in_b = time >= 12.01e-6
    start = np.clip(time / 3e-6, 0, 1)

    def state_wave(value_a, value_b):
        return np.where(off, 0, np.where(in_b, value_b, value_a) * start)

    columns = [("time", time), ("v_en", v_en), ("v_hg", ramp), ("idd", state_wave(7.0e-3, idd_b))]
    for name, predicted in (("i_m1", 2e-3), ("i_tail", 2e-3), ("i_core", 0.05e-3)):
        columns.append((name, state_wave(share_a * predicted, share_b * predicted)))
    device = np.where(time < 1e-6, 0.2e-3, 0)
    if device_on is not None:
        device = device + np.where(in_b == (device_on == "B"), 2.5e-6, 0)
    columns.append(("i_start", device))
    write_wrdata(folder / "startup.dat", columns)


def test_startup_ratio(folder):
    startup_run(folder, idd_b=7.07e-3)
    figures = measure.measure_startup(folder, TT, measure.read_prediction(PREDICTION, TT))
    assert figures["idd_ratio"] == pytest.approx(7.0 / 7.07, rel=1e-9)


def test_two_equal_wrong_states_fail(folder):
    startup_run(folder, share_a=0.3, share_b=0.3)
    expect_error(r"state A: i_m1 final 0\.6 mA is 30 % of the prediction 2 mA at tt",
                 measure.measure_startup, folder, TT, measure.read_prediction(PREDICTION, TT))


@pytest.mark.parametrize("state", ["A", "B"])
def test_startup_device_left_on_fails(folder, state):
    startup_run(folder, device_on=state)
    expect_error(rf"state {state}: start-up device still on", measure.measure_startup, folder, TT,
                 measure.read_prediction(PREDICTION, TT))


# CORNERS BY THEIR CONDITIONS

CROSSING_LOW = measure.Corner("crossing", "ss", 1.62, 85, "low")
CROSSING_HIGH = measure.Corner("crossing", "ss", 1.62, 85, "high")


def run_command(arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "lna.measure", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=None if environment is None else os.environ | environment)


def corner_environment(folder, name, process, vdd, temp, res):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": process,
            "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp, "SIGNOFF_RES": res}


def test_unnamed_corner_measures(folder):
    # the table calls this point ss_hot_rlow; 1.2 mA there, 3 mA with resistors high
    enable_run(folder, 0.1e-6, 0.1e-6, scale=0.6)
    prediction = measure.corner_prediction(PREDICTION, CROSSING_LOW)
    assert prediction["i_m1_ma"] == (1.2, "mA")
    figures = measure.measure_enable(folder, CROSSING_LOW, prediction)
    assert figures["settle_us"] == pytest.approx(0.1 * math.log(50), abs=1e-3)


def test_resistor_corner_picks_rows(folder):
    enable_run(folder, 0.1e-6, 0.1e-6, scale=0.6)
    expect_error(r"i_m1 final 1\.2 mA is 40 % of the prediction 3 mA at crossing \(ss, 1\.62 V, 85 C, res high\)",
                 measure.measure_enable, folder, CROSSING_HIGH, measure.corner_prediction(PREDICTION, CROSSING_HIGH))


def test_name_alone_picks_nothing():
    assert measure.read_prediction(PREDICTION, measure.Corner("tt", "tt", 1.62, 27, "typ")) == {}
    assert measure.read_prediction(PREDICTION, measure.Corner("tt", "tt", 1.8, 85, "typ")) == {}
    assert measure.read_prediction(PREDICTION, measure.Corner("tt", "ff", 1.8, 27, "typ")) == {}


def test_corner_without_prediction_fails(folder):
    enable_run(folder, 0.1e-6, 0.1e-6)
    result = run_command(["enable", "--prediction", str(PREDICTION)],
                         corner_environment(folder, "ff_cold", "ff", "1.98", "-40", "high"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no prediction for corner ff_cold (ff, 1.98 V, -40 C, res high)" in result.stderr


def test_command_takes_corner_from_environment(folder):
    # signoff passes res = typ for a corner that gives no res, as tt does
    enable_run(folder, 0.1e-6, 0.2e-6)
    result = run_command(["enable", "--prediction", str(PREDICTION)],
                         corner_environment(folder, "tt", "tt", "1.8", "27.0", "typ"))
    assert result.returncode == 0, result.stderr
    printed = re.fullmatch(r"settle_us = (\S+)\nidd_peak_ma = (\S+)\nidd_over_us = (\S+)\n", result.stdout)
    assert printed
    assert float(printed[1]) == pytest.approx(0.2 * math.log(50), abs=1e-3)


def test_command_needs_resistor_corner(folder):
    enable_run(folder, 0.1e-6, 0.1e-6)
    environment = corner_environment(folder, "tt", "tt", "1.8", "27", "")
    result = run_command(["enable", "--prediction", str(PREDICTION)], environment)
    assert result.returncode == 1
    assert "no resistor corner (set SIGNOFF_RES" in result.stderr


@pytest.mark.parametrize("text, pattern", [
    ("corner,quantity,value,unit\ntt,i_m1_ma,2.0,mA\n", "header must be 'corner,process,vdd,temp,res,"),
    ("corner,process,vdd,temp,res,quantity,value,unit\ntt,nokit,1.8,27,typ,i_m1_ma,2.0,mA\n",
     "process 'nokit' is not one of"),
    ("corner,process,vdd,temp,res,quantity,value,unit\ntt,tt,1.8,27,nominal,i_m1_ma,2.0,mA\n",
     "resistor corner 'nominal' is not one of"),
    ("corner,process,vdd,temp,res,quantity,value,unit\ntt,tt,1.8V,27,typ,i_m1_ma,2.0,mA\n",
     "vdd '1.8V' is not a number"),
    ("corner,process,vdd,temp,res,quantity,value,unit\ntt,tt,1.8,27,typ,i_m1_ma,2.0\n",
     "does not have 8 fields"),
    ("corner,process,vdd,temp,res,quantity,value,unit\ntt,tt,1.8,27,typ,i_m1_ma,2.0,mA\n"
     "typical,tt,1.80,27.0,typ,i_m1_ma,2.1,mA\n", "i_m1_ma given twice for corner tt"),
])
def test_garbled_prediction_fails(folder, text, pattern):
    path = folder / "prediction.csv"
    path.write_text(text)
    expect_error(pattern, measure.read_prediction, path, TT)


def test_ac_at_corner_without_prediction_notes_it(pad_run):
    result = run_command(["ac", "--prediction", str(PREDICTION)],
                         corner_environment(pad_run, "ff_cold", "ff", "1.98", "-40", "high"))
    assert result.returncode == 0, result.stderr
    assert "gain_hg_db = " in result.stdout
    assert "sizing" not in result.stdout
    assert "note: " in result.stderr and "ff_cold (ff, 1.98 V, -40 C, res high)" in result.stderr


def test_ac_at_predicted_corner_needs_its_mismatch(pad_run):
    result = run_command(["ac", "--prediction", str(PREDICTION)],
                         corner_environment(pad_run, "tt", "tt", "1.8", "27", "typ"))
    assert result.returncode == 1
    assert "no mismatch_hg_500m_db for corner tt" in result.stderr


# FUNCTION

def function_run(folder, sign=1.0, lo_edges=(51e-9, 151e-9)):
    time = transient_time(200e-9, 10e-12)
    tone = 0.05 * np.cos(2 * np.pi * 500e6 * time + 0.3)
    v_hg = np.clip((101e-9 - time) / 1e-9, 0, 1) * VDD
    v_lo = (np.clip((time - lo_edges[0]) / 1e-9, 0, 1) - np.clip((time - lo_edges[1]) / 1e-9, 0, 1)) * VDD
    gain = np.select([time < 100.5e-9, time < 151.5e-9], [6.4, 1.6], 3.2) * sign
    output = gain * 0.05 * np.cos(2 * np.pi * 500e6 * time + 0.3 - 0.4)
    v_en = np.clip((time - 5e-9) / 1e-9, 0, 1) * VDD
    write_wrdata(folder / "function.dat", [("time", time), ("v_in", 0.6 + tone), ("v_outp", 0.5 + output / 2),
                                           ("v_outn", 0.5 - output / 2), ("v_hg", v_hg), ("v_lo", v_lo),
                                           ("v_en", v_en)])


def test_function_gains(folder):
    function_run(folder)
    figures = measure.measure_function(folder, VDD)
    assert figures["gain_hg_db"] == pytest.approx(20 * math.log10(6.4), abs=1e-3)
    assert figures["gain_hglo_db"] == pytest.approx(20 * math.log10(6.4), abs=1e-3)
    assert figures["gain_r3_db"] == pytest.approx(20 * math.log10(1.6), abs=1e-3)
    assert figures["gain_lg_db"] == pytest.approx(20 * math.log10(3.2), abs=1e-3)
    assert figures["step_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert figures["r3_step_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert figures["code_hg_lo_db"] == pytest.approx(0, abs=1e-3)


def test_function_codes_out_of_order_fail(folder):
    function_run(folder, lo_edges=(121e-9, 171e-9))
    expect_error(r"hg is not high over the high-gain, lo high window", measure.measure_function, folder, VDD)


def test_function_wrong_sign_fails(folder):
    function_run(folder, sign=-1.0)
    expect_error(r"high-gain window: wrong output sign", measure.measure_function, folder, VDD)


# IIP3

F1, F2 = 495e6, 505e6
SOURCE_AMPLITUDE = math.sqrt(8 * 50 * 1e-5)  # -20 dBm available per tone
CS_DELAY = 50e-12
CG_GAIN, CS_GAIN = 4.0, 2.4


def two_tone_time(duration=200e-9, jitter=False):
    time = np.linspace(0, duration, 20001)
    if jitter:
        rng = np.random.default_rng(7)
        time[1:-1] += rng.uniform(-0.3, 0.3, len(time) - 2) * (time[1] - time[0])
    return time


def pin(time):
    return SOURCE_AMPLITUDE / 2 * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))


def two_tone_output(time, cubic, cubic_path):
    """CG path less the inverting CS path, which lags by CS_DELAY; one of them has the cubic."""
    now, late = pin(time), pin(time - CS_DELAY)
    cg, cs = CG_GAIN * now, -CS_GAIN * late
    if cubic_path == "cg":
        cg = cg + cubic * now ** 3
    else:
        cs = cs - cubic * late ** 3
    return cg - cs


def cubic_iip3_dbm(cubic, cubic_path):
    """Closed form for two_tone_output: each IM3 side against its neighbouring tone, the worse side."""
    amplitude = SOURCE_AMPLITUDE / 2
    compression = 9 / 4 * cubic * amplitude ** 2
    product = abs(3 / 4 * cubic * amplitude ** 3)
    sides = []
    for frequency in (F1, F2):
        lag = np.exp(-2j * np.pi * frequency * CS_DELAY)
        if cubic_path == "cg":
            tone = amplitude * (CG_GAIN + compression + CS_GAIN * lag)
        else:
            tone = amplitude * (CG_GAIN + (CS_GAIN + compression) * lag)
        sides.append(10 * math.log10(abs(tone) / product))
    return -20 + min(sides)


@pytest.mark.parametrize("jitter", [False, True])
@pytest.mark.parametrize("cubic", [140.0, -140.0])
@pytest.mark.parametrize("cubic_path", ["cg", "cs"])
def test_iip3_of_exact_cubic(cubic_path, cubic, jitter):
    time = two_tone_time(jitter=jitter)
    result = measure.iip3_dbm(time, two_tone_output(time, cubic, cubic_path), SOURCE_AMPLITUDE, F1, F2)
    assert result == pytest.approx(cubic_iip3_dbm(cubic, cubic_path), abs=1e-3)


@pytest.mark.parametrize("lower, upper", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_iip3_takes_worse_side(lower, upper):
    time = two_tone_time()
    output = 0.2 * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    output += lower * np.cos(2 * np.pi * (2 * F1 - F2) * time + 1.0)
    output += upper * np.cos(2 * np.pi * (2 * F2 - F1) * time - 0.5)
    expected = -20 + 10 * math.log10(0.2 / 2e-3)
    assert measure.iip3_dbm(time, output, SOURCE_AMPLITUDE, F1, F2) == pytest.approx(expected, abs=1e-6)


def test_iip3_refuses_part_periods():
    time = two_tone_time(duration=150e-9)
    expect_error("not a whole number", measure.iip3_dbm, time, two_tone_output(time, 140.0, "cg"),
                 SOURCE_AMPLITUDE, F1, F2)


# TRANSISTOR TWO-TONE

TONE_AMPLITUDES = {"low": 0.02, "high": 0.035566}  # -30 and -25 dBm available per tone
TWO_TONE_LINEAR = 2.0
TWO_TONE_CUBIC = -80.0


def two_tone_inputs(amplitude):
    time = 400e-9 + np.linspace(0, 100e-9, 5001)
    source = amplitude * (np.sin(2 * np.pi * 500e6 * time) + np.sin(2 * np.pi * 510e6 * time))
    return time, source, source / 2


def write_two_tone(folder, name, time, source, pin, output):
    write_wrdata(folder / f"twotone_{name}.dat", [("time", time), ("v_src", source), ("v_in", pin),
                                                  ("v_out", output)])


def cubic_run(folder, cubic=TWO_TONE_CUBIC):
    for name, amplitude in TONE_AMPLITUDES.items():
        time, source, pin = two_tone_inputs(amplitude)
        write_two_tone(folder, name, time, source, pin, TWO_TONE_LINEAR * pin + cubic * pin ** 3)


def cubic_closed_form(cubic):
    """IIP3 of the lower power for out = a1 pin + a3 pin^3, with pin half the source EMF."""
    tone = TONE_AMPLITUDES["low"] / 2
    fundamental = abs(TWO_TONE_LINEAR + 9 / 4 * cubic * tone ** 2)
    product = abs(3 / 4 * cubic * tone ** 2)
    return -30 + 10 * math.log10(fundamental / product)


def test_twotone_of_exact_cubic(folder):
    cubic_run(folder)
    figures = measure.measure_twotone(folder)
    assert figures["iip3_lg_dbm"] == pytest.approx(cubic_closed_form(TWO_TONE_CUBIC), abs=1e-3)
    # the textbook figure, with the pin at half the EMF and no compression
    textbook = 10 * math.log10(4 / 3 * TWO_TONE_LINEAR / abs(TWO_TONE_CUBIC) * 4 / (8 * 50) / 1e-3)
    assert figures["iip3_lg_dbm"] == pytest.approx(textbook, abs=0.1)

    # the fundamental compresses by 9/4 a3 pin^2, the products do not
    low, high = TONE_AMPLITUDES.values()
    gains = [abs(TWO_TONE_LINEAR + 9 / 4 * TWO_TONE_CUBIC * (amplitude / 2) ** 2) for amplitude in (low, high)]
    slope = 3 * math.log(high / low) / math.log(gains[1] * high / (gains[0] * low))
    assert figures["im3_slope"] == pytest.approx(slope, abs=1e-4)
    assert figures["im3_slope"] == pytest.approx(3.11, abs=0.01)
    assert figures["gain_lg_db"] == pytest.approx(20 * math.log10(gains[0]), abs=1e-4)


def test_twotone_doubled_cubic_loses_3db(folder):
    cubic_run(folder)
    single = measure.measure_twotone(folder)["iip3_lg_dbm"]
    cubic_run(folder, 2 * TWO_TONE_CUBIC)
    double = measure.measure_twotone(folder)["iip3_lg_dbm"]
    assert double - single == pytest.approx(cubic_closed_form(2 * TWO_TONE_CUBIC)
                                            - cubic_closed_form(TWO_TONE_CUBIC), abs=1e-3)
    assert double - single == pytest.approx(-10 * math.log10(2), abs=0.05)


def power_law_run(folder, lower_slope, upper_slope):
    """Products that grow as the tone amplitude to the given powers, each on its own side."""
    for name, amplitude in TONE_AMPLITUDES.items():
        time, source, pin = two_tone_inputs(amplitude)
        output = TWO_TONE_LINEAR * pin + (50 * amplitude ** lower_slope * np.cos(2 * np.pi * 490e6 * time)
                                          + 50 * amplitude ** upper_slope * np.cos(2 * np.pi * 520e6 * time))
        write_two_tone(folder, name, time, source, pin, output)


def test_twotone_square_law_products_fail(folder):
    power_law_run(folder, 2, 2)
    expect_error(r"third-order products rise 2\.000 and 2\.000 dB a dB of tone", measure.measure_twotone, folder)


@pytest.mark.parametrize("lower_slope, upper_slope", [(2.9, 3.2), (3.2, 2.9)])
def test_twotone_slope_is_the_worse_side(folder, lower_slope, upper_slope):
    power_law_run(folder, lower_slope, upper_slope)
    assert measure.measure_twotone(folder)["im3_slope"] == pytest.approx(3.2, abs=1e-4)


@pytest.mark.parametrize("lower_slope, upper_slope", [(3.0, 3.4), (3.4, 3.0)])
def test_twotone_one_bad_side_fails(folder, lower_slope, upper_slope):
    power_law_run(folder, lower_slope, upper_slope)
    expect_error(r"not 3 within 0\.3", measure.measure_twotone, folder)


def test_twotone_missing_window_fails(folder):
    cubic_run(folder)
    (folder / "twotone_high.dat").unlink()
    expect_error(r"twotone_high\.dat: missing", measure.measure_twotone, folder)


def test_twotone_bench_reads_both_ranges(folder, capsys):
    cubic_run(folder)
    for name, amplitude in TONE_AMPLITUDES.items():
        time, source, pin = two_tone_inputs(amplitude)
        write_two_tone(folder, f"r3_{name}", time, source, pin, TWO_TONE_LINEAR * pin + 0.5 * TWO_TONE_CUBIC * pin ** 3)
    assert measure.main(["twotone", "--dir", str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iip3_lg_dbm"]) == pytest.approx(cubic_closed_form(TWO_TONE_CUBIC), abs=1e-3)
    assert float(printed["iip3_r3_dbm"]) == pytest.approx(cubic_closed_form(0.5 * TWO_TONE_CUBIC), abs=1e-3)
    assert {"im3_slope", "im3_slope_r3", "gain_lg_db", "gain_r3_db"} <= set(printed)


def test_twotone_bench_without_third_range_fails(folder, capsys):
    cubic_run(folder)
    assert measure.main(["twotone", "--dir", str(folder)]) == 1
    assert "twotone_r3_low.dat: missing" in capsys.readouterr().err


def test_twotone_truncated_window_fails(folder):
    cubic_run(folder)
    path = folder / "twotone_low.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-250]) + "\n")
    expect_error(r"twotone_low\.dat: window of 95 ns, expected 100 ns", measure.measure_twotone, folder)


# CS REFERENCE LOOP

# resistor and capacitor of each node of the loop decks, in loop order; gains 1 mS, 1 mS and 10 mS
LOOP_DECKS = {
    "loop45.cir": ((10e3, 159e-12), (1e3, 3.55e-12), (1e3, 14.2e-12)),
    "loop60.cir": ((10e3, 159e-12), (1e3, 1.98e-12), (1e3, 7.9e-12)),
}
LOOP_GAIN = 1e-3 * 1e-3 * 10e-3


def loop_answer(nodes):
    """Unity frequency and phase margin of the deck's loop gain, in closed form."""
    dc = LOOP_GAIN * math.prod(resistance for resistance, _ in nodes)

    def loop_gain(frequency):
        return dc / np.prod([1 + 2j * math.pi * frequency * r * c for r, c in nodes])

    unity = brentq(lambda frequency: abs(loop_gain(frequency)) - 1, 1, 1e10)
    lag = sum(math.degrees(math.atan(2 * math.pi * unity * r * c)) for r, c in nodes)
    return dc, unity, 180 - lag


def run_loop_deck(name):
    path = ROOT / "build" / "tests" / name.replace(".", "_")
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    shutil.copy(CASES / name, path)
    result = subprocess.run(["ngspice", "-b", name], cwd=path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


@pytest.mark.parametrize("deck, margin", [("loop45.cir", 45), ("loop60.cir", 60)])
def test_loop_margin_of_known_loop(deck, margin):
    dc, unity, expected = loop_answer(LOOP_DECKS[deck])
    assert expected == pytest.approx(margin, abs=0.5)
    figures = measure.measure_loop(run_loop_deck(deck))
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(dc), abs=0.01)


LOOP_FREQUENCY = np.logspace(0, 10, 201)


def write_loop(folder, gain):
    """Node voltages whose two-run product is exactly the given loop gain."""
    ones = np.ones(len(LOOP_FREQUENCY), dtype=complex)
    write_wrdata(folder / "loop_gate.dat", [("frequency", LOOP_FREQUENCY), ("vgate", ones), ("vdrain", -gain)])
    write_wrdata(folder / "loop_drain.dat", [("frequency", LOOP_FREQUENCY), ("vgate", ones), ("vdrain", ones)])


def three_crossing_gain(first, last):
    """|T| crosses 1 near 3 kHz, 56 kHz and 4.6 MHz; the phase is flat around each crossing."""
    axis = np.log10(LOOP_FREQUENCY)
    level = np.interp(axis, [0, 4, 6, 8, 10], [2, -0.3, 0.5, -1, -2])
    phase = np.interp(axis, [0, 3, 4, 4.5, 5, 6.5, 7, 10], [0, first - 180, first - 180, -90, -90,
                                                            last - 180, last - 180, last - 200])
    return 10 ** level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, last", [(80.0, 50.0), (50.0, 80.0)])
def test_loop_takes_least_margin(folder, first, last):
    write_loop(folder, three_crossing_gain(first, last))
    figures = measure.measure_loop(folder)
    assert figures["phase_margin_deg"] == pytest.approx(min(first, last), abs=1e-6)
    crossing = 10 ** (6 + 2 * 0.5 / 1.5) if last < first else 10 ** (4 * 2 / 2.3)
    assert figures["unity_mhz"] == pytest.approx(crossing / 1e6, rel=1e-6)
    assert figures["loop_gain_db"] == pytest.approx(40, abs=1e-6)


def test_loop_positive_feedback_fails(folder):
    write_loop(folder, -three_crossing_gain(80.0, 50.0))
    expect_error("not near the positive real axis", measure.measure_loop, folder)


def test_loop_sweep_ending_above_unity_fails(folder):
    write_loop(folder, 100 / (1 + 1j * LOOP_FREQUENCY / 1e12))
    expect_error("the sweep ends before unity", measure.measure_loop, folder)


def test_loop_under_unity_fails(folder):
    write_loop(folder, 0.5 / (1 + 1j * LOOP_FREQUENCY / 1e3))
    expect_error("under 1", measure.measure_loop, folder)


def test_loop_missing_run_fails(folder):
    write_loop(folder, three_crossing_gain(80.0, 50.0))
    (folder / "loop_drain.dat").unlink()
    expect_error(r"loop_drain\.dat: missing", measure.measure_loop, folder)


# CURRENT PROBES

def test_probes_read_known_currents():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    library = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    assert library.is_file(), f"{library} missing"
    path = ROOT / "build" / "tests" / "probes"
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    shutil.copy(CASES / "probes.cir", path)
    shutil.copy(ROOT / "benches" / "probes.spice", path)
    (path / "kit.spice").write_text(f".lib {library} tt\n")
    result = subprocess.run(["ngspice", "-b", "probes.cir"], cwd=path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    readings = {name: float(value) for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", result.stdout)}
    known = {"v(probe_m1)": 1.7e-3, "v(probe_m2)": 4.1e-3, "v(probe_tail)": 1.3e-3, "v(probe_sfp)": 2.1e-3,
             "v(probe_sfn)": 1.2e-3, "v(probe_core)": 62e-6}
    for name, current in known.items():
        assert readings[name] == pytest.approx(current, rel=2e-3), name
    # the start-up copy carries the start-up device's own current at the same gate and drain
    copy, device = (readings[f"@m.{name}.msky130_fd_pr__nfet_01v8[id]"] for name in ("xstartcopy", "xdut.xbias.xmstart"))
    assert device > 1e-6
    assert copy == pytest.approx(device, rel=1e-6)
    # the tail finger replica stands at the tail's own drain, gate and source
    source = readings["v(xdut.xtail.tail_src)"]
    assert readings["@m.xtailfinger.msky130_fd_pr__nfet_01v8[vgs]"] == pytest.approx(0.9 - source, abs=1e-3)
    assert readings["@m.xtailfinger.msky130_fd_pr__nfet_01v8[vds]"] == pytest.approx(0.6 - source, abs=1e-3)


def _geometry(netlist, name):
    """(model, W, L) of every instance of a device in an xschem netlist."""
    found = set()
    for line in re.findall(rf"(?im)^x{name}(?:\[\d+\])?\s.*$", netlist):
        model = re.search(r"(sky130_fd_pr__\w+)", line)[1].lower()
        width = re.search(r"(?i)\bw=([\d.]+)", line)
        found.add((model, float(width[1]) if width else None, float(re.search(r"(?i)\bl=([\d.]+)", line)[1])))
    return found


def test_probes_follow_the_cells():
    netlists = {}
    for cell in ("lna_core", "lna_tail", "lna_sf", "lna_bias"):
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        assert path.is_file(), f"{path} missing: run make netlist"
        netlists[cell] = path.read_text()
    probes = (ROOT / "benches" / "probes.spice").read_text()
    values = {name: float(value) for name, value in re.findall(r"(\w+)=([\d.]+)", probes)}
    assert "sky130_fd_pr__res_high_po_2p85" in probes
    core = netlists["lna_core"]
    for name in ("rap", "ran"):
        assert len(re.findall(rf"(?im)^x{name}\[", core)) == values[f"{name}_units"], name
        assert _geometry(core, name) == {("sky130_fd_pr__res_high_po_2p85", None, values["unit_l"])}, name
    resistors = (("lna_tail", "rdeg", "tail_rdeg"), ("lna_sf", "rskp", "sink_rdeg"), ("lna_sf", "rskn", "sink_rdeg"),
                 ("lna_bias", "rbeta", "rbeta"))
    for cell, name, key in resistors:
        expected = {("sky130_fd_pr__res_high_po", values[f"{key}_w"], values[f"{key}_l"])}
        assert _geometry(netlists[cell], name) == expected, (cell, name)
        units = len(re.findall(rf"(?im)^x{name}(?:\[\d+\])?\s", netlists[cell]))
        assert units == values.get(f"{key}_units", 1), (cell, name)
    assert _geometry(netlists["lna_bias"], "mstart") == {("sky130_fd_pr__nfet_01v8", values["start_w"], values["start_l"])}
    assert _geometry(netlists["lna_tail"], "mtail") == {("sky130_fd_pr__nfet_01v8", values["finger_w"], values["tail_l"])}
