"""Layout, stage and test targets of the Makefile and the unit test run"""

import os
import pickle
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import load_drawing, make_environment

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.cdl"))
DRAW = re.compile(r"^\S+ -m optra layout (\S+)$")
INPUTS = ["tech/sg13g2_rules.toml", "tech/row.toml", "tech/block_grid.toml", "optra/layout/route.py",
          "optra/layout/build.py", "optra/netlist.py", "optra/tech.py", "optra/geometry.py"]
SOURCES = ["Makefile", "pyproject.toml", "optra", "cells", "tech", "block", "lef", "lib", "scans", "signoff", "benches"]

# Each step that make test can run, by the command that make -n prints for it
STEPS = {"draw": re.compile(r" -m optra layout (?!--digests)"), "block": re.compile(r" block/check_synth\.py "),
         "characterisation": re.compile(r" -m optra char "), "datasheets": re.compile(r" -m optra views "),
         "unit tests": re.compile(r" -m pytest "), "signoff run": re.compile(r"\bsignoff run signoff/")}
BUILT = ("draw", "block", "characterisation", "datasheets")


def outputs(name):
    return [f"build/gds/{name}.gds", f"build/lef/{name}.lef", f"build/layout/{name}.diffusion.txt",
            f"build/layout/{name}.pickle", f"build/layout/{name}.digest"]


def age(path, seconds):
    """Set a file's times to that many seconds ago."""
    moment = time.time() - seconds
    os.utime(path, (moment, moment))


def link_venv(root):
    """A virtual environment of links to the running one, so that make never installs into the real one."""
    venv = root / ".venv"
    (venv / "bin").mkdir(parents=True)
    (venv / "bin" / "python").symlink_to(sys.executable)
    if sys.prefix != sys.base_prefix:
        shutil.copy(Path(sys.prefix) / "pyvenv.cfg", venv / "pyvenv.cfg")
        (venv / "lib").symlink_to(Path(sys.prefix) / "lib")
    (venv / ".installed").touch()


@pytest.fixture
def tree(tmp_path):
    """A copy of what the layout targets read, with every cell drawn after its inputs and nothing drawn for real."""
    root = tmp_path / "tree"
    shutil.copytree(ROOT / "optra", root / "optra", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", root / "cells")
    shutil.copytree(ROOT / "tech", root / "tech")
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, root / name)
    link_venv(root)

    # Inputs an hour old, drawings half an hour, digests.txt a little younger
    for path in [root / "Makefile", root / "pyproject.toml", *(root / "optra").rglob("*.py"),
                 *(root / "cells").glob("*"), *(root / "tech").glob("*")]:
        age(path, 3600)
    for name in CELLS:
        for relative in outputs(name):
            path = root / relative
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"{'0' * 64}\n" if path.suffix == ".digest" else "drawn\n")
            age(path, 1800)
    digests = root / "build" / "layout" / "digests.txt"
    digests.write_text("".join(f"{name} {'0' * 64}\n" for name in CELLS))
    age(digests, 1700)
    return root


def planned(root, *arguments):
    """Cells that make layout would draw, and whether it would write digests.txt."""
    result = subprocess.run(["make", "-n", "--no-print-directory", "layout", *arguments], cwd=root,
                            capture_output=True, text=True, timeout=60, env=make_environment())
    assert result.returncode == 0, result.stderr
    steps = [match.group(1) for line in result.stdout.splitlines() if (match := DRAW.match(line.strip()))]
    drawn = sorted(step for step in steps if step != "--digests")
    print(f"  make -n layout {' '.join(arguments)}: draws {' '.join(drawn) or 'nothing'}"
          f"{', writes digests.txt' if '--digests' in steps else ''}")
    return drawn, "--digests" in steps


