"""Waveform measurements against an ngspice RC run"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from optra.char.measure import check_log, delay, parse_echo, read_wrdata, switching_energy, transition

DECK = Path(__file__).resolve().parent / "cases" / "rc_ramp.sp"
NAMES = ["v(in)", "v(out)", "i(vsrc)"]
VDD = 1.2
RC = 10e3 * 100e-15
CAPACITANCE = 100e-15

# Edges in rc_ramp.sp: the input rises at 100 ps and falls at 10.1 ns
RISE_START = 0.0
FALL_START = 10.1e-9

RUNS = {}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("rc_ramp")


def simulate(folder):
    """Run rc_ramp.sp once per module and return its data and log.

    The run happens inside the tests rather than in a fixture, so a missing ngspice fails them.
    """
    if folder in RUNS:
        return RUNS[folder]
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice not found on PATH"

    # Run the deck with one thread in its own folder
    shutil.copy(DECK, folder / DECK.name)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(
        [ngspice, "-b", DECK.name], cwd=folder, capture_output=True, text=True, timeout=120
    )
    log = result.stdout + result.stderr
    (folder / "rc_ramp.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{log}"
    check_log(log, folder / "rc_ramp.log")

    RUNS[folder] = read_wrdata(folder / "rc_ramp.dat", NAMES), log
    return RUNS[folder]


def report(what, measured, expected):
    error = (measured - expected) / expected
    print(f"  {what}: measured {measured:.6e}, expected {expected:.6e}, error {error:+.4%}")


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_rc_delay_and_transition(folder, rising):
    edge = "rising" if rising else "falling"
    print(f"\ncheck: RC {edge} edge gives delay ln(2)*RC and 30%-70% transition ln(7/3)*RC within 1%")
    data, _ = simulate(folder)
    times, vin, vout = data["time"], data["v(in)"], data["v(out)"]
    start = RISE_START if rising else FALL_START

    measured_delay = delay(times, vin, vout, VDD, rising, rising, after=start)
    measured_transition = transition(times, vout, VDD, rising, after=start)
    report("delay", measured_delay, math.log(2) * RC)
    report("transition", measured_transition, math.log(7 / 3) * RC)
    assert measured_delay == pytest.approx(math.log(2) * RC, rel=0.01)
    assert measured_transition == pytest.approx(math.log(7 / 3) * RC, rel=0.01)


def test_rc_delay_matches_ngspice_meas(folder):
    print("\ncheck: delays from the wrdata samples agree with ngspice's own meas within 0.01%")
    data, log = simulate(folder)
    times, vin, vout = data["time"], data["v(in)"], data["v(out)"]
    echoed = parse_echo(log, ["rise_delay", "fall_delay"])
    rise = delay(times, vin, vout, VDD, True, True)
    fall = delay(times, vin, vout, VDD, False, False, after=FALL_START)
    report("rise delay against meas", rise, echoed["rise_delay"])
    report("fall delay against meas", fall, echoed["fall_delay"])
    assert rise == pytest.approx(echoed["rise_delay"], rel=1e-4)
    assert fall == pytest.approx(echoed["fall_delay"], rel=1e-4)


def test_rc_charge_energy(folder):
    print("\ncheck: charging C through R draws C*V^2 from the source within 1%")
    data, _ = simulate(folder)
    times = data["time"]

    # Negate i(vsrc), which ngspice counts as negative while the source delivers current
    current = [-i for i in data["i(vsrc)"]]
    expected = CAPACITANCE * VDD**2
    charge = switching_energy(times, current, VDD, RISE_START, FALL_START)
    report("charge energy", charge, expected)
    assert charge == pytest.approx(expected, rel=0.01)
