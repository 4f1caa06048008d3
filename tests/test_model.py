import math
import shutil
import subprocess

import numpy as np
import pytest

from lna import fit, model

SPOT = model.SPOT_HZ
OMEGA = 2 * math.pi * SPOT
FREQUENCY = np.union1d(np.logspace(6, math.log10(2e9), 67), [SPOT])  # the spot itself, so noise sees no interpolation

# A block set with known answers, close to the high-gain range at ss_hot
KNOWN = {"vx": 0.59, "vg2": 0.68, "vcgo": 1.33, "vcso": 1.33,
         "a1": 0.0199, "d1": 0.0005, "cin": 0.8e-12, "g1": 3.5e-3, "c1": 490e-15, "g1_dc": 3.3e-3,
         "gf1": 0.89e-3, "cf1": 17e-15, "gf1_dc": 0.75e-3, "cf2": 119e-15,
         "kc": 0.886, "tc": 58e-9, "b1": 0.073, "g2": 13.2e-3, "c2": 1.17e-12, "g2_dc": 12.3e-3,
         "p1": 0.875, "go": 0.029, "co": 0.3e-12,
         "a2": -0.054, "a3": -0.25, "d2": 0.006, "d3": 0.05, "b2": 0.23, "b3": -0.38, "p2": 0.023, "p3": -0.014,
         "scg": 6.9e-22, "sin": 1.3e-22, "s1": 7.3e-23}
HELD_CSO = 1.2e-17  # CS drain noise with the input held, V^2/Hz at the spot


def write(path, names, scale, columns):
    header = [scale[0]] + [name for name, values in zip(names, columns) for _ in range(2 if np.iscomplexobj(values) else 1)]
    rows = []
    for index in range(len(scale[1])):
        fields = [scale[1][index]]
        for values in columns:
            value = values[index]
            fields += [value.real, value.imag] if np.iscomplexobj(values) else [value]
        rows.append(" ".join(f"{field:.12e}" for field in fields))
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def write_noise(path, density, spot=SPOT):
    path.write_text(f"frequency = {spot:.10e}\nonoise_spectrum = {math.sqrt(density):.10e}\n")


def terminated_noise(k, load1, feedback1, load2, feedback2, coupling, held2):
    """Input and CG drain densities with the input through 50 ohm, solved node by node."""
    s = 1j * OMEGA
    nodes = np.array([[k["d1"] + k["a1"] + feedback1 + feedback2 + 1 / 50 + s * k["cin"], -feedback1, -feedback2],
                      [-(k["a1"] + feedback1), load1 + feedback1, 0],
                      [k["b1"] * coupling - feedback2, 0, load2 + feedback2]])
    sources = {"scg": [-1, 1, 0], "sin": [-1, 0, 0], "s1": [0, -1, 0]}
    densities = {name: k[name] for name in sources}
    sources["s2"] = [0, 0, -1]
    densities["s2"] = HELD_CSO * abs(held2) ** 2
    total = np.zeros(3)
    for name, injection in sources.items():
        total += np.abs(np.linalg.solve(nodes, np.array(injection, dtype=complex))) ** 2 * densities[name]
    return total[0], total[1]


