import re
from pathlib import Path

# xschem instance attributes that carry a size
SIZE_KEYS = ("W", "L", "nf", "MF")

# Symbols whose width is fixed by the symbol itself
FIXED_W = {"res_high_po_2p85": 2.85}


def instances(path):
    """{instance name: {W, L, nf, count}} of every kit device in an xschem schematic. A vectored
    name (M1[37:0]) is one entry with count 38."""
    text = Path(path).read_text()
    found = {}
    for symbol, body in re.findall(r"(?ms)^C \{sky130_fd_pr/(\w+)\.sym\} \S+ \S+ \S+ \S+ \{(.*?)\}\s*$", text):
        name = re.search(r"(?:^|\s)name=(\S+)", body)
        if not name:
            raise ValueError(f"{path}: a device has no name")
        base, count = name[1], 1
        vector = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", base)
        if vector:
            base, count = vector[1], abs(int(vector[2]) - int(vector[3])) + 1
        values = {"count": count}
        if symbol in FIXED_W:
            values["W"] = FIXED_W[symbol]
        for key in SIZE_KEYS:
            match = re.search(rf"(?:^|\s){key}=([0-9.]+)(?=\s|$)", body)
            if match:
                values[key] = float(match[1])
        if base in found:
            raise ValueError(f"{path}: device {base} appears twice")
        found[base] = values
    return found


def _require(table, cell, names):
    if missing := [name for name in names if name not in table]:
        raise ValueError(f"{cell}: no device {', '.join(missing)}")


def _fingers(device):
    return device["count"] * device.get("nf", 1)


def _mirror_ua(bias, name, unit, unit_ua):
    """Current of a bias mirror device: its width over that of the beta multiplier device it copies."""
    device, reference = bias[name], bias[unit]
    finger = lambda d: d["W"] / d.get("nf", 1)
    if device["L"] != reference["L"] or finger(device) != finger(reference):
        raise ValueError(f"lna_bias: {name} must be fingers of {unit}")
    return unit_ua * device["W"] * device["count"] / (reference["W"] * reference["count"])


