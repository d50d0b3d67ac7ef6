# Characteriser decks, picks and failures

from pathlib import Path

import pytest

from optra.char import char, datasheet, liberty, logic, measure
from optra.netlist import read_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def corner():
    return char.corners()[0]


def first_arc(name):
    cell = read_cell(ROOT / "cells" / f"{name}.cdl")
    output = cell.outputs[0]
    return logic.arcs(cell.inputs, output, logic.truth_table(cell)[output])[0]


def table(values):
    return liberty.Table([0.01, 0.1], [0.001, 0.01], values)


def test_slower_side_state_in_either_order():
    low = table([[1.0, 4.0], [2.0, 3.0]])
    high = table([[2.0, 3.0], [1.0, 5.0]])
    print("check: the slower of two side states is kept point by point, whichever comes first")
    expected = [[2.0, 4.0], [2.0, 5.0]]
    assert char.slower([low, high]).values == expected
    assert char.slower([high, low]).values == expected


def test_ramp_is_transition_over_forty_percent():
    print("check: a 30% to 70% transition of 0.1 ns is a straight ramp of 0.25 ns full swing")
    assert char.ramp(0.1) == pytest.approx(0.25)


@pytest.mark.parametrize("name, rising_first", [("op_maj3_1", True), ("op_mino3_1", False)])
def test_table_deck_stops_on_the_output_edge(corner, name, rising_first):
    arc = first_arc(name)
    job = char.table_job(corner, name, arc, arc.side_states[0], transitions=[0.01], loads=[0.001])
    ports = read_cell(ROOT / "cells" / f"{name}.cdl").ports
    text = char.deck(job, ROOT / "build" / "extracted" / f"{name}.spice", ports)
    stops = [line for line in text.splitlines() if line.startswith("stop when")]
    print(f"check: {name} {arc.pin} rise then fall stops on the output {'rising then falling' if rising_first else 'falling then rising'}")
    high = f"> {(1 - char.SETTLE) * corner.vdd:.6g}"
    low = f"< {char.SETTLE * corner.vdd:.6g}"
    assert len(stops) == 2
    assert stops[0].endswith(high if rising_first else low)
    assert stops[1].endswith(low if rising_first else high)
    trans = [line for line in text.splitlines() if line.startswith("tran ")]
    print(f"check: every transient has a maximum step of {char.STEP_PS} ps")
    assert trans and all(line.endswith(f" {char.STEP_PS}p") for line in trans)


def test_missing_extracted_netlist_names_its_path(tmp_path):
    print("check: a missing extracted netlist stops with its path")
    with pytest.raises(char.CharError, match=str(tmp_path / "op_maj3_1.spice")):
        char.extracted("op_maj3_1", tmp_path)


def test_ngspice_error_fails_the_job(corner, monkeypatch, tmp_path):
    broken = tmp_path / "op_maj3_1.spice"
    broken.write_text((CASES / "extracted_unknown_model.spice").read_text())
    monkeypatch.setattr(char, "extracted", lambda cell, folder=None: broken)
    arc = first_arc("op_maj3_1")
    job = char.table_job(corner, "op_maj3_1", arc, arc.side_states[0], transitions=[0.01], loads=[0.001],
                         suffix="_broken")
    print("check: a netlist with an unknown model makes ngspice fail, and so the job")
    with pytest.raises((char.CharError, measure.MeasureError)) as caught:
        char.run_job(job)
    print(f"  {caught.value}")


def test_garbled_leakage_echo_fails(corner, tmp_path):
    job = char.pin_job(corner, "op_maj3_1")
    log = "\n".join(f"{run.name}_vdd = 1.5e-10" for run in job.runs if run.op) + "\nleak_000_va = failed\n"
    print("check: a leakage current that ngspice prints as 'failed' stops the measurement")
    with pytest.raises(measure.MeasureError):
        char.measure_pins(job, tmp_path, log)


def test_kit_composite_matches_hand_calculation():
    lib = char.kit_root() / datasheet.KIT_LIB.format(corner="typ_1p20V_25C")
    rise = liberty.kit_table(lib, "sg13g2_a22oi_1", "Y", "B1", "cell_rise")
    fall = liberty.kit_table(lib, "sg13g2_a22oi_1", "Y", "B1", "cell_fall")
    transition = rise.index_1[1] / 1.5
    load = rise.index_2[2]
    print("check: a one-stage kit path at a grid point gives the kit's own table value for each output edge")
    found = datasheet.composite("op_mino3_1", "typ_1p20V_25C", "C", transition, load, 1.2)
    assert found[True][0] == pytest.approx(rise.values[1][2])
    assert found[False][0] == pytest.approx(fall.values[1][2])

    print("check: a two-stage path adds the first stage's delay at the second stage's pin load to the second's")
    first = liberty.kit_table(lib, "sg13g2_or2_1", "X", "A", "cell_rise")
    slew = liberty.kit_table(lib, "sg13g2_or2_1", "X", "A", "rise_transition")
    second = liberty.kit_table(lib, "sg13g2_a22oi_1", "Y", "B2", "cell_fall")
    pin = liberty.kit_pin_capacitance(lib, "sg13g2_a22oi_1", "B2")
    stage = liberty.lookup(first, 1.5 * transition, pin)
    by_hand = stage + liberty.lookup(second, liberty.lookup(slew, 1.5 * transition, pin), load)
    path = [("sg13g2_or2_1", "A", "X"), ("sg13g2_a22oi_1", "B2", "Y")]
    delay, _ = datasheet.path_figures("typ_1p20V_25C", path, transition, load, False, 1.2)
    assert delay == pytest.approx(by_hand)
    assert delay > stage
