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


@dataclass
class GateColumn:
    gate: str
    n: Finger = None
    p: Finger = None
    p_gate: str = None    # a split column: the P finger's gate, with the poly cut between the rows

    @property
    def length(self):
        return max(f.l for f in (self.n, self.p) if f)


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
    n_by_gate = {g: [f for f in n_fingers if f.gate == g] for g in gates}
    p_by_gate = {g: [f for f in p_fingers if f.gate == g] for g in gates}
    total = len(fingers)

    results = []
    seen = set()
    # Fewest breaks first, from the trails each row's graph needs
    allowed = [max(trails_needed(diffusion_graph(fingers, kind)) for kind in ("n", "p")) - 1]
    nodes = [0]

    def options(n_node, p_node, used):
        found = []
        for gate in gates:
            n_free = [f for f in n_by_gate[gate] if f.name not in used]
            p_free = [f for f in p_by_gate[gate] if f.name not in used]
            n_fit = [f for f in n_free if n_node is None or n_node in (f.drain, f.source)]
            p_fit = [f for f in p_free if p_node is None or p_node in (f.drain, f.source)]
            for nf in n_fit:
                for pf in p_fit:
                    found.append((nf, pf))
            # A lone finger only where its gate has more fingers in its own row, or anywhere with lone
            if len(n_free) > len(p_free) or lone:
                found.extend((nf, None) for nf in n_fit)
            if len(p_free) > len(n_free) or lone:
                found.extend((None, pf) for pf in p_fit)
        if split:
            n_fit = [f for f in n_fingers if f.name not in used and (n_node is None or n_node in (f.drain, f.source))]
            p_fit = [f for f in p_fingers if f.name not in used and (p_node is None or p_node in (f.drain, f.source))]
            found.extend((nf, pf) for nf in n_fit for pf in p_fit if nf.gate != pf.gate)
        return found

    def walk(n_node, p_node, used, steps, breaks):
        nodes[0] += 1
        if nodes[0] > node_limit or len(results) >= limit:
            return
        if breaks > allowed[0]:
            return
        if len(used) == total:
            key = tuple("break" if s[0] == "break" else
                        (s[0].name if s[0] else None, s[1].name if s[1] else None) for s in steps)
            mirrored = tuple(reversed(key))
            if key in seen or mirrored in seen:
                return
            seen.add(key)
            results.append((breaks, list(steps)))
            return
        choices = options(n_node, p_node, used)
        start = n_node is None and p_node is None
        if not choices and not start:
            # Break both rows and start a new strip
            walk(None, None, used, steps + [("break",)], breaks + 1)
            return
        for nf, pf in choices:
            new_used = used | {f.name for f in (nf, pf) if f}
            next_n = _finger_net(nf, n_node if n_node is not None else _start_node(nf, n_fingers, used)) if nf else None
            next_p = _finger_net(pf, p_node if p_node is not None else _start_node(pf, p_fingers, used)) if pf else None
            entry_n = n_node if n_node is not None else (_start_node(nf, n_fingers, used) if nf else None)
            entry_p = p_node if p_node is not None else (_start_node(pf, p_fingers, used) if pf else None)
            if nf is None and n_node is not None:
                next_n = None
            if pf is None and p_node is not None:
                next_p = None
            walk(next_n, next_p, new_used, steps + [(nf, pf, entry_n, entry_p)], breaks)
            if start and nf and pf:
                # Also enter each finger from its other side
                other_n = _finger_net(nf, entry_n)
                other_p = _finger_net(pf, entry_p)
                walk(entry_n, entry_p, new_used, steps + [(nf, pf, other_n, other_p)], breaks)

    while not results and allowed[0] <= total and nodes[0] <= node_limit:
        walk(None, None, frozenset(), [], 0)
        allowed[0] += 1
    if not results:
        raise DiffusionError("no common gate order found within the search limit")
    return [steps for _, steps in results]


def _start_node(finger, row, used):
    """Start a strip from the side whose net has an odd number of free fingers."""
    free = [f for f in row if f.name not in used]
    def degree(node):
        return sum((f.drain == node) + (f.source == node) for f in free)
    if degree(finger.drain) % 2 and not degree(finger.source) % 2:
        return finger.drain
    return finger.source


