"""Drawn cells: pins, widths and determinism"""

from pathlib import Path

import gdstk
import pytest

from optra.geometry import Violation, check_spacing, gap, overlap_length
from optra.layout import access, arrange, diffusion, place, route
from optra.layout.cell import digest, synthesise, to_gds
from optra.netlist import read_cell
from optra.tech import Tech

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# Widths in sites: each voter's limit, and op_tmrdff_1's area goal of 154.224 um2 over 0.48 by 3.78 um sites
LIMITS = {"op_mino3_1": 9, "op_maj3_1": 11, "op_tmrdff_1": 85}
# Arrangements per descent and trunk assignment nodes for the register that does not fit, a quarter and a tenth
# of a drawn cell's
REGISTER_EVALUATIONS = 1000
REGISTER_SEARCH_NODES = 200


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


def test_layout_is_deterministic(built_layout, tech):
    print("checking that op_maj3_1 drawn here gives the digest of the drawing that make layout wrote in its own "
          "process")
    netlist = read_cell(ROOT / "cells" / "op_maj3_1.cdl")
    drawn = digest(to_gds(synthesise(netlist, tech), tech))
    assert drawn == digest(to_gds(built_layout("op_maj3_1"), tech))


def plain_spacing(rects, same_layer, cross_layer):
    """The spacing check written plainly: each shape against every later one in x order, or every one."""
    by_layer = {}
    for rect in rects:
        by_layer.setdefault(rect.layer, []).append(rect)
    faults = []

    def sweep(left, right, space, rule, same):
        right_sorted = sorted(right, key=lambda r: r.x0)
        for index, a in enumerate(sorted(left, key=lambda r: r.x0) if same else left):
            for b in right_sorted[index + 1:] if same else right_sorted:
                if b.x0 > a.x1 + space:
                    break
                distance = gap(a, b)
                if distance >= space:
                    continue
                if same and a.net is not None and a.net == b.net and overlap_length(a, b) > 0:
                    continue
                faults.append(Violation(rule, a, b, distance, space))

    for layer, (space, rule) in same_layer.items():
        sweep(by_layer.get(layer, []), by_layer.get(layer, []), space, rule, True)
    for (first, second), (space, rule) in cross_layer.items():
        sweep(by_layer.get(first, []), by_layer.get(second, []), space, rule, False)
    return faults


@pytest.mark.parametrize("shift", [0, -150])
def test_spacing_check_finds_the_plain_faults(built_layout, tech, shift):
    shapes = [r.moved(shift) if r.owner is not None and r.owner >= 6 else r for r in built_layout("op_maj3_1").shapes]
    same, cross = place.spacing_rules(tech)
    faults = check_spacing(shapes, same, cross)
    print(f"checking that the spacing check on op_maj3_1, columns from 6 on moved by {shift} nm, finds the "
          f"{len(faults)} faults of the plain pair by pair check, in its order")
    assert faults == plain_spacing(shapes, same, cross)
    assert shift == 0 or [f for f in faults if not place.stacked(f.a, f.b)]


def test_committed_digests_match_build(layouts, tech):
    committed = dict(line.split() for line in (ROOT / "layout" / "digests.txt").read_text().splitlines()
                     if line and not line.startswith("#"))
    for name, layout in layouts.items():
        print(f"checking {name}'s digest against layout/digests.txt and build/layout/{name}.digest")
        assert committed[name] == digest(to_gds(layout, tech))
        assert (ROOT / "build" / "layout" / f"{name}.digest").read_text().strip() == committed[name]


