"""Channel router: tracks, trunk assignment and wires"""

from bisect import bisect_left, bisect_right
from dataclasses import dataclass, field

from .diffusion import DiffColumn, GateColumn, gate_sides, plain
from ..netlist import RAILS

SOLUTIONS_KEPT = 6
GRID = 5
SEARCH_NODES = 2000


class RouteError(Exception):
    pass


class CapacityError(RouteError):
    pass


class ContactError(RouteError):
    pass


@dataclass
class Terminal:
    column: int
    kind: str  # g, n, p or np (through)


@dataclass
class Net:
    name: str
    terminals: list = field(default_factory=list)
    pin: bool = False

    @property
    def span(self):
        columns = [t.column for t in self.terminals]
        return min(columns), max(columns)


PIN_COLUMNS = 3
GATES = ("g", "gn", "gp")
PIN_STEP = 255


@dataclass(frozen=True)
class Choice:
    layer: str  # M1 or M2
    track: int
    left: int = 0
    right: int = 0


def metal1_space(tech):
    """Metal1 space that the router keeps between nets."""
    return tech.metal1_space


def via_space(tech):
    """Space the router keeps between Via1 cuts of different nets in one column: more than V1.b, because the
    kit's Magic input grows Via1 by 0.11 um and shrinks it by 0.105 um, so that cuts exactly V1.b apart
    become one contact there and join their nets in LVS."""
    return tech.via1_space + GRID


def contacted_step(tech, side):
    """Distance from a gate column to a contacted diffusion column beside it, from the gate's extent on that
    side."""
    return side + tech.activ_cont_gate_space + tech.cont_size // 2


def track_pitch(tech):
    """Trunks a Via1 landing wide, adjacent trunks exactly the Metal1 space apart."""
    return tech.landing + metal1_space(tech)


