# Group arrangement and order cost tests

from pathlib import Path

import pytest

from optra.layout import arrange, diffusion, route
from optra.layout.diffusion import Finger
from optra.netlist import read_cell
from optra.layout.route import Net, Terminal
from optra.tech import Tech

ROOT = Path(__file__).resolve().parents[1]
NAND2 = ROOT / "tests" / "cases" / "nand2.cdl"
INVERTERS = ROOT / "tests" / "cases" / "three_inverters.cdl"


@pytest.fixture(scope="module")
def tech():
    return Tech()


def finger(name, kind, gate, drain, source, w=420):
    return Finger(name, kind, gate, drain, source, w, 130)


def net(name, *terminals, pin=False):
    return Net(name, [Terminal(column, kind) for column, kind in terminals], pin)


def placed(order):
    return sorted(f.name for step in order if step[0] != "break" for f in step[:2] if f)


def lone_steps(order):
    return sum(1 for step in order if step[0] != "break" and not (step[0] and step[1]))


# Fingers of a NAND2 with a series N stack and of an inverter
NAND_N = [finger("MNA", "n", "A", "VSS", "M"), finger("MNB", "n", "B", "M", "Y")]
NAND_P = [finger("MPA", "p", "A", "VDD", "Y"), finger("MPB", "p", "B", "Y", "VDD")]
NAND_ORDER = [(NAND_N[0], NAND_P[0], "VSS", "VDD"), (NAND_N[1], NAND_P[1], "M", "Y")]
INVERTER_ORDER = [(finger("MN", "n", "A", "VSS", "Y"), finger("MP", "p", "A", "VDD", "Y"), "VSS", "VDD")]

# Two split columns whose gates ask for A below B and B below A
CROSS_N = [finger("MN1", "n", "A", "X", "Y"), finger("MN2", "n", "B", "Y", "Z")]
CROSS_P = [finger("MP1", "p", "B", "U", "V"), finger("MP2", "p", "A", "V", "W")]
CROSSED = [(CROSS_N[0], CROSS_P[0], "X", "U"), (CROSS_N[1], CROSS_P[1], "Y", "V")]
# The same fingers paired by gate, with a P break between the columns
STRAIGHT = [(CROSS_N[0], CROSS_P[1], "X", "V"), ("break",), (CROSS_N[1], CROSS_P[0], "Y", "U")]


def test_below_pairs_of_split_and_diffusion_columns():
    n_finger = finger("MN", "n", "A", "X", "Y")
    p_finger = finger("MP", "p", "B", "U", "V")
    pairs = diffusion._below([(n_finger, p_finger, "X", "U")])
    print(f"\ncheck: a split column gives its N gate below its P gate, and each end column its N net below its "
          f"P net: {sorted(pairs)}")
    assert pairs == {("A", "B"), ("X", "U"), ("Y", "V")}

    n_finger = finger("MN", "n", "A", "X", "VSS")
    p_finger = finger("MP", "p", "A", "Z", "VDD")
    for order in ([(n_finger, p_finger, "X", "Z")], diffusion._reverse([(n_finger, p_finger, "X", "Z")])):
        pairs = diffusion._below(order)
        print(f"check: the N net stays the lower one in either direction: {sorted(pairs)}")
        assert pairs == {("X", "Z")}


@pytest.mark.parametrize("order, reason", [
    (NAND_ORDER, "rails and an uncontacted series node"),
    (INVERTER_ORDER, "rails and an output strip through both rows"),
])
def test_below_leaves_out_rails_through_strips_and_uncontacted_nodes(order, reason):
    pairs = diffusion._below(order)
    print(f"\ncheck: {reason} fix no trunk pair: {sorted(pairs)}")
    assert pairs == set()


@pytest.mark.parametrize("pairs, expected", [
    ({("a", "b"), ("b", "a")}, True),
    ({("a", "b"), ("b", "c"), ("c", "a")}, True),
    ({("a", "b"), ("b", "c")}, False),
    ({("a", "b"), ("a", "c"), ("b", "c")}, False),
    ({("a", "b"), ("c", "d")}, False),
    (set(), False),
])
def test_cyclic(pairs, expected):
    print(f"\ncheck: pairs {sorted(pairs)} {'form' if expected else 'form no'} directed cycle")
    assert diffusion.cyclic(pairs) is expected