def columns_from_order(steps, ports):
    """Turn a gate order into alternating diffusion and gate columns."""
    columns = []
    n_prev = p_prev = None
    for step in steps:
        if step[0] == "break":
            columns.append("break")
            n_prev = p_prev = None
            continue
        nf, pf, entry_n, entry_p = step
        left = DiffColumn(n=entry_n if nf else None, p=entry_p if pf else None)
        if columns and isinstance(columns[-1], DiffColumn):
            shared = columns[-1]
            if nf and shared.n not in (None, entry_n):
                raise DiffusionError(f"order breaks N diffusion at {nf.name}")
            if pf and shared.p not in (None, entry_p):
                raise DiffusionError(f"order breaks P diffusion at {pf.name}")
            shared.n = shared.n or (entry_n if nf else None)
            shared.p = shared.p or (entry_p if pf else None)
        else:
            columns.append(left)
        split = nf.gate if nf and pf and nf.gate != pf.gate else None
        columns.append(GateColumn(gate=(nf or pf).gate, n=nf, p=pf, p_gate=pf.gate if split else None))
        exit_n = _finger_net(nf, entry_n) if nf else None
        exit_p = _finger_net(pf, entry_p) if pf else None
        columns.append(DiffColumn(n=exit_n, p=exit_p))
    _mark_contacts(columns, ports)
    return columns


def _mark_contacts(columns, ports):
    """Leave a diffusion node uncontacted where it only joins its two neighbours."""
    for row in ("n", "p"):
        uses = {}
        for index, column in enumerate(columns):
            if isinstance(column, DiffColumn) and getattr(column, row):
                uses.setdefault(getattr(column, row), []).append(index)
        gate_nets = {g for c in columns if isinstance(c, GateColumn) for g in (c.gate, c.p_gate) if g}
        other = {c.n for c in columns if isinstance(c, DiffColumn) and row == "p"} | \
                {c.p for c in columns if isinstance(c, DiffColumn) and row == "n"}
        for net, places in uses.items():
            if len(places) != 1 or net in RAILS or net in ports or net in gate_nets or net in other:
                continue
            index = places[0]
            left = columns[index - 1] if index > 0 else None
            right = columns[index + 1] if index + 1 < len(columns) else None
            if isinstance(left, GateColumn) and isinstance(right, GateColumn) \
                    and getattr(left, row) and getattr(right, row):
                setattr(columns[index], f"{row}_contact", False)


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
    pairs = set()
    for column in columns or columns_from_order(order, ()):
        if isinstance(column, GateColumn) and column.p_gate:
            pairs.add((column.gate, column.p_gate))
        elif isinstance(column, DiffColumn) and column.n_contact and column.p_contact \
                and column.n and column.p and column.n != column.p \
                and column.n not in RAILS and column.p not in RAILS:
            pairs.add((column.n, column.p))
    return pairs


def cyclic(pairs):
    """Whether the columns ask for a trunk order that cannot exist.

    A column's N contact lies below its P contact, and each reaches its own trunk in Metal1 within the
    column, so the N net's trunk must lie below the P net's: the pairs must form no cycle, such as
    (a, b) with (b, a).
    """
    graph = nx.DiGraph(list(pairs))
    return not nx.is_directed_acyclic_graph(graph)


def wired(order, columns=None):
    """Nets of an order that reach more than one terminal: each takes a trunk."""
    columns = columns or columns_from_order(order, ())
    places = {}
    for index, column in enumerate(columns):
        if isinstance(column, GateColumn):
            for net in (column.gate, column.p_gate):
                if net:
                    places.setdefault(net, set()).add(index)
        elif isinstance(column, DiffColumn):
            for row in ("n", "p"):
                net = getattr(column, row)
                if net and net not in RAILS and getattr(column, f"{row}_contact"):
                    places.setdefault(net, set()).add((index, row))
    return sum(1 for p in places.values() if len(p) > 1)


def _order_cost(order):
    """Impossible trunk orders first, then breaks, wired nets, gate columns and split columns."""
    drawn = columns_from_order(order, ())
    breaks = sum(1 for step in order if step[0] == "break")
    columns = sum(1 for step in order if step[0] != "break")
    splits = sum(1 for step in order if step[0] != "break" and step[0] and step[1] and step[0].gate != step[1].gate)
    return cyclic(_below(order, drawn)), breaks, wired(order, drawn), columns, splits


def _reverse(order):
    steps = []
    for step in reversed(order):
        if step[0] == "break":
            steps.append(step)
            continue
        nf, pf, entry_n, entry_p = step
        steps.append((nf, pf, _finger_net(nf, entry_n) if nf else None, _finger_net(pf, entry_p) if pf else None))
    return steps
