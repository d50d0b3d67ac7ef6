"""Area against the kit composites"""

import itertools
import time
from dataclasses import dataclass
from pathlib import Path

from .char import liberty, logic
from .tech import kit_root

AREA_COMMAND = "python -m optra area"
ROOT = Path(__file__).resolve().parent.parent
OPTRA_LIB = Path("lib") / "optra_typ_1p20V_25C.lib"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SITE = 0.48
ROW_HEIGHT = 3.78
CELL_BOUND = 3
TARGET_PERCENT = 85
REGISTERS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_1")
REPLICAS = 3
SEQUENTIAL_GROUPS = ("ff", "ff_bank", "latch", "latch_bank", "statetable")

# Composites stated rather than searched. A filter computes X = A, for which the search finds a buffer that does
# not filter, so its composite is the kit delay cell and a majority voter used as a C-element: X = maj(A, delayed,
# X), with X fed back. Each gate is (output net, kit cell, {pin: net}), in order of evaluation.
STATED = {
    "op_tfilt_1": {
        "kind": "filter",
        "state": "X",
        "delayed": "delayed",
        "gates": (("delayed", "sg13g2_dlygate4sd3_1", {"A": "A"}),
                  ("n1", "sg13g2_nand2_1", {"A": "A", "B": "delayed"}),
                  ("n2", "sg13g2_o21ai_1", {"A1": "A", "A2": "delayed", "B1": "X"}),
                  ("X", "sg13g2_nand2_1", {"A": "n1", "B": "n2"})),
    },
}

# Kinds of kit cell that the search leaves out, in the order they are judged
KINDS = {
    "sequential": "register, latch or clock gate",
    "no_output": "no output pin",
    "three_state": "three-state output",
    "outputs": "more than one output",
    "no_function": "output without a function",
    "buffer": "buffer or delay cell",
    "variant": "same function as a kept cell that is no wider",
}
REASONS = {
    "sequential": "Its output depends on a stored state, so it computes no function of its inputs alone.",
    "no_output": "It drives nothing (fill, decap, antenna and bus-hold cells), so it adds width and no function.",
    "three_state": "Its output floats while TE_B is high. Held enabled, sg13g2_ebufn is a buffer and "
                   "sg13g2_einvn an inverter wider than sg13g2_inv_1.",
    "outputs": "The search builds single-output networks.",
    "no_function": "The Liberty file gives no function for its output.",
    "buffer": "Its output equals one of its inputs, so a network without it computes the same function "
              "and is narrower.",
    "variant": "A network that uses it computes the same function with the kept cell instead, "
               "at no more width.",
}


class AreaError(Exception):
    pass


@dataclass(frozen=True)
class KitCell:
    name: str
    pins: tuple
    function: str
    table: int      # bit r is the output for pin j at (r >> j) & 1
    sites: int


@dataclass(frozen=True)
class Gate:
    cell: KitCell
    sources: tuple  # the net on each pin, in the cell's pin order
    output: str


@dataclass(frozen=True)
class Network:
    inputs: tuple
    gates: tuple    # in order of evaluation; the last one drives the output

    @property
    def sites(self):
        return sum(gate.cell.sites for gate in self.gates)

    @property
    def names(self):
        return tuple(sorted(gate.cell.name for gate in self.gates))

    @property
    def key(self):
        return self.sites, len(self.gates), self.names


@dataclass
class Result:
    function: str
    network: Network
    ties: list      # other networks of the same width, one for each set of kit cells
    searched: Network = None  # for a stated composite, the network that the search finds for the function


@dataclass
class Kit:
    cells: list     # KitCell of every cell that the search may use
    left_out: dict  # kind -> [(cell name, kept cell name or None)]
    registers: dict  # name -> (sites, input pins, {output pin: function}, ff attributes)
    named: dict = None  # name -> KitCell of every cell with one output and a function, buffers included


# Files

