#!/usr/bin/env python3
"""Replica check of a synthesised netlist"""

import argparse
import re
import sys
from pathlib import Path

VOTERS = ("op_maj3_1", "op_mino3_1")
REGISTER = "sg13g2_dfrbpq_1"
TMRDFF = "op_tmrdff_1"
KIT_SEQUENTIAL = re.compile(r"sg13g2_(s?df|dl[hl])\w*$")
INFERRED = re.compile(r"\$_(S?DFF|ALDFF|DFFSR|DLATCH)\w*_$")
IDENT = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^\s*({IDENT})\s+({IDENT})\s*\((.*)\)\s*$", re.S)
CONNECTION = re.compile(rf"\.({IDENT})\s*\(\s*([^()]*?)\s*\)")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1"}


class CheckError(Exception):
    pass


def instances(path):
    """Cell instances of a flat Verilog netlist as (cell, name, {pin: net})."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: file not found")
    text = re.sub(r"/\*.*?\*/|//[^\n]*|\(\*.*?\*\)", "", path.read_text(), flags=re.S)
    if "module" not in text or "endmodule" not in text:
        raise CheckError(f"{path}: no module in the netlist")
    found = []
    for statement in text.split(";"):
        words = statement.split()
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
    return found


def inferred(name):
    """Whether Yosys named the instance after an RTL register bit, as in count_rtl[2]$_SDFFE_PN0P_."""
    return bool(INFERRED.search(name.lstrip("\\")))


def check(path, registers, tmrdffs=0):
    """Count the replicas and op_tmrdff_1 registers, check every inferred register and every voter."""
    cells = instances(path)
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
    if problems:
        raise CheckError(f"{path}: " + "; ".join(problems))
    return count, tmr, len(voters)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Replica check of a synthesised netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--registers", type=int, required=True, help=f"instantiated {REGISTER} replicas")
    parser.add_argument("--tmrdff", type=int, default=0, help=f"{TMRDFF} registers")
    args = parser.parse_args(argv)
    try:
        count, tmr, voters = check(args.netlist, args.registers, args.tmrdff)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"replica check: {count} registers and {voters} voters with three distinct inputs each, "
          f"{tmr} {TMRDFF} and no other inferred register")
    return 0


if __name__ == "__main__":
    sys.exit(main())
