import argparse
import copy
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

# CORNERS


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float
    passives: str  # typ, high or low, for res_high_po and cap_mim_m3_1 together


CORNERS = {
    "tt": Corner("tt", 1.80, 27.0, "typ"),
    "ss_cold": Corner("ss", 1.62, -40.0, "high"),
    "ss_hot": Corner("ss", 1.62, 85.0, "high"),
    "ff_hot": Corner("ff", 1.98, 85.0, "low"),
    "ff_hot_lowvdd": Corner("ff", 1.62, 85.0, "low"),
    "ss_hot_rlow": Corner("ss", 1.62, 85.0, "low"),
    "ff_cold_rhigh": Corner("ff", 1.98, -40.0, "high"),
    "ff_cold_lowvdd_rhigh": Corner("ff", 1.62, -40.0, "high"),
    "ss_cold_hivdd": Corner("ss", 1.98, -40.0, "high"),
}

# The design is judged at the first five. The crossings pair a process with the other resistor
# corner or supply, and are predicted only, for the measurement to compare against.
DESIGN_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_lowvdd")

# Polarity of each tabulated flavour. Tables hold magnitudes (VGS, VDS, VSB and ID of a PMOS are
# taken source to gate, source to drain, bulk to source and source to drain).
DEVICES = {"nfet_01v8": 1, "pfet_01v8": -1, "nfet_01v8_lvt": 1}

FINGER_W = 2.5  # um, one finger of every tabulated device
DIFFUSION = 0.29  # um, the kit symbols' source and drain extension

# The kit's corner threshold shift (delvto) scales with the instance's total W and W*L, so at ss and
# ff a lone finger does not behave like one finger of a wide device. Each sweep therefore holds a
# 40-finger instance, tabulated per finger, and a lone finger, both with capacitance and noise.
# Devices drawn as repeated single fingers (M1, M2, the switches and their copies) read the lone
# finger. Other widths blend the two linearly in 1/W.
WIDE_FINGERS = 40


@dataclass(frozen=True)
class Grid:
    lengths: tuple = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0)
    vsb: tuple = (0.0, 0.2, 0.4, 0.6, 0.8)
    vgs_step: float = 0.01
    vds_step: float = 0.05
    vmax: float = 2.0
    noise_vgs: tuple = tuple(np.round(np.arange(0.2, 2.0001, 0.05), 3))
    noise_vds: tuple = (0.02,) + tuple(np.round(np.arange(0.1, 2.0001, 0.1), 3))
    noise_freq: tuple = tuple(np.arange(1, 11) * 1e8)


FULL = Grid()

RES_W = (0.69, 1.0, 1.41, 2.0, 2.85, 4.0, 5.73, 8.0, 12.0)
RES_L = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
MIM_SIZES = ((2.0, 2.0), (5.0, 5.0), (10.0, 10.0), (20.0, 20.0), (30.0, 30.0), (10.0, 25.0))
BOLTZMANN = 1.380649e-23


def table_key(corner):
    """Corners that differ only in vdd share one set of simulations."""
    c = CORNERS[corner]
    return f"{c.process}_{c.passives}_{c.temp:g}".replace("-", "m")


# KIT MODELS


def kit_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if match is None:
        raise RuntimeError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def library_lines(corner):
    """Model cards for a corner. The kit pairs its passive corners with typical devices only, so
    the passive parameter files are swapped into the process section here."""
    c = CORNERS[corner]
    if c.passives == "typ":
        return [f".lib {kit_library()} {c.process}"]
    text = "\n".join(_section(kit_library(), c.process))
    if "res_nom" not in text or "cap_nom" not in text:
        raise RuntimeError(f"section {c.process} of the kit library names no passive corner to swap")
    text = text.replace("res_nom", f"res_{c.passives}").replace("cap_nom", f"cap_{c.passives}")
    text = text.replace("res_typical__cap_typical", f"res_{c.passives}__cap_{c.passives}")
    return text.split("\n")