def _read_liberty(path):
    """Top group of a Liberty file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise AreaError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise AreaError(f"{path}: cannot be read ({error})") from None
    try:
        root = liberty.parse(text, path)
    except liberty.LibertyError as error:
        raise AreaError(str(error)) from None
    if root.name != "library":
        raise AreaError(f"{path}:{root.line}: top group is {root.name}, not library")
    if not root.children("cell"):
        raise AreaError(f"{path}: no cell groups")
    return root


def macro_sites(path, names):
    """Width in sites of each named macro, from the SIZE of a LEF file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise AreaError(f"{path}: file not found") from None
    sizes, macro = {}, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) > 1:
            macro = words[1]
        elif words[:1] == ["END"] and len(words) > 1 and words[1] == macro:
            macro = None
        elif words[:1] == ["SIZE"] and macro in names:
            try:
                if words[2] != "BY":
                    raise ValueError
                width, height = float(words[1]), float(words[3])
            except (IndexError, ValueError):
                raise AreaError(f"{path}:{number}: SIZE of {macro} is not 'SIZE width BY height'") from None
            sites = round(width / SITE)
            if abs(sites * SITE - width) > 1e-6 or abs(height - ROW_HEIGHT) > 1e-6:
                raise AreaError(f"{path}:{number}: {macro} is {width} by {height} um, not whole sites of "
                                f"{SITE} by {ROW_HEIGHT} um")
            sizes[macro] = sites
    missing = sorted(set(names) - set(sizes))
    if missing:
        raise AreaError(f"{path}: no MACRO with a SIZE for {', '.join(missing)}")
    return sizes


def function_table(expression, pins, where):
    """Truth table of a Liberty function over PINS, bit r for pin j at (r >> j) & 1."""
    table = 0
    for row in range(1 << len(pins)):
        values = {pin: (row >> j) & 1 for j, pin in enumerate(pins)}
        try:
            table |= logic.expression_value(expression, values) << row
        except logic.LogicError as error:
            raise AreaError(f"{where}: function {expression!r}: {error}") from None
    return table


def _same_function(first, second):
    """True when two kit cells compute the same function under some order of their pins."""
    if len(first.pins) != len(second.pins):
        return False
    for order in itertools.permutations(range(len(first.pins))):
        table = 0
        for row in range(1 << len(first.pins)):
            moved = sum(((row >> j) & 1) << order[j] for j in range(len(first.pins)))
            table |= ((second.table >> moved) & 1) << row
        if table == first.table:
            return True
    return False


def read_kit(lib_path, lef_path):
    """Kit cells that the search may use, those it leaves out by kind, and the registers."""
    root = _read_liberty(lib_path)
    left_out = {kind: [] for kind in KINDS}
    candidates, buffers, registers = [], [], {}

    # Sort every cell by kind
    for group in root.children("cell"):
        name = group.args[0] if group.args else "?"
        pins = [pin for pin in group.children("pin") if pin.args]
        inputs = tuple(pin.args[0] for pin in pins if pin.attributes.get("direction") == "input")
        outputs = [pin for pin in pins if pin.attributes.get("direction") == "output"]
        if any(group.children(kind) for kind in SEQUENTIAL_GROUPS):
            left_out["sequential"].append((name, None))
            if name in REGISTERS and group.children("ff"):
                registers[name] = (inputs, {pin.args[0]: pin.attributes.get("function") for pin in outputs},
                                   dict(group.children("ff")[0].attributes))
            continue
        if not outputs:
            left_out["no_output"].append((name, None))
            continue
        if any("three_state" in pin.attributes for pin in outputs):
            left_out["three_state"].append((name, None))
            continue
        if len(outputs) > 1:
            left_out["outputs"].append((name, None))
            continue
        function = outputs[0].attributes.get("function")
        if function is None:
            left_out["no_function"].append((name, None))
            continue
        line = outputs[0].lines.get("function", outputs[0].line)
        where = f"{lib_path}:{line}: cell {name} pin {outputs[0].args[0]}"
        table = function_table(function, inputs, where)
        if any(table == function_table(pin, inputs, where) for pin in inputs):
            left_out["buffer"].append((name, None))
            buffers.append((name, inputs, function, table))
            continue
        candidates.append((name, inputs, function, table))

    # Widths from the kit LEF, then keep the narrowest cell of each function
    sizes = macro_sites(lef_path, [entry[0] for entry in candidates + buffers] + sorted(registers))
    named = {name: KitCell(name, inputs, function, table, sizes[name])
             for name, inputs, function, table in candidates + buffers}
    cells = []
    for name, inputs, function, table in sorted(candidates, key=lambda entry: (sizes[entry[0]], entry[0])):
        cell = KitCell(name, inputs, function, table, sizes[name])
        kept = next((other for other in cells if _same_function(other, cell)), None)
        if kept is not None:
            left_out["variant"].append((name, kept.name))
            continue
        cells.append(cell)
    registers = {name: (sizes[name],) + entry for name, entry in registers.items()}
    return Kit(cells, left_out, registers, named)


