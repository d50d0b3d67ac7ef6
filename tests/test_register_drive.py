# Output drive of op_tmrdff_1 against sg13g2_dfrbp_1

from pathlib import Path

import networkx as nx

from optra.netlist import read_cell
from optra.tech import kit_root

ROOT = Path(__file__).resolve().parents[1]
# Weakest series path to a rail, as a fraction of the kit register's, that counts as a comparable drive
COMPARABLE = 0.8
UNITS = {"n": 1e-3, "u": 1.0}


def kit_devices(cell):
    """(kind, drain, source, width in um) of a kit cell's transistors, from the kit's CDL."""
    path = next((kit_root() / "libs.ref" / "sg13g2_stdcell" / "cdl").glob("*.cdl"))
    devices, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", cell]:
            inside = True
        elif inside and words[:1] == [".ENDS"]:
            break
        elif inside and words and words[0].startswith("M"):
            width = next(w for w in words if w.startswith("w="))[2:]
            kind = "n" if "nmos" in words[5] else "p"
            devices.append((kind, words[1], words[3], float(width[:-1]) * UNITS[width[-1]]))
    assert devices, f"{cell} not found in {path}"
    return devices


def weakest_path(devices, kind, output, rail):
    """Effective width (um) of the weakest series path of one device kind from the output to its rail."""
    graph = nx.MultiGraph()
    for device_kind, drain, source, width in devices:
        if device_kind == kind:
            graph.add_edge(drain, source, width=width)
    widths = [1 / sum(1 / graph.edges[edge]["width"] for edge in path)
              for path in nx.all_simple_edge_paths(graph, output, rail)]
    assert widths, f"no {kind} path from {output} to {rail}"
    return min(widths)


def test_register_drive_matches_dfrbp_1():
    netlist = read_cell(ROOT / "cells" / "op_tmrdff_1.cdl")
    ours = [(d.kind, d.drain, d.source, d.w / 1000) for d in netlist.devices]
    kit = kit_devices("sg13g2_dfrbp_1")
    for kind, rail in (("n", "VSS"), ("p", "VDD")):
        mine, theirs = weakest_path(ours, kind, "Q", rail), weakest_path(kit, kind, "Q", rail)
        print(f"check: op_tmrdff_1's weakest {kind} path from Q to {rail} is {mine:.3f} um wide in effect, "
              f"sg13g2_dfrbp_1's {theirs:.3f} um, a ratio of {mine / theirs:.2f} against {COMPARABLE}")
        assert mine / theirs >= COMPARABLE


def test_weakest_path_takes_the_series_stack():
    devices = [("n", "Q", "X", 1.0), ("n", "X", "VSS", 1.0), ("n", "Q", "VSS", 0.8)]
    print("check: a stack of two 1 um devices beside one 0.8 um device gives 0.5 um, in both orders")
    assert weakest_path(devices, "n", "Q", "VSS") == 0.5
    assert weakest_path(list(reversed(devices)), "n", "Q", "VSS") == 0.5