def junctions(width, fingers=1):
    """Junction areas and perimeters of the kit's symbols for a multi-finger instance."""
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"ad={drains * finger * DIFFUSION:.4f} as={sources * finger * DIFFUSION:.4f} "
            f"pd={2 * drains * (finger + DIFFUSION):.4f} ps={2 * sources * (finger + DIFFUSION):.4f} "
            f"nrd={DIFFUSION / width:.6f} nrs={DIFFUSION / width:.6f}")


# DECKS


def mos_deck(device, corner, grid):
    sign = DEVICES[device]
    c = CORNERS[corner]
    lines = [f"* gm/ID sweeps of {device}, one finger, {c.process} at {c.temp:g} C"]
    lines += library_lines(corner)
    lines += [f".temp {c.temp:g}", "vg g 0 dc 0 ac 1", "vd d 0 dc 0"]
    units = []
    for i, length in enumerate(grid.lengths):
        for j, vsb in enumerate(grid.vsb):
            k = len(units)
            units.append((i, j, k))
            # Source sits vsb away from the grounded bulk. Gate and drain follow it through unity VCVS.
            lines += [
                f"vs{k} s{k} 0 {sign * vsb:g}",
                f"eg{k} g{k} s{k} g 0 1",
                f"ed{k} d{k} s{k} d 0 1",
                f"vm{k} d{k} n{k} 0",
                f"vmu{k} d{k} nu{k} 0",
                f"x{k} n{k} g{k} s{k} 0 sky130_fd_pr__{device} L={length:g} W={FINGER_W * WIDE_FINGERS:g} "
                f"nf={WIDE_FINGERS} {junctions(FINGER_W * WIDE_FINGERS, WIDE_FINGERS)}",
                f"xu{k} nu{k} g{k} s{k} 0 sky130_fd_pr__{device} L={length:g} W={FINGER_W:g} nf=1 {junctions(FINGER_W)}",
                f"hm{k} o{k} o{k + 1} vm{k} 1",
                f"hmu{k} p{k} p{k + 1} vmu{k} 1",
            ]
    lines.append(f"vo o{len(units)} p0 0")
    lines.append(f"vp p{len(units)} 0 0")

    # Drain noise of every unit flows only through its own sense source, so one .noise run at the
    # summed output gives each unit's spectrum as its own contribution. The lone fingers have their
    # own chain (p), stacked under the first, so v(o0) carries both.
    lines += [".control", "set wr_singlescale", "set appendwrite"]
    noise_vectors = " ".join(f"onoise.m.{prefix}{k}.msky130_fd_pr__{device} onoise.m.{prefix}{k}.msky130_fd_pr__{device}.1overf"
                             for prefix in ("x", "xu") for _, _, k in units)
    count = len(grid.noise_freq)
    for vds in grid.noise_vds:
        for vgs in grid.noise_vgs:
            lines += [
                f"alter vg dc={sign * vgs:.4f}",
                f"alter vd dc={sign * vds:.4f}",
                f"noise v(o0) vg lin {count} {grid.noise_freq[0]:g} {grid.noise_freq[-1]:g} 1",
                "setplot noise1",
                f"wrdata noise.dat {noise_vectors}",
                "destroy all",
            ]
    lines += ["alter vg dc=0", "alter vd dc=0", "save v(g) v(d)"]
    for _, _, k in units:
        name = f"@m.x{k}.msky130_fd_pr__{device}"
        lines.append("save " + " ".join(f"{name}[{q}]" for q in OP_QUANTITIES))
        name = f"@m.xu{k}.msky130_fd_pr__{device}"
        lines.append("save " + " ".join(f"{name}[{q}]" for q in OP_QUANTITIES))
    lines += [
        f"dc vg 0 {sign * grid.vmax:g} {sign * grid.vgs_step:g} vd 0 {sign * grid.vmax:g} {sign * grid.vds_step:g}",
        "write dc.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", units


OP_QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd", "css",
                 "csb", "cgso", "cgdo", "capbd", "capbs", "vgs", "vds", "vbs", "vth", "vdsat")
# Intrinsic capacitance matrix, dQ(row)/dV(column), non-reciprocal; the bulk row follows from the others.
MATRIX = tuple(f"{row}{column}" for row in "gds" for column in "gdsb")


