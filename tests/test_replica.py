"""Replica bench figures, waveform files and upset charge"""

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import replica  # noqa: E402
from optra.char.measure import integral, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
STATES = ["state0", "state1", "state2"]
PORTS = ["Q", "CLK", "D", "VDD", "VSS"]


def limits():
    """min and max of each replica figure, from the [[spec]] rows of signoff/optra.toml."""
    with open(ROOT / "signoff" / "optra.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["figure"].partition(".")[2]: (row.get("min"), row.get("max")) for row in rows
            if row["figure"].startswith("replica.")}


def meets(name, value):
    low, high = limits()[name]
    return (low is None or value >= low) and (high is None or value <= high)


def flat_record(bench, states=None, q=None, step=0.01):
    """A record in 0.01 ns steps with every state at its captured or stored value and Q at its rail, unless
    states or q (functions of the time in ns) say otherwise."""
    times = [k * step for k in range(int(bench.stop / step) + 1)]
    stored = stored_values(bench)

    def level(t):
        return stored(t) * VDD

    waves = {net: [(states or {}).get(net, level)(t) for t in times] for net in STATES}
    return replica.Record([t * 1e-9 for t in times], [(q or level)(t) for t in times], waves)


def stored_values(bench):
    """The value that the states hold at t (ns): each capture's value from its edge on."""
    edges = [(replica.edge_time(k) + replica.simulator.ramp(replica.CLOCK_TRANSITION_NS), value)
             for k, value in enumerate(bench.values)]

    def value(t):
        held = 0
        for edge, v in edges:
            if t >= edge:
                held = v
        return held
    return value


def bench():
    return replica.plan(STATES)


def test_plan_covers_every_state_value_and_phase():
    found = bench()
    cases = {(p.net, p.value, p.phase) for p in found.pulses}
    print(f"checking that {len(found.pulses)} pulses cover every state, both values and both CLK phases, "
          f"and that captures of 1 and 0 are judged")
    assert cases == {(net, value, phase) for net in STATES for value in (0, 1) for phase in replica.PHASES}
    assert len(found.pulses) == len(cases)
    assert [c.value for c in found.captures] == [1, 0]
    for pulse in found.pulses:
        assert pulse.end - pulse.start <= replica.PERIOD_NS


