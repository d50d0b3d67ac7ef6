"""Arrangement of a large cell's groups: sequence, direction and order of each group"""

from bisect import bisect_left

from . import diffusion, route
from ..netlist import RAILS

# Orders kept per group, each also reversed
VARIANTS = 6
# Arrangements one descent may measure
EVALUATIONS = 4000


def joinable(exit_, entry):
    """Whether one group's last diffusion column can be the next group's first: each row matches or is empty."""
    if exit_ is None or entry is None:
        return False
    return all(a is None or b is None or a == b for a, b in zip(exit_, entry))


def ends(order):
    """Nets of an order's first and last diffusion columns, None for a row without a finger there."""
    first, last = order[0], order[-1]
    entry = (first[2] if first[0] else None, first[3] if first[1] else None)
    exit_ = (diffusion._finger_net(last[0], last[2]) if last[0] else None,
             diffusion._finger_net(last[1], last[3]) if last[1] else None)
    return entry, exit_


def assemble(sequence, variants, picks, joints=None):
    """Gate order of the whole cell: the groups in sequence, a break wherever two ends do not join. Joints, where
    given, keeps the ends of each variant by group and pick for the next call."""
    steps = []
    previous = None
    for index in sequence:
        pick = picks[index]
        order = variants[index][pick]
        if joints is None:
            entry, exit_ = ends(order)
        else:
            if (index, pick) not in joints:
                joints[index, pick] = ends(order)
            entry, exit_ = joints[index, pick]
        if steps and not joinable(previous, entry):
            steps.append(("break",))
        steps += order
        previous = exit_
    return steps


def score(steps, ports, m2_tracks, tracks):
    """Lower is better: possible trunk orders, Metal2 room for the nets that must use it, channel room, then
    Metal2 crowding, fixed trunk pairs, breaks and wire spans."""
    try:
        columns = diffusion.plain_columns(steps, ports)
    except diffusion.DiffusionError:
        return None
    return _score(columns, ports, m2_tracks, tracks)


def _score(columns, ports, m2_tracks, tracks):
    """Score of the plain columns of a cell."""
    terminals = route.net_terminals(columns, ports)

    # Terminals come in column order, so each net spans its first to its last
    spans = {name: (places[0][0], places[-1][0]) for name, places in terminals.items()}
    through = [(column, name) for name, places in terminals.items() for column, kind in places if kind == "np"]
    forced = route.crossers(spans.items(), through)
    most, load = _need([(span, name in ports, name in forced) for name, span in spans.items()], len(columns))
    used = route.densest(spans.values(), len(columns))[0]
    pairs = diffusion._pairs(columns)
    walls = {column for column, _ in through}
    boxed = _stubless([{column for column, _ in places} for name, places in terminals.items() if name in ports],
                      walls)
    breaks = sum(1 for column in columns if column[0] == "b")
    length = sum(last - first for first, last in spans.values())
    return (diffusion.cyclic(pairs) + boxed, max(0, most - m2_tracks), max(0, used - tracks - m2_tracks), most,
            len(pairs), load, breaks, length)


def stubless(nets, columns):
    """Pins with no room for a Metal1 stub: PIN_COLUMNS + 1 columns in a row, over one of the pin's terminals,
    free of other nets' contacted output columns (columns past the row's ends are free)."""
    walls = {t.column for n in nets.values() for t in n.terminals if t.kind == "np"}
    return _stubless([{t.column for t in n.terminals} for n in nets.values() if n.pin], walls)


def _stubless(pins, walls):
    """Stubless pins, from each pin's terminal columns and the through columns of every net."""
    count = 0
    for own in pins:
        blocked = sorted(walls - own)
        room = False
        for column in own:
            # The nearest other net's wall on each side; a window of PIN_COLUMNS + 1 over the column must fit
            # between them
            k = bisect_left(blocked, column)
            below = blocked[k - 1] if k else column - 2 * route.PIN_COLUMNS - 2
            above = blocked[k] if k < len(blocked) else column + 2 * route.PIN_COLUMNS + 2
            if max(column - route.PIN_COLUMNS, below + 1) <= min(column, above - route.PIN_COLUMNS - 1):
                room = True
                break
        count += not room
    return count


# Metal2 tracks a pin's access points keep from other nets: the Via1 pad and its free Metal2 segment
ACCESS_TRACKS = 3


