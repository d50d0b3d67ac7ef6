# Drawing and search limit tests

import math
from pathlib import Path

import pytest

from optra.layout import devices, diffusion, route
from optra.layout.diffusion import DiffColumn, Finger, GateColumn
from optra.geometry import Rect, check_spacing
from optra.netlist import read_cell
from optra.tech import Tech

ROOT = Path(__file__).resolve().parents[1]

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def tech():
    return Tech()


def finger(name, kind, w):
    rail = "VSS" if kind == "n" else "VDD"
    return Finger(name, kind, "A", "X", rail, w, 130)


def breaks(order):
    return sum(1 for step in order if step[0] == "break")


def test_spacing_exactly_at_space_is_clean(tech):
    space = tech.metal1_space
    rules = {"Metal1": (space, "M1.b")}
    first = Rect("Metal1", 0, 0, 160, 500, "A")
    dx, dy = 3 * space // 5, 4 * space // 5

    # Second corner beside, above and diagonal
    for at_xy, closer_xy in (((160 + space, 0), (155 + space, 0)), ((0, 500 + space), (0, 495 + space)),
                             ((160 + dx, 500 + dy), (155 + dx, 500 + dy))):
        print(f"check: Metal1 of two nets {space} nm apart, corner at {at_xy}, is clean; at {closer_xy} one fault")
        at = Rect("Metal1", *at_xy, at_xy[0] + 160, at_xy[1] + 500, "B")
        closer = Rect("Metal1", *closer_xy, closer_xy[0] + 160, closer_xy[1] + 500, "B")
        for pair in ((first, at), (at, first)):
            assert check_spacing(pair, rules, {}) == []
        for pair in ((first, closer), (closer, first)):
            assert len(check_spacing(pair, rules, {})) == 1

    space = tech.gate_poly_activ_space
    print(f"check: Activ {space} nm (Gat.d) either side of GatPoly is clean, 5 nm closer is one fault")
    cross = {("GatPoly", "Activ"): (space, "Gat.d")}
    poly = Rect("GatPoly", 0, 0, 130, 500, "G")
    for at, toward in ((Rect("Activ", 130 + space, 0, 430 + space, 500, "S"), -5),
                       (Rect("Activ", -300 - space, 0, -space, 500, "S"), 5)):
        closer = at.moved(toward)
        for pair in ((poly, at), (at, poly)):
            assert check_spacing(pair, {}, cross) == []
        for pair in ((poly, closer), (closer, poly)):
            assert len(check_spacing(pair, {}, cross)) == 1


