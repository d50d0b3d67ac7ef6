# Cell logic tests

import copy
import itertools
from pathlib import Path

import pytest

from optra.char.logic import (Arc, LogicError, arcs, evaluate, expression_value, function, net_values,
                              sdf_condition, state_sense, timing_groups, truth_table, when)
from optra.netlist import Device, read_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def majority(a, b, c):
    return int(a + b + c >= 2)


# Path, output, reference function of the input bits, expected function string
CELLS = [
    ("cells/op_mino3_1.cdl", "Y", lambda a, b, c: 1 - majority(a, b, c), "!((A*B)+(A*C)+(B*C))"),
    ("cells/op_maj3_1.cdl", "X", majority, "(A*B)+(A*C)+(B*C)"),
    ("tests/cases/nand2.cdl", "Y", lambda a, b: 1 - (a & b), "!(A*B)"),
    ("tests/cases/mux2.cdl", "X", lambda a0, a1, s: a1 if s else a0, "(A0*!S)+(A1*S)"),
    ("cells/op_tfilt_1.cdl", "X", lambda a: a, "A"),
    ("tests/cases/logic_keeper.cdl", "Y", lambda a: a, "A"),
]
CELL_IDS = [Path(case[0]).stem for case in CELLS]


def column_of(inputs, rule):
    return {bits: rule(*bits) for bits in itertools.product((0, 1), repeat=len(inputs))}


def vectors(width):
    return list(itertools.product((0, 1), repeat=width))


@pytest.mark.parametrize("path, output, reference, expected", CELLS, ids=CELL_IDS)
def test_truth_table_matches_reference(path, output, reference, expected):
    cell = read_cell(ROOT / path)
    print(f"\ncheck: truth table of {cell.name} matches its reference over all {2 ** len(cell.inputs)} vectors")
    table = truth_table(cell)
    assert list(table) == [output]
    assert set(table[output]) == set(vectors(len(cell.inputs)))
    for bits, value in table[output].items():
        assert value == reference(*bits), f"{cell.name} {output} at {bits}"
    print(f"  {output} column: {''.join(str(table[output][bits]) for bits in vectors(len(cell.inputs)))}")


@pytest.mark.parametrize("path, output, reference, expected", CELLS, ids=CELL_IDS)
def test_function_string_reproduces_column(path, output, reference, expected):
    cell = read_cell(ROOT / path)
    print(f"\ncheck: function of {cell.name} {output} is {expected} and evaluates back to the truth table")
    column = truth_table(cell)[output]
    text = function(cell.inputs, column)
    print(f"  function: {text}")
    assert text == expected
    for bits, value in column.items():
        assert expression_value(text, dict(zip(cell.inputs, bits))) == value, f"{text} at {bits}"


@pytest.mark.parametrize("path, sense", [("cells/op_maj3_1.cdl", "positive_unate"),
                                         ("cells/op_mino3_1.cdl", "negative_unate")],
                         ids=["op_maj3_1", "op_mino3_1"])
def test_majority_arcs(path, sense):
    cell = read_cell(ROOT / path)
    print(f"\ncheck: {cell.name} has one {sense} arc per input, each with the two split side states")
    output = cell.outputs[0]
    found = arcs(cell.inputs, output, truth_table(cell)[output])
    expected = [
        Arc("A", output, sense, ((("B", 0), ("C", 1)), (("B", 1), ("C", 0)))),
        Arc("B", output, sense, ((("A", 0), ("C", 1)), (("A", 1), ("C", 0)))),
        Arc("C", output, sense, ((("A", 0), ("B", 1)), (("A", 1), ("B", 0)))),
    ]
    for arc in found:
        print(f"  {arc.pin} -> {arc.output} {arc.sense} when {', '.join(when(s) for s in arc.side_states)}")
    assert found == expected
    print("check: each unate arc is one timing group over both side states, without a condition")
    for arc in found:
        assert timing_groups(arc) == [(sense, arc.side_states, ())]
        assert [state_sense(arc, state) for state in arc.side_states] == [sense, sense]


