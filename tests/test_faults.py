"""Planted faults and their targets"""

import subprocess
import tomllib
from pathlib import Path

import pytest

from optra.layout.cell import synthesise
from optra.geometry import gap
from optra.netlist import read_cell
from optra.tech import Tech

ROOT = Path(__file__).resolve().parent.parent


def faults():
    with open(ROOT / "signoff" / "optra.toml", "rb") as handle:
        return {f["name"]: f for f in tomllib.load(handle)["fault"]}


@pytest.mark.parametrize("cell", ["op_mino3_1", "op_maj3_1"])
def test_router_fault_meets_a_pair_at_exact_space(cell):
    tech = Tech()
    print(f"checking that {cell} holds a Metal1 pair of two nets exactly M1.b ({tech.metal1_space} nm) apart")
    layout = synthesise(read_cell(ROOT / "cells" / f"{cell}.cdl"), tech)
    metal1 = [r for r in layout.shapes if r.layer == "Metal1" and r.net]
    pairs = [(a, b) for i, a in enumerate(metal1) for b in metal1[i + 1:]
             if a.net != b.net and gap(a, b) == tech.metal1_space]
    closer = [(a, b) for i, a in enumerate(metal1) for b in metal1[i + 1:]
              if a.net != b.net and gap(a, b) < tech.metal1_space]
    print(f"  {len(pairs)} pairs at exactly {tech.metal1_space} nm, {len(closer)} closer")
    assert pairs
    assert not closer


def test_fault_patches_apply_and_say_so(tmp_path):
    for name, entry in faults().items():
        patch = ROOT / entry["patch"]
        print(f"checking that {patch.name} says it is a deliberate test bug and applies to a copy")
        assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT,
                                capture_output=True, text=True)
        print("  " + result.stdout.strip().replace("\n", "\n  "))
        assert result.returncode == 0, result.stderr
