"""Missing tools"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_missing_tool_is_named(tmp_path):
    print("checking that make tools stops and names signoff when it is not on PATH")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in ("klayout", "magic", "netgen", "ngspice"):
        (bin_dir / tool).write_text("#!/bin/sh\n")
        (bin_dir / tool).chmod(0o755)
    env = dict(os.environ, PATH=f"{bin_dir}:/usr/bin:/bin")
    result = subprocess.run(["make", "-s", "tools"], cwd=ROOT, env=env, capture_output=True, text=True)
    print("  " + result.stderr.strip())
    assert result.returncode != 0
    assert "signoff not found" in result.stderr


def test_tools_present():
    print("checking that make tools passes on this machine")
    result = subprocess.run(["make", "-s", "tools"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
