"""Replica separation of storage-node diffusion"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
REPLICAS = (0, 1, 2)
STORAGE = ("M", "MB", "SN", "STATE")

# int() also takes "+5", " 5" and "1_0", none of which the layout command writes
INTEGER = re.compile(r"-?\d+")


class SeparationError(Exception):
    pass


@dataclass(frozen=True)
class Closest:
    distance: float
    replicas: tuple
    nets: tuple
    rects: tuple


def replica_nets(prefixes, replicas=REPLICAS):
    """Net names of each replica, as {replica: [prefix + replica, ...]}."""
    return {r: [f"{prefix}{r}" for prefix in prefixes] for r in replicas}


# Figures of the report
FIGURES = (
    ("STATE nets", replica_nets(("STATE",))),
    ("storage nets", replica_nets(STORAGE)),
)


def read_listing(path):
    """Activ pieces of a diffusion listing, as (net, x0, y0, x1, y1) in nm."""
    path = Path(path)
    if not path.is_file():
        raise SeparationError(f"{path}: file not found")
    pieces = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split()
        if len(words) != 5:
            raise SeparationError(f"{path}:{number}: {len(words)} fields, expected NET x0 y0 x1 y1: {text!r}")
        net, *numbers = words
        bad = [word for word in numbers if INTEGER.fullmatch(word) is None]
        if bad:
            raise SeparationError(f"{path}:{number}: {bad[0]!r} is not an integer in nm: {text!r}")
        x0, y0, x1, y1 = (int(word) for word in numbers)
        if x1 <= x0 or y1 <= y0:
            raise SeparationError(f"{path}:{number}: empty rectangle, x1 <= x0 or y1 <= y0: {text!r}")
        pieces.append((net, x0, y0, x1, y1))
    if not pieces:
        raise SeparationError(f"{path}: no Activ pieces in the listing")
    return pieces


def gap(a, b):
    """Euclidean gap between rectangles (x0, y0, x1, y1); zero when they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


def closest(groups):
    """Smallest gap between pieces of different replicas, from {replica: [(net, rect), ...]}."""
    filled = sorted(r for r, pieces in groups.items() if pieces)
    if len(filled) < 2:
        raise SeparationError(f"pieces of {len(filled)} replica(s), at least 2 are needed")

    # Compare every pair. The key breaks ties by replica, net and rectangle, so the input order never
    # changes the answer.
    best = None
    for i, a in enumerate(filled):
        for b in filled[i + 1:]:
            for net_a, rect_a in groups[a]:
                for net_b, rect_b in groups[b]:
                    key = (gap(rect_a, rect_b), a, b, net_a, tuple(rect_a), net_b, tuple(rect_b))
                    if best is None or key < best:
                        best = key
    distance, a, b, net_a, rect_a, net_b, rect_b = best
    return Closest(distance, (a, b), (net_a, net_b), (rect_a, rect_b))


def separation(pieces, nets_of_replica):
    """Closest pieces of different replicas' nets; every net must have Activ."""
    # Assign nets to replicas
    owner = {}
    for replica, nets in nets_of_replica.items():
        for net in nets:
            if net in owner and owner[net] != replica:
                raise SeparationError(f"net {net} is given to replicas {owner[net]} and {replica}")
            owner[net] = replica

    # Group pieces by replica
    groups = {replica: [] for replica in nets_of_replica}
    for net, x0, y0, x1, y1 in pieces:
        if net in owner:
            groups[owner[net]].append((net, (x0, y0, x1, y1)))

    # A net without Activ would drop out of the search and leave a distance that is too large
    found = {net for net, *_ in pieces}
    missing = [f"{net} (replica {owner[net]})" for net in owner if net not in found]
    if missing:
        raise SeparationError(f"no Activ piece of {', '.join(missing)}")
    return closest(groups)


def measure(path):
    """Pieces of a listing and every figure of it, as (pieces, [(name, Closest), ...])."""
    pieces = read_listing(path)
    figures = []
    for name, nets in FIGURES:
        try:
            figures.append((name, separation(pieces, nets)))
        except SeparationError as error:
            raise SeparationError(f"{path}: {name}: {error}") from None
    return pieces, figures


def _um(rect):
    return "(" + ", ".join(f"{value / 1000:.3f}" for value in rect) + ")"


def describe(name, found):
    """One report line of a figure."""
    (a, b), (net_a, net_b), (rect_a, rect_b) = found.replicas, found.nets, found.rects
    return (f"  {name}: {found.distance / 1000:.3f} um between replicas {a} and {b}, "
            f"{net_a} {_um(rect_a)} and {net_b} {_um(rect_b)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m optra.separation",
                                     description="Distance between the storage-node Activ of different replicas")
    parser.add_argument("name", help="cell name, e.g. op_tmrdff_1")
    parser.add_argument("--build-dir", type=Path, default=ROOT / "build")
    args = parser.parse_args(argv)
    path = args.build_dir / "layout" / f"{args.name}.diffusion.txt"

    print(f"separation {args.name}", flush=True)
    try:
        pieces, figures = measure(path)
    except SeparationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"  {len(pieces)} Activ pieces in {path}", flush=True)
    for name, found in figures:
        print(describe(name, found), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