def test_charge_of_the_pulse_against_its_closed_form(tmp_path):
    """ngspice's integral of the bench's current source against I0 (fall - rise)."""
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice not found on PATH"
    peak = replica.peak_current()
    closed = peak * (replica.FALL_PS - replica.RISE_PS) * 1e-12
    print(f"checking the upset charge: I0 = {peak * 1e3:.4f} mA times ({replica.FALL_PS:g} - {replica.RISE_PS:g}) ps "
          f"gives {closed * 1e15:.3f} fC against the {replica.CHARGE_FC:g} fC asked for")
    assert closed == pytest.approx(replica.CHARGE_FC * 1e-15, rel=1e-9)

    # Drive the bench's own card into a 1 kOhm resistor and integrate its current
    card = replica.pulse_card("IUPSET", "n", 0, 1.0)
    deck = "\n".join(["upset charge", card, "R1 n 0 1k", ".control", "tran 0.1p 2n 0 0.1p",
                      "wrdata pulse.dat v(n)", ".endc", ".end", ""])
    (tmp_path / "pulse.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([ngspice, "-b", "pulse.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    data = read_wrdata(tmp_path / "pulse.dat", ["v(n)"])
    simulated = integral(data["time"], [v / 1e3 for v in data["v(n)"]])
    print(f"  ngspice integrates {simulated * 1e15:.3f} fC over 2 ns, {simulated / closed - 1:+.3%} from the closed form")
    assert simulated == pytest.approx(closed, rel=0.01)


@pytest.mark.parametrize("share", [0.899, 0.901])
@pytest.mark.parametrize("value", [1, 0])
def test_captured_just_past_its_limit(share, value):
    plan = bench()
    capture = next(c for c in plan.captures if c.value == value)
    instant = capture.instants[-1]
    wrong = share * VDD if value else (1 - share) * VDD

    # state1 sags within 0.05 ns of the judged instant only
    dip = {"state1": lambda t: wrong if abs(t - instant) < 0.05 else stored_values(plan)(t) * VDD}
    found, where = replica.captured(flat_record(plan, states=dip), plan.captures, VDD)
    print(f"checking that state1 at {share:g} of its rail after the capture of {value} gives "
          f"captured_min_frac {found:.4f} ({where})")
    assert found == pytest.approx(share, abs=1e-9)
    assert "state1" in where and f"capture of {value}" in where
    assert meets("captured_min_frac", found) == (share > 0.9)


@pytest.mark.parametrize("share", [0.899, 0.901])
def test_flipped_just_past_its_limit(share):
    plan = bench()
    weak = plan.pulses[5]

    # Every pulsed node reaches the far rail, the weak one only share of the supply
    def wave(net):
        def level(t):
            base = stored_values(plan)(t) * VDD
            for pulse in plan.pulses:
                if pulse.net == net and pulse.start <= t <= pulse.start + 0.2:
                    reach = share if pulse is weak else 1.0
                    return base - reach * VDD if pulse.value else base + reach * VDD
            return base
        return level
    record = flat_record(plan, states={net: wave(net) for net in STATES})
    found, where = replica.flipped(record, plan.pulses, VDD)
    print(f"checking that one pulse reaching {share:g} of the supply gives flipped_min_frac {found:.4f} ({where})")
    assert found == pytest.approx(share, abs=1e-9)
    assert where == replica.describe(weak)
    assert meets("flipped_min_frac", found) == (share > 0.9)


@pytest.mark.parametrize("share", [0.099, 0.101])
def test_flip_q_deviation_just_past_its_limit(share):
    plan = bench()
    pulse = plan.pulses[7]
    rail = pulse.value * VDD

    def q(t):
        if pulse.start < t < pulse.start + 0.1:
            return rail - share * VDD if pulse.value else rail + share * VDD
        return stored_values(plan)(t) * VDD
    found, where = replica.flip_q_deviation(flat_record(plan, q=q), plan.pulses, VDD)
    print(f"checking that Q moving {share:g} of the supply during one pulse gives flip_q_dev_frac {found:.4f} ({where})")
    assert found == pytest.approx(share, abs=1e-9)
    assert where == replica.describe(pulse)
    assert meets("flip_q_dev_frac", found) == (share < 0.1)


@pytest.mark.parametrize("order", ["first worse", "second worse"])
def test_worst_is_picked_in_both_orders(order):
    plan = bench()
    first, second = 0.95, 0.92
    if order == "second worse":
        first, second = second, first
    worse = min(first, second)
    one, two = plan.captures[0], plan.captures[1]

    # Captures: state0 sags after the first, state2 after the second
    def sag(capture, share):
        def level(t):
            base = stored_values(plan)(t) * VDD
            if capture.instants[0] - 0.05 < t < capture.instants[0] + 0.05:
                return share * VDD if capture.value else (1 - share) * VDD
            return base
        return level
    record = flat_record(plan, states={"state0": sag(one, first), "state2": sag(two, second)})
    found, where = replica.captured(record, plan.captures, VDD)
    print(f"checking that captures judged at {first:g} and {second:g} give {found:.4f} ({where})")
    assert found == pytest.approx(worse, abs=1e-9)
    assert ("state0" if first < second else "state2") in where

    # Pulses: Q moves 0.03 and 0.07 of the supply in two pulses, the larger first or second
    small, large = 0.03, 0.07
    bumps = {plan.pulses[2].start: large if order == "first worse" else small,
             plan.pulses[9].start: small if order == "first worse" else large}

    def q(t):
        for start, share in bumps.items():
            if start < t < start + 0.1:
                return stored_values(plan)(t) * VDD + (share * VDD if stored_values(plan)(t) == 0 else -share * VDD)
        return stored_values(plan)(t) * VDD
    found, where = replica.flip_q_deviation(flat_record(plan, q=q), plan.pulses, VDD)
    expected = plan.pulses[2] if order == "first worse" else plan.pulses[9]
    print(f"checking that Q moving {small:g} and {large:g} of the supply gives {found:.4f} ({where})")
    assert found == pytest.approx(large, abs=1e-9)
    assert where == replica.describe(expected)


def test_missing_waveform_file_fails(tmp_path):
    print("checking that a missing waveform file stops the bench")
    with pytest.raises(replica.ReplicaError, match="not found"):
        replica.read_record(tmp_path / "replica.dat", PORTS, STATES)


def test_garbled_waveform_file_fails():
    path = CASES / "replica_garbled.dat"
    print(f"checking that {path.name} stops the bench")
    with pytest.raises(replica.ReplicaError, match="not a number"):
        replica.read_record(path, PORTS, STATES)


def test_short_waveform_file_fails():
    path = CASES / "replica_short.dat"
    plan = bench()
    print(f"checking that {path.name}, which ends before the bench does, stops the bench")
    record = replica.read_record(path, PORTS, STATES)
    with pytest.raises(replica.ReplicaError, match="before the bench's end"):
        replica.figures(record, plan, VDD)


def test_main_exits_non_zero_without_a_netlist(tmp_path, capsys):
    environ = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2"}
    code = replica.main(["op_tmrdff_1"], environ)
    error = capsys.readouterr().err
    print(f"checking that a missing netlist gives a non-zero exit: {error.strip()}")
    assert code != 0
    assert "cells.spice" in error


def test_netlist_without_state_nets_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt op_tmrdff_1 Q CLK D VDD VSS\nX0 Q D VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    print("checking that a netlist without state nets stops the bench")
    with pytest.raises(replica.ReplicaError, match="no state nets"):
        replica.subckt_nets(path, "op_tmrdff_1")


def test_state_nets_of_the_extracted_register():
    path = ROOT / "build" / "extracted" / "op_tmrdff_1.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run make char before the unit tests", pytrace=False)
    ports, states = replica.subckt_nets(path, "op_tmrdff_1")
    print(f"checking the extracted register's ports {ports} and state nets {states}")
    assert set(ports) == set(PORTS)
    assert states == STATES


