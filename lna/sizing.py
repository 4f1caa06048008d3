import argparse
import sys
import time
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from . import lut
from .network import (BOLTZMANN, FREQUENCIES, HALF_GHZ, LOAD_CAP, PAD_CAP, RS, degenerated_stamps, load_stamps,
                      mim_bottom_plate, mos_stamps, network, range_stamps, select_frequencies, summarize)
from .operating import (CLOSED, FINGER, FLAVOUR, RANGES, SWITCHES, Model, cg_side, cs_side, default_model, device,
                        follower_op, load_network, references, solve_range)

# CONSTANTS

DRAW_GRID = 0.01  # um, resistor and MIM drawing grid
MIN_RES_W = 0.69  # um, narrowest res_high_po that the fitted model covers (the kit allows 0.35)
DEGENERATION_W = 5.73  # um, widest res_high_po that the layout generator draws
MIN_UNIT_L = 0.8  # um, shortest degeneration unit, so the heads stay under half its resistance
BIAS_RES_W = 1.41  # um, Rb and every bias resistor, a width that the layout generator draws
STEP_DB = 6.0
TOLERANCE_DB = 0.010
TRIM_DB = 0.008  # the trim's own limit, since the CS reference's drawn resistor then moves I2 by under 1 mdB
UNIT_W = 2.85  # um, the load unit (a width that the kit's generator draws)
LOAD_UNITS = (4, 10)  # RAp, RAn of the drawn core
MIRROR_STEP = 5e-6  # A, one finger of the bias block's PMOS mirrors at tt
SEGMENT = {"lg": "rb", "r3": "rc"}  # the segment that each lower range closes


# SIZES


@dataclass
class Sizes:
    """Physical sizes of the LNA. Device widths are FINGER um per finger; resistors are res_high_po,
    capacitors cap_mim_m3_1. Bias currents are the design values at tt in high gain."""
    m1_fingers: float
    m1_l: float
    m2_fingers: float
    m2_l: float
    tail_fingers: float
    tail_l: float
    tail_rdeg_w: float
    tail_rdeg_l: float
    unit_w: float  # every load is parallel units of one res_high_po
    unit_l: float
    rap_units: float
    rbp_units: float
    ran_units: float
    rbn_units: float
    rcp_units: float
    rcn_units: float
    swp_fingers: float  # low-gain switches, on in lg and r3
    swn_fingers: float
    swcp_fingers: float  # third switches, on in r3 only
    swcn_fingers: float
    sw_l: float
    cc_w: float
    cc_l: float
    cc_count: float  # repeated instances in parallel
    rb_w: float
    rb_l: float
    sf_fingers: float
    sf_l: float
    sink_fingers: float
    sink_l: float
    sink_rdeg_w: float
    sink_rdeg_l: float
    vx_res_w: float  # g1 replica resistor, drops VX at one M1 finger's current
    vx_res_l: float
    i1_ma: float  # design branch currents at tt, high gain
    i2_ma: float
    isf_ma: float  # each follower
    tail_ref_ua: float = 0.0  # reference currents from the bias block at tt
    replica_ua: float = 0.0
    cs_ref_ua: float = 0.0  # into the CS copy
    sink_ref_ua: float = 0.0
    tail_rdeg_units: float = 1.0  # parallel units of the degeneration resistors
    sink_rdeg_units: float = 1.0
    tail_ref_res_w: float = BIAS_RES_W  # diode reference of one tail finger
    tail_ref_res_l: float = 10.0
    sink_ref_res_w: float = BIAS_RES_W  # diode reference of one sink finger
    sink_ref_res_l: float = 10.0
    cs_copy_fingers: float = 3.0  # M2 fingers in the CS reference
    cs_load_res_w: float = BIAS_RES_W  # Rcsload, sets the CS copy's drain
    cs_load_res_l: float = 50.0
    cs_feed_ua: float = 25.0  # through Rcsload, and through the feed device to vbcs
    vx_v: float = 0.6  # CG source at tt, the target of the g1 replica

    def arrays(self):
        return replace(self, **{f.name: np.atleast_1d(np.asarray(getattr(self, f.name), dtype=float)) for f in fields(self)})

    def pick(self, index):
        count = max(np.size(getattr(self, f.name)) for f in fields(self))
        return replace(self, **{f.name: np.broadcast_to(np.atleast_1d(getattr(self, f.name)), (count,))[index]
                                for f in fields(self)})

    def scalar(self):
        return replace(self, **{f.name: float(np.ravel(getattr(self, f.name))[0]) for f in fields(self)})


# LINEARITY


def iip3(s, model, refs, op, z_in, amplitude=0.04, points=33):
    """IIP3 (dBm of available power) from the tables: the CS device's and the followers' sweeps.
    The CG device's distortion cancels at the output like its noise, so the CG drain is linear."""
    corner, vdd = refs["corner"], refs["vdd"]
    cg, cs = op["cg"], op["cs"]
    swing = np.linspace(-amplitude, amplitude, points)[None, :]
    count = s.m2_fingers.size
    m2 = model.table("m2", corner)
    r_n = op["load_n"]["r_dc"][:, None]
    current = np.broadcast_to(cs["current"][:, None], (count, points)).copy()
    gate = refs["vbcs"][:, None] + cs["eta"][:, None] * swing
    for _ in range(6):
        point = m2.at(s.m2_l[:, None], gate, vdd - current * r_n, 0.0)
        error = s.m2_fingers[:, None] * point["id"] - current
        slope = -s.m2_fingers[:, None] * point["gds"] * r_n - 1
        current = current - error / slope
    v_cso = vdd - current * r_n
    v_cgo = cg["v_cgo"][:, None] + cg["a1"][:, None] * swing

    def out(v_drain, start):
        grid = lambda x: np.broadcast_to(np.asarray(x)[:, None], (count, points)).ravel()
        result = follower_op(model, corner, grid(s.sf_fingers), grid(s.sf_l), grid(s.sink_fingers), grid(s.sink_l),
                             grid(refs["sink_rdeg"]), grid(refs["vbsf"]), vdd, v_drain.ravel(), grid(start))
        return result["v_out"].reshape(count, points)

    response = out(v_cgo, cg["follower"]["current"]) - out(v_cso, cs["follower"]["current"])
    coefficients = np.polynomial.polynomial.polyfit(swing[0], response.T, 5)
    linear, cubic = coefficients[1], coefficients[3]
    pin_amplitude = np.sqrt(4 / 3 * np.abs(linear / cubic))
    emf = pin_amplitude * np.abs(RS + z_in) / np.abs(z_in)
    return 10 * np.log10(emf ** 2 / (8 * RS) / 1e-3)


# EVALUATION


def evaluate(sizes, corner, model=None, detail=False):
    """Predictions for physical sizes at one corner. Size fields may be arrays of designs."""
    model = model or default_model()
    scalar = np.ndim(sizes.m1_fingers) == 0
    s = sizes.arrays()
    refs = references(s, corner, model)
    out = {}
    ops = {}
    for gain_range in RANGES:
        op = solve_range(s, model, refs, gain_range)
        result = summarize(network(range_stamps(s, model, refs, op), s.m1_fingers.size))
        ops[gain_range] = dict(op, result=result)
        cg, cs = op["cg"], op["cs"]
        av = cg["a1"] * cg["asf"] + cs["a2"] * cs["asf"]
        out[f"a1_{gain_range}_db"] = 20 * np.log10(cg["a1"])
        out[f"a2_{gain_range}_db"] = 20 * np.log10(cs["a2"])
        out[f"mismatch_{gain_range}_db"] = 20 * np.log10(cg["a1"] / cs["a2"])
        out[f"av_{gain_range}_db"] = 20 * np.log10(av)
        out[f"gain_{gain_range}_db"] = 20 * np.log10(np.abs(result["gain"][:, HALF_GHZ]))
        out[f"mismatch_{gain_range}_500m_db"] = 20 * np.log10(np.abs(result["a1"][:, HALF_GHZ] / result["a2"][:, HALF_GHZ]))
        out[f"s11_{gain_range}_db"] = 20 * np.log10(np.max(np.abs(result["s11"]), axis=1))
        out[f"rin_{gain_range}_ohm"] = cg["rin"]
        out[f"iip3_{gain_range}_dbm"] = iip3(s, model, refs, op, result["z_in"][:, HALF_GHZ])
        out[f"v_cgo_{gain_range}_v"] = cg["v_cgo"]
        out[f"v_cso_{gain_range}_v"] = cs["v_cso"]
        out[f"v_outp_{gain_range}_v"] = cg["follower"]["v_out"]
        out[f"v_outn_{gain_range}_v"] = cs["follower"]["v_out"]
        out[f"idd_{gain_range}_ma"] = 1e3 * (cg["current"] + cs["current"] + cg["follower"]["current"]
                                             + cs["follower"]["current"] + refs["bias_supply"])
    hg, lg, r3 = ops["hg"], ops["lg"], ops["r3"]
    result = hg["result"]
    magnitude = 20 * np.log10(np.abs(result["gain"]))
    out["gain_hg_dev_db"] = np.max(np.abs(magnitude - magnitude[:, HALF_GHZ:HALF_GHZ + 1]), axis=1)
    out["step_db"] = out["gain_hg_db"] - out["gain_lg_db"]
    out["r3_step_db"] = out["gain_lg_db"] - out["gain_r3_db"]
    out["nf_hg_100m_db"] = result["nf_db"][:, 0]
    out["nf_hg_500m_db"] = result["nf_db"][:, HALF_GHZ]
    out["nf_hg_1g_db"] = result["nf_db"][:, -1]
    out["nf_lg_500m_db"] = lg["result"]["nf_db"][:, HALF_GHZ]
    out["nf_r3_500m_db"] = r3["result"]["nf_db"][:, HALF_GHZ]
    z_in = result["z_in"][:, HALF_GHZ]
    out["cin_ff"] = 1e15 * np.imag(1 / z_in) / (2 * np.pi * FREQUENCIES[HALF_GHZ])

    cg, cs = hg["cg"], hg["cs"]
    out["i_m1_ma"] = 1e3 * cg["current"]
    out["i_tail_ma"] = 1e3 * cg["current"]
    out["i_m2_ma"] = 1e3 * cs["current"]
    out["i_sfp_ma"] = 1e3 * cg["follower"]["current"]
    out["i_sfn_ma"] = 1e3 * cs["follower"]["current"]
    out["i_core_ma"] = 1e3 * 2 * refs["unit"] * np.ones_like(cg["current"])
    out["i_bias_ma"] = 1e3 * refs["bias_supply"] * np.ones_like(cg["current"])
    out["i_unit_ua"] = 1e6 * refs["unit"] * np.ones_like(cg["current"])
    out["v_in_v"] = cg["v_in"]
    out["v_g1_v"] = refs["g1"] * np.ones_like(cg["current"])

    for gain_range in RANGES:
        cg, cs = ops[gain_range]["cg"], ops[gain_range]["cs"]
        pieces = {"m1": [cg["m1"]], "tail": [cg["tail"]], "m2": [cs["m2"]],
                  "sf": [cg["follower"]["follower"], cs["follower"]["follower"]],
                  "sink": [cg["follower"]["sink"], cs["follower"]["sink"]]}
        for name, points in pieces.items():
            for q in points:
                key = f"margin_{name}_v"
                out[key] = np.minimum(out.get(key, np.inf), q["vds"] - q["vdsat"])
    for side in "pn":
        for name, op in (("rb", lg), ("rc", r3)):
            segment = op[f"load_{side}"]["segments"][name]
            out[f"rsw_{name}{side}_ratio"] = 1 / segment["switch"]["g_ac"] / segment["r"]

    if scalar:
        out = {key: float(np.ravel(value)[0]) for key, value in out.items()}
    if detail:
        return out, dict(refs=refs, ops=ops)
    return out