def blocks(folder, known=KNOWN):
    """The files of one range's block runs, for a circuit that is exactly the model with known values."""
    k = known
    s = 2j * np.pi * FREQUENCY
    at_spot = np.flatnonzero(FREQUENCY == SPOT)[0]

    # Each drain conductance and the CG feedback fall from their spot values to their DC values below
    # about 20 MHz, as a gate divider makes them do in the circuit.
    low = 1 / (1 + (FREQUENCY / 20e6) ** 4)
    load1 = k["g1"] + s * k["c1"] + (k["g1_dc"] - k["g1"]) * low
    feedback1 = k["gf1"] + s * k["cf1"] + (k["gf1_dc"] - k["gf1"]) * low
    load2 = k["g2"] + s * k["c2"] + (k["g2_dc"] - k["g2"]) * low
    feedback2 = s * k["cf2"]
    held1, held2 = load1 + feedback1, load2 + feedback2
    output = k["go"] + s * k["co"]
    coupling = k["kc"] * s * k["tc"] / (1 + s * k["tc"])

    # CG sweep through the DC load and feedback
    swing = np.linspace(-0.3, 0.3, 41)
    v_in = k["vx"] + swing / 2
    dv = v_in - k["vx"]
    cg = k["a1"] * dv + k["a2"] * dv ** 2 + k["a3"] * dv ** 3
    cgo = (cg + k["gf1_dc"] * dv) / (k["g1_dc"] + k["gf1_dc"])
    i_in = cg + k["d1"] * dv + k["d2"] * dv ** 2 + k["d3"] * dv ** 3 + k["gf1_dc"] * (dv - cgo)
    write(folder / "cg_sweep.dat", ("v_in", "i_in", "v_cgo"), ("v-sweep", k["vx"] + swing),
          (v_in, i_in, k["vcgo"] + cgo))
    write(folder / "cgo_ac.dat", ("z_cgo", "i_held"), ("frequency", FREQUENCY), (1 / held1, feedback1 / held1))
    write(folder / "cso_ac.dat", ("z_cso", "i_held"), ("frequency", FREQUENCY), (1 / held2, feedback2 / held2))

    gate = np.arange(k["vg2"] - 0.15, k["vg2"] + 0.1501, 0.01)
    du = gate - k["vg2"]
    cs = k["b1"] * du + k["b2"] * du ** 2 + k["b3"] * du ** 3
    write(folder / "cs_sweep.dat", ("v_cso",), ("v-sweep", gate), (k["vcso"] - cs / k["g2_dc"],))

    # Input driven at 1 V
    ones = np.ones_like(FREQUENCY, dtype=complex)
    swing1 = (k["a1"] + feedback1) / held1
    swing2 = (feedback2 - k["b1"] * coupling) / held2
    admittance = k["a1"] + k["d1"] + s * k["cin"] + feedback1 * (1 - swing1) + feedback2 * (1 - swing2)
    write(folder / "input_ac.dat", ("i_in", "v_in", "v_g1", "v_g2", "v_cgo", "v_cso"), ("frequency", FREQUENCY),
          (admittance, ones, 0 * ones, coupling, swing1, swing2))

    gains = k["p1"] * k["go"] / output
    write(folder / "sf_gain_ac.dat", ("h_outp", "h_outn"), ("frequency", FREQUENCY), (gains, gains))
    write(folder / "sf_ac.dat", ("z_outp", "z_outn"), ("frequency", FREQUENCY), (1 / output, 1 / output))
    for side, level in (("p", k["vcgo"]), ("n", k["vcso"])):
        gate = np.arange(level - 0.2, level + 0.2001, 0.005)
        dw = gate - level
        write(folder / f"sf{side}_sweep.dat", (f"v_out{side}",), ("v-sweep", gate),
              (0.58 + k["p1"] * dw + k["p2"] * dw ** 2 + k["p3"] * dw ** 3,))
        write_noise(folder / f"noise_out{side}.txt", 1e-18)
        write_noise(folder / f"noise_out{side}_low.txt", 1.2e-18, model.LOW_SPOT_HZ)

    # Noise at the spot, where the low-frequency parts above have died away
    in_term, cgo_term = terminated_noise(k, *(values[at_spot] for values in (load1, feedback1, load2, feedback2,
                                                                              coupling, held2)))
    write_noise(folder / "noise_cgo_held.txt", (k["scg"] + k["s1"]) / abs(held1[at_spot]) ** 2)
    write_noise(folder / "noise_in_term.txt", in_term)
    write_noise(folder / "noise_cgo_term.txt", cgo_term)
    write_noise(folder / "noise_cso_held.txt", HELD_CSO)
    write_noise(folder / "noise_cso_held_low.txt", 1.5e-17, model.LOW_SPOT_HZ)


@pytest.fixture
def known(tmp_path):
    blocks(tmp_path)
    return tmp_path


# GAIN ERROR


@pytest.mark.parametrize("model_db, transistors_db", [(18.4, 18.1), (17.8, 18.1)])
def test_gain_error_is_the_absolute_difference(model_db, transistors_db):
    assert model.difference_db(model_db, transistors_db) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.1, -0.4), (-0.4, 0.1), (0.4, -0.1), (-0.1, 0.4)])
def test_worst_edge_is_the_larger_difference(low, high):
    transistors = {"100m": 18.3, "500m": 17.5, "1g": 15.8}
    figures = {"100m": 18.3 + low, "500m": 17.5 + 2.0, "1g": 15.8 + high}
    assert model.worst_difference_db(figures, transistors, model.EDGE_SPOTS) == pytest.approx(0.4, abs=1e-9)


