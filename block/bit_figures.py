"""Cell area, sites and wire length of each counter bit"""

import re
import sys
from collections import defaultdict

import odb

REPLICA = re.compile(r"^r(\d)\.g_bit\[(\d+)\]\.u_(state|sum|carry)$")
VOTE = re.compile(r"^g_vote\[(\d+)\]\.u_vote$")
TMRDFF = "op_tmrdff_1"
FILTER = "op_tfilt_1"
INFERRED = re.compile(r"^(\w+)\[(\d+)\]\$_\w+_$")
PORT_BUFFER = re.compile(r"^(input|output)\d+$")
CLOCK_BUFFER = re.compile(r"^(clkbuf|clkload)")
KINDS = ("replicas", TMRDFF)


def plain(name):
    return name.replace("\\", "")


def driver(net):
    """The instance that drives a net, or None for a port or an undriven net."""
    for iterm in net.getITerms():
        if iterm.isOutputSignal():
            return iterm.getInst()
    return None


def routed_length(wire):
    """Centre-line length of a net's routed segments in database units, vias not counted."""
    decoder = odb.dbWireDecoder()
    decoder.begin(wire)
    length = 0
    last = None
    while (op := decoder.next()) != odb.dbWireDecoder.END_DECODE:
        if op in (odb.dbWireDecoder.PATH, odb.dbWireDecoder.JUNCTION, odb.dbWireDecoder.SHORT,
                  odb.dbWireDecoder.VWIRE):
            last = None
        elif op in (odb.dbWireDecoder.POINT, odb.dbWireDecoder.POINT_EXT):
            x, y = decoder.getPoint()[:2]
            if last is not None:
                length += abs(x - last[0]) + abs(y - last[1])
            last = (x, y)
    return length


def counted(inst):
    """Whether an instance is a placed cell other than fill."""
    master = inst.getMaster()
    return master.getType() == "CORE" and not master.getName().startswith("sg13g2_fill")


def signal_inputs(inst):
    return [iterm.getNet() for iterm in inst.getITerms()
            if iterm.isInputSignal() and iterm.getNet() is not None
            and iterm.getNet().getSigType() not in ("POWER", "GROUND")]


def attribute(block):
    """Map every placed cell but fill to {(kind, bit, part): share} or to a group name."""
    owner = {}

    # Name the kit replicas, their logic, the voters and the inferred registers
    for inst in block.getInsts():
        name = plain(inst.getName())
        master = inst.getMaster()
        if not counted(inst):
            continue
        if match := REPLICA.match(name):
            part = "storage" if match.group(3) == "state" else "logic"
            owner[inst.getId()] = {("replicas", int(match.group(2)), part): 1.0}
        elif match := VOTE.match(name):
            owner[inst.getId()] = {("replicas", int(match.group(1)), "storage"): 1.0}
        elif master.getName() == TMRDFF and (match := INFERRED.match(name)):
            owner[inst.getId()] = {(TMRDFF, int(match.group(2)), "storage"): 1.0}
        elif PORT_BUFFER.match(name):
            owner[inst.getId()] = "ports"
        elif CLOCK_BUFFER.match(name):
            owner[inst.getId()] = "clock"
        elif name == "u_tc":
            owner[inst.getId()] = "terminal count"
        elif master.getName() == FILTER:
            owner[inst.getId()] = "enable filters"

    # Give repeaters of named cells and ports their owner, then trace the next-state logic of each op_tmrdff_1
    repeaters(block, owner)
    cones = defaultdict(set)
    for inst in block.getInsts():
        share = owner.get(inst.getId())
        if not isinstance(share, dict) or next(iter(share))[0] != TMRDFF:
            continue
        bit = next(iter(share))[1]
        stack = signal_inputs(inst)
        seen = set()
        while stack:
            net = stack.pop()
            if net.getId() in seen:
                continue
            seen.add(net.getId())
            source = driver(net)
            if source is None or source.getId() in owner or source.getMaster().isSequential():
                continue
            cones[source.getId()].add(bit)
            stack.extend(signal_inputs(source))
    for inst_id, bits in cones.items():
        owner[inst_id] = {(TMRDFF, bit, "logic"): 1.0 / len(bits) for bit in bits}
    repeaters(block, owner)
    return owner