UNITS = {"_db": "dB", "_dbm": "dBm", "_ma": "mA", "_ua": "uA", "_v": "V", "_ohm": "ohm", "_ff": "fF", "_ratio": ""}


def unit_of(name):
    for suffix, unit in UNITS.items():
        if name.endswith(suffix):
            return unit
    return ""


# DESIGN SPACE


@dataclass(frozen=True)
class Space:
    gmid1: tuple = (10.0, 12.0, 14.0)
    length: tuple = (0.15, 0.18, 0.25)
    ratio: tuple = (1.7, 2.0, 2.3, 2.6, 3.0)  # ID2/ID1
    drop: tuple = (0.25, 0.30, 0.35, 0.40, 0.45)  # load drop, both paths, V
    tail_gmid: tuple = (6.0, 9.0, 12.0)
    tail_margin: tuple = (0.08, 0.14, 0.20, 0.26)  # tail VDS above its VDSAT, V
    follower_ma: tuple = (1.6, 2.0, 2.4, 2.8)
    follower_l: tuple = (0.18, 0.25, 0.5)
    vx: tuple = (0.50, 0.55, 0.60)  # CG source, V
    out_level: tuple = (0.50, 0.60, 0.70)  # follower outputs in high gain, V
    sink_drop: tuple = (0.10, 0.15)  # across the sink degeneration, V


# The core is drawn at this point (M1 38 and M2 171 fingers), so the sizing stays on it and sizes
# the rest around it. The whole space is searched with --explore.
DRAWN = Space(gmid1=(12.0,), length=(0.18,), ratio=(2.3,), drop=(0.45,), vx=(0.60,), follower_ma=(1.6,),
              follower_l=(0.18,), tail_gmid=(12.0,), tail_margin=(0.25,))


@dataclass(frozen=True)
class Choices:
    tail_l: float = 0.25  # short, so VDSAT leaves room for a larger Rdeg drop
    sink_l: float = 0.5
    sink_gmid: float = 10.0
    cc: float = 10e-12
    cc_count: int = 4
    rb: float = 5.6e3  # sets how fast g2 recovers after en rises, against its noise at 100 MHz
    sw_l: float = 0.15
    switch_share: float = 0.17  # Rsw over RB at the weakest design corner
    third_share: float = 1.0  # Rsw over RC, larger, so that the third switch stays small
    resistor_length: float = 2.0  # um, the stage-one estimate of a resistor's width and capacitance
    bias_resistor_w: float = BIAS_RES_W  # um, Rb and the g1 replica resistor
    m1_fingers: float = 38  # drawn core, kept when the tables move; None lets the sizing round its own
    m2_fingers: float = 171
    unit_l: float = 7.62
    swp_fingers: float = 70  # the switches are drawn for their capacitance as much as their resistance
    swn_fingers: float = 200
    swcp_fingers: float = 45
    swcn_fingers: float = 100
    load_units: tuple = LOAD_UNITS  # RAp, RAn; None rounds the continuous ones


# The whole space is searched with nothing of the drawn core pinned.
FREE = Choices(m1_fingers=None, m2_fingers=None, unit_l=None, swp_fingers=None, swn_fingers=None, swcp_fingers=None,
               swcn_fingers=None, load_units=None)


# The tail is judged against 0.1 V and a guard band. The tables hold no pfet_01v8_lvt, so the bias
# mirrors are taken as ideal, but at 1.62 V the CG replica's mirror (Mvxref) has under 0.3 V across it
# and loses current, which costs about 60 mV of VX at ff_hot_lowvdd on the schematic.
TAIL_MARGIN = 0.17

# Stage-one limits are tighter than the specification's, since the corners at 85 C are noisier
# and the gain falls there. Candidates are then judged at every corner against the limits themselves.
SCREEN = {"nf_hg_500m_db": ("max", 4.1, 1.0), "nf_hg_100m_db": ("max", 4.6, 1.0), "nf_hg_1g_db": ("max", 4.5, 1.0),
          "nf_lg_500m_db": ("max", 5.6, 1.0), "nf_r3_500m_db": ("max", 8.6, 1.0), "gain_hg_db": ("min", 15.5, 1.0),
          "s11_db": ("max", -12.0, 4.0),
          "idd_ma": ("max", 10.5, 2.0), "m1_headroom_v": ("min", 0.0, 0.1), "sink_headroom_v": ("min", 0.0, 0.1)}
LIMITS = {"nf_hg_500m_db": ("max", 5.0, 1.0), "nf_hg_100m_db": ("max", 5.5, 1.0), "nf_hg_1g_db": ("max", 5.5, 1.0),
          "nf_lg_500m_db": ("max", 6.5, 1.0), "nf_r3_500m_db": ("max", 9.5, 1.0), "gain_hg_db": ("min", 14.0, 1.0),
          "gain_hg_dev_db": ("max", 3.0, 1.0), "s11_hg_db": ("max", -10.0, 4.0), "s11_lg_db": ("max", -10.0, 4.0),
          "s11_r3_db": ("max", -10.0, 4.0), "step_db": ("band", (5.0, 7.0), 1.0), "r3_step_db": ("band", (5.0, 7.0), 1.0),
          "iip3_lg_dbm": ("min", -8.0, 2.0), "margin_tail_v": ("min", TAIL_MARGIN, 0.1), "margin_m1_v": ("min", 0.05, 0.1),
          "margin_m2_v": ("min", 0.05, 0.1), "margin_sf_v": ("min", 0.05, 0.1), "margin_sink_v": ("min", 0.05, 0.1)}
TT_LIMITS = {"idd_hg_ma": ("max", 12.0, 2.0)}


# STAGE ONE

AXES = ("gmid1", "length", "ratio", "drop", "tail_gmid", "tail_margin", "follower_ma", "follower_l", "vx", "out_level",
        "sink_drop")
SCREEN_COLUMNS = [0, HALF_GHZ, len(FREQUENCIES) - 1]  # 0.1, 0.5 and 1 GHz
CHUNK = 20000  # points a network solve
DESIGN_KEYS = ("length", "ratio", "drop", "tail_gmid", "tail_margin", "follower_ma", "follower_l", "vx", "out_level",
               "sink_drop", "i1", "i2", "isf", "n1", "n2", "n_t", "n_f", "n_s", "rap", "ran", "rbp", "rbn", "rcp", "rcn",
               "tail_rdeg", "sink_rdeg", "vgs1", "vgs2", "j1")


class Grid:
    """Points of a design space in np.meshgrid's ij order. A quantity that depends on a few axes is
    worked out once on their own grid and spread to every point by index."""

    def __init__(self, axes):
        self.axes = {name: np.asarray(values, dtype=float) for name, values in axes.items()}
        self.shape = tuple(values.size for values in self.axes.values())
        self.count = int(np.prod(self.shape))

    @classmethod
    def of(cls, space):
        return cls({name: getattr(space, name) for name in AXES})

    def sub(self, *names):
        return Grid({name: self.axes[name] for name in names})

    def _along(self, name, values):
        shape = [1] * len(self.shape)
        shape[list(self.axes).index(name)] = -1
        return np.reshape(values, shape)

    def value(self, name):
        return np.broadcast_to(self._along(name, self.axes[name]), self.shape).ravel()

    def spread(self, sub):
        """Index of every point in a grid over some of the same axes."""
        index, stride = 0, 1
        for name in reversed(list(sub.axes)):
            index = index + self._along(name, np.arange(sub.axes[name].size)) * stride
            stride *= sub.axes[name].size
        return np.broadcast_to(index, self.shape).ravel()


def _spread(grid, sub, quantities):
    place = grid.spread(sub)
    return {key: value[place] for key, value in quantities.items()}


def _cg_device(model, grid, vdd):
    """M1 at its gm/ID, with its drain one load drop below vdd and its source at VX."""
    sub = grid.sub("gmid1", "length", "drop", "vx")
    x1, length, drop, vx = (sub.value(name) for name in sub.axes)
    m1 = model.table("m1", "tt")
    vds1 = vdd - drop - vx
    vgs1 = m1.vgs_for_gmid(x1, length, vds1, vx)
    return sub, select_frequencies(device(m1, length, vgs1, vds1, vx), SCREEN_COLUMNS)


