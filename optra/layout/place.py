"""Column positions, cell width and spacing repair"""

from .diffusion import DiffColumn, GateColumn
from ..geometry import Rect, check_spacing

REPAIR_ROUNDS = 60


class PlaceError(Exception):
    pass


def spacing_rules(tech):
    t = tech
    same = {
        "Metal1": (t.metal1_space, "M1.b"),
        "Metal2": (t.metal2_space, "M2.b"),
        "GatPoly": (t.gate_poly_space, "Gat.b"),
        "Activ": (t.activ_space, "Act.b"),
        "Via1": (t.via1_space, "V1.b"),
        "ContD": (t.cont_space, "Cnt.b"),
        "ContG": (t.cont_space, "Cnt.b"),
    }
    cross = {
        ("ContD", "GatPoly"): (t.activ_cont_gate_space, "Cnt.f"),
        ("ContG", "Activ"): (t.gate_cont_activ_space, "Cnt.e"),
        ("GatPad", "Activ"): (t.gate_poly_activ_space, "Gat.d"),
        ("ContD", "ContG"): (t.cont_space, "Cnt.b"),
    }
    return same, cross


def initial_gaps(tech, columns):
    """Least distance between each column centre and the next."""
    t = tech
    gaps = []
    for index in range(len(columns) - 1):
        left, right = columns[index], columns[index + 1]
        if left == "break" or right == "break":
            gaps.append(0)
            continue
        gate = left if isinstance(left, GateColumn) else right
        diff = right if isinstance(left, GateColumn) else left
        # The gate's extent on the side that faces the diffusion column
        side = gate.sides[1] if gate is left else gate.sides[0]
        contacted = any(getattr(diff, row) and getattr(diff, f"{row}_contact") for row in ("n", "p"))
        if contacted:
            gaps.append(side + t.activ_cont_gate_space + t.cont_size // 2)
        else:
            gaps.append(side + (t.gate_poly_space + 1) // 2)
    # A break puts two strip ends an Activ space apart
    end = t.cont_size // 2 + t.activ_enclosure_cont
    for index, column in enumerate(columns):
        if column == "break":
            gaps[index - 1] = end + t.activ_space + end
            gaps[index] = 0
    return [snap(g) for g in gaps]


def snap(value, step=5):
    return -(-value // step) * step


def positions_from(gaps):
    positions = [0]
    for g in gaps:
        positions.append(positions[-1] + g)
    return positions


def owner_of(rect, positions):
    """The column whose centre is nearest a shape without an owner."""
    if rect.owner is not None:
        return rect.owner
    middle = (rect.x0 + rect.x1) / 2
    return min(range(len(positions)), key=lambda i: abs(positions[i] - middle))


def stacked(a, b):
    """Shapes one above the other in a column or under a trunk: their spacing is the router's."""
    if a.owner is not None and b.owner is not None:
        return a.owner == b.owner
    return a.x0 < b.x1 and b.x0 < a.x1


def repair(tech, columns, draw, gaps):
    """Widen column gaps until the generator's own spacing check is clean."""
    same, cross = spacing_rules(tech)
    for _ in range(REPAIR_ROUNDS):
        positions = positions_from(gaps)
        shapes = draw(positions)
        faults = [f for f in check_spacing(shapes, same, cross) if not stacked(f.a, f.b)]
        if not faults:
            return positions, shapes
        widened = set()
        for fault in faults:
            first = owner_of(fault.a, positions)
            second = owner_of(fault.b, positions)
            if first == second:
                raise PlaceError(f"shapes of one column too close: {fault}")
            boundary = min(first, second)
            deficit = snap(int(fault.required - fault.distance + 0.999))
            if boundary in widened:
                continue
            gaps[boundary] += max(deficit, 5)
            widened.add(boundary)
    raise PlaceError(f"spacing not clean after {REPAIR_ROUNDS} rounds: {faults[0]}")


def side_margins(tech, shapes):
    """Distance each shape needs from the cell sides."""
    margin = dict(tech.edge_margin)
    margin["ContD"] = margin["ContG"] = margin["Cont"]
    margin["GatPad"] = margin["GatPoly"]
    margin["PActiv"] = max(margin["Activ"], tech.psd_enclosure_pactiv - tech.psd_x_ext)

    # Take the extremes of each layer first, P strips apart from other Activ
    ends = {}
    for r in shapes:
        layer = r.layer
        if layer == "Activ" and r.net and r.net.startswith("strip_p"):
            layer = "PActiv"
        if layer in ends:
            low, high = ends[layer]
            if r.x0 < low or r.x1 > high:
                ends[layer] = (min(low, r.x0), max(high, r.x1))
        else:
            ends[layer] = (r.x0, r.x1)
    left = min(low - margin.get(layer, 0) for layer, (low, _) in ends.items())
    right = max(high + margin.get(layer, 0) for layer, (_, high) in ends.items())
    return left, right


def cell_width(tech, left, right):
    sites = -(-(right - left) // tech.site)
    return sites, sites * tech.site