def test_register_that_does_not_fit_stops(tmp_path, capsys, monkeypatch, tech):
    from optra.layout.build import layout
    # Fewer arrangements and search nodes than a drawn cell gets: the register stops all the same
    monkeypatch.setattr(arrange, "EVALUATIONS", REGISTER_EVALUATIONS)
    monkeypatch.setattr(route, "SEARCH_NODES", REGISTER_SEARCH_NODES)
    print(f"checking that a register with two clock pairs per replica, arranged within {REGISTER_EVALUATIONS} "
          "evaluations per descent, stops with density, capacity and crossing nets, and leaves no GDS")
    assert layout(["tmrdff_two_clock_pairs"], ROOT / "tests" / "cases", tmp_path, tech) == 1
    error = capsys.readouterr().err
    print("  " + error.strip())
    assert "channel density" in error and "capacity" in error and "crossing nets" in error
    assert not (tmp_path / "gds" / "tmrdff_two_clock_pairs.gds").exists()
    assert not (tmp_path / "lef" / "tmrdff_two_clock_pairs.lef").exists()


def test_finger_too_narrow_for_a_contact_stops(tmp_path, capsys, tech):
    from optra.layout.build import layout
    need = (tech.cont_size + 2 * tech.activ_enclosure_cont) / 1000
    print(f"checking that a 0.25 um finger, below the {need:.2f} um of one contact, stops naming the device, its "
          f"width and {tech.rule('activ_enclosure_cont')}, and leaves no GDS")
    assert layout(["narrow_finger"], ROOT / "tests" / "cases", tmp_path, tech) == 1
    error = capsys.readouterr().err
    print("  " + error.strip())
    assert "device MN1 is 0.25 um wide" in error
    assert f"{need:.2f} um" in error
    assert tech.rule("activ_enclosure_cont") in error and tech.rule("cont_size") in error
    assert "Traceback" not in error
    assert not (tmp_path / "gds" / "narrow_finger.gds").exists()
    assert not (tmp_path / "lef" / "narrow_finger.lef").exists()


# Long-channel cases: a delay of two inverters, a C-element fed by two, a chain over gate lengths and a stack
LONG_CHANNEL = ("lc_delay", "lc_celement3", "lc_lengths", "lc_stack")


def channels(library, tech):
    """Each channel where GatPoly crosses Activ, as (length in x, width in y, corner count) in nm."""
    top = library.top_level()[0]

    def shapes(name):
        layer = tech.layers[name]
        return [p for p in top.polygons if (p.layer, p.datatype) == (layer.layer, layer.datatype)]

    found = []
    for polygon in gdstk.boolean(shapes("GatPoly"), shapes("Activ"), "and"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round((x1 - x0) * 1000), round((y1 - y0) * 1000), len(polygon.points)))
    return sorted(found)


@pytest.mark.parametrize("name", LONG_CHANNEL)
def test_long_channel_gates_drawn_at_their_length(name, tech):
    netlist = read_cell(CASES / f"{name}.cdl")
    fingers = diffusion.fold(netlist.devices, tech.max_finger)
    expected = sorted((f.l, f.w, 4) for f in fingers)
    print(f"checking that {name} draws every channel as a rectangle of its device's L by W, "
          f"lengths {sorted({f.l / 1000 for f in fingers})} um")
    first = to_gds(synthesise(netlist, tech), tech)
    drawn = channels(first, tech)
    for length, width, corners in drawn:
        print(f"  channel {length / 1000:.3f} by {width / 1000:.2f} um, {corners} corners")
    assert drawn == expected

    print(f"checking that {name} drawn a second time gives the same digest")
    assert digest(to_gds(synthesise(netlist, tech), tech)) == digest(first)


def test_gate_below_least_length_stops(tmp_path, capsys, tech):
    from optra.layout.build import layout
    print(f"checking that a 0.12 um NMOS, below the {tech.nmos_gate_length / 1000:g} um of "
          f"{tech.rule('nmos_gate_length')}, stops naming the device and the rule, and leaves no GDS")
    assert layout(["short_gate"], CASES, tmp_path, tech) == 1
    error = capsys.readouterr().err
    print("  " + error.strip())
    assert "device MN1 has L = 0.12 um" in error and tech.rule("nmos_gate_length") in error
    assert "Traceback" not in error
    assert not (tmp_path / "gds" / "short_gate.gds").exists()
