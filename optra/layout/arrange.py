"""Arrangement of a large cell's groups: sequence, direction and order of each group"""

from . import diffusion, route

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


def assemble(sequence, variants, picks):
    """Gate order of the whole cell: the groups in sequence, a break wherever two ends do not join."""
    steps = []
    previous = None
    for index in sequence:
        order = variants[index][picks[index]]
        entry, exit_ = ends(order)
        if steps and not joinable(previous, entry):
            steps.append(("break",))
        steps += order
        previous = exit_
    return steps


def score(steps, ports, m2_tracks, tracks):
    """Lower is better: possible trunk orders, Metal2 room for the nets that must use it, channel room, then
    Metal2 crowding, fixed trunk pairs, breaks and wire spans."""
    try:
        columns = diffusion.columns_from_order(steps, ports)
    except diffusion.DiffusionError:
        return None
    nets = route.collect_nets(columns, ports)
    forced, load = metal2_need(nets, len(columns))
    used = route.density(nets, len(columns))[0]
    pairs = diffusion._below(steps, columns)
    breaks = sum(1 for step in steps if step[0] == "break")
    spans = sum(net.span[1] - net.span[0] for net in nets.values())
    return (diffusion.cyclic(pairs) + stubless(nets, columns), max(0, forced - m2_tracks),
            max(0, used - tracks - m2_tracks), forced, len(pairs), load, breaks, spans)


def stubless(nets, columns):
    """Pins with no room for a Metal1 stub: PIN_COLUMNS + 1 columns in a row, over one of the pin's terminals,
    free of other nets' contacted output columns (columns past the row's ends are free)."""
    walls = {t.column for n in nets.values() for t in n.terminals if t.kind == "np"}
    count = 0
    for net in nets.values():
        if not net.pin:
            continue
        own = {t.column for t in net.terminals}
        room = False
        for column in own:
            for first in range(column - route.PIN_COLUMNS, column + 1):
                window = range(first, first + route.PIN_COLUMNS + 1)
                if not any(c in walls and c not in own for c in window):
                    room = True
        count += not room
    return count


# Metal2 tracks a pin's access points keep from other nets: the Via1 pad and its free Metal2 segment
ACCESS_TRACKS = 3


def metal2_need(nets, column_count):
    """Metal2 tracks each column needs: nets that must run in Metal2, and the room of a pin's access points
    beside its first terminal. Returns the most over one column and the sum over all."""
    metal2 = route.metal2_nets(nets)
    need = [0] * column_count
    for net in nets.values():
        first, last = net.span
        forced = net.name in metal2
        if forced:
            for column in range(first, last + 1):
                need[column] += 1
        if net.pin:
            for column in range(max(first - 1, 0), min(first + route.PIN_COLUMNS - 1, column_count - 1) + 1):
                need[column] += ACCESS_TRACKS - (1 if forced and first <= column <= last else 0)
    return max(need), sum(need)


def group_variants(groups, keep=VARIANTS):
    """Each group's best orders by their own cost, each followed by its reverse."""
    found = []
    for group in groups:
        orders = diffusion.common_orders(group) + diffusion.common_orders(group, split=True) \
            + diffusion.common_orders(group, limit=diffusion.LONE_ORDERS, lone=True)
        ranked = sorted(orders, key=diffusion._order_cost)
        kept, seen = [], set()
        for order in ranked:
            key = _key(order)
            if key in seen or _key(diffusion._reverse(order)) in seen or diffusion.cyclic(diffusion._below(order)):
                continue
            seen.add(key)
            kept.append(order)
            if len(kept) == keep:
                break
        found.append([variant for order in kept for variant in (order, diffusion._reverse(order))])
    return found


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


def descend(sequence, picks, variants, measure, evaluations=EVALUATIONS):
    """First-improvement descent from one arrangement, within a number of evaluations."""
    best = measure(assemble(sequence, variants, picks))
    spent = 1
    improved = True
    while improved and spent < evaluations:
        improved = False
        for candidate, chosen in moves(sequence, picks, variants):
            value = measure(assemble(candidate, variants, chosen))
            spent += 1
            if value is not None and (best is None or value < best):
                best, sequence, picks = value, candidate, chosen
                improved = True
                break
            if spent >= evaluations:
                break
    return best, sequence, picks


# Descents: the netlist's own group order and this many sequences grown from shared nets
SEEDS = 2


def arranged_orders(fingers, inputs, ports, tech, seeds=SEEDS):
    """Gate orders of a large cell, best first, each the end of a descent from one group sequence."""
    groups = diffusion.clusters(fingers, inputs)
    variants = group_variants(groups)
    probe = route.Rows(tech, [])
    m2_tracks, tracks = len(probe.m2_tracks), len(probe.tracks)

    def measure(steps):
        return score(steps, ports, m2_tracks, tracks)

    found = {}
    # The netlist's own order of groups first, then sequences grown from shared nets
    starts = [list(range(len(groups)))] + diffusion.group_sequences(groups, seeds)
    for sequence in starts:
        picks = {index: 0 for index in range(len(groups))}
        value, final, chosen = descend(list(sequence), picks, variants, measure)
        if value is not None:
            steps = assemble(final, variants, chosen)
            found[str(steps)] = (value, steps)
    return [steps for _, steps in sorted(found.values(), key=lambda item: item[0])]
