import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from lna import fit, measure

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "lna.osdi"
BENCHES = ROOT / "benches"
TOP = ROOT / "spice" / "lna.spice"
SPOT_HZ = 500e6
LOW_SPOT_HZ = 100e6  # second noise spot, for the flicker terms
NOISE_SPOTS = ("100m", "500m", "1g")
AC_SPOTS = NOISE_SPOTS
EDGE_SPOTS = ("100m", "1g")
RANGES = ("hg", "lg", "r3")
CODES = {"hg": (1, 0), "lg": (0, 0), "r3": (0, 1)}  # hg and lo of each range
TWO_TONE_RANGES = {"lg": ".", "r3": "twotone_r3"}  # the folder of each range's two-tone, in the run
SPOTS = (("_low", LOW_SPOT_HZ), ("", SPOT_HZ))

# Sweep windows, each a few times the swing of the two-tone test at its node. Every DC point of the
# bias needs gmin stepping, so the steps are as coarse as the seventh-order fits allow.
INPUT_STEP = 0.02
GATE_STEP = 0.01
FOLLOWER_STEP = 0.005
INPUT_WINDOW = 0.1
GATE_WINDOW = 0.1
FOLLOWER_WINDOW = 0.15
SWEEP_MARGIN = 0.02
INPUT_DRIVE = 2.5  # source swing over input swing, through 50 ohm into about 50 ohm

# Two tones at 500 and 510 MHz, EMF amplitude of each, about -30 and -24 dBm of available power
TONE_LOW_V = 0.02
TONE_HIGH_V = 0.04

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(Exception):
    pass


# FILES

def read_printed(path, names):
    """Values of 'name = number' lines that an ngspice print left in a file, each name once."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise ModelError(f"{path}: line {number}: not 'name = number': {line.strip()[:60]}")
        name, value = match.group(1).lower(), float(match.group(2))
        if name in values:
            raise ModelError(f"{path}: {name} printed twice")
        if not math.isfinite(value):
            raise ModelError(f"{path}: {name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return values


def read_columns(path, scale, names, complex_columns=False):
    """A wrdata file with exactly the scale and the named columns, each doubled where complex."""
    header = [scale] + [name for name in names for _ in range(2 if complex_columns else 1)]
    try:
        table = measure.read_table(path, header)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return dict(table, scale=table[scale])


# RUNS

def spiceinit(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                                       f"set numdgt=10\nosdi {OSDI}\n")


def prepare(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "setup.spice").write_text(f".include {header}\n.include {netlist}\n")


def run_deck(folder, deck, params, outputs):
    """Run one deck in folder with its parameter lines; every listed output must be written."""
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    text = (BENCHES / deck).read_text()
    lines = text.split("\n")
    lines.insert(1, "\n".join(params))
    (folder / deck).write_text("\n".join(lines))
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if status != 0 or errors:
        raise ModelError(f"{log}: ngspice {'exit ' + str(status) if status else errors[0].strip()}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise ModelError(f"{log}: ngspice wrote no {', '.join(missing)}")


def parameter_lines(values, csvalues=()):
    lines = [f".param {name}={value:.10g}" for name, value in values.items()]
    lines += [f".csparam {name}={value:.10g}" for name, value in dict(csvalues).items()]
    return lines


# TOP LEVEL

def subcircuits(text):
    """Ports and body lines of each .subckt in a netlist, continuation lines joined."""
    cells = {}
    name = None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(words)
    return cells


def top_instances(netlist):
    """The lna top level's instances as (name, nets by port, cell), its vss tied to ground."""
    top = subcircuits(TOP.read_text())
    cells = subcircuits(Path(netlist).read_text())
    if "lna" not in top:
        raise ModelError(f"{TOP}: no .subckt lna")
    instances = []
    for words in top["lna"][1]:
        name, *nets = [word for word in words if "=" not in word]
        cell = nets.pop()
        if cell not in cells:
            raise ModelError(f"{TOP}: {name} is a {cell}, which the bench's netlist does not hold")
        ports = cells[cell][0]
        if len(ports) != len(nets):
            raise ModelError(f"{TOP}: {name} has {len(nets)} nets, {cell} has {len(ports)} ports")
        nets = ["0" if net == "vss" else net for net in nets]
        instances.append((name, dict(zip(ports, nets)), cell))
    return instances