def test_crossed_split_columns_are_cyclic():
    pairs = diffusion._below(CROSSED)
    print(f"\ncheck: split columns A/B and B/A give a cycle: {sorted(pairs)}")
    assert {("A", "B"), ("B", "A")} <= pairs
    assert diffusion.cyclic(pairs)
    print("check: the same fingers paired by gate give none")
    assert not diffusion.cyclic(diffusion._below(STRAIGHT))


def test_wired_counts_nets_with_more_than_one_terminal():
    print("\ncheck: in the NAND2 order only Y reaches two terminals (the series node is not contacted)")
    assert diffusion.wired(NAND_ORDER) == 1
    a0, a1 = finger("MN0", "n", "A", "VSS", "Y"), finger("MN1", "n", "A", "Y", "VSS")
    b0, b1 = finger("MP0", "p", "A", "VDD", "Z"), finger("MP1", "p", "A", "Z", "VDD")
    order = [(a0, b0, "VSS", "VDD"), (a1, b1, "Y", "Z")]
    print("check: a gate in two columns is wired, and the uncontacted nodes Y and Z between them are not")
    assert diffusion.wired(order) == 1


def test_lone_orders(tech):
    netlist = read_cell(NAND2)
    fingers = diffusion.fold(netlist.devices, tech.max_finger)
    plain = diffusion.common_orders(fingers)
    print(f"\ncheck: without lone, none of {len(plain)} NAND2 orders has a lone finger (each gate has one of each)")
    assert plain and not any(lone_steps(order) for order in plain)

    lone = diffusion.common_orders(fingers, limit=200, lone=True)
    counted = sum(1 for order in lone if lone_steps(order))
    print(f"check: with lone, {counted} of {len(lone)} orders hold a lone finger")
    assert counted
    print("check: every order places each finger once and gives valid columns")
    for order in lone:
        assert placed(order) == sorted(f.name for f in fingers)
        diffusion.columns_from_order(order, netlist.ports)
    assert any(step[0] and not step[1] for order in lone for step in order if step[0] != "break")
    assert any(step[1] and not step[0] for order in lone for step in order if step[0] != "break")


def test_order_cost_puts_a_cycle_last():
    crossed, straight = diffusion._order_cost(CROSSED), diffusion._order_cost(STRAIGHT)
    print(f"\ncheck: costs (cycle, breaks, wired, columns, splits): crossed {crossed}, straight {straight}")
    assert crossed[0] and crossed[1] == 0 and crossed[3:] == (2, 2)
    assert not straight[0] and straight[1] == 1 and straight[3:] == (2, 0)
    print("check: the order without a cycle ranks first although it has a break, in either listing")
    for orders in ([CROSSED, STRAIGHT], [STRAIGHT, CROSSED]):
        assert min(orders, key=diffusion._order_cost) is STRAIGHT


def test_garbled_order_fails():
    print("\ncheck: an order whose P diffusion does not continue raises DiffusionError")
    garbled = [STRAIGHT[0], STRAIGHT[2]]
    with pytest.raises(diffusion.DiffusionError):
        diffusion._below(garbled)
    with pytest.raises(diffusion.DiffusionError):
        diffusion.wired(garbled)


@pytest.mark.parametrize("exit_, entry, expected", [
    (("X", "Y"), ("X", "Y"), True),
    (("X", "Y"), ("X", "Z"), False),
    (("X", "Z"), ("X", "Y"), False),
    (("X", "Y"), ("W", "Y"), False),
    (("X", None), (None, "Z"), True),
    ((None, "Z"), ("X", None), True),
    (("X", None), ("X", "Z"), True),
    (("X", "Z"), (None, "Z"), True),
    (("X", None), ("W", "Z"), False),
    (None, ("X", "Y"), False),
    (("X", "Y"), None, False),
    (None, None, False),
])
def test_joinable(exit_, entry, expected):
    print(f"\ncheck: exit {exit_} and entry {entry} {'join' if expected else 'do not join'}")
    assert arrange.joinable(exit_, entry) is expected