def _tail(model, grid, choices):
    """Tail at its gm/ID and VDS margin. Its source drop is what VX leaves over."""
    sub = grid.sub("tail_gmid", "tail_margin", "vx")
    gmid, margin, vx = (sub.value(name) for name in sub.axes)
    tail = model.table("tail", "tt")
    vds = np.full_like(gmid, 0.3)
    for _ in range(4):
        vgs = tail.vgs_for_gmid(gmid, choices.tail_l, vds, vx - vds)
        q = device(tail, choices.tail_l, vgs, vds, vx - vds)
        vds = q["vdsat"] + margin
    q = device(tail, choices.tail_l, vgs, vds, vx - vds)
    return sub, select_frequencies(q, SCREEN_COLUMNS), vx - vds


def _match(grid, cg, tail):
    """CG current for a 50 ohm input, with the tail's output conductance beside it, and its gain."""
    sub = grid.sub("gmid1", "length", "drop", "vx", "tail_gmid", "tail_margin")
    x1, drop = sub.value("gmid1"), sub.value("drop")
    q1 = _spread(sub, cg[0], {key: cg[1][key] for key in ("id", "gm", "gmb", "gds")})
    qt = _spread(sub, tail[0], {key: tail[1][key] for key in ("id", "gm", "gmb", "gds")})
    degeneration = tail[2][sub.spread(tail[0])]
    body, output = q1["gmb"] / q1["gm"], q1["gds"] / q1["gm"]
    tail_g = (qt["gds"] / qt["id"]) / (1 + (qt["gm"] + qt["gmb"] + qt["gds"]) / qt["id"] * degeneration)
    divider = (output * drop * x1 + 1) / (output + 1 + body)
    i1 = 1 / (RS * (x1 / divider + tail_g))
    return sub, dict(i1=i1, gm1=x1 * i1, n1=i1 / q1["id"], rap=drop / i1, body=body, output=output,
                     a1=(1 + body + output) * x1 * drop / (1 + output * x1 * drop),
                     n_t=i1 / qt["id"], tail_rdeg=degeneration / i1, degeneration=degeneration)


def _cs_curves(model, sub, vdd):
    """M2 swept in VGS at each length and load drop, with A2 before the coupling divides it."""
    lengths, drops = sub.value("length"), sub.value("drop")
    sweep = np.arange(0.30, 1.40, 0.005)
    curves = device(model.table("m2", "tt"), lengths[:, None], sweep[None, :], (vdd - drops)[:, None], 0.0)
    curves = select_frequencies(curves, SCREEN_COLUMNS)
    curves = {key: np.broadcast_to(value, (lengths.size, sweep.size) + np.shape(value)[2:]) for key, value in curves.items()}
    gmid = curves["gm"] / curves["id"]
    shape = gmid * drops[:, None] / (1 + curves["gds"] / curves["gm"] * gmid * drops[:, None])
    return sweep, curves, shape


def _cs_device(model, grid, choices, vdd, match):
    """gm2/ID2 for A2 = A1 on the falling side of A2 against VGS, with the coupling's division
    eta iterated on M2's gate capacitance."""
    sub = grid.sub("gmid1", "length", "drop", "vx", "tail_gmid", "tail_margin", "ratio")
    place = sub.spread(match[0])
    a1, i2 = match[1]["a1"][place], sub.value("ratio") * match[1]["i1"][place]
    groups = sub.sub("length", "drop")
    group = sub.spread(groups)
    sweep, curves, shape = _cs_curves(model, groups, vdd)
    vgs2, eta = np.full(sub.count, np.nan), np.full(sub.count, 0.97)
    q2 = {key: np.zeros((sub.count,) + value.shape[2:]) for key, value in curves.items()}
    for g in range(groups.count):
        members = np.nonzero(group == g)[0]
        falling = slice(int(np.argmax(shape[g])), None)
        local_eta = eta[members]
        for _ in range(4):
            v = np.interp(-a1[members] / local_eta, -shape[g][falling], sweep[falling], left=np.nan, right=np.nan)
            fingers = i2[members] / np.interp(v, sweep, curves["id"][g])
            gate = fingers * (np.interp(v, sweep, curves["cgg"][g] - curves["cgd"][g])
                              + np.interp(v, sweep, curves["cgd"][g]) * (1 + a1[members]))
            local_eta = choices.cc / (choices.cc + gate)
        vgs2[members], eta[members] = v, local_eta
        for key, value in curves.items():
            row = value[g]
            q2[key][members] = (np.interp(v, sweep, row) if row.ndim == 1 else
                                np.stack([np.interp(v, sweep, row[:, f]) for f in range(row.shape[1])], axis=1))
    n2 = i2 / q2["id"]
    return sub, q2, dict(i2=i2, n2=n2, vgs2=vgs2, eta=eta, gm2=n2 * q2["gm"], gds2=n2 * q2["gds"])


def _followers(model, grid, choices, vdd):
    """Followers with their gates at the CG drain's level, sinks at their own gm/ID."""
    sub = grid.sub("drop", "follower_l", "out_level")
    drop, length, out = (sub.value(name) for name in sub.axes)
    follower = select_frequencies(device(model.table("follower", "tt"), length, vdd - drop - out, vdd - out, out),
                                  SCREEN_COLUMNS)
    sinks = grid.sub("out_level", "sink_drop")
    out, sink_drop = sinks.value("out_level"), sinks.value("sink_drop")
    table = model.table("sink", "tt")
    vgs = table.vgs_for_gmid(choices.sink_gmid, choices.sink_l, out - sink_drop, sink_drop)
    sink = select_frequencies(device(table, choices.sink_l, vgs, out - sink_drop, sink_drop), SCREEN_COLUMNS)
    return (sub, follower), (sinks, sink)


def _switch_estimate(model, choices, vdd):
    """Switch conductance of one finger, sized at ss_cold, on at tt in low gain, and its drain
    capacitance when off in high gain."""
    cold = model.table("switch", "ss_cold")
    typical = model.table("switch", "tt")
    off = device(typical, choices.sw_l, 0.0, 0.3, 0.0)
    passives = model.passives
    return dict(g_cold=float(cold("gds", choices.sw_l, lut.CORNERS["ss_cold"].vdd, 0.02, 0.0)),
                g_on=float(typical("gds", choices.sw_l, vdd, 0.02, 0.0)), cap_off=float(off["cdd"] - 0.5 * off["cdb"]),
                cold_ratio=float(passives["ss_cold"].resistance(5.0, 2.0) / passives["tt"].resistance(5.0, 2.0)))


def _range_loads(p, switch, choices):
    """Each path's load in low gain and in the third range as one resistance for the step and the
    match, then each segment beside the range above split into its resistor and an ideal switch of
    the estimated size."""
    def whole_loads(a1):
        return (a1 / (p["gm1"] * ((1 + p["body"] + p["output"]) - p["output"] * a1)),
                a1 / (p["eta"] * p["gm2"] - a1 * p["gds2"]))

    lg = whole_loads(p["a1"] / 10 ** (STEP_DB / 20))
    r3 = whole_loads(p["a1"] / 10 ** (2 * STEP_DB / 20))
    loads = {}
    for segment, share, above, below in (("rb", choices.switch_share, (p["rap"], p["ran"]), lg),
                                         ("rc", choices.third_share, lg, r3)):
        r_p, r_n = (1 / (1 / r - 1 / r_above) for r, r_above in zip(below, above))
        switch_p = 1 / (share * r_p * switch["cold_ratio"] * switch["g_cold"])
        switch_n = switch_p * p["ratio"]
        loads.update({f"{segment}p": np.maximum(r_p - 1 / (switch_p * switch["g_on"]), 0.2 * r_p),
                      f"{segment}n": np.maximum(r_n - 1 / (switch_n * switch["g_on"]), 0.2 * r_n),
                      f"switch_{segment}p": switch_p, f"switch_{segment}n": switch_n})
    return loads


def _headroom(model, p, vgs_f, sink_vdsat):
    """M1's and the sinks' headroom at ff_hot_lowvdd. Every drop that is a bias current times poly
    (loads, replica, sink degeneration) grows by the corner's current and resistor factors."""
    low = "ff_hot_lowvdd"
    passives = model.passives
    growth = model.bias_scale(low) * float(passives[low].resistance(5.0, 2.0) / passives["tt"].resistance(5.0, 2.0))
    drain_low = lut.CORNERS[low].vdd - p["drop"] * growth
    return dict(m1_headroom_v=drain_low - p["vx"] * growth - p["vdsat1"] - 0.1,
                sink_headroom_v=drain_low - vgs_f - p["sink_drop"] * growth - sink_vdsat - 0.05)