def metal2_need(nets, column_count):
    """Metal2 tracks each column needs: nets that must run in Metal2, and the room of a pin's access points
    beside its first terminal. Returns the most over one column and the sum over all."""
    metal2 = route.metal2_nets(nets)
    return _need([(net.span, net.pin, net.name in metal2) for net in nets.values()], column_count)


def _need(nets, column_count):
    """Metal2 need of nets given as (span, pin, forced)."""
    need = [0] * column_count
    change = [0] * (column_count + 1)
    for (first, last), pin, forced in nets:
        if forced:
            change[first] += 1
            change[last + 1] -= 1
        if pin:
            for column in range(max(first - 1, 0), min(first + route.PIN_COLUMNS - 1, column_count - 1) + 1):
                need[column] += ACCESS_TRACKS - (1 if forced and first <= column <= last else 0)

    # Add the forced trunks from the changes at their ends
    running = 0
    for column in range(column_count):
        running += change[column]
        need[column] += running
    return max(need), sum(need)


def group_variants(groups, keep=VARIANTS):
    """Each group's best orders by their own cost, each followed by its reverse."""
    found = []
    # Orders kept for each shape of group searched so far, with the group and its net labels
    searched = {}
    for group in groups:
        shape, labels = _shape(group)
        if shape in searched:
            kept = _renamed(*searched[shape], group, labels)
        else:
            kept = _best_orders(group, keep)
            searched[shape] = (kept, group, labels)
        found.append([variant for order in kept for variant in (order, diffusion._reverse(order))])
    return found


def _best_orders(group, keep):
    """A group's best orders by their own cost, none the reverse of another and none with cyclic trunk pairs."""
    orders = diffusion.common_orders(group) + diffusion.common_orders(group, split=True) \
        + diffusion.common_orders(group, limit=diffusion.LONE_ORDERS, lone=True)
    # Rank by cost, whose first term tells whether the order's trunk pairs are cyclic
    costs = [diffusion._order_cost(order) for order in orders]
    ranked = sorted(range(len(orders)), key=costs.__getitem__)
    kept, seen = [], set()
    for index in ranked:
        order = orders[index]
        key = _key(order)
        if key in seen or _key(diffusion._reverse(order)) in seen or costs[index][0]:
            continue
        seen.add(key)
        kept.append(order)
        if len(kept) == keep:
            break
    return kept


def _shape(group):
    """A group's fingers with their names and nets numbered in order of first use, rails by name, and its gates
    in name order; and the numbers of its nets. The order search and the order cost see names only through
    these, so two groups of one shape, such as two replicas of a latch, get the same orders net for net."""
    labels, names = {}, {}

    def label(net):
        return net if net in RAILS else labels.setdefault(net, len(labels))

    fingers = tuple((f.kind, names.setdefault(f.name, len(names)), label(f.gate), label(f.drain), label(f.source))
                    for f in group)
    gates = tuple(label(gate) for gate in sorted({f.gate for f in group}))
    return (fingers, gates), labels


def _renamed(orders, model, model_labels, group, labels):
    """Orders of the model group with the fingers and nets of a group of the same shape."""
    fingers = {id(a): b for a, b in zip(model, group)}
    named = {label: name for name, label in labels.items()}
    nets = {net: named[label] for net, label in model_labels.items()}

    def net(name):
        return name if name is None or name in RAILS else nets[name]

    return [[step if step[0].__class__ is str else
             (fingers[id(step[0])] if step[0] else None, fingers[id(step[1])] if step[1] else None,
              net(step[2]), net(step[3])) for step in order] for order in orders]


def _key(order):
    return tuple("break" if step[0] == "break" else
                 (step[0].name if step[0] else None, step[1].name if step[1] else None,
                  step[2] if step[0] else None, step[3] if step[1] else None) for step in order)


def moves(sequence, picks, variants):
    """Every neighbour of an arrangement: a group moved, a block of groups reversed, a group's order changed."""
    size = len(sequence)
    for i in range(size):
        for j in range(size):
            if i != j:
                moved = sequence[:i] + sequence[i + 1:]
                moved.insert(j, sequence[i])
                yield moved, picks
    for i in range(size):
        for j in range(i + 2, size + 1):
            flipped = dict(picks)
            for index in sequence[i:j]:
                # Variants come in pairs: an order and its reverse
                flipped[index] = picks[index] ^ 1
            yield sequence[:i] + sequence[i:j][::-1] + sequence[j:], flipped
    for index in sequence:
        for k in range(len(variants[index])):
            if k != picks[index]:
                changed = dict(picks)
                changed[index] = k
                yield sequence, changed