def passive_deck(corner):
    c = CORNERS[corner]
    lines = [f"* res_high_po and cap_mim_m3_1 at {c.process}, {c.temp:g} C, passives {c.passives}"]
    lines += library_lines(corner)
    lines += [f".temp {c.temp:g}"]
    prints = []
    k = 0
    for w in RES_W:
        for length in RES_L:
            lines += [f"vr{k} r{k} 0 dc 0.1", f"xr{k} r{k} 0 0 sky130_fd_pr__res_high_po W={w:g} L={length:g}",
                      f"vq{k} q{k} 0 dc 0 ac 1", f"xq{k} q{k} q{k} 0 sky130_fd_pr__res_high_po W={w:g} L={length:g}"]
            k += 1
    for m, (w, length) in enumerate(MIM_SIZES):
        lines += [f"vc{m} c{m} 0 dc 0 ac 1", f"xc{m} c{m} 0 sky130_fd_pr__cap_mim_m3_1 W={w:g} L={length:g}"]
    lines += ["inr 0 nr dc 0 ac 1", "xnr nr 0 0 sky130_fd_pr__res_high_po W=1 L=10"]
    lines += [".control", "set numdgt=12", "op"]
    lines += [f"print {0.1:g}/abs(i(vr{i}))" for i in range(k)]
    lines += ["ac lin 1 1e6 1e6"]
    prints += [f"print abs(imag(i(vq{i})))/(2*pi*1e6)" for i in range(k)]
    prints += [f"print abs(imag(i(vc{m})))/(2*pi*1e6)" for m in range(len(MIM_SIZES))]
    prints += ["print abs(v(nr))", "noise v(nr) inr lin 1 1e6 1e6", "setplot noise1", "print onoise_spectrum"]
    lines += prints + [".endc", ".end"]
    return "\n".join(lines) + "\n", k


# RUNNING NGSPICE


def run_ngspice(folder, deck, log_name="run.log", timeout=900):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    for stale in ("noise.dat", "dc.raw"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|timestep too small|"
                        r"unable to open|undefined parameter", line, re.I)]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {(bad or [f'exit {result.returncode}'])[0]}")
    return log


def read_raw(path):
    """Real-valued binary raw file of one plot, as a dict of arrays."""
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RuntimeError(f"{path} is not a binary raw file")
    header = blob[:marker].decode()
    variables = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    if "complex" in re.search(r"Flags:\s*(.*)", header)[1]:
        raise RuntimeError(f"{path} holds complex data")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", header.split("\nVariables:")[1], re.M)
    if len(names) != variables:
        raise RuntimeError(f"{path}: header lists {len(names)} of {variables} variables")
    data = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if data.size != variables * points:
        raise RuntimeError(f"{path} is truncated: {data.size} of {variables * points} values")
    data = data.reshape(points, variables)
    clean = [re.sub(r"^[iv]\((@.*)\)$", r"\1", name) for name in names]
    return dict(zip(clean, data.T))


# TABLE BUILDING