def test_ends():
    entry, exit_ = arrange.ends(NAND_ORDER)
    print(f"\ncheck: the NAND2 order enters at {entry} and leaves at {exit_}")
    assert (entry, exit_) == (("VSS", "VDD"), ("Y", "VDD"))
    entry, exit_ = arrange.ends(diffusion._reverse(NAND_ORDER))
    print(f"check: reversed, it enters at {entry} and leaves at {exit_}")
    assert (entry, exit_) == (("Y", "VDD"), ("VSS", "VDD"))

    lone_n = [(NAND_N[0], None, "VSS", "JUNK")]
    print("check: a row without a finger has no net at either end, whatever its step holds")
    assert arrange.ends(lone_n) == (("VSS", None), ("M", None))
    lone_p = [(None, NAND_P[0], "JUNK", "VDD")]
    assert arrange.ends(lone_p) == ((None, "VDD"), (None, "Y"))


def inverter_chain():
    """Two inverter groups: A drives Y, Y's gate group leaves at Z."""
    first = [(finger("MN0", "n", "A", "VSS", "Y"), finger("MP0", "p", "A", "VDD", "Y"), "VSS", "VDD")]
    second = [(finger("MN1", "n", "B", "Y", "Z"), finger("MP1", "p", "B", "Y", "Z"), "Y", "Y")]
    return {0: [first, diffusion._reverse(first)], 1: [second, diffusion._reverse(second)]}


@pytest.mark.parametrize("sequence, picks, broken", [
    ([0, 1], {0: 0, 1: 0}, False),
    ([0, 1], {0: 0, 1: 1}, True),
    ([1, 0], {0: 0, 1: 0}, True),
    ([1, 0], {0: 1, 1: 1}, False),
])
def test_assemble_breaks_where_ends_do_not_join(sequence, picks, broken):
    variants = inverter_chain()
    steps = arrange.assemble(sequence, variants, picks)
    breaks = [k for k, step in enumerate(steps) if step[0] == "break"]
    print(f"\ncheck: groups {sequence} with picks {picks} give breaks at {breaks}")
    assert breaks == ([1] if broken else [])
    assert placed(steps) == ["MN0", "MN1", "MP0", "MP1"]
    columns = diffusion.columns_from_order(steps, ())
    print(f"check: the assembled order gives {len(columns)} valid columns, a break counted as one")
    assert len(columns) == (7 if broken else 5)


def test_assemble_joins_lone_rows():
    first = [(NAND_N[0], None, "VSS", None)]
    second = [(None, NAND_P[0], None, "VDD")]
    variants = {0: [first, diffusion._reverse(first)], 1: [second, diffusion._reverse(second)]}
    steps = arrange.assemble([0, 1], variants, {0: 0, 1: 0})
    columns = diffusion.columns_from_order(steps, ())
    print(f"\ncheck: a lone N group and a lone P group share one diffusion column: {len(columns)} columns")
    assert not any(step[0] == "break" for step in steps)
    assert len(columns) == 5
    assert (columns[2].n, columns[2].p) == ("M", "VDD")


def test_assemble_with_a_missing_pick_fails():
    variants = inverter_chain()
    print("\ncheck: a group without a pick raises KeyError, a pick past its variants IndexError")
    with pytest.raises(KeyError):
        arrange.assemble([0, 1], variants, {0: 0})
    with pytest.raises(IndexError):
        arrange.assemble([0, 1], variants, {0: 0, 1: 2})


def walled(left, right, pin_column=10):
    """A pin with one gate terminal and walls of other nets' through columns at the given columns."""
    nets = {"P": net("P", (pin_column, "g"), (pin_column, "g"), pin=True)}
    for name, column in (("WL", left), ("WR", right)):
        nets[name] = net(name, (column, "np"), pin=False)
    return nets