def test_dead_replica_patch_moves_only_replica_2_input_gates(tmp_path):
    from optra.netlist import read_cell

    patch = ROOT / "tests" / "faults" / "tmrdff_dead_replica.patch"
    print(f"checking that {patch.name} moves the gates of replica 2's clocked input from D to ckp1 and changes "
          f"nothing else in op_tmrdff_1")
    (tmp_path / "cells").mkdir()
    original = ROOT / "cells" / "op_tmrdff_1.cdl"
    (tmp_path / "cells" / original.name).write_text(original.read_text())
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    print("  " + (result.stdout + result.stderr).strip())
    assert result.returncode == 0, "the patch no longer applies to cells/op_tmrdff_1.cdl; make it again"

    # Compare device by device
    before = read_cell(original)
    after = read_cell(tmp_path / "cells" / original.name)
    terminals = ("drain", "gate", "source", "bulk", "model", "w", "l")
    changed = {old.name: (old.gate, new.gate) for old, new in zip(before.devices, after.devices)
               if [getattr(old, t) for t in terminals] != [getattr(new, t) for t in terminals]}
    print(f"  changed: {changed}")
    assert [d.name for d in after.devices] == [d.name for d in before.devices]
    assert (after.ports, after.directions) == (before.ports, before.directions)
    assert changed == {"MN210": ("D", "CKP1"), "MP210": ("D", "CKP1")}