def build_mos(device, corner, folder, grid):
    deck, units = mos_deck(device, corner, grid)
    run_ngspice(folder, deck)
    sign = DEVICES[device]
    raw = read_raw(folder / "dc.raw")
    vgs_axis = np.round(np.arange(0, grid.vmax + grid.vgs_step / 2, grid.vgs_step), 6)
    vds_axis = np.round(np.arange(0, grid.vmax + grid.vds_step / 2, grid.vds_step), 6)
    shape = (len(vds_axis), len(vgs_axis))
    if raw["v(g)"].size != shape[0] * shape[1]:
        raise RuntimeError(f"{device} {corner}: sweep has {raw['v(g)'].size} points, expected {shape[0] * shape[1]}")
    if not (np.allclose(sign * raw["v(g)"].reshape(shape)[0], vgs_axis, atol=1e-9)
            and np.allclose(sign * raw["v(d)"].reshape(shape)[:, 0], vds_axis, atol=1e-9)):
        raise RuntimeError(f"{device} {corner}: sweep order is not vgs inside vds")

    full = (len(grid.lengths), len(grid.vsb)) + shape
    vgs_grid = vgs_axis[None, None, None, :]
    vds_grid = vds_axis[None, None, :, None]

    def collect(prefix, quantities):
        op = {q: np.zeros(full) for q in quantities}
        for i, j, k in units:
            name = f"@m.{prefix}{k}.msky130_fd_pr__{device}"
            for q in quantities:
                op[q][i, j] = raw[f"{name}[{q}]"].reshape(shape)
        return op

    def terminal(op, fingers):
        """Per-finger terminal conductances. Series source and drain resistance come from the drop
        between the terminal bias and the model's internal one."""
        current = np.abs(op["id"])
        source_drop = vgs_grid - np.abs(op["vgs"])
        drain_drop = vds_grid - np.abs(op["vds"]) - source_drop
        strong = current > 0.2 * current.max()
        source_res = float(np.median(source_drop[strong] / current[strong]))
        drain_res = float(np.median(drain_drop[strong] / current[strong]))
        gm, gds, gmb = np.abs(op["gm"]), np.abs(op["gds"]), np.abs(op["gmbs"])
        degeneration = 1 + (gm + gds + gmb) * source_res + gds * drain_res
        return {"id": current / fingers, "gm": gm / degeneration / fingers, "gds": gds / degeneration / fingers,
                "gmb": gmb / degeneration / fingers, "vth": np.abs(op["vth"]), "vdsat": np.abs(op["vdsat"])}, source_res

    def per_finger(op, fingers):
        values, res = terminal(op, fingers)
        n = fingers
        values.update({
            "cgg": (op["cgg"] + op["cgso"] + op["cgdo"]) / n,
            "cgs": (op["cgso"] - op["cgs"]) / n,
            "cgd": (op["cgdo"] - op["cgd"]) / n,
            "cdd": (op["cdd"] + op["cgdo"] + op["capbd"]) / n,
            "css": (op["css"] + op["cgso"] + op["capbs"]) / n,
            "cdb": op["capbd"] / n,
            "csb": op["capbs"] / n,
            "cgso": op["cgso"] / n,
            "cgdo": op["cgdo"] / n,
        })
        values.update({f"c_{pair}": op[f"c{pair}"] / n for pair in MATRIX})
        return values, res

    tables, source_res = per_finger(collect("x", OP_QUANTITIES), WIDE_FINGERS)
    single, _ = per_finger(collect("xu", OP_QUANTITIES), 1)

    noise = np.loadtxt(folder / "noise.dat", ndmin=2)
    count = len(grid.noise_freq)
    runs = len(grid.noise_vds) * len(grid.noise_vgs)
    columns = 1 + 4 * len(units)
    if noise.shape != (runs * count, columns):
        raise RuntimeError(f"{device} {corner}: noise.dat has shape {noise.shape}, expected {(runs * count, columns)}")
    if not np.allclose(noise[:count, 0], grid.noise_freq, rtol=1e-9):
        raise RuntimeError(f"{device} {corner}: noise frequencies do not match the grid")
    noise = noise[:, 1:].reshape(len(grid.noise_vds), len(grid.noise_vgs), count, 2, len(units), 2)
    shape = (len(grid.lengths), len(grid.vsb), len(grid.noise_vds), len(grid.noise_vgs), count)
    for chain, (target, fingers) in enumerate(((tables, WIDE_FINGERS), (single, 1))):
        target["sid"], target["sfl"] = np.zeros(shape), np.zeros(shape)
        for i, j, k in units:
            target["sid"][i, j] = noise[:, :, :, chain, k, 0] ** 2 / fingers
            target["sfl"][i, j] = noise[:, :, :, chain, k, 1] ** 2 / fingers

    # The raw sweeps are large and are not needed once the tables hold them.
    (folder / "dc.raw").unlink()
    (folder / "noise.dat").unlink()

    arrays = {q: value.astype(np.float32) for q, value in tables.items()}
    arrays.update({f"single_{q}": value.astype(np.float32) for q, value in single.items()})
    return dict(arrays, length=np.array(grid.lengths), vsb=np.array(grid.vsb), vds=vds_axis, vgs=vgs_axis,
                noise_vds=np.array(grid.noise_vds), noise_vgs=np.array(grid.noise_vgs), freq=np.array(grid.noise_freq),
                source_res=source_res * WIDE_FINGERS, finger_w=FINGER_W, fingers=WIDE_FINGERS,
                temp=CORNERS[corner].temp, device=device, polarity=DEVICES[device])


