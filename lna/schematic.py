import re
from pathlib import Path

# xschem instance attributes that carry a size
SIZE_KEYS = ("W", "L", "nf")


def instances(path):
    """{instance name: {W, L, nf}} of every kit device in an xschem schematic."""
    text = Path(path).read_text()
    found = {}
    for body in re.findall(r"(?ms)^C \{sky130_fd_pr/\w+\.sym\} \S+ \S+ \S+ \S+ \{(.*?)\}\s*$", text):
        name = re.search(r"(?:^|\s)name=(\S+)", body)
        if not name:
            raise ValueError(f"{path}: a device has no name")
        values = {}
        for key in SIZE_KEYS:
            match = re.search(rf"(?:^|\s){key}=([0-9.]+)(?=\s|$)", body)
            if match:
                values[key] = float(match[1])
        found[name[1]] = values
    return found


def core_sizes(folder):
    """The sizes of the cells that the sizing chooses, in the sizing's own field names."""
    core = instances(Path(folder, "lna_core.sch"))
    followers = instances(Path(folder, "lna_sf.sch"))
    for cell, names in (("lna_core", ("M1", "M2", "RAP", "RBP", "RAN", "RBN", "MSWP", "MSWN")),
                        ("lna_sf", ("MSFP", "MSFN"))):
        table = core if cell == "lna_core" else followers
        if missing := [name for name in names if name not in table]:
            raise ValueError(f"{cell}: no device {', '.join(missing)}")
    if core["RAP"]["W"] != core["RBP"]["W"] or core["RAN"]["W"] != core["RBN"]["W"]:
        raise ValueError("lna_core: RA and RB of one path must share a width")
    if followers["MSFP"] != followers["MSFN"]:
        raise ValueError("lna_sf: the two followers differ")
    return {
        "m1_fingers": core["M1"]["nf"], "m1_l": core["M1"]["L"],
        "m2_fingers": core["M2"]["nf"], "m2_l": core["M2"]["L"],
        "rlp_w": core["RAP"]["W"], "rap_l": core["RAP"]["L"], "rbp_l": core["RBP"]["L"],
        "rln_w": core["RAN"]["W"], "ran_l": core["RAN"]["L"], "rbn_l": core["RBN"]["L"],
        "swp_fingers": core["MSWP"]["nf"], "swn_fingers": core["MSWN"]["nf"], "sw_l": core["MSWP"]["L"],
        "sf_fingers": followers["MSFP"]["nf"], "sf_l": followers["MSFP"]["L"],
    }