def test_nand2_arcs():
    cell = read_cell(CASES / "nand2.cdl")
    print("\ncheck: nand2 arcs are negative_unate with the single side state of the other input at 1")
    found = arcs(cell.inputs, "Y", truth_table(cell)["Y"])
    for arc in found:
        print(f"  {arc.pin} -> {arc.output} {arc.sense} when {', '.join(when(s) for s in arc.side_states)}")
    assert found == [
        Arc("A", "Y", "negative_unate", ((("B", 1),),)),
        Arc("B", "Y", "negative_unate", ((("A", 1),),)),
    ]


@pytest.mark.parametrize("name, rule, expected, senses", [
    ("xor", lambda a, b: a ^ b, "(A*!B)+(!A*B)", ["positive_unate", "negative_unate"]),
    ("xnor", lambda a, b: 1 - (a ^ b), "(A*B)+(!A*!B)", ["negative_unate", "positive_unate"]),
])
def test_xor_column_is_non_unate(name, rule, expected, senses):
    print(f"\ncheck: {name} column gives non_unate arcs on both inputs and the function {expected}")
    column = column_of(["A", "B"], rule)
    found = arcs(["A", "B"], "Y", column)
    assert [arc.sense for arc in found] == ["non_unate", "non_unate"]
    assert found[0].side_states == ((("B", 0),), (("B", 1),))
    assert found[1].side_states == ((("A", 0),), (("A", 1),))
    print(f"check: the split arcs of {name} are {' then '.join(senses)} in the other input's states 0 then 1")
    for arc in found:
        assert [part.sense for part in arc.split] == senses
        assert [part.side_states for part in arc.split] == [(state,) for state in arc.side_states]
        assert [state_sense(arc, state) for state in arc.side_states] == senses
    text = function(["A", "B"], column)
    print(f"  function: {text}")
    assert text == expected