def build_passives(corner, folder):
    deck, count = passive_deck(corner)
    log = run_ngspice(folder, deck)
    values = [float(v) for v in re.findall(r"^\S+\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)]
    expected = 2 * count + len(MIM_SIZES) + 2
    if len(values) != expected:
        raise RuntimeError(f"passives {corner}: read {len(values)} of {expected} printed values")
    resistance = np.array(values[:count]).reshape(len(RES_W), len(RES_L))
    res_cap = np.array(values[count:2 * count]).reshape(len(RES_W), len(RES_L))
    mim = np.array(values[2 * count:2 * count + len(MIM_SIZES)])
    noise_r, noise_v = values[-2], values[-1]

    width, length = np.meshgrid(RES_W, RES_L, indexing="ij")

    def model(p, w, l):
        return p[0] / (w + p[1]) + p[2] * (l + p[3]) / (w + p[4])

    fit = least_squares(lambda p: (model(p, width, length) / resistance - 1).ravel(), x0=[350, 0.15, 320, 0.25, 0.0])
    error = float(np.max(np.abs(fit.fun)))
    if error > 2e-4:
        raise RuntimeError(f"passives {corner}: res_high_po fit is off by {error:.2e}")
    cap_design = np.column_stack([np.ones(width.size), width.ravel(), length.ravel(), (width * length).ravel()])
    cap_coeff = np.linalg.lstsq(cap_design, res_cap.ravel(), rcond=None)[0]

    sizes = np.array(MIM_SIZES)
    mim_fit = least_squares(lambda p: p[0] * 1e-15 * (sizes[:, 0] + p[1]) * (sizes[:, 1] + p[1]) / mim - 1, x0=[2.0, 0.15])
    if np.max(np.abs(mim_fit.fun)) > 1e-5:
        raise RuntimeError(f"passives {corner}: MIM fit is off by {np.max(np.abs(mim_fit.fun)):.2e}")
    kelvin = CORNERS[corner].temp + 273.15
    return dict(res_w=np.array(RES_W), res_l=np.array(RES_L), resistance=resistance, res_fit=fit.x,
                res_fit_error=error, res_cap=res_cap, res_cap_coeff=cap_coeff,
                mim_sizes=sizes, mim=mim, mim_density=mim_fit.x[0] * 1e-15, mim_dw=mim_fit.x[1],
                res_noise_ratio=noise_v ** 2 / (4 * BOLTZMANN * kelvin * noise_r), temp=CORNERS[corner].temp)


def build(out, jobs=3, devices=tuple(DEVICES), corners=tuple(CORNERS), grid=FULL, passives=True, log=print):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    keys = {}
    for corner in corners:
        keys.setdefault(table_key(corner), []).append(corner)
    work = [("mos", device, members) for device in devices for members in keys.values()]
    if passives:
        work += [("passives", None, members) for members in keys.values()]
    started = time.time()

    def one(item):
        kind, device, members = item
        first = members[0]
        name = f"{device}_{table_key(first)}" if kind == "mos" else f"passives_{table_key(first)}"
        begin = time.time()
        data = build_mos(device, first, out / "run" / name, grid) if kind == "mos" else build_passives(first, out / "run" / name)
        for corner in members:
            target = out / (f"{device}_{corner}.npz" if kind == "mos" else f"passives_{corner}.npz")
            np.savez_compressed(target, corner=corner, vdd=CORNERS[corner].vdd, **data)
        log(f"  {name:28s} {time.time() - begin:5.1f} s -> {', '.join(members)}")
        return name

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        list(pool.map(one, work))
    return time.time() - started


# LOOKUP


def _linear(axis, x):
    x = np.clip(x, axis[0], axis[-1])
    i = np.clip(np.searchsorted(axis, x, side="right") - 1, 0, len(axis) - 2)
    t = (x - axis[i]) / (axis[i + 1] - axis[i])
    return np.stack([i, i + 1]), np.stack([1 - t, t])


def _cubic(axis, x):
    """Four-point Lagrange weights on a uniform axis, linear in the end intervals."""
    n = len(axis)
    if n < 4:
        return _linear(axis, x)
    x = np.clip(x, axis[0], axis[-1])
    step = axis[1] - axis[0]
    i = np.clip(np.floor((x - axis[0]) / step + 1e-9).astype(int), 0, n - 2)
    t = (x - axis[i]) / step
    inner = (i >= 1) & (i <= n - 3)
    weights = np.stack([
        np.where(inner, -t * (t - 1) * (t - 2) / 6, 0.0),
        np.where(inner, (t + 1) * (t - 1) * (t - 2) / 2, 1 - t),
        np.where(inner, -(t + 1) * t * (t - 2) / 2, t),
        np.where(inner, (t + 1) * t * (t - 1) / 6, 0.0),
    ])
    index = np.clip(i[None, :] + np.array([-1, 0, 1, 2])[:, None], 0, n - 1)
    return index, weights


LOG_QUANTITIES = {"id", "sid", "sfl"}
FLOOR = 1e-30


class Point:
    """Interpolation weights for a set of bias points, reused for every quantity."""

    def __init__(self, table, length, vgs, vds, vsb, width=None):
        self.table = table
        self.blend = None if width is None else table.blend(width)
        length, vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (length, vgs, vds, vsb)))
        if self.blend is not None:
            self.blend = np.broadcast_to(self.blend, length.shape).ravel()
        self.shape = length.shape
        self.coords = [v.ravel() for v in (length, vsb, vds, vgs)]
        self._dc = self._weights((table.length, table.vsb, table.vds, table.vgs), cubic=(False, True, True, True))
        self._noise = None
        self._cache = {}

    def _weights(self, axes, cubic):
        flat, weight = None, None
        for axis, x, smooth in zip(axes, self.coords, cubic):
            index, w = (_cubic if smooth else _linear)(axis, x)
            if flat is None:
                flat, weight = index, w
            else:
                flat = (flat[:, None, :] * len(axis) + index[None, :, :]).reshape(-1, index.shape[1])
                weight = (weight[:, None, :] * w[None, :, :]).reshape(-1, w.shape[1])
        return flat, weight

    def _interpolate(self, values, combos):
        flat, weight = combos
        picked = values[flat]
        weight = weight.reshape(weight.shape + (1,) * (picked.ndim - 2))
        return np.sum(weight * picked, axis=0)

    def __getitem__(self, name):
        if name not in self._cache:
            values = self.table.flat(name)
            log = name in LOG_QUANTITIES
            if name in ("sid", "sfl"):
                if self._noise is None:
                    t = self.table
                    self._noise = self._weights((t.length, t.vsb, t.noise_vds, t.noise_vgs), cubic=(False,) * 4)
                value = self._interpolate(values, self._noise)
                if self.blend is not None:
                    single = self._interpolate(self.table.flat("single_" + name), self._noise)
                    value = value + self.blend[:, None] * (single - value)
                value = (np.exp(value) if log else value).reshape(*self.shape, -1)
            else:
                value = self._interpolate(values, self._dc)
                if self.blend is not None:
                    value = value + self.blend * (self._interpolate(self.table.flat("single_" + name), self._dc) - value)
                value = (np.exp(value) if log else value).reshape(self.shape)
            self._cache[name] = value
        return self._cache[name]


