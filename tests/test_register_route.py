# Register channel routing tests

from types import SimpleNamespace

import gdstk
import pytest

from optra.layout import devices, diffusion, route
from optra.layout.diffusion import DiffColumn, Finger, GateColumn
from optra.geometry import Rect
from optra.layout.route import CapacityError, Choice, Net, Occupancy, Rows, Terminal
from optra.tech import Tech


@pytest.fixture(scope="module")
def tech():
    return Tech()


def net(name, *terminals, pin=False):
    return Net(name, [Terminal(column, kind) for column, kind in terminals], pin)


def alternating(count):
    """Diffusion and gate columns in turn, as an order gives them."""
    return [DiffColumn("X", "X") if k % 2 == 0 else GateColumn(f"G{k}") for k in range(count)]


def forced_at(count, centre=30):
    """count nets forced into Metal2, each by its own wall, that all meet at column centre: half start left
    of it, half end right of it, so no wall is crossed by more than half of them."""
    nets = {}
    for k in range(count):
        if k % 2 == 0:
            wall = centre - 2 - k
            nets[f"F{k}"] = net(f"F{k}", (wall - 1, "g"), (centre, "g"))
        else:
            wall = centre + 2 + k
            nets[f"F{k}"] = net(f"F{k}", (centre, "g"), (wall + 1, "g"))
        nets[f"W{k}"] = net(f"W{k}", (wall, "np"))
    return nets


@pytest.mark.parametrize("wall, forced", [(3, False), (4, True), (7, True), (8, False)])
def test_forced_metal2_needs_the_wall_strictly_inside(wall, forced):
    nets = {"A": net("A", (3, "g"), (8, "g")), "W": net("W", (wall, "np"))}
    worst, names, where = route.forced_metal2(nets, 12)
    print(f"\ncheck: a net over columns 3..8 with another net's through column at {wall} "
          f"{'must' if forced else 'need not'} run in Metal2: {worst} {names} at {where}")
    assert (worst, names, where) == ((1, ["A"], 3) if forced else (0, [], None))


def test_forced_metal2_ignores_its_own_through_column():
    nets = {"A": net("A", (3, "g"), (5, "np"), (8, "g"))}
    print("\ncheck: a net's own through column inside its span does not force it")
    assert route.forced_metal2(nets, 12) == (0, [], None)


@pytest.mark.parametrize("left, right", [(2, 3), (3, 2)])
def test_forced_metal2_takes_the_most_of_unequal_columns(left, right):
    nets = {"W1": net("W1", (5, "np")), "W2": net("W2", (15, "np"))}
    for k in range(left):
        nets[f"L{k}"] = net(f"L{k}", (3, "g"), (7, "g"))
    for k in range(right):
        nets[f"R{k}"] = net(f"R{k}", (13, "g"), (17, "g"))
    worst, names, where = route.forced_metal2(nets, 20)
    heavy = "L" if left > right else "R"
    print(f"\ncheck: {left} forced nets over 3..7 and {right} over 13..17 give the heavier side: "
          f"{worst} {names} at column {where}")
    assert worst == 3
    assert names == [f"{heavy}{k}" for k in range(3)]
    assert where == (3 if heavy == "L" else 13)


@pytest.mark.parametrize("extra", [0, 1])
def test_check_capacity_counts_forced_metal2(tech, extra):
    columns = alternating(61)
    rows = Rows(tech, columns)
    count = len(rows.m2_tracks) + extra
    nets = forced_at(count)
    used, crossing = route.density(nets, len(columns))
    across = route.output_crossings(nets)[0]
    print(f"\ncheck: {count} forced nets meet at column 30 with {len(rows.m2_tracks)} Metal2 tracks; density {used} "
          f"of {route.capacity(rows)}, at most {across} across one output column")
    assert used <= route.capacity(rows)
    assert across <= len(rows.m2_tracks)
    assert route.forced_metal2(nets, len(columns))[:3:2] == (count, 30)
    if extra:
        with pytest.raises(CapacityError) as caught:
            route.check_capacity(nets, rows, "case")
        message = str(caught.value)
        print(f"  check_capacity raised: {message}")
        assert f"{count} nets must run in Metal2 over column 30" in message
        assert f"Metal2 capacity {len(rows.m2_tracks)}" in message
        assert message.endswith("crossing nets: " + " ".join(sorted(f"F{k}" for k in range(count))))
    else:
        print("  check_capacity passes")
        assert route.check_capacity(nets, rows, "case") == (used, route.capacity(rows))


