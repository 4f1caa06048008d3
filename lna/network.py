import numpy as np

from . import lut

# CONSTANTS

RS = 50.0
T0 = 290.0
BOLTZMANN = lut.BOLTZMANN
PAD_CAP = 150e-15
LOAD_CAP = 100e-15
BLOCK_CAP = 470e-12

# The kit's MIM model has no bottom plate. Its metal3 plate is estimated from the PDK's Magic
# extraction rules for metal3 over substrate, with metal3 enclosing capm by 0.14 um.
M3_AREA_CAP = 12.37e-18  # F/um2
M3_PERIMETER_CAP = 40.99e-18  # F/um
M3_ENCLOSURE = 0.14  # um

FREQUENCIES = np.arange(1, 11) * 1e8  # the tabulated noise frequencies
HALF_GHZ = 4  # index of 500 MHz in FREQUENCIES


# STAMPS


def select_frequencies(q, columns):
    q = dict(q)
    for key in ("sid", "sfl"):
        q[key] = q[key][..., columns]
    return q


def shares(fingers):
    """Drain and source junction area per finger of a multi-finger instance, against the tabulated one."""
    whole = np.maximum(np.round(fingers), 1)
    wide = lut.WIDE_FINGERS
    return ((np.floor((whole + 1) / 2) / whole) / (((wide + 1) // 2) / wide),
            (np.floor((whole + 2) / 2) / whole) / (((wide + 2) // 2) / wide))


def mos_stamps(drain, gate, source, bulk, q, fingers, label, lone=False):
    """Conductances, the intrinsic capacitance matrix (non-reciprocal), overlaps, junctions and
    drain noise of a multi-finger device, or of repeated lone fingers."""
    drain_share, source_share = (1.0, 1.0) if lone else shares(fingers)
    n = fingers
    nodes = {"d": drain, "g": gate, "s": source, "b": bulk}
    stamps = [
        ("gm", drain, source, gate, source, n * q["gm"]),
        ("gm", drain, source, bulk, source, n * q["gmb"]),
        ("g", drain, source, n * q["gds"]),
        ("c", gate, source, n * q["cgso"]),
        ("c", gate, drain, n * q["cgdo"]),
        ("c", drain, bulk, n * q["cdb"] * drain_share),
        ("c", source, bulk, n * q["csb"] * source_share),
        ("noise", drain, source, n[..., None] * q["sid"], label),
    ]
    for row in "gds":
        for column in "gdsb":
            stamps.append(("ct", nodes[row], nodes[column], n * q[f"c_{row}{column}"]))
    for column in "gdsb":
        stamps.append(("ct", bulk, nodes[column], -n * sum(q[f"c_{row}{column}"] for row in "gds")))
    return stamps


def degenerated_stamps(drain, q, fingers, rdeg, kelvin, label, frequencies=FREQUENCIES, lone=False):
    """Norton equivalent at the drain of a device whose gate is at AC ground and whose source
    stands on rdeg to ground."""
    drain_share, source_share = (1.0, 1.0) if lone else shares(fingers)
    n = fingers
    omega = 2 * np.pi * frequencies
    source_cap = n * (q["css"] - q["csb"] + q["csb"] * source_share)
    source_y = 1 / rdeg[:, None] + 1j * omega * source_cap[:, None]
    loop = (n * (q["gm"] + q["gmb"] + q["gds"]))[:, None] / source_y
    y_out = (n * q["gds"])[:, None] / (1 + loop)
    psd = (n[:, None] * q["sid"] + np.abs(loop) ** 2 * (4 * BOLTZMANN * kelvin / rdeg)[:, None]) / np.abs(1 + loop) ** 2
    drain_cap = n * (q["cgd"] + q["cdd"] - q["cgd"] - q["cdb"] + q["cdb"] * drain_share)
    return [("y", drain, None, y_out), ("c", drain, None, drain_cap), ("noise", drain, None, psd, label)]


def load_stamps(node, load, cap_a, cap_b, kelvin, frequencies=FREQUENCIES):
    omega = 2 * np.pi * frequencies
    thermal = 4 * BOLTZMANN * kelvin
    ra, rb = load["ra"], load["rb"]
    switch = load["switch"]
    q = switch["q"]
    switch_cap = load["fingers"] * q["cdd"]
    z_switch = 1 / (switch["g_ac"][:, None] + 1j * omega * (switch_cap + cap_b / 2)[:, None])
    z_branch = rb[:, None] + z_switch
    count = ra.size
    return [
        ("g", node, None, 1 / ra),
        ("c", node, None, (cap_a + cap_b) / 2),
        ("noise", node, None, np.broadcast_to((thermal / ra)[:, None], (count, len(frequencies))), "loads"),
        ("y", node, None, 1 / z_branch),
        ("noise", node, None, thermal * rb[:, None] / np.abs(z_branch) ** 2, "loads"),
        ("noise", node, None, load["fingers"][:, None] * q["sid"] * np.abs(z_switch / z_branch) ** 2, "switches"),
    ]


def mim_bottom_plate(width, length, count):
    w, l = width + 2 * M3_ENCLOSURE, length + 2 * M3_ENCLOSURE
    return count * (M3_AREA_CAP * w * l + M3_PERIMETER_CAP * 2 * (w + l))


# NETWORK

NODES = ("in", "cgo", "cso", "g2", "outp", "outn")
INDEX = {name: i for i, name in enumerate(NODES)}


def network(stamps, count, frequencies=FREQUENCIES):
    """Small-signal solve. The source is 50 ohm behind the DC block at 'in'. Returns
    node voltages for a 1 V source EMF, input impedance at the pin, and each noise source's output
    density with the source's own."""
    omega = 2 * np.pi * frequencies
    size = len(NODES)
    width = len(frequencies)
    admittance = np.zeros((count, width, size, size), dtype=complex)

    def add(a, b, y):
        y = np.asarray(y)
        y = y[:, None] if y.ndim == 1 else y
        y = np.broadcast_to(y, (count, width))
        i, j = INDEX.get(a), INDEX.get(b)
        if i is not None:
            admittance[:, :, i, i] += y
        if j is not None:
            admittance[:, :, j, j] += y
        if i is not None and j is not None:
            admittance[:, :, i, j] -= y
            admittance[:, :, j, i] -= y

    def transconductance(out_from, out_to, plus, minus, g):
        g = np.broadcast_to(np.asarray(g)[:, None], (count, width))
        for node, sign in ((out_from, 1), (out_to, -1)):
            row = INDEX.get(node)
            if row is None:
                continue
            for control, polarity in ((plus, 1), (minus, -1)):
                column = INDEX.get(control)
                if column is not None:
                    admittance[:, :, row, column] += sign * polarity * g

    sources = []
    for stamp in stamps:
        kind = stamp[0]
        if kind == "g":
            add(stamp[1], stamp[2], stamp[3])
        elif kind == "c":
            add(stamp[1], stamp[2], 1j * omega[None, :] * np.asarray(stamp[3])[:, None])
        elif kind == "y":
            add(stamp[1], stamp[2], stamp[3])
        elif kind == "gm":
            transconductance(*stamp[1:])
        elif kind == "ct":
            i, j = INDEX.get(stamp[1]), INDEX.get(stamp[2])
            if i is not None and j is not None:
                admittance[:, :, i, j] += 1j * omega[None, :] * np.asarray(stamp[3])[:, None]
        elif kind == "noise":
            sources.append(stamp[1:])
        else:
            raise ValueError(f"unknown stamp {kind}")

    source_y = 1 / (RS + 1 / (1j * omega * BLOCK_CAP))
    add("in", None, np.broadcast_to(source_y, (count, width)))
    excitation = np.zeros((count, width, size), dtype=complex)
    excitation[:, :, INDEX["in"]] = source_y
    voltages = np.linalg.solve(admittance, excitation[..., None])[..., 0]
    output = np.zeros((count, width, size), dtype=complex)
    output[:, :, INDEX["outp"]] = 1
    output[:, :, INDEX["outn"]] = -1
    transfer = np.linalg.solve(np.swapaxes(admittance, -1, -2), output[..., None])[..., 0]

    def z(node):
        return transfer[:, :, INDEX[node]] if node in INDEX else 0.0

    noise = {}
    for a, b, psd, label in sources:
        noise[label] = noise.get(label, 0.0) + np.abs(z(a) - z(b)) ** 2 * psd
    source_noise = 4 * BOLTZMANN * T0 * RS * np.abs(source_y) ** 2 * np.abs(z("in")) ** 2
    v_in = voltages[:, :, INDEX["in"]]
    z_in = v_in / (source_y * (1 - v_in))
    return {"v": voltages, "z_in": z_in, "noise": noise, "source_noise": source_noise}


def summarize(result, frequencies=FREQUENCIES):
    v = result["v"]
    v_in = v[:, :, INDEX["in"]]
    gain = (v[:, :, INDEX["outp"]] - v[:, :, INDEX["outn"]]) / v_in
    a1 = v[:, :, INDEX["cgo"]] / v_in
    a2 = -v[:, :, INDEX["cso"]] / v_in
    device_noise = sum(result["noise"].values())
    factor = 1 + device_noise / result["source_noise"]
    z_port = result["z_in"] + 1 / (1j * 2 * np.pi * frequencies * BLOCK_CAP)
    s11 = (z_port - RS) / (z_port + RS)
    shares_of_f = {label: value / result["source_noise"] for label, value in result["noise"].items()}
    return {"gain": gain, "a1": a1, "a2": a2, "nf_db": 10 * np.log10(factor), "s11": s11,
            "z_in": result["z_in"], "breakdown": shares_of_f}


# STAMPS OF A GAIN RANGE


def range_stamps(s, model, refs, op, columns=slice(None)):
    corner, kelvin = refs["corner"], refs["kelvin"]
    frequencies = FREQUENCIES[columns]
    passives = model.passives[corner]
    cg = dict(op["cg"], m1=select_frequencies(op["cg"]["m1"], columns),
              tail=select_frequencies(op["cg"]["tail"], columns))
    cs = dict(op["cs"], m2=select_frequencies(op["cs"]["m2"], columns))
    for side in (cg, cs):
        side["follower"] = dict(side["follower"],
                                follower=select_frequencies(side["follower"]["follower"], columns),
                                sink=select_frequencies(side["follower"]["sink"], columns))
    op = dict(op, load_p=_select_load(op["load_p"], columns), load_n=_select_load(op["load_n"], columns))
    thermal = 4 * BOLTZMANN * kelvin
    stamps = [("c", "in", None, np.full_like(refs["cc"], PAD_CAP)), ("c", "in", None, refs["cbp"]),
              ("c", "in", "g2", refs["cc"]), ("g", "g2", None, 1 / refs["rb"]),
              ("noise", "g2", None, np.broadcast_to((thermal / refs["rb"])[:, None], (refs["rb"].size, len(frequencies))), "rb"),
              ("c", "outp", None, np.full_like(refs["cc"], LOAD_CAP)), ("c", "outn", None, np.full_like(refs["cc"], LOAD_CAP))]
    stamps += mos_stamps("cgo", None, "in", None, cg["m1"], s.m1_fingers, "m1", lone=True)
    stamps += degenerated_stamps("in", cg["tail"], s.tail_fingers, refs["tail_rdeg"], kelvin, "tail", frequencies, lone=True)
    stamps += mos_stamps("cso", "g2", None, None, cs["m2"], s.m2_fingers, "m2", lone=True)
    unit_cap = passives.resistor_cap(s.unit_w, s.unit_l)
    for node, out, side, load, units_a, units_b in (("cgo", "outp", cg, op["load_p"], s.rap_units, s.rbp_units),
                                                    ("cso", "outn", cs, op["load_n"], s.ran_units, s.rbn_units)):
        stamps += load_stamps(node, load, units_a * unit_cap, units_b * unit_cap, kelvin, frequencies)
        stamps += mos_stamps(None, node, out, None, side["follower"]["follower"], s.sf_fingers, "followers")
        stamps += degenerated_stamps(out, side["follower"]["sink"], s.sink_fingers, refs["sink_rdeg"], kelvin, "sinks",
                                     frequencies, lone=True)
    return stamps


def _select_load(load, columns):
    return dict(load, switch=dict(load["switch"], q=select_frequencies(load["switch"]["q"], columns)))
