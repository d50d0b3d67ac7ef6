"""Planted faults and their targets"""

import subprocess
import tomllib
from pathlib import Path

import pytest

from optra.layout.build import layout
from optra.layout import place, route
from optra.layout.cell import synthesise
from optra.geometry import gap
from optra.netlist import read_cell
from optra.tech import Tech

ROOT = Path(__file__).resolve().parent.parent


def faults():
    with open(ROOT / "signoff" / "optra.toml", "rb") as handle:
        return {f["name"]: f for f in tomllib.load(handle)["fault"]}


def drc_cell(entry):
    """The cell whose drc item a fault entry fails."""
    check, _, cell = entry.get("fails", "").partition(":")
    assert check == "drc" and cell, f"fault {entry['name']} fails {entry.get('fails')!r}, not drc:CELL"
    return cell


def side_gap(a, b):
    """Horizontal gap of two shapes whose heights overlap, or None for shapes not side by side."""
    if min(a.y1, b.y1) <= max(a.y0, b.y0):
        return None
    return max(a.x0 - b.x1, b.x0 - a.x1)


def test_placement_fault_meets_a_pair_at_exact_space():
    tech = Tech()
    cell = drc_cell(faults()["router_m1_space"])
    print(f"checking that {cell} holds Metal1 of two nets in different columns side by side exactly M1.b "
          f"({tech.metal1_space} nm) apart, and no pair closer")
    drawn = synthesise(read_cell(ROOT / "cells" / f"{cell}.cdl"), tech)
    metal1 = [r for r in drawn.shapes if r.layer == "Metal1" and r.net]
    pairs = [(a, b) for i, a in enumerate(metal1) for b in metal1[i + 1:] if a.net != b.net]

    # Shapes stacked in one column are spaced by the router's tracks, the rest by the column placement
    exact = [(a, b) for a, b in pairs if not place.stacked(a, b) and side_gap(a, b) == tech.metal1_space]
    closer = [(a, b) for a, b in pairs if gap(a, b) < tech.metal1_space]
    print(f"  {len(exact)} pairs at exactly {tech.metal1_space} nm, {len(closer)} closer")
    for a, b in exact:
        print(f"  {a.net} ({a.x0},{a.y0};{a.x1},{a.y1}) and {b.net} ({b.x0},{b.y0};{b.x1},{b.y1})")
    assert exact
    assert not closer


@pytest.mark.parametrize("cell", ["op_mino3_1", "op_maj3_1"])
def test_trunk_pitch_below_metal1_space_stops_the_cell(cell, tmp_path, monkeypatch, capsys):
    stale = tmp_path / "gds" / f"{cell}.gds"
    stale.parent.mkdir()
    stale.write_text("left from an earlier run")

    # Trunk pitch and the router's Metal1 space both follow route.metal1_space
    monkeypatch.setattr(route, "metal1_space", lambda tech: tech.metal1_space - 5)
    code = layout([cell], ROOT / "cells", tmp_path, Tech())
    error = capsys.readouterr().err
    print(f"checking that {cell} with trunks 5 nm closer than M1.b stops at the access count and leaves no GDS")
    print("  " + error.strip())
    assert code == 1
    assert "keeps 0 access points" in error
    assert not stale.exists()
    assert not (tmp_path / "lef" / f"{cell}.lef").exists()


def test_fault_patches_apply_and_say_so(tmp_path):
    for name, entry in faults().items():
        patch = ROOT / entry["patch"]
        print(f"checking that {patch.name} says it is a deliberate test bug and applies to a copy")
        assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT,
                                capture_output=True, text=True)
        print("  " + result.stdout.strip().replace("\n", "\n  "))
        assert result.returncode == 0, result.stderr


def test_d_clk_swap_patch_swaps_only_d_and_clk(tmp_path):
    patch = ROOT / "tests" / "faults" / "tmrdff_d_clk_swap.patch"
    print(f"checking that {patch.name} says it is a deliberate test bug and swaps D and CLK in every device of "
          f"op_tmrdff_1 and nothing else")
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    (tmp_path / "cells").mkdir()
    original = ROOT / "cells" / "op_tmrdff_1.cdl"
    (tmp_path / "cells" / original.name).write_text(original.read_text())
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    print("  " + (result.stdout + result.stderr).strip().replace("\n", "\n  "))
    assert result.returncode == 0, "the patch no longer applies to cells/op_tmrdff_1.cdl; make it again"

    # Compare device by device with D and CLK exchanged
    before = read_cell(original)
    after = read_cell(tmp_path / "cells" / original.name)
    swap = {"D": "CLK", "CLK": "D"}
    terminals = ("drain", "gate", "source", "bulk")
    assert (after.ports, after.directions) == (before.ports, before.directions)
    assert [d.name for d in after.devices] == [d.name for d in before.devices]
    moved = 0
    for old, new in zip(before.devices, after.devices):
        expected = [swap.get(getattr(old, t), getattr(old, t)) for t in terminals]
        assert [getattr(new, t) for t in terminals] == expected, f"device {old.name}"
        assert (new.model, new.w, new.l) == (old.model, old.w, old.l)
        moved += expected != [getattr(old, t) for t in terminals]
    print(f"  {moved} of {len(before.devices)} devices have D and CLK exchanged")
    assert moved == sum(1 for d in before.devices if {"D", "CLK"} & {getattr(d, t) for t in terminals})
    assert moved > 0