def write_top(path, instances, keep=None, moved=None):
    """Instance lines for a block deck, keeping some cells and moving some pins to new nets."""
    moved = moved or {}
    lines = []
    for name, nets, cell in instances:
        if keep is not None and cell not in keep:
            continue
        for (moved_cell, port), net in moved.items():
            if moved_cell == cell:
                if port not in nets:
                    raise ModelError(f"{cell} has no port {port}")
                nets = {**nets, port: net}
        lines.append(" ".join([name, *nets.values(), cell]))
    path.write_text("\n".join(lines) + "\n")


# TRANSISTORS

def run_circuit(folder):
    outputs = [f"op_{gain_range}.txt" for gain_range in RANGES]
    outputs += [f"{kind}_{gain_range}_{spot}.txt" for gain_range in RANGES for kind, spots in
                (("ac", AC_SPOTS), ("noise", NOISE_SPOTS)) for spot in spots]
    shutil.copy(BENCHES / "fixture.spice", folder / "fixture.spice")
    top = [line for line in TOP.read_text().splitlines()
           if not line.lower().startswith(".include")]
    (folder / "lna_top.spice").write_text("\n".join(top) + "\n")
    run_deck(folder, "model_circuit.sp", [], outputs)
    return {gain_range: dict(ac_spots(folder, gain_range), nf_db=noise_spots(folder, gain_range),
                             op=read_printed(folder / f"op_{gain_range}.txt",
                                             ("vx", "vg2", "vcgo", "vcso", "voutp", "voutn")))
            for gain_range in RANGES}


def ac_spots(folder, gain_range):
    """Gain and S11 in dB at each spot, by name."""
    figures = {"gain_db": {}, "s11_db": {}}
    for spot in AC_SPOTS:
        values = read_printed(folder / f"ac_{gain_range}_{spot}.txt", ("gain_db", "s11_db"))
        for name in figures:
            figures[name][spot] = values[name]
    return figures


def noise_spots(folder, gain_range):
    figures = {}
    for spot in NOISE_SPOTS:
        values = read_printed(folder / f"noise_{gain_range}_{spot}.txt", ("onoise_spectrum", "inoise_spectrum"))
        figures[spot] = float(measure.noise_figure_db(values["inoise_spectrum"]))
    return figures


def run_blocks(folder, op, instances):
    write_top(folder / "blocks.spice", instances, moved={("lna_cscoup", "vbcs"): "vbcs_gate"})
    write_top(folder / "followers.spice", instances, keep=("lna_sf", "lna_bias"),
              moved={("lna_sf", "cgo"): "gatep", ("lna_sf", "cso"): "gaten"})
    levels = {name: op[name] for name in ("hg_level", "lo_level", "vx", "vg2")}
    params = parameter_lines(levels,
                             {"sweep_in_start": op["vx"] - INPUT_DRIVE * (INPUT_WINDOW + SWEEP_MARGIN),
                              "sweep_in_stop": op["vx"] + INPUT_DRIVE * (INPUT_WINDOW + SWEEP_MARGIN),
                              "sweep_cs_start": op["vg2"] - GATE_WINDOW - SWEEP_MARGIN,
                              "sweep_cs_stop": op["vg2"] + GATE_WINDOW + SWEEP_MARGIN,
                              "sweep_in_step": INPUT_STEP, "sweep_cs_step": GATE_STEP, "spot": SPOT_HZ,
                              "spot_low": LOW_SPOT_HZ})
    outputs = ["cg_sweep.dat", "cs_sweep.dat", "input_ac.dat", "cgo_ac.dat", "cso_ac.dat", "noise_cso_held_low.txt"]
    outputs += [f"noise_{name}.txt" for name in ("cgo_held", "cso_held", "in_term", "cgo_term")]
    run_deck(folder, "model_blocks.sp", params, outputs)

    params = parameter_lines({"vcgo": op["vcgo"], "vcso": op["vcso"]},
                             {"sweep_p_start": op["vcgo"] - FOLLOWER_WINDOW - SWEEP_MARGIN,
                              "sweep_p_stop": op["vcgo"] + FOLLOWER_WINDOW + SWEEP_MARGIN,
                              "sweep_n_start": op["vcso"] - FOLLOWER_WINDOW - SWEEP_MARGIN,
                              "sweep_n_stop": op["vcso"] + FOLLOWER_WINDOW + SWEEP_MARGIN,
                              "sweep_step": FOLLOWER_STEP, "spot": SPOT_HZ, "spot_low": LOW_SPOT_HZ})
    outputs = ["sfp_sweep.dat", "sfn_sweep.dat", "sf_gain_ac.dat", "sf_ac.dat"]
    outputs += [f"noise_out{side}{suffix}.txt" for side in ("p", "n") for suffix in ("", "_low")]
    run_deck(folder, "model_followers.sp", params, outputs)