def _screen_stamps(model, choices, parts, p, switch, index, kelvin):
    """Stamps of the points at index, common to every range, and each path's load in each range."""
    size = index.size
    tt = model.passives["tt"]
    frequencies = FREQUENCIES[SCREEN_COLUMNS]
    at = {key: p[key][index] for key in ("n1", "n_t", "tail_rdeg", "n2", "rap", "ran", "rbp", "rbn", "rcp", "rcn",
                                         "switch_rbp", "switch_rbn", "switch_rcp", "switch_rcn", "n_f", "n_s", "sink_rdeg")}
    gather = lambda name: {key: value[parts[name][0][index]] for key, value in parts[name][1].items()}
    fit = tt.fit
    width_of = lambda r: np.clip((fit[0] + fit[2] * (choices.resistor_length + fit[3])) / r - fit[4], MIN_RES_W, None)
    cap_of = lambda r: tt.resistor_cap(width_of(r), choices.resistor_length)
    side = tt.mim_side_for(choices.cc / choices.cc_count)
    bottom = mim_bottom_plate(side, side, choices.cc_count)
    common = [("c", "in", None, np.full(size, PAD_CAP)), ("c", "in", None, np.full(size, bottom)),
              ("c", "in", "g2", np.full(size, choices.cc)), ("g", "g2", None, np.full(size, 1 / choices.rb)),
              ("noise", "g2", None, np.full((size, 3), 4 * BOLTZMANN * kelvin / choices.rb), "rb"),
              ("c", "outp", None, np.full(size, LOAD_CAP)), ("c", "outn", None, np.full(size, LOAD_CAP))]
    common += mos_stamps("cgo", None, "in", None, gather("m1"), at["n1"], "m1", lone=True)
    common += degenerated_stamps("in", gather("tail"), at["n_t"], at["tail_rdeg"], kelvin, "tail", frequencies, lone=True)
    common += mos_stamps("cso", "g2", None, None, gather("m2"), at["n2"], "m2", lone=True)
    follower, sink = gather("follower"), gather("sink")
    quiet = np.zeros((size, 3))
    paths = []
    for node, out, side in (("cgo", "outp", "p"), ("cso", "outn", "n")):
        output = mos_stamps(None, node, out, None, follower, at["n_f"], "followers")
        output += degenerated_stamps(out, sink, at["n_s"], at["sink_rdeg"], kelvin, "sinks", frequencies, lone=True)
        ra = at[f"ra{side}"]
        caps = {name: cap_of(at[f"{name}{side}"]) for name in ("rb", "rc")}
        loads = {}
        for gain_range, closed in CLOSED.items():
            segments = {}
            for name in ("rb", "rc"):
                fingers = at[f"switch_{name}{side}"]
                on = name in closed
                q = {"cdd": np.full(size, 0.0 if on else switch["cap_off"]), "sid": quiet}
                segments[name] = {"r": at[f"{name}{side}"], "fingers": fingers,
                                  "switch": {"q": q, "g_ac": fingers * switch["g_on"] if on else np.full(size, 1e-12)}}
            load = {"ra": ra, "segments": segments}
            loads[gain_range] = load_stamps(node, load, cap_of(ra), caps, kelvin, frequencies) + output
        paths.append(loads)
    return {gain_range: common + paths[0][gain_range] + paths[1][gain_range] for gain_range in RANGES}


def _screen(model, choices, parts, p, switch, valid):
    """Small-signal solve of every valid point in every range at 0.1, 0.5 and 1 GHz. Invalid points
    are left out, since their score is -inf whatever the network gives."""
    kelvin = lut.CORNERS["tt"].temp + 273.15
    frequencies = FREQUENCIES[SCREEN_COLUMNS]
    count = valid.size
    results = {gain_range: {"gain": np.full((count, 3), np.nan, dtype=complex), "nf_db": np.full((count, 3), np.nan),
                            "s11": np.full((count, 3), np.nan, dtype=complex)} for gain_range in RANGES}
    points = np.nonzero(valid)[0]
    for start in range(0, points.size, CHUNK):
        index = points[start:start + CHUNK]
        for gain_range, stamps in _screen_stamps(model, choices, parts, p, switch, index, kelvin).items():
            summary = summarize(network(stamps, index.size, frequencies, nodes=False), frequencies)
            for key, value in results[gain_range].items():
                value[index] = summary[key]
    return results


def _score(figures, valid):
    score = np.full(valid.size, np.inf)
    for name, (kind, limit, scale) in SCREEN.items():
        margin = (figures[name] - limit) if kind == "min" else (limit - figures[name])
        score = np.minimum(score, margin / scale)
    score = np.where(valid, score, -np.inf)
    return np.where(np.isfinite(score) | (score == -np.inf), score, -np.inf)


def explore(model, space=Space(), choices=Choices(), log=print):
    """Stage one at tt, after the design procedure of "Fast Design Space Exploration and Multi-Objective
    Optimization of Wide-Band Noise-Canceling LNAs" (Elmeligy and Omran, sections 3.2 and 3.4): every
    grid point is matched and cancelled by construction (gm1 from the match, gm2/ID2 from A2 = A1),
    then judged by a small-signal solve at 0.1, 0.5 and 1 GHz."""
    with np.errstate(invalid="ignore", divide="ignore"):
        return _explore(model, space, choices, log)


def _explore(model, space, choices, log):
    started = time.time()
    vdd = lut.CORNERS["tt"].vdd
    grid = Grid.of(space)
    cg, tail = _cg_device(model, grid, vdd), _tail(model, grid, choices)
    match = _match(grid, cg, tail)
    cs = _cs_device(model, grid, choices, vdd, match)
    follower, sink = _followers(model, grid, choices, vdd)

    # EVERY POINT
    p = {name: grid.value(name) for name in AXES}
    p.update(_spread(grid, *match))
    p.update(_spread(grid, cs[0], cs[2]))
    p.update(_spread(grid, cg[0], {"vgs1": cg[1]["vgs"], "j1": cg[1]["id"], "vdsat1": cg[1]["vdsat"]}))
    qf = _spread(grid, follower[0], {key: follower[1][key] for key in ("id", "vgs", "vth")})
    qs = _spread(grid, sink[0], {key: sink[1][key] for key in ("id", "vdsat")})
    p["isf"] = p["follower_ma"] * 1e-3
    p.update(ran=p["drop"] / p["i2"], n_f=p["isf"] / qf["id"], n_s=p["isf"] / qs["id"], sink_rdeg=p["sink_drop"] / p["isf"])
    switch = _switch_estimate(model, choices, vdd)
    p.update(_range_loads(p, switch, choices))
    figures = _headroom(model, p, qf["vgs"], qs["vdsat"])
    valid = (np.isfinite(p["vgs2"]) & (p["n1"] > 0) & (p["degeneration"] > 0.1) & (p["rbp"] > 0) & (p["rbn"] > 0)
             & (p["rcp"] > 0) & (p["rcn"] > 0)
             & (qf["id"] > 1e-7) & (qf["vgs"] > qf["vth"] + 0.05) & (p["n_f"] < 400) & (p["n2"] < 400) & (p["n1"] < 200))

    # SMALL-SIGNAL SCREEN
    parts = {name: (grid.spread(sub), quantities) for name, (sub, quantities) in
             {"m1": cg, "tail": tail[:2], "m2": cs[:2], "follower": follower, "sink": sink}.items()}
    results = _screen(model, choices, parts, p, switch, valid)
    hg = results["hg"]
    figures.update({
        "nf_hg_500m_db": hg["nf_db"][:, 1], "nf_hg_100m_db": hg["nf_db"][:, 0], "nf_hg_1g_db": hg["nf_db"][:, 2],
        "nf_lg_500m_db": results["lg"]["nf_db"][:, 1], "nf_r3_500m_db": results["r3"]["nf_db"][:, 1],
        "gain_hg_db": 20 * np.log10(np.abs(hg["gain"][:, 1])),
        "s11_db": 20 * np.log10(np.max([np.abs(result["s11"]).max(axis=1) for result in results.values()], axis=0)),
        "idd_ma": 1e3 * (p["i1"] + p["i2"] + 2 * p["isf"]) + 0.25})
    score = _score(figures, valid)
    elapsed = time.time() - started
    log(f"stage one: {grid.count} design points at tt, {int(valid.sum())} valid, {int((score > 0).sum())} inside the "
        f"screen, {elapsed:.2f} s ({grid.count / elapsed:,.0f} points/s)")
    design = {"x1": p["gmid1"], **{key: p[key] for key in DESIGN_KEYS}, "score": score, **figures}
    return design, grid.count, elapsed


# RESISTOR AND CAPACITOR GEOMETRY


def snap(value):
    return np.round(np.asarray(value) / DRAW_GRID) * DRAW_GRID


def width_for(passives, resistance, length):
    """Width at which a resistor of the given length has the given value."""
    resistance = np.asarray(resistance, dtype=float)
    low = np.full_like(resistance, MIN_RES_W)
    high = np.full_like(resistance, 400.0)
    for _ in range(50):
        middle = (low + high) / 2
        above = passives.resistance(middle, length) > resistance
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return (low + high) / 2


def degeneration_geometry(passives, resistance, rounded=False):
    """Width, length and count of the parallel units of DEGENERATION_W that give a resistance: the
    fewest units whose length is at least MIN_UNIT_L."""
    resistance = np.asarray(resistance, dtype=float)
    units = np.ones_like(resistance)
    length = passives.length_for(resistance, DEGENERATION_W)
    for _ in range(16):
        short = length < MIN_UNIT_L
        if not np.any(short):
            break
        units = np.where(short, units + 1, units)
        length = passives.length_for(resistance * units, DEGENERATION_W)
    return np.full_like(resistance, DEGENERATION_W), (snap(length) if rounded else length), units


def geometry(passives, resistance, width=None, length=2.0, rounded=False):
    width = width_for(passives, resistance, length) if width is None else np.asarray(width, dtype=float)
    width = np.maximum(snap(width) if rounded else width, MIN_RES_W)
    result = passives.length_for(resistance, width)
    return width, (snap(result) if rounded else result)


# COMPLETION: CS SHIFT, LOAD RANGES, SWITCHES