# Search

def _cofactors(table, k, j):
    low = high = 0
    for row in range(1 << k):
        rest = (row & ((1 << j) - 1)) | ((row >> (j + 1)) << j)
        if (row >> j) & 1:
            high |= ((table >> row) & 1) << rest
        else:
            low |= ((table >> row) & 1) << rest
    return low, high


def _source(table, names, memo):
    """Python bitwise expression of a truth table over NAMES, the shortest Shannon expansion found."""
    key = (table, names)
    if key in memo:
        return memo[key]
    k = len(names)
    full = (1 << (1 << k)) - 1
    if table == 0:
        return "0"
    if table == full:
        return "-1"

    # Drop a variable that the table does not depend on
    for j in range(k):
        low, high = _cofactors(table, k, j)
        if low == high:
            memo[key] = _source(low, names[:j] + names[j + 1:], memo)
            return memo[key]

    # Expand on each variable in turn and keep the shortest text
    best = None
    rest_full = (1 << (1 << (k - 1))) - 1
    for j, x in enumerate(names):
        low, high = _cofactors(table, k, j)
        rest = names[:j] + names[j + 1:]
        if low == 0 and high == rest_full:
            text = x
        elif low == rest_full and high == 0:
            text = f"~{x}"
        elif high == low ^ rest_full:
            text = f"({x} ^ {_source(low, rest, memo)})"
        elif low == 0:
            text = f"({x} & {_source(high, rest, memo)})"
        elif high == 0:
            text = f"(~{x} & {_source(low, rest, memo)})"
        elif high == rest_full:
            text = f"({x} | {_source(low, rest, memo)})"
        elif low == rest_full:
            text = f"(~{x} | {_source(high, rest, memo)})"
        else:
            text = f"({x} & {_source(high, rest, memo)} | ~{x} & {_source(low, rest, memo)})"
        if best is None or len(text) < len(best):
            best = text
    memo[key] = best
    return best


def bitwise(cell):
    """Function of the cell on whole truth tables held as integers, exact in every bit under the caller's mask."""
    names = tuple(f"p{j}" for j in range(len(cell.pins)))
    # Compile the table into one expression, because the search evaluates each cell many thousands of times
    function = eval(compile(f"lambda {', '.join(names)}: {_source(cell.table, names, {})}", cell.name, "eval"))

    # Check it against the table on each pin's own column
    k = len(cell.pins)
    columns = [sum(1 << row for row in range(1 << k) if (row >> j) & 1) for j in range(k)]
    if function(*columns) & ((1 << (1 << k)) - 1) != cell.table:
        raise AreaError(f"{cell.name}: compiled function differs from its table")
    return function


def _pin_classes(cell):
    """Groups of pins that can swap without changing the cell's function."""
    k = len(cell.pins)
    classes = []
    for j in range(k):
        for group in classes:
            i = group[0]
            swapped = 0
            for row in range(1 << k):
                bit_i, bit_j = (row >> i) & 1, (row >> j) & 1
                moved = row & ~((1 << i) | (1 << j)) | (bit_i << j) | (bit_j << i)
                swapped |= ((cell.table >> moved) & 1) << row
            if swapped == cell.table:
                group.append(j)
                break
        else:
            classes.append([j])
    return classes


def _assignments(cell, slots):
    """Every connection of the cell's pins to SLOTS nets, once for each set that gives a different function."""
    classes = _pin_classes(cell)
    found = []
    for choice in itertools.product(*(itertools.combinations_with_replacement(range(slots), len(group))
                                      for group in classes)):
        nets = [0] * len(cell.pins)
        for group, picked in zip(classes, choice):
            for pin, slot in zip(group, picked):
                nets[pin] = slot
        found.append(tuple(nets))
    return found


def smallest(candidates):
    """The network of least width; ties go to fewer cells, then to the names of the cells."""
    candidates = list(candidates)
    if not candidates:
        raise AreaError("no candidate network")
    return min(candidates, key=lambda network: network.key)


def _wiring(network):
    return tuple((gate.cell.name, gate.sources) for gate in network.gates)


def network_table(network):
    """Truth table of a network, gate by gate with the Liberty functions."""
    table = 0
    for row in range(1 << len(network.inputs)):
        values = {name: (row >> i) & 1 for i, name in enumerate(network.inputs)}
        for gate in network.gates:
            pins = {pin: values[net] for pin, net in zip(gate.cell.pins, gate.sources)}
            values[gate.output] = logic.expression_value(gate.cell.function, pins)
        table |= values[network.gates[-1].output] << row
    return table