def density(folder, name, spot=SPOT_HZ):
    """Squared output noise density that a block run printed, at the spot it names."""
    values = read_printed(folder / name, ("frequency", "onoise_spectrum"))
    if abs(values["frequency"] - spot) > 1e-6 * spot:
        raise ModelError(f"{folder / name}: noise at {values['frequency']:.6g} Hz, not at {spot:.6g} Hz")
    return values["onoise_spectrum"] ** 2


# FIT

def returned_impedance(table, drain, what):
    """A drain's test voltage over the part of its test current that returns through the held input."""
    if np.any(table["i_held"] == 0):
        raise ModelError(f"{what}: no current returns through the held input")
    return table[drain] / table["i_held"]


def fit_range(folder, op):
    """Model parameters of one range from its block runs.

    Each linear term is the block's own at the spot, from its AC run, and each curvature comes from
    its DC sweep, scaled by the node's conductance at DC.
    """
    omega = 2 * math.pi * SPOT_HZ
    try:
        input_ac = read_columns(folder / "input_ac.dat", "frequency",
                                ("i_in", "v_in", "v_g1", "v_g2", "v_cgo", "v_cso"), True)
        frequency = input_ac["scale"]

        def transfer(name):
            return fit.at_frequency(frequency, input_ac[name] / input_ac["v_in"], SPOT_HZ, name)

        # Drains with the input held, and the part of each test current that returns through the input
        cgo_ac = read_columns(folder / "cgo_ac.dat", "frequency", ("z_cgo", "i_held"), True)
        returned = returned_impedance(cgo_ac, "z_cgo", "CG drain feedback")
        gf1_dc = fit.conductance(cgo_ac["scale"], returned, "CG drain feedback")
        gf1, cf1 = fit.admittance(cgo_ac["scale"], returned, SPOT_HZ, "CG drain feedback")
        g1, c1 = fit.admittance(cgo_ac["scale"], cgo_ac["z_cgo"], SPOT_HZ, "CG drain")
        g1, c1 = g1 - gf1, c1 - cf1
        cso_ac = read_columns(folder / "cso_ac.dat", "frequency", ("z_cso", "i_held"), True)
        returned = returned_impedance(cso_ac, "z_cso", "CS drain feedback")
        cf2 = fit.capacitance(cso_ac["scale"], returned, SPOT_HZ, "CS drain feedback")
        g2, c2 = fit.admittance(cso_ac["scale"], cso_ac["z_cso"], SPOT_HZ, "CS drain")
        c2 = c2 - cf2
        if min(g1, c1, c2) <= 0:
            raise ModelError(f"{folder.name}: a drain's feedback exceeds the drain's own admittance")
        feedback1 = gf1 + 1j * omega * cf1
        feedback2 = 1j * omega * cf2

        # CG path. The input is swept through 50 ohm, so the input level itself is the sweep.
        sweep = read_columns(folder / "cg_sweep.dat", "v-sweep", ("v_in", "i_in", "v_cgo"))
        conductance = fit.conductance(cgo_ac["scale"], cgo_ac["z_cgo"], "CG drain")
        vcgo, _, *curve = fit.taylor_cubic(sweep["v_in"], sweep["v_cgo"], op["vx"], INPUT_WINDOW, "CG drain sweep")
        swing1 = transfer("v_cgo")
        a = [(swing1 * (g1 + 1j * omega * c1 + feedback1)).real - gf1] + [conductance * value for value in curve]
        i0, _, *current = fit.taylor_cubic(sweep["v_in"], sweep["i_in"], op["vx"], INPUT_WINDOW,
                                           "input current sweep")
        if abs(i0) > 0.01 * a[0] * INPUT_WINDOW:
            raise ModelError(f"input current {i0:.3g} A at vx: the block run sits off the circuit's input level")
        beside = [total - path + gf1_dc * value for total, path, value in zip(current, a[1:], curve)]

        # CS path. Its feedback is a capacitance, so it carries no current at DC.
        kc, tc = fit.coupling(frequency, input_ac["v_g2"] / input_ac["v_in"], SPOT_HZ, "CS coupling")
        sweep = read_columns(folder / "cs_sweep.dat", "v-sweep", ("v_cso",))
        conductance = fit.conductance(cso_ac["scale"], cso_ac["z_cso"], "CS drain")
        vcso, _, *curve = fit.taylor_cubic(sweep["scale"], sweep["v_cso"], op["vg2"], GATE_WINDOW, "CS drain sweep")
        swing2 = transfer("v_cso")
        b = [-(swing2 * (g2 + 1j * omega * c2 + feedback2) - feedback2).real / kc]
        b += [-conductance * value for value in curve]

        # Input beside both paths and their feedback
        admittance = transfer("i_in") - feedback1 * (1 - swing1) - feedback2 * (1 - swing2)
        cin = admittance.imag / omega
        d = [admittance.real - a[0]] + beside

        # Followers, unloaded
        gains = read_columns(folder / "sf_gain_ac.dat", "frequency", ("h_outp", "h_outn"), True)
        impedances = read_columns(folder / "sf_ac.dat", "frequency", ("z_outp", "z_outn"), True)
        followers = {}
        for side, node in (("p", "vcgo"), ("n", "vcso")):
            sweep = read_columns(folder / f"sf{side}_sweep.dat", "v-sweep", (f"v_out{side}",))
            level, _, *curve = fit.taylor_cubic(sweep["scale"], sweep[f"v_out{side}"], op[node], FOLLOWER_WINDOW,
                                                f"follower {side} sweep")
            go, co = fit.admittance(impedances["scale"], impedances[f"z_out{side}"], SPOT_HZ, f"follower {side} output")
            output = go + 1j * omega * co
            gain = fit.at_frequency(gains["scale"], gains[f"h_out{side}"], SPOT_HZ, f"follower {side} gain")
            noise = [density(folder, f"noise_out{side}{suffix}.txt", spot) * abs(go + 2j * math.pi * spot * co) ** 2
                     for suffix, spot in SPOTS]
            followers[side] = (level, [(gain * output / go).real] + curve, go, co,
                               fit.white_and_flicker(*noise, LOW_SPOT_HZ, SPOT_HZ))

        # The input-side sources are white, from the spot. The network behind them changes below it (g1
        # and the CS gate decouple less at 100 MHz), so a fit at the low spot gives them negative
        # densities. The CS drain and the followers, held at their inputs, also get a flicker part.
        cs_noise = [(density(folder, f"noise_cso_held{suffix}.txt", spot)
                     * abs(g2 + 2j * math.pi * spot * (c2 + cf2)) ** 2) for suffix, spot in SPOTS]
        scg, sin, s1 = fit.input_noise(SPOT_HZ, a[0], d[0], cin, g1 + 1j * omega * c1,
                                       density(folder, "noise_cgo_held.txt"), density(folder, "noise_in_term.txt"),
                                       density(folder, "noise_cgo_term.txt"), feedback=feedback1,
                                       cs_gain=b[0] * kc * 1j * omega * tc / (1 + 1j * omega * tc),
                                       cs_drain=g2 + 1j * omega * c2, cs_feedback=feedback2, s_cso=cs_noise[1])
        noise = [(scg, 0.0), (sin, 0.0), (s1, 0.0), fit.white_and_flicker(*cs_noise, LOW_SPOT_HZ, SPOT_HZ)]
    except fit.FitError as error:
        raise ModelError(f"{folder.name}: {error}") from None
    for name, value in (("CG transconductance", a[0]), ("CS transconductance", b[0]),
                        ("follower p gain", followers["p"][1][0]), ("follower n gain", followers["n"][1][0])):
        if value <= 0:
            raise ModelError(f"{folder.name}: {name} {value:.4g} is not positive")

    parameters = {"vx": op["vx"], "cin": cin, "d1": d[0], "d2": d[1], "d3": d[2], "a1": a[0], "a2": a[1], "a3": a[2],
                  "g1": g1, "c1": c1, "gf1": gf1, "cf1": cf1, "vcgo": vcgo,
                  "kc": kc, "b1": b[0], "b2": b[1], "b3": b[2], "g2": g2, "c2": c2, "cf2": cf2, "vcso": vcso}
    for name, (white, flicker) in zip(("cg", "in", "1", "2"), noise):
        parameters.update({f"s{name}": white, f"k{name}": flicker})
    for side, (level, cubic, go, co, (white, flicker)) in followers.items():
        parameters.update({f"vo{side}": level, f"{side}1": cubic[0], f"{side}2": cubic[1], f"{side}3": cubic[2],
                           f"go{side}": go, f"co{side}": co, f"so{side}": white, f"ko{side}": flicker})
    return parameters, tc


