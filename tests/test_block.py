# Replica check of the synthesised block, and the block flow's inputs

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "block"))
import check_synth  # noqa: E402


def test_good_netlist_passes():
    print("check: three registers and a voter with three distinct inputs pass")
    assert check_synth.check(CASES / "synth_good.v", 3) == (3, 0, 1, 0)


def test_one_register_short_fails():
    print("check: a netlist one register short fails, and so does one expected a register short")
    with pytest.raises(check_synth.CheckError, match="2 sg13g2_dfrbpq_1 registers, 3 expected"):
        check_synth.check(CASES / "synth_short.v", 3)
    with pytest.raises(check_synth.CheckError, match="3 sg13g2_dfrbpq_1 registers, 4 expected"):
        check_synth.check(CASES / "synth_good.v", 4)


def test_inferred_registers_in_op_tmrdff_1_pass():
    print("check: three replicas, a voter and two inferred registers in op_tmrdff_1 pass")
    assert check_synth.check(CASES / "synth_tmrdff_good.v", 3, 2) == (3, 2, 1, 0)


def test_missing_op_tmrdff_1_fails():
    print("check: a netlist with one op_tmrdff_1 missing fails")
    with pytest.raises(check_synth.CheckError, match="1 op_tmrdff_1 registers, 2 expected"):
        check_synth.check(CASES / "synth_tmrdff_missing.v", 3, 2)


def test_inferred_register_in_a_kit_flip_flop_fails():
    print("check: an inferred register mapped to sg13g2_dfrbpq_1 fails, and the replicas are still counted as 3")
    with pytest.raises(check_synth.CheckError) as error:
        check_synth.check(CASES / "synth_tmrdff_kit.v", 3, 2)
    message = str(error.value)
    print("  " + message.split(": ", 1)[1])
    assert r"inferred register \count_rtl[1]$_SDFFE_PN0P_ mapped to sg13g2_dfrbpq_1, not op_tmrdff_1" in message
    assert "sg13g2_dfrbpq_1 registers" not in message


def test_unmapped_register_fails():
    print("check: a register that Yosys left as an always block fails")
    with pytest.raises(check_synth.CheckError, match="register left unmapped as an always block"):
        check_synth.check(CASES / "synth_tmrdff_unmapped.v", 3, 2)


def test_filter_on_each_replica_passes():
    print("check: three replicas whose enable passes an op_tfilt_1 each pass")
    assert check_synth.check(CASES / "synth_filter_good.v", 3, filters=3, filtered="en") == (3, 0, 1, 3)


def test_missing_filter_fails():
    print("check: a replica without its op_tfilt_1 fails on the count and on en reaching its logic directly")
    with pytest.raises(check_synth.CheckError) as error:
        check_synth.check(CASES / "synth_filter_missing.v", 3, filters=3, filtered="en")
    message = str(error.value)
    print("  " + message.split(": ", 1)[1])
    assert "2 op_tfilt_1 filters, 3 expected" in message
    assert r"en drives \r2.g_bit[0].u_carry (sg13g2_and2_1) at B, not through op_tfilt_1" in message


def test_filter_check_from_the_command_line(capsys):
    print("check: the command line prints the filter count and fails without the filter")
    assert check_synth.main([str(CASES / "synth_filter_good.v"), "--registers", "3", "--filters", "3",
                             "--filtered", "en"]) == 0
    assert capsys.readouterr().out.strip().endswith("en through 3 op_tfilt_1 alone")
    assert check_synth.main([str(CASES / "synth_filter_missing.v"), "--registers", "3", "--filters", "3",
                             "--filtered", "en"]) == 1
    assert "2 op_tfilt_1 filters, 3 expected" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["synth_voter_ab", "synth_voter_bc", "synth_voter_ac"])
def test_voter_with_two_equal_inputs_fails(case):
    print(f"check: {case} has a voter with two equal inputs and fails")
    with pytest.raises(check_synth.CheckError, match="2 distinct input nets"):
        check_synth.check(CASES / f"{case}.v", 3)


def test_missing_or_garbled_netlist_fails(tmp_path):
    print("check: a missing netlist and a garbled one fail")
    with pytest.raises(check_synth.CheckError, match="file not found"):
        check_synth.check(tmp_path / "1_2_yosys.v", 3)
    with pytest.raises(check_synth.CheckError):
        check_synth.check(CASES / "synth_garbled.v", 3)
    empty = tmp_path / "empty.v"
    empty.write_text("")
    with pytest.raises(check_synth.CheckError, match="no module"):
        check_synth.check(empty, 3)


def test_missing_liberty_stops_the_block_before_synthesis(tmp_path):
    stale = [tmp_path / "6_final.odb", tmp_path / "6_final.gds"]
    for path in stale:
        path.write_text("left from an earlier run")
    missing = CASES / "no_such_optra.lib"
    print(f"check: make block with OPTRA_TYP_LIB={missing.name} stops naming it, and leaves no 6_final files")
    present = ROOT / "lef" / "op_maj3_1.lef"
    result = subprocess.run(["make", "-s", "block", f"BLOCK_DIR={tmp_path}", f"OPTRA_LEFS={present}",
                             f"OPTRA_TYP_LIB={missing}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print("  " + result.stderr.strip().splitlines()[-1])
    assert result.returncode != 0
    assert f"{missing} not found" in result.stderr
    assert not any(path.exists() for path in stale)
    assert not (tmp_path / "synth.log").exists()


def test_missing_lef_stops_the_block(tmp_path):
    missing = CASES / "no_such_optra.lef"
    print(f"check: make block with a missing OPTRA LEF stops naming it")
    result = subprocess.run(["make", "-s", "block", f"BLOCK_DIR={tmp_path}", f"OPTRA_LEFS={missing}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert f"{missing} not found" in result.stderr
