"""Rectangles and the generator's own spacing check"""

from bisect import bisect_left, bisect_right
from collections import defaultdict
from dataclasses import dataclass
from itertools import accumulate
from operator import attrgetter


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = None
    owner: int = None

    def moved(self, dx, owner=None):
        # Copy the fields past the slow __init__ of a frozen dataclass: every round of spacing repair moves
        # every shape
        rect = object.__new__(Rect)
        fields = rect.__dict__
        fields.update(self.__dict__)
        fields["x0"] = self.x0 + dx
        fields["x1"] = self.x1 + dx
        if owner is not None:
            fields["owner"] = owner
        return rect

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def area(self):
        return self.width * self.height


def gap(a, b):
    """Euclidean distance between two rectangles; zero when they touch or overlap."""
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    if dx and dy:
        return (dx * dx + dy * dy) ** 0.5
    return dx or dy


def overlap_length(a, b):
    """Length of shared edge or area overlap; zero for a corner touch."""
    ox = min(a.x1, b.x1) - max(a.x0, b.x0)
    oy = min(a.y1, b.y1) - max(a.y0, b.y0)
    if ox < 0 or oy < 0:
        return -1
    return max(ox, oy) if min(ox, oy) == 0 else ox * oy


@dataclass
class Violation:
    rule: str
    a: Rect
    b: Rect
    distance: float
    required: int

    def __str__(self):
        return (f"{self.rule}: {self.a.layer} {self.a.net} ({self.a.x0},{self.a.y0};{self.a.x1},{self.a.y1}) "
                f"to {self.b.layer} {self.b.net} ({self.b.x0},{self.b.y0};{self.b.x1},{self.b.y1}) "
                f"{self.distance:.0f} nm < {self.required} nm")


def check_spacing(rects, same_layer, cross_layer):
    """Find spacing faults among rectangles.

    same_layer maps a layer to (space, rule): different nets must keep the space, and
    shapes of one net must touch along an edge or keep the space.
    cross_layer maps a pair of layers to (space, rule), for any nets.
    """
    by_layer = defaultdict(list)
    for rect in rects:
        by_layer[rect.layer].append(rect)
    ordered = {}

    def order(layer):
        if layer not in ordered:
            ordered[layer] = XOrdered(by_layer[layer])
        return ordered[layer]

    faults = []
    for layer, (space, rule) in same_layer.items():
        faults += _sweep(by_layer[layer], order(layer), space, rule, same=True)
    for (first, second), (space, rule) in cross_layer.items():
        faults += _sweep(by_layer[first], order(second), space, rule, same=False)
    return faults


class XOrdered:
    """Rectangles in x order, their boxes, and the running maximum of their right edges."""

    def __init__(self, rects):
        self.rects = sorted(rects, key=attrgetter("x0"))
        self.boxes = [(r.x0, r.y0, r.x1, r.y1) for r in self.rects]
        self.starts = [box[0] for box in self.boxes]
        self.reach = list(accumulate((box[2] for box in self.boxes), max))

    def near(self, x0, x1, margin):
        """The rectangles that may reach within margin of the x range, in x order."""
        first = bisect_left(self.reach, x0 - margin)
        last = bisect_right(self.starts, x1 + margin)
        return self.rects[first:last]


def _sweep(left, right, space, rule, same):
    faults = []
    rects, boxes, starts = right.rects, right.boxes, right.starts
    if same:
        # One list on both sides, so each shape meets only the shapes after it in x order
        pairs = ((a, range(k + 1, bisect_right(starts, a.x1 + space))) for k, a in enumerate(rects))
    else:
        # Skip the leading shapes that all end too far left of a shape
        pairs = ((a, range(bisect_left(right.reach, a.x0 - space), bisect_right(starts, a.x1 + space)))
                 for a in left)
    for a, pool in pairs:
        ax0, ay0, ax1, ay1 = a.x0, a.y0, a.x1, a.y1
        net = a.net if same else None
        for k in pool:
            bx0, by0, bx1, by1 = boxes[k]
            # Either gap alone at the space keeps the pair apart
            dx = ax0 - bx1 if ax0 - bx1 > bx0 - ax1 else bx0 - ax1
            if dx >= space:
                continue
            dy = ay0 - by1 if ay0 - by1 > by0 - ay1 else by0 - ay1
            if dy >= space:
                continue
            if dx > 0 and dy > 0:
                distance = (dx * dx + dy * dy) ** 0.5
                if distance >= space:
                    continue
            else:
                distance = dx if dx > dy else dy
                if distance < 0:
                    distance = 0
            b = rects[k]
            # Shapes of one net that share an edge or an area are one shape (overlap_length above zero)
            if net is not None and net == b.net and dx <= 0 and dy <= 0:
                ox = (ax1 if ax1 < bx1 else bx1) - (ax0 if ax0 > bx0 else bx0)
                oy = (ay1 if ay1 < by1 else by1) - (ay0 if ay0 > by0 else by0)
                if ox >= 0 and oy >= 0 and (ox > 0 or oy > 0):
                    continue
            faults.append(Violation(rule, a, b, distance, space))
    return faults