class Rows:
    """Vertical layout of a cell: finger Activ, contact windows and tracks."""

    def __init__(self, tech, columns, spread=False):
        self.tech = tech
        self.columns = columns
        t = tech
        self.n_bottom = t.n_region[0]
        self.p_top = t.p_region[1]
        pitch = track_pitch(t)
        low = t.vss_rail[1] + metal1_space(t) + t.landing // 2
        high = t.vdd_rail[0] - metal1_space(t) - t.landing // 2
        anchor = t.p_region[0] - t.gate_cont_clear - t.cont_size // 2
        tracks = []
        y = anchor
        while y - pitch >= low:
            y -= pitch
        while y <= high:
            tracks.append(y)
            y += pitch
        self.tracks = tracks
        # Metal2 trunks keep their own, wider pitch from the lowest Metal1 track. Spread, adjacent tracks
        # are far enough apart for Via1 cuts of different nets in one column (see via_space).
        m2_pitch = tech.m2_width + tech.metal2_space
        if spread:
            m2_pitch = max(m2_pitch, tech.via1_size + via_space(tech))
        self.m2_tracks = list(range(tracks[0], high + 1, m2_pitch))

        # Contacted step beside a gate of the least length; steps beside longer gates come on first use
        least = min(t.nmos_gate_length, t.pmos_gate_length)
        self.least_step = contacted_step(t, gate_sides(least)[0])
        self._steps = None

    def reach(self, first, last):
        """Length of the contacted column steps from column first to column last. A gate longer than the least
        widens the steps beside it; steps past the row's ends are least steps."""
        if self._steps is None:
            self._steps = [self.least_step] * max(len(self.columns) - 1, 0)
            for k, (left, right) in enumerate(zip(self.columns, self.columns[1:])):
                if isinstance(left, GateColumn) and (left.n or left.p):
                    self._steps[k] = contacted_step(self.tech, left.sides[1])
                elif isinstance(right, GateColumn) and (right.n or right.p):
                    self._steps[k] = contacted_step(self.tech, right.sides[0])
        inside = self._steps[max(first, 0):max(min(last, len(self._steps)), 0)]
        outside = (last - first) - len(inside)
        return sum(inside) + outside * self.least_step

    def finger_span(self, finger):
        if finger.kind == "n":
            return self.n_bottom, self.n_bottom + finger.w
        return self.p_top - finger.w, self.p_top

    def gate_tracks(self, index):
        """Tracks where a gate contact of column index clears every Activ nearby."""
        t = self.tech
        column = self.columns[index]
        n_top = self.finger_span(column.n)[1] if column.n else self.n_bottom
        p_bottom = self.finger_span(column.p)[0] if column.p else self.p_top
        # A column without a finger in a row still keeps clear of that row's Activ beside it
        for other in (index - 2, index + 2):
            if not 0 <= other < len(self.columns) or not isinstance(self.columns[other], GateColumn):
                continue
            between, beside = self.columns[(index + other) // 2], self.columns[other]
            if not column.n and beside.n and getattr(between, "n", None):
                n_top = max(n_top, self.finger_span(beside.n)[1])
            if not column.p and beside.p and getattr(between, "p", None):
                p_bottom = min(p_bottom, self.finger_span(beside.p)[0])
        low = n_top + t.gate_cont_clear + t.cont_size // 2
        high = p_bottom - t.gate_cont_clear - t.cont_size // 2
        return [k for k, y in enumerate(self.tracks) if low <= y <= high]

    def contact_window(self, index, row):
        """Activ rows shared by the fingers beside diffusion column index, less enclosure."""
        spans = []
        for other in (index - 1, index + 1):
            if 0 <= other < len(self.columns) and isinstance(self.columns[other], GateColumn):
                finger = getattr(self.columns[other], row)
                if finger:
                    spans.append(self.finger_span(finger))
        if not spans:
            return None
        low = max(s[0] for s in spans) + self.tech.activ_enclosure_cont
        high = min(s[1] for s in spans) - self.tech.activ_enclosure_cont
        return low, high

    def contacts(self, index, row, count, from_top):
        """Bottom edges of count contacts packed against one end of the window."""
        t = self.tech
        low, high = self.contact_window(index, row)
        if from_top:
            return [high - t.cont_size - k * t.cont_pitch for k in range(count)][::-1]
        return [low + k * t.cont_pitch for k in range(count)]

    def strip_interval(self, index, row, net, track_y, count, through=False):
        """Metal1 interval of a diffusion strip: contacts, rail or track, and a through strip."""
        t = self.tech
        if through:
            n = self.contacts(index, "n", count[0], from_top=True)
            p = self.contacts(index, "p", count[1], from_top=False)
            low, high = n[0] - t.metal1_endcap_cont, p[-1] + t.cont_size + t.metal1_endcap_cont
        elif net in RAILS:
            bottoms = self.contacts(index, row, count, from_top=(row == "p"))
            if row == "n":
                return t.vss_rail[0], bottoms[-1] + t.cont_size + t.metal1_endcap_cont
            return bottoms[0] - t.metal1_endcap_cont, t.vdd_rail[1]
        else:
            bottoms = self.contacts(index, row, count, from_top=self.toward_top(index, row, track_y))
            low = bottoms[0] - t.metal1_endcap_cont
            high = bottoms[-1] + t.cont_size + t.metal1_endcap_cont
        if track_y is not None:
            low = min(low, track_y - t.landing // 2)
            high = max(high, track_y + t.landing // 2)
        return low, high

    def toward_top(self, index, row, track_y):
        """Pack a signal strip's contacts toward its track, or toward the channel without one."""
        if track_y is None:
            return row == "n"
        low, high = self.contact_window(index, row)
        return 2 * track_y > low + high

    def max_contacts(self, index, row):
        t = self.tech
        low, high = self.contact_window(index, row)
        return max(0, (high - low + t.cont_space) // t.cont_pitch)


def collect_nets(columns, ports):
    """Terminals of every net that needs wiring."""
    return {name: Net(name, [Terminal(column, kind) for column, kind in terminals], name in ports)
            for name, terminals in net_terminals(plain(columns), ports).items()}


def net_terminals(columns, ports):
    """Terminals of every net that needs wiring, from plain columns, as {net: [(column, kind), ...]} in
    column order."""
    nets = {}
    for index, column in enumerate(columns):
        if column[0] == "g":
            if column[2]:
                nets.setdefault(column[1], []).append((index, "gn"))
                nets.setdefault(column[2], []).append((index, "gp"))
            else:
                nets.setdefault(column[1], []).append((index, "g"))
        elif column[0] == "d":
            _, n, p, n_contact, p_contact = column
            n = n if n_contact else None
            p = p if p_contact else None
            if n and n == p and n not in RAILS:
                nets.setdefault(n, []).append((index, "np"))
                continue
            if n and n not in RAILS:
                nets.setdefault(n, []).append((index, "n"))
            if p and p not in RAILS:
                nets.setdefault(p, []).append((index, "p"))
    for port in ports:
        if port not in nets and port not in RAILS:
            raise RouteError(f"port {port} has no device terminal")
    return {name: terminals for name, terminals in nets.items() if len(terminals) > 1 or name in ports}


def blocked_crossings(nets):
    """Nets whose span crosses another net's through column, pins counted first."""
    through = [(t.column, n.name) for n in nets.values() for t in n.terminals if t.kind == "np"]
    pins = others = 0
    for net in nets.values():
        first, last = net.span
        crossed = sum(1 for column, name in through if name != net.name and first < column < last)
        if net.pin:
            pins += crossed
        else:
            others += crossed
    return pins, others


def density(nets, column_count):
    """Most nets that cross one boundary between columns, and those nets."""
    spans = [(n.name, n.span) for n in nets.values()]
    worst, where = densest([span for _, span in spans], column_count)
    if where is None:
        return 0, []
    return worst, sorted(name for name, (first, last) in spans if first <= where < last)


def densest(spans, column_count):
    """Most nets over one boundary, from each net's span (first, last), and the first such boundary or
    None."""
    # Count the nets over each boundary from the changes at their ends
    change = [0] * (column_count + 1)
    for first, last in spans:
        low, high = max(first, 0), min(last, column_count - 1)
        if low < high:
            change[low] += 1
            change[high] -= 1
    worst, where, count = 0, None, 0
    for boundary in range(column_count - 1):
        count += change[boundary]
        if count > worst:
            worst, where = count, boundary
    return worst, where


def capacity(rows):
    """Trunks one boundary can carry: every Metal1 and every Metal2 track."""
    return len(rows.tracks) + len(rows.m2_tracks)


def output_crossings(nets):
    """Most nets that cross one contacted output column, whose strip no Metal1 trunk can pass, and where."""
    worst, crossing, where = 0, [], None
    for owner in nets.values():
        for term in owner.terminals:
            if term.kind != "np":
                continue
            here = [n.name for n in nets.values() if n.name != owner.name and n.span[0] < term.column < n.span[1]]
            if len(here) > worst:
                worst, crossing, where = len(here), sorted(here), (term.column, owner.name)
    return worst, crossing, where


def metal2_nets(nets):
    """Nets that cross another net's contacted output column, so their one trunk must be Metal2 over
    their whole span."""
    through = [(t.column, n.name) for n in nets.values() for t in n.terminals if t.kind == "np"]
    return crossers([(n.name, n.span) for n in nets.values()], through)


def crossers(spans, through):
    """Nets whose span (first, last) holds another net's through column strictly inside, from the spans as
    (net, (first, last)) and the through columns as (column, net)."""
    if not through:
        return set()
    through = sorted(through)
    places = [column for column, _ in through]
    forced = set()
    for name, (first, last) in spans:
        inside = through[bisect_right(places, first):bisect_left(places, last)]
        if any(other != name for _, other in inside):
            forced.add(name)
    return forced


def forced_metal2(nets, column_count):
    """The most nets that must run in Metal2 over one column, those nets, and the column."""
    spans = {n.name: n.span for n in nets.values()}
    forced = sorted(metal2_nets(nets))
    worst, crossing, where = 0, [], None
    for column in range(column_count):
        here = sorted(name for name in forced if spans[name][0] <= column <= spans[name][1])
        if len(here) > worst:
            worst, crossing, where = len(here), here, column
    return worst, crossing, where


def check_contacts(rows, cell_name=""):
    """Stop at the first contacted diffusion column whose Activ cannot hold one contact, naming the narrower
    finger beside it."""
    t = rows.tech
    need = t.cont_size + 2 * t.activ_enclosure_cont
    for index, column in enumerate(rows.columns):
        if not isinstance(column, DiffColumn):
            continue
        for row in ("n", "p"):
            if not getattr(column, row) or not getattr(column, f"{row}_contact"):
                continue
            window = rows.contact_window(index, row)
            if window is None or window[1] - window[0] >= t.cont_size:
                continue
            beside = [getattr(rows.columns[k], row) for k in (index - 1, index + 1)
                      if 0 <= k < len(rows.columns) and isinstance(rows.columns[k], GateColumn)
                      and getattr(rows.columns[k], row)]
            finger = min(beside, key=lambda f: f.w)
            raise ContactError(
                f"{cell_name}: device {finger.name} is {finger.w / 1000:.2f} um wide, less than the "
                f"{need / 1000:.2f} um that a contact to its {getattr(column, row)} diffusion needs: a "
                f"{t.cont_size / 1000:.2f} um contact ({t.rule('cont_size')}) with the Activ enclosure of "
                f"{t.activ_enclosure_cont / 1000:.2f} um ({t.rule('activ_enclosure_cont')}) on both sides")


def check_capacity(nets, rows, cell_name=""):
    used, crossing = density(nets, len(rows.columns))
    room = capacity(rows)
    if used > room:
        raise CapacityError(
            f"{cell_name}: channel density {used} exceeds capacity {room} "
            f"({len(rows.tracks)} Metal1 tracks, {len(rows.m2_tracks)} Metal2 tracks); "
            f"crossing nets: {' '.join(crossing)}")
    across, names, where = output_crossings(nets)
    if across > len(rows.m2_tracks):
        raise CapacityError(
            f"{cell_name}: channel density {across} across the output column {where[0]} of {where[1]} exceeds "
            f"capacity {len(rows.m2_tracks)} (Metal2 tracks only, the column's strip blocks Metal1); "
            f"crossing nets: {' '.join(names)}")
    forced, names, where = forced_metal2(nets, len(rows.columns))
    if forced > len(rows.m2_tracks):
        raise CapacityError(
            f"{cell_name}: {forced} nets must run in Metal2 over column {where}, past the Metal2 capacity "
            f"{len(rows.m2_tracks)}: each crosses a contacted output column somewhere on its one trunk; "
            f"crossing nets: {' '.join(names)}")
    return used, room


def crowding(nets, rows):
    """Density, capacity and the nets that must run in Metal2, for a channel without a trunk assignment."""
    used, _ = density(nets, len(rows.columns))
    forced, names, where = forced_metal2(nets, len(rows.columns))
    return (f"channel density {used} of capacity {capacity(rows)}; {forced} nets must run in Metal2 over "
            f"column {where}, of {len(rows.m2_tracks)} Metal2 tracks; crossing nets: {' '.join(names)}")


class Occupancy:
    """Vertical intervals that each net holds in each column, per metal."""

    def __init__(self, rows):
        self.rows = rows
        self.tech = rows.tech
        self.held = {layer: [[] for _ in rows.columns] for layer in ("M1", "M2", "access", "via")}
        # Space and blocking layers of each layer; access landings keep Metal2 away but may share a column
        self.space = {"M1": metal1_space(self.tech), "M2": self.tech.metal2_space,
                      "access": self.tech.metal2_space, "via": via_space(self.tech)}
        self.against = {"M1": ("M1",), "M2": ("M2", "access"), "access": ("M2",), "via": ("via",)}

    def strip(self, index, row, net, track_y):
        """Metal1 interval of a one-contact diffusion strip that reaches a track."""
        return self.rows.strip_interval(index, row, net, track_y, 1)

    def through(self, index):
        rows = self.rows
        counts = (rows.max_contacts(index, "n"), rows.max_contacts(index, "p"))
        return rows.strip_interval(index, None, None, None, counts, through=True)

    def fits(self, layer, index, net, low, high):
        """Access landings keep Metal2 away but may share a column with other landings."""
        against = self.against[layer]
        space = self.space[layer]
        for name in against:
            for other, a, b in self.held[name][index]:
                if other != net and a - high < space and low - b < space:
                    return False
        return True

    def add(self, layer, index, net, low, high):
        self.held[layer][index].append((net, low, high))

    def remove(self, layer, index, net, low, high):
        self.held[layer][index].remove((net, low, high))


def fixed_intervals(occupancy, columns):
    """Rails, strips and through strips that do not depend on any choice."""
    for index, column in enumerate(columns):
        if isinstance(column, DiffColumn):
            if column.n == column.p and column.n not in RAILS and column.n_contact and column.p_contact:
                occupancy.add("M1", index, column.n, *occupancy.through(index))
                continue
            for row in ("n", "p"):
                net = getattr(column, row)
                if net in RAILS and getattr(column, f"{row}_contact"):
                    occupancy.add("M1", index, net, *occupancy.strip(index, row, net, None))


def net_intervals(occupancy, net, choice):
    """Every (layer, column, low, high) that a net holds under a choice, or None if illegal."""
    rows = occupancy.rows
    t = occupancy.tech
    y = track_y(rows, choice)
    m2 = choice.layer == "M2"
    first, last = net.span if m2 else trunk_span(net, choice)
    held = []
    at_ends = {term.column for term in net.terminals}
    for term in net.terminals:
        index = term.column
        if term.kind in GATES:
            contact = gate_contact(rows, index, term.kind, choice)
            if contact is None:
                return None
            held.append(("M1", index, min(y, contact) - t.landing // 2, max(y, contact) + t.landing // 2))
        elif term.kind == "np":
            low, high = occupancy.through(index)
            held.append(("M1", index, min(low, y - t.landing // 2), max(high, y + t.landing // 2)))
        else:
            held.append(("M1", index, *occupancy.strip(index, term.kind, net.name, y)))
    if m2:
        for index in at_ends:
            held.append(("via", index, y - t.via1_size // 2, y + t.via1_size // 2))
    for index in range(max(first, 0), min(last, len(rows.columns) - 1) + 1):
        if m2:
            held.append(("M2", index, y - t.m2_width // 2, y + t.m2_width // 2))
        elif index not in at_ends:
            held.append(("M1", index, y - t.landing // 2, y + t.landing // 2))
        # Reserve the pin's access landings against other nets' Metal2
        if net.pin and not m2:
            held.append(("access", index, y - t.m2_landing_long // 2, y + t.m2_landing_long // 2))
    if m2 and first == last:
        return None
    if net.pin and m2:
        # A Metal2 pin keeps a Metal1 stub on its track for its access points, joined to the trunk
        # through the Via1 of a terminal under it
        stub_first, stub_last = trunk_span(net, choice)
        if not any(stub_first <= column <= stub_last for column in at_ends):
            return None
        for index in range(max(stub_first, 0), min(stub_last, len(rows.columns) - 1) + 1):
            if index not in at_ends:
                held.append(("M1", index, y - t.landing // 2, y + t.landing // 2))
            held.append(("access", index, y - t.m2_landing_long // 2, y + t.m2_landing_long // 2))
    return held


def track_y(rows, choice):
    return (rows.tracks if choice.layer == "M1" else rows.m2_tracks)[choice.track]


def contact_y(rows, index, choice):
    """Gate contact of a gate column: on the trunk's track, or on the nearest allowed one, strapped in Metal1."""
    y = track_y(rows, choice)
    allowed = rows.gate_tracks(index)
    if not allowed or (choice.layer == "M1" and choice.track in allowed):
        return y
    return min((rows.tracks[k] for k in allowed), key=lambda c: (abs(c - y), c))


def gate_contact(rows, index, kind, choice):
    """Contact of a gate terminal; a split column's N gate takes its lowest track, its P gate its highest."""
    allowed = rows.gate_tracks(index)
    if not allowed:
        return None
    if kind == "g":
        return contact_y(rows, index, choice)
    t = rows.tech
    low, high = rows.tracks[allowed[0]], rows.tracks[allowed[-1]]
    if high - low < t.gate_pad + t.gate_poly_space:
        return None
    return low if kind == "gn" else high


def straps(rows, net, choice):
    """Gate columns where the net's contact is not on its trunk's track."""
    y = track_y(rows, choice)
    return sum(1 for term in net.terminals
               if term.kind in GATES and gate_contact(rows, term.column, term.kind, choice) != y)


def extensions(net, layer="M1", further=False, rows=None):
    """Column counts by which a pin's trunk runs past its terminals, or where a Metal2 pin's stub starts:
    up to PIN_COLUMNS before the first terminal, or with further, anywhere along the trunk. A pin's Metal1
    trunk reaches at least PIN_COLUMNS least column steps; with rows, a step beside a longer gate counts at
    its own length, so fewer columns may do."""
    if net.pin and layer == "M2":
        if further:
            return [(left, 0) for left in range(-1, -(net.span[1] - net.span[0]) - 1, -1)]
        return [(left, 0) for left in range(PIN_COLUMNS + 1)]
    first, last = net.span
    need = PIN_COLUMNS - (last - first) if net.pin else 0
    if need <= 0:
        return [(0, 0)]
    if rows is None:
        return [(left, need - left) for left in range(need + 1)]

    # Take the fewest columns on the right for each count on the left, until the left alone reaches
    target = PIN_COLUMNS * rows.least_step
    found = []
    for left in range(need + 1):
        right = 0
        while rows.reach(first - left, last + right) < target:
            right += 1
        found.append((left, right))
        if not right:
            break
    return found


def trunk_span(net, choice):
    """Columns of a net's Metal1 trunk, or of a Metal2 pin's Metal1 stub, which starts left columns before
    its first terminal (a negative left starts it inside the trunk)."""
    if net.pin and choice.layer == "M2":
        first = net.span[0] - choice.left
        return first, first + PIN_COLUMNS
    return net.span[0] - choice.left, net.span[1] + choice.right


def column_x(positions, index, stretch=0):
    """Centre of a column, or of a pin's overhang past either end of the row."""
    if index < 0:
        return positions[0] + index * PIN_STEP - stretch
    if index >= len(positions):
        return positions[-1] + (index - len(positions) + 1) * PIN_STEP + stretch
    return positions[index]


def trunk_shapes(rows, nets, choices, positions, stretch=None):
    """Horizontal Metal1 and Metal2 trunks between terminal centres."""
    t = rows.tech
    shapes = []
    from ..geometry import Rect
    for name, choice in choices.items():
        net = nets[name]
        first, last = trunk_span(net, choice)
        y = track_y(rows, choice)
        extra = (stretch or {}).get(name, 0)
        x0, x1 = column_x(positions, first, extra), column_x(positions, last, extra)
        if choice.layer == "M1" or net.pin:
            if x1 > x0:
                shapes.append(Rect("Metal1", x0, y - t.landing // 2, x1, y + t.landing // 2, name))
            if choice.layer == "M1":
                continue
            first, last = net.span
            x0, x1 = column_x(positions, first), column_x(positions, last)
        x0 -= t.m2_landing_long // 2
        x1 += t.m2_landing_long // 2
        shortfall = -(-t.metal2_area // t.m2_width) - (x1 - x0)
        if shortfall > 0:
            x0 -= (shortfall + 9) // 10 * 5
            x1 += (shortfall + 9) // 10 * 5
        shapes.append(Rect("Metal2", x0, y - t.m2_width // 2, x1, y + t.m2_width // 2, name))
    return shapes


def preference(net, rows, choice):
    """Lower is better: Metal1 first, then a track near the net's terminals."""
    kinds = {term.kind for term in net.terminals}
    if kinds <= {"n"}:
        target = rows.tracks[0]
    elif kinds <= {"p"}:
        target = rows.tracks[-1]
    else:
        target = (rows.tracks[0] + rows.tracks[-1]) / 2
    return (choice.layer == "M2", straps(rows, net, choice), abs(track_y(rows, choice) - target))


def assign(nets, rows, limit=SOLUTIONS_KEPT, node_limit=SEARCH_NODES, further=False):
    """Search trunk choices with no conflict inside any column."""
    occupancy = Occupancy(rows)
    fixed_intervals(occupancy, rows.columns)
    order = sorted(nets.values(), key=lambda n: (-(n.span[1] - n.span[0]), n.name))
    options = {}

    def clear(name, held):
        return all(occupancy.fits(layer, index, name, low, high) for layer, index, low, high in held)

    for net in order:
        found = []
        # With further, a Metal2 pin's stub may also lie further along its trunk, after every stub near
        # its first terminal
        for far in (False, True)[:1 + (further and net.pin)]:
            for layer in ("M2",) if far else ("M1", "M2"):
                for track in range(len(rows.tracks if layer == "M1" else rows.m2_tracks)):
                    for left, right in extensions(net, layer, far, rows):
                        choice = Choice(layer, track, left, right)
                        held = net_intervals(occupancy, net, choice)
                        if held is not None and clear(net.name, held):
                            found.append((preference(net, rows, choice) + (far, abs(left) + abs(right)),
                                          choice, held))
        found.sort(key=lambda item: item[0])
        options[net.name] = [(choice, held) for _, choice, held in found]

    solutions = []
    nodes = [0]
    chosen = {}
    spans = {net.name: net.span[1] - net.span[0] for net in order}
    space, against = occupancy.space, occupancy.against

    def grouped(held):
        """Intervals of a choice by column, and its first and last column."""
        columns = {}
        for layer, index, low, high in held:
            columns.setdefault(index, []).append((layer, low, high))
        return columns, min(columns, default=0), max(columns, default=-1)

    def fitting(name):
        return [(choice, grouped(held)) for choice, held in options[name]
                if all(occupancy.fits(layer, index, name, low, high) for layer, index, low, high in held)]

    def clashes(mine, placed):
        """Whether any interval of one choice comes too near one of a placed choice, each grouped by column."""
        columns, first, last = mine
        placed_columns, placed_first, placed_last = placed
        if last < placed_first or placed_last < first:
            return False
        for index, intervals in columns.items():
            near = placed_columns.get(index)
            if near:
                for layer, low, high in intervals:
                    kept, blocking = space[layer], against[layer]
                    for other_layer, a, b in near:
                        if other_layer in blocking and a - high < kept and low - b < kept:
                            return True
        return False

    def walk(remaining, live, placed):
        nodes[0] += 1
        if nodes[0] > node_limit or len(solutions) >= limit:
            return
        if not remaining:
            solutions.append(dict(chosen))
            return
        # Keep each net's choices that still fit beside the net placed last
        if placed:
            live = {name: [option for option in live[name] if not clashes(option[1], placed)] for name in remaining}
        if not all(live.values()):
            return
        # Pins first, whose stubs and access points need room; then the most constrained net, so that a dead
        # end shows before the search goes deep
        name = min(remaining, key=lambda n: (not nets[n].pin, len(live[n]), -spans[n], n))
        rest = remaining - {name}
        for choice, intervals in live[name]:
            chosen[name] = choice
            walk(rest, live, intervals if intervals[0] else None)
            del chosen[name]

    names = frozenset(net.name for net in order)
    walk(names, {name: fitting(name) for name in names}, None)
    return solutions