class Table:
    """gm/ID table of one flavour at one corner. Values are for one finger of FINGER_W."""

    def __init__(self, path):
        path = Path(path)
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; build the tables with python3 -m lna.lut")
        with np.load(path) as stored:
            self.data = {key: stored[key] for key in stored.files}
        for axis in ("length", "vsb", "vds", "vgs", "noise_vds", "noise_vgs", "freq"):
            setattr(self, axis, self.data[axis].astype(float))
        self.device = str(self.data["device"])
        self.corner = str(self.data["corner"])
        self.temp = float(self.data["temp"])
        self.fingers = int(self.data["fingers"])
        self.path = path
        self.width = None
        self._flat = {}

    def lone(self):
        """The same table read as one lone finger, for devices drawn as repeated single fingers."""
        view = copy.copy(self)
        view.width = FINGER_W
        return view

    def flat(self, name):
        """A quantity flattened over the four bias axes, as logarithms where it spans decades."""
        if name not in self._flat:
            data = self.data[name]
            data = data.reshape(-1, *data.shape[4:])
            if name.replace("single_", "") in LOG_QUANTITIES:
                data = np.log(np.maximum(data.astype(float), FLOOR))
            self._flat[name] = data
        return self._flat[name]

    def blend(self, width):
        """Weight of the lone-finger table for an instance of a given total width (um)."""
        wide = FINGER_W * self.fingers
        inverse = (1 / np.asarray(width, dtype=float) - 1 / wide) / (1 / FINGER_W - 1 / wide)
        return np.clip(inverse, -FINGER_W / wide / (1 - FINGER_W / wide), 1.0)

    def at(self, length, vgs, vds, vsb=0.0, width=None):
        """Per-finger values. width (um) is the instance's total width; None takes the table's own."""
        return Point(self, length, vgs, vds, vsb, self.width if width is None else width)

    def __call__(self, name, length, vgs, vds, vsb=0.0, width=None):
        return self.at(length, vgs, vds, vsb, width)[name]

    def noise(self, length, vgs, vds, vsb, frequency, name="sid"):
        """Drain noise current density (A^2/Hz) of one finger at the tabulated frequency nearest to each asked."""
        values = self.at(length, vgs, vds, vsb)[name]
        index = np.abs(self.freq[:, None] - np.atleast_1d(frequency)[None, :]).argmin(axis=0)
        if np.any(np.abs(self.freq[index] - np.atleast_1d(frequency)) > 1e-6 * np.atleast_1d(frequency)):
            raise ValueError(f"noise is tabulated at {self.freq} Hz only")
        return values[..., index]

    def vgs_for_current(self, current, length, vds, vsb=0.0, vds_follows_vgs=0.0, vsb_follows_vgs=0.0, width=None):
        """VGS that gives a finger current. Drain and source may follow the gate: VDS = vds + a * VGS
        and VSB = vsb + b * VGS (a = 1 for a diode, b = -1 for a source that sits a fixed voltage
        below the gate). The current must rise with VGS. A 25 mV scan brackets the root, log-linear
        interpolation starts Newton steps on gm. width, if given, is one number for all points."""
        current, length, vds, vsb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (current, length, vds, vsb)))
        scan = np.linspace(0.0, self.vgs[-1], 81)
        shape = current.shape + (1,)
        gates = scan.reshape((1,) * current.ndim + (-1,))
        flowing = self("id", length.reshape(shape), gates, vds.reshape(shape) + vds_follows_vgs * gates,
                       vsb.reshape(shape) + vsb_follows_vgs * gates, width)
        above = flowing > current[..., None]
        index = np.clip(np.argmax(above, axis=-1), 1, len(scan) - 1)
        index = np.where(above.any(axis=-1), index, len(scan) - 1)
        low = np.take_along_axis(flowing, (index - 1)[..., None], -1)[..., 0]
        high = np.take_along_axis(flowing, index[..., None], -1)[..., 0]
        span = np.log(np.maximum(high, FLOOR)) - np.log(np.maximum(low, FLOOR))
        t = np.clip((np.log(np.maximum(current, FLOOR)) - np.log(np.maximum(low, FLOOR))) / np.where(span > 0, span, 1), 0, 1)
        vgs = scan[index - 1] + t * (scan[1] - scan[0])
        for _ in range(3):
            point = self.at(length, vgs, vds + vds_follows_vgs * vgs, vsb + vsb_follows_vgs * vgs, width)
            slope = point["gm"] + vds_follows_vgs * point["gds"] - vsb_follows_vgs * point["gmb"]
            step = (current - point["id"]) / np.maximum(slope, 1e-12)
            vgs = np.clip(vgs + np.clip(step, -0.05, 0.05), 0.0, self.vgs[-1])
        return vgs

    def vgs_for_gmid(self, gmid, length, vds, vsb=0.0, lowest=0.25):
        """VGS at which gm/ID falls to a target, on the branch above weak inversion."""
        gmid = np.asarray(gmid, dtype=float)
        low = np.full(np.broadcast(gmid, length, vds, vsb).shape, lowest)
        high = np.full_like(low, self.vgs[-1])
        for _ in range(30):
            middle = (low + high) / 2
            point = self.at(length, middle, vds, vsb)
            over = point["gm"] / np.maximum(point["id"], FLOOR) > gmid
            low = np.where(over, middle, low)
            high = np.where(over, high, middle)
        return (low + high) / 2


