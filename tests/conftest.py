"""Listed misses, built drawings and test order"""

import os
import pickle
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
PREFIX = "misses:case:"
# The longest tests, longest first; they run first, so that no worker starts one of them near the end
LONGEST = ("test_pulse_width_against_a_sweep_of_widths", "test_constraint_against_a_sweep_of_d_offsets",
           "test_ic_start_passes_a_step_that_the_clocked_history_fails", "test_toggling_cycles_against_the_liberty_events",
           "test_clock_energy_against_clock_cycles", "test_alter_gives_the_reset_results", "test_entry_changes_a_cell")


def listed_misses():
    misses = {}
    for line in PENDING.read_text().splitlines():
        if line.startswith(PREFIX):
            key, _, reason = line[len(PREFIX):].partition(" ")
            misses[key] = reason.strip()
    return misses


MISSES = listed_misses()


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """Report a listed miss as an expected failure, and a listed miss that passes as a failure."""
    outcome = yield
    report = outcome.get_result()
    if report.when != "call" or item.name not in MISSES:
        return
    if report.failed:
        report.outcome = "skipped"
        report.wasxfail = f"listed miss in signoff/pending: {MISSES[item.name]}"
    elif report.passed:
        report.outcome = "failed"
        report.longrepr = f"{item.name} passes; remove its row from signoff/pending"


def pytest_collection_modifyitems(items):
    def rank(item):
        name = getattr(item, "originalname", item.name)
        return LONGEST.index(name) if name in LONGEST else len(LONGEST)

    items.sort(key=rank)


def make_environment():
    """The environment without the settings of a make that runs the tests, such as CELLS=..."""
    return {key: value for key, value in os.environ.items()
            if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def load_drawing(name, root=ROOT):
    """The Layout of a committed cell that make layout wrote, or a failure naming make layout."""
    path = Path("build") / "layout" / f"{name}.pickle"
    if not (root / path).is_file():
        pytest.fail(f"{path} is missing; run make layout before the unit tests", pytrace=False)

    # Ask make whether the drawing is older than its netlist, the rule table or the generator
    query = subprocess.run(["make", "-q", "--no-print-directory", str(path)], cwd=root, capture_output=True, text=True,
                           env=make_environment())
    if query.returncode == 1:
        pytest.fail(f"{path} is older than its inputs; run make layout before the unit tests", pytrace=False)
    if query.returncode != 0:
        pytest.fail(f"make -q {path} could not judge the drawing: {query.stderr.strip()}", pytrace=False)

    with (root / path).open("rb") as handle:
        return pickle.load(handle)


@pytest.fixture(scope="session")
def built_layout():
    """Loader of the drawings in build/layout, each read once."""
    drawings = {}

    def load(name):
        if name not in drawings:
            drawings[name] = load_drawing(name)
        return drawings[name]

    return load