class Search:
    """Networks of up to BOUND kit cells over COUNT inputs. Each cell's pins connect to the inputs or to the
    outputs of earlier cells; the last cell drives the output."""

    def __init__(self, cells, count, bound=CELL_BOUND):
        if bound < 1:
            raise AreaError(f"bound {bound}: a network needs at least one cell")
        self.cells = sorted(cells, key=lambda cell: (cell.sites, cell.name))
        self.inputs = tuple(f"I{i}" for i in range(count))
        self.bound = bound
        self.full = (1 << (1 << count)) - 1
        self.columns = tuple(sum(1 << row for row in range(1 << count) if (row >> i) & 1) for i in range(count))
        self.functions = {cell.name: bitwise(cell) for cell in self.cells}
        self.connections = {}
        self.levels = [{(): (0, {(): ((), ())})}]
        self.outputs = {}

    def _connections(self, cell, slots):
        key = (cell.name, slots)
        if key not in self.connections:
            self.connections[key] = _assignments(cell, slots)
        return self.connections[key]

    def level(self, m):
        """Sets of M inner nets, each with its least width and one network for each set of kit cells there."""
        while len(self.levels) <= m:
            self.levels.append(self._grow(self.levels[-1], len(self.levels) - 1))
        return self.levels[m]

    def _grow(self, states, count):
        grown = {}
        for nets, (sites, ways) in states.items():
            slots = self.columns + nets
            for cell in self.cells:
                function = self.functions[cell.name]
                total = sites + cell.sites
                for connection in self._connections(cell, len(slots)):
                    net = function(*(slots[s] for s in connection)) & self.full
                    # Skip a cell whose output copies a net that is already there
                    if net in slots:
                        continue
                    key = tuple(sorted(nets + (net,)))
                    entry = grown.get(key)
                    if entry is not None and entry[0] < total:
                        continue
                    if entry is None or entry[0] > total:
                        entry = grown[key] = (total, {})
                    for names, (gates, labels) in ways.items():
                        merged = tuple(sorted(names + (cell.name,)))
                        if merged in entry[1]:
                            continue
                        label = f"n{count + 1}"
                        sources = tuple((self.inputs + labels)[s] for s in connection)
                        order = dict(zip(nets, labels))
                        order[net] = label
                        entry[1][merged] = (gates + (Gate(cell, sources, label),), tuple(order[t] for t in key))
        return grown

    def _outputs(self, cell, m):
        """Output columns of every connection of the cell over the inputs and M unknown nets, each unknown
        net taken as all zeros and all ones."""
        key = (cell.name, m)
        if key not in self.outputs:
            function = self.functions[cell.name]
            found = []
            for connection in self._connections(cell, len(self.inputs) + m):
                columns = []
                for state in range(1 << m):
                    slots = self.columns + tuple(-((state >> j) & 1) for j in range(m))
                    columns.append(function(*(slots[s] for s in connection)) & self.full)
                found.append((connection, tuple(columns)))
            self.outputs[key] = found
        return self.outputs[key]

    def _matches(self, node, masks, depth):
        """States under a trie node that meet MASKS: mask u holds the rows where unknown state u gives the
        target."""
        if depth == 0:
            yield node
            return
        half = len(masks) // 2
        for net, child in node.items():
            other = ~net
            reduced = [(masks[2 * v] & other) | (masks[2 * v + 1] & net) for v in range(half)]
            union = 0
            for mask in reduced:
                union |= mask
            if union & self.full == self.full:
                yield from self._matches(child, reduced, depth - 1)

    def least(self, table, function, inputs, output):
        """Every network of least width whose output equals TABLE over INPUTS, one for each set of kit cells."""
        if len(inputs) != len(self.inputs):
            raise AreaError(f"{function}: {len(inputs)} inputs for a search over {len(self.inputs)}")
        found, best = {}, None
        for m in range(self.bound):
            states = self.level(m)
            if not states:
                continue
            floor = min(sites for sites, _ in states.values())

            # Index the sets of inner nets by their first net, then their second
            trie = {}
            for nets, entry in states.items():
                node = trie
                for net in nets[:-1]:
                    node = node.setdefault(net, {})
                if nets:
                    node[nets[-1]] = (nets, entry)

            # Try the last cell from the narrowest up, against every set of inner nets at once
            for cell in self.cells:
                if best is not None and floor + cell.sites > best:
                    break
                seen = set()
                for connection, columns in self._outputs(cell, m):
                    masks = tuple(~(column ^ table) & self.full for column in columns)
                    union = 0
                    for mask in masks:
                        union |= mask
                    if union != self.full or masks in seen:
                        continue
                    seen.add(masks)
                    matches = [((), states[()])] if m == 0 else self._matches(trie, list(masks), m)
                    for nets, (sites, ways) in matches:
                        total = sites + cell.sites
                        if best is not None and total > best:
                            continue
                        if best is None or total < best:
                            best, found = total, {}
                        for names, (gates, labels) in ways.items():
                            merged = tuple(sorted(names + (cell.name,)))
                            sources = tuple((self.inputs + labels)[s] for s in connection)
                            network = Network(self.inputs, gates + (Gate(cell, sources, output),))
                            # Keep one wiring of each set, the first in name order, so the page reads the same
                            if merged not in found or _wiring(network) < _wiring(found[merged]):
                                found[merged] = network
        if not found:
            cells = "one kit cell" if self.bound == 1 else f"{self.bound} kit cells"
            raise AreaError(f"{function}: no network of at most {cells} computes it")

        # Name the nets after the cell's own pins
        names = dict(zip(self.inputs, inputs))
        return [Network(tuple(inputs), tuple(Gate(gate.cell, tuple(names.get(net, net) for net in gate.sources),
                                                  gate.output) for gate in network.gates))
                for network in found.values()]

    def smallest(self, table, function, inputs, output):
        """The kit composite of a function: its least network and the other sets of cells of the same width."""
        networks = self.least(table, function, inputs, output)
        chosen = smallest(networks)
        for network in networks:
            if network_table(network) != table:
                raise AreaError(f"{function}: the network of {', '.join(network.names)} computes another function")
        return Result(function, chosen, sorted((n for n in networks if n is not chosen), key=lambda n: n.key))


