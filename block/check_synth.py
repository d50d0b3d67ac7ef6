#!/usr/bin/env python3
"""Replica check of a synthesised netlist"""

import argparse
import re
import sys
from pathlib import Path

VOTERS = ("op_maj3_1", "op_mino3_1")
REGISTER = "sg13g2_dfrbpq_1"
TMRDFF = "op_tmrdff_1"
FILTER = "op_tfilt_1"
KIT_SEQUENTIAL = re.compile(r"sg13g2_(s?df|dl[hl])\w*$")
INFERRED = re.compile(r"\$_(S?DFF|ALDFF|DFFSR|DLATCH)\w*_$")
IDENT = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^\s*({IDENT})\s+({IDENT})\s*\((.*)\)\s*$", re.S)
CONNECTION = re.compile(rf"\.({IDENT})\s*\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(rf"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*$", re.S)
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1"}


class CheckError(Exception):
    pass


def instances(path):
    """Cell instances of a flat Verilog netlist as (cell, name, {pin: net}), and its assigns as (net, source)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: file not found")
    text = re.sub(r"/\*.*?\*/|//[^\n]*|\(\*.*?\*\)", "", path.read_text(), flags=re.S)
    if "module" not in text or "endmodule" not in text:
        raise CheckError(f"{path}: no module in the netlist")
    found = []
    assigns = []
    for statement in text.split(";"):
        words = statement.split()
        if words and words[0] == "assign" and (match := ASSIGN.match(statement)):
            assigns.append(match.groups())
        if not words or words[0] in KEYWORDS or words[0].startswith("`") or words[0] == ")":
            continue
        if words[0] == "endmodule":
            continue
        body = statement.strip()
        if words[0] in ("always", "always_ff", "initial"):
            line = text[:text.find(statement)].count("\n") + 1
            raise CheckError(f"{path}:{line}: a register left unmapped as an {words[0]} block")
        if body.startswith("endmodule"):
            body = body[len("endmodule"):].strip()
            if not body:
                continue
        match = INSTANCE.match(body)
        if not match:
            line = text[:text.find(statement)].count("\n") + 1
            raise CheckError(f"{path}:{line}: cannot read statement {body[:60]!r}")
        cell, name, ports = match.groups()
        pins = {pin: net.strip() for pin, net in CONNECTION.findall(ports)}
        rest = CONNECTION.sub("", ports).replace(",", "").strip()
        if rest:
            raise CheckError(f"{path}: instance {name} of {cell} has connections that cannot be read: {rest[:40]!r}")
        found.append((cell, name.strip(), pins))
    return found, assigns


def inferred(name):
    """Whether Yosys named the instance after an RTL register bit, as in count_rtl[2]$_SDFFE_PN0P_."""
    return bool(INFERRED.search(name.lstrip("\\")))


def check(path, registers, tmrdffs=0, filters=0, filtered=None):
    """Count the replicas, op_tmrdff_1 registers and filters, check every inferred register and every voter,
    and check that the input net filtered reaches nothing but op_tfilt_1."""
    cells, assigns = instances(path)
    problems = []

    # Count kit replicas and op_tmrdff_1
    count = sum(1 for cell, name, _ in cells if cell == REGISTER and not inferred(name))
    if count != registers:
        problems.append(f"{count} {REGISTER} registers, {registers} expected")
    tmr = sum(1 for cell, _, _ in cells if cell == TMRDFF)
    if tmr != tmrdffs:
        problems.append(f"{tmr} {TMRDFF} registers, {tmrdffs} expected")

    # Check that every inferred register became op_tmrdff_1
    for cell, name, _ in cells:
        if cell.lstrip("\\").startswith("$"):
            problems.append(f"register or gate {name} left unmapped as {cell}")
        elif inferred(name) and cell != TMRDFF:
            problems.append(f"inferred register {name} mapped to {cell}, not {TMRDFF}")
        elif KIT_SEQUENTIAL.match(cell) and cell != REGISTER:
            problems.append(f"{name} is a {cell}; replicas are {REGISTER} and inferred registers {TMRDFF}")

    # Check the voters
    voters = [(cell, name, pins) for cell, name, pins in cells if cell in VOTERS]
    if not voters:
        problems.append("no voter in the netlist")
    for cell, name, pins in voters:
        inputs = [pins.get(pin) for pin in ("A", "B", "C")]
        if None in inputs:
            problems.append(f"voter {name} ({cell}) lacks an input connection: {inputs}")
        elif len(set(inputs)) < 3:
            problems.append(f"voter {name} ({cell}) has {len(set(inputs))} distinct input nets: {inputs}")

    # Count the filters
    found = [(name, pins) for cell, name, pins in cells if cell == FILTER]
    if len(found) != filters:
        problems.append(f"{len(found)} {FILTER} filters, {filters} expected")
    for name, pins in found:
        if not pins.get("A") or not pins.get("X"):
            problems.append(f"filter {name} lacks an A or X connection: {pins}")

    # Check that the filtered input drives filters alone
    if filtered is not None:
        for cell, name, pins in cells:
            for pin, net in pins.items():
                if net == filtered and not (cell == FILTER and pin == "A"):
                    problems.append(f"{filtered} drives {name} ({cell}) at {pin}, not through {FILTER}")
        for net, source in assigns:
            if source == filtered:
                problems.append(f"{filtered} is assigned to {net}, not through {FILTER}")
        if not any(pins.get("A") == filtered for _, pins in found):
            problems.append(f"no {FILTER} reads {filtered}")
    if problems:
        raise CheckError(f"{path}: " + "; ".join(problems))
    return count, tmr, len(voters), len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Replica check of a synthesised netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--registers", type=int, required=True, help=f"instantiated {REGISTER} replicas")
    parser.add_argument("--tmrdff", type=int, default=0, help=f"{TMRDFF} registers")
    parser.add_argument("--filters", type=int, default=0, help=f"{FILTER} filters")
    parser.add_argument("--filtered", metavar="NET", help=f"input net that must reach nothing but {FILTER}")
    args = parser.parse_args(argv)
    try:
        count, tmr, voters, filters = check(args.netlist, args.registers, args.tmrdff, args.filters, args.filtered)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    line = (f"replica check: {count} registers and {voters} voters with three distinct inputs each, "
            f"{tmr} {TMRDFF} and no other inferred register")
    if args.filtered is not None:
        line += f", {args.filtered} through {filters} {FILTER} alone"
    elif filters:
        line += f", {filters} {FILTER}"
    print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
