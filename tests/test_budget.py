# Budget arithmetic and inputs

import pytest

from optra.char import budget, char


def test_step_at_tolerance_is_kept():
    print("check: a step exactly 0.5 ps from the 1 ps step is kept, 0.505 ps is not")
    assert budget.select_step({1: 0.0, 2: 0.1, 5: 0.5, 10: 0.505}) == 5
    assert budget.select_step({1: 0.0, 2: 0.1, 5: 0.505, 10: 0.5}) == 2


def test_step_after_a_failing_one_is_not_taken():
    print("check: a larger step that agrees by chance after a smaller one failed is not taken, in either order")
    assert budget.select_step({1: 0.0, 2: 0.6, 5: 0.2}) == 1
    assert budget.select_step({5: 0.2, 2: 0.6, 1: 0.0}) == 1


def test_no_step_fails():
    print("check: no step within tolerance stops the study")
    with pytest.raises(char.CharError):
        budget.select_step({1: 0.7, 2: 0.8})


def test_projection_by_hand():
    per, length = 1e-3, 2.0
    rows = {name: minutes for name, _, _, minutes in budget.projection(per, length, 2)}
    # op_maj3_2: 6 tables of 49 points, two edges, and 24 pin runs; 14 transistors; two corners
    expected = (6 * 49 * 2 + 24) * length * 14 * per * 2 / 60
    print(f"check: op_maj3_2 projects to {expected:.4f} core minutes from its run counts")
    assert rows["op_maj3_2"] == pytest.approx(expected)
    register = (82 + 100 + 150 + 118 + 124) / 5
    constraints = 34 * 10 * budget.BISECTION_NS * register * per * 2 / 60
    print(f"check: 34 bisections of 10 steps on the mean register project to {constraints:.4f} core minutes")
    assert rows["constraints"] == pytest.approx(constraints)


def test_timing_file_missing_or_garbled(tmp_path):
    print("check: a missing or garbled timing file stops the budget")
    with pytest.raises(char.CharError, match="file not found"):
        budget.cost(tmp_path / "timing.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("corner,cell,job,transistors,transients,seconds,simulated_ns\n"
                       "typ,op_maj3_1,pins,12,24,fast,3.0\n")
    with pytest.raises(char.CharError, match=":2:"):
        budget.cost(garbled)
    empty = tmp_path / "empty.csv"
    empty.write_text("corner,cell,job,transistors,transients,seconds,simulated_ns\n")
    with pytest.raises(char.CharError, match="no timed run"):
        budget.cost(empty)