def core_sizes(folder, unit_ua=25.0):
    """The sizes of the cells that the sizing chooses, in the sizing's own field names. unit_ua is the
    beta multiplier's unit current at tt, which the bias mirrors scale."""
    folder = Path(folder)
    core = instances(folder / "lna_core.sch")
    followers = instances(folder / "lna_sf.sch")
    tail = instances(folder / "lna_tail.sch")
    coupling = instances(folder / "lna_cscoup.sch")
    bias = instances(folder / "lna_bias.sch")
    _require(core, "lna_core", ("M1", "M2", "RAP", "RBP", "RCP", "RAN", "RBN", "RCN", "MSWP", "MSWN", "MSWCP", "MSWCN"))
    _require(followers, "lna_sf", ("MSFP", "MSFN", "MSKP", "MSKN", "RSKP", "RSKN"))
    _require(tail, "lna_tail", ("Mtail", "Rdeg"))
    _require(coupling, "lna_cscoup", ("CC", "RB"))
    _require(bias, "lna_bias", ("Rvx", "Mcgcopy", "Mcscopy", "Mtailunit", "Rtaildeg", "Msinkunit", "Rsinkdeg", "Rcsload",
                                "Mp1", "Mbeta1", "Mtailref", "Msinkref", "Mvxref", "Mcsref", "Mcsbias", "Mcsrefsink"))

    loads = [core[name] for name in ("RAP", "RBP", "RCP", "RAN", "RBN", "RCN")]
    if any((load["W"], load["L"]) != (loads[0]["W"], loads[0]["L"]) for load in loads):
        raise ValueError("lna_core: every load must be units of one resistor")
    for name in ("M1", "M2", "MSWP", "MSWN", "MSWCP", "MSWCN"):
        if core[name].get("nf", 1) != 1 or core[name]["W"] != 2.5:
            raise ValueError(f"lna_core: {name} must be repeated single fingers of W 2.5")
    for name, copy in (("Mcgcopy", "M1"), ("Mcscopy", "M2")):
        if bias[name].get("nf", 1) != 1 or bias[name]["W"] != 2.5 or bias[name]["L"] != core[copy]["L"]:
            raise ValueError(f"lna_bias: {name} must be single fingers of {copy}")
    for name, copy in (("Mtailunit", tail["Mtail"]), ("Msinkunit", followers["MSKP"])):
        if bias[name].get("nf", 1) != 1 or bias[name]["W"] != copy["W"] / copy.get("nf", 1) or bias[name]["L"] != copy["L"]:
            raise ValueError(f"lna_bias: {name} must be one finger of the device it references")
    if (bias["Mcsbias"]["W"], bias["Mcsbias"]["L"]) != (bias["Mcsrefsink"]["W"], bias["Mcsrefsink"]["L"]):
        raise ValueError("lna_bias: Mcsbias and Mcsrefsink must carry the same feed current")
    pmos = lambda name: _mirror_ua(bias, name, "Mp1", unit_ua)
    feed = _mirror_ua(bias, "Mcsbias", "Mbeta1", unit_ua)
    for one, other in (("MSFP", "MSFN"), ("MSKP", "MSKN"), ("RSKP", "RSKN")):
        if followers[one] != followers[other]:
            raise ValueError(f"lna_sf: {one} and {other} differ")
    if any(core[name]["L"] != core["MSWP"]["L"] for name in ("MSWN", "MSWCP", "MSWCN")):
        raise ValueError("lna_core: the switches differ in L")
    return {
        "m1_fingers": _fingers(core["M1"]), "m1_l": core["M1"]["L"],
        "m2_fingers": _fingers(core["M2"]), "m2_l": core["M2"]["L"],
        "unit_w": loads[0]["W"], "unit_l": loads[0]["L"],
        "rap_units": core["RAP"]["count"], "rbp_units": core["RBP"]["count"], "rcp_units": core["RCP"]["count"],
        "ran_units": core["RAN"]["count"], "rbn_units": core["RBN"]["count"], "rcn_units": core["RCN"]["count"],
        "swp_fingers": _fingers(core["MSWP"]), "swn_fingers": _fingers(core["MSWN"]),
        "swcp_fingers": _fingers(core["MSWCP"]), "swcn_fingers": _fingers(core["MSWCN"]), "sw_l": core["MSWP"]["L"],
        "sf_fingers": _fingers(followers["MSFP"]), "sf_l": followers["MSFP"]["L"],
        "sink_fingers": _fingers(followers["MSKP"]), "sink_l": followers["MSKP"]["L"],
        "sink_rdeg_w": followers["RSKP"]["W"], "sink_rdeg_l": followers["RSKP"]["L"],
        "sink_rdeg_units": followers["RSKP"]["count"],
        "tail_fingers": _fingers(tail["Mtail"]), "tail_l": tail["Mtail"]["L"],
        "tail_rdeg_w": tail["Rdeg"]["W"], "tail_rdeg_l": tail["Rdeg"]["L"],
        "tail_rdeg_units": tail["Rdeg"]["count"],
        "cc_w": coupling["CC"]["W"], "cc_l": coupling["CC"]["L"], "cc_count": coupling["CC"]["count"] * coupling["CC"].get("MF", 1),
        "rb_w": coupling["RB"]["W"], "rb_l": coupling["RB"]["L"],
        "vx_res_w": bias["Rvx"]["W"], "vx_res_l": bias["Rvx"]["L"],
        "tail_ref_res_w": bias["Rtaildeg"]["W"], "tail_ref_res_l": bias["Rtaildeg"]["L"],
        "sink_ref_res_w": bias["Rsinkdeg"]["W"], "sink_ref_res_l": bias["Rsinkdeg"]["L"],
        "cs_copy_fingers": _fingers(bias["Mcscopy"]),
        "cs_load_res_w": bias["Rcsload"]["W"], "cs_load_res_l": bias["Rcsload"]["L"],
        "tail_ref_ua": pmos("Mtailref"), "sink_ref_ua": pmos("Msinkref"), "replica_ua": pmos("Mvxref"),
        "cs_ref_ua": pmos("Mcsref") - feed, "cs_feed_ua": feed,
    }


def finger_widths(folder):
    """Width of one finger of every multi-finger device that the sizing sizes (it tabulates 2.5 um fingers)."""
    folder = Path(folder)
    followers = instances(folder / "lna_sf.sch")
    tail = instances(folder / "lna_tail.sch")
    return {name: table[name]["W"] / table[name].get("nf", 1)
            for table, name in ((tail, "Mtail"), (followers, "MSFP"), (followers, "MSKP"))}
