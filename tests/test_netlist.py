# Netlist reader tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

from optra.netlist import NetlistError, read_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Case name, line of the fault, words the message must hold
BAD_CASES = [
    ("garbled_line", 5, "four nodes"),
    ("unknown_model", 5, "unknown device model sg13_hv_pmos"),
    ("missing_vss", 2, "missing port VSS"),
    ("pininfo_extra_pin", 3, "missing port B"),
    ("no_width", 5, "MP0 has no W"),
    ("no_length", 6, "MP0 has no L"),
    ("off_grid_width", 4, "MN0 has W off the 5 nm grid"),
]
MISSING = "missing_cell"


@pytest.mark.parametrize("name, line, words", BAD_CASES, ids=[case[0] for case in BAD_CASES])
def test_bad_netlist_names_file_and_line(name, line, words):
    path = CASES / f"{name}.cdl"
    print(f"\ncheck: {path.name} stops with NetlistError at line {line} ({words})")
    with pytest.raises(NetlistError) as caught:
        read_cell(path)
    message = str(caught.value)
    print(f"  read_cell raised: {message}")
    assert message.startswith(f"{path}:{line}: ")
    assert words in message


def test_missing_file_is_named():
    path = CASES / f"{MISSING}.cdl"
    print(f"\ncheck: {path.name}, which does not exist, stops with NetlistError naming it")
    with pytest.raises(NetlistError) as caught:
        read_cell(path)
    print(f"  read_cell raised: {caught.value}")
    assert str(path) in str(caught.value)
    assert "not found" in str(caught.value)


@pytest.mark.parametrize("name", [case[0] for case in BAD_CASES] + [MISSING])
def test_bad_netlist_leaves_no_output(name, tmp_path):
    build = tmp_path / "build"
    gds = build / "gds" / f"{name}.gds"
    lef = build / "lef" / f"{name}.lef"
    digests = build / "layout" / "digests.txt"

    # Plant stale output of the same name
    for path in (gds, lef, digests):
        path.parent.mkdir(parents=True, exist_ok=True)
    gds.write_bytes(b"stale")
    lef.write_text("stale\n")
    digests.write_text(f"# stale digests\nkept_cell {'0' * 64}\n{name} {'f' * 64}\n")

    print(f"\ncheck: python -m optra layout {name} fails and removes the stale GDS, LEF and digest")
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(
        [sys.executable, "-m", "optra", "layout", name, "--cells-dir", str(CASES), "--build-dir", str(build)],
        capture_output=True, text=True, env=env, cwd=ROOT,
    )
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert f"{name}.cdl" in result.stderr
    assert not gds.exists()
    assert not lef.exists()
    names = [line.split()[0] for line in digests.read_text().splitlines() if line and not line.startswith("#")]
    print(f"  digests.txt holds: {' '.join(names)}")
    assert name not in names
    assert "kept_cell" in names


def test_mirror_majority_reads():
    path = ROOT / "cells" / "op_mino3_1.cdl"
    print(f"\ncheck: {path.name} gives 10 devices, ports Y A B C VDD VSS, NMOS 740 nm and PMOS 1120 nm")
    cell = read_cell(path)
    widths = {kind: sorted({d.w for d in cell.devices if d.kind == kind}) for kind in ("n", "p")}
    print(f"  {len(cell.devices)} devices, ports {' '.join(cell.ports)}, widths {widths}")
    assert cell.name == "op_mino3_1"
    assert len(cell.devices) == 10
    assert cell.ports == ["Y", "A", "B", "C", "VDD", "VSS"]
    assert [d.kind for d in cell.devices].count("n") == 5
    assert widths == {"n": [740], "p": [1120]}
    assert all(d.l == 130 for d in cell.devices)