def test_mux2_select_arc_splits_by_side_state():
    cell = read_cell(CASES / "mux2.cdl")
    print("\ncheck: mux2 has unate arcs from A0 and A1 and a non_unate arc from S split into two side states")
    found = arcs(cell.inputs, "X", truth_table(cell)["X"])
    positive, negative = (("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))
    assert found == [
        Arc("A0", "X", "positive_unate", ((("A1", 0), ("S", 0)), (("A1", 1), ("S", 0)))),
        Arc("A1", "X", "positive_unate", ((("A0", 0), ("S", 1)), (("A0", 1), ("S", 1)))),
        Arc("S", "X", "non_unate", (positive, negative),
            (Arc("S", "X", "positive_unate", (positive,)), Arc("S", "X", "negative_unate", (negative,)))),
    ]

    print("check: S to X is written as a group over both states and a conditional group for each")
    groups = timing_groups(found[2])
    for sense, states, condition in groups:
        print(f"  {sense} over {states}" + (f" when {when(condition)} sdf_cond {sdf_condition(condition)}"
                                            if condition else " without a condition"))
    assert groups == [
        ("non_unate", (positive, negative), ()),
        ("positive_unate", (positive,), positive),
        ("negative_unate", (negative,), negative),
    ]
    assert [when(condition) for _, _, condition in groups[1:]] == ["!A0*A1", "A0*!A1"]
    assert [sdf_condition(condition) for _, _, condition in groups[1:]] == [
        "A0 == 1'b0 && A1 == 1'b1", "A0 == 1'b1 && A1 == 1'b0"]


@pytest.mark.parametrize("state", [(("A0", 1), ("A1", 1)), (("A0", 0), ("A1", 0)), (("A0", 0),), ()],
                         ids=["both_high", "both_low", "short", "empty"])
def test_state_sense_of_a_state_that_does_not_sensitise_raises(state):
    cell = read_cell(CASES / "mux2.cdl")
    arc = arcs(cell.inputs, "X", truth_table(cell)["X"])[2]
    print(f"\ncheck: the sense of S to X in {state} stops with LogicError, since that state holds X")
    with pytest.raises(LogicError) as caught:
        state_sense(arc, state)
    print(f"  state_sense raised: {caught.value}")
    assert "is not a side state that sensitises S to X" in str(caught.value)


def test_non_unate_arc_without_its_split_raises():
    arc = Arc("A", "Y", "non_unate", ((("B", 0),), (("B", 1),)))
    print("\ncheck: a non_unate arc that lacks the unate arc of a side state stops with LogicError")
    with pytest.raises(LogicError) as caught:
        state_sense(arc, (("B", 1),))
    print(f"  state_sense raised: {caught.value}")
    assert "no unate split arc for B=1" in str(caught.value)


@pytest.mark.parametrize("state", [(), (("A", 2),), (("A", 1), ("A", 0))], ids=["empty", "value_two", "repeated_pin"])
def test_bad_sdf_condition_state_raises(state):
    print(f"\ncheck: sdf_condition of {state!r} stops with LogicError")
    with pytest.raises(LogicError) as caught:
        sdf_condition(state)
    print(f"  sdf_condition raised: {caught.value}")


def test_arcs_skip_inputs_without_effect():
    print("\ncheck: an input the output ignores gets no arc, and the others keep it in their side states")
    column = column_of(["A", "B", "C"], lambda a, b, c: a & c)
    found = arcs(["A", "B", "C"], "Y", column)
    print(f"  arcs on {[arc.pin for arc in found]}")
    assert [arc.pin for arc in found] == ["A", "C"]
    assert found[0].side_states == ((("B", 0), ("C", 1)), (("B", 1), ("C", 1)))
    assert function(["A", "B", "C"], column) == "A*C"


# Input names, rule, expected string, form the choice should take
FORMS = [
    (["A"], lambda a: 1 - a, "!A", "direct, full tie"),
    (["A"], lambda a: a, "A", "direct, full tie"),
    (["A", "B"], lambda a, b: a & b, "A*B", "direct, fewer signs"),
    (["A", "B"], lambda a, b: a | b, "A+B", "direct, fewer signs"),
    (["A", "B"], lambda a, b: 1 - (a & b), "!(A*B)", "inverted, fewer signs"),
    (["A", "B"], lambda a, b: 1 - (a | b), "!(A+B)", "inverted, fewer signs"),
    (["A_N", "B"], lambda a, b: 1 - ((1 - a) & b), "A_N+!B", "direct, fewer signs"),
    (["A1", "A2", "B1"], lambda a1, a2, b1: 1 - ((a1 & a2) | b1), "!((A1*A2)+B1)", "inverted, fewer literals"),
    (["A1", "A2", "B1"], lambda a1, a2, b1: (a1 & a2) | b1, "(A1*A2)+B1", "direct, fewer literals"),
]


@pytest.mark.parametrize("inputs, rule, expected, form", FORMS, ids=[case[2] for case in FORMS])
def test_function_picks_direct_or_inverted_form(inputs, rule, expected, form):
    print(f"\ncheck: function picks {expected} ({form})")
    column = column_of(inputs, rule)
    text = function(inputs, column)
    print(f"  function: {text}")
    assert text == expected
    for bits, value in column.items():
        assert expression_value(text, dict(zip(inputs, bits))) == value


def test_function_ignores_column_order_and_follows_input_order():
    print("\ncheck: column insertion order does not change the function, and input order sets the term order")
    forward = column_of(["A", "B", "C"], majority)
    backward = dict(reversed(list(forward.items())))
    assert function(["A", "B", "C"], forward) == function(["A", "B", "C"], backward) == "(A*B)+(A*C)+(B*C)"
    reordered = function(["C", "B", "A"], forward)
    print(f"  inputs C B A give {reordered}")
    assert reordered == "(C*B)+(C*A)+(B*A)"


def test_side_states_sorted_for_both_orders():
    print("\ncheck: side states come out sorted whichever order the column and the inputs are given in")
    forward = column_of(["A", "B", "C"], majority)
    backward = dict(reversed(list(forward.items())))
    assert arcs(["A", "B", "C"], "X", forward) == arcs(["A", "B", "C"], "X", backward)
    found = arcs(["C", "B", "A"], "X", forward)
    print(f"  inputs C B A, arc on C: {found[0].side_states}")
    assert [arc.pin for arc in found] == ["C", "B", "A"]
    assert found[0].side_states == ((("B", 0), ("A", 1)), (("B", 1), ("A", 0)))
    assert found[2].side_states == ((("C", 0), ("B", 1)), (("C", 1), ("B", 0)))


def test_evaluate_does_not_depend_on_device_order():
    cell = read_cell(ROOT / "cells" / "op_maj3_1.cdl")
    print("\ncheck: op_maj3_1 resolves NMAJ to the same table with its devices in reverse order")
    reverse = copy.deepcopy(cell)
    reverse.devices.reverse()
    assert truth_table(reverse) == truth_table(cell)
    assert evaluate(reverse, {"A": 1, "B": 0, "C": 1}) == {"X": 1}
    assert evaluate(reverse, {"A": 0, "B": 0, "C": 1}) == {"X": 0}


def test_filter_is_one_positive_arc_without_side_state():
    cell = read_cell(ROOT / "cells" / "op_tfilt_1.cdl")
    print("\ncheck: op_tfilt_1 resolves its keeper loop and has one positive_unate arc A to X")
    for value in (0, 1):
        assert evaluate(cell, {"A": value}) == {"X": value}
    found = arcs(cell.inputs, "X", truth_table(cell)["X"])
    print(f"  arcs: {found}")
    assert found == [Arc("A", "X", "positive_unate", ((),))]
    assert timing_groups(found[0]) == [("positive_unate", ((),), ())]

    print("check: its inner gate nets follow A through the chain, with the keeper inverter opposite nx")
    for value in (0, 1):
        found = net_values(cell, {"A": value})
        print(f"  A={value}: {found}")
        assert found == {"CHAIN": 1 - value, "DELAYED": value, "NX": 1 - value, "KEEP": value, "X": value}


@pytest.mark.parametrize("path", ["cells/op_tfilt_1.cdl", "tests/cases/logic_keeper.cdl"],
                         ids=["op_tfilt_1", "logic_keeper"])
def test_keeper_loop_does_not_depend_on_device_order(path):
    cell = read_cell(ROOT / path)
    print(f"\ncheck: {cell.name} gives the same table with its devices in reverse order")
    reverse = copy.deepcopy(cell)
    reverse.devices.reverse()
    assert truth_table(reverse) == truth_table(cell)


def test_latch_stores_only_where_both_inputs_are_high():
    cell = read_cell(CASES / "logic_latch.cdl")
    print("\ncheck: logic_latch resolves when S or R is low, and stops at S=1 R=1, where both states hold")
    assert evaluate(cell, {"S": 0, "R": 1}) == {"Y": 1}
    assert evaluate(cell, {"S": 1, "R": 0}) == {"Y": 0}
    assert evaluate(cell, {"S": 0, "R": 0}) == {"Y": 1}
    with pytest.raises(LogicError) as caught:
        evaluate(cell, {"S": 1, "R": 1})
    print(f"  evaluate raised: {caught.value}")
    assert "Z never resolves" in str(caught.value)


@pytest.mark.parametrize("state, expected", [
    ((("A", 1), ("B", 0), ("C", 1)), "A*!B*C"),
    ((("C", 0), ("A", 1)), "!C*A"),
    ((("B", 1),), "B"),
])
def test_when_string(state, expected):
    print(f"\ncheck: when of {state} is {expected}")
    assert when(state) == expected


@pytest.mark.parametrize("state", [(), (("A", 2),), (("A", 1), ("A", 0)), (("A B", 1),), ("A",)],
                         ids=["empty", "value_two", "repeated_pin", "bad_name", "not_a_pair"])
def test_bad_when_state_raises(state):
    print(f"\ncheck: when of {state!r} stops with LogicError")
    with pytest.raises(LogicError) as caught:
        when(state)
    print(f"  when raised: {caught.value}")


@pytest.mark.parametrize("expression, values, expected", [
    ("A+B*C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A+B*C", {"A": 1, "B": 0, "C": 0}, 1),
    ("!A*B", {"A": 0, "B": 1}, 1),
    ("!(A*B)", {"A": 1, "B": 1}, 0),
    ("A&B|C", {"A": 0, "B": 1, "C": 1}, 1),
    ("A^B*C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("A'", {"A": 0}, 1),
    ("(A+B)'*C", {"A": 0, "B": 0, "C": 1}, 1),
    ("!!A", {"A": 1}, 1),
    ("1*A + 0", {"A": 1}, 1),
    (" ( A1 * A2 ) + B1 ", {"A1": 1, "A2": 1, "B1": 0}, 1),
])
def test_expression_value(expression, values, expected):
    print(f"\ncheck: {expression} is {expected} for {values}")
    assert expression_value(expression, values) == expected


@pytest.mark.parametrize("expression", ["A*", "(A*B", "A*B)", "A*D", "A#B", "", "A B", "*A", "()", "!", "A+1B"])
def test_garbled_expression_raises(expression):
    print(f"\ncheck: expression {expression!r} stops with LogicError")
    with pytest.raises(LogicError) as caught:
        expression_value(expression, {"A": 1, "B": 0, "C": 1})
    print(f"  expression_value raised: {caught.value}")


@pytest.mark.parametrize("value", [0, 1])
def test_constant_column_raises(value):
    print(f"\ncheck: a column of constant {value} stops function() with LogicError")
    column = column_of(["A", "B"], lambda a, b: value)
    with pytest.raises(LogicError) as caught:
        function(["A", "B"], column)
    print(f"  function raised: {caught.value}")
    assert "constant" in str(caught.value)


@pytest.mark.parametrize("column", [
    {(0,): 0, (1,): 1},
    {(0, 0): 1, (0, 1): 1, (1, 0): 1},
    {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 2},
    {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0, (2, 0): 1},
], ids=["wrong_width", "missing_vector", "value_two", "stray_key"])
def test_bad_column_raises(column):
    print(f"\ncheck: column {column} stops function() and arcs() with LogicError")
    for call in (lambda: function(["A", "B"], column), lambda: arcs(["A", "B"], "Y", column)):
        with pytest.raises(LogicError) as caught:
            call()
        print(f"  raised: {caught.value}")


@pytest.mark.parametrize("vector", [{"A": 1}, {"A": 1, "B": 0, "C": 1}, {"A": 1, "B": 2}],
                         ids=["missing_pin", "unknown_pin", "value_two"])
def test_bad_input_vector_raises(vector):
    cell = read_cell(CASES / "nand2.cdl")
    print(f"\ncheck: evaluate of nand2 with {vector} stops with LogicError")
    with pytest.raises(LogicError) as caught:
        evaluate(cell, vector)
    print(f"  evaluate raised: {caught.value}")


# Case name, words the message must hold
BAD_NETLISTS = [
    ("logic_float", ["Y is connected to neither VDD nor VSS", "A=0"]),
    ("logic_fight", ["Y is connected to both VDD and VSS", "A=1 B=0"]),
    ("logic_float_gate", ["Y waits on gate net N", "N is connected to neither VDD nor VSS", "A=0"]),
    ("logic_latch", ["Y waits on gate net Z", "Z never resolves", "S=1 R=1"]),
    ("logic_ring", ["Y waits on gate net N3", "N1 never resolves", "A=1"]),
    ("logic_short", ["N is connected to both VDD and VSS", "A=1"]),
]


@pytest.mark.parametrize("name, words", BAD_NETLISTS, ids=[case[0] for case in BAD_NETLISTS])
def test_bad_netlist_raises_naming_net_and_vector(name, words):
    cell = read_cell(CASES / f"{name}.cdl")
    print(f"\ncheck: truth table of {name} stops with LogicError ({words[0]})")
    with pytest.raises(LogicError) as caught:
        truth_table(cell)
    message = str(caught.value)
    print(f"  truth_table raised: {message}")
    for word in words:
        assert word in message


def test_device_across_rails_raises():
    cell = read_cell(CASES / "nand2.cdl")
    print("\ncheck: nand2 with an extra NMOS from VDD to VSS on gate B stops for B=1 only")
    cell.devices.append(Device(name="MN9", kind="n", model="sg13_lv_nmos", drain="VDD", gate="B",
                               source="VSS", bulk="VSS", w=740, l=130, line=0))
    assert evaluate(cell, {"A": 1, "B": 0}) == {"Y": 1}
    with pytest.raises(LogicError) as caught:
        evaluate(cell, {"A": 1, "B": 1})
    print(f"  evaluate raised: {caught.value}")
    assert "MN9 connects VDD to VSS for A=1 B=1" in str(caught.value)
