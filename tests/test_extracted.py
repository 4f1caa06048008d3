import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted"


def drawn_cells():
    return sorted(path.stem for path in (ROOT / "layout").glob("lna_*.tcl"))


def instance_cells(top):
    """{instance: cell} of the subcircuit lna in the top level."""
    body = re.search(r"(?ms)^\.subckt lna\s.*?^\.ends", top)
    if not body:
        raise ValueError("no subcircuit lna in the top level")
    return {line.split()[0].lower(): line.split()[-1] for line in body[0].splitlines()[1:]
            if line[:1].lower() == "x"}


def probed_nets(decks, cells):
    """{cell: set of nets} that the benches read inside a cell (xdut.xINSTANCE.NET)."""
    found = {}
    for text in decks:
        for instance, net in re.findall(r"(?i)\bxdut\.(x\w+)\.(\w+)", text):
            if instance.lower() not in cells:
                raise ValueError(f"a bench reads {net} in x{instance[1:]}, which the top level does not have")
            found.setdefault(cells[instance.lower()], set()).add(net.lower())
    return found


def missing_nets(netlist, nets):
    """The nets that no element line of an extracted netlist connects."""
    text = re.sub(r"\n\+", " ", netlist)
    nodes = set()
    for line in text.splitlines():
        if line[:1].lower() in "xmrcd" and not line.startswith("*"):
            nodes.update(token.lower() for token in line.split()[1:] if "=" not in token)
        elif line.lower().startswith(".subckt"):
            nodes.update(token.lower() for token in line.split()[2:])
    return sorted(set(nets) - nodes)


NETLIST = """.subckt lna_tail vdd vss in g1 vbtail vbcg
X0 in tail_gate tail_src vss sky130_fd_pr__nfet_01v8 ad=0.7 w=2.5 l=0.25
+ as=0.7
X1 tail_src vss vss sky130_fd_pr__res_high_po_5p73 l=1.1
C0 tail_gate vss 1.3e-13
.ends
"""


def test_missing_nets_reads_continuations_and_capacitors():
    assert missing_nets(NETLIST, {"tail_src", "tail_gate", "vbcg"}) == []
    assert missing_nets(NETLIST, {"tail_src", "tail_drain"}) == ["tail_drain"]
    assert missing_nets(NETLIST.replace("tail_src", "n12"), {"tail_src"}) == ["tail_src"]


def test_probed_nets_map_instances_to_cells():
    cells = {"xtail": "lna_tail", "xbias": "lna_bias"}
    decks = ["b1 p 0 v=v(xdut.xtail.tail_src)", "save v(xdut.xbias.KICK) v(xdut.cgo)"]
    assert probed_nets(decks, cells) == {"lna_tail": {"tail_src"}, "lna_bias": {"kick"}}
    with pytest.raises(ValueError):
        probed_nets(["v(xdut.xnone.n1)"], cells)


def test_every_drawn_cell_keeps_the_nets_the_benches_read():
    cells = instance_cells((ROOT / "spice" / "lna.spice").read_text())
    decks = [path.read_text() for path in sorted(BENCHES.glob("*.sp")) + sorted(BENCHES.glob("*.spice"))]
    probed = probed_nets(decks, cells)
    drawn = drawn_cells()
    assert drawn, "no layout script"
    checked = 0
    for cell in drawn:
        path = EXTRACTED / f"{cell}.spice"
        assert path.is_file(), f"{path} missing: run make extract"
        assert missing_nets(path.read_text(), probed.get(cell, set())) == [], cell
        checked += len(probed.get(cell, set()))
    assert checked > 0, "no bench reads a net inside a drawn cell"
