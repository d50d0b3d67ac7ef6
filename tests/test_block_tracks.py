# Block track grid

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