@pytest.mark.parametrize("tracks, refused", [(2, False), (1, True)])
def test_check_capacity_uses_the_rows_metal2_tracks(tracks, refused):
    rows = SimpleNamespace(columns=[None] * 61, tracks=[0] * 7, m2_tracks=list(range(tracks)))
    nets = forced_at(2)
    print(f"\ncheck: two forced nets against {tracks} Metal2 tracks {'are refused' if refused else 'pass'}")
    if refused:
        with pytest.raises(CapacityError, match="2 nets must run in Metal2 over column 30"):
            route.check_capacity(nets, rows, "stub")
    else:
        route.check_capacity(nets, rows, "stub")


def test_missing_port_terminal_fails():
    columns = diffusion.columns_from_order(
        [(Finger("MN", "n", "A", "VSS", "Y", 420, 130), Finger("MP", "p", "A", "VDD", "Y", 420, 130), "VSS", "VDD")],
        ("A", "Y", "B"))
    print("\ncheck: a port without a device terminal raises RouteError naming it")
    with pytest.raises(route.RouteError, match="port B"):
        route.collect_nets(columns, ("A", "Y", "B"))


def test_via_space(tech):
    space = route.via_space(tech)
    print(f"\ncheck: Via1 cuts of different nets keep {space} nm, more than V1.b {tech.via1_space} nm, on the "
          f"{route.GRID} nm grid")
    assert space > tech.via1_space
    assert space % route.GRID == 0


@pytest.mark.parametrize("above", [True, False])
@pytest.mark.parametrize("kind, fits", [("via1_space", False), ("via_space", True)])
def test_via_layer_keeps_via_space(tech, above, kind, fits):
    occupancy = Occupancy(Rows(tech, alternating(5)))
    size = tech.via1_size
    gap = tech.via1_space if kind == "via1_space" else route.via_space(tech)
    occupancy.add("via", 2, "A", 1000, 1000 + size)
    low = 1000 + size + gap if above else 1000 - gap - size
    print(f"\ncheck: a Via1 of B {gap} nm {'above' if above else 'below'} one of A in one column "
          f"{'fits' if fits else 'does not fit'}")
    assert occupancy.fits("via", 2, "B", low, low + size) is fits
    print("check: the same cut of A itself, or of B in the next column, always fits")
    assert occupancy.fits("via", 2, "A", low, low + size)
    assert occupancy.fits("via", 2, "A", 1000, 1000 + size)
    assert occupancy.fits("via", 3, "B", low, low + size)


def test_via_layer_is_its_own(tech):
    occupancy = Occupancy(Rows(tech, alternating(5)))
    occupancy.add("via", 2, "A", 1000, 1000 + tech.via1_size)
    print("\ncheck: a Via1 interval blocks no Metal1 or Metal2 of another net")
    assert occupancy.fits("M1", 2, "B", 1000, 1000 + tech.via1_size)
    assert occupancy.fits("M2", 2, "B", 1000, 1000 + tech.via1_size)
    print("check: an unknown layer raises KeyError")
    with pytest.raises(KeyError):
        occupancy.fits("M3", 2, "B", 1000, 1000 + tech.via1_size)


@pytest.mark.parametrize("spread", [False, True])
def test_metal2_pitch(tech, spread):
    rows = Rows(tech, alternating(5), spread=spread)
    pitch = tech.via1_size + route.via_space(tech) if spread else tech.m2_width + tech.metal2_space
    pitches = {b - a for a, b in zip(rows.m2_tracks, rows.m2_tracks[1:])}
    print(f"\ncheck: {'spread' if spread else 'plain'} Metal2 tracks {rows.m2_tracks} keep a pitch of {pitch}")
    assert pitches == {pitch}
    assert len(rows.m2_tracks) == 7
    assert rows.m2_tracks[0] == rows.tracks[0]

    occupancy = Occupancy(rows)
    half = tech.via1_size // 2
    first, second = rows.m2_tracks[:2]
    occupancy.add("via", 2, "A", first - half, first + half)
    fits = occupancy.fits("via", 2, "B", second - half, second + half)
    print(f"check: Via1 cuts of two nets on adjacent tracks {'fit' if spread else 'do not fit'} in one column")
    assert fits is spread


def test_pin_stub_extensions():
    pin = net("P", (3, "g"), (8, "g"), pin=True)
    near = route.extensions(pin, "M2")
    further = route.extensions(pin, "M2", further=True)
    print(f"\ncheck: a Metal2 pin's stub starts 0 to {route.PIN_COLUMNS} columns before its first terminal: {near}")
    assert near == [(left, 0) for left in range(route.PIN_COLUMNS + 1)]
    print(f"check: further, it starts inside the trunk, after the first terminal up to the last: {further}")
    assert further and all(left < 0 and right == 0 for left, right in further)
    starts = sorted(route.trunk_span(pin, Choice("M2", 0, left, right))[0] for left, right in further)
    assert starts == list(range(4, 9))
    assert all(route.trunk_span(pin, Choice("M2", 0, left, 0)) == (3 - left, 3 - left + route.PIN_COLUMNS)
               for left, _ in further)


