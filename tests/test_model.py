import math
import shutil

import numpy as np
import pytest

from lna import fit, model

SPOT = model.SPOT_HZ
OMEGA = 2 * math.pi * SPOT
FREQUENCY = np.logspace(6, math.log10(2e9), 67)

# A linear block set with known answers, close to the high-gain range at tt
KNOWN = {"vx": 0.59, "vg2": 0.68, "vcgo": 1.33, "vcso": 1.33,
         "a1": 0.0243, "d1": -0.004, "cin": 1.8e-12, "g1": 5.2e-3, "c1": 466e-15, "g1_dc": 4.9e-3,
         "kc": 0.886, "tc": 58e-9, "b1": 0.073, "g2": 13.2e-3, "c2": 1.17e-12, "g2_dc": 12.3e-3,
         "p1": 0.875, "go": 0.029, "co": 0.3e-12,
         "a2": -0.054, "a3": -0.25, "b2": 0.23, "b3": -0.38, "p2": 0.023, "p3": -0.014}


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


def blocks(folder, known=KNOWN):
    """The files of one range's block runs, for a circuit that is exactly the model with known values."""
    k = known
    s = 2j * np.pi * FREQUENCY

    # Each drain conductance falls from its spot value to its DC value below about 20 MHz, as a gate
    # divider makes it do in the circuit.
    low = 1 / (1 + (FREQUENCY / 20e6) ** 4)
    drain1 = k["g1"] + s * k["c1"] + (k["g1_dc"] - k["g1"]) * low
    drain2 = k["g2"] + s * k["c2"] + (k["g2_dc"] - k["g2"]) * low
    output = k["go"] + s * k["co"]
    coupling = k["kc"] * s * k["tc"] / (1 + s * k["tc"])

    swing = np.linspace(-0.3, 0.3, 41)
    v_in = k["vx"] + swing / 2
    dv = v_in - k["vx"]
    cg = (k["a1"] * (k["g1_dc"] / k["g1"]) * dv + k["a2"] * dv ** 2 + k["a3"] * dv ** 3)
    i_in = cg + k["d1"] * dv
    write(folder / "cg_sweep.dat", ("v_in", "i_in", "v_cgo"), ("v-sweep", k["vx"] + swing),
          (v_in, i_in, k["vcgo"] + cg / k["g1_dc"]))
    write(folder / "cgo_ac.dat", ("z_cgo",), ("frequency", FREQUENCY), (1 / drain1,))
    write(folder / "cso_ac.dat", ("z_cso",), ("frequency", FREQUENCY), (1 / drain2,))

    gate = np.arange(k["vg2"] - 0.15, k["vg2"] + 0.1501, 0.01)
    du = gate - k["vg2"]
    cs = k["b1"] * du + k["b2"] * du ** 2 + k["b3"] * du ** 3
    write(folder / "cs_sweep.dat", ("v_cso",), ("v-sweep", gate), (k["vcso"] - cs / k["g2_dc"],))

    ones = np.ones_like(FREQUENCY, dtype=complex)
    write(folder / "input_ac.dat", ("i_in", "v_in", "v_g1", "v_g2", "v_cgo", "v_cso"), ("frequency", FREQUENCY),
          (k["a1"] + k["d1"] + s * k["cin"], ones, 0 * ones, coupling, k["a1"] / drain1,
           -k["b1"] * coupling / drain2))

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
    for name, density in (("cgo_held", 2.6e-17), ("cso_held", 1.2e-17), ("in_term", 3.4e-19),
                          ("cgo_term", 1.1e-17)):
        write_noise(folder / f"noise_{name}.txt", density)
    write_noise(folder / "noise_cso_held_low.txt", 1.5e-17, model.LOW_SPOT_HZ)


@pytest.fixture
def known(tmp_path):
    blocks(tmp_path)
    return tmp_path


# GAIN ERROR


@pytest.mark.parametrize("model_db, transistors_db", [(18.4, 18.1), (17.8, 18.1)])
def test_gain_error_is_the_absolute_difference(model_db, transistors_db):
    assert model.gain_error_db(model_db, transistors_db) == pytest.approx(0.3, abs=1e-9)


# FITS OF BLOCK RUNS


def test_fit_recovers_the_known_blocks(known):
    parameters, tc = model.fit_range(known, KNOWN)
    expected = {name: KNOWN[name] for name in ("vx", "a1", "a2", "a3", "d1", "cin", "g1", "c1", "vcgo", "kc",
                                               "b1", "b2", "b3", "g2", "c2", "vcso")}
    expected.update(p1=KNOWN["p1"], p2=KNOWN["p2"], p3=KNOWN["p3"], n1=KNOWN["p1"], gop=KNOWN["go"], cop=KNOWN["co"])
    for name, value in expected.items():
        assert parameters[name] == pytest.approx(value, rel=2e-3, abs=1e-6 * abs(value)), name
    assert tc == pytest.approx(KNOWN["tc"], rel=2e-3)


@pytest.mark.parametrize("name, factor", [("b1", 2.0), ("b3", -1.0), ("a3", 2.0), ("p3", -1.0)])
def test_fit_tells_a_wrong_block(tmp_path, name, factor):
    blocks(tmp_path, dict(KNOWN, **{name: KNOWN[name] * factor}))
    parameters, _ = model.fit_range(tmp_path, KNOWN)
    assert parameters[name] != pytest.approx(KNOWN[name], rel=0.1)


@pytest.mark.parametrize("file", ["cg_sweep.dat", "cso_ac.dat", "sfn_sweep.dat", "noise_in_term.txt",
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


def two_tone(folder, parameters):
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing: build it with make model")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* no cells\n")
    model.prepare(folder, header, netlist)
    shutil.copy(model.BENCHES / "fixture.spice", folder / "fixture.spice")
    (folder / "model_card.spice").write_text(model.model_card({"hg": parameters, "lg": parameters}, 1e-6))
    model.run_model(folder)
    return model.two_tone(folder)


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