@pytest.mark.parametrize("left, right, expected", [
    (10 - route.PIN_COLUMNS - 1, 11, 0),
    (10 - route.PIN_COLUMNS, 11, 1),
    (9, 10 + route.PIN_COLUMNS + 1, 0),
    (9, 10 + route.PIN_COLUMNS, 1),
])
def test_stubless_window(left, right, expected):
    print(f"\ncheck: a pin at column 10 between walls at {left} and {right} "
          f"{'has no' if expected else 'has'} room for {route.PIN_COLUMNS + 1} free columns")
    assert arrange.stubless(walled(left, right), []) == expected


@pytest.mark.parametrize("pin_column, wall", [(0, 1), (20, 19)])
def test_stubless_counts_columns_past_the_ends_as_free(pin_column, wall):
    nets = {"P": net("P", (pin_column, "g"), pin=True), "W": net("W", (wall, "np"))}
    print(f"\ncheck: a pin at column {pin_column} of 21 beside a wall at {wall} has room past the row's end")
    assert arrange.stubless(nets, [None] * 21) == 0


def test_stubless_counts_only_pins_and_other_nets():
    nets = walled(9, 11)
    nets["P"].pin = False
    print("\ncheck: a boxed-in net that is not a pin needs no stub")
    assert arrange.stubless(nets, []) == 0

    nets = {"P": net("P", (10, "np"), (11, "g"), pin=True), "W1": net("W1", (7, "np")),
            "W2": net("W2", (12, "np"))}
    print("check: the pin's own through column is no wall (columns 8 to 11 hold only its own)")
    assert arrange.stubless(nets, []) == 0

    nets = {"P": net("P", (10, "g"), (20, "g"), pin=True), "W1": net("W1", (9, "np")),
            "W2": net("W2", (11, "np"))}
    print("check: room over either terminal is enough")
    assert arrange.stubless(nets, []) == 0
    nets["W3"] = net("W3", (21, "np"))
    nets["W4"] = net("W4", (19, "np"))
    print("check: with both terminals boxed in, the pin counts once")
    assert arrange.stubless(nets, []) == 1


def forced_clusters(left_count, right_count):
    """Non-pin nets forced into Metal2 by walls at 5 and 15: left_count over 3..7, right_count over 13..17."""
    nets = {"W1": net("W1", (5, "np")), "W2": net("W2", (15, "np"))}
    for k in range(left_count):
        nets[f"L{k}"] = net(f"L{k}", (3, "g"), (7, "g"))
    for k in range(right_count):
        nets[f"R{k}"] = net(f"R{k}", (13, "g"), (17, "g"))
    return nets


@pytest.mark.parametrize("left_count, right_count", [(2, 3), (3, 2)])
def test_metal2_need_takes_the_most_of_unequal_columns(left_count, right_count):
    most, total = arrange.metal2_need(forced_clusters(left_count, right_count), 20)
    print(f"\ncheck: {left_count} forced nets over columns 3..7 and {right_count} over 13..17 need most 3, "
          f"sum {5 * (left_count + right_count)}: got ({most}, {total})")
    assert (most, total) == (3, 5 * (left_count + right_count))


def test_metal2_need_forces_only_nets_across_another_through_column():
    nets = {"W": net("W", (5, "np")), "E": net("E", (5, "g"), (8, "g")), "S": net("S", (1, "g"), (5, "g")),
            "O": net("O", (11, "g"), (12, "np"), (13, "g"))}
    print("\ncheck: nets that end on a wall or cross only their own through column need no Metal2")
    assert arrange.metal2_need(nets, 15) == (0, 0)
    nets["F"] = net("F", (4, "g"), (6, "g"))
    print("check: a net with the wall strictly inside its span needs one track over its span")
    assert arrange.metal2_need(nets, 15) == (1, 3)


