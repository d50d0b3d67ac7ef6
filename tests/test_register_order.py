# Group-by-group gate order and split gate columns

from pathlib import Path

import pytest

from optra.layout import diffusion, route
from optra.netlist import read_cell
from optra.tech import Tech

ROOT = Path(__file__).resolve().parents[1]
REGISTER = ROOT / "tests" / "cases" / "tmrdff_two_clock_pairs.cdl"


@pytest.fixture(scope="module")
def tech():
    return Tech()


@pytest.fixture(scope="module")
def register(tech):
    netlist = read_cell(REGISTER)
    return netlist, diffusion.fold(netlist.devices, tech.max_finger)


def columns_of(order):
    return sum(1 for step in order if step[0] != "break")


def test_groups_use_every_finger_once(register):
    netlist, fingers = register
    groups = diffusion.clusters(fingers, netlist.inputs)
    names = sorted(f.name for group in groups for f in group)
    print(f"check: {len(groups)} groups of the draft register hold each of its {len(fingers)} fingers once")
    assert names == sorted(f.name for f in fingers)
    voter = [g for g in groups if any(f.name.startswith("MNV") for f in g)]
    print("check: the voter is one group of ten fingers")
    assert len(voter) == 1 and len(voter[0]) == 10


def drawn(order):
    """Steps as the columns use them: a row without a finger has no entry node."""
    return [step if step[0] == "break" else (step[0], step[1], step[2] if step[0] else None,
                                               step[3] if step[1] else None) for step in order]


def test_reverse_twice_is_the_order(register):
    netlist, fingers = register
    print("check: reversing a group's order twice gives it back, for every group")
    for group in diffusion.clusters(fingers, netlist.inputs):
        for order in diffusion.common_orders(group, split=True)[:4]:
            assert drawn(diffusion._reverse(diffusion._reverse(order))) == drawn(order)


def test_split_columns_shorten_the_master_latch(register):
    netlist, fingers = register
    group = next(g for g in diffusion.clusters(fingers, netlist.inputs) if {"MN04", "MP04"} <= {f.name for f in g})
    plain = min(diffusion.common_orders(group), key=diffusion._order_cost)
    split = min(diffusion.common_orders(group, split=True), key=diffusion._order_cost)
    def size(order):
        cost = diffusion._order_cost(order)
        return cost[1], cost[3]

    print(f"check: the master latch takes {size(split)} (breaks, columns) with split columns against "
          f"{size(plain)} without")
    assert size(split) < size(plain)
    columns = diffusion.columns_from_order(split, netlist.ports)
    assert any(isinstance(c, diffusion.GateColumn) and c.p_gate for c in columns)


@pytest.mark.parametrize("kind", ["gn", "gp"])
def test_split_gate_contacts_keep_the_poly_cut(tech, kind):
    finger_n = diffusion.Finger("MN0", "n", "A", "X", "Y", 420, 130)
    finger_p = diffusion.Finger("MP0", "p", "B", "X", "Y", 420, 130)
    rows = route.Rows(tech, [diffusion.GateColumn("A", finger_n, finger_p, p_gate="B")])
    allowed = rows.gate_tracks(0)
    expected = rows.tracks[allowed[0] if kind == "gn" else allowed[-1]]
    print(f"check: a split column's {kind} contact sits on track {allowed[0] if kind == 'gn' else allowed[-1]} of {allowed}")
    assert route.gate_contact(rows, 0, kind, route.Choice("M1", 3)) == expected
    assert rows.tracks[allowed[-1]] - rows.tracks[allowed[0]] >= tech.gate_pad + tech.gate_poly_space


def test_split_gate_without_room_is_refused(tech):
    finger_n = diffusion.Finger("MN0", "n", "A", "X", "Y", 740, 130)
    finger_p = diffusion.Finger("MP0", "p", "B", "X", "Y", 1120, 130)
    rows = route.Rows(tech, [diffusion.GateColumn("A", finger_n, finger_p, p_gate="B")])
    allowed = rows.gate_tracks(0)
    print(f"check: gate tracks {allowed} are too close for a poly cut, so a split column has no contact")
    assert rows.tracks[allowed[-1]] - rows.tracks[allowed[0]] < tech.gate_pad + tech.gate_poly_space
    assert route.gate_contact(rows, 0, "gn", route.Choice("M1", 3)) is None
