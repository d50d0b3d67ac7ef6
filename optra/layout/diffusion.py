"""Diffusion graphs, folding and gate order"""

from dataclasses import dataclass

import networkx as nx

from ..netlist import RAILS

SEARCH_NODES = 200000
ORDERS_KEPT = 48


class DiffusionError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    name: str
    kind: str
    gate: str
    drain: str
    source: str
    w: int
    l: int


def gate_sides(length, grid=5):
    """Left and right extents of a gate from its column centre, both on the grid: a length of an odd number of
    grid steps keeps the extra step on the right."""
    left = length // 2 // grid * grid
    return left, length - left


@dataclass
class GateColumn:
    gate: str
    n: Finger = None
    p: Finger = None
    p_gate: str = None    # a split column: the P finger's gate, with the poly cut between the rows

    @property
    def length(self):
        return max(f.l for f in (self.n, self.p) if f)

    @property
    def sides(self):
        return gate_sides(self.length)


@dataclass
class DiffColumn:
    n: str = None
    p: str = None
    n_contact: bool = True
    p_contact: bool = True


def fold(devices, max_finger, grid=5):
    """Split every device wider than the largest finger into the fewest equal fingers."""
    fingers = []
    for device in devices:
        limit = max_finger[device.kind]
        count = -(-device.w // limit)
        steps = device.w // grid
        base, extra = divmod(steps, count)
        for index in range(count):
            width = (base + (1 if index < extra else 0)) * grid
            name = device.name if count == 1 else f"{device.name}_f{index}"
            fingers.append(Finger(name, device.kind, device.gate, device.drain,
                                  device.source, width, device.l))
    return fingers


def diffusion_graph(fingers, kind):
    """Multigraph whose nodes are diffusion nets and whose edges are fingers."""
    graph = nx.MultiGraph()
    for finger in fingers:
        if finger.kind == kind:
            graph.add_edge(finger.drain, finger.source, key=finger.name, gate=finger.gate)
    return graph


def trails_needed(graph):
    """Fewest trails that cover every edge of each component."""
    total = 0
    for nodes in nx.connected_components(graph):
        sub = graph.subgraph(nodes)
        odd = sum(1 for _, degree in sub.degree() if degree % 2)
        total += max(1, odd // 2)
    return total


def euler_trails(graph):
    """Cover a diffusion graph with the fewest trails, as lists of (node, edge key, node)."""
    trails = []
    work = nx.MultiGraph(graph)
    while work.number_of_edges():
        nodes = max(nx.connected_components(work), key=len)
        sub = nx.MultiGraph(work.subgraph(nodes))
        odd = sorted(n for n, degree in sub.degree() if degree % 2)
        if len(odd) > 2:
            # Join odd pairs beyond the first by virtual edges, then cut there
            for a, b in zip(odd[2::2], odd[3::2]):
                sub.add_edge(a, b, key=f"__break_{a}_{b}")
        start = odd[0] if odd else sorted(sub.nodes)[0]
        path = list(nx.eulerian_path(sub, source=start, keys=True))
        trail = []
        for u, v, key in path:
            if str(key).startswith("__break_"):
                if trail:
                    trails.append(trail)
                trail = []
                continue
            trail.append((u, key, v))
            work.remove_edge(u, v, key=key)
        if trail:
            trails.append(trail)
    return trails


def _finger_net(finger, node):
    return finger.source if finger.drain == node else finger.drain


def common_orders(fingers, limit=ORDERS_KEPT, node_limit=SEARCH_NODES, split=False, lone=False):
    """Gate orders shared by the N and P rows, with the fewest diffusion breaks.

    Each order is a list of steps (n finger or None, p finger or None, break before). With split,
    an N and a P finger of different gates may share a column, after every pair of one gate.
    """
    n_fingers = [f for f in fingers if f.kind == "n"]
    p_fingers = [f for f in fingers if f.kind == "p"]
    gates = sorted({f.gate for f in fingers})
    total = len(fingers)

    # Give each finger name one bit of the used mask; len(used) becomes the mask's bit count
    bits = {}
    for f in fingers:
        bits.setdefault(f.name, 1 << len(bits))
    bit = {id(f): bits[f.name] for f in fingers}

    # Index each row's fingers by gate and by the nets they touch, keeping the netlist's order
    def by_gate(row):
        table = {g: [] for g in gates}
        for f in row:
            table[f.gate].append((f, bit[id(f)]))
        return table

    def by_node(pairs):
        table = {}
        for f, b in pairs:
            table.setdefault(f.drain, []).append((f, b))
            if f.source != f.drain:
                table.setdefault(f.source, []).append((f, b))
        return table

    def degrees(row):
        table = {}
        for f in row:
            for node in (f.drain, f.source):
                table.setdefault(node, []).append(bit[id(f)])
        return table

    n_by_gate, p_by_gate = by_gate(n_fingers), by_gate(p_fingers)
    per_gate = [(n_by_gate[g], p_by_gate[g], by_node(n_by_gate[g]), by_node(p_by_gate[g])) for g in gates]
    n_all = [(f, bit[id(f)]) for f in n_fingers]
    p_all = [(f, bit[id(f)]) for f in p_fingers]
    n_all_by_node, p_all_by_node = by_node(n_all), by_node(p_all)
    n_degree, p_degree = degrees(n_fingers), degrees(p_fingers)

    # Gates with a finger on each net, in gate order; a row without a net admits every gate
    every = range(len(gates))
    n_gates = {node: [k for k, (_, _, at, _) in enumerate(per_gate) if node in at] for node in n_all_by_node}
    p_gates = {node: [k for k, (_, _, _, at) in enumerate(per_gate) if node in at] for node in p_all_by_node}
    reached = {}

    def gates_at(n_node, p_node):
        if n_node is None or p_node is None:
            return every
        if (n_node, p_node) not in reached:
            reached[n_node, p_node] = sorted(set(n_gates.get(n_node, ())) | set(p_gates.get(p_node, ())))
        return reached[n_node, p_node]

    results = []
    seen = set()
    # Fewest breaks first, from the trails each row's graph needs
    allowed = [max(trails_needed(diffusion_graph(fingers, kind)) for kind in ("n", "p")) - 1]
    nodes = [0]
    # Steps of the path so far, and the finger names of each step that tell one order from another
    steps, labels = [], []

    def options(n_node, p_node, used):
        found = []
        for k in gates_at(n_node, p_node):
            n_row, p_row, n_at, p_at = per_gate[k]
            n_pool = n_row if n_node is None else n_at.get(n_node, ())
            p_pool = p_row if p_node is None else p_at.get(p_node, ())
            n_fit = [f for f, b in n_pool if not used & b]
            p_fit = [f for f, b in p_pool if not used & b]
            if not n_fit and not p_fit:
                continue
            for nf in n_fit:
                for pf in p_fit:
                    found.append((nf, pf))
            # A lone finger only where its gate has more fingers in its own row, or anywhere with lone
            if lone:
                found.extend((nf, None) for nf in n_fit)
                found.extend((None, pf) for pf in p_fit)
                continue
            n_count = sum(1 for _, b in n_row if not used & b)
            p_count = sum(1 for _, b in p_row if not used & b)
            if n_count > p_count:
                found.extend((nf, None) for nf in n_fit)
            if p_count > n_count:
                found.extend((None, pf) for pf in p_fit)
        if split:
            n_pool = n_all if n_node is None else n_all_by_node.get(n_node, ())
            p_pool = p_all if p_node is None else p_all_by_node.get(p_node, ())
            n_fit = [f for f, b in n_pool if not used & b]
            p_fit = [f for f, b in p_pool if not used & b]
            found.extend((nf, pf) for nf in n_fit for pf in p_fit if nf.gate != pf.gate)
        return found

    def start_node(finger, degree, used):
        """Start a strip from the side whose net has an odd number of free fingers."""
        drain = sum(1 for b in degree[finger.drain] if not used & b)
        source = sum(1 for b in degree[finger.source] if not used & b)
        if drain % 2 and not source % 2:
            return finger.drain
        return finger.source

    # Choices of each state, which the search meets again by other paths
    known = {}

    def walk(n_node, p_node, used, breaks):
        nodes[0] += 1
        if nodes[0] > node_limit or len(results) >= limit:
            return
        if breaks > allowed[0]:
            return
        if used.bit_count() == total:
            key = tuple(labels)
            mirrored = key[::-1]
            if key in seen or mirrored in seen:
                return
            seen.add(key)
            results.append((breaks, list(steps)))
            return
        state = (n_node, p_node, used)
        choices = known.get(state)
        if choices is None:
            choices = known[state] = options(n_node, p_node, used)
        start = n_node is None and p_node is None
        if not choices and not start:
            # Break both rows and start a new strip
            steps.append(("break",))
            labels.append("break")
            walk(None, None, used, breaks + 1)
            steps.pop()
            labels.pop()
            return
        for nf, pf in choices:
            new_used = used
            if nf:
                new_used |= bit[id(nf)]
                entry_n = n_node if n_node is not None else start_node(nf, n_degree, used)
                next_n = nf.source if nf.drain == entry_n else nf.drain
            else:
                entry_n, next_n = n_node, None
            if pf:
                new_used |= bit[id(pf)]
                entry_p = p_node if p_node is not None else start_node(pf, p_degree, used)
                next_p = pf.source if pf.drain == entry_p else pf.drain
            else:
                entry_p, next_p = p_node, None
            steps.append((nf, pf, entry_n, entry_p))
            labels.append((nf.name if nf else None, pf.name if pf else None))
            walk(next_n, next_p, new_used, breaks)
            steps.pop()
            if start and nf and pf:
                # Also enter each finger from its other side
                steps.append((nf, pf, next_n, next_p))
                walk(entry_n, entry_p, new_used, breaks)
                steps.pop()
            labels.pop()

    while not results and allowed[0] <= total and nodes[0] <= node_limit:
        walk(None, None, 0, 0)
        allowed[0] += 1
    if not results:
        raise DiffusionError("no common gate order found within the search limit")
    return [found for _, found in results]


def plain_columns(steps, ports, gates=()):
    """Columns of a gate order as plain values, contacts marked, for the searches that measure many orders:
    a break "break", a gate column ("g", gate, p_gate, n finger, p finger) and a diffusion column
    ["d", n, p, n_contact, p_contact]. Gates adds the gate nets of the rest of a cell whose part the order is."""
    columns = []
    diffs = []
    gate_nets = set(gates)
    shared = None
    for step in steps:
        # A finger's own __eq__ is slow, so only a string is compared with the break
        if step[0].__class__ is str and step[0] == "break":
            columns.append("break")
            shared = None
            continue
        nf, pf, entry_n, entry_p = step
        if nf:
            exit_n = nf.source if nf.drain == entry_n else nf.drain
        else:
            entry_n = exit_n = None
        if pf:
            exit_p = pf.source if pf.drain == entry_p else pf.drain
        else:
            entry_p = exit_p = None
        if shared is None:
            diffs.append(len(columns))
            columns.append(["d", entry_n, entry_p, True, True])
        else:
            if nf and shared[1] not in (None, entry_n):
                raise DiffusionError(f"order breaks N diffusion at {nf.name}")
            if pf and shared[2] not in (None, entry_p):
                raise DiffusionError(f"order breaks P diffusion at {pf.name}")
            shared[1] = shared[1] or entry_n
            shared[2] = shared[2] or entry_p
        gate = (nf or pf).gate
        gate_nets.add(gate)
        if nf and pf and gate != pf.gate:
            columns.append(("g", gate, pf.gate, nf, pf))
            gate_nets.add(pf.gate)
        else:
            columns.append(("g", gate, None, nf, pf))
        shared = ["d", exit_n, exit_p, True, True]
        diffs.append(len(columns))
        columns.append(shared)
    _mark_contacts(columns, diffs, gate_nets, ports)
    return columns


def _mark_contacts(columns, diffs, gate_nets, ports):
    """Leave a diffusion node uncontacted where it only joins its two neighbours."""
    # Each row's nets, with the one column of a net used once and -1 for a net used more often
    n_at, p_at = {}, {}
    for index in diffs:
        _, n, p, _, _ = columns[index]
        if n:
            n_at[n] = -1 if n in n_at else index
        if p:
            p_at[p] = -1 if p in p_at else index

    # A row's contact mark, and the neighbours' finger of that row, sit in slot 3 or 4
    last = len(columns) - 1
    for slot, at, other in ((3, n_at, p_at), (4, p_at, n_at)):
        for net, index in at.items():
            if index < 0 or net in other or net in gate_nets or net in RAILS or net in ports:
                continue
            if 0 < index < last:
                left, right = columns[index - 1], columns[index + 1]
                if left[0] == "g" and right[0] == "g" and left[slot] and right[slot]:
                    columns[index][slot] = False


def columns_from_order(steps, ports):
    """Turn a gate order into alternating diffusion and gate columns."""
    columns = []
    for column in plain_columns(steps, ports):
        if column[0] == "g":
            columns.append(GateColumn(column[1], column[3], column[4], column[2]))
        elif column[0] == "d":
            columns.append(DiffColumn(*column[1:]))
        else:
            columns.append(column)
    return columns


def plain(columns):
    """Plain values of drawn columns; anything but a gate or diffusion column becomes a break."""
    found = []
    for column in columns:
        if isinstance(column, GateColumn):
            found.append(("g", column.gate, column.p_gate, column.n, column.p))
        elif isinstance(column, DiffColumn):
            found.append(["d", column.n, column.p, column.n_contact, column.p_contact])
        else:
            found.append("break")
    return found


CLUSTER_SEEDS = 4
# Orders a group's search keeps with lone fingers: each group is small, its orders many
LONE_ORDERS = 20000


def clusters(fingers, inputs):
    """Groups of fingers joined by diffusion nets that are neither rails nor input pins."""
    graph = nx.Graph()
    for finger in fingers:
        graph.add_node(finger.name)
        for net in (finger.drain, finger.source):
            if net not in RAILS and net not in inputs:
                graph.add_edge(finger.name, ("net", net))
    by_name = {f.name: f for f in fingers}
    groups = []
    for component in nx.connected_components(graph):
        members = sorted(n for n in component if isinstance(n, str))
        groups.append([by_name[name] for name in members])
    return sorted(groups, key=lambda group: fingers.index(group[0]))


def _nets(group):
    return {net for f in group for net in (f.gate, f.drain, f.source) if net not in RAILS}


def _span_cost(sequence, groups):
    """Most nets that cross one junction between groups in this sequence."""
    places = {}
    for position, index in enumerate(sequence):
        for net in _nets(groups[index]):
            places.setdefault(net, []).append(position)
    worst = 0
    for junction in range(len(sequence) - 1):
        worst = max(worst, sum(1 for p in places.values() if min(p) <= junction < max(p)))
    return worst, sum(max(p) - min(p) for p in places.values())


def group_sequences(groups, seeds=CLUSTER_SEEDS):
    """Linear arrangements of groups, grown greedily from each seed by shared nets, least crowded first."""
    shared = [[len(_nets(a) & _nets(b)) for b in groups] for a in groups]
    found = {}
    for seed in range(len(groups)):
        sequence = [seed]
        while len(sequence) < len(groups):
            rest = [k for k in range(len(groups)) if k not in sequence]
            last = sequence[-1]
            best = max(rest, key=lambda k: (shared[last][k], sum(shared[p][k] for p in sequence), -k))
            sequence.append(best)
        found[tuple(sequence)] = _span_cost(sequence, groups)
    ranked = sorted(found, key=lambda s: (found[s], s))
    return [list(s) for s in ranked[:seeds]]


def _below(order, columns=None):
    """Pairs (lower net, upper net) that an order's columns fix: the N and P gates of each split column,
    and the N and P nets of each diffusion column where both are contacted signals."""
    return _pairs(plain(columns) if columns else plain_columns(order, ()))


def _pairs(columns):
    """Trunk pairs of plain columns, as _below gives them."""
    pairs = set()
    for column in columns:
        if column[0] == "g":
            if column[2]:
                pairs.add((column[1], column[2]))
        elif column[0] == "d":
            _, n, p, n_contact, p_contact = column
            if n_contact and p_contact and n and p and n != p and n not in RAILS and p not in RAILS:
                pairs.add((n, p))
    return pairs


def cyclic(pairs):
    """Whether the columns ask for a trunk order that cannot exist.

    A column's N contact lies below its P contact, and each reaches its own trunk in Metal1 within the
    column, so the N net's trunk must lie below the P net's: the pairs must form no cycle, such as
    (a, b) with (b, a).
    """
    successors, waiting = {}, {}
    for lower, upper in set(pairs):
        if lower == upper:
            return True
        successors.setdefault(lower, []).append(upper)
        waiting.setdefault(lower, 0)
        waiting[upper] = waiting.get(upper, 0) + 1

    # Take away nets with nothing left below them; a cycle leaves some behind
    free = [net for net, count in waiting.items() if not count]
    taken = 0
    while free:
        net = free.pop()
        taken += 1
        for upper in successors.get(net, ()):
            waiting[upper] -= 1
            if not waiting[upper]:
                free.append(upper)
    return taken != len(waiting)


def wired(order, columns=None):
    """Nets of an order that reach more than one terminal: each takes a trunk."""
    return _wired(plain(columns) if columns else plain_columns(order, ()))


def _wired(columns):
    """Wired nets of plain columns. A net reaches a gate column or a diffusion row at most once each, so its
    count of places is its count of terminals."""
    places = {}
    for index, column in enumerate(columns):
        if column[0] == "g":
            for net in (column[1], column[2] if column[2] != column[1] else None):
                if net:
                    places[net] = places.get(net, 0) + 1
        elif column[0] == "d":
            _, n, p, n_contact, p_contact = column
            if n and n_contact and n not in RAILS:
                places[n] = places.get(n, 0) + 1
            if p and p_contact and p not in RAILS:
                places[p] = places.get(p, 0) + 1
    return sum(1 for count in places.values() if count > 1)


def _order_cost(order):
    """Impossible trunk orders first, then breaks, wired nets, gate columns and split columns."""
    drawn = plain_columns(order, ())
    breaks = sum(1 for column in drawn if column[0] == "b")
    columns = len(order) - breaks
    splits = sum(1 for column in drawn if column[0] == "g" and column[2])
    return cyclic(_pairs(drawn)), breaks, _wired(drawn), columns, splits


def _reverse(order):
    steps = []
    for step in reversed(order):
        if step[0] == "break":
            steps.append(step)
            continue
        nf, pf, entry_n, entry_p = step
        steps.append((nf, pf, _finger_net(nf, entry_n) if nf else None, _finger_net(pf, entry_p) if pf else None))
    return steps