def test_worst_of_no_spots_fails():
    with pytest.raises(model.ModelError):
        model.worst_difference_db({"1g": 1.0}, {"1g": 2.0}, ())


def results(gain, s11, nf=4.0):
    """Bench results of every range with the same figures at every spot."""
    op = {name: 0.5 for name in ("vx", "vg2", "vcgo", "vcso", "voutp", "voutn")}
    return {gain_range: {"op": op, "gain_db": dict(gain), "s11_db": dict(s11),
                         "nf_db": dict.fromkeys(model.NOISE_SPOTS, nf)} for gain_range in model.RANGES}


LINEARITY = {"lg": (4.8, 3.0), "r3": (9.1, 2.9)}


@pytest.mark.parametrize("swap", [False, True])
def test_report_takes_the_worst_of_each_range_in_either_order(swap):
    circuit = results({"100m": 18.3, "500m": 17.5, "1g": 15.8}, {"100m": -18.1, "500m": -14.7, "1g": -11.5})
    bench = results({"100m": 18.0, "500m": 17.5, "1g": 16.2}, {"100m": -18.3, "500m": -14.8, "1g": -10.6})
    if swap:
        circuit, bench = bench, circuit
    figures = model.report(circuit, bench, LINEARITY)
    for gain_range in model.RANGES:
        assert figures[f"gain_err_{gain_range}_db"] == pytest.approx(0.0, abs=1e-9)
        assert figures[f"gain_err_{gain_range}_100m_db"] == pytest.approx(0.3, abs=1e-9)
        assert figures[f"gain_edge_err_{gain_range}_db"] == pytest.approx(0.4, abs=1e-9)
        assert figures[f"s11_err_{gain_range}_1g_db"] == pytest.approx(0.9, abs=1e-9)
    assert figures["gain_hg_1g_model_db"] == (15.8 if swap else 16.2)
    assert figures["s11_lg_1g_transistors_db"] == (-10.6 if swap else -11.5)


def test_report_takes_each_range_on_its_own():
    circuit = results({"100m": 18.3, "500m": 17.5, "1g": 15.8}, {"100m": -18.1, "500m": -14.7, "1g": -11.5})
    bench = results({"100m": 18.0, "500m": 17.5, "1g": 16.2}, {"100m": -18.3, "500m": -14.8, "1g": -10.6})
    bench["lg"] = dict(bench["lg"], gain_db={"100m": 18.25, "500m": 17.5, "1g": 15.9},
                       s11_db={"100m": -18.1, "500m": -14.7, "1g": -11.3})
    bench["r3"] = dict(bench["r3"], gain_db={"100m": 18.5, "500m": 17.2, "1g": 15.6},
                       s11_db={"100m": -18.0, "500m": -14.6, "1g": -11.2})
    figures = model.report(circuit, bench, LINEARITY)
    assert figures["gain_edge_err_hg_db"] == pytest.approx(0.4, abs=1e-9)
    assert figures["gain_edge_err_lg_db"] == pytest.approx(0.1, abs=1e-9)
    assert figures["gain_edge_err_r3_db"] == pytest.approx(0.2, abs=1e-9)
    assert figures["gain_err_r3_db"] == pytest.approx(0.3, abs=1e-9)
    assert figures["s11_err_hg_1g_db"] == pytest.approx(0.9, abs=1e-9)
    assert figures["s11_err_lg_1g_db"] == pytest.approx(0.2, abs=1e-9)
    assert figures["s11_err_r3_1g_db"] == pytest.approx(0.3, abs=1e-9)


def test_report_gives_each_ranges_two_tone():
    circuit = results({"100m": 18.3, "500m": 17.5, "1g": 15.8}, {"100m": -18.1, "500m": -14.7, "1g": -11.5})
    figures = model.report(circuit, circuit, LINEARITY)
    assert (figures["iip3_lg_dbm"], figures["im3_slope"]) == LINEARITY["lg"]
    assert (figures["iip3_r3_dbm"], figures["im3_slope_r3"]) == LINEARITY["r3"]


