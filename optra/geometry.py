"""Rectangles and the generator's own spacing check"""

from collections import defaultdict
from dataclasses import dataclass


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
        return Rect(self.layer, self.x0 + dx, self.y0, self.x1 + dx, self.y1, self.net,
                    self.owner if owner is None else owner)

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
    faults = []
    for layer, (space, rule) in same_layer.items():
        faults += _sweep(by_layer[layer], by_layer[layer], space, rule, same=True)
    for (first, second), (space, rule) in cross_layer.items():
        faults += _sweep(by_layer[first], by_layer[second], space, rule, same=False)
    return faults


def _sweep(left, right, space, rule, same):
    faults = []
    right_sorted = sorted(right, key=lambda r: r.x0)
    for index_a, a in enumerate(sorted(left, key=lambda r: r.x0) if same else left):
        pool = right_sorted[index_a + 1:] if same else right_sorted
        for b in pool:
            if b.x0 > a.x1 + space:
                break
            if b.x1 < a.x0 - space:
                continue
            distance = gap(a, b)
            if distance >= space:
                continue
            if same and a.net is not None and a.net == b.net and overlap_length(a, b) > 0:
                continue
            faults.append(Violation(rule, a, b, distance, space))
    return faults
