import argparse
import csv
import dataclasses
import json
import re
import sys
import tomllib
from pathlib import Path

from . import measure
from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "lna.toml"
PENDING = ROOT / "signoff" / "pending"
TYPICAL = "tt"
MODEL_BENCH = "model"
ENABLE_BENCH = "enable"
SETTLE_ROW = "bias_settle"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
RANGES = {"hg": "HG", "lg": "LG", "r3": "R3"}
NOISE_SPOTS = {"100m": "100 MHz", "500m": "500 MHz", "1g": "1 GHz"}
PINS = {"vx": "in", "voutp": "outp", "voutn": "outn"}
DECIMALS = {"dB": 2, "dBm": 1, "V": 3, "mA": 2, "us": 2, "ohm": 1, "deg": 1, "": 3}

# branch, its currents in supply.dat, budget in mA
BRANCHES = (("CG stage", ("i_m1",), 2.0),
            ("CS stage", ("i_m2",), 3.0),
            ("Followers", ("i_sfp", "i_sfn"), 1.0))
BIAS_BUDGET_MA = 0.2


class DatasheetError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Figure:
    where: str
    corner: str
    value: float


# CONFIGURATION

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path):
    """Corners and rows of a configuration, those of its included files first as signoff merges them."""
    config = read_toml(path)
    included = config.get("include", [])
    corners, rows = [], []
    for other in [included] if isinstance(included, str) else included:
        part_corners, part_rows = read_config(ROOT / other)
        corners += part_corners
        rows += part_rows
    corners += config.get("corner", [])
    rows += config.get("spec", [])

    # a corner named again may only add its files, so the first entry holds its conditions
    merged = {}
    for corner in corners:
        merged.setdefault(corner["name"], corner)
    return list(merged.values()), rows


def typical_corner(corners):
    for corner in corners:
        if corner.get("process") == TYPICAL:
            return corner
    raise DatasheetError(f"the configuration has no corner of process {TYPICAL}")


def row_corners(row, corners):
    names = [corner["name"] for corner in corners]
    if "corners" in row:
        if unknown := [name for name in row["corners"] if name not in names]:
            raise DatasheetError(f"row {row['name']} names the unknown corner {', '.join(unknown)}")
        return list(row["corners"])
    if row.get("samples"):
        return [typical_corner(corners)["name"]]
    return names