def planned_test(root):
    """Steps that make test would run, each with the line of make -n test where it first appears."""
    result = subprocess.run(["make", "-n", "--no-print-directory", "test"], cwd=root, capture_output=True,
                            text=True, timeout=120, env=make_environment())
    assert result.returncode == 0, result.stdout + result.stderr
    steps = {}
    for number, line in enumerate(result.stdout.splitlines()):
        for step, pattern in STEPS.items():
            if step not in steps and pattern.search(line.strip()):
                steps[step] = number
    print(f"  make -n test in {root}: {', '.join(sorted(steps, key=steps.get)) or 'nothing'}")
    return steps


def test_unchanged_tree_redraws_nothing(tree):
    print("\ncheck: with every drawing newer than its inputs, make layout draws nothing and leaves digests.txt")
    assert planned(tree) == ([], False)
    query = subprocess.run(["make", "-q", "build/layout/digests.txt"], cwd=tree, capture_output=True, text=True,
                           env=make_environment())
    assert query.returncode == 0, query.stdout + query.stderr


@pytest.mark.parametrize("name", CELLS)
def test_touched_netlist_redraws_its_cell(tree, name):
    print(f"\ncheck: a newer cells/{name}.cdl redraws {name} alone and then writes digests.txt")
    age(tree / "cells" / f"{name}.cdl", 0)
    assert planned(tree) == ([name], True)


@pytest.mark.parametrize("relative", INPUTS)
def test_touched_generator_input_redraws_every_cell(tree, relative):
    print(f"\ncheck: a newer {relative} redraws every cell")
    age(tree / relative, 0)
    assert planned(tree) == (CELLS, True)


def test_touched_command_line_redraws_nothing(tree):
    print("\ncheck: a newer optra/__main__.py, the command line, redraws no cell")
    age(tree / "optra" / "__main__.py", 0)
    assert planned(tree) == ([], False)


def test_fresh_tree_plans_every_stage(tmp_path):
    root = tmp_path / "fresh"
    root.mkdir()
    for name in SOURCES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, root / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, root / name)
    link_venv(root)

    print("\ncheck: in a tree without build/, make -n test plans the draws, the block, characterisation and the "
          "datasheets, all before the unit tests and the sign-off run")
    steps = planned_test(root)
    missing = [step for step in STEPS if step not in steps]
    assert not missing, f"make -n test plans no {', '.join(missing)}"
    assert max(steps[step] for step in BUILT) < steps["unit tests"] < steps["signoff run"], steps


def test_built_tree_plans_no_stage():
    print("\ncheck: in the repository after make layout, block, char and datasheets, make -n test plans no draw, "
          "no block run, no characterisation and no datasheets")
    steps = planned_test(ROOT)
    stale = [step for step in BUILT if step in steps]
    if stale:
        pytest.fail(f"make -n test in {ROOT} plans {', '.join(stale)}: build/ is missing or older than its inputs; "
                    "run make test, or make layout block char datasheets, before the unit tests", pytrace=False)
    assert "unit tests" in steps and "signoff run" in steps, steps


def test_named_cells_redraw_alone(tree):
    print("\ncheck: with the rule table newer, make layout CELLS=op_mino3_1 draws op_mino3_1 alone")
    age(tree / "tech" / "sg13g2_rules.toml", 0)
    assert planned(tree, "CELLS=op_mino3_1") == (["op_mino3_1"], True)


def test_missing_output_redraws_its_cell(tree):
    print("\ncheck: a missing build/lef/op_maj3_1.lef redraws op_maj3_1 alone")
    (tree / "build" / "lef" / "op_maj3_1.lef").unlink()
    assert planned(tree) == (["op_maj3_1"], True)