def descend(sequence, picks, variants, measure, evaluations=EVALUATIONS, known=None, direct=False):
    """First-improvement descent from one arrangement, within a number of evaluations. Measure takes the gate
    order of an arrangement, or with direct the sequence and picks themselves. Known holds the value of each
    arrangement measured so far, by its groups and their picks; a repeated one still counts as an evaluation."""
    known = {} if known is None else known
    joints = {}

    def value_of(sequence, picks):
        key = tuple((index, picks[index]) for index in sequence)
        if key not in known:
            known[key] = measure(sequence, picks) if direct else measure(assemble(sequence, variants, picks, joints))
        return known[key]

    best = value_of(sequence, picks)
    spent = 1
    improved = True
    while improved and spent < evaluations:
        improved = False
        for candidate, chosen in moves(sequence, picks, variants):
            value = value_of(candidate, chosen)
            spent += 1
            if value is not None and (best is None or value < best):
                best, sequence, picks = value, candidate, chosen
                improved = True
                break
            if spent >= evaluations:
                break
    return best, sequence, picks


class Parts:
    """Plain columns of each group's variants, from which the columns of an arrangement are put together.

    A diffusion net that is neither a rail nor an input belongs to one group, so each group's contacts can be
    marked on its own, against the gate nets of the whole cell. The diffusion column where two groups join is
    never left uncontacted, because a net on both sides of it would be a rail or an input pin, and those keep
    their contacts. So the columns of the arrangement are those of diffusion.plain_columns on its gate order.
    """

    def __init__(self, variants, ports, gates):
        self.variants = variants
        self.ports = ports
        self.gates = gates
        self.plain = {}
        self.joints = {}
        self.joins = {}

    def part(self, index, pick):
        """Plain columns and ends of one variant."""
        if (index, pick) not in self.plain:
            order = self.variants[index][pick]
            self.plain[index, pick] = diffusion.plain_columns(order, self.ports, self.gates)
            self.joints[index, pick] = ends(order)
        return self.plain[index, pick], self.joints[index, pick]

    def columns(self, sequence, picks):
        """Plain columns of an arrangement, as assemble's gate order gives them."""
        columns = []
        previous = None
        for index in sequence:
            pick = picks[index]
            plain, (entry, _) = self.part(index, pick)
            if previous is not None and (previous, (index, pick)) not in self.joins:
                self.joins[previous, (index, pick)] = joinable(self.joints[previous][1], entry)
            if not columns:
                columns += plain
            elif self.joins[previous, (index, pick)]:
                # One diffusion column takes each row's net from whichever side has one
                last, first = columns[-1], plain[0]
                columns[-1] = ["d", last[1] or first[1], last[2] or first[2], True, True]
                columns += plain[1:]
            else:
                columns.append("break")
                columns += plain
            previous = (index, pick)
        return columns


# Descents: the netlist's own group order and this many sequences grown from shared nets
SEEDS = 2


def arranged_orders(fingers, inputs, ports, tech, seeds=SEEDS, evaluations=None):
    """Gate orders of a large cell, best first, each the end of a descent from one group sequence of at most
    evaluations arrangements (EVALUATIONS unless given)."""
    evaluations = EVALUATIONS if evaluations is None else evaluations
    groups = diffusion.clusters(fingers, inputs)
    variants = group_variants(groups)
    probe = route.Rows(tech, [])
    m2_tracks, tracks = len(probe.m2_tracks), len(probe.tracks)
    parts = Parts(variants, ports, {f.gate for f in fingers})

    def measure(sequence, picks):
        return _score(parts.columns(sequence, picks), ports, m2_tracks, tracks)

    found, known = {}, {}
    # The netlist's own order of groups first, then sequences grown from shared nets
    starts = [list(range(len(groups)))] + diffusion.group_sequences(groups, seeds)
    for sequence in starts:
        picks = {index: 0 for index in range(len(groups))}
        value, final, chosen = descend(list(sequence), picks, variants, measure, evaluations, known, direct=True)
        if value is not None:
            steps = assemble(final, variants, chosen)
            found[str(steps)] = (value, steps)
    return [steps for _, steps in sorted(found.values(), key=lambda item: item[0])]
