# Diffusion graph, gate order and folding tests

from collections import Counter
from pathlib import Path

import pytest

from optra.layout import diffusion
from optra.layout.diffusion import Finger
from optra.netlist import Device, read_cell
from optra.tech import Tech

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def tech():
    return Tech()


def breaks(order):
    return sum(1 for step in order if step[0] == "break")


def placed(order):
    """Finger names of an order, once per appearance."""
    return [f.name for step in order if step[0] != "break" for f in step[:2] if f]


def gate_sequence(order):
    return " ".join("|" if step[0] == "break" else (step[0] or step[1]).gate for step in order)


def test_nand2_single_strip(tech):
    cell = read_cell(ROOT / "tests" / "cases" / "nand2.cdl")
    fingers = diffusion.fold(cell.devices, tech.max_finger)

    print("\ncheck: NAND2 has a common order with no break that places all four devices once")
    orders = diffusion.common_orders(fingers)
    first = orders[0]
    print(f"  {len(orders)} orders, first: {gate_sequence(first)}")
    assert breaks(first) == 0
    assert sorted(placed(first)) == ["MN0", "MN1", "MP0", "MP1"]

    print("check: the order becomes columns without a break")
    columns = diffusion.columns_from_order(first, cell.ports)
    assert "break" not in columns


def test_mirror_majority_single_strip(tech):
    cell = read_cell(ROOT / "cells" / "op_mino3_1.cdl")
    fingers = diffusion.fold(cell.devices, tech.max_finger)

    print("\ncheck: the N and P graphs of op_mino3_1 each need exactly one trail")
    for kind in ("n", "p"):
        graph = diffusion.diffusion_graph(fingers, kind)
        needed = diffusion.trails_needed(graph)
        odd = sorted(node for node, degree in graph.degree() if degree % 2)
        print(f"  {kind}: {graph.number_of_edges()} edges, odd nodes {odd}, trails needed {needed}")
        assert graph.number_of_edges() == 5
        assert needed == 1

    print("check: the first common order has no break and places all ten devices once")
    orders = diffusion.common_orders(fingers)
    first = orders[0]
    print(f"  {len(orders)} orders, first: {gate_sequence(first)}")
    assert breaks(first) == 0
    assert sorted(placed(first)) == sorted(d.name for d in cell.devices)

    print("check: every order returned has the same number of breaks (zero)")
    counts = [breaks(order) for order in orders]
    print(f"  breaks per order: {counts}")
    assert set(counts) == {0}


def four_odd_network(kind):
    """Two parallel fingers, one in series beyond them and one stub off the rail: four odd nodes."""
    rail, prefix = ("VSS", "N") if kind == "n" else ("VDD", "P")
    hub, out, stub = f"{prefix}1", f"{prefix}OUT", f"{prefix}STUB"
    return [
        Finger(f"M{prefix}0", kind, "A", hub, rail, 500, 130),
        Finger(f"M{prefix}1", kind, "B", hub, rail, 500, 130),
        Finger(f"M{prefix}2", kind, "C", out, hub, 500, 130),
        Finger(f"M{prefix}3", kind, "D", stub, rail, 500, 130),
    ]


def test_four_odd_nodes_need_one_break():
    fingers = four_odd_network("n")
    graph = diffusion.diffusion_graph(fingers, "n")
    odd = sorted(node for node, degree in graph.degree() if degree % 2)

    print(f"\ncheck: a graph with odd nodes {odd} needs two trails")
    assert len(odd) == 4
    assert diffusion.trails_needed(graph) == 2

    print("check: euler_trails returns two trails that cover every finger once")
    trails = diffusion.euler_trails(graph)
    for trail in trails:
        print("  " + " ".join(f"{u}-{key}-{v}" for u, key, v in trail))
    assert len(trails) == 2
    assert Counter(key for trail in trails for _, key, _ in trail) == Counter(f.name for f in fingers)

    print("check: each trail is connected end to end")
    for trail in trails:
        for (_, _, v), (u, _, _) in zip(trail, trail[1:]):
            assert v == u

    print("check: common orders of the matching N and P networks all have exactly one break")
    pair = fingers + four_odd_network("p")
    orders = diffusion.common_orders(pair)
    counts = [breaks(order) for order in orders]
    print(f"  {len(orders)} orders, first: {gate_sequence(orders[0])}; breaks per order: {counts}")
    assert orders
    assert set(counts) == {1}
    for order in orders:
        assert sorted(placed(order)) == sorted(f.name for f in pair)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_fold_at_largest_finger(tech, kind):
    limit = tech.max_finger[kind]
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    rail = "VSS" if kind == "n" else "VDD"
    label = "an NMOS" if kind == "n" else "a PMOS"

    def device(w):
        return Device("M0", kind, model, "Y", "A", rail, rail, w, 130, 1)

    print(f"\ncheck: {label} device of W {limit} nm, the largest finger, stays one finger")
    fingers = diffusion.fold([device(limit)], tech.max_finger)
    print(f"  fingers: {[(f.name, f.w) for f in fingers]}")
    assert len(fingers) == 1
    assert fingers[0].w == limit

    wide = limit + 5
    print(f"check: {label} device of W {wide} nm folds into two fingers of equal W within 5 nm")
    fingers = diffusion.fold([device(wide)], tech.max_finger)
    widths = [f.w for f in fingers]
    print(f"  fingers: {[(f.name, f.w) for f in fingers]}")
    assert len(fingers) == 2
    assert sum(widths) == wide
    assert max(widths) - min(widths) <= 5
    assert all(w <= limit for w in widths)
    assert all((f.gate, f.drain, f.source) == ("A", "Y", rail) for f in fingers)
