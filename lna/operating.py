from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import lut
from .network import mim_bottom_plate

# CONSTANTS

FINGER = lut.FINGER_W
FLAVOUR = {"m1": "nfet_01v8_lvt", "m2": "nfet_01v8_lvt", "tail": "nfet_01v8", "follower": "nfet_01v8_lvt",
           "sink": "nfet_01v8", "switch": "pfet_01v8", "unit": "nfet_01v8"}
LONE = ("m1", "m2", "switch", "tail", "sink")  # drawn as repeated single fingers, read from the lone-finger tables
SEGMENTS = ("rb", "rc")  # switched load segments beside RA
SWITCHES = {"rb": ("swp_fingers", "swn_fingers"), "rc": ("swcp_fingers", "swcn_fingers")}  # each segment's, p then n
CLOSED = {"hg": (), "lg": ("rb",), "r3": ("rb", "rc")}  # segments across RA in each gain range
RANGES = tuple(CLOSED)


# BETA MULTIPLIER


@dataclass(frozen=True)
class BetaMultiplier:
    """Constant-gm core. In strong inversion the unit current is 2 (1 - 1/sqrt(K))^2 / (beta Rbeta^2),
    so it follows 1/(beta Rbeta^2). It is solved here on the tables, which also covers moderate
    inversion and the body effect of the K device."""
    unit_w: float = 10.0
    unit_l: float = 1.0
    ratio: float = 4.0
    rbeta_w: float = 1.41  # a width that the layout generator draws
    rbeta_l: float = None  # None: the length that gives unit_current_tt at tt
    unit_current_tt: float = 25e-6


def _beta_mismatch(table, bias, rbeta, current):
    fingers = bias.unit_w / FINGER
    vgs_unit = table.vgs_for_current(current / fingers, bias.unit_l, 0.0, 0.0, vds_follows_vgs=1.0, width=bias.unit_w)
    drop = current * rbeta
    vgs_wide = table.vgs_for_current(current / (fingers * bias.ratio), bias.unit_l, vgs_unit - drop, drop,
                                     width=bias.unit_w * bias.ratio)
    return vgs_unit - vgs_wide - drop


def beta_resistance(model, bias=BetaMultiplier()):
    """Rbeta (ohm) at tt for the bias block's unit current."""
    table = model.table("unit", "tt")
    current = bias.unit_current_tt
    fingers = bias.unit_w / FINGER
    vgs_unit = table.vgs_for_current(current / fingers, bias.unit_l, 0.0, 0.0, vds_follows_vgs=1.0, width=bias.unit_w)
    rbeta = 0.1 / current
    for _ in range(12):
        drop = current * rbeta
        vgs_wide = table.vgs_for_current(current / (fingers * bias.ratio), bias.unit_l, vgs_unit - drop, drop,
                                         width=bias.unit_w * bias.ratio)
        rbeta = float((vgs_unit - vgs_wide) / current)
    return rbeta


def beta_current(model, corner, bias=BetaMultiplier()):
    """Unit current (A) of the beta multiplier at a corner, with the corner's Rbeta."""
    passives_tt = model.passives["tt"]
    length = bias.rbeta_l
    if length is None:
        length = float(passives_tt.length_for(beta_resistance(model, bias), bias.rbeta_w))
    rbeta = float(model.passives[corner].resistance(bias.rbeta_w, length))
    table = model.table("unit", corner)
    # The zero-current state also satisfies the loop, so the search starts above it.
    currents = np.geomspace(0.05, 20, 120) * bias.unit_current_tt
    for _ in range(3):
        error = _beta_mismatch(table, bias, rbeta, currents)
        crossing = np.nonzero((error[:-1] > 0) & (error[1:] <= 0))[0]
        if crossing.size == 0:
            raise RuntimeError(f"beta multiplier has no operating point at {corner}")
        low, high = currents[crossing[0]], currents[crossing[0] + 1]
        currents = np.linspace(low, high, 40)
    return float(currents[np.argmin(np.abs(_beta_mismatch(table, bias, rbeta, currents)))])


# MODEL


