# Forcing test of the register's Verilog model

import itertools
import shutil
import subprocess
from pathlib import Path

import pytest

from optra.char import liberty, verilog
from test_liberty import made_up_register

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COMMAND = "python -m optra char"
STATES = ("state0", "state1", "state2")
STEP = 5
FLAGS = {"plain": ["-g2012"], "specify": ["-g2012", "-gspecify"]}


def forced_sets():
    return [combination for count in (1, 2) for combination in itertools.combinations(STATES, count)]


def bench(stored):
    """Testbench that stores a value, then forces each state and each pair of states to the other value.

    A released register keeps its forced value, so the bench clocks the stored value in again after each case.
    """
    other = 1 - stored
    lines = [
        "`timescale 1ns/1ps",
        "module bench;",
        "  reg CLK, D;",
        "  wire Q;",
        "  op_tmrdff_1 dut (.CLK(CLK), .D(D), .Q(Q));",
        "",
        "  task load;",
        "    begin",
        f"      D = 1'b{stored};",
        f"      #{STEP} CLK = 1'b1;",
        f"      #{STEP} CLK = 1'b0;",
        f"      #{STEP} $display(\"loaded Q %b states %b %b %b\", Q, dut.state0, dut.state1, dut.state2);",
        "    end",
        "  endtask",
        "",
        "  initial begin",
        "    CLK = 1'b0;",
        f"    D = 1'b{other};",
        f"    #{STEP} CLK = 1'b1;",
        f"    #{STEP} CLK = 1'b0;",
        "    load;",
    ]
    for forced in forced_sets():
        lines += [f"    force dut.{state} = 1'b{other};" for state in forced]
        lines.append(f"    #{STEP} $display(\"forced {' '.join(forced)} Q %b\", Q);")
        lines += [f"    release dut.{state};" for state in forced]
        lines.append("    load;")
    lines += ["    $display(\"done\");", "  end", "endmodule", ""]
    return "\n".join(lines)


def run_forcing(model, folder, flags):
    """Compile the model with the bench for both stored values; {stored: output lines} or a compiler error."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    found = {}
    for stored in (0, 1):
        (folder / f"bench{stored}.v").write_text(bench(stored))
        compiled = subprocess.run(["iverilog", *flags, "-o", f"bench{stored}.vvp", f"bench{stored}.v", str(model)],
                                  cwd=folder, capture_output=True, text=True, timeout=60)
        if compiled.returncode != 0:
            return None, compiled.stdout + compiled.stderr
        run = subprocess.run(["vvp", "-n", f"bench{stored}.vvp"], cwd=folder, capture_output=True, text=True,
                             timeout=60)
        if run.returncode != 0:
            return None, run.stdout + run.stderr
        found[stored] = run.stdout.splitlines()
    return found, ""


def judge(found):
    """Every line that breaks the rule: one forced state leaves Q, two change it, and each load restores all."""
    faults = []
    for stored, lines in found.items():
        expected = ["loaded"]
        for forced in forced_sets():
            expected += [f"forced {' '.join(forced)}", "loaded"]
        got = [line for line in lines if line != "done"]
        if lines[-1:] != ["done"] or len(got) != len(expected):
            faults.append(f"stored {stored}: the bench printed {len(got)} lines, expected {len(expected)} and done")
            continue
        for line, step in zip(got, expected):
            words = line.split()
            if not line.startswith(step + " "):
                faults.append(f"stored {stored}: {line!r} where {step!r} belongs")
            elif step == "loaded":
                if words[1:] != ["Q", str(stored), "states"] + [str(stored)] * 3:
                    faults.append(f"stored {stored}: {line}, expected Q and all three states {stored}")
            else:
                keeps = len(words) == 4
                if words[-1] != str(stored if keeps else 1 - stored):
                    rule = "forcing one state must leave Q" if keeps else "forcing two states must change Q"
                    faults.append(f"stored {stored}: {line}, but {rule}")
    return faults


def generated_model(folder):
    """The model that the views write from a made-up typical Liberty file, read back from its text."""
    path = folder / "optra_typ_1p20V_25C.lib"
    path.write_text(liberty.write(made_up_register()))
    library = liberty.read(path)
    (model,) = verilog.write(library, COMMAND, folder / "verilog")
    return model


def committed_model(folder):
    """The model that make views committed from lib/."""
    return ROOT / "verilog" / "op_tmrdff_1.v"


MODELS = {
    "generated": ("the model written from a made-up Liberty file", generated_model),
    "committed": ("the committed verilog/op_tmrdff_1.v, written from lib/", committed_model),
}


@pytest.mark.parametrize("source", MODELS)
@pytest.mark.parametrize("mode", FLAGS)
def test_one_forced_state_keeps_q_and_two_change_it(mode, source, tmp_path):
    label, make_model = MODELS[source]
    model = make_model(tmp_path)
    print(f"\ncheck: iverilog {' '.join(FLAGS[mode])} on {label}: forcing one of state0 to state2 keeps Q, forcing "
          f"two changes it, at both stored values")
    found, error = run_forcing(model, tmp_path, FLAGS[mode])
    assert found is not None, error
    for stored, lines in found.items():
        print(f"  stored {stored}: " + "; ".join(lines))
    faults = judge(found)
    for fault in faults:
        print(f"  fault: {fault}")
    assert not faults


BROKEN = [
    ("tmrdff_two_states.v", "Unable to bind"),
    ("tmrdff_q_from_state0.v", "forcing one state must leave Q"),
]


@pytest.mark.parametrize("case, words", BROKEN, ids=[case[0] for case in BROKEN])
def test_model_without_three_voted_states_is_refused(case, words, tmp_path):
    model = CASES / case
    print(f"\ncheck: the forcing test refuses {case} ({words})")
    found, error = run_forcing(model, tmp_path, FLAGS["plain"])
    if found is None:
        print("  " + error.strip().replace("\n", "\n  "))
        assert words in error
        return
    faults = judge(found)
    for fault in faults:
        print(f"  fault: {fault}")
    assert faults
    assert any(words in fault for fault in faults)


def test_judge_refuses_a_short_run():
    print("\ncheck: a bench that stops before it is done is a fault, not a pass")
    lines = ["loaded 1 states 1 1 1", "forced state0 Q 1"]
    faults = judge({1: lines})
    print(f"  faults: {faults}")
    assert faults == ["stored 1: the bench printed 2 lines, expected 13 and done"]