def repeaters(block, owner):
    """Give each one-input cell that the flow inserted the owner of the net it repeats."""
    changed = True
    while changed:
        changed = False
        for inst in block.getInsts():
            if inst.getId() in owner or not counted(inst):
                continue
            inputs = signal_inputs(inst)
            source = driver(inputs[0]) if len(inputs) == 1 else None
            if source is not None and source.getId() in owner:
                owner[inst.getId()] = owner[source.getId()]
                changed = True


def figures(path):
    db = odb.dbDatabase.create()
    odb.read_db(db, path)
    block = db.getChip().getBlock()
    unit = block.getDbUnitsPerMicron()
    site = block.getRows()[0].getSite().getWidth()
    owner = attribute(block)

    # Sum cells and sites by bit
    rows = defaultdict(lambda: defaultdict(float))
    groups = defaultdict(lambda: defaultdict(float))
    unassigned = []
    for inst in block.getInsts():
        if not counted(inst):
            continue
        master = inst.getMaster()
        area = master.getWidth() * master.getHeight() / unit ** 2
        sites = master.getWidth() / site
        share = owner.get(inst.getId())
        if share is None:
            unassigned.append(f"{plain(inst.getName())} ({master.getName()})")
            share = "other"
        if isinstance(share, str):
            groups[share]["cells"] += 1
            groups[share]["area"] += area
            groups[share]["sites"] += sites
            continue
        for (kind, bit, part), fraction in share.items():
            rows[(kind, bit)]["cells"] += fraction
            rows[(kind, bit)][part] += area * fraction
            rows[(kind, bit)][part + " sites"] += sites * fraction

    # Sum routed wire by the owner of each net's driver
    for net in block.getNets():
        wire = net.getWire()
        if wire is None or net.getSigType() in ("POWER", "GROUND"):
            continue
        length = routed_length(wire) / unit
        source = driver(net)
        share = owner.get(source.getId(), "other") if source is not None else "ports"
        if net.getSigType() == "CLOCK":
            share = "clock"
        if isinstance(share, str):
            groups[share]["wire"] += length
            continue
        for (kind, bit, _), fraction in share.items():
            rows[(kind, bit)]["wire"] += length * fraction
    return rows, groups, unassigned


def report(rows, groups, unassigned):
    keys = ("cells", "storage", "storage sites", "logic", "logic sites", "wire")
    print(f"{'bit':<18}{'cells':>6}{'storage um2':>13}{'sites':>7}{'logic um2':>11}{'sites':>7}{'wire um':>9}")
    for kind in KINDS:
        bits = sorted(bit for k, bit in rows if k == kind)
        if not bits:
            print(f"{kind:<18}no bits")
            continue
        lines = [(f"{kind} {bit}", rows[(kind, bit)]) for bit in bits]
        lines.append((f"{kind} mean", {key: sum(rows[(kind, bit)][key] for bit in bits) / len(bits) for key in keys}))
        for label, row in lines:
            print(f"{label:<18}{row['cells']:>6.2f}{row['storage']:>13.2f}{row['storage sites']:>7.2f}"
                  f"{row['logic']:>11.2f}{row['logic sites']:>7.2f}{row['wire']:>9.1f}")
    for name, group in sorted(groups.items()):
        print(f"{name:<18}{group['cells']:>6.0f}{group['area']:>13.2f}{group['sites']:>7.0f}{'':>18}{group['wire']:>9.1f}")

    # Totals to compare with the flow's reports
    cells = sum(row["storage"] + row["logic"] for row in rows.values()) + sum(g["area"] for g in groups.values())
    wire = sum(row["wire"] for row in rows.values()) + sum(g["wire"] for g in groups.values())
    print(f"total cell area {cells:.2f} um2, routed wire {wire:.1f} um")
    if unassigned:
        print("not attributed: " + ", ".join(unassigned))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: openroad -python -exit block/bit_figures.py build/block/6_final.odb")
    report(*figures(sys.argv[1]))
