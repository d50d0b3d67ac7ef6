"""Drawn cells: pins, widths and determinism"""

from pathlib import Path

import pytest

from optra.layout import access
from optra.layout.cell import digest, synthesise, to_gds
from optra.netlist import read_cell
from optra.tech import Tech

ROOT = Path(__file__).resolve().parent.parent
# Widths in sites: each voter's limit, and op_tmrdff_1's area goal of 154.224 um2 over 0.48 by 3.78 um sites
LIMITS = {"op_mino3_1": 9, "op_maj3_1": 11, "op_tmrdff_1": 85}


@pytest.fixture(scope="module")
def tech():
    return Tech()


@pytest.fixture(scope="module")
def layouts(built_layout):
    return {name: built_layout(name) for name in LIMITS}


@pytest.mark.parametrize("name", sorted(LIMITS))
def test_every_pin_keeps_two_access_points(name, layouts, tech):
    layout = layouts[name]
    signals = [pin for pin in layout.pins if pin not in ("VDD", "VSS")]
    reached = access.check_pins(tech, layout.shapes, signals, tech.height, name)
    for pin in signals:
        print(f"{name} pin {pin}: access points on Metal2 tracks at x = {[x / 1000 for x in reached[pin]]} um")
        assert len(reached[pin]) >= tech.pin_tracks


@pytest.mark.parametrize("name", sorted(LIMITS))
def test_width_within_area_limit(name, layouts):
    sites = layouts[name].sites
    print(f"{name}: {sites} sites, limit {LIMITS[name]}")
    assert sites <= LIMITS[name]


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
        print(f"checking {name}'s digest against layout/digests.txt and build/layout/{name}.digest")
        assert committed[name] == digest(to_gds(layout, tech))
        assert (ROOT / "build" / "layout" / f"{name}.digest").read_text().strip() == committed[name]


def test_register_that_does_not_fit_stops(tmp_path, capsys, tech):
    from optra.__main__ import layout
    print("checking that a register with two clock pairs per replica stops with density, capacity and crossing "
          "nets, and leaves no GDS")
    assert layout(["tmrdff_two_clock_pairs"], ROOT / "tests" / "cases", tmp_path, tech) == 1
    error = capsys.readouterr().err
    print("  " + error.strip())
    assert "channel density" in error and "capacity" in error and "crossing nets" in error
    assert not (tmp_path / "gds" / "tmrdff_two_clock_pairs.gds").exists()
    assert not (tmp_path / "lef" / "tmrdff_two_clock_pairs.lef").exists()