@pytest.mark.parametrize("first, count, columns", [(4, 10, 4), (0, 10, 3), (8, 10, 3)])
def test_metal2_need_of_a_pin(first, count, columns):
    nets = {"P": net("P", (first, "g"), (min(first + 2, count - 1), "g"), pin=True)}
    expected = (arrange.ACCESS_TRACKS, arrange.ACCESS_TRACKS * columns)
    print(f"\ncheck: a pin whose first terminal is at column {first} of {count} keeps {arrange.ACCESS_TRACKS} "
          f"tracks from one column before it to {route.PIN_COLUMNS - 1} after it, {columns} columns inside the "
          f"row: {expected}")
    assert route.PIN_COLUMNS == 3
    assert arrange.metal2_need(nets, count) == expected


@pytest.mark.parametrize("wall", [3, 5])
def test_metal2_need_of_a_forced_pin(wall):
    # The pin's own trunk is one of its access tracks only where the trunk runs (columns 2 to 8); in column 1,
    # before its first terminal, the access points need all ACCESS_TRACKS, as for a pin in Metal1
    nets = {"P": net("P", (2, "g"), (8, "g"), pin=True), "W": net("W", (wall, "np"))}
    access = range(1, 2 + route.PIN_COLUMNS)
    need = [0] * 10
    for column in range(2, 9):
        need[column] += 1
    for column in access:
        need[column] += arrange.ACCESS_TRACKS - (1 if 2 <= column <= 8 else 0)
    expected = (max(need), sum(need))
    got = arrange.metal2_need(nets, 10)
    print(f"\ncheck: a pin over columns 2..8 forced by a wall at {wall} needs {need}, {expected}: got {got}")
    assert got == expected


def test_score_of_a_garbled_order_is_none():
    print("\ncheck: an order whose diffusion does not continue scores None")
    assert arrange.score([STRAIGHT[0], STRAIGHT[2]], (), 7, 7) is None


def forced_gate_order():
    """Gate B on both sides of output Y's through column, so B must run in Metal2."""
    n0, n1 = finger("MN0", "n", "B", "VSS", "Y"), finger("MN1", "n", "B", "Y", "VSS")
    p0, p1 = finger("MP0", "p", "B", "VDD", "Y"), finger("MP1", "p", "B", "Y", "VDD")
    return [(n0, p0, "VSS", "VDD"), (n1, p1, "Y", "Y")]


@pytest.mark.parametrize("spare", [0, -1])
def test_score_counts_metal2_past_its_tracks(spare):
    steps = forced_gate_order()
    columns = diffusion.columns_from_order(steps, ("Y",))
    nets = route.collect_nets(columns, ("Y",))
    most = arrange.metal2_need(nets, len(columns))[0]
    value = arrange.score(steps, ("Y",), most + spare, 7)
    print(f"\ncheck: Metal2 need {most} with {most + spare} Metal2 tracks scores {-spare} past them: {value}")
    assert value[1] == -spare
    assert value[3] == most
    assert value[0] == 0


def test_score_puts_a_cycle_first():
    crossed, straight = arrange.score(CROSSED, (), 7, 7), arrange.score(STRAIGHT, (), 7, 7)
    print(f"\ncheck: the crossed order scores {crossed}, the straight one {straight}")
    assert crossed[0] >= 1 and straight[0] == 0
    assert straight[6] == 1 and crossed[6] == 0
    for pair in ([crossed, straight], [straight, crossed]):
        assert min(pair) == straight


def toy_variants(count):
    """One single-column group per gate G0..Gn, each as listed and reversed."""
    variants = {}
    for k in range(count):
        order = [(finger(f"MN{k}", "n", f"G{k}", f"a{k}", f"b{k}"),
                  finger(f"MP{k}", "p", f"G{k}", f"c{k}", f"d{k}"), f"a{k}", f"c{k}")]
        variants[k] = [order, diffusion._reverse(order)]
    return variants


def toy_measure(target, directions, calls=None, first=None):
    """Inversions against the target sequence plus groups in the wrong direction; None unless first leads."""
    rank = {group: position for position, group in enumerate(target)}

    def measure(steps):
        if calls is not None:
            calls.append(1)
        seen = [(int(step[0].gate[1:]), step[2] != f"a{step[0].gate[1:]}") for step in steps if step[0] != "break"]
        if first is not None and seen[0][0] != first:
            return None
        order = [rank[group] for group, _ in seen]
        inversions = sum(1 for i in range(len(order)) for j in range(i + 1, len(order)) if order[i] > order[j])
        return inversions + sum(1 for group, turned in seen if turned != directions[group])

    return measure