# OPTRA cells

def optra_cells(lib_path, lef_dir):
    """Each OPTRA cell of the typical Liberty file with its width in sites."""
    try:
        library = liberty.read(lib_path)
    except liberty.LibertyError as error:
        raise AreaError(str(error)) from None
    cells = []
    for cell in library.cells:
        sites = macro_sites(Path(lef_dir) / f"{cell.name}.lef", [cell.name])[cell.name]
        cells.append((cell, sites))
    return cells


def verdict(width, composite):
    """Widest cell that meets the target, the saving in percent and whether WIDTH meets it."""
    limit = composite * TARGET_PERCENT // 100
    return limit, 100.0 * (composite - width) / composite, width <= limit


def register_voter(search, outputs):
    """Least voter on the outputs of three kit registers: Q of each, or Q_N where the kit register has one."""
    sources = sorted(pin for pin, function in outputs.items() if function in ("IQ", "IQN"))
    majority = sum(1 << row for row in range(1 << REPLICAS) if bin(row).count("1") >= 2)
    candidates = []
    for choice in itertools.product(sources, repeat=REPLICAS):
        inverted = sum(1 << i for i, pin in enumerate(choice) if outputs[pin] == "IQN")
        table = 0
        for row in range(1 << REPLICAS):
            table |= ((majority >> (row ^ inverted)) & 1) << row
        inputs = tuple(f"{pin}{i}" for i, pin in enumerate(choice))
        result = search.smallest(table, "majority of " + ", ".join(inputs), inputs, "Q")
        candidates.append((result.network, choice))
    network = smallest(candidate for candidate, _ in candidates)
    return network, next(choice for candidate, choice in candidates if candidate is network)


