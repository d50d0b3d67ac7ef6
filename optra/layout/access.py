"""Pin access points on the block's Metal2 grid"""

from dataclasses import dataclass

from ..geometry import Rect, XOrdered, gap
from .route import RouteError


class AccessError(RouteError):
    pass


@dataclass(frozen=True)
class AccessPoint:
    net: str
    x: int
    y: int
    segment: tuple


def segment_length(tech):
    """Free Metal2 track a stacked Via2 needs: M2.d over M2.a, on the 5 nm grid."""
    length = -(-tech.metal2_area // tech.metal2_width)
    return -(-length // 5) * 5


def grid_xs(tech, x0, x1):
    """Metal2 grid tracks from x0 to x1."""
    k = max(0, -(-(x0 - tech.m2_x_offset) // tech.m2_x_pitch))
    found = []
    while tech.m2_x_offset + k * tech.m2_x_pitch <= x1:
        found.append(tech.m2_x_offset + k * tech.m2_x_pitch)
        k += 1
    return found


def landing(tech, x, y, net):
    """Metal1 of a Via1 landing, long in x, centred on (x, y)."""
    return Rect("Metal1", x - tech.landing_long // 2, y - tech.landing // 2,
                x + tech.landing_long // 2, y + tech.landing // 2, net)


def free_segment(tech, x, y, foreign_metal2, height):
    """Lowest Metal2 segment on track x that holds the landing at y and keeps M2.b, or None."""
    length = segment_length(tech)
    half_width = tech.m2_width // 2
    pad_low = y - tech.m2_landing_long // 2
    pad_high = y + tech.m2_landing_long // 2
    near = [r for r in foreign_metal2
            if r.x0 - tech.metal2_space < x + half_width and x - half_width < r.x1 + tech.metal2_space]
    start = max(0, pad_high - length)
    while start <= pad_low and start + length <= height:
        segment = Rect("Metal2", x - half_width, start, x + half_width, start + length)
        blocker = next((r for r in near if gap(segment, r) < tech.metal2_space), None)
        if blocker is None:
            return start, start + length
        # A shape above the segment only comes nearer as the segment rises
        if blocker.y0 >= segment.y1:
            return None

        # Rise past the shape below before looking at the others again
        while start <= pad_low and start + length <= height and gap(segment, blocker) < tech.metal2_space:
            start += 5
            segment = Rect("Metal2", x - half_width, start, x + half_width, start + length)
    return None


def candidates(tech, shapes, net):
    """Via1 landings on the grid tracks over a pin's horizontal Metal1 shapes."""
    pin_rects = [r for r in shapes if r.layer == "Metal1" and r.net == net]
    if not pin_rects:
        raise AccessError(f"pin {net} has no Metal1 shape")
    half = tech.landing_long // 2
    for rect in pin_rects:
        # Vertical strips are narrower than a landing and are not counted
        if rect.height < tech.landing:
            continue
        y = (rect.y0 + rect.y1) // 2
        for x in grid_xs(tech, rect.x0 + half, rect.x1 - half):
            yield x, y, landing(tech, x, y, net)


def pin_points(tech, shapes, net, height):
    """Access points of one pin net."""
    foreign_metal1 = XOrdered([r for r in shapes if r.layer == "Metal1" and r.net != net])
    foreign_metal2 = [r for r in shapes if r.layer == "Metal2" and r.net != net]
    points = []
    for x, y, pad in candidates(tech, shapes, net):
        near = foreign_metal1.near(pad.x0, pad.x1, tech.metal1_space)
        if any(gap(pad, r) < tech.metal1_space for r in near):
            continue
        segment = free_segment(tech, x, y, foreign_metal2, height)
        if segment:
            points.append(AccessPoint(net, x, y, segment))
    return points


def tracks_reached(points):
    return sorted({p.x for p in points})


def blockers(tech, shapes, net):
    """Other nets' shapes that take a landing or its free segment from the pin."""
    reach = segment_length(tech) + tech.metal2_space
    found = []
    for x, y, pad in candidates(tech, shapes, net):
        window = Rect("Metal2", x - tech.m2_width // 2, y - reach, x + tech.m2_width // 2, y + reach)
        for other in shapes:
            if other.net == net or other in found:
                continue
            if other.layer == "Metal1" and gap(pad, other) < tech.metal1_space:
                found.append(other)
            elif other.layer == "Metal2" and gap(window, other) < tech.metal2_space:
                found.append(other)
    return found


def check_pins(tech, shapes, pins, height, cell_name=""):
    """Access points of every signal pin; stop naming a pin that keeps too few."""
    reached = {}
    for net in pins:
        points = pin_points(tech, shapes, net, height)
        reached[net] = tracks_reached(points)
        if len(reached[net]) < tech.pin_tracks:
            in_way = ", ".join(f"{r.layer} {r.net} ({r.x0},{r.y0};{r.x1},{r.y1})"
                               for r in blockers(tech, shapes, net)) or "none"
            raise AccessError(
                f"{cell_name}: pin {net} keeps {len(reached[net])} access points on Metal2 tracks "
                f"{[x / 1000 for x in reached[net]]} um, needs {tech.pin_tracks}; shapes in the way: {in_way}")
    return reached
