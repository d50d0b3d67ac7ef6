"""Hold of op_tmrdff_1 against sg13g2_dfrbp_1"""

from pathlib import Path

import pytest

from optra.char import char, datasheet, liberty, sequential

ROOT = Path(__file__).resolve().parents[1]


def hold_points(cell):
    """(D edge, D transition, CLK transition, hold) of each hold constraint of a register, ns."""
    pin = next(p for p in cell.pins if p.name == "D")
    arcs = [t for t in pin.timing if t.related_pin == "CLK" and t.timing_type == "hold_rising"]
    assert len(arcs) == 1, f"{cell.name} has {len(arcs)} hold_rising groups on D"
    points = []
    for table, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
        found = getattr(arcs[0], table)
        assert found is not None, f"{cell.name}: hold of D has no {table}"
        assert len(found.index_1) == 1 and len(found.index_2) == 1, f"{cell.name}: {table} is not one point"
        points.append((edge, found.index_1[0], found.index_2[0], found.values[0][0]))
    return points


def later_than_kit(ours, kit):
    """Hold of ours later than the kit's, counted on the 1 ps grid of the bisection."""
    return round(ours * 1000) > round(kit * 1000)


def test_later_hold_is_refused():
    print("check: a hold 1 ps later than the kit's is later, equal or earlier is not, in both orders")
    assert later_than_kit(-0.068, -0.069)
    assert not later_than_kit(-0.069, -0.068)
    assert not later_than_kit(-0.069, -0.069)


@pytest.mark.parametrize("corner", [c.name for c in char.corners()])
def test_hold_no_later_than_dfrbp_1(corner):
    library = liberty.read(ROOT / "lib" / f"optra_{corner}.lib")
    cell = next(c for c in library.cells if c.name == "op_tmrdff_1")
    for edge, data, clock, ours in hold_points(cell):
        table = f"{edge}_constraint"
        kit = datasheet.kit_constraint("op_tmrdff_1", corner, "hold_rising", table, data, clock)
        print(f"{corner} hold of a {edge} D at D {data:g} ns and CLK {clock:g} ns: op_tmrdff_1 {ours * 1000:.1f} ps, "
              f"sg13g2_dfrbp_1 {kit * 1000:.1f} ps")
        assert not later_than_kit(ours, kit)


@pytest.mark.parametrize("corner", [c.name for c in char.corners()])
def test_every_scanned_hold_no_later_than_dfrbp_1(corner):
    corners = [c.name for c in char.corners()]
    scan = sequential.read_scan(ROOT / "scans" / "op_tmrdff_1.toml", "op_tmrdff_1", corners)
    holds = [point for point in scan.points if point["corner"] == corner and point["constraint"] == "hold_rising"]
    print(f"\ncheck: every one of the {len(holds)} scanned holds at {corner} no later than sg13g2_dfrbp_1's at the "
          f"same D and CLK transitions")
    later = []
    for point in holds:
        edge, data, clock, ours = point["edge"], point["data_transition"], point["clock_transition"], point["value"]
        kit = datasheet.kit_constraint("op_tmrdff_1", corner, "hold_rising", f"{edge}_constraint", data, clock)
        verdict = "later" if later_than_kit(ours, kit) else "no later"
        print(f"  hold of a {edge} D at D {data:g} ns and CLK {clock:g} ns: op_tmrdff_1 {ours * 1000:.1f} ps, "
              f"sg13g2_dfrbp_1 {kit * 1000:.1f} ps, {verdict}")
        if later_than_kit(ours, kit):
            later.append(f"{edge} D at D {data:g} ns and CLK {clock:g} ns")
    assert len(holds) == 10
    assert not later, f"holds later than sg13g2_dfrbp_1's: {'; '.join(later)}"
