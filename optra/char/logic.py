"""Cell logic from the netlist"""

import itertools
import re
from dataclasses import dataclass

from optra.netlist import RAILS

RAIL_VALUES = {"VDD": 1, "VSS": 0}

# The exact cover search is exponential, so stop before it runs away
MAX_INPUTS = 6


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    side_states: tuple
    split: tuple = ()     # non_unate only: the unate arc of each side state, in side state order


# Switch-level evaluation

def _vector_text(cell, vector):
    return " ".join(f"{pin}={vector[pin]}" for pin in cell.inputs) or "no inputs"


def _check_vector(cell, inputs):
    missing = [pin for pin in cell.inputs if pin not in inputs]
    if missing:
        raise LogicError(f"{cell.name}: input vector {inputs} has no value for {', '.join(missing)}")
    extra = sorted(set(inputs) - set(cell.inputs))
    if extra:
        raise LogicError(f"{cell.name}: input vector {inputs} names {', '.join(extra)}, which are not inputs")
    for pin in cell.inputs:
        if inputs[pin] not in (0, 1):
            raise LogicError(f"{cell.name}: input {pin} is {inputs[pin]!r}, not 0 or 1")
    return {pin: int(inputs[pin]) for pin in cell.inputs}


def _channels(cell):
    channels = {}
    for device in cell.devices:
        channels.setdefault(device.drain, []).append((device, device.source))
        channels.setdefault(device.source, []).append((device, device.drain))
    return channels


def _conducts(device, values):
    """Return True, False, or None while the gate is unresolved."""
    gate = values.get(device.gate)
    if gate is None:
        return None
    return gate == (1 if device.kind == "n" else 0)


def _reach(net, channels, drivers, values):
    """Drivers reached through devices that surely conduct, and through those that may."""
    if net in drivers:
        return {net}, {net}, set()
    reached = {}
    waiting = set()
    for sure_only in (True, False):
        seen, stack, found = {net}, [net], set()
        while stack:
            here = stack.pop()
            for device, there in channels.get(here, ()):
                state = _conducts(device, values)
                if state is False or (state is None and sure_only):
                    continue
                if state is None:
                    waiting.add(device.gate)
                if there in drivers:
                    found.add(there)
                elif there not in seen:
                    seen.add(there)
                    stack.append(there)
        reached[sure_only] = found
    return reached[True], reached[False], waiting


def _settle(sure, possible, drivers):
    sure_values = {drivers[net] for net in sure}
    possible_values = {drivers[net] for net in possible}
    if len(sure_values) == 1 and len(possible_values) == 1:
        return sure_values.pop()
    return None


def _fight_text(net, sure):
    if set(RAILS) <= sure:
        return f"{net} is connected to both VDD and VSS"
    return f"{net} is driven high and low at once (through {', '.join(sorted(sure))})"


def _why(net, channels, drivers, values, visited):
    """Say why a net did not resolve, following the gate nets it waits on."""
    visited.add(net)
    sure, possible, waiting = _reach(net, channels, drivers, values)
    if len({drivers[n] for n in sure}) > 1:
        return _fight_text(net, sure)
    if not possible:
        return f"{net} is connected to neither VDD nor VSS"
    pending = sorted(gate for gate in waiting if gate not in values)
    for gate in pending:
        if gate not in visited:
            return f"{net} waits on gate net {gate}, and " + _why(gate, channels, drivers, values, visited)
    nets = "gate net " + pending[0] if len(pending) == 1 else "gate nets " + ", ".join(pending)
    return f"{net} never resolves (it waits on {nets}, which wait on it in turn)"


def _resolve(targets, channels, drivers, values):
    """Settle the targets that their resolved gates decide, until none changes."""
    changed = True
    while changed:
        changed = False
        for net in targets:
            if net in values:
                continue
            sure, possible, _ = _reach(net, channels, drivers, values)
            value = _settle(sure, possible, drivers)
            if value is not None:
                values[net] = value
                changed = True


def _closed_loops(targets, channels, drivers, values):
    """Loops of unresolved nets that wait only on each other, each as a sorted tuple."""
    waits = {}
    for net in targets:
        if net not in values:
            waiting = _reach(net, channels, drivers, values)[2]
            waits[net] = {gate for gate in waiting if gate not in values}

    # Nets that each net waits on, directly or through others
    later = {}
    for net in waits:
        seen, stack = set(), list(waits[net])
        while stack:
            here = stack.pop()
            if here not in seen:
                seen.add(here)
                stack.extend(waits.get(here, ()))
        later[net] = seen

    # Keep each loop that waits on nothing outside itself
    loops = set()
    for net in waits:
        if net not in later[net]:
            continue
        loop = tuple(sorted(other for other in later[net] if net in later.get(other, ())))
        if all(waits[member] <= set(loop) for member in loop):
            loops.add(loop)
    return sorted(loops)


