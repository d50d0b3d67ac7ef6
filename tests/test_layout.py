"""Drawn cells: pins, widths and determinism"""

from pathlib import Path

import pytest

from optra.cell import digest, synthesise, to_gds
from optra.netlist import read_cell
from optra.tech import Tech

ROOT = Path(__file__).resolve().parent.parent
LIMITS = {"op_mino3_1": 9, "op_maj3_1": 11}


@pytest.fixture(scope="module")
def tech():
    return Tech()


@pytest.fixture(scope="module")
def layouts(tech):
    return {name: synthesise(read_cell(ROOT / "cells" / f"{name}.cdl"), tech) for name in LIMITS}


def grid_tracks(tech, rect):
    """Metal2 grid tracks whose Via1 landing fits inside a Metal1 rectangle."""
    half = tech.landing_long // 2
    found = []
    x = tech.m2_x_offset
    while x <= rect.x1:
        if rect.x0 <= x - half and x + half <= rect.x1 and rect.height >= tech.landing:
            found.append(x)
        x += tech.m2_x_pitch
    return found


@pytest.mark.parametrize("name", sorted(LIMITS))
def test_pins_reach_two_metal2_tracks(name, layouts, tech):
    layout = layouts[name]
    for pin in layout.pins:
        if pin in ("VDD", "VSS"):
            continue
        tracks = sorted({x for r in layout.pins[pin] for x in grid_tracks(tech, r)})
        print(f"{name} pin {pin}: Metal2 tracks at x = {[x / 1000 for x in tracks]} um")
        assert len(tracks) >= tech.pin_tracks


@pytest.mark.parametrize("name", sorted(LIMITS))
def test_width_within_area_limit(name, layouts):
    sites = layouts[name].sites
    print(f"{name}: {sites} sites, limit {LIMITS[name]}")
    assert sites <= LIMITS[name]


def test_grid_track_picker_both_ends(tech):
    from optra.geometry import Rect
    print("checking the track picker on a pin just long enough and one 5 nm short")
    half = tech.landing_long // 2
    first = tech.m2_x_offset
    second = first + tech.m2_x_pitch
    exact = Rect("Metal1", first - half, 0, second + half, tech.landing)
    short = Rect("Metal1", first - half + 5, 0, second + half, tech.landing)
    assert grid_tracks(tech, exact) == [first, second]
    assert grid_tracks(tech, short) == [second]


def test_layout_is_deterministic(tech):
    print("checking that op_maj3_1 drawn twice gives one digest")
    netlist = read_cell(ROOT / "cells" / "op_maj3_1.cdl")
    first = digest(to_gds(synthesise(netlist, tech), tech))
    second = digest(to_gds(synthesise(netlist, tech), tech))
    assert first == second


def test_committed_digests_match_build(layouts, tech):
    committed = dict(line.split() for line in (ROOT / "layout" / "digests.txt").read_text().splitlines()
                     if line and not line.startswith("#"))
    for name, layout in layouts.items():
        print(f"checking {name}'s digest against layout/digests.txt")
        assert committed[name] == digest(to_gds(layout, tech))