def stated_network(kit, name, inputs, output, function):
    """The stated composite of a cell as a Network, checked gate by gate against the cell's function.

    Once the delayed net has followed its source, the composite must give the function's value whatever the
    fed-back output held before; while the delayed net still holds the old input, the output must hold.
    """
    spec = STATED[name]
    gates = []
    for net, cell_name, pins in spec["gates"]:
        cell = kit.named.get(cell_name)
        if cell is None:
            raise AreaError(f"{name}: stated kit cell {cell_name} is not a kit cell with one output and a function")
        if set(pins) != set(cell.pins):
            raise AreaError(f"{name}: {cell_name} has pins {', '.join(cell.pins)}, but the stated composite "
                            f"connects {', '.join(pins)}")
        gates.append(Gate(cell, tuple(pins[pin] for pin in cell.pins), net))
    if gates[-1].output != output:
        raise AreaError(f"{name}: the stated composite drives {gates[-1].output}, not {output}")

    # Evaluate every input vector at both old outputs, with the delayed net settled and still in transit
    for row in range(1 << len(inputs)):
        values = {pin: (row >> i) & 1 for i, pin in enumerate(inputs)}
        wanted = logic.expression_value(function, values)
        for old, settled in itertools.product((0, 1), (True, False)):
            nets = dict(values, **{spec["state"]: old})
            for gate in gates:
                value = logic.expression_value(
                    gate.cell.function, dict(zip(gate.cell.pins, (nets[source] for source in gate.sources))))
                nets[gate.output] = value if settled or gate.output != spec["delayed"] else 1 - value
            expected = wanted if settled else old
            if nets[output] != expected:
                state = ", ".join(f"{pin}={value}" for pin, value in values.items())
                when = "settled" if settled else "still at the old input"
                raise AreaError(f"{name}: the stated composite gives {output}={nets[output]} for {state} with "
                                f"{spec['state']} at {old} before and {spec['delayed']} {when}, not {expected}")
    return Network(tuple(inputs), tuple(gates))


# Report

def _cells_text(network):
    return ", ".join(gate.cell.name for gate in network.gates)


def _network_rows(network):
    rows = []
    for gate in network.gates:
        pins = ", ".join(f"{pin}={net}" for pin, net in zip(gate.cell.pins, gate.sources)) or "none"
        rows.append(f"| {gate.output} | {gate.cell.name} | {gate.cell.sites} | {pins} |")
    return rows


def _stated_text(name, output, network, searched):
    """Why a stated composite takes the place of the search's."""
    spec = STATED[name]
    delay = next(gate for gate in network.gates if gate.output == spec["delayed"])
    source = delay.sources[0]
    wiring = "; ".join(f"{gate.cell.name} with " + ", ".join(f"{pin}={net}" for pin, net in
                                                            zip(gate.cell.pins, gate.sources))
                       for gate in searched.gates)
    return (f"{name} is a {spec['kind']}. For its Liberty function {output} = {source} the search finds a network "
            f"of {searched.sites} sites ({wiring}) that buffers {source} and passes every pulse, so the composite "
            f"is stated rather than searched. {delay.cell.name} delays "
            f"{source} to {spec['delayed']}, and a majority voter used as a C-element gives {output} = "
            f"maj({source}, {spec['delayed']}, {output}) with {output} fed back, so {output} changes only where "
            f"{source} and {spec['delayed']} agree. The report checks that the composite gives {output} = "
            f"{source} once {spec['delayed']} has followed {source}, and holds {output} while it has not.")


def _row(cell, function, width, composite_text, composite):
    limit, saving, meets = verdict(width, composite)
    return (f"| {cell} | {function} | {width} | {composite_text} | {composite} | {limit} | {saving:.1f}% | "
            f"{'met' if meets else 'missed'} |"), meets