def _consistent(loop, guess, channels, drivers, values):
    """True when the guessed loop values drive every loop net back to its guess, with no fight."""
    trial = {**values, **dict(zip(loop, guess))}
    for net, value in zip(loop, guess):
        sure, possible, _ = _reach(net, channels, drivers, trial)
        found = {drivers[n] for n in sure}
        if found != {value} or {drivers[n] for n in possible} != found:
            return False
    return True


def _break_loops(targets, channels, drivers, values):
    """Resolve each closed loop that exactly one assignment of its nets satisfies.

    A keeper leaves its net waiting on the keeper's gate, which waits on the net in turn, although the
    strong path alone decides both. Two consistent assignments are a stored state, so that loop stays open.
    """
    progress = False
    for loop in _closed_loops(targets, channels, drivers, values):
        found = [guess for guess in itertools.product((0, 1), repeat=len(loop))
                 if _consistent(loop, guess, channels, drivers, values)]
        if len(found) == 1:
            values.update(zip(loop, found[0]))
            progress = True
    return progress


def evaluate(cell, inputs):
    """Switch-level value of every output for one input vector."""
    values = net_values(cell, inputs)
    return {output: values[output] for output in cell.outputs}


def net_values(cell, inputs):
    """Switch-level value of every output and of every other gate net that resolves, for one input vector."""
    vector = _check_vector(cell, inputs)
    text = _vector_text(cell, vector)
    drivers = {**RAIL_VALUES, **vector}
    channels = _channels(cell)

    # Resolve gate nets and outputs to a fixed point, then loops with one consistent state
    values = dict(drivers)
    targets = sorted(({device.gate for device in cell.devices} | set(cell.outputs)) - set(drivers))
    _resolve(targets, channels, drivers, values)
    while _break_loops(targets, channels, drivers, values):
        _resolve(targets, channels, drivers, values)

    # Stop on an output that did not resolve
    for output in cell.outputs:
        if output not in values:
            reason = _why(output, channels, drivers, values, set())
            raise LogicError(f"{cell.name}: {reason} for {text}")

    # Stop on a static path between the rails anywhere in the cell
    for device in cell.devices:
        ends = (device.drain, device.source)
        if all(end in drivers for end in ends) and drivers[ends[0]] != drivers[ends[1]] and _conducts(device, values):
            first, second = sorted(ends)
            raise LogicError(f"{cell.name}: {device.name} connects {first} to {second} for {text}")
    for net in sorted(channels):
        if net in drivers:
            continue
        sure, _, _ = _reach(net, channels, drivers, values)
        if len({drivers[n] for n in sure}) > 1:
            raise LogicError(f"{cell.name}: {_fight_text(net, sure)} for {text}")

    return {net: values[net] for net in targets if net in values}


def truth_table(cell):
    """Output columns over every input vector, bits in the order of cell.inputs."""
    table = {output: {} for output in cell.outputs}
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        result = evaluate(cell, dict(zip(cell.inputs, bits)))
        for output in cell.outputs:
            table[output][bits] = result[output]
    return table


# Column checks

def _check_column(inputs, column):
    inputs = list(inputs)
    if len(set(inputs)) != len(inputs):
        raise LogicError(f"input names repeat: {inputs}")
    for pin in inputs:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", str(pin)):
            raise LogicError(f"input name {pin!r} cannot appear in a Liberty function")
    vectors = set(itertools.product((0, 1), repeat=len(inputs)))
    keys = set(column)
    missing = sorted(vectors - keys)
    if missing:
        raise LogicError(f"column over {inputs} has no value for {len(missing)} vectors, first {missing[0]}")
    extra = sorted(keys - vectors, key=repr)
    if extra:
        raise LogicError(f"column over {inputs} has {len(extra)} keys that are not vectors, first {extra[0]!r}")
    for bits, value in column.items():
        if value not in (0, 1):
            raise LogicError(f"column value at {bits} is {value!r}, not 0 or 1")
    return inputs


def _check_constant(inputs, column):
    values = set(column.values())
    if len(values) == 1:
        raise LogicError(f"column over {inputs} is constant {values.pop()}")


# Minimal sum of products

def _index(bits):
    number = 0
    for bit in bits:
        number = number * 2 + bit
    return number