@pytest.mark.parametrize("garble", ["missing", "no s11", "text"])
def test_ac_spots_fail_on_a_garbled_print(tmp_path, garble):
    for spot in model.AC_SPOTS:
        (tmp_path / f"ac_hg_{spot}.txt").write_text("gain_db = 1.7e+01\ns11_db = -1.1e+01\n")
    assert model.ac_spots(tmp_path, "hg")["s11_db"]["1g"] == pytest.approx(-11.0)
    path = tmp_path / "ac_hg_1g.txt"
    if garble == "missing":
        path.unlink()
    elif garble == "no s11":
        path.write_text("gain_db = 1.7e+01\n")
    elif garble == "text":
        path.write_text("gain_db = 1.7e+01\ns11_db = Error: no such vector\n")
    with pytest.raises(model.ModelError):
        model.ac_spots(tmp_path, "hg")


# FITS OF BLOCK RUNS


def test_fit_recovers_the_known_blocks(known):
    parameters, tc = model.fit_range(known, KNOWN)
    expected = {name: KNOWN[name] for name in ("vx", "a1", "a2", "a3", "d1", "d2", "d3", "cin", "g1", "c1", "vcgo",
                                               "kc", "b1", "b2", "b3", "g2", "c2", "vcso", "scg", "sin", "s1")}
    expected.update(p1=KNOWN["p1"], p2=KNOWN["p2"], p3=KNOWN["p3"], n1=KNOWN["p1"], gop=KNOWN["go"], cop=KNOWN["co"])
    for name, value in expected.items():
        assert parameters[name] == pytest.approx(value, rel=2e-3, abs=1e-6 * abs(value)), name
    assert tc == pytest.approx(KNOWN["tc"], rel=2e-3)


def test_fit_recovers_each_drains_feedback(known):
    parameters, _ = model.fit_range(known, KNOWN)
    for name in ("gf1", "cf1", "cf2"):
        assert parameters[name] == pytest.approx(KNOWN[name], rel=2e-3), name


@pytest.mark.parametrize("name", ["gf1", "cf1", "cf2"])
def test_fit_splits_the_feedback_from_the_drain_and_the_input(tmp_path, name):
    # Twice the feedback, with the same drain and input, is read as such and not folded into them
    doubled = dict(KNOWN, **{name: 2 * KNOWN[name]})
    blocks(tmp_path, doubled)
    parameters, _ = model.fit_range(tmp_path, KNOWN)
    for other in ("g1", "c1", "c2", "cin", "d1", "a1"):
        assert parameters[other] == pytest.approx(KNOWN[other], rel=2e-3), other
    assert parameters[name] == pytest.approx(doubled[name], rel=2e-3)


@pytest.mark.parametrize("file, drain", [("cgo_ac.dat", "z_cgo"), ("cso_ac.dat", "z_cso")])
def test_fit_fails_when_no_current_returns(known, file, drain):
    # A held input that reads nothing back means the bench lost its current probe, not a drain without feedback
    table = model.read_columns(known / file, "frequency", (drain, "i_held"), True)
    write(known / file, (drain, "i_held"), ("frequency", table["scale"]), (table[drain], 0 * table["i_held"]))
    with pytest.raises(model.ModelError):
        model.fit_range(known, KNOWN)


@pytest.mark.parametrize("name, factor", [("b1", 2.0), ("b3", -1.0), ("a3", 2.0), ("p3", -1.0)])
def test_fit_tells_a_wrong_block(tmp_path, name, factor):
    blocks(tmp_path, dict(KNOWN, **{name: KNOWN[name] * factor}))
    parameters, _ = model.fit_range(tmp_path, KNOWN)
    assert parameters[name] != pytest.approx(KNOWN[name], rel=0.1)


@pytest.mark.parametrize("file", ["cg_sweep.dat", "cgo_ac.dat", "cso_ac.dat", "sfn_sweep.dat", "noise_in_term.txt",
                                  "noise_outp_low.txt"])
def test_fit_fails_on_a_missing_run(known, file):
    (known / file).unlink()
    with pytest.raises(model.ModelError):
        model.fit_range(known, KNOWN)


@pytest.mark.parametrize("garble", ["cut", "text", "nan", "reversed", "header"])
def test_fit_fails_on_a_garbled_sweep(known, garble):
    path = known / "cs_sweep.dat"
    lines = path.read_text().split("\n")
    if garble == "cut":
        path.write_text("\n".join(lines)[:-20])
    elif garble == "text":
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines))
    elif garble == "nan":
        lines[5] = lines[5].split()[0] + " nan"
        path.write_text("\n".join(lines))
    elif garble == "reversed":
        path.write_text("\n".join([lines[0]] + lines[-2:0:-1] + [""]))
    elif garble == "header":
        path.write_text("\n".join(["v-sweep v_cgo"] + lines[1:]))
    with pytest.raises(model.ModelError):
        model.fit_range(known, KNOWN)