def _bisect(function, low, high, iterations=40):
    """Root of a function that falls with its argument, per design."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    for _ in range(iterations):
        middle = (low + high) / 2
        positive = function(middle) > 0
        low = np.where(positive, middle, low)
        high = np.where(positive, high, middle)
    return (low + high) / 2


def _secant(function, first, second, low, high, iterations=7):
    """Root of a smooth monotonic function per design, kept inside [low, high]."""
    x0, x1 = np.array(first, dtype=float), np.array(second, dtype=float)
    f0 = function(x0)
    for _ in range(iterations):
        f1 = function(x1)
        slope = f1 - f0
        usable = np.abs(slope) > 1e-18
        x2 = np.where(usable, x1 - f1 * (x1 - x0) / np.where(usable, slope, 1.0), x1)
        x0, f0, x1 = x1, f1, np.clip(x2, low, high)
    return x1


def diode_current(table, length, gate, rdeg):
    """Current of one diode-connected lone finger standing on rdeg, with its gate at a given voltage."""
    def error(log_current):
        current = np.exp(log_current)
        vgs = table.vgs_for_current(current, length, 0.0, current * rdeg, vds_follows_vgs=1, width=FINGER)
        return gate - vgs - current * rdeg
    return np.exp(_bisect(error, np.log(1e-9) + 0 * gate, np.log(5e-3) + 0 * gate, 44))


def mirrored(current, drawn):
    """A reference current as the bias block delivers it: whole PMOS mirror fingers once drawn."""
    return np.maximum(np.round(current / MIRROR_STEP), 1) * MIRROR_STEP if drawn else current


def diode_resistor(passives, table, length, gate, current, width, drawn):
    """Geometry of the resistor under a diode-connected lone finger that puts its gate at a given
    voltage while it carries a given current."""
    vgs = table.vgs_for_current(current, length, 0.0, gate, vds_follows_vgs=1, vsb_follows_vgs=-1, width=FINGER)
    resistance = (gate - vgs) / current
    if np.any(resistance <= 0):
        raise RuntimeError("a diode reference has no room for its resistor")
    length = passives.length_for(resistance, width)
    return width * np.ones_like(length), (snap(length) if drawn else length)


def retarget_shift(s, model, drawn=False):
    """CS reference for M2's current at tt in high gain. Its copy of M2 fingers carries cs_ref_ua
    with the drain at vdd less the feed current times Rcsload. Before the reference is drawn the
    copy carries its fingers' share of I2 at M2's own VDS; once drawn the current is whole mirror
    fingers and Rcsload moves the drain to keep the gate voltage."""
    vdd = lut.CORNERS["tt"].vdd
    tt = model.passives["tt"]
    ran = load_unit(s, model, "tt") / s.ran_units
    vds2 = vdd - s.i2_ma * 1e-3 * ran
    m2 = model.table("m2", "tt")
    vgs2 = m2.vgs_for_current(s.i2_ma * 1e-3 / s.m2_fingers, s.m2_l, vds2, 0.0)
    finger = m2("id", s.m2_l, vgs2, vds2, 0.0, width=FINGER)
    reference = mirrored(s.cs_copy_fingers * finger, drawn)
    target = reference / s.cs_copy_fingers
    drain = _bisect(lambda v: target - m2("id", s.m2_l, vgs2, v, 0.0, width=FINGER), 0.05 + 0 * vgs2, vdd + 0 * vgs2)
    if np.any(drain > vdd - 0.01):
        raise RuntimeError("the CS copy needs its drain at vdd")
    length = tt.length_for((vdd - drain) / (s.cs_feed_ua * 1e-6), s.cs_load_res_w)
    return replace(s, cs_ref_ua=1e6 * reference, cs_load_res_l=snap(length) if drawn else length)


def calibrate(s, model, drawn=False):
    """Reference currents, the g1 replica and the diode references for the design branch currents
    at tt in high gain. The tail and sink references are lone diode fingers, so at their VDS a
    mirror of N fingers is not exactly N times the reference, and each reference is set for the
    branch current instead. Once drawn every reference current is whole mirror fingers, and its
    resistor takes up the difference."""
    tt = model.passives["tt"]
    vdd = lut.CORNERS["tt"].vdd
    m1, tail, follower, sink = (model.table(part, "tt") for part in ("m1", "tail", "follower", "sink"))
    i1, isf, vx = s.i1_ma * 1e-3, s.isf_ma * 1e-3, s.vx_v

    finger = i1 / s.m1_fingers
    v_cgo = vdd - i1 * load_unit(s, model, "tt") / s.rap_units
    g1 = vx + m1.vgs_for_current(finger, s.m1_l, v_cgo - vx, vx)
    replica = mirrored(finger, drawn)
    width, length = diode_resistor(tt, m1, s.m1_l, g1, replica, s.vx_res_w, drawn)
    s = replace(s, vx_res_l=length, replica_ua=1e6 * replica)
    drop = replica * tt.resistance(s.vx_res_w, s.vx_res_l)
    g1 = drop + m1.vgs_for_current(replica, s.m1_l, 0.0, drop, vds_follows_vgs=1, width=FINGER)
    v_in = g1 - m1.vgs_for_current(finger, s.m1_l, v_cgo - g1, g1, vds_follows_vgs=1, vsb_follows_vgs=-1)

    rdeg = tt.resistance(s.tail_rdeg_w, s.tail_rdeg_l) / s.tail_rdeg_units
    drop = i1 * rdeg
    vbtail = tail.vgs_for_current(i1 / s.tail_fingers, s.tail_l, v_in - drop, drop) + drop
    tail_ref = mirrored(diode_current(tail, s.tail_l, vbtail, s.tail_fingers * rdeg), drawn)
    tail_w, tail_l = diode_resistor(tt, tail, s.tail_l, vbtail, tail_ref, s.tail_ref_res_w, drawn)

    rdeg = tt.resistance(s.sink_rdeg_w, s.sink_rdeg_l) / s.sink_rdeg_units
    v_out = v_cgo - follower.vgs_for_current(isf / s.sf_fingers, s.sf_l, vdd - v_cgo, v_cgo,
                                             vds_follows_vgs=1, vsb_follows_vgs=-1)
    drop = isf * rdeg
    vbsf = sink.vgs_for_current(isf / s.sink_fingers, s.sink_l, v_out - drop, drop) + drop
    sink_ref = mirrored(diode_current(sink, s.sink_l, vbsf, s.sink_fingers * rdeg), drawn)
    sink_w, sink_l = diode_resistor(tt, sink, s.sink_l, vbsf, sink_ref, s.sink_ref_res_w, drawn)
    s = replace(s, tail_ref_ua=1e6 * tail_ref, sink_ref_ua=1e6 * sink_ref, tail_ref_res_w=tail_w, tail_ref_res_l=tail_l,
                sink_ref_res_w=sink_w, sink_ref_res_l=sink_l)
    return retarget_shift(s, model, drawn)


def load_unit(s, model, corner):
    return model.passives[corner].resistance(s.unit_w, s.unit_l)


def _fixed_load(resistance):
    return {"r_dc": resistance, "r_ac": resistance}


def cs_gains(s, model, corner, gain_range, refs=None):
    refs = refs or references(s, corner, model)
    current = s.i2_ma * 1e-3 * refs["scale"]
    for _ in range(3):
        load = load_network(s, model, refs, "n", gain_range, current)
        side = cs_side(s, model, refs, load, current)
        current = side["current"]
    return dict(side, load=load)


def cg_gains(s, model, corner, gain_range, refs=None):
    refs = refs or references(s, corner, model)
    current = s.i1_ma * 1e-3 * refs["scale"]
    for _ in range(2):
        load = load_network(s, model, refs, "p", gain_range, current)
        side = cg_side(s, model, refs, load, current)
        current = side["current"]
    return dict(side, load=load)


def _switch_at(s, model, corner, segment):
    """Conductance of one switch finger, fully on at the corner's supply, and the segment's
    resistance in each path there."""
    g = model.table("switch", corner)("gds", s.sw_l, lut.CORNERS[corner].vdd, 0.02, 0.0)
    unit = model.passives[corner].resistance(s.unit_w, s.unit_l)
    return g, unit / getattr(s, f"{segment}p_units"), unit / getattr(s, f"{segment}n_units")


def switch_floor(s, model, share, segment="rb"):
    """Fewest fingers of each switch of a segment for Rsw <= share * its resistance at every design
    corner. At about 1 V of overdrive a switch is weakest hot, not at ss_cold."""
    floors = []
    for corner in lut.DESIGN_CORNERS:
        g, rp, rn = _switch_at(s, model, corner, segment)
        floors.append((np.ceil(1 / (share * rp * g)), np.ceil(1 / (share * rn * g))))
    return tuple(np.max(column, axis=0) for column in zip(*floors))


def size_switches(s, model, share, segment="rb"):
    """Switch fingers of a segment at their floors, Rsw <= share * its resistance at every design corner."""
    floor_p, floor_n = switch_floor(s, model, share, segment)
    p_name, n_name = SWITCHES[segment]
    return replace(s, **{p_name: floor_p, n_name: floor_n})


def tune_cs_hg(s, model, a1):
    """RAn (its unit count, continuous here) for A2 = A1 in high gain, with the CS reference following M2's VDS."""
    def error(units):
        trial = retarget_shift(replace(s, ran_units=units), model)
        return 20 * np.log10(cs_gains(trial, model, "tt", "hg")["a2"] / a1)
    units = _secant(error, s.ran_units, 1.02 * s.ran_units, 0.05, 1e3)
    return retarget_shift(replace(s, ran_units=units), model)


def _range_above(gain_range):
    """The range one step higher in gain, which a lower range's step is taken from."""
    return RANGES[RANGES.index(gain_range) - 1]


def _range_resistances(s, model, refs, gain_range, passes):
    """Each path's whole load in a range as one resistance: the CG one for a step of STEP_DB below
    the range above it, the CS one for A2 = A1, with the CS current and the followers' gain ratio
    followed between passes."""
    above = _range_above(gain_range)
    cg_above = cg_gains(s, model, "tt", above, refs)
    cs_above = cs_gains(s, model, "tt", above, refs)
    av_above = cg_above["a1"] * cg_above["asf"] + cs_above["a2"] * cs_above["asf"]
    r_p, r_n = cg_above["load"]["r_ac"], cs_above["load"]["r_ac"]
    follower_ratio = cs_above["asf"] / cg_above["asf"]
    current1, current2 = cg_above["current"], cs_above["current"]
    rp_range, rn_range = r_p / 2, r_n / 2
    for _ in range(passes):
        def step_error(r):
            side = cg_side(s, model, refs, _fixed_load(r), current1)
            return 20 * np.log10(av_above / (side["a1"] * side["asf"] * (1 + follower_ratio))) - STEP_DB
        rp_range = _secant(step_error, rp_range, 1.03 * rp_range, 0.05 * r_p, 0.999 * r_p)
        cg_range = cg_side(s, model, refs, _fixed_load(rp_range), current1)

        def match_error(r):
            return 20 * np.log10(cg_range["a1"] / cs_side(s, model, refs, _fixed_load(r), current2)["a2"])
        rn_range = _secant(match_error, rn_range, 1.03 * rn_range, 0.05 * r_n, 0.999 * r_n)
        cs_range = cs_side(s, model, refs, _fixed_load(rn_range), current2)
        follower_ratio = cs_range["asf"] / cg_range["asf"]
        current2 = cs_range["current"]
    return (r_p, r_n), (rp_range, rn_range), (current1, current2)