class Model:
    def __init__(self, folder="build/lut", bias=BetaMultiplier()):
        self.folder = Path(folder)
        self.tables, self.passives = lut.load(self.folder)
        self.bias = bias
        self._scale = {}

    def table(self, part, corner):
        table = self.tables[FLAVOUR[part]][corner]
        return table.lone() if part in LONE else table

    def unit_current(self, corner):
        if corner not in self._scale:
            self._scale[corner] = beta_current(self, corner, self.bias)
        return self._scale[corner]

    def bias_scale(self, corner):
        return self.unit_current(corner) / self.unit_current("tt")


_MODEL = {}


def default_model(folder="build/lut"):
    if folder not in _MODEL:
        _MODEL[folder] = Model(folder)
    return _MODEL[folder]


# DEVICE HELPERS

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "css", "cdb", "csb", "cgso", "cgdo", "vdsat", "vth") + tuple(
    f"c_{pair}" for pair in lut.MATRIX)


def device(table, length, vgs, vds, vsb):
    point = table.at(length, vgs, vds, vsb)
    values = {q: point[q] for q in QUANTITIES}
    values["sid"] = point["sid"]
    values["sfl"] = point["sfl"]
    values.update(vgs=np.asarray(vgs, dtype=float), vds=np.asarray(vds, dtype=float), vsb=np.asarray(vsb, dtype=float))
    return values


def degenerated_conductance(q, fingers, rdeg):
    n = fingers
    return n * q["gds"] / (1 + n * (q["gm"] + q["gmb"] + q["gds"]) * rdeg)


# OPERATING POINT


def references(s, corner, model):
    """Bias voltages that the bias block delivers at a corner, and the resistors there."""
    vdd = lut.CORNERS[corner].vdd
    passives = model.passives[corner]
    scale = model.bias_scale(corner)
    res = passives.resistance
    unit = res(s.unit_w, s.unit_l)
    r = {
        "rap": unit / s.rap_units, "rbp": unit / s.rbp_units, "rcp": unit / s.rcp_units,
        "ran": unit / s.ran_units, "rbn": unit / s.rbn_units, "rcn": unit / s.rcn_units,
        "tail_rdeg": res(s.tail_rdeg_w, s.tail_rdeg_l) / s.tail_rdeg_units,
        "sink_rdeg": res(s.sink_rdeg_w, s.sink_rdeg_l) / s.sink_rdeg_units,
        "vx": res(s.vx_res_w, s.vx_res_l), "rb": res(s.rb_w, s.rb_l), "tail_ref": res(s.tail_ref_res_w, s.tail_ref_res_l),
        "sink_ref": res(s.sink_ref_res_w, s.sink_ref_res_l), "cs_load": res(s.cs_load_res_w, s.cs_load_res_l),
        "cc": s.cc_count * passives.mim(s.cc_w, s.cc_l),
        "cbp": mim_bottom_plate(s.cc_w, s.cc_l, s.cc_count),
    }
    tail = model.table("tail", corner)
    tail_ref = s.tail_ref_ua * 1e-6 * scale
    tail_drop = tail_ref * r["tail_ref"]
    vbtail = tail.vgs_for_current(tail_ref, s.tail_l, 0.0, tail_drop, vds_follows_vgs=1, width=FINGER) + tail_drop

    m1 = model.table("m1", corner)
    replica = s.replica_ua * 1e-6 * scale
    replica_drop = replica * r["vx"]
    g1 = m1.vgs_for_current(replica, s.m1_l, 0.0, replica_drop, vds_follows_vgs=1, width=FINGER) + replica_drop

    m2 = model.table("m2", corner)
    cs_ref = s.cs_ref_ua * 1e-6 * scale
    cs_feed = s.cs_feed_ua * 1e-6 * scale
    copy_drain = vdd - cs_feed * r["cs_load"]
    vbcs = m2.vgs_for_current(cs_ref / s.cs_copy_fingers, s.m2_l, copy_drain, 0.0, width=FINGER)

    sink = model.table("sink", corner)
    sink_ref = s.sink_ref_ua * 1e-6 * scale
    sink_drop = sink_ref * r["sink_ref"]
    vbsf = sink.vgs_for_current(sink_ref, s.sink_l, 0.0, sink_drop, vds_follows_vgs=1, width=FINGER) + sink_drop

    unit = model.unit_current(corner)
    # Mcsref carries the copy's current and the feed current, and Rcsload the feed current again.
    bias_supply = 2 * unit + tail_ref + replica + cs_ref + 2 * cs_feed + sink_ref
    return dict(r, vdd=vdd, scale=scale, kelvin=lut.CORNERS[corner].temp + 273.15, vbtail=vbtail, g1=g1,
                vbcs=vbcs, vbsf=vbsf, unit=unit, bias_supply=bias_supply, corner=corner)


