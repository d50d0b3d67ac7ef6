# OpenSTA slew limits of the register

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from optra.char import liberty, sequential

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "optra_typ_1p20V_25C.lib"
NETLIST = ROOT / "tests" / "cases" / "sta_slow_d.v"
REGISTER = "op_tmrdff_1"

# Transition on d in ns, and whether r0/D must violate its max slew
CASES = [(0.4, True), (0.26, True), (0.24, False)]


def register_limits(path):
    """max_transition of the register's CLK and D in a Liberty file."""
    cell = next((c for c in liberty.read(path).cells if c.name == REGISTER), None)
    assert cell is not None, f"{path}: no cell {REGISTER}"
    return {pin.name: pin.max_transition for pin in cell.pins if pin.direction == "input"}


def run_sta(folder, library, transition):
    """Violators and worst pin of the max slew check at TRANSITION on d."""
    script = folder / "slew.tcl"
    script.write_text(
        f"read_liberty {library}\n"
        f"read_verilog {NETLIST}\n"
        "link_design sta_slow_d\n"
        "create_clock -name clk -period 10 [get_ports clk]\n"
        f"set_input_transition {transition:g} [get_ports d]\n"
        'puts "violators:"\n'
        "report_check_types -max_slew -violators -digits 3\n"
        'puts "worst:"\n'
        "report_check_types -max_slew -digits 3\n")
    command = ["sta", "-no_init", "-exit", script.name]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"{' '.join(command)} exited with {result.returncode}:\n{output}"

    # OpenSTA goes on after an error in a script, so a library it failed to read shows here only
    assert not re.search(r"error|warning", output, re.I), f"{' '.join(command)} reported:\n{output}"
    assert "violators:\n" in output and "worst:\n" in output, f"{' '.join(command)} printed no reports:\n{output}"
    violators, _, worst = output.partition("violators:\n")[2].partition("worst:\n")
    return violators, worst


def check_slew(folder, library, transition, violated):
    violators, worst = run_sta(folder, library, transition)
    for title, report in (("violators", violators), ("worst pin", worst)):
        rows = [line for line in report.splitlines() if line.startswith("r0/")]
        print(f"  {title}: {rows[0] if rows else '(none)'}")
    row = re.search(r"^r0/D\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)", worst, re.M)
    assert row, f"no max slew row for r0/D:\n{worst}"
    assert float(row.group(1)) == pytest.approx(sequential.CONSTRAINED_MAX_TRANSITION)
    assert float(row.group(2)) == pytest.approx(transition)
    assert (row.group(4) == "VIOLATED") == violated
    if violated:
        assert re.search(r"^r0/D\s.*\(VIOLATED\)", violators, re.M), f"r0/D is not among the violators:\n{violators}"
    else:
        assert "VIOLATED" not in violators and "r0/D" not in violators


@pytest.mark.parametrize("transition, violated", CASES, ids=[f"{t:g}ns" for t, _ in CASES])
def test_slow_data_breaks_the_register_limit(tmp_path, transition, violated):
    outcome = "a max slew violation" if violated else "no max slew violation"
    print(f"\ncheck: {transition:g} ns on d gives {outcome} on r0/D with {LIBRARY.name}")
    assert shutil.which("sta"), "sta (OpenSTA) must be on PATH for the slew limit tests"
    limits = register_limits(LIBRARY)
    print(f"  {REGISTER} max_transition {limits}")
    assert limits.get("D") is not None, (
        f"{LIBRARY}: {REGISTER} pin D has no max_transition; the committed library must carry "
        f"{sequential.CONSTRAINED_MAX_TRANSITION:g} ns on CLK and D, so characterise the register again")
    assert limits == {"CLK": sequential.CONSTRAINED_MAX_TRANSITION, "D": sequential.CONSTRAINED_MAX_TRANSITION}, (
        f"{LIBRARY}: {REGISTER} max_transition {limits}, expected {sequential.CONSTRAINED_MAX_TRANSITION:g} ns "
        f"on CLK and D")
    check_slew(tmp_path, LIBRARY, transition, violated)