def tune_range(s, model, gain_range, share, pinned=(None, None), passes=3):
    """The segment that a range closes: its CG units for the step, its CS units for A2 = A1. Each
    path's load is first solved as one resistance, and the segment is what it adds beside the range
    above, less its switch. Pinned switch counts are kept, the others are sized at their share."""
    segment = SEGMENT[gain_range]
    p_name, n_name = SWITCHES[segment]
    refs = references(s, "tt", model)
    above, target, currents = _range_resistances(s, model, refs, gain_range, passes)
    unit = load_unit(s, model, "tt")
    branch_p, branch_n = (1 / (1 / r - 1 / r_above) for r, r_above in zip(target, above))
    # Start from the split that the share gives, since a switch sized on the whole branch at a large
    # share would leave the resistor next to nothing.
    s = replace(s, **{f"{segment}p_units": unit * (1 + share) / branch_p, f"{segment}n_units": unit * (1 + share) / branch_n})
    for _ in range(3):
        s = size_switches(s, model, share, segment)
        s = replace(s, **{name: np.full_like(getattr(s, name), count) for name, count in zip((p_name, n_name), pinned)
                          if count is not None})
        refs = references(s, "tt", model)
        switch_p = load_network(s, model, refs, "p", gain_range, currents[0])["segments"][segment]["switch"]
        switch_n = load_network(s, model, refs, "n", gain_range, currents[1])["segments"][segment]["switch"]
        s = replace(s, **{f"{segment}p_units": unit / (branch_p - 1 / switch_p["g_ac"]),
                          f"{segment}n_units": unit / (branch_n - 1 / switch_n["g_ac"])})
    return s


def polish_match(s, model, gain_range):
    """A range's match on the whole network, switches included: the CS units of its segment."""
    name = f"{SEGMENT[gain_range]}n_units"
    a1 = cg_gains(s, model, "tt", gain_range)["a1"]

    def error(units):
        return 20 * np.log10(cs_gains(replace(s, **{name: units}), model, "tt", gain_range)["a2"] / a1)
    return replace(s, **{name: _secant(error, getattr(s, name), 1.02 * getattr(s, name), 0.05, 1e3, 6)})


def gain_500m(s, model, corner, gain_range):
    """Gain at 500 MHz from the small-signal network, in dB."""
    s = s.arrays()
    refs = references(s, corner, model)
    op = solve_range(s, model, refs, gain_range)
    columns = [HALF_GHZ]
    result = summarize(network(range_stamps(s, model, refs, op, columns), s.m1_fingers.size, FREQUENCIES[columns],
                               nodes=False), FREQUENCIES[columns])
    return 20 * np.log10(np.abs(result["gain"][:, 0]))


def polish_step(s, model, gain_range):
    """The CG units of a range's segment for a 6.0 dB step at 500 MHz from the range above, switches
    included, the CS units following for the match. The step is taken from the network, since every
    open segment hangs its units and its switch's drain capacitance on each drain."""
    name = f"{SEGMENT[gain_range]}p_units"
    above = gain_500m(s, model, "tt", _range_above(gain_range))

    def error(units):
        trial = polish_match(replace(s, **{name: units}), model, gain_range)
        return gain_500m(trial, model, "tt", gain_range) + STEP_DB - above
    units = _secant(error, getattr(s, name), 1.02 * getattr(s, name), 0.05, 1e3, 4)
    return polish_match(replace(s, **{name: units}), model, gain_range)


def path_gains(s, model, corner, gain_range):
    refs = references(s, corner, model)
    cg, cs = cg_gains(s, model, corner, gain_range, refs), cs_gains(s, model, corner, gain_range, refs)
    av = cg["a1"] * cg["asf"] + cs["a2"] * cs["asf"]
    return {"a1": cg["a1"], "a2": cs["a2"], "mismatch_db": 20 * np.log10(cg["a1"] / cs["a2"]), "av_db": 20 * np.log10(av)}


def to_sizes(design, index, model, choices):
    """Stage-one points as physical sizes, continuous, with the ranges still to be sized."""
    tt = model.passives["tt"]
    d = {key: np.asarray(value)[index] for key, value in design.items()}
    unit_l = tt.length_for(d["rap"] * LOAD_UNITS[0], UNIT_W)
    unit = tt.resistance(UNIT_W, unit_l)
    tail_w, tail_l, tail_units = degeneration_geometry(tt, d["tail_rdeg"])
    sink_w, sink_l, sink_units = degeneration_geometry(tt, d["sink_rdeg"])
    rb_w, rb_l = geometry(tt, np.full_like(d["rap"], choices.rb), width=choices.bias_resistor_w)
    side = tt.mim_side_for(choices.cc / choices.cc_count)
    count = np.ones_like(d["rap"])
    s = Sizes(
        m1_fingers=d["n1"], m1_l=d["length"], m2_fingers=d["n2"], m2_l=d["length"],
        tail_fingers=d["n_t"], tail_l=choices.tail_l * count, tail_rdeg_w=tail_w, tail_rdeg_l=tail_l,
        unit_w=UNIT_W * count, unit_l=unit_l, rap_units=unit / d["rap"], rbp_units=unit / d["rbp"],
        ran_units=unit / d["ran"], rbn_units=unit / d["rbn"], rcp_units=unit / d["rcp"], rcn_units=unit / d["rcn"],
        swp_fingers=count * 40, swn_fingers=np.round(count * 40 * d["ratio"]), swcp_fingers=count * 20,
        swcn_fingers=np.round(count * 20 * d["ratio"]), sw_l=choices.sw_l * count,
        cc_w=side * count, cc_l=side * count, cc_count=choices.cc_count * count, rb_w=rb_w, rb_l=rb_l,
        sf_fingers=d["n_f"], sf_l=d["follower_l"], sink_fingers=d["n_s"], sink_l=choices.sink_l * count,
        sink_rdeg_w=sink_w, sink_rdeg_l=sink_l, vx_res_w=choices.bias_resistor_w * count, vx_res_l=count,
        tail_rdeg_units=tail_units, sink_rdeg_units=sink_units,
        i1_ma=1e3 * d["i1"], i2_ma=1e3 * d["i2"], isf_ma=1e3 * d["isf"], vx_v=d["vx"],
    )
    return calibrate(s, model)


def _pinned_switches(choices, gain_range):
    return tuple(getattr(choices, name) for name in SWITCHES[SEGMENT[gain_range]])


def _share(choices, gain_range):
    return choices.switch_share if SEGMENT[gain_range] == "rb" else choices.third_share


def complete(s, model, choices=Choices()):
    """Continuous sizes: RAn for the high-gain match, then each lower range's segment and its
    switches, RB for low gain and RC for the third range."""
    a1 = cg_gains(s, model, "tt", "hg")["a1"]
    s = calibrate(tune_cs_hg(s, model, a1), model)
    for gain_range in SEGMENT:
        s = tune_range(s, model, gain_range, _share(choices, gain_range), _pinned_switches(choices, gain_range))
        s = polish_step(s, model, gain_range)
    return s


# DRAWABLE SIZES


def _whole_devices(s, choices):
    """Whole fingers, the drawn core's own where it is pinned, and Cc on the drawing grid."""
    whole = lambda x: np.maximum(np.round(x), 1)
    pinned = lambda x, drawn: whole(x) if drawn is None else np.full_like(x, drawn)
    return replace(s, m1_fingers=pinned(s.m1_fingers, choices.m1_fingers), m2_fingers=pinned(s.m2_fingers, choices.m2_fingers),
                   tail_fingers=whole(s.tail_fingers), sf_fingers=whole(s.sf_fingers), sink_fingers=whole(s.sink_fingers),
                   cc_w=snap(s.cc_w), cc_l=snap(s.cc_l))


def _drawn_resistors(s, model):
    """Degeneration as parallel units of the widest drawable resistor, Rb on the drawing grid."""
    tt = model.passives["tt"]
    tail_w, tail_l, tail_units = degeneration_geometry(tt, tt.resistance(s.tail_rdeg_w, s.tail_rdeg_l) / s.tail_rdeg_units,
                                                       rounded=True)
    sink_w, sink_l, sink_units = degeneration_geometry(tt, tt.resistance(s.sink_rdeg_w, s.sink_rdeg_l) / s.sink_rdeg_units,
                                                       rounded=True)
    rb_w, rb_l = geometry(tt, tt.resistance(s.rb_w, s.rb_l), width=s.rb_w, rounded=True)
    return replace(s, tail_rdeg_w=tail_w, tail_rdeg_l=tail_l, sink_rdeg_w=sink_w, sink_rdeg_l=sink_l, rb_w=rb_w, rb_l=rb_l,
                   tail_rdeg_units=tail_units, sink_rdeg_units=sink_units)


def _whole_loads(s, model, choices, log):
    """RA in whole units of one resistor. The unit keeps RAp, the counts are the drawn ones or the
    nearest whole ones, and RB and RC are carried over to the unit, still continuous."""
    tt = model.passives["tt"]
    unit = load_unit(s, model, "tt")
    names = ("rap_units", "rbp_units", "rcp_units", "ran_units", "rbn_units", "rcn_units")
    log("continuous load units: " + ", ".join(f"{name} {float(np.ravel(getattr(s, name))[0]):.2f}" for name in names))
    unit_l = snap(tt.length_for(unit / s.rap_units * LOAD_UNITS[0], UNIT_W))
    if choices.unit_l is not None:
        unit_l = np.full_like(unit_l, choices.unit_l)
    scale = tt.resistance(UNIT_W, unit_l) / unit
    whole = choices.load_units or (LOAD_UNITS[0], float(np.maximum(np.round(s.ran_units * scale), 1)[0]))
    return replace(s, unit_w=np.full_like(unit_l, UNIT_W), unit_l=unit_l, rap_units=np.full_like(unit_l, whole[0]),
                   ran_units=np.full_like(unit_l, whole[1]),
                   **{name: getattr(s, name) * scale for name in ("rbp_units", "rcp_units", "rbn_units", "rcn_units")})