@pytest.mark.parametrize("file", ["cgo_ac.dat", "cso_ac.dat"])
@pytest.mark.parametrize("garble", ["no feedback column", "nan", "cut"])
def test_fit_fails_on_a_garbled_drain_run(known, file, garble):
    path = known / file
    lines = path.read_text().split("\n")
    if garble == "no feedback column":
        path.write_text("\n".join(" ".join(line.split()[:3]) for line in lines))
    elif garble == "nan":
        lines[40] = " ".join(lines[40].split()[:3] + ["nan", "nan"])
        path.write_text("\n".join(lines))
    elif garble == "cut":
        path.write_text("\n".join(lines)[:-20])
    with pytest.raises(model.ModelError):
        model.fit_range(known, KNOWN)


@pytest.mark.parametrize("file, what", [("cgo_ac.dat", "a negative conductance"), ("cso_ac.dat", "a conductance"),
                                        ("cgo_ac.dat", "more than the drain")])
def test_fit_fails_on_a_feedback_the_model_cannot_hold(tmp_path, file, what):
    if what == "a negative conductance":
        known = dict(KNOWN, gf1=-KNOWN["gf1"], gf1_dc=-KNOWN["gf1_dc"])
    elif what == "a conductance":
        known = dict(KNOWN)
    else:
        known = dict(KNOWN, c1=-KNOWN["cf1"] / 2)
    blocks(tmp_path, known)
    if what == "a conductance":
        # The CS drain's return current made resistive, as if the input were held through a resistor
        path = tmp_path / file
        table = model.read_columns(path, "frequency", ("z_cso", "i_held"), True)
        write(path, ("z_cso", "i_held"), ("frequency", table["scale"]),
              (table["z_cso"], np.abs(table["i_held"]) + 0j))
    with pytest.raises(model.ModelError):
        model.fit_range(tmp_path, KNOWN)


def test_noise_at_the_wrong_spot_fails(known):
    write_noise(known / "noise_cso_held_low.txt", 1.2e-17, 2 * model.LOW_SPOT_HZ)
    with pytest.raises(model.ModelError):
        model.fit_range(known, KNOWN)


def test_printed_values_must_all_be_there(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vx = 5.9e-01\nvg2 = 6.8e-01\n")
    assert model.read_printed(path, ("vx", "vg2")) == {"vx": 0.59, "vg2": 0.68}
    with pytest.raises(model.ModelError):
        model.read_printed(path, ("vx", "vg2", "vcgo"))
    path.write_text("vx = 5.9e-01\nvx = 6.8e-01\n")
    with pytest.raises(model.ModelError):
        model.read_printed(path, ("vx",))
    path.write_text("vx = 5.9e-01\nError: no such vector\n")
    with pytest.raises(model.ModelError):
        model.read_printed(path, ("vx",))


# IIP3 OF AN EXACT CUBIC THROUGH THE MODEL

LINEAR = {"vx": 0.6, "cin": 0.0, "d1": 0.02, "d2": 0.0, "d3": 0.0, "a1": 0.0, "a2": 0.0, "a3": 0.0,
          "g1": 0.01, "c1": 0.0, "vcgo": 1.3, "kc": 1.0, "b1": 0.0, "b2": 0.0, "b3": 0.0,
          "g2": 0.01, "c2": 0.0, "vcso": 1.3, "scg": 0.0, "sin": 0.0, "s1": 0.0, "s2": 0.0,
          "vop": 0.6, "p1": 1.0, "p2": 0.0, "p3": 0.0, "gop": 1.0, "cop": 0.0, "sop": 0.0,
          "von": 0.6, "n1": 1.0, "n2": 0.0, "n3": 0.0, "gon": 1.0, "con": 0.0, "son": 0.0}


def pin_share(conductance):
    """Pin voltage over source EMF at the spot, through the bench's DC block and pad."""
    pin = 1 / (conductance + 1j * OMEGA * 150e-15)
    return abs(pin / (pin + 50 + 1 / (1j * OMEGA * 470e-12)))


def model_folder(folder):
    """A run folder for the compiled model alone, at 1.8 V and 27 C."""
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing: build it with make model")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* no cells\n")
    model.prepare(folder, header, netlist)