class Passives:
    """res_high_po and cap_mim_m3_1 at one corner, fitted to the kit's own simulation."""

    def __init__(self, path):
        path = Path(path)
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; build the tables with python3 -m lna.lut")
        with np.load(path) as stored:
            self.data = {key: stored[key] for key in stored.files}
        self.fit = self.data["res_fit"].astype(float)
        self.temp = float(self.data["temp"])
        self.mim_density = float(self.data["mim_density"])
        self.mim_dw = float(self.data["mim_dw"])
        self.noise_ratio = float(self.data["res_noise_ratio"])

    def resistance(self, width, length):
        width, length = np.asarray(width, dtype=float), np.asarray(length, dtype=float)
        if np.any(width < RES_W[0] - 1e-9):
            raise ValueError(f"res_high_po is fitted for W from {RES_W[0]} um")
        p = self.fit
        return p[0] / (width + p[1]) + p[2] * (length + p[3]) / (width + p[4])

    def length_for(self, resistance, width):
        p = self.fit
        return (np.asarray(resistance) - p[0] / (width + p[1])) * (width + p[4]) / p[2] - p[3]

    def sheet(self):
        """Body sheet resistance (ohm/sq) and head resistance of a 1 um wide end (ohm)."""
        p = self.fit
        return p[2], p[0] / (1 + p[1])

    def resistor_cap(self, width, length):
        c = self.data["res_cap_coeff"]
        return c[0] + c[1] * width + c[2] * length + c[3] * width * length

    def mim(self, width, length):
        return self.mim_density * (np.asarray(width) + self.mim_dw) * (np.asarray(length) + self.mim_dw)

    def mim_side_for(self, capacitance):
        return np.sqrt(np.asarray(capacitance) / self.mim_density) - self.mim_dw