@pytest.mark.parametrize("last, starts", [(3, []), (4, [4])])
def test_pin_stub_extensions_of_short_pins(last, starts):
    pin = net("P", (3, "g"), (last, "g"), pin=True)
    further = route.extensions(pin, "M2", further=True)
    found = [route.trunk_span(pin, Choice("M2", 0, left, right))[0] for left, right in further]
    print(f"\ncheck: a Metal2 pin over columns 3..{last} has further stubs starting at {starts}: {found}")
    assert found == starts


def test_extensions_of_other_nets():
    plain = net("A", (3, "g"), (8, "g"))
    print("\ncheck: a net that is not a pin never runs past its terminals, in either layer, further or not")
    for layer in ("M1", "M2"):
        for further in (False, True):
            assert route.extensions(plain, layer, further) == [(0, 0)]
    pin = net("P", (3, "g"), (4, "g"), pin=True)
    print(f"check: a Metal1 pin over two columns runs {route.PIN_COLUMNS - 1} columns further, split either way")
    assert route.extensions(pin, "M1") == [(k, route.PIN_COLUMNS - 1 - k) for k in range(route.PIN_COLUMNS)]


def n_finger(name, w):
    return Finger(name, "n", "L", "X", "VSS", w, 130)


def p_finger(name, w):
    return Finger(name, "p", "L", "X", "VDD", w, 130)


def gate_row(left, right, row="n", between="X", own=420):
    """A gate column at index 2 without a finger in row, between gate columns whose fingers in row have the
    given widths (None for none), across diffusion columns holding between in that row."""
    make = n_finger if row == "n" else p_finger
    other = p_finger if row == "n" else n_finger

    def beside(name, w):
        return GateColumn(name, n=make(f"M{name}", w) if w else None) if row == "n" else \
            GateColumn(name, p=make(f"M{name}", w) if w else None)

    centre = GateColumn("C", p=other("MC", own)) if row == "n" else GateColumn("C", n=other("MC", own))
    diffusion_column = DiffColumn(n=between) if row == "n" else DiffColumn(p=between)
    return [beside("L", left), diffusion_column, centre, diffusion_column, beside("R", right)]


def expected_tracks(rows, tech, row, neighbour, own=420):
    """Tracks whose gate contact clears the own finger's Activ, the other row's region edge, and the
    neighbour's Activ in row (None for none), each by the gate contact clearance."""
    half = tech.cont_size // 2 + tech.gate_cont_clear
    n_top = rows.n_bottom + (neighbour or 0) if row == "n" else rows.n_bottom + own
    p_bottom = rows.p_top - own if row == "n" else rows.p_top - (neighbour or 0)
    return [k for k, y in enumerate(rows.tracks) if n_top + half <= y <= p_bottom - half]


@pytest.mark.parametrize("row", ["n", "p"])
@pytest.mark.parametrize("left, right", [(960, 500), (500, 960), (960, None), (None, 960)])
def test_gate_tracks_clear_the_neighbours_activ(tech, row, left, right):
    if row == "p":
        left, right = [w and w + 280 for w in (left, right)]
    rows = Rows(tech, gate_row(left, right, row))
    widest = max(w for w in (left, right) if w)
    allowed = rows.gate_tracks(2)
    expected = expected_tracks(rows, tech, row, widest)
    print(f"\ncheck: a gate column without a {row.upper()} finger between neighbours of {left} and {right} nm "
          f"clears the wider one: tracks {allowed}")
    assert allowed == expected
    alone = expected_tracks(rows, tech, row, None)
    print(f"  without the neighbours it could use {alone}")
    assert len(allowed) < len(alone)


@pytest.mark.parametrize("row", ["n", "p"])
@pytest.mark.parametrize("case", ["empty row between", "no finger beside"])
def test_gate_tracks_without_the_neighbours_row(tech, row, case):
    if case == "empty row between":
        columns = gate_row(960 if row == "n" else 1240, 960 if row == "n" else 1240, row, between=None)
    else:
        columns = gate_row(None, None, row)
    rows = Rows(tech, columns)
    allowed = rows.gate_tracks(2)
    expected = expected_tracks(rows, tech, row, None)
    print(f"\ncheck: with {case} in the {row.upper()} row, the gate contact may use tracks {expected}: {allowed}")
    assert allowed == expected