def _match_high_gain(s, model):
    """I2, through the CS reference, for A2 = A1 in high gain, where the switches are off."""
    a1 = cg_gains(s, model, "tt", "hg")["a1"]

    def error(i2):
        shifted = retarget_shift(replace(s, i2_ma=i2), model)
        return 20 * np.log10(cs_gains(shifted, model, "tt", "hg")["a2"] / a1)
    i2 = _secant(error, s.i2_ma, 1.01 * s.i2_ma, 0.5 * s.i2_ma, 2.0 * s.i2_ma)
    return retarget_shift(replace(s, i2_ma=i2), model)


def _counts(floor, pinned, spread):
    if pinned is not None:
        return np.array([float(pinned)])
    return np.arange(floor, np.ceil(spread * floor) + 1)


def _range_options(s, model, choices, gain_range, reach, spread):
    """Candidate counts: the CS units of the range's segment near its own, and the CS switch from its
    floor (Rsw at its share of the segment at the weakest corner) up to spread times that, unless it
    is pinned. The CG switch keeps its count."""
    segment = SEGMENT[gain_range]
    name = f"{segment}n_units"
    share = _share(choices, gain_range)
    pinned_p, pinned_n = _pinned_switches(choices, gain_range)
    nearest = int(round(float(getattr(s, name)[0])))
    units = np.arange(max(1, nearest - reach), nearest + reach + 1, dtype=float)
    floor_p = float(switch_floor(s, model, share, segment)[0][0])
    floors_n = switch_floor(replace(s, **{name: units}), model, share, segment)[1]
    switch_n = [_counts(floor, pinned_n, spread) for floor in floors_n]
    units_n = np.concatenate([np.full(fingers.size, count) for fingers, count in zip(switch_n, units)])
    floor_n = np.concatenate([np.full(fingers.size, floor) for fingers, floor in zip(switch_n, floors_n)])
    switch_p = getattr(s, SWITCHES[segment][0])[:1]
    excess_p = np.ones(1) if pinned_p is not None else switch_p / floor_p
    excess_n = np.ones(units_n.size) if pinned_n is not None else np.concatenate(switch_n) / floor_n
    return switch_p, excess_p, units_n, np.concatenate(switch_n), excess_n


def trim_range(s, model, gain_range, choices=Choices(), log=print, reach=2, spread=2.0):
    """A lower range trimmed for the match. Its segment's CG units are rounded for the step, and its
    CS units and the CS switch's finger count are trimmed together, since one unit moves the match by
    tens to hundreds of mdB and one switch finger by a few. The CG switch stays at its floor, because
    with the third switch at a large share of RC its fingers move the step as well. Of the combinations
    within TRIM_DB, the one whose switches stand least above their floor is kept, so that Rsw stays
    near its share and the open switches add the least capacitance in the ranges above. Pinned
    switches leave only the units to trim, and when no CS count matches at the nearest CG count, the
    next nearest CG counts are tried, at some cost in step."""
    segment = SEGMENT[gain_range]
    p_name, n_name = SWITCHES[segment]
    units_p, units_n_name = f"{segment}p_units", f"{segment}n_units"
    labels = {"rb": ("MSWP", "MSWN", "RBp", "RBn"), "rc": ("MSWCP", "MSWCN", "RCp", "RCn")}[segment]
    continuous = float(getattr(s, units_p)[0])
    nearest = round(continuous)
    counts = sorted({max(nearest + k, 1) for k in range(-reach, reach + 1)}, key=lambda k: abs(k - continuous))
    least = np.inf
    for count in counts:
        trial = replace(s, **{units_p: np.array([float(count)])})
        if _pinned_switches(choices, gain_range)[0] is None:
            trial = replace(trial, **{p_name: switch_floor(trial, model, _share(choices, gain_range), segment)[0]})
        trial = polish_match(trial, model, gain_range)
        switch_p, excess_p, units_n, switch_n, excess_n = _range_options(trial, model, choices, gain_range, reach, spread)
        a1 = cg_gains(replace(trial, **{p_name: switch_p}), model, "tt", gain_range)["a1"]
        a2 = cs_gains(replace(trial, **{units_n_name: units_n, n_name: switch_n}), model, "tt", gain_range)["a2"]
        mismatch = np.abs(20 * np.log10(a1[:, None] / a2[None, :])).ravel()
        least = min(least, mismatch.min())
        excess = np.maximum(excess_p[:, None], excess_n[None, :]).ravel()
        inside = np.nonzero(mismatch < TRIM_DB)[0]
        if inside.size:
            break
    else:
        raise RuntimeError(f"no {labels[0]}, {labels[1]}, {labels[2]} and {labels[3]} counts match the paths within "
                           f"{1e3 * TRIM_DB:.0f} mdB in {gain_range} (the best leaves {1e3 * least:.1f} mdB)")
    best = inside[np.lexsort((mismatch[inside], excess[inside]))[0]]
    p, n = np.unravel_index(best, (switch_p.size, switch_n.size))
    log(f"{gain_range} trim: {switch_p.size} CG switch and {switch_n.size} CS switch and unit counts, the best "
        f"({labels[0]} {int(switch_p[p])}, {labels[1]} {int(switch_n[n])}, {labels[2]} {int(count)} for "
        f"{continuous:.2f}, {labels[3]} {int(units_n[n])} units, {excess[best]:.2f} times the floor) "
        f"leaves {1e3 * mismatch[best]:.2f} mdB")
    return replace(trial, **{p_name: switch_p[[p]], units_n_name: units_n[[n]], n_name: switch_n[[n]]})


def finalize(s, model, choices=Choices(), log=print):
    """Drawable sizes: whole fingers, resistors on the drawing grid, RA a whole number of one unit and
    I2 for the high-gain match. Each lower range's segment is then solved again on the drawable
    point and trimmed to whole units, RB before RC, since the third range closes both."""
    s = _drawn_resistors(_whole_devices(s, choices), model)
    s = calibrate(_whole_loads(s, model, choices, log), model, drawn=True)
    s = _match_high_gain(s.scalar().arrays(), model)
    for gain_range in SEGMENT:
        s = polish_step(s, model, gain_range)
        s = trim_range(s, model, gain_range, choices, log)
    return retarget_shift(s, model, drawn=True)


# JUDGING


def judge(predictions):
    """Least margin over the rows at every corner, in units of each row's scale, with the row and
    corner that set it."""
    names, margins = [], []
    for corner, figures in predictions.items():
        rows = dict(LIMITS, **(TT_LIMITS if corner == "tt" else {}))
        for name, (kind, limit, scale) in rows.items():
            value = np.asarray(figures[name])
            if kind == "max":
                margin = limit - value
            elif kind == "min":
                margin = value - limit
            else:
                margin = np.minimum(value - limit[0], limit[1] - value)
            names.append(f"{name} at {corner}")
            margins.append(np.nan_to_num(margin / scale, nan=-np.inf))
    margins = np.array(margins)
    worst = np.argmin(margins, axis=0)
    return margins.min(axis=0), [names[i] for i in np.atleast_1d(worst)]


def shortlist(points, size):
    """Best point of each headroom group (drop, VX, output level, margins, follower current),
    then the best groups, so that the corners judge a spread of headroom and not one corner of it."""
    keys = np.stack([points[k] for k in ("drop", "vx", "out_level", "tail_margin", "follower_ma", "sink_drop")], axis=1)
    score = points["score"]
    order = np.argsort(-score)
    order = order[np.isfinite(score[order])]
    _, first = np.unique(keys[order], axis=0, return_index=True)
    leaders = order[np.sort(first)]
    return leaders[np.argsort(-score[leaders])][:size]


def design(model=None, space=Space(), choices=Choices(), size=48, log=print):
    """The whole flow: explore, complete and judge a shortlist at every corner, round the best."""
    model = model or default_model()
    started = time.time()
    points, count, stage_one = explore(model, space, choices, log)
    order = shortlist(points, size)
    if order.size == 0:
        raise RuntimeError("no design point is valid in the design space")
    candidates = complete(to_sizes(points, order, model, choices), model, choices)
    predictions = {corner: evaluate(candidates, corner, model) for corner in lut.DESIGN_CORNERS}
    margins, limiting = judge(predictions)
    best = int(np.argmax(margins))
    log(f"stage two: {order.size} candidates at {len(lut.DESIGN_CORNERS)} corners in {time.time() - started - stage_one:.2f} s, "
        f"best least margin {margins[best]:.3f} ({limiting[best]})")
    chosen = finalize(candidates.pick(np.array([best])), model, choices, log).scalar()
    figures = evaluate(chosen, "tt", model)
    log("drawable point: " + " and ".join(f"{1e3 * figures[f'mismatch_{gain_range}_db']:.2f} mdB in {gain_range}"
                                          for gain_range in RANGES) + " at tt")
    if max(abs(figures[f"mismatch_{gain_range}_db"]) for gain_range in RANGES) >= TOLERANCE_DB:
        raise RuntimeError(f"the drawable point leaves more than {1e3 * TOLERANCE_DB:.0f} mdB of path mismatch at tt")
    point = {key: float(np.asarray(value)[order[best]]) for key, value in points.items()}
    return chosen, point, count, stage_one, time.time() - started


# REPORT