def read_pending(path, config_name):
    """Reason of each open row of this configuration, by row name pattern."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    open_rows = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        name, _, rest = key.partition(":")
        check, _, item = rest.partition(":")
        if name == config_name and check == "spec" and item:
            open_rows[item] = reason.strip()
    return open_rows


def pending_reason(open_rows, name):
    for pattern, reason in open_rows.items():
        if re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name):
            return reason
    return ""


# RUN FOLDER

def read_values(run, rows, corners):
    """Figures of each row from the run's values.csv, every line checked against its row."""
    path = Path(run, "spec", "values.csv")
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    known = {row["name"]: row for row in rows}
    figures = {}
    with path.open(newline="") as stream:
        lines = csv.reader(stream)
        header = next(lines, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: line 1: header {header}, expected {VALUES_HEADER}")
        for number, fields in enumerate(lines, start=2):
            prefix = f"{path}: line {number}: "
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{prefix}{len(fields)} fields, expected {len(VALUES_HEADER)}")
            name, place, text, unit, netlist = fields
            if name not in known:
                raise DatasheetError(f"{prefix}row {name!r} is in no row of the configuration")
            row = known[name]
            corner = place.split(" ")[0]
            if corner not in row_corners(row, corners):
                raise DatasheetError(f"{prefix}{name} at {place!r}, which is not one of its corners")
            if unit != row.get("unit", ""):
                raise DatasheetError(f"{prefix}{name} in {unit!r}, its row says {row.get('unit', '')!r}")
            if netlist not in NETLISTS:
                raise DatasheetError(f"{prefix}netlist {netlist!r}, expected one of {', '.join(NETLISTS)}")
            try:
                value = measure.number(text, f"{name} at {place}")
            except MeasureError as error:
                raise DatasheetError(f"{prefix}{error}") from None
            figures.setdefault(name, []).append(Figure(place, corner, value))
    return figures


def run_folder(run, bench, where):
    """A run's own folder, named as signoff names it."""
    return Path(run, "spec", bench, re.sub(r"[^\w.+-]", "_", where))


def netlist_view(folder):
    """What a run simulated, from the cells that its netlist holds as extracted."""
    path = Path(folder, "cells.spice")
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    extracted = re.findall(r"(?m)^\* (\w+), extracted by ", path.read_text(errors="replace"))
    return f"{', '.join(extracted)} extracted" if extracted else "schematic"


def printed(path, names):
    """Figures that a run printed as 'name = number', each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = re.match(r"\s*(\w+)\s*=(.*)", line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise DatasheetError(f"{path}: line {number}: {name} printed twice")
        try:
            found[name] = measure.number(match[2].strip(), name)
        except MeasureError as error:
            raise DatasheetError(f"{path}: line {number}: {error}") from None
    if missing := [name for name in names if name not in found]:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return found


# LIMITS

def margin(row, value):
    """Distance inside the nearer limit, negative outside."""
    return min([sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row], default=0.0)


def worst(row, figures):
    return min(figures, key=lambda figure: margin(row, figure.value))


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "none"


def plain(text):
    """Text with the characters of RST inline markup escaped."""
    return re.sub(r"_(?!\w)", r"\_", re.sub(r"([\\*`|])", r"\\\1", text))


def number_text(value, unit):
    if unit not in DECIMALS:
        return f"{value:.4g}"

    # A figure under ten counts of its last decimal, such as a model error of 0.002 dB, keeps two digits
    digits = DECIMALS[unit]
    if 0 < abs(value) < 10 ** (1 - digits):
        return f"{value:.2g}"
    return f"{value:.{digits}f}"


# TABLES

def list_table(title, headings, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [headings, *lines]:
        for index, cell in enumerate(cells):
            text.append(f"   {'*' if index == 0 else ' '} -" + f" {cell}" * bool(cell))
    return text + [""]


def spec_table(run, name, rows, corners, figures, open_rows):
    names = [corner["name"] for corner in corners]
    lines, notes, several = [], [], False
    for row in rows:
        found = figures.get(row["name"], [])
        unit = row.get("unit", "")
        wanted = row_corners(row, corners)
        reason = pending_reason(open_rows, row["name"])
        cells = [f"``{row['name']}``", plain(row.get("about", "")), limit_text(row), unit]
        if found:
            if missing := [corner for corner in wanted if corner not in {figure.corner for figure in found}]:
                raise DatasheetError(f"{Path(run, 'spec', 'values.csv')}: row {row['name']} has no value at "
                                     f"{', '.join(missing)}")
            for corner in names:
                here = [figure for figure in found if figure.corner == corner]
                several |= len(here) > 1
                cells.append(number_text(worst(row, here).value, unit) if here else "")
            least = worst(row, found)
            status = "met" if margin(row, least.value) >= 0 else "missed"
            cells += [least.where, status, row_view(run, row, found)]
        else:
            cells += [""] * len(names) + ["", "not run", ""]
        if row.get("stretch"):
            cells[-2] += " (stretch)"
        if reason:
            cells[-2] += ", open"
            notes.append(f"- ``{row['name']}``: {plain(reason)}")
        lines.append(cells)

    headings = ["Row", "About", "Limit", "Unit", *names, "Worst", "Status", "View"]
    text = list_table(f"Specification rows, run {name}", headings, lines)
    if several:
        text += ["A row with mismatch samples shows its worst sample at each corner.", ""]
    if notes:
        text += ["These rows are open on the project's list of open items:", "", *notes, ""]
    return text


def row_view(run, row, figures):
    bench = row["figure"].split(".")[0]
    if bench == MODEL_BENCH:
        return "model"
    views = {netlist_view(run_folder(run, bench, figure.where)) for figure in figures}
    if len(views) > 1:
        raise DatasheetError(f"row {row['name']} ran on different netlists: {', '.join(sorted(views))}")
    return views.pop()


def branch_currents(run, vdd):
    """Final current of each branch in mA, from the supply transient at typical."""
    folder = Path(run, "spec", "supply", TYPICAL)
    table = measure.read_table(folder / "supply.dat", measure.TRANSIENT_COLUMNS, measure.CURRENT_NAME)
    needed = [current for _, names, _ in BRANCHES for current in names]
    if missing := [current for current in needed if current not in table]:
        raise DatasheetError(f"{table.path}: no column {', '.join(missing)}")
    start = measure.enable_edge(table, vdd)
    stop = table["time"][-1]
    if (table["v_hg"][table["time"] >= start] < 0.5 * vdd).any():
        raise DatasheetError(f"{table.path}: hg is not high over the whole run after en rises")
    where = f"{table.path}: "
    finals = {current: 1e3 * measure.final_value(table, current, start, stop, where) for current in needed}
    total = 1e3 * measure.supply_final(table, start, stop, where)
    currents = [(branch, sum(finals[current] for current in names), budget) for branch, names, budget in BRANCHES]
    currents.append(("Bias", total - sum(current for _, current, _ in currents), BIAS_BUDGET_MA))
    currents.append(("Total", total, sum(budget for _, _, budget in currents)))
    return currents, netlist_view(folder)


def current_table(run, name, vdd):
    currents, view = branch_currents(run, vdd)
    lines = [[branch, number_text(current, "mA"), number_text(budget, "mA"), number_text(current - budget, "mA")]
             for branch, current, budget in currents]
    title = f"Branch currents at {TYPICAL} in high gain, run {name}, {view}"
    return list_table(title, ["Branch", "Current, mA", "Budget, mA", "Excess, mA"], lines)


def model_figures(run, corners, names):
    """Printed figures of the model bench at each corner, and the view of its transistor circuit."""
    figures, views = {}, set()
    for corner in corners:
        folder = run_folder(run, MODEL_BENCH, corner["name"])
        figures[corner["name"]] = printed(folder / "command.log", names)
        views.add(netlist_view(folder))
    if len(views) > 1:
        raise DatasheetError(f"the model bench ran on different netlists: {', '.join(sorted(views))}")
    return figures, views.pop()


def level_table(run, name, corners):
    names = [f"{pin}_{gain_range}_v" for gain_range in RANGES for pin in PINS]
    figures, view = model_figures(run, corners, names)
    headings = ["Corner", *(f"{label}, {RANGES[gain_range]}" for gain_range in RANGES for label in PINS.values())]
    lines = [[corner, *(number_text(values[figure], "V") for figure in names)] for corner, values in figures.items()]
    return list_table(f"DC levels (V), run {name}, {view}", headings, lines)


def settle_figures(run, rows, corners, figures):
    row = next((row for row in rows if row["name"] == SETTLE_ROW), None)
    if row is None:
        raise DatasheetError(f"the configuration has no row {SETTLE_ROW}")
    found = {figure.corner: figure.value for figure in figures.get(SETTLE_ROW, [])}
    if missing := [corner["name"] for corner in corners if corner["name"] not in found]:
        raise DatasheetError(f"{Path(run, 'spec', 'values.csv')}: row {SETTLE_ROW} has no value at {', '.join(missing)}")
    return found, row.get("unit", "")


def gain_table(run, name, rows, corners, figures):
    settle, unit = settle_figures(run, rows, corners, figures)
    names = [figure for gain_range in RANGES for figure in
             (f"gain_{gain_range}_model_db", f"gain_{gain_range}_transistors_db", f"gain_err_{gain_range}_db")]
    gains, view = model_figures(run, corners, names)
    headings = ["Corner", f"Settling, {unit}"]
    headings += [f"{RANGES[gain_range]} {kind}, dB" for gain_range in RANGES
                 for kind in ("model", "transistors", "difference")]
    lines = []
    for corner, values in gains.items():
        cells = [corner, number_text(settle[corner], unit)]
        cells += [number_text(values[figure], "dB") for figure in names]
        lines.append(cells)
    title = f"Enable settling and gain at 500 MHz, model against transistors ({view}), run {name}"
    return list_table(title, headings, lines)


def enable_table(run, name, corners):
    names = ("settle_us", "idd_peak_ma", "idd_over_us")
    lines, views = [], set()
    for corner in corners:
        folder = run_folder(run, ENABLE_BENCH, corner["name"])
        values = printed(folder / "post.log", names)
        views.add(netlist_view(folder))
        lines.append([corner["name"], number_text(values["settle_us"], "us"), number_text(values["idd_peak_ma"], "mA"),
                      number_text(values["idd_over_us"], "us")])
    headings = ["Corner", "Settling, us", "Peak supply current, mA",
                f"Time above {measure.PEAK_SHARE:g} times the final supply current, us"]
    title = f"Enable, high gain, run {name}, {', '.join(sorted(views))}"
    return list_table(title, headings, lines)


def noise_table(run, name, corners):
    names = [f"nf_{gain_range}_{spot}_{kind}_db" for gain_range in RANGES for spot in NOISE_SPOTS
             for kind in ("model", "transistors")]
    figures, view = model_figures(run, corners, names)
    headings = ["Corner", "Range"]
    headings += [f"{label}, {kind}" for label in NOISE_SPOTS.values() for kind in ("model", "transistors")]
    lines = []
    for corner, values in figures.items():
        for gain_range, label in RANGES.items():
            cells = [corner, label]
            cells += [number_text(values[f"nf_{gain_range}_{spot}_{kind}_db"], "dB") for spot in NOISE_SPOTS
                      for kind in ("model", "transistors")]
            lines.append(cells)
    title = f"Noise figure (dB), model against transistors ({view}), run {name}"
    return list_table(title, headings, lines)


def block_table(reports, name):
    """Area and wiring capacitance of each drawn block, from the report of its own sign-off run."""
    lines = []
    for path in map(Path, reports):
        if not path.is_file():
            raise DatasheetError(f"{path}: no sign-off report of a drawn block")
        try:
            report = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: not a report ({error})") from None
        cell = report.get("name")
        figures = report.get("figures", {})
        keys = (f"{cell}.area_um2", f"{cell}.wiring_fF")
        if not cell or any(key not in figures for key in keys):
            raise DatasheetError(f"{path}: no area or wiring figure")
        lines.append([cell, f"{figures[keys[0]]:.0f}", f"{figures[keys[1]]:.0f}", str(report.get("verdict"))])
    if not lines:
        raise DatasheetError("no drawn block was given")
    headings = ["Block", "Area, um2", "Wiring capacitance, fF", "Sign-off"]
    return list_table(f"Drawn blocks, each from its own configuration, run {name}", headings, lines)


def results(run, name, config, pending, blocks=()):
    corners, rows = read_config(config)
    if not corners or not rows:
        raise DatasheetError(f"{config}: no corner or no row")
    open_rows = read_pending(pending, Path(config).stem)
    figures = read_values(run, rows, corners)
    text = [f".. Generated by lna/datasheet.py from the run {name} in {run}. Do not edit by hand.", ""]
    text += spec_table(run, name, rows, corners, figures, open_rows)
    text += current_table(run, name, typical_corner(corners)["vdd"])
    text += level_table(run, name, corners)
    text += gain_table(run, name, rows, corners, figures)
    text += enable_table(run, name, corners)
    text += noise_table(run, name, corners)
    if blocks:
        text += block_table(blocks, name)
    return "\n".join(text).rstrip("\n") + "\n"


# COMMAND

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise DatasheetError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m lna.datasheet", description="Write the datasheet's tables from a signoff run folder.")
    parser.add_argument("run", help="folder with spec/values.csv and spec/BENCH/CORNER/, as signoff leaves it")
    parser.add_argument("out", help="RST file to write")
    parser.add_argument("--run", dest="name", required=True, help="name of the run, printed with every table")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--blocks", nargs="*", default=[], help="report.json of each drawn block's own sign-off run")
    try:
        arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
        if not arguments.name.strip() or "\n" in arguments.name:
            raise DatasheetError("--run needs a name on one line")
        text = results(arguments.run, arguments.name.strip(), arguments.config, arguments.pending, arguments.blocks)
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