def model_card(fits, tc, name="lna_fitted"):
    lines = [f".model {name} lna_model", f"+ tc={tc:.10g}"]
    for gain_range in RANGES:
        for parameter, value in fits[gain_range].items():
            lines.append(f"+ {parameter}_{gain_range}={value:.10g}")
    return "\n".join(lines) + "\n"


# MODEL

def run_model(folder):
    outputs = [f"{kind}_{gain_range}_{spot}.txt" for gain_range in RANGES for kind, spots in
               (("ac", AC_SPOTS), ("noise", NOISE_SPOTS)) for spot in spots]
    outputs += [f"{work}/twotone_{power}.dat" for work in TWO_TONE_RANGES.values() for power in ("low", "high")]
    for work in TWO_TONE_RANGES.values():
        (folder / work).mkdir(exist_ok=True)
    params = parameter_lines({}, {"tone_low": TONE_LOW_V, "tone_high": TONE_HIGH_V})
    run_deck(folder, "model_run.sp", params, outputs)
    return {gain_range: dict(ac_spots(folder, gain_range), nf_db=noise_spots(folder, gain_range))
            for gain_range in RANGES}


def two_tone(folder):
    """IIP3 from the lower power and the slope of the products in each range, by the transistor two-tone's
    measurement."""
    linearity = {}
    for gain_range, work in TWO_TONE_RANGES.items():
        figures = measure.measure_twotone(Path(folder) / work, gain_range=gain_range)
        linearity[gain_range] = (figures[f"iip3_{gain_range}_dbm"], figures[measure.im3_slope_name(gain_range)])
    return linearity


