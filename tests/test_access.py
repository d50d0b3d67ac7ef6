# Pin access point tests

from pathlib import Path

import pytest

from optra.layout import access, route
from optra.layout.access import AccessError
from optra.layout.diffusion import GateColumn
from optra.geometry import Rect
from optra.tech import Tech

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
Y = 1840


@pytest.fixture(scope="module")
def tech():
    return Tech()


def track(tech, k):
    return tech.m2_x_offset + k * tech.m2_x_pitch


def pin_over(tech, first, last, net="A"):
    """A horizontal pin trunk whose landings just fit over grid tracks first to last."""
    half = tech.landing_long // 2
    return Rect("Metal1", track(tech, first) - half, Y - tech.landing // 2,
                track(tech, last) + half, Y + tech.landing // 2, net)


def trunk(tech, x0, x1, y, net="N"):
    return Rect("Metal2", x0, y - tech.m2_width // 2, x1, y + tech.m2_width // 2, net)


def points_of(tech, shapes, net="A"):
    return access.tracks_reached(access.pin_points(tech, shapes, net, tech.height))


def test_segment_length_is_area_over_width(tech):
    print(f"check: the free segment is M2.d / M2.a = {access.segment_length(tech)} nm")
    assert access.segment_length(tech) == 720


@pytest.mark.parametrize("closer", ["above", "below"])
def test_segment_between_trunks(tech, closer):
    length = access.segment_length(tech)
    pad_low = Y - tech.m2_landing_long // 2
    pin = pin_over(tech, 1, 1)
    x = track(tech, 1)
    # Trunks that leave exactly one free segment from pad_low - 100 upwards
    start = pad_low - 100
    below_top = start - tech.metal2_space
    above_bottom = start + length + tech.metal2_space
    below = Rect("Metal2", 0, below_top - tech.m2_width, 2000, below_top, "N")
    above = Rect("Metal2", 0, above_bottom, 2000, above_bottom + tech.m2_width, "P")

    print(f"check: trunks exactly M2.b from a {length} nm segment keep the point at x = {x}")
    points = access.pin_points(tech, [pin, below, above], "A", tech.height)
    assert [(p.x, p.segment) for p in points] == [(x, (start, start + length))]

    print(f"check: the trunk {closer} one grid step closer leaves {length - 5} nm and loses it")
    if closer == "above":
        above = Rect("Metal2", 0, above_bottom - 5, 2000, above_bottom + tech.m2_width, "P")
    else:
        below = Rect("Metal2", 0, below_top - tech.m2_width, 2000, below_top + 5, "N")
    assert points_of(tech, [pin, below, above]) == []


@pytest.mark.parametrize("side", [-1, 1])
def test_trunk_beside_track(tech, side):
    pin = pin_over(tech, 1, 1)
    x = track(tech, 1)
    edge = x + side * (tech.m2_width // 2 + tech.metal2_space)
    print(f"check: a Metal2 wire on side {side} exactly M2.b from the track keeps the point, 5 nm closer loses it")
    for shift, expected in ((0, [x]), (5, [])):
        near = edge - side * shift
        wire = Rect("Metal2", min(near, near + side * 200), 0, max(near, near + side * 200), tech.height, "N")
        assert points_of(tech, [pin, wire]) == expected


def test_trunk_over_pin_loses_points_under_it(tech):
    pin = pin_over(tech, 0, 2)
    free = track(tech, 2) - tech.m2_width // 2 - tech.metal2_space
    print(f"check: a Metal2 trunk over the pin up to x = {free} takes tracks 0 and 1 and leaves track 2")
    assert points_of(tech, [pin]) == [track(tech, k) for k in range(3)]
    assert points_of(tech, [pin, trunk(tech, 0, free, Y)]) == [track(tech, 2)]
    assert points_of(tech, [pin, trunk(tech, 0, free + 5, Y)]) == []


@pytest.mark.parametrize("side", [-1, 1])
def test_landing_keeps_metal1_space(tech, side):
    pin = pin_over(tech, 1, 1)
    x = track(tech, 1)
    edge = pin.x1 + tech.metal1_space if side > 0 else pin.x0 - tech.metal1_space
    print(f"check: Metal1 of another net exactly M1.b from the landing on side {side} keeps it, 5 nm closer loses it")
    for shift, expected in ((0, [x]), (5, [])):
        near = edge - side * shift
        other = Rect("Metal1", min(near, near + side * 160), pin.y0, max(near, near + side * 160), pin.y1, "B")
        assert points_of(tech, [pin, other]) == expected


def test_pin_with_one_point_fails_with_its_name(tech):
    shapes = [pin_over(tech, 0, 2, "A"), pin_over(tech, 1, 1, "B")]
    shapes[1] = Rect("Metal1", shapes[1].x0, Y + 800, shapes[1].x1, Y + 800 + tech.landing, "B")
    print("check: pin A with three points passes and pin B with one fails, naming B")
    assert access.check_pins(tech, shapes[:1], ["A"], tech.height) == {"A": [track(tech, k) for k in range(3)]}
    with pytest.raises(AccessError, match=r"pin B keeps 1 access points"):
        access.check_pins(tech, shapes, ["A", "B"], tech.height)


def test_missing_pin_shape_fails(tech):
    print("check: a pin with no Metal1 shape stops with its name")
    with pytest.raises(AccessError, match="pin C has no Metal1 shape"):
        access.check_pins(tech, [pin_over(tech, 0, 2)], ["A", "C"], tech.height)


def test_reservation_keeps_metal2_off_adjacent_tracks(tech):
    rows = route.Rows(tech, [GateColumn("A"), GateColumn("B")])
    occupancy = route.Occupancy(rows)
    pitch = route.track_pitch(tech)
    half = tech.m2_landing_long // 2
    occupancy.add("access", 0, "A", Y - half, Y + half)
    print("check: another net's Metal2 one track from a pin's landings is refused, two tracks away it fits")
    for distance, expected in ((0, False), (pitch, False), (2 * pitch, True)):
        for sign in (-1, 1):
            low = Y + sign * distance - tech.m2_width // 2
            assert occupancy.fits("M2", 0, "N", low, low + tech.m2_width) is expected
    print("check: landings of two pins on adjacent tracks may share a column")
    assert occupancy.fits("access", 0, "B", Y + pitch - half, Y + pitch + half)


def test_cell_without_access_leaves_no_gds(tmp_path, capsys):
    from optra.layout.build import layout
    tech = Tech(grid_path=CASES / "grid_nine_pin_tracks.toml")
    stale = tmp_path / "gds" / "nand2.gds"
    stale.parent.mkdir()
    stale.write_text("left from an earlier run")
    print("check: nand2 on a grid that asks nine access tracks a pin stops naming a pin, and leaves no GDS")
    assert layout(["nand2"], CASES, tmp_path, tech) == 1
    error = capsys.readouterr().err
    print("  " + error.strip())
    assert "pin" in error and "keeps" in error and "shapes in the way" in error
    assert not stale.exists()
    assert not (tmp_path / "lef" / "nand2.lef").exists()


def test_metal2_pin_keeps_a_metal1_stub(tech):
    rows = route.Rows(tech, [GateColumn("A"), GateColumn("B"), GateColumn("A"), GateColumn("B"), GateColumn("A")])
    net = route.Net("A", [route.Terminal(0, "g"), route.Terminal(4, "g")], pin=True)
    occupancy = route.Occupancy(rows)
    choice = route.Choice("M2", 3, 1, 0)
    held = route.net_intervals(occupancy, net, choice)
    metal2 = sorted(index for layer, index, _, _ in held if layer == "M2")
    reserved = sorted(index for layer, index, _, _ in held if layer == "access")
    print(f"check: a pin on Metal2 spans columns {metal2} and reserves landings only over its stub {reserved}")
    assert metal2 == [0, 1, 2, 3, 4]
    assert route.trunk_span(net, choice) == (-1, -1 + route.PIN_COLUMNS)
    assert reserved == list(range(0, route.PIN_COLUMNS))


def lef_metal2(block):
    """Metal2 rectangles of a LEF PORT or OBS block, in nm."""
    found, layer = [], None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == "Metal2":
            found.append(tuple(round(float(w) * 1000) for w in words[1:5]))
    return found


def covered(rect, rects):
    return any(r[0] <= rect.x0 and r[1] <= rect.y0 and r[2] >= rect.x1 and r[3] >= rect.y1 for r in rects)


@pytest.mark.parametrize("name", ["op_mino3_1", "op_maj3_1"])
def test_pin_metal2_is_in_its_port(name, built_layout):
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    obs = lef_metal2(text.split("  OBS", 1)[1])
    layout = built_layout(name)
    pin_metal2 = [r for r in layout.shapes if r.layer == "Metal2" and r.net in layout.pins]
    print(f"check: {name}'s {len(pin_metal2)} Metal2 shapes of pin nets are in their LEF ports and not under OBS")
    for r in pin_metal2:
        port = lef_metal2(text.split(f"  PIN {r.net}\n", 1)[1].split(f"  END {r.net}", 1)[0])
        assert covered(r, port)
        assert not covered(r, obs)


@pytest.mark.parametrize("trunk, expected", [(0, 2), (6, 4), (3, 3)])
def test_gate_contact_takes_nearest_allowed_track(tech, trunk, expected):
    from optra.layout.diffusion import Finger
    column = GateColumn("A", Finger("MN0", "n", "A", "X", "VSS", 740, 130), Finger("MP0", "p", "A", "X", "VDD", 640, 130))
    rows = route.Rows(tech, [column])
    allowed = rows.gate_tracks(0)
    print(f"check: gate tracks {allowed}; a Metal1 trunk on track {trunk} contacts the gate on track {expected}")
    assert allowed[0] <= expected <= allowed[-1]
    assert route.contact_y(rows, 0, route.Choice("M1", trunk)) == rows.tracks[expected]