def test_moves():
    variants = toy_variants(3)
    picks = {0: 0, 1: 1, 2: 0}
    found = list(arrange.moves([0, 1, 2], picks, variants))
    print(f"\ncheck: 3 groups of 2 variants have 6 moved, 3 reversed blocks and 3 changed picks: {len(found)}")
    assert len(found) == 12
    print("check: reversing the whole sequence reverses every group")
    assert ([2, 1, 0], {0: 1, 1: 0, 2: 1}) in found
    assert ([1, 0, 2], {0: 1, 1: 0, 2: 0}) in found
    assert ([0, 1, 2], {0: 0, 1: 0, 2: 0}) in found
    print("check: the moves leave the arrangement they start from alone")
    assert picks == {0: 0, 1: 1, 2: 0}


def test_descend_reaches_the_known_best():
    variants = toy_variants(5)
    target, directions = [3, 0, 4, 2, 1], {0: True, 1: False, 2: True, 3: False, 4: True}
    measure = toy_measure(target, directions)
    start = measure(arrange.assemble([0, 1, 2, 3, 4], variants, {k: 0 for k in range(5)}))
    best, sequence, picks = arrange.descend([0, 1, 2, 3, 4], {k: 0 for k in range(5)}, variants, measure)
    print(f"\ncheck: descent from measure {start} reaches 0 at {target}: got {best} at {sequence}, picks {picks}")
    assert best == 0
    assert sequence == target
    assert picks == {k: int(turned) for k, turned in directions.items()}


def test_descend_leaves_an_unmeasurable_start():
    variants = toy_variants(4)
    target, directions = [2, 0, 3, 1], {0: False, 1: True, 2: False, 3: False}
    measure = toy_measure(target, directions, first=2)
    print("\ncheck: from a start that measures None, descent finds measurable arrangements and their best")
    assert measure(arrange.assemble([0, 1, 2, 3], variants, {k: 0 for k in range(4)})) is None
    best, sequence, picks = arrange.descend([0, 1, 2, 3], {k: 0 for k in range(4)}, variants, measure)
    print(f"  got {best} at {sequence}, picks {picks}")
    assert (best, sequence) == (0, target)

    print("check: when nothing can be measured, descent returns None")
    never = arrange.descend([0, 1, 2, 3], {k: 0 for k in range(4)}, variants, lambda steps: None)
    assert never[0] is None


@pytest.mark.parametrize("evaluations", [1, 5, 30])
def test_descend_keeps_its_budget(evaluations):
    variants = toy_variants(5)
    calls = []
    measure = toy_measure([4, 3, 2, 1, 0], {k: True for k in range(5)}, calls)
    arrange.descend([0, 1, 2, 3, 4], {k: 0 for k in range(5)}, variants, measure, evaluations)
    print(f"\ncheck: a descent allowed {evaluations} evaluations measures {len(calls)} arrangements")
    assert 1 <= len(calls) <= evaluations


def test_group_variants_come_in_pairs(tech):
    netlist = read_cell(NAND2)
    fingers = diffusion.fold(netlist.devices, tech.max_finger)
    found = arrange.group_variants([fingers])
    variants = found[0]
    print(f"\ncheck: the NAND2 group keeps {len(variants)} variants, at most {2 * arrange.VARIANTS}, "
          f"each order followed by its reverse")
    assert len(found) == 1
    assert variants and len(variants) % 2 == 0 and len(variants) <= 2 * arrange.VARIANTS
    for order, reverse in zip(variants[::2], variants[1::2]):
        assert arrange._key(reverse) == arrange._key(diffusion._reverse(order))
    print("check: no variant is kept twice or asks for a trunk cycle")
    keys = [arrange._key(order) for order in variants[::2]]
    assert len(set(keys)) == len(keys)
    assert not any(diffusion.cyclic(diffusion._below(order)) for order in variants)