@pytest.mark.parametrize("pitch", [500, 400])
def test_wide_activ_steps_a_drain_extension_from_its_gate(tech, pitch):
    # Narrow, wide, narrow N fingers in one strip, so the wide one steps on both sides
    narrow, wide = finger("MN0", "n", 500), finger("MN1", "n", 740)
    columns = [DiffColumn(n="VSS"), GateColumn("A", n=narrow), DiffColumn(n="X"),
               GateColumn("A", n=wide), DiffColumn(n="VSS"), GateColumn("A", n=finger("MN2", "n", 500)),
               DiffColumn(n="X")]
    positions = [k * pitch // 2 for k in range(len(columns))]
    rows = route.Rows(tech, columns)
    half_l = wide.l // 2
    step = half_l + tech.activ_extension
    far = pitch - half_l - tech.gate_poly_activ_space
    expected = min(step, far)
    limit = "Act.c" if step <= far else "Gat.d from the narrower gate"
    print(f"check: gate pitch {pitch} nm, the wide finger's Activ ends {expected} nm from its gate on both sides ({limit})")

    activ = [r for r in devices.diffusion_fill(rows, positions) if r.owner == 3]
    centre = positions[3]
    print(f"  Activ {activ[0].x0 - centre} to {activ[0].x1 - centre} nm from the gate centre")
    assert len(activ) == 1
    assert (activ[0].x0, activ[0].x1) == (centre - expected, centre + expected)
    assert (activ[0].y0, activ[0].y1) == rows.finger_span(wide)


def test_edge_margin_is_half_space_rounded_up(tech):
    spaces = {"Activ": tech.activ_space, "GatPoly": tech.gate_poly_space, "Metal1": tech.metal1_space,
              "Metal2": tech.metal2_space, "Cont": tech.cont_space, "Via1": tech.via1_space}
    for layer, space in spaces.items():
        expected = math.ceil(math.ceil(space / 2) / 5) * 5
        print(f"check: {layer} edge margin is {expected} nm for a space of {space} nm")
        assert tech.edge_margin[layer] == expected


@pytest.mark.parametrize("kind", ["n", "p"])
def test_gate_tracks_clear_both_fingers(tech, kind):
    half = tech.cont_size // 2
    exact = []
    print(f"check: over every {kind.upper()} finger width, gate tracks keep the contact "
          f"{tech.gate_cont_clear} nm from both fingers and the next track out does not")
    for w in range(150, tech.max_finger[kind] + 1, 5):
        n = finger("MN0", "n", w if kind == "n" else 300)
        p = finger("MP0", "p", w if kind == "p" else 300)
        rows = route.Rows(tech, [DiffColumn(), GateColumn("A", n=n, p=p), DiffColumn()])
        n_top = rows.finger_span(n)[1]
        p_bottom = rows.finger_span(p)[0]

        def clear(k):
            y = rows.tracks[k]
            return min(y - half - n_top, p_bottom - (y + half))

        tracks = rows.gate_tracks(1)
        assert tracks, f"W {w}: no gate track"
        assert tracks == list(range(tracks[0], tracks[-1] + 1))
        assert all(clear(k) >= tech.gate_cont_clear for k in tracks), \
            f"W {w}: tracks {tracks} clear by {[clear(k) for k in tracks]} nm"
        for k in (tracks[0] - 1, tracks[-1] + 1):
            if 0 <= k < len(rows.tracks):
                assert clear(k) < tech.gate_cont_clear, f"W {w}: track {k} clears but is not returned"
        exact += [w for k in tracks if clear(k) == tech.gate_cont_clear]

    print(f"  contact exactly {tech.gate_cont_clear} nm from the finger at W {exact}")
    assert exact


@pytest.mark.parametrize("name", ["cells/op_mino3_1.cdl", "cells/op_maj3_1.cdl", "tests/cases/nand2.cdl"])
def test_euler_cells_order_without_break(tech, name):
    fingers = diffusion.fold(read_cell(ROOT / name).devices, tech.max_finger)
    orders = diffusion.common_orders(fingers)
    counts = [breaks(order) for order in orders]
    print(f"check: every one of the {len(orders)} common orders of {name} has no break")
    assert orders
    assert set(counts) == {0}


def test_three_inverters_order_with_one_break(tech):
    fingers = diffusion.fold(read_cell(CASES / "three_inverters.cdl").devices, tech.max_finger)
    orders = diffusion.common_orders(fingers)
    counts = [breaks(order) for order in orders]
    print(f"check: three inverters on one rail need one break, and each of {len(orders)} orders has exactly one")
    assert orders
    assert set(counts) == {1}


def test_metal2_trunk_stretched_to_area(tech):
    least = -(-tech.metal2_area // tech.m2_width)
    rows = route.Rows(tech, [GateColumn("A"), DiffColumn(), GateColumn("A")])
    choices = {"A": route.Choice("M2", 3)}
    short = {"A": route.Net("A", [route.Terminal(0, "g"), route.Terminal(1, "n")])}
    long = {"A": route.Net("A", [route.Terminal(0, "g"), route.Terminal(2, "g")])}

    print(f"check: a Metal2 trunk between adjacent columns grows to at least M2.d, "
          f"{least} nm long, and by less than 10 nm more")
    for pitch in range(100, least - tech.m2_landing_long + 5, 5):
        (trunk,) = route.trunk_shapes(rows, short, choices, [0, pitch, 2 * pitch])
        assert trunk.area >= tech.metal2_area, f"columns {pitch} nm apart: area {trunk.area} nm2"
        assert trunk.width - least < 10, f"columns {pitch} nm apart: length {trunk.width} nm"
        assert trunk.x0 % 5 == 0 and trunk.x1 % 5 == 0

    print("check: a trunk across three columns 500 nm apart is not stretched")
    (trunk,) = route.trunk_shapes(rows, long, choices, [0, 500, 1000])
    half = tech.m2_landing_long // 2
    assert (trunk.x0, trunk.x1) == (-half, 1000 + half)


def test_gate_poly_reaches_contact_pad(tech):
    pad = tech.gate_pad // 2

    # P-only gate with its contact below the finger, N-only gate with its contact above
    for kind, w in (("p", 1120), ("n", 740)):
        column = GateColumn("A", **{kind: finger("M0", kind, w)})
        rows = route.Rows(tech, [DiffColumn(), column, DiffColumn()])
        for track in rows.gate_tracks(1):
            y = rows.tracks[track]
            shapes = devices.gate_column_shapes(rows, 1, column, y, False, False)
            (poly,) = [r for r in shapes if r.layer == "GatPoly" and r.width == column.length]
            span = rows.finger_span(column.p or column.n)
            if kind == "p":
                print(f"check: P-only gate poly reaches down to {y - pad} for a contact at {y}")
                assert (poly.y0, poly.y1) == (y - pad, span[1] + tech.gate_poly_endcap)
            else:
                print(f"check: N-only gate poly reaches up to {y + pad} for a contact at {y}")
                assert (poly.y0, poly.y1) == (span[0] - tech.gate_poly_endcap, y + pad)