def _primes(minterms, width):
    """Prime implicants as (value, mask) pairs; mask bits are free."""
    current = {(m, 0) for m in minterms}
    primes = set()
    while current:
        merged, used = set(), set()
        for (value, mask), (other, other_mask) in itertools.combinations(sorted(current), 2):
            difference = value ^ other
            if mask == other_mask and difference and not difference & (difference - 1):
                merged.add((value & ~difference, mask | difference))
                used.update({(value, mask), (other, other_mask)})
        primes |= current - used
        current = merged
    return primes


def _covers(implicant, minterm):
    value, mask = implicant
    return (minterm & ~mask) == value


def _literals(implicant, width):
    """Literals as (input index, negated) pairs in input order."""
    value, mask = implicant
    result = []
    for index in range(width):
        bit = 1 << (width - 1 - index)
        if not mask & bit:
            result.append((index, 0 if value & bit else 1))
    return tuple(result)


def _cover_key(cover, width):
    products = sorted(_literals(implicant, width) for implicant in cover)
    literals = sum(len(product) for product in products)
    negations = sum(negated for product in products for _, negated in product)
    return (literals, len(products), negations, tuple(products))


def _minimal_sum(minterms, width):
    """Least-literal cover of the minterms, ties broken by a fixed key."""
    primes = sorted(_primes(minterms, width))
    cost = {prime: width - bin(prime[1]).count("1") for prime in primes}
    covering = {m: [p for p in primes if _covers(p, m)] for m in minterms}
    best = [None]

    def bound(left, banned):
        """Least (literals, products) still to add, from minterms that share no prime."""
        literals, products, taken = 0, 0, set()
        for minterm in sorted(left, key=lambda m: (len(covering[m]), m)):
            allowed = [p for p in covering[minterm] if p not in banned]
            if not allowed:
                return None
            if taken.isdisjoint(allowed):
                literals += min(cost[p] for p in allowed)
                products += 1
                taken.update(allowed)
        return literals, products

    # Branch on the minterm with the fewest primes; a prime passed over stays out of that branch
    def search(chosen, left, banned):
        if not left:
            key = _cover_key(chosen, width)
            if best[0] is None or key < best[0]:
                best[0] = key
            return
        rest = bound(left, banned)
        if rest is None:
            return
        literals = sum(cost[p] for p in chosen) + rest[0]
        if best[0] is not None and (literals, len(chosen) + rest[1]) > best[0][:2]:
            return
        minterm = min(left, key=lambda m: (len(covering[m]), m))
        passed = set(banned)
        for prime in covering[minterm]:
            if prime in banned:
                continue
            search(chosen + [prime], {m for m in left if not _covers(prime, m)}, frozenset(passed))
            passed.add(prime)

    search([], set(minterms), frozenset())
    return best[0]


def _sum_text(inputs, products):
    terms = []
    for product in products:
        text = "*".join(("!" if negated else "") + inputs[index] for index, negated in product)
        terms.append(f"({text})" if len(product) > 1 and len(products) > 1 else text)
    return "+".join(terms)


def function(inputs, column):
    """Liberty function string of one output column."""
    inputs = _check_column(inputs, column)
    _check_constant(inputs, column)
    width = len(inputs)
    if width > MAX_INPUTS:
        raise LogicError(f"{width} inputs is more than the {MAX_INPUTS} that function() minimises")

    on_set = sorted(_index(bits) for bits, value in column.items() if value)
    off_set = sorted(_index(bits) for bits, value in column.items() if not value)
    direct = _minimal_sum(on_set, width)
    inverse = _minimal_sum(off_set, width)

    # Prefer fewer literals, then fewer "!" signs counting the outer one; a full tie keeps the direct form
    if (inverse[0], inverse[2] + 1) < (direct[0], direct[2]):
        return f"!({_sum_text(inputs, inverse[3])})"
    return _sum_text(inputs, direct[3])


# Timing arcs

def arcs(inputs, output, column):
    """One arc for every input the output depends on, in input order."""
    inputs = _check_column(inputs, column)
    result = []
    for position, pin in enumerate(inputs):
        others = inputs[:position] + inputs[position + 1:]
        senses = {}
        for side in itertools.product((0, 1), repeat=len(others)):
            low = column[side[:position] + (0,) + side[position:]]
            high = column[side[:position] + (1,) + side[position:]]
            if low == high:
                continue
            senses[tuple(zip(others, side))] = "positive_unate" if high > low else "negative_unate"
        if not senses:
            continue
        states = tuple(sorted(senses))
        found = set(senses.values())
        if len(found) == 1:
            result.append(Arc(pin, output, found.pop(), states))
            continue
        split = tuple(Arc(pin, output, senses[state], (state,)) for state in states)
        result.append(Arc(pin, output, "non_unate", states, split))
    return result


def state_text(state):
    """Readable text of one input state, such as "A0=1 A1=0"."""
    return " ".join(f"{pin}={value}" for pin, value in state) or "no other input"