def load(folder, corners=tuple(CORNERS), devices=tuple(DEVICES)):
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing; build the tables with python3 -m lna.lut")
    tables = {device: {corner: Table(folder / f"{device}_{corner}.npz") for corner in corners} for device in devices}
    passives = {corner: Passives(folder / f"passives_{corner}.npz") for corner in corners}
    return tables, passives


# COMMAND


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build gm/ID tables of the SKY130 devices from ngspice sweeps.")
    parser.add_argument("--out", default="build/lut")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corners", nargs="*", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--devices", nargs="*", default=list(DEVICES), choices=list(DEVICES))
    args = parser.parse_args(argv)
    print(f"building {len(args.devices)} devices at {len(args.corners)} corners into {args.out} with {args.jobs} workers")
    try:
        elapsed = build(args.out, jobs=args.jobs, devices=tuple(args.devices), corners=tuple(args.corners))
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    tables, passives = load(args.out, tuple(args.corners), tuple(args.devices))
    for corner in args.corners:
        sheet, head = passives[corner].sheet()
        print(f"  {corner:14s} res_high_po {sheet:6.1f} ohm/sq, head {head:6.1f} ohm at W 1 um, "
              f"W 5 L 2 is {float(passives[corner].resistance(5, 2)):6.1f} ohm, MIM {passives[corner].mim_density * 1e15:.3f} fF/um2, "
              f"resistor noise {passives[corner].noise_ratio:.3f} of 4kTR")
    print(f"lut done in {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
