"""Cell assembly, GDS and layout digest"""

import hashlib
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import access, arrange, devices, diffusion, place, route
from ..geometry import Rect
from ..netlist import RAILS, read_cell
from ..tech import Tech

ORDERS_TRIED = 12

DRAWN = {
    "Activ": "Activ", "GatPoly": "GatPoly", "Cont": "Cont", "ContD": "Cont", "ContG": "Cont",
    "Metal1": "Metal1", "Via1": "Via1", "Metal2": "Metal2", "NWell": "NWell", "pSD": "pSD",
}


class LayoutError(Exception):
    pass


@dataclass
class Layout:
    name: str
    width: int
    sites: int
    shapes: list
    pins: dict
    directions: dict
    order: list
    choices: dict
    diffusion: list = None


def synthesise(netlist, tech, orders_tried=ORDERS_TRIED, search_nodes=None, evaluations=None):
    """Place and route a cell netlist; return the narrowest clean layout found. Each trunk assignment searches at
    most search_nodes nodes (route.SEARCH_NODES unless given), and each descent of a large cell's arrangement
    measures at most evaluations arrangements (arrange.EVALUATIONS unless given)."""
    search_nodes = route.SEARCH_NODES if search_nodes is None else search_nodes
    check_lengths(netlist, tech)
    fingers = diffusion.fold(netlist.devices, tech.max_finger)
    try:
        orders = diffusion.common_orders(fingers)
        arranged = False
    except diffusion.DiffusionError:
        # A cell too large for one search is arranged group by group, best arrangement first
        orders = arrange.arranged_orders(fingers, netlist.inputs, netlist.ports, tech, evaluations=evaluations)
        arranged = True
    candidates = []
    for steps in orders:
        columns = diffusion.columns_from_order(steps, netlist.ports)
        nets = route.collect_nets(columns, netlist.ports)
        rank = len(candidates) if arranged else route.blocked_crossings(nets)
        candidates.append((rank, len(candidates), columns, nets))
    candidates.sort(key=lambda item: item[:2])
    best, errors, crowded, unrouted, narrow = None, [], [], [], []
    tried = candidates[:orders_tried]
    for _, _, columns, nets in tried:
        rows = route.Rows(tech, columns)
        try:
            route.check_contacts(rows, netlist.name)
        except route.ContactError as error:
            narrow.append(error)
            continue
        try:
            route.check_capacity(nets, rows, netlist.name)
        except route.CapacityError as error:
            crowded.append(error)
            continue
        solutions = route.assign(nets, rows, node_limit=search_nodes)
        if not solutions:
            # Second plan: spread Metal2 tracks, which let Via1 of different nets share a column on
            # adjacent tracks, and Metal2 pins' stubs anywhere along their trunks
            spread = route.Rows(tech, columns, spread=True)
            if len(spread.m2_tracks) == len(rows.m2_tracks):
                rows = spread
                solutions = route.assign(nets, rows, node_limit=search_nodes, further=True)
        if not solutions:
            unrouted.append(route.crowding(nets, rows))
        for choices in solutions:
            try:
                layout = _draw(netlist, tech, rows, nets, choices)
            except (place.PlaceError, route.RouteError) as error:
                errors.append(error)
                continue
            if best is None or layout.width < best.width:
                best = layout
    # Without a layout, a finger too narrow for its contact is the first thing to fix
    if best is None and narrow:
        raise narrow[0]
    if best is None and len(crowded) == len(tried):
        raise crowded[0]
    if best is None:
        blocked = [e for e in errors if isinstance(e, access.AccessError)]
        fallback = f"no trunk assignment fits the channel ({unrouted[0]})" if unrouted else "no layout drawn"
        detail = (blocked or errors or [fallback])[0]
        raise LayoutError(f"{netlist.name}: no clean layout found ({detail})")
    return best


def check_lengths(netlist, tech):
    """Stop at the first device shorter than its type's least gate length."""
    for device in netlist.devices:
        key = "nmos_gate_length" if device.kind == "n" else "pmos_gate_length"
        least = getattr(tech, key)
        if device.l < least:
            raise LayoutError(f"{netlist.name}: device {device.name} has L = {device.l / 1000:g} um, less than the "
                              f"{least / 1000:g} um of {tech.rule(key)}")