def test_arranged_orders_are_whole_and_best_first(tech):
    netlist = read_cell(INVERTERS)
    fingers = diffusion.fold(netlist.devices, tech.max_finger)
    orders = arrange.arranged_orders(fingers, netlist.inputs, netlist.ports, tech)
    probe = route.Rows(tech, [])
    values = [arrange.score(order, netlist.ports, len(probe.m2_tracks), len(probe.tracks)) for order in orders]
    print(f"\ncheck: three_inverters gives {len(orders)} arranged orders, scored {values}")
    assert orders
    print("check: each places every finger once, gives valid columns, and none scores better than one before it")
    for order in orders:
        assert placed(order) == sorted(f.name for f in fingers)
        diffusion.columns_from_order(order, netlist.ports)
    assert None not in values and values == sorted(values)


def test_descend_with_known_values_takes_the_same_path():
    variants = toy_variants(5)
    target, directions = [3, 0, 4, 2, 1], {0: True, 1: False, 2: True, 3: False, 4: True}
    fresh, again = [], []
    known = {}
    first = arrange.descend([0, 1, 2, 3, 4], {k: 0 for k in range(5)}, variants,
                            toy_measure(target, directions, fresh), 40, known)
    second = arrange.descend([0, 1, 2, 3, 4], {k: 0 for k in range(5)}, variants,
                             toy_measure(target, directions, again), 40, known)
    plain = arrange.descend([0, 1, 2, 3, 4], {k: 0 for k in range(5)}, variants, toy_measure(target, directions), 40)
    print(f"\ncheck: a descent of 40 evaluations measures {len(fresh)} arrangements, the same descent again "
          f"{len(again)}, and both end where one without known values does: {plain}")
    assert first == second == plain
    assert 1 <= len(fresh) <= 40 and not again


REGISTERS = (ROOT / "cells" / "op_tmrdff_1.cdl", ROOT / "tests" / "cases" / "tmrdff_two_clock_pairs.cdl")


@pytest.fixture(scope="module", params=REGISTERS, ids=lambda path: path.stem)
def register(request, tech):
    """Netlist, fingers, groups and group variants of a register."""
    netlist = read_cell(request.param)
    fingers = diffusion.fold(netlist.devices, tech.max_finger)
    groups = diffusion.clusters(fingers, netlist.inputs)
    return netlist, fingers, groups, arrange.group_variants(groups)


def test_parts_give_the_columns_of_the_gate_order(register):
    netlist, fingers, groups, variants = register
    parts = arrange.Parts(variants, netlist.ports, {f.gate for f in fingers})
    starts = [list(range(len(groups)))] + diffusion.group_sequences(groups, arrange.SEEDS)
    arrangements = []
    for sequence in starts:
        picks = {index: 0 for index in range(len(groups))}
        arrangements += [(sequence, picks)] + list(arrange.moves(sequence, picks, variants))
    print(f"\ncheck: {netlist.name}: the columns put together from each group's variants equal those of the gate "
          f"order, for {len(arrangements)} arrangements around the descents' starts")
    for sequence, picks in arrangements:
        steps = arrange.assemble(sequence, variants, picks)
        assert parts.columns(sequence, picks) == diffusion.plain_columns(steps, netlist.ports)


def test_groups_of_one_shape_share_their_orders(register):
    netlist, _, groups, variants = register
    shapes = [arrange._shape(group)[0] for group in groups]
    repeats = sorted({shapes.index(shape): index for index, shape in enumerate(shapes)
                      if shapes.index(shape) != index}.values())
    print(f"\ncheck: {netlist.name}: {len(set(shapes))} shapes among {len(groups)} groups; the last group of each "
          f"repeated shape ({repeats}) keeps the orders its own search keeps")
    assert repeats
    for index in repeats:
        own = arrange._best_orders(groups[index], arrange.VARIANTS)
        assert [arrange._key(order) for order in variants[index][::2]] == [arrange._key(order) for order in own]
