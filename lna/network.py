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


def load_stamps(node, load, cap_a, segment_caps, kelvin, frequencies=FREQUENCIES):
    """RA, and each switched segment in series with its switch, on or off. Every resistor's
    capacitance is split between its two ends."""
    omega = 2 * np.pi * frequencies
    thermal = 4 * BOLTZMANN * kelvin
    ra = load["ra"]
    count = ra.size
    stamps = [
        ("g", node, None, 1 / ra),
        ("c", node, None, (cap_a + sum(segment_caps.values())) / 2),
        ("noise", node, None, np.broadcast_to((thermal / ra)[:, None], (count, len(frequencies))), "loads"),
    ]
    for name, segment in load["segments"].items():
        switch = segment["switch"]
        q = switch["q"]
        switch_cap = segment["fingers"] * q["cdd"]
        z_switch = 1 / (switch["g_ac"][:, None] + 1j * omega * (switch_cap + segment_caps[name] / 2)[:, None])
        z_branch = segment["r"][:, None] + z_switch
        stamps += [
            ("y", node, None, 1 / z_branch),
            ("noise", node, None, thermal * segment["r"][:, None] / np.abs(z_branch) ** 2, "loads"),
            ("noise", node, None, segment["fingers"][:, None] * q["sid"] * np.abs(z_switch / z_branch) ** 2, "switches"),
        ]
    return stamps


def mim_bottom_plate(width, length, count):
    w, l = width + 2 * M3_ENCLOSURE, length + 2 * M3_ENCLOSURE
    return count * (M3_AREA_CAP * w * l + M3_PERIMETER_CAP * 2 * (w + l))


# NETWORK

NODES = ("in", "cgo", "cso", "g2", "outp", "outn")
INDEX = {name: i for i, name in enumerate(NODES)}


def network(stamps, count, frequencies=FREQUENCIES, nodes=True):
    """Small-signal solve. The source is 50 ohm behind the DC block at 'in'. Returns the input and
    output voltages for a 1 V source EMF, input impedance at the pin, each noise source's output
    density with the source's own, and every node's voltage unless nodes is False."""
    omega = 2 * np.pi * frequencies
    size = len(NODES)
    width = len(frequencies)
    # Entries are gathered row and column first, so that each stamp adds to contiguous memory.
    entries = np.zeros((size, size, count, width), dtype=complex)

    def add(a, b, y):
        y = np.asarray(y)
        y = y[:, None] if y.ndim == 1 else y
        i, j = INDEX.get(a), INDEX.get(b)
        if i is not None:
            entries[i, i] += y
        if j is not None:
            entries[j, j] += y
        if i is not None and j is not None:
            entries[i, j] -= y
            entries[j, i] -= y

    def transconductance(out_from, out_to, plus, minus, g):
        g = np.asarray(g)[:, None]
        for node, sign in ((out_from, 1), (out_to, -1)):
            row = INDEX.get(node)
            if row is None:
                continue
            for control, polarity in ((plus, 1), (minus, -1)):
                column = INDEX.get(control)
                if column is not None:
                    entries[row, column] += sign * polarity * g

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
                entries[i, j] += 1j * omega[None, :] * np.asarray(stamp[3])[:, None]
        elif kind == "noise":
            sources.append(stamp[1:])
        else:
            raise ValueError(f"unknown stamp {kind}")

    source_y = 1 / (RS + 1 / (1j * omega * BLOCK_CAP))
    add("in", None, np.broadcast_to(source_y, (count, width)))
    admittance = entries.transpose(2, 3, 0, 1)

    # TRANSFER TO THE OUTPUT
    # The transposed solve also takes the input as a second right-hand side, which gives row 'in' of
    # the inverse, so the input and output voltages come without a second solve.
    sides = np.zeros((size, 2, count, width), dtype=complex)
    sides[INDEX["outp"], 0] = 1
    sides[INDEX["outn"], 0] = -1
    sides[INDEX["in"], 1] = 1
    if nodes:
        solved = np.linalg.solve(np.swapaxes(admittance, -1, -2), sides.transpose(2, 3, 0, 1)).transpose(2, 3, 0, 1)
    else:
        solved = _eliminate(entries.transpose(1, 0, 2, 3), sides)
    transfer = np.ascontiguousarray(solved[:, 0])
    v_in = solved[INDEX["in"], 1] * source_y
    v_out = transfer[INDEX["in"]] * source_y
    power = {node: transfer[i].real ** 2 + transfer[i].imag ** 2 for node, i in INDEX.items()}

    def gain_to_output(a, b):
        if b not in INDEX:
            return power.get(a, 0.0)
        if a not in INDEX:
            return power[b]
        difference = transfer[INDEX[a]] - transfer[INDEX[b]]
        return difference.real ** 2 + difference.imag ** 2

    noise = {}
    for a, b, psd, label in sources:
        noise[label] = noise.get(label, 0.0) + gain_to_output(a, b) * psd
    source_noise = 4 * BOLTZMANN * T0 * RS * np.abs(source_y) ** 2 * power["in"]
    z_in = v_in / (source_y * (1 - v_in))
    result = {"v_in": v_in, "v_out": v_out, "z_in": z_in, "noise": noise, "source_noise": source_noise}
    if nodes:
        excitation = np.zeros((count, width, size), dtype=complex)
        excitation[:, :, INDEX["in"]] = source_y
        result["v"] = np.linalg.solve(admittance, excitation[..., None])[..., 0]
    return result