def test_gate_tracks_at_the_clearance(tech):
    probe = Rows(tech, gate_row(None, None))
    half = tech.cont_size // 2 + tech.gate_cont_clear
    # The highest track that an N neighbour can reach up to exactly the clearance
    k = max(k for k, y in enumerate(probe.tracks) if 0 < y - half - probe.n_bottom <= tech.max_finger["n"])
    width = probe.tracks[k] - half - probe.n_bottom
    for w, kept in ((width, True), (width + 5, False)):
        rows = Rows(tech, gate_row(w, None))
        allowed = rows.gate_tracks(2)
        print(f"\ncheck: an N neighbour of {w} nm {'keeps' if kept else 'takes'} track {k}: allowed {allowed}")
        assert (k in allowed) is kept
        assert (k - 1 in allowed) is False


def metal1(x0, y0, x1, y1, net="A"):
    return Rect("Metal1", x0, y0, x1, y1, net, 4)


def union_area(rects, net="A"):
    polygons = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in rects if r.layer == "Metal1" and r.net == net]
    return sum(p.area() for p in gdstk.boolean(polygons, [], "or"))


@pytest.mark.parametrize("lower_first", [True, False])
@pytest.mark.parametrize("offset, filled", [(-5, True), (0, False)])
def test_mend_metal1_fills_notches(tech, lower_first, offset, filled):
    gap = tech.metal1_space + offset
    lower, upper = metal1(0, 0, 300, 400), metal1(100, 400 + gap, 400, 800 + gap)
    group = [lower, upper] if lower_first else [upper, lower]
    mended = devices.mend_metal1(tech, group)
    added = mended[len(group):]
    print(f"\ncheck: a {gap} nm notch between two Metal1 pieces of A is {'filled' if filled else 'left'}: {added}")
    assert mended[:len(group)] == group
    assert added == ([metal1(100, 400, 300, 400 + gap)] if filled else [])


@pytest.mark.parametrize("lower, upper, reason", [
    (metal1(0, 0, 300, 400, "A"), metal1(100, 500, 400, 900, "B"), "pieces of two nets"),
    (metal1(0, 0, 300, 400), metal1(300, 500, 600, 900), "pieces that do not overlap in x"),
    (metal1(0, 0, 300, 400), metal1(100, 300, 400, 700), "overlapping pieces"),
])
def test_mend_metal1_leaves_other_gaps(tech, lower, upper, reason):
    mended = devices.mend_metal1(tech, [lower, upper])
    print(f"\ncheck: {reason} get no fill")
    assert mended == [lower, upper]


def padded(top):
    """A landing-height pad of A and a strap on it, whose union is 25 nm2 per nm of strap height."""
    return [metal1(0, 0, 425, 0 + 210), metal1(0, 210, 5, 210 + top)]


@pytest.mark.parametrize("top, short", [(145, True), (150, False)])
def test_mend_metal1_widens_for_area(tech, top, short):
    assert tech.landing == 210
    group = padded(top)
    before = union_area(group)
    mended = devices.mend_metal1(tech, group)
    after = union_area(mended)
    print(f"\ncheck: Metal1 of {before:.0f} nm2 against M1.d {tech.metal1_area} nm2 is "
          f"{'widened' if short else 'left alone'}: {after:.0f} nm2")
    assert (before < tech.metal1_area) is short
    if short:
        assert after >= tech.metal1_area
        grown = mended[len(group):]
        assert len(grown) == 1 and (grown[0].y0, grown[0].y1) == (0, 210)
        assert grown[0].x0 < 0 and grown[0].x1 > 425
    else:
        assert mended == group


@pytest.mark.parametrize("name, trunked", [("A", ("A",)), ("VSS", ()), ("VDD", ())])
def test_mend_metal1_leaves_trunked_nets_and_rails(tech, name, trunked):
    group = [Rect("Metal1", 0, 0, 200, 210, name, 4)]
    print(f"\ncheck: a small pad of {name} {'with a trunk' if trunked else '(a rail)'} is left alone")
    assert devices.mend_metal1(tech, group, trunked) == group


@pytest.mark.parametrize("wide_first", [True, False])
def test_mend_metal1_widens_the_widest_pad(tech, wide_first):
    wide, narrow = metal1(0, 0, 250, 210), metal1(0, 1000, 150, 1210)
    group = [wide, narrow] if wide_first else [narrow, wide]
    mended = devices.mend_metal1(tech, group)
    grown = mended[len(group):]
    print(f"\ncheck: of pads 250 and 150 nm wide, listed {'wide' if wide_first else 'narrow'} first, the wider "
          f"grows: {grown}")
    assert len(grown) == 1
    assert (grown[0].y0, grown[0].y1) == (wide.y0, wide.y1)
    assert grown[0].x0 < wide.x0 and grown[0].x1 > wide.x1
    assert union_area(mended) >= tech.metal1_area


def test_mend_metal1_needs_a_landing_height_pad(tech):
    group = [metal1(0, 0, 160, 300)]
    print("\ncheck: a small piece without a landing-height pad has nothing to widen")
    assert devices.mend_metal1(tech, group) == group