def state_sense(arc, state):
    """Sense of an arc in one of its side states: the arc's own, or its split arc's if it is non_unate."""
    state = tuple(state)
    if state not in arc.side_states:
        raise LogicError(f"{state_text(state)} is not a side state that sensitises {arc.pin} to {arc.output}")
    if arc.sense != "non_unate":
        return arc.sense
    found = [part.sense for part in arc.split if part.side_states == (state,)]
    if len(found) != 1 or found[0] not in ("positive_unate", "negative_unate"):
        raise LogicError(f"non_unate arc {arc.pin} to {arc.output} has no unate split arc for {state_text(state)}")
    return found[0]


def timing_groups(arc):
    """Liberty timing groups of an arc as (sense, side states, when state) in writing order.

    A unate arc is one group without a condition. A non_unate arc keeps a group without a condition over
    every side state and adds a unate group for each side state, conditioned on it.
    """
    groups = [(arc.sense, arc.side_states, ())]
    if arc.sense == "non_unate":
        groups += [(state_sense(arc, state), (state,), state) for state in arc.side_states]
    return groups


def when(state):
    """Liberty when string of one input state."""
    state = tuple(state)
    if not state:
        raise LogicError("an empty input state has no when string; leave the when attribute out")
    terms = []
    for item in state:
        if not isinstance(item, tuple) or len(item) != 2:
            raise LogicError(f"state entry {item!r} is not a (pin, value) pair")
        pin, value = item
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", str(pin)):
            raise LogicError(f"pin name {pin!r} cannot appear in a when string")
        if value not in (0, 1):
            raise LogicError(f"pin {pin} has value {value!r}, not 0 or 1")
        terms.append(("" if value else "!") + pin)
    pins = [item[0] for item in state]
    if len(set(pins)) != len(pins):
        raise LogicError(f"state {state} names a pin more than once")
    return "*".join(terms)


def sdf_condition(state):
    """Liberty sdf_cond string of one input state, in Verilog syntax."""
    when(state)
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in state)


# Liberty expressions

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!'*&+|^()]))")
OR_SIGNS = ("+", "|")
AND_SIGNS = ("*", "&")


def _tokens(expression):
    tokens, position = [], 0
    while position < len(expression):
        if expression[position:].strip() == "":
            break
        match = TOKEN.match(expression, position)
        if not match:
            stray = expression[position:].lstrip()[0]
            raise LogicError(f"stray character {stray!r} in {expression!r}")
        name, constant, sign = match.groups()
        if name is not None:
            tokens.append(("name", name))
        elif constant is not None:
            tokens.append(("constant", int(constant)))
        else:
            tokens.append(("sign", sign))
        position = match.end()
    return tokens


def expression_value(expression, values):
    """Value 0 or 1 of a Liberty function string for one vector."""
    if not isinstance(expression, str):
        raise LogicError(f"expression {expression!r} is not a string")
    tokens = _tokens(expression)
    if not tokens:
        raise LogicError("empty expression")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    # Precedence from the Liberty rule: not, then xor, then and, then or
    def sum_of():
        value = product_of()
        while peek() in [("sign", s) for s in OR_SIGNS]:
            take()
            value |= product_of()
        return value

    def product_of():
        value = xor_of()
        while peek() in [("sign", s) for s in AND_SIGNS]:
            take()
            value &= xor_of()
        return value

    def xor_of():
        value = unary()
        while peek() == ("sign", "^"):
            take()
            value ^= unary()
        return value

    def unary():
        if peek() == ("sign", "!"):
            take()
            return 1 - unary()
        value = primary()
        while peek() == ("sign", "'"):
            take()
            value = 1 - value
        return value

    def primary():
        kind, token = take()
        if kind == "name":
            if token not in values:
                raise LogicError(f"unknown name {token} in {expression!r}")
            if values[token] not in (0, 1):
                raise LogicError(f"{token} is {values[token]!r}, not 0 or 1, in {expression!r}")
            return int(values[token])
        if kind == "constant":
            return token
        if token == "(":
            value = sum_of()
            if take() != ("sign", ")"):
                raise LogicError(f"unbalanced parenthesis in {expression!r}")
            return value
        if kind is None:
            raise LogicError(f"expression {expression!r} ends where an operand is expected")
        raise LogicError(f"operand expected before {token!r} in {expression!r}")

    value = sum_of()
    if position < len(tokens):
        kind, token = tokens[position]
        if token == ")":
            raise LogicError(f"unbalanced parenthesis in {expression!r}")
        raise LogicError(f"unexpected {token!r} in {expression!r}")
    return value