def _eliminate(matrix, sides):
    """Gaussian elimination without pivoting, each entry an array over the designs. On 6 by 6
    systems it runs at twice LAPACK's batched rate. The node admittance matrices here keep large
    diagonals, and a point that still breaks down comes out NaN and fails the screen."""
    matrix, sides = matrix.copy(), sides.copy()
    size = matrix.shape[0]
    with np.errstate(invalid="ignore", divide="ignore", over="ignore"):
        for k in range(size):
            inverse = 1 / matrix[k, k]
            for i in range(k + 1, size):
                factor = matrix[i, k] * inverse
                matrix[i, k + 1:] -= factor * matrix[k, k + 1:]
                sides[i] -= factor * sides[k]
        solution = np.empty_like(sides)
        for k in range(size - 1, -1, -1):
            total = sides[k].copy()
            for j in range(k + 1, size):
                total -= matrix[k, j] * solution[j]
            solution[k] = total / matrix[k, k]
    return solution


def summarize(result, frequencies=FREQUENCIES):
    v_in = result["v_in"]
    gain = result["v_out"] / v_in
    device_noise = sum(result["noise"].values())
    factor = 1 + device_noise / result["source_noise"]
    z_port = result["z_in"] + 1 / (1j * 2 * np.pi * frequencies * BLOCK_CAP)
    s11 = (z_port - RS) / (z_port + RS)
    shares_of_f = {label: value / result["source_noise"] for label, value in result["noise"].items()}
    summary = {"gain": gain, "nf_db": 10 * np.log10(factor), "s11": s11, "z_in": result["z_in"], "breakdown": shares_of_f}
    if "v" in result:
        summary.update(a1=result["v"][:, :, INDEX["cgo"]] / v_in, a2=-result["v"][:, :, INDEX["cso"]] / v_in)
    return summary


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
    for node, out, side, load, units in (("cgo", "outp", cg, op["load_p"], (s.rap_units, s.rbp_units, s.rcp_units)),
                                         ("cso", "outn", cs, op["load_n"], (s.ran_units, s.rbn_units, s.rcn_units))):
        caps = {"rb": units[1] * unit_cap, "rc": units[2] * unit_cap}
        stamps += load_stamps(node, load, units[0] * unit_cap, caps, kelvin, frequencies)
        stamps += mos_stamps(None, node, out, None, side["follower"]["follower"], s.sf_fingers, "followers")
        stamps += degenerated_stamps(out, side["follower"]["sink"], s.sink_fingers, refs["sink_rdeg"], kelvin, "sinks",
                                     frequencies, lone=True)
    return stamps


def _select_load(load, columns):
    segments = {name: dict(segment, switch=dict(segment["switch"], q=select_frequencies(segment["switch"]["q"], columns)))
                for name, segment in load["segments"].items()}
    return dict(load, segments=segments)