def difference_db(model_db, transistors_db):
    return abs(model_db - transistors_db)


def worst_difference_db(model_db, transistors_db, spots):
    """Largest absolute difference over the spots, from two figures by spot."""
    if not spots:
        raise ModelError("no spots to compare")
    return max(difference_db(model_db[spot], transistors_db[spot]) for spot in spots)


def report(circuit, model, linearity):
    """Figures that the bench prints, model beside transistors."""
    figures = {}
    for gain_range in TWO_TONE_RANGES:
        figures[f"iip3_{gain_range}_dbm"], figures[measure.im3_slope_name(gain_range)] = linearity[gain_range]
    for gain_range in RANGES:
        for name in ("vx", "voutp", "voutn"):
            figures[f"{name}_{gain_range}_v"] = circuit[gain_range]["op"][name]
        model_gain, circuit_gain = model[gain_range]["gain_db"], circuit[gain_range]["gain_db"]
        model_s11, circuit_s11 = model[gain_range]["s11_db"], circuit[gain_range]["s11_db"]
        figures[f"gain_{gain_range}_model_db"] = model_gain["500m"]
        figures[f"gain_{gain_range}_transistors_db"] = circuit_gain["500m"]
        figures[f"gain_err_{gain_range}_db"] = difference_db(model_gain["500m"], circuit_gain["500m"])

        # Band edges and S11
        for spot in EDGE_SPOTS:
            figures[f"gain_{gain_range}_{spot}_model_db"] = model_gain[spot]
            figures[f"gain_{gain_range}_{spot}_transistors_db"] = circuit_gain[spot]
            figures[f"gain_err_{gain_range}_{spot}_db"] = difference_db(model_gain[spot], circuit_gain[spot])
        figures[f"gain_edge_err_{gain_range}_db"] = worst_difference_db(model_gain, circuit_gain, EDGE_SPOTS)
        figures[f"s11_{gain_range}_1g_model_db"] = model_s11["1g"]
        figures[f"s11_{gain_range}_1g_transistors_db"] = circuit_s11["1g"]
        figures[f"s11_err_{gain_range}_1g_db"] = difference_db(model_s11["1g"], circuit_s11["1g"])
        for spot in NOISE_SPOTS:
            figures[f"nf_{gain_range}_{spot}_model_db"] = model[gain_range]["nf_db"][spot]
            figures[f"nf_{gain_range}_{spot}_transistors_db"] = circuit[gain_range]["nf_db"][spot]
    return figures


# COMMAND

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        vdd = measure.number(environment("SIGNOFF_VDD"), "supply voltage")
        if not OSDI.is_file():
            raise ModelError(f"{OSDI} is missing: build it with make model")

        prepare(folder, header, netlist)
        circuit = run_circuit(folder)

        fits, couplings = {}, []
        for gain_range in RANGES:
            hg, lo = CODES[gain_range]
            op = dict(circuit[gain_range]["op"], hg_level=hg * vdd, lo_level=lo * vdd)
            work = folder / gain_range
            prepare(work, header, netlist)
            run_blocks(work, op, top_instances(netlist))
            fits[gain_range], tc = fit_range(work, op)
            couplings.append(tc)

        (folder / "model_card.spice").write_text(model_card(fits, float(np.mean(couplings))))
        model = run_model(folder)
        linearity = two_tone(folder)
    except (ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in report(circuit, model, linearity).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