PREDICTED = (
    "i_m1_ma", "i_m2_ma", "i_tail_ma", "i_sfp_ma", "i_sfn_ma", "i_core_ma", "i_unit_ua", "i_bias_ma",
    "idd_hg_ma", "idd_lg_ma", "idd_r3_ma",
    "gain_hg_db", "gain_lg_db", "gain_r3_db", "step_db", "r3_step_db", "gain_hg_dev_db", "av_hg_db", "av_lg_db", "av_r3_db",
    "a1_hg_db", "a2_hg_db", "a1_lg_db", "a2_lg_db", "a1_r3_db", "a2_r3_db",
    "mismatch_hg_db", "mismatch_lg_db", "mismatch_r3_db", "mismatch_hg_500m_db", "mismatch_lg_500m_db",
    "mismatch_r3_500m_db",
    "nf_hg_100m_db", "nf_hg_500m_db", "nf_hg_1g_db", "nf_lg_500m_db", "nf_r3_500m_db",
    "s11_hg_db", "s11_lg_db", "s11_r3_db", "rin_hg_ohm", "rin_lg_ohm", "rin_r3_ohm", "cin_ff",
    "iip3_hg_dbm", "iip3_lg_dbm", "iip3_r3_dbm",
    "v_in_v", "v_g1_v", "v_cgo_hg_v", "v_cso_hg_v", "v_cgo_lg_v", "v_cso_lg_v", "v_cgo_r3_v", "v_cso_r3_v",
    "v_outp_hg_v", "v_outn_hg_v", "v_outp_lg_v", "v_outn_lg_v", "v_outp_r3_v", "v_outn_r3_v",
    "margin_m1_v", "margin_m2_v", "margin_tail_v", "margin_sf_v", "margin_sink_v",
    "rsw_rbp_ratio", "rsw_rbn_ratio", "rsw_rcp_ratio", "rsw_rcn_ratio",
)
SUMMARY = ("gain_hg_db", "step_db", "r3_step_db", "mismatch_hg_db", "mismatch_lg_db", "mismatch_r3_db", "nf_hg_100m_db",
           "nf_hg_500m_db", "nf_hg_1g_db", "nf_lg_500m_db", "nf_r3_500m_db", "s11_hg_db", "s11_lg_db", "s11_r3_db",
           "iip3_lg_dbm", "idd_hg_ma", "i_m1_ma", "i_m2_ma", "i_sfp_ma", "v_in_v", "v_outp_hg_v", "margin_m1_v",
           "margin_tail_v", "margin_sink_v")
SIZES_TAG = "# sizes "
HEADER = ("corner", "process", "vdd", "temp", "res", "quantity", "value", "unit")


def describe(s, model):
    tt = model.passives["tt"]
    res = lambda w, l: float(tt.resistance(w, l))
    mos = lambda fingers, length, flavour: f"{flavour:14s} {int(fingers):4d} x {FINGER:g} um = {fingers * FINGER:7.1f} um, L {length:g} um"
    cc = float(s.cc_count * tt.mim(s.cc_w, s.cc_l))
    unit = res(s.unit_w, s.unit_l)
    rows = [
        ("M1 (CG)", mos(s.m1_fingers, s.m1_l, FLAVOUR["m1"]) + f", {s.i1_ma:.3f} mA"),
        ("M2 (CS)", mos(s.m2_fingers, s.m2_l, FLAVOUR["m2"]) + f", {s.i2_ma:.3f} mA"),
        ("tail", mos(s.tail_fingers, s.tail_l, FLAVOUR["tail"])
         + f", Rdeg {int(s.tail_rdeg_units)} x W {s.tail_rdeg_w:.2f} L {s.tail_rdeg_l:.2f} "
           f"({res(s.tail_rdeg_w, s.tail_rdeg_l) / s.tail_rdeg_units:.1f} ohm)"),
        ("load unit", f"res_high_po W {s.unit_w:.2f} L {s.unit_l:.2f} ({res(s.unit_w, s.unit_l):.1f} ohm)"),
        *((f"RA{side}, RB{side}, RC{side}", f"{int(a)}, {int(b)} and {int(c)} units "
                                            f"({unit / a:.1f}, {unit / b:.1f}, {unit / c:.1f} ohm)")
          for side, a, b, c in (("p", s.rap_units, s.rbp_units, s.rcp_units), ("n", s.ran_units, s.rbn_units, s.rcn_units))),
        ("switches", f"{FLAVOUR['switch']}, {int(s.swp_fingers)} and {int(s.swn_fingers)} x {FINGER:g} um, L {s.sw_l:g} um"),
        ("third", f"{FLAVOUR['switch']}, {int(s.swcp_fingers)} and {int(s.swcn_fingers)} x {FINGER:g} um, L {s.sw_l:g} um"),
        ("Cc", f"{int(s.cc_count)} x cap_mim_m3_1 W {s.cc_w:.2f} L {s.cc_l:.2f} ({cc * 1e12:.2f} pF)"),
        ("Rb", f"W {s.rb_w:.2f} L {s.rb_l:.2f} ({res(s.rb_w, s.rb_l) / 1e3:.2f} kohm)"),
        ("followers", mos(s.sf_fingers, s.sf_l, FLAVOUR["follower"]) + f", {s.isf_ma:.3f} mA each"),
        ("sinks", mos(s.sink_fingers, s.sink_l, FLAVOUR["sink"])
         + f", Rdeg {int(s.sink_rdeg_units)} x W {s.sink_rdeg_w:.2f} L {s.sink_rdeg_l:.2f} "
           f"({res(s.sink_rdeg_w, s.sink_rdeg_l) / s.sink_rdeg_units:.1f} ohm)"),
        ("g1 replica", f"one M1 finger, {s.replica_ua:.2f} uA, on W {s.vx_res_w:.2f} L {s.vx_res_l:.2f} "
                       f"({res(s.vx_res_w, s.vx_res_l) / 1e3:.2f} kohm), VX {s.vx_v:.2f} V"),
        ("tail ref", f"one tail finger, {s.tail_ref_ua:.2f} uA, on W {s.tail_ref_res_w:.2f} L {s.tail_ref_res_l:.2f} "
                     f"({res(s.tail_ref_res_w, s.tail_ref_res_l) / 1e3:.2f} kohm)"),
        ("sink ref", f"one sink finger, {s.sink_ref_ua:.2f} uA, on W {s.sink_ref_res_w:.2f} L {s.sink_ref_res_l:.2f} "
                     f"({res(s.sink_ref_res_w, s.sink_ref_res_l) / 1e3:.2f} kohm)"),
        ("CS ref", f"{int(s.cs_copy_fingers)} M2 fingers, {s.cs_ref_ua:.2f} uA, drain below vdd by {s.cs_feed_ua:g} uA "
                   f"on W {s.cs_load_res_w:.2f} L {s.cs_load_res_l:.2f} ({res(s.cs_load_res_w, s.cs_load_res_l) / 1e3:.2f} kohm)"),
    ]
    return "\n".join(f"  {name:15s} {text}" for name, text in rows)


def write_predictions(path, sizes, predictions):
    lines = [
        "# Generated by lna/sizing.py from the gm/ID tables in build/lut. Not to be edited: rerun python3 -m lna.sizing.",
        "# Values are the sizing model's (tables and a small-signal network), not a simulation of the circuit.",
        "# i_core_ma is the beta multiplier's two branches, idd_*_ma the whole supply, margin_*_v the least VDS - VDSAT.",
        "# The crossings (every corner after ff_hot_lowvdd) are predicted only, the design is judged at the first five.",
        SIZES_TAG + " ".join(f"{f.name}={getattr(sizes, f.name):.6g}" for f in fields(sizes)),
        ",".join(HEADER),
    ]
    for corner, figures in predictions.items():
        c = lut.CORNERS[corner]
        for name in PREDICTED:
            lines.append(f"{corner},{c.process},{c.vdd:g},{c.temp:g},{c.passives},{name},{figures[name]:.4f},{unit_of(name)}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_sizes(path):
    """The sizes that a prediction table was made for."""
    for line in Path(path).read_text().splitlines():
        if line.startswith(SIZES_TAG):
            pairs = dict(item.split("=") for item in line[len(SIZES_TAG):].split())
            names = {f.name for f in fields(Sizes)}
            if set(pairs) != names:
                raise ValueError(f"{path}: sizes line does not list the fields of Sizes")
            return Sizes(**{name: float(value) for name, value in pairs.items()})
    raise ValueError(f"{path} has no sizes line")


def read_predictions(path):
    table = {}
    rows = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if not rows or rows[0] != ",".join(HEADER):
        raise ValueError(f"{path}: header is missing")
    for line in rows[1:]:
        fields_ = line.split(",")
        if len(fields_) != len(HEADER):
            raise ValueError(f"{path}: row '{line}' does not have {len(HEADER)} fields")
        corner, _, _, _, _, name, value, _ = fields_
        table.setdefault(corner, {})[name] = float(value)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the noise-cancelling LNA from the gm/ID tables.")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--out", default="lna/prediction.csv")
    parser.add_argument("--shortlist", type=int, default=48)
    parser.add_argument("--explore", action="store_true", help="search the whole design space, not the drawn point")
    args = parser.parse_args(argv)
    try:
        model = Model(args.lut)
    except FileNotFoundError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    space, choices = (Space(), FREE) if args.explore else (DRAWN, Choices())
    chosen, point, count, stage_one, total = design(model, space, choices, size=args.shortlist)
    print(f"evaluated {count} design points in {stage_one:.2f} s; the whole sizing took {total:.1f} s")
    print("CHOSEN POINT")
    print("  " + ", ".join(f"{name} {point[name]:g}" for name in ("x1", "length", "ratio", "drop", "tail_gmid", "tail_margin",
                                                                   "follower_ma", "follower_l", "vx", "out_level", "sink_drop")))
    print("CHOSEN SIZES")
    print(describe(chosen, model))

    predictions = {corner: evaluate(chosen, corner, model) for corner in lut.CORNERS}
    print("PREDICTIONS")
    for group in (lut.DESIGN_CORNERS, [c for c in lut.CORNERS if c not in lut.DESIGN_CORNERS]):
        print("  " + "quantity".ljust(20) + "".join(corner.rjust(22) for corner in group))
        for name in SUMMARY:
            print("  " + name.ljust(20) + "".join(f"{predictions[corner][name]:22.3f}" for corner in group))
    margins, limiting = judge({corner: {k: np.atleast_1d(v) for k, v in predictions[corner].items()}
                               for corner in lut.DESIGN_CORNERS})
    print(f"least margin {float(margins[0]):.3f} of a row's scale, set by {limiting[0]}")
    write_predictions(args.out, chosen, predictions)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