def test_failed_cells_leave_nothing(tree):
    bad = ["garbled_line", "missing_vss"]
    for name in bad:
        shutil.copy(CASES / f"{name}.cdl", tree / "cells" / f"{name}.cdl")
        for relative in outputs(name):
            (tree / relative).write_text("left from an earlier run\n")
            age(tree / relative, 1800)
    digests = tree / "build" / "layout" / "digests.txt"
    digests.write_text(digests.read_text() + "".join(f"{name} {'f' * 64}\n" for name in bad))

    print("\ncheck: make layout on two bad netlists tries both, fails, and leaves no file or digest of either")
    result = subprocess.run(["make", "--no-print-directory", "layout", f"CELLS={' '.join(bad)}"], cwd=tree,
                            capture_output=True, text=True, timeout=120, env=make_environment())
    print("  " + (result.stdout + result.stderr).strip().replace("\n", "\n  "))
    assert result.returncode != 0
    assert all(f"layout {name}" in result.stdout for name in bad)
    assert "stage layout" not in result.stdout
    left = [relative for name in bad for relative in outputs(name) if (tree / relative).exists()]
    assert not left, left
    names = [line.split()[0] for line in digests.read_text().splitlines() if line and not line.startswith("#")]
    print(f"  digests.txt holds: {' '.join(names)}")
    assert names == CELLS


def test_garbled_digest_file_fails(tree):
    from optra.layout.build import collect_digests
    from optra.layout.cell import LayoutError

    (tree / "build" / "layout" / "op_maj3_1.digest").write_text("drawn\n")
    print("\ncheck: a digest file that holds no SHA-256 stops the assembly of digests.txt, naming the file")
    with pytest.raises(LayoutError, match="op_maj3_1.digest: not a SHA-256 digest"):
        collect_digests(tree / "build")


def test_drawing_loads_when_current(tree):
    path = tree / "build" / "layout" / "op_mino3_1.pickle"
    path.write_bytes(pickle.dumps({"name": "op_mino3_1"}))
    age(path, 1800)
    print("\ncheck: a drawing newer than its inputs loads")
    assert load_drawing("op_mino3_1", tree) == {"name": "op_mino3_1"}


def test_missing_drawing_fails(tree):
    (tree / "build" / "layout" / "op_mino3_1.pickle").unlink()
    print("\ncheck: a missing drawing fails the test, naming make layout")
    with pytest.raises(pytest.fail.Exception, match="missing; run make layout"):
        load_drawing("op_mino3_1", tree)


@pytest.mark.parametrize("relative", ["cells/op_mino3_1.cdl", "tech/sg13g2_rules.toml"])
def test_stale_drawing_fails(tree, relative):
    age(tree / relative, 0)
    print(f"\ncheck: a drawing older than {relative} fails the test, naming make layout")
    with pytest.raises(pytest.fail.Exception, match="older than its inputs; run make layout"):
        load_drawing("op_mino3_1", tree)


def test_listed_misses_under_workers(tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "tests" / "conftest.py", tmp_path / "tests" / "conftest.py")
    (tmp_path / "signoff" / "pending").write_text("misses:case:test_listed_fails   fails on purpose\n"
                                                  "misses:case:test_listed_passes  passes on purpose\n")
    (tmp_path / "tests" / "test_listed.py").write_text(
        "def test_listed_fails():\n    assert False\n\n\n"
        "def test_listed_passes():\n    pass\n\n\n"
        "def test_unlisted_passes():\n    pass\n")

    print("\ncheck: on two workers a listed miss that fails is an expected failure, and one that passes fails")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("PYTEST")}
    result = subprocess.run([sys.executable, "-m", "pytest", "-n", "2", "-p", "no:cacheprovider", "-rxf", "tests"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120, env=environment)
    summary = result.stdout.strip().splitlines()[-1]
    print(f"  {summary}")
    assert result.returncode == 1
    assert re.search(r"\b1 failed, 1 passed, 1 xfailed\b", summary), result.stdout
    assert "XFAIL tests/test_listed.py::test_listed_fails - listed miss in signoff/pending: fails on purpose" \
        in result.stdout
    assert "test_listed_passes passes; remove its row from signoff/pending" in result.stdout