def report(kit, cells, results, registers, lib_path, kit_lib, kit_lef, counts):
    """Markdown of the area report."""
    rows, misses, sections = [], [], []
    for cell, sites in cells:
        if cell.ff is None:
            output = next(pin for pin in cell.pins if pin.direction == "output")
            result = results[cell.name]
            network = result.network
            function = f"{output.name} = {output.function}"
            text = _cells_text(network)
            if result.searched is not None:
                function += ", filtered"
                text += " (stated)"
            row, meets = _row(cell.name, function, sites, text, network.sites)
            rows.append(row)
            if not meets:
                misses.append(cell.name)
            lines = [f"### {cell.name}", "", f"The composite of {cell.name} is {network.sites} sites wide.", ""]
            if result.searched is not None:
                lines += [_stated_text(cell.name, output.name, network, result.searched), ""]
            lines += ["| Net | Kit cell | Sites | Pins |", "|---|---|---|---|"] + _network_rows(network)
            if result.ties:
                others = "; ".join(_cells_text(tie) for tie in result.ties)
                lines += ["", f"Other sets of the same width: {others}."]
            sections.append(lines)
            continue
        for register in REGISTERS:
            register_sites, inputs, outputs, ff = kit.registers[register]
            network, choice = registers[(cell.name, register)]
            composite = REPLICAS * register_sites + network.sites
            text = f"{REPLICAS} {register}, voter {_cells_text(network)}"
            row, meets = _row(f"{cell.name} ({register})", "Q = majority of three D flip-flops on CLK", sites,
                              text, composite)
            rows.append(row)
            if not meets:
                misses.append(f"{cell.name} against {register}")
            own = {pin.name for pin in cell.pins}
            extra = [pin for pin in list(inputs) + list(outputs) if pin not in own]
            read = sorted(set(choice))
            lines = [f"### {cell.name} with {register}", "",
                     f"The composite holds {REPLICAS} {register} of {register_sites} sites each and a voter of "
                     f"{network.sites} sites on their {' and '.join(read)} outputs, {composite} sites in all.",
                     "", "| Net | Kit cell | Sites | Pins |", "|---|---|---|---|"] + _network_rows(network)
            notes = []
            for pin in extra:
                if pin in outputs:
                    state = {"IQ": "the state", "IQN": "the inverted state"}.get(outputs[pin], outputs[pin])
                    notes.append(f"{pin} ({state})")
                elif ff.get("clear") == f"!{pin}":
                    notes.append(f"{pin} (clears the register while low)")
                elif ff.get("preset") == f"!{pin}":
                    notes.append(f"{pin} (sets the register while low)")
                else:
                    notes.append(pin)
            if extra:
                text = f"{register} carries {' and '.join(notes)}, which {cell.name} lacks."
                held = [pin for pin in extra if f"!{pin}" in (ff.get("clear"), ff.get("preset"))]
                if held:
                    text += (f" In the composite {' and '.join(held)} must be held high, by a block's reset net or "
                             "by a tie cell that many registers share, and the composite counts no tie cell.")
                lines += ["", text]
            sections.append(lines)

    excluded = []
    for kind, entries in kit.left_out.items():
        if not entries:
            continue
        names = ", ".join(name if kept is None else f"{name} ({kept})" for name, kept in sorted(entries))
        excluded.append(f"| {KINDS[kind]} | {names} | {REASONS[kind]} |")

    misses_text = ("Every cell meets the target." if not misses else
                   f"{', '.join(misses)} {'misses' if len(misses) == 1 else 'miss'} the target.")
    lines = [
        f"<!-- Generated by {AREA_COMMAND} from {lib_path}, lef/*.lef and the kit's Liberty and LEF; "
        f"rebuild rather than edit. -->",
        "# Area against the kit composites",
        "",
        "Each OPTRA cell is compared with its kit composite, the set of kit cells of least total width that "
        "computes the same function. A register's composite is three kit registers and the least voter. A "
        "filter's composite, marked stated, is given rather than searched, because the search would find a "
        "buffer, which does not filter. "
        f"Widths are in sites of {SITE} um. The OPTRA widths are the SIZE of lef/NAME.lef and the kit widths the "
        f"SIZE of each macro in {kit_lef}. The target is a cell at least {100 - TARGET_PERCENT}% narrower than "
        f"its composite, so the limit is the widest whole number of sites within {TARGET_PERCENT}% of the "
        f"composite. To write this page again, run `make area` for build/area.md, which sign-off compares with "
        f"doc/area.md, or `{AREA_COMMAND} --out doc/area.md`.",
        "",
        "| Cell | Function | Width (sites) | Kit composite | Composite (sites) | Limit (sites) | Saving | Target |",
        "|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        misses_text,
        "",
        "## Search",
        "",
        f"The function of each combinational cell is its output function in {lib_path}, evaluated as a truth "
        f"table over its inputs. The search builds every network of up to {CELL_BOUND} kit cells from "
        f"{kit_lib}. Each input pin of a kit cell connects to an input of the OPTRA cell or to the output of an "
        "earlier kit cell, so the networks are trees and small DAGs over the inputs with one output. A network "
        "is kept when its truth table equals the target's, and the composite is the kept network of least total "
        "width. Ties go to the network of fewer cells and then to the cell names in alphabetical order, and the "
        "report lists the other sets of the same width. Every composite is checked again gate by gate with the "
        "kit's Liberty functions.",
        "",
        "Pins of one kit cell may share a net. The tie cells take part as cells without inputs, so a network "
        "may hold a constant net at the width of its tie cell.",
        "",
        f"The search uses these {len(kit.cells)} kit cells, with their widths in sites: "
        + ", ".join(f"{cell.name} ({cell.sites})" for cell in sorted(kit.cells, key=lambda c: c.name)) + ".",
        "",
        f"Over three inputs, one kit cell makes {counts[1]} different inner nets and two kit cells make "
        f"{counts[2]} different pairs of inner nets, each at its least width, and the last kit cell of a network "
        "reads the inputs and these nets. Within this bound, a function that no network computes stops the "
        "command with the function named.",
        "",
        "A register's voter is searched in the same way for the majority of the three register outputs. Where "
        "the kit register has Q_N, the voter may read Q or Q_N of each register, and the narrower composite is "
        "given.",
        "",
        "## Kit cells left out",
        "",
        "The search leaves out these cells. A cell left out as the same function as a kept cell names that "
        "cell in parentheses.",
        "",
        "| Kind | Cells | Reason |",
        "|---|---|---|",
        *excluded,
        "",
        "## Networks",
        "",
        "Each net is the output of one kit cell, and the last net is the cell's output.",
    ]
    for section in sections:
        lines += [""] + section
    return "\n".join(lines) + "\n"