def two_tones(folder, parameters, third=None):
    """IIP3 and slope of each two-tone range, the third range on its own set where one is given."""
    model_folder(folder)
    shutil.copy(model.BENCHES / "fixture.spice", folder / "fixture.spice")
    fits = dict.fromkeys(model.RANGES, parameters)
    fits["r3"] = third or parameters
    (folder / "model_card.spice").write_text(model.model_card(fits, 1e-6))
    model.run_model(folder)
    return model.two_tone(folder)


def two_tone(folder, parameters):
    return two_tones(folder, parameters)["lg"]


def test_exact_cubic_on_the_cs_path_gives_its_iip3(tmp_path):
    parameters = dict(LINEAR, b1=0.07, b3=-0.3, kc=0.9)
    iip3, slope = two_tone(tmp_path, parameters)
    gate = math.sqrt(4 / 3 * 0.07 / 0.3)
    expected = 10 * math.log10((gate / 0.9 / pin_share(0.02)) ** 2 / 400 / 1e-3)
    assert slope == pytest.approx(3.0, abs=0.05)
    assert iip3 == pytest.approx(expected, abs=0.1)


def test_exact_cubic_on_a_follower_gives_its_iip3(tmp_path):
    # The CG path alone, a gain of 2 to its drain, and a cubic follower
    parameters = dict(LINEAR, a1=0.02, d1=0.0, g1=0.01, p1=0.9, p3=-0.5)
    iip3, slope = two_tone(tmp_path, parameters)
    drain = math.sqrt(4 / 3 * 0.9 / 0.5)
    expected = 10 * math.log10((drain / 2 / pin_share(0.02)) ** 2 / 400 / 1e-3)
    assert slope == pytest.approx(3.0, abs=0.05)
    assert iip3 == pytest.approx(expected, abs=0.1)


def test_cubic_twice_as_strong_lowers_the_iip3_by_3db(tmp_path):
    first, _ = two_tone(tmp_path / "once", dict(LINEAR, b1=0.07, b3=-0.3))
    second, _ = two_tone(tmp_path / "twice", dict(LINEAR, b1=0.07, b3=-0.6))
    assert first - second == pytest.approx(10 * math.log10(2), abs=0.1)


def test_linear_model_has_no_iip3(tmp_path):
    with pytest.raises((model.ModelError, model.measure.MeasureError)):
        two_tone(tmp_path, LINEAR)


def test_third_range_two_tone_runs_on_its_own_set(tmp_path):
    linearity = two_tones(tmp_path, dict(LINEAR, b1=0.07, b3=-0.3), third=dict(LINEAR, b1=0.07, b3=-0.6))
    assert linearity["lg"][0] - linearity["r3"][0] == pytest.approx(10 * math.log10(2), abs=0.1)
    assert linearity["r3"][1] == pytest.approx(3.0, abs=0.05)


# CODES OF THE COMPILED MODEL

# Every parameter of one range, with its curvature and noise, each range's set a scaled copy
RANGE_SET = {"vx": 0.6, "cin": 0.8e-12, "d1": 0.0005, "d2": 0.006, "d3": 0.05, "a1": 0.02, "a2": -0.054,
             "a3": -0.25, "g1": 3.5e-3, "c1": 490e-15, "gf1": 0.89e-3, "cf1": 17e-15, "vcgo": 1.33,
             "kc": 0.886, "b1": 0.073, "b2": 0.23, "b3": -0.38, "g2": 13.2e-3, "c2": 1.17e-12, "cf2": 119e-15,
             "vcso": 1.33, "scg": 6.9e-22, "sin": 1.3e-22, "s1": 7.3e-23, "s2": 2.2e-21,
             "kcg": 2e-14, "kin": 1e-14, "k1": 1e-14, "k2": 5e-14,
             "vop": 0.58, "p1": 0.875, "p2": 0.023, "p3": -0.014, "gop": 0.029, "cop": 0.3e-12,
             "sop": 8e-22, "kop": 1e-13,
             "von": 0.57, "n1": 0.87, "n2": 0.02, "n3": -0.012, "gon": 0.028, "con": 0.32e-12,
             "son": 9e-22, "kon": 1.2e-13}
SCALES = {"hg": 1.0, "lg": 0.96, "r3": 0.92}
CODE_RANGES = {"00": "lg", "01": "r3", "10": "hg", "11": "hg"}  # hg then lo


def scaled(gain_range):
    return {name: value * SCALES[gain_range] for name, value in RANGE_SET.items()}


