"""Listed misses from signoff/pending"""

from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
PREFIX = "misses:case:"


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