def main(out, lib_path=OPTRA_LIB, lef_dir=Path("lef")):
    """Write the area report of every cell of the typical Liberty file."""
    start = time.monotonic()
    kit_lib, kit_lef = kit_root() / KIT_LIB, kit_root() / KIT_LEF
    kit = read_kit(kit_lib, kit_lef)
    print(f"  {len(kit.cells)} kit cells searched, {sum(map(len, kit.left_out.values()))} left out", flush=True)
    cells = optra_cells(ROOT / lib_path, ROOT / lef_dir)

    searches, results, registers = {}, {}, {}
    for cell, sites in cells:
        began = time.monotonic()
        if cell.ff is None:
            inputs = tuple(pin.name for pin in cell.pins if pin.direction == "input")
            outputs = [pin for pin in cell.pins if pin.direction == "output"]
            if len(outputs) != 1 or outputs[0].function is None:
                raise AreaError(f"{cell.name}: needs one output with a function")
            table = function_table(outputs[0].function, inputs, f"{lib_path}: cell {cell.name}")
            if len(inputs) not in searches:
                searches[len(inputs)] = Search(kit.cells, len(inputs))
            results[cell.name] = searches[len(inputs)].smallest(table, outputs[0].function, inputs, outputs[0].name)

            # Put a stated composite in place of the search's, which the report still names
            if cell.name in STATED:
                searched = results[cell.name].network
                network = stated_network(kit, cell.name, inputs, outputs[0].name, outputs[0].function)
                results[cell.name] = Result(outputs[0].function, network, [], searched)
                print(f"  {cell.name}: {sites} sites against {network.sites} ({_cells_text(network)}), stated in "
                      f"place of the search's {searched.sites} ({_cells_text(searched)})", flush=True)
                continue
            found = results[cell.name].network
            print(f"  {cell.name}: {sites} sites against {found.sites} ({_cells_text(found)}) "
                  f"in {time.monotonic() - began:.1f} s", flush=True)
            continue
        if (cell.ff.next_state, cell.ff.clocked_on) != ("D", "CLK"):
            raise AreaError(f"{cell.name}: next_state {cell.ff.next_state} on {cell.ff.clocked_on}; the report "
                            "knows only D on CLK")
        if REPLICAS not in searches:
            searches[REPLICAS] = Search(kit.cells, REPLICAS)
        for register in REGISTERS:
            if register not in kit.registers:
                raise AreaError(f"{kit_lib}: no register {register}")
            register_sites, _, outputs, ff = kit.registers[register]
            if (ff.get("next_state"), ff.get("clocked_on")) != ("D", "CLK"):
                raise AreaError(f"{kit_lib}: {register} is not a D flip-flop on CLK")
            registers[(cell.name, register)] = register_voter(searches[REPLICAS], outputs)
            network = registers[(cell.name, register)][0]
            print(f"  {cell.name}: {sites} sites against {REPLICAS * register_sites + network.sites} with "
                  f"{register} in {time.monotonic() - began:.1f} s", flush=True)

    search = searches.get(REPLICAS) or Search(kit.cells, REPLICAS)
    counts = {m: len(search.level(m)) for m in (1, 2)}
    text = report(kit, cells, results, registers, lib_path, KIT_LIB, KIT_LEF, counts)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"  wrote {out} in {time.monotonic() - start:.1f} s", flush=True)
    return 0