def follower_op(model, corner, fingers, length, sink_fingers, sink_l, sink_rdeg, vbsf, vdd, v_drain, current):
    follower = model.table("follower", corner)
    sink = model.table("sink", corner)
    for _ in range(4):
        vgs = follower.vgs_for_current(current / fingers, length, vdd - v_drain, v_drain,
                                       vds_follows_vgs=1, vsb_follows_vgs=-1)
        v_out = v_drain - vgs
        for _ in range(3):
            drop = current * sink_rdeg
            point = sink.at(sink_l, vbsf - drop, v_out - drop, drop)
            error = sink_fingers * point["id"] - current
            slope = -sink_fingers * (point["gm"] + point["gds"] + point["gmb"]) * sink_rdeg - 1
            current = current - error / slope
    drop = current * sink_rdeg
    q_follower = device(follower, length, vgs, vdd - v_out, v_out)
    q_sink = device(sink, sink_l, vbsf - drop, v_out - drop, drop)
    return dict(v_out=v_out, current=current, follower=q_follower, sink=q_sink)


def follower_gain(op, fingers, sink_fingers, sink_rdeg):
    f = op["follower"]
    sink = degenerated_conductance(op["sink"], sink_fingers, sink_rdeg)
    g = fingers * f["gm"]
    return g / (g + fingers * (f["gmb"] + f["gds"]) + sink)


def switch_op(model, corner, fingers, length, vdd, on, branch_drop, rb):
    """Range switch: PMOS at the vdd end, gate at 0 (on) or vdd (off), in series with RB."""
    table = model.table("switch", corner)
    vsg = vdd if on else 0.0
    if not on:
        q = device(table, length, np.zeros_like(branch_drop), np.maximum(branch_drop, 0.0), np.zeros_like(branch_drop))
        return dict(q=q, r_dc=np.full_like(branch_drop, np.inf), g_ac=fingers * q["gds"], vsd=branch_drop)
    # Between the tables' first VDS points the drain current interpolates from a floor of 1e-30 A and
    # is useless, so the DC resistance integrates the output conductance from zero VSD instead.
    g_zero = table.at(length, vsg, np.zeros_like(branch_drop), 0.0)["gds"]
    vsd = np.full_like(branch_drop, 0.01)
    for _ in range(6):
        r_dc = 2 / (fingers * (g_zero + table.at(length, vsg, vsd, 0.0)["gds"]))
        vsd = branch_drop * r_dc / (r_dc + rb)
    q = device(table, length, np.full_like(vsd, vsg), vsd, np.zeros_like(vsd))
    return dict(q=q, r_dc=r_dc, g_ac=fingers * q["gds"], vsd=vsd)


def load_network(s, model, refs, side, gain_range, current):
    """RA with its switched segments. A closed segment lies across RA through its switch, an open
    one hangs its units and its switch's drain on the node."""
    ra = refs[f"ra{side}"]
    fingers = {name: getattr(s, SWITCHES[name]["pn".index(side)]) for name in SEGMENTS}
    closed = CLOSED[gain_range]
    r_dc = ra
    for _ in range(3 if closed else 1):
        drop = current * r_dc
        segments = {name: dict(r=refs[f"{name}{side}"], fingers=fingers[name],
                               switch=switch_op(model, refs["corner"], fingers[name], s.sw_l, refs["vdd"], name in closed,
                                                drop, refs[f"{name}{side}"]))
                    for name in SEGMENTS}
        r_dc = 1 / (1 / ra + sum(1 / (segment["r"] + segment["switch"]["r_dc"]) for segment in segments.values()))
    r_ac = 1 / (1 / ra + sum(1 / (segments[name]["r"] + 1 / segments[name]["switch"]["g_ac"]) for name in closed))
    return dict(ra=ra, r_dc=r_dc, r_ac=r_ac, segments=segments)


