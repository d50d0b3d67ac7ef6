"""MOS columns, contacts, gate contacts and tap strips"""

import gdstk

from . import route
from .diffusion import DiffColumn, GateColumn, gate_sides
from ..geometry import Rect
from ..netlist import RAILS


def contact_count(rows, occupancy, index, row, net, track_y):
    """Grow a diffusion contact array as far as the column's other nets allow."""
    t = rows.tech
    best = 1
    for count in range(2, rows.max_contacts(index, row) + 1):
        low, high = rows.strip_interval(index, row, net, track_y, count)
        if occupancy.fits("M1", index, net, low, high):
            best = count
        else:
            break
    return best


def contact_rects(rows, index, row, count, from_top):
    t = rows.tech
    half = t.cont_size // 2
    return [Rect("ContD", -half, y, half, y + t.cont_size, None, index)
            for y in rows.contacts(index, row, count, from_top)]


def via_stack(tech, y, net, index, m1_half):
    """Via1 with its Metal1 landing and Metal2 pad, centred on x = 0."""
    t = tech
    half_via = t.via1_size // 2
    return [
        Rect("Metal1", -m1_half, y - t.landing // 2, m1_half, y + t.landing // 2, net, index),
        Rect("Via1", -half_via, y - half_via, half_via, y + half_via, None, index),
        Rect("Metal2", -(t.m2_landing_long // 2), y - t.m2_width // 2, t.m2_landing_long // 2,
             y + t.m2_width // 2, net, index),
    ]


def gate_column_shapes(rows, index, column, track_y, via, lone_pad, trunk_y=None):
    """Poly, gate Activ and the gate contact of one gate column, strapped to a trunk elsewhere."""
    t = rows.tech
    fingers = [f for f in (column.n, column.p) if f]
    shortest = min(f.l for f in fingers)
    left, right = gate_sides(shortest)
    shapes = []
    spans = [rows.finger_span(f) for f in fingers]
    low = min(s[0] for s in spans) - t.gate_poly_endcap
    high = max(s[1] for s in spans) + t.gate_poly_endcap
    if track_y is not None:
        pad = t.gate_pad // 2
        half = t.cont_size // 2
        low = min(low, track_y - pad)
        high = max(high, track_y + pad)
        shapes.append(Rect("GatPad", -pad, track_y - pad, pad, track_y + pad, column.gate, index))
        shapes.append(Rect("GatPoly", -pad, track_y - pad, pad, track_y + pad, column.gate, index))
        shapes.append(Rect("ContG", -half, track_y - half, half, track_y + half, None, index))
        m1_half = half + t.metal1_endcap_cont
        if trunk_y is not None and trunk_y != track_y:
            shapes.append(Rect("Metal1", -(t.metal1_width // 2), min(track_y, trunk_y) - t.landing // 2,
                               t.metal1_width // 2, max(track_y, trunk_y) + t.landing // 2, column.gate, index))
            shapes.append(Rect("Metal1", -m1_half, track_y - t.landing // 2, m1_half,
                               track_y + t.landing // 2, column.gate, index))
            if via:
                shapes += via_stack(t, trunk_y, column.gate, index, t.landing_long // 2)
        elif via:
            m1_half = max(m1_half, t.landing_long // 2)
            if lone_pad:
                m1_half = max(m1_half, _half_for_area(t.metal1_area, t.landing))
            shapes += via_stack(t, track_y, column.gate, index, m1_half)
        else:
            shapes.append(Rect("Metal1", -m1_half, track_y - t.landing // 2, m1_half,
                               track_y + t.landing // 2, column.gate, index))
    shapes.append(Rect("GatPoly", -left, low, right, high, column.gate, index))

    # Widen the poly of a longer finger over its own Activ and end caps
    for finger in fingers:
        if finger.l != shortest:
            y0, y1 = rows.finger_span(finger)
            wide_left, wide_right = gate_sides(finger.l)
            shapes.append(Rect("GatPoly", -wide_left, y0 - t.gate_poly_endcap, wide_right,
                               y1 + t.gate_poly_endcap, column.gate, index))
    return shapes


def gate_edge(x, length, side):
    """Edge of a gate of the given length centred at x, on the left (side -1) or the right (side 1)."""
    left, right = gate_sides(length)
    return x + right if side > 0 else x - left


def _half_for_area(area_nm2, height):
    length = -(-area_nm2 // height)
    length = -(-length // 10) * 10
    return length // 2


def diff_column_shapes(rows, occupancy, index, column, choices, nets):
    """Contacts and Metal1 strips of one diffusion column."""
    t = rows.tech
    shapes = []
    half = t.metal1_width // 2
    n = column.n if column.n_contact else None
    p = column.p if column.p_contact else None
    if n and n == p and n not in RAILS:
        choice = choices.get(n)
        y = route.track_y(rows, choice) if choice else None
        counts = [rows.max_contacts(index, "n"), rows.max_contacts(index, "p")]
        low, high = rows.strip_interval(index, "n", n, y, counts, through=True)
        shapes += contact_rects(rows, index, "n", counts[0], True)
        shapes += contact_rects(rows, index, "p", counts[1], False)
        shapes.append(Rect("Metal1", -half, low, half, high, n, index))
        if choice and choice.layer == "M2":
            shapes += via_stack(t, y, n, index, t.landing_long // 2)
        return shapes
    for row, net in (("n", n), ("p", p)):
        if not net:
            continue
        choice = choices.get(net)
        y = route.track_y(rows, choice) if choice else None
        count = contact_count(rows, occupancy, index, row, net, y)
        from_top = (row == "p") if net in RAILS else rows.toward_top(index, row, y)
        low, high = rows.strip_interval(index, row, net, y, count)
        shapes += contact_rects(rows, index, row, count, from_top)
        shapes.append(Rect("Metal1", -half, low, half, high, net, index))
        if choice and choice.layer == "M2":
            shapes += via_stack(t, y, net, index, t.landing_long // 2)
    return shapes


def mend_metal1(tech, group, trunked=()):
    """Fill notches under M1.b between one net's Metal1 pieces in a column, then widen its widest pad until
    the net's Metal1 there meets M1.d; a net with a Metal1 trunk or stub is larger than its column shows."""
    t = tech
    added = []
    metal = [r for r in group if r.layer == "Metal1"]
    for i, a in enumerate(metal):
        for b in metal[i + 1:]:
            if a.net != b.net:
                continue
            low, high = max(a.x0, b.x0), min(a.x1, b.x1)
            below, above = (a, b) if a.y1 <= b.y0 else (b, a)
            gap = above.y0 - below.y1
            if high > low and 0 < gap < t.metal1_space:
                added.append(Rect("Metal1", low, below.y1, high, above.y0, a.net, a.owner))
    metal += added
    for net in sorted({r.net for r in metal} - set(trunked) - set(RAILS)):
        pieces = [r for r in metal if r.net == net]
        polygons = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in pieces]
        area = sum(p.area() for p in gdstk.boolean(polygons, [], "or"))
        short = t.metal1_area - area
        if short <= 0:
            continue
        pad = max((r for r in pieces if r.height == t.landing), key=lambda r: (r.width, -r.y0), default=None)
        if pad is None:
            continue
        grow = -(-int(short) // pad.height)
        grow = -(-grow // 10) * 10 // 2
        added.append(Rect("Metal1", pad.x0 - grow, pad.y0, pad.x1 + grow, pad.y1, net, pad.owner))
    return group + added


def column_shapes(rows, occupancy, choices, nets):
    """Shapes of every column around its own centre."""
    shapes = []
    for index, column in enumerate(rows.columns):
        trunked = set()
        for name, choice in choices.items():
            first, last = route.trunk_span(nets[name], choice)
            if (choice.layer == "M1" or nets[name].pin) and first <= index <= last:
                trunked.add(name)
        if isinstance(column, GateColumn):
            if column.p_gate:
                parts = [("gn", GateColumn(column.gate, column.n)), ("gp", GateColumn(column.p_gate, None, column.p))]
            else:
                parts = [("g", column)]
            group = []
            for kind, part in parts:
                choice = choices.get(part.gate)
                y = route.track_y(rows, choice) if choice else None
                contact_y = route.gate_contact(rows, index, kind, choice) if choice else None
                via = bool(choice and choice.layer == "M2")
                group += gate_column_shapes(rows, index, part, contact_y, via, via, y)
            shapes.append(mend_metal1(rows.tech, group, trunked))
        elif isinstance(column, DiffColumn):
            shapes.append(mend_metal1(rows.tech, diff_column_shapes(rows, occupancy, index, column, choices, nets),
                                      trunked))
        else:
            shapes.append([])
    return shapes


def diffusion_fill(rows, positions):
    """Activ between gates, with jogs kept a drain extension away from the wider gate."""
    t = rows.tech
    columns = rows.columns
    shapes = []
    for index, column in enumerate(columns):
        if not isinstance(column, GateColumn):
            continue
        for row in ("n", "p"):
            finger = getattr(column, row)
            if not finger:
                continue
            y0, y1 = rows.finger_span(finger)
            bounds = []
            for side in (-1, 1):
                diff = index + side
                beyond = index + 2 * side
                if not (0 <= diff < len(columns)) or not getattr(columns[diff], row, None):
                    bounds.append(gate_edge(positions[index], finger.l, side))
                    continue
                other = columns[beyond] if 0 <= beyond < len(columns) else None
                other_finger = getattr(other, row) if isinstance(other, GateColumn) else None
                if other_finger is None:
                    edge = positions[diff] + side * (t.cont_size // 2 + t.activ_enclosure_cont)
                elif other_finger.w >= finger.w:
                    middle = (positions[index] + positions[beyond]) // 2
                    edge = middle - middle % 5
                else:
                    # Step the wider Activ a drain extension from its own gate, and at least to the middle,
                    # where the narrower Activ beyond ends
                    edge = gate_edge(positions[index], finger.l, side) + side * t.activ_extension
                    middle = (positions[index] + positions[beyond]) // 2
                    middle -= middle % 5
                    edge = max(edge, middle) if side > 0 else min(edge, middle)
                    limit = gate_edge(positions[beyond], other_finger.l, -side) - side * t.gate_poly_activ_space
                    edge = max(edge, limit) if side < 0 else min(edge, limit)
                bounds.append(edge)
            left, right = min(bounds), max(bounds)
            shapes.append(Rect("Activ", left, y0, right, y1, f"strip_{row}_{_strip_id(columns, index, row)}", index))
    return shapes


def _strip_id(columns, index, row):
    """Index of the first gate column of the diffusion strip holding column index."""
    start = index
    while start - 2 >= 0 and isinstance(columns[start - 2], GateColumn) \
            and getattr(columns[start - 2], row) and getattr(columns[start - 1], row, None):
        start -= 2
    return start


def tap_shapes(tech, width):
    """Rails, tap strips, their contacts, NWell and pSD for a cell of the given width."""
    t = tech
    shapes = [
        Rect("Metal1", 0, t.vss_rail[0], width, t.vss_rail[1], "VSS"),
        Rect("Metal1", 0, t.vdd_rail[0], width, t.vdd_rail[1], "VDD"),
        Rect("Activ", -t.sub_tap_x_ext, t.sub_tap[0], width + t.sub_tap_x_ext, t.sub_tap[1], "tap_vss"),
        Rect("Activ", -t.well_tap_x_ext, t.well_tap[0], width + t.well_tap_x_ext, t.well_tap[1], "tap_vdd"),
        Rect("NWell", -t.nwell_x_ext, t.nwell_bottom, width + t.nwell_x_ext, t.nwell_top, "VDD"),
        Rect("pSD", -t.psd_x_ext, t.psd_tap_bottom, width + t.psd_x_ext, t.psd_tap_top, None),
        Rect("pSD", -t.psd_x_ext, t.psd_pmos_bottom, width + t.psd_x_ext, t.psd_pmos_top, None),
    ]
    x = t.tap_cont_first
    while x + t.tap_cont_size <= width:
        for bottom in (t.tap_cont_vss_bottom, t.tap_cont_vdd_bottom):
            shapes.append(Rect("Cont", x, bottom, x + t.tap_cont_size, bottom + t.tap_cont_size))
        x += t.tap_cont_pitch
    return shapes