def instance(name, card, hg, lo):
    """One model from a source of 0.62 V through 50 ohm, off its vx so that every curvature counts at DC."""
    return [f"rs_{name} src in_{name} 50", f"n{name} vdd 0 in_{name} vdd {hg} {lo} outp_{name} outn_{name} {card}",
            f"cp_{name} outp_{name} 0 100f", f"cn_{name} outn_{name} 0 100f"]


def readings(name):
    return [f"{quantity}_{name}" for quantity in ("in", "outp", "outn", "cgo", "cso", "re", "im", "noise",
                                                  "noise_low", "tranp", "trann")]


@pytest.fixture(scope="module")
def codes(tmp_path_factory):
    """Readings of a model on the three sets in each code, and of one model for each set alone."""
    folder = tmp_path_factory.mktemp("codes")
    model_folder(folder)
    fits = {gain_range: scaled(gain_range) for gain_range in model.RANGES}
    cards = [model.model_card(fits, 58e-9, "every_range")]
    cards += [model.model_card(dict.fromkeys(model.RANGES, fits[gain_range]), 58e-9, f"only_{gain_range}")
              for gain_range in model.RANGES]
    lines = ["* lna model alone in each code", ".include setup.spice", *cards,
             "vdd vdd 0 1.8", "vsrc src 0 dc 0.62 ac 1 sin(0.62 0.05 500meg)"]
    names = []
    for code in CODE_RANGES:
        lines += instance(f"code{code}", "every_range", *("vdd" if bit == "1" else "0" for bit in code))
        names.append(f"code{code}")
    for gain_range in model.RANGES:
        lines += instance(gain_range, f"only_{gain_range}", "0", "0")
        names.append(gain_range)

    # The CS drain sits at vcso at DC and reaches the outputs only through its swing, so its level is read
    # inside the model and the CS curvature from a large tone.
    lines += [".control", "op"]
    lines += [f"let {quantity}_{name} = v({quantity}_{name})" for name in names for quantity in ("in", "outp", "outn")]
    lines += [f"let {drain}_{name} = v(n{name}#{drain})" for name in names for drain in ("cgo", "cso")]
    lines += ["print " + " ".join(f"{quantity}_{name}" for name in names
                                  for quantity in ("in", "outp", "outn", "cgo", "cso")) + " > op.txt"]
    lines += ["tran 10p 4n", "let last = length(time) - 1"]
    lines += [f"let tran{side}_{name} = v(out{side}_{name})[last]" for name in names for side in ("p", "n")]
    lines += ["print " + " ".join(f"tranp_{name} trann_{name}" for name in names) + " > tran.txt",
              "ac lin 1 500meg 500meg"]
    for name in names:
        lines += [f"let re_{name} = real(v(outp_{name}) - v(outn_{name}))",
                  f"let im_{name} = imag(v(outp_{name}) - v(outn_{name}))"]
    lines += ["print " + " ".join(f"re_{name} im_{name}" for name in names) + " > ac.txt"]
    for name in names:
        for suffix, spot in (("", "500meg"), ("_low", "100meg")):
            lines += [f"noise v(outp_{name}, outn_{name}) vsrc lin 1 {spot} {spot}",
                      f"let noise{suffix}_{name} = onoise_spectrum",
                      f"print noise{suffix}_{name} > noise{suffix}_{name}.txt"]
    lines += [".endc", ".end"]
    (folder / "codes.sp").write_text("\n".join(lines) + "\n")

    run = subprocess.run(["ngspice", "-b", "codes.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    values = {}
    for file in ["op.txt", "tran.txt", "ac.txt"] + [f"noise{suffix}_{name}.txt" for name in names for suffix in ("", "_low")]:
        values.update(model.read_printed(folder / file, ()))
    figures = {name: np.array([values[reading] for reading in readings(name)]) for name in names}
    for name, figure in figures.items():
        assert np.all(np.abs(figure[-2:] - 0.6) < 0.5), f"{name}: the tone drove the outputs away"
    return figures


@pytest.mark.parametrize("code", CODE_RANGES)
def test_each_code_selects_its_range(codes, code):
    chosen = CODE_RANGES[code]
    assert codes[f"code{code}"] == pytest.approx(codes[chosen], rel=1e-8, abs=0)
    for other in set(model.RANGES) - {chosen}:
        differences = np.abs(codes[f"code{code}"] / codes[other] - 1)
        assert np.all(differences > 1e-4), other