def cg_side(s, model, refs, load, current):
    """CG device with its tail, and the CG follower. M1 carries the tail current."""
    corner, vdd, g1 = refs["corner"], refs["vdd"], refs["g1"]
    m1 = model.table("m1", corner)
    tail = model.table("tail", corner)
    rdeg = refs["tail_rdeg"]
    for _ in range(5):
        v_cgo = vdd - current * load["r_dc"]
        vgs1 = m1.vgs_for_current(current / s.m1_fingers, s.m1_l, v_cgo - g1, g1,
                                  vds_follows_vgs=1, vsb_follows_vgs=-1)
        v_in = g1 - vgs1
        for _ in range(3):
            drop = current * rdeg
            point = tail.at(s.tail_l, refs["vbtail"] - drop, v_in - drop, drop)
            error = s.tail_fingers * point["id"] - current
            slope = -s.tail_fingers * (point["gm"] + point["gds"] + point["gmb"]) * rdeg - 1
            current = current - error / slope
    v_cgo = vdd - current * load["r_dc"]
    drop = current * rdeg
    q1 = device(m1, s.m1_l, vgs1, v_cgo - v_in, v_in)
    q_tail = device(tail, s.tail_l, refs["vbtail"] - drop, v_in - drop, drop)
    n1 = s.m1_fingers
    gm, gmb, gds = n1 * q1["gm"], n1 * q1["gmb"], n1 * q1["gds"]
    parallel = 1 / (1 / load["r_ac"] + gds)
    a1 = (gm + gmb + gds) * parallel
    g_tail = degenerated_conductance(q_tail, s.tail_fingers, rdeg)
    rin = 1 / (1 / ((load["r_ac"] + 1 / gds) / (1 + (gm + gmb) / gds)) + g_tail)
    follower = follower_op(model, corner, s.sf_fingers, s.sf_l, s.sink_fingers, s.sink_l, refs["sink_rdeg"],
                           refs["vbsf"], vdd, v_cgo, s.isf_ma * 1e-3 * refs["scale"])
    asf = follower_gain(follower, s.sf_fingers, s.sink_fingers, refs["sink_rdeg"])
    return dict(current=current, v_in=v_in, v_cgo=v_cgo, m1=q1, tail=q_tail, a1=a1, rin=rin, follower=follower, asf=asf)


def cs_side(s, model, refs, load, current):
    """CS device at the bias block's gate voltage. Its current follows its own drain."""
    corner, vdd = refs["corner"], refs["vdd"]
    m2 = model.table("m2", corner)
    n2 = s.m2_fingers
    for _ in range(5):
        point = m2.at(s.m2_l, refs["vbcs"], vdd - current * load["r_dc"], 0.0)
        error = n2 * point["id"] - current
        slope = -n2 * point["gds"] * load["r_dc"] - 1
        current = current - error / slope
    v_cso = vdd - current * load["r_dc"]
    q2 = device(m2, s.m2_l, np.broadcast_to(refs["vbcs"], v_cso.shape), v_cso, np.zeros_like(v_cso))
    gm, gds = n2 * q2["gm"], n2 * q2["gds"]
    parallel = 1 / (1 / load["r_ac"] + gds)
    a2 = gm * parallel
    for _ in range(3):
        gate_cap = n2 * (q2["cgg"] - q2["cgd"] + q2["cgd"] * (1 + a2))
        eta = refs["cc"] / (refs["cc"] + gate_cap)
        a2 = eta * gm * parallel
    follower = follower_op(model, corner, s.sf_fingers, s.sf_l, s.sink_fingers, s.sink_l, refs["sink_rdeg"],
                           refs["vbsf"], vdd, v_cso, s.isf_ma * 1e-3 * refs["scale"])
    asf = follower_gain(follower, s.sf_fingers, s.sink_fingers, refs["sink_rdeg"])
    return dict(current=current, v_cso=v_cso, m2=q2, a2=a2, eta=eta, follower=follower, asf=asf)


def solve_range(s, model, refs, gain_range):
    i1 = s.i1_ma * 1e-3 * refs["scale"]
    i2 = s.i2_ma * 1e-3 * refs["scale"]
    for _ in range(3):
        load_p = load_network(s, model, refs, "p", gain_range, i1)
        cg = cg_side(s, model, refs, load_p, i1)
        load_n = load_network(s, model, refs, "n", gain_range, i2)
        cs = cs_side(s, model, refs, load_n, i2)
        i1, i2 = cg["current"], cs["current"]
    return dict(cg=cg, cs=cs, load_p=load_p, load_n=load_n)