def _draw(netlist, tech, rows, nets, choices):
    columns = rows.columns
    occupancy = route.Occupancy(rows)
    route.fixed_intervals(occupancy, columns)
    for name, choice in choices.items():
        for layer, index, low, high in route.net_intervals(occupancy, nets[name], choice):
            occupancy.add(layer, index, name, low, high)
    local = devices.column_shapes(rows, occupancy, choices, nets)

    stretch = {}
    # Each column's shapes at the position they were last moved to; a widened gap moves only the columns after it
    placed = [(None, []) for _ in local]

    def draw(positions):
        shapes = []
        for index, group in enumerate(local):
            x = positions[index]
            if placed[index][0] != x:
                placed[index] = (x, [r.moved(x) for r in group])
            shapes += placed[index][1]
        shapes += devices.diffusion_fill(rows, positions)
        shapes += route.trunk_shapes(rows, nets, choices, positions, stretch)
        return shapes

    gaps = place.initial_gaps(tech, columns)
    for _ in range(place.REPAIR_ROUNDS):
        positions, shapes = place.repair(tech, columns, draw, gaps)
        left, right = place.side_margins(tech, shapes)
        sites, width = place.cell_width(tech, left, right)
        offset = place.snap((width - (right - left)) // 2) - left
        offset -= offset % 5
        # Pin access looks at the metal only; the other shapes move once the pins have room
        metal = [r.moved(offset) for r in shapes if r.layer in ("Metal1", "Metal2")]
        short = _pin_shortfall(tech, nets, choices, positions, metal)
        if not short:
            break
        name, boundary = short
        if boundary is None:
            stretch[name] = stretch.get(name, 0) + 20
        else:
            gaps[boundary] += 20
    else:
        access.check_pins(tech, metal, _signal_pins(nets), tech.height, netlist.name)

    shapes = [r.moved(offset) for r in shapes] + devices.tap_shapes(tech, width)
    access.check_pins(tech, shapes, _signal_pins(nets), tech.height, netlist.name)
    pins = {name: [r for r in shapes if r.layer in ("Metal1", "Metal2") and r.net == name]
            for name in netlist.ports}
    return Layout(netlist.name, width, sites, shapes, pins, netlist.directions,
                  [c if isinstance(c, str) else type(c).__name__ for c in columns], choices,
                  diffusion_pieces(shapes, columns))


def diffusion_pieces(shapes, columns):
    """Source and drain Activ of every finger beside its gate, as (net, x0, y0, x1, y1)."""
    gates = {}
    for r in shapes:
        column = columns[r.owner] if r.layer == "GatPoly" and r.owner is not None else None
        if isinstance(column, diffusion.GateColumn):
            gates.setdefault(r.owner, []).append(r)
    pieces = []
    for r in shapes:
        if r.layer != "Activ" or r.owner is None or not (r.net or "").startswith("strip_"):
            continue
        row = r.net.split("_")[1]
        length = getattr(columns[r.owner], row).l
        line = next(g for g in gates[r.owner] if g.width == length and g.y0 <= r.y0 and r.y1 <= g.y1)
        for side, x0, x1 in ((-1, r.x0, line.x0), (1, line.x1, r.x1)):
            net = getattr(columns[r.owner + side], row)
            if x1 > x0 and net:
                pieces.append((net, x0, r.y0, x1, r.y1))
    return sorted(pieces)


def _signal_pins(nets):
    return [name for name, net in nets.items() if net.pin]


def _pin_shortfall(tech, nets, choices, positions, shapes):
    """First pin with too few access points, as (net, gap to widen or None)."""
    for name in _signal_pins(nets):
        points = access.pin_points(tech, shapes, name, tech.height)
        if len(access.tracks_reached(points)) < tech.pin_tracks:
            first, last = route.trunk_span(nets[name], choices[name])
            if first < 0 or last >= len(positions):
                return name, None
            return name, last - 1
    return None


def to_gds(layout, tech):
    """A gdstk library with one top cell, labelled pins and the prBoundary."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(layout.name)
    merged = {}
    for rect in layout.shapes:
        if rect.layer in DRAWN:
            merged.setdefault(DRAWN[rect.layer], []).append(rect)
    for name, rects in merged.items():
        layer = tech.layers[name]
        for r in rects:
            top.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                                    layer=layer.layer, datatype=layer.datatype))
    label_layer = tech.layers["Metal1_label"]
    for name, rects in layout.pins.items():
        for r in rects:
            pin_layer = tech.layers[f"{r.layer}_pin"]
            top.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                                    layer=pin_layer.layer, datatype=pin_layer.datatype))
        anchor = max((r for r in rects if r.layer == "Metal1"), key=lambda r: r.area)
        top.add(gdstk.Label(name, ((anchor.x0 + anchor.x1) / 2000, (anchor.y0 + anchor.y1) / 2000),
                            layer=label_layer.layer, texttype=label_layer.datatype))
    boundary = tech.layers["prBoundary"]
    top.add(gdstk.rectangle((0, 0), (layout.width / 1000, tech.height / 1000),
                            layer=boundary.layer, datatype=boundary.datatype))
    return library


def digest(library):
    """SHA-256 of the top cell's polygons and labels, sorted."""
    top = library.top_level()[0]
    lines = []
    for polygon in top.polygons:
        points = " ".join(f"{round(x * 1000)},{round(y * 1000)}" for x, y in polygon.points)
        lines.append(f"{polygon.layer}/{polygon.datatype} {points}")
    for label in top.labels:
        x, y = label.origin
        lines.append(f"text {label.layer}/{label.texttype} {label.text} {round(x * 1000)},{round(y * 1000)}")
    return hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()


def build(name, cells_dir, gds_dir, tech=None):
    """Read cells/NAME.cdl, synthesise it and write build/gds/NAME.gds."""
    tech = tech or Tech()
    gds_path = Path(gds_dir) / f"{name}.gds"
    gds_path.unlink(missing_ok=True)
    netlist = read_cell(Path(cells_dir) / f"{name}.cdl")
    layout = synthesise(netlist, tech)
    library = to_gds(layout, tech)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds_path))
    return layout, library
