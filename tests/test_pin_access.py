# Block pin access step: tracks and missing inputs

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))
import make_tracks  # noqa: E402


def test_tracks_follow_block_grid():
    text = make_tracks.tracks()
    print("check: make_tracks sets Metal1 to Metal5 to 0.48 um in x from 0.24 um and 0.42 um in y")
    lines = [line for line in text.splitlines() if line.startswith("make_tracks")]
    assert [line.split()[1] for line in lines] == list(make_tracks.LAYERS)
    assert all("-x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42" in line for line in lines)


def test_missing_grid_fails(tmp_path):
    print("check: a missing block grid file stops make_tracks")
    with pytest.raises(FileNotFoundError):
        make_tracks.tracks(tmp_path / "block_grid.toml")


@pytest.mark.parametrize("lefs", ["", "build/lef/missing_cell.lef"])
def test_missing_lef_stops_openroad(tmp_path, lefs):
    tracks = tmp_path / "make_tracks.tcl"
    tracks.write_text(make_tracks.tracks())
    env = dict(os.environ, CELL_LEFS=lefs, TRACKS=str(tracks))
    print(f"check: pin_access.tcl with CELL_LEFS='{lefs}' exits non-zero and says why")
    result = subprocess.run(["openroad", "-no_init", "-exit", "block/pin_access.tcl"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    print("  " + output.strip().splitlines()[-1])
    assert result.returncode != 0
    assert ("missing LEF: " + lefs if lefs else "no OPTRA LEF given") in output
