"""Liberty library model, writer and reader"""

import bisect
import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


@dataclass
class Table:
    index_1: list   # input transition, ns (the 30%-70% time of the input ramp); constrained pin's transition
    index_2: list   # output load, pF; related pin's transition; None for a table of index_1 only
    values: list    # values[i][j] for index_1[i], index_2[j], or values[i] without index_2; ns or pJ


@dataclass
class Timing:
    related_pin: str
    sense: str            # positive_unate, negative_unate, non_unate; None for a constraint
    cell_rise: Table = None
    rise_transition: Table = None
    cell_fall: Table = None
    fall_transition: Table = None
    rise_power: Table = None   # internal energy when the output rises, pJ
    fall_power: Table = None   # internal energy when the output falls, pJ
    when: str = None      # side state of a conditional group, such as "!A0*A1"
    sdf_cond: str = None  # the same state in Verilog syntax, written only with when
    timing_type: str = None    # None (combinational), rising_edge, setup_rising, hold_rising, min_pulse_width
    rise_constraint: Table = None   # rising data edge; for min_pulse_width the high pulse
    fall_constraint: Table = None   # falling data edge; for min_pulse_width the low pulse


@dataclass
class PinPower:
    rise_power: Table     # energy of a rising edge on the pin with every output still, pJ, index_1 only
    fall_power: Table
    when: str = None


@dataclass
class Pin:
    name: str
    direction: str        # "input" or "output"
    capacitance: float = None       # pF, inputs
    rise_capacitance: float = None
    fall_capacitance: float = None
    function: str = None            # outputs, Liberty syntax such as "(A*B)+(A*C)+(B*C)", or "IQ"
    max_capacitance: float = None   # outputs, pF
    timing: list = field(default_factory=list)
    clock: bool = False
    internal_power: list = field(default_factory=list)   # PinPower groups of an input
    max_transition: float = None    # ns, 30% to 70%


@dataclass
class FlipFlop:
    next_state: str = "D"
    clocked_on: str = "CLK"
    variables: tuple = ("IQ", "IQN")


@dataclass
class Cell:
    name: str
    area: float                       # um2
    leakage: list                     # [(when string, value in pW)], one per input state
    pins: list                        # inputs first in CDL order, then outputs
    comment: str = ""                 # per-cell comment line(s)
    ff: FlipFlop = None


@dataclass
class Library:
    name: str                         # e.g. optra_typ_1p20V_25C
    process: float                    # nom_process, 1
    voltage: float
    temperature: float
    cells: list
    command: str                      # the command that wrote it, for the header
    comment: str = ""                 # library comment, e.g. why the index values were chosen


@dataclass
class Group:
    name: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)            # simple attribute name -> line
    complex: list = field(default_factory=list)          # (name, args)
    complex_lines: list = field(default_factory=list)    # line of each complex attribute
    groups: list = field(default_factory=list)
    comments: list = field(default_factory=list)         # comments directly inside the braces
    header: list = field(default_factory=list)           # comments before the top group

    def children(self, name):
        return [g for g in self.groups if g.name == name]

    def child(self, name, arg):
        """First child group NAME (ARG), or None."""
        for g in self.groups:
            if g.name == name and g.args[:1] == [arg]:
                return g
        return None

    def complex_attribute(self, name):
        """Args and line of the complex attribute NAME, or None."""
        for (key, args), line in zip(self.complex, self.complex_lines):
            if key == name:
                return args, line
        return None


SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
KIT_TABLES = DELAY_TABLES + POWER_TABLES + CONSTRAINT_TABLES
DELAY_TYPES = (None, "rising_edge")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "min_pulse_width")
HEADER_TAIL = "; rebuild rather than edit."

# Fixed library attributes, written as given and checked on read
UNITS = [
    ("delay_model", "table_lookup", False),
    ("time_unit", "1ns", True),
    ("voltage_unit", "1V", True),
    ("current_unit", "1uA", True),
    ("leakage_power_unit", "1pW", True),
    ("pulling_resistance_unit", "1kohm", True),
]
LOAD_UNIT = ["1", "pf"]
THRESHOLDS = [
    ("input_threshold_pct_rise", "50"),
    ("input_threshold_pct_fall", "50"),
    ("output_threshold_pct_rise", "50"),
    ("output_threshold_pct_fall", "50"),
    ("slew_lower_threshold_pct_rise", "30"),
    ("slew_lower_threshold_pct_fall", "30"),
    ("slew_upper_threshold_pct_rise", "70"),
    ("slew_upper_threshold_pct_fall", "70"),
    ("slew_derate_from_library", "1"),
]
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
POWER_VARIABLES = ("input_transition_time", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")

# Table roles: template group, name prefix and variables (one variable for a table of index_1 only)
ROLES = {
    "delay": ("lu_table_template", "delay", DELAY_VARIABLES),
    "constraint": ("lu_table_template", "constraint", CONSTRAINT_VARIABLES),
    "pulse_width": ("lu_table_template", "pulse_width", CONSTRAINT_VARIABLES[:1]),
    "power": ("power_lut_template", "power", POWER_VARIABLES),
    "pin_power": ("power_lut_template", "pin_power", POWER_VARIABLES[:1]),
}


# Tokens

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f\v]+)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\[^\n])*")
  | (?P<word>[A-Za-z0-9_.+\-\[\]]+)
  | (?P<punct>[(){}:;,])
""", re.S | re.X)
STRING_CONTINUATION = re.compile(r"\\[ \t\r]*\n")


def _tokens(text, path):
    """Split Liberty text into (kind, value, line) tuples."""
    tokens = []
    line = 1
    position = 0
    size = len(text)
    while position < size:
        match = TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise LibertyError(f"{path}:{line}: comment has no closing */")
            if text[position] == '"':
                raise LibertyError(f"{path}:{line}: string has no closing quote on its line")
            if text[position] == "\\":
                raise LibertyError(f"{path}:{line}: backslash not at the end of a line")
            raise LibertyError(f"{path}:{line}: stray character {text[position]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "newline":
            line += 1
        elif kind in ("comment", "continuation", "string"):
            if kind == "comment":
                tokens.append(("comment", value[2:-2], line))
            elif kind == "string":
                tokens.append(("string", STRING_CONTINUATION.sub("", value[1:-1]), line))
            line += value.count("\n")
        elif kind != "space":
            tokens.append((kind, value, line))
        position = match.end()
    return tokens


def _describe(token):
    if token is None:
        return "the end of the file"
    kind, value, _ = token
    if kind == "string":
        return f'string "{value}"'
    return repr(value)


# Generic parser

class _Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = _tokens(text, path)
        self.position = 0

    def fail(self, line, message):
        raise LibertyError(f"{self.path}:{line}: {message}")

    def peek(self, comments=False):
        while self.position < len(self.tokens):
            token = self.tokens[self.position]
            if token[0] != "comment" or comments:
                return token
            self.position += 1
        return None

    def take(self, comments=False):
        token = self.peek(comments)
        self.position += 1
        return token

    def is_punct(self, token, mark):
        return token is not None and token[0] == "punct" and token[1] == mark

    def last_line(self):
        return self.tokens[-1][2] if self.tokens else 1

    def root(self):
        header = []
        while True:
            token = self.peek(comments=True)
            if token is None:
                self.fail(self.last_line(), "no group found")
            if token[0] != "comment":
                break
            header.append(token[1])
            self.take(comments=True)
        if token[0] != "word":
            self.fail(token[2], f"expected a group name, found {_describe(token)}")
        name, line = token[1], token[2]
        self.take()
        if not self.is_punct(self.peek(), "("):
            self.fail(line, f"{name} is not a group")
        args = self.args(name)
        if not self.is_punct(self.peek(), "{"):
            self.fail(line, f"{name} is not a group")
        self.take()
        group = Group(name, args, line, header=header)
        self.body(group)
        rest = self.peek()
        if rest is not None:
            self.fail(rest[2], f"{_describe(rest)} after the end of group {name}")
        return group

    def args(self, name):
        """Arguments of NAME ( ... ), from the opening parenthesis on."""
        opening = self.take()
        args = []
        expect_value = True
        while True:
            token = self.take()
            if token is None:
                self.fail(opening[2], f"{name} ( has no closing parenthesis")
            if self.is_punct(token, ")"):
                if expect_value and args:
                    self.fail(token[2], f"{name} has an empty argument")
                return args
            if expect_value:
                if token[0] not in ("word", "string"):
                    self.fail(token[2], f"{name} has {_describe(token)} where an argument belongs")
                args.append(token[1])
                expect_value = False
            elif self.is_punct(token, ","):
                expect_value = True
            else:
                self.fail(token[2], f"{name} arguments need a comma before {_describe(token)}")

    def body(self, group):
        """Statements up to and including the closing brace of GROUP."""
        while True:
            token = self.peek(comments=True)
            if token is None:
                self.fail(group.line, f"group {_title(group)} has no closing brace")
            kind, value, line = token
            self.take(comments=True)
            if kind == "comment":
                group.comments.append(value)
                continue
            if self.is_punct(token, "}"):
                return
            if kind != "word":
                self.fail(line, f"expected an attribute or group, found {_describe(token)}")
            following = self.peek()
            if self.is_punct(following, ":"):
                self.simple(group, value, line)
            elif self.is_punct(following, "("):
                args = self.args(value)
                after = self.peek()
                if self.is_punct(after, "{"):
                    self.take()
                    child = Group(value, args, line)
                    self.body(child)
                    group.groups.append(child)
                elif self.is_punct(after, ";"):
                    self.take()
                    group.complex.append((value, args))
                    group.complex_lines.append(line)
                else:
                    self.fail(line, f"complex attribute {value} has no semicolon")
            else:
                self.fail(line, f"{value} is followed by {_describe(following)}, not ':' or '('")

    def simple(self, group, name, line):
        self.take()
        token = self.take()
        if token is None or token[0] not in ("word", "string"):
            self.fail(line, f"attribute {name} has no value")
        if not self.is_punct(self.peek(), ";"):
            self.fail(token[2], f"attribute {name} has no semicolon")
        self.take()
        if name in group.attributes:
            self.fail(line, f"attribute {name} given twice in {_title(group)} (first at line {group.lines[name]})")
        group.attributes[name] = token[1]
        group.lines[name] = line


def _title(group):
    return f"{group.name} ({', '.join(group.args)})"


def parse(text, path):
    """Generic tree of Liberty text: the top group with its attributes and children."""
    return _Parser(text, path).root()


def _load(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise LibertyError(f"{path}: file not found") from None
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise LibertyError(f"{path}:{line}: byte {data[error.start]:#04x} is not UTF-8") from None
    return parse(text, path)


# Writer

def _number(value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value} to Liberty")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def _rounded(value):
    return float(_number(value))


def _quoted(text, where):
    if '"' in text or "\n" in text or "\\" in text:
        raise ValueError(f"{where}: {text!r} cannot be a Liberty string")
    return f'"{text}"'


def _list(values):
    return ", ".join(_number(v) for v in values)


def _comment(text, indent):
    """Comment block of TEXT, one line as /* */, more lines with a star column."""
    if "*/" in text:
        raise ValueError(f"comment holds */: {text!r}")
    lines = [line.rstrip() for line in text.strip("\n").split("\n")]
    if not any(lines):
        return []
    if len(lines) == 1:
        return [f"{indent}/* {lines[0].strip()} */"]
    block = [f"{indent}/*"]
    block += [f"{indent} * {line}" if line else f"{indent} *" for line in lines]
    block.append(f"{indent} */")
    return block


def _tables(cell):
    """Every table of CELL with its role, in the order they are written."""
    found = []
    for pin in cell.pins:
        for arc in pin.timing:
            if arc.timing_type in CONSTRAINT_TYPES:
                role = "pulse_width" if arc.timing_type == "min_pulse_width" else "constraint"
                found += [(role, getattr(arc, name)) for name in CONSTRAINT_TABLES]
            else:
                found += [("delay", getattr(arc, name)) for name in DELAY_TABLES]
        for arc in pin.timing:
            if arc.timing_type not in CONSTRAINT_TYPES:
                found += [("power", getattr(arc, name)) for name in POWER_TABLES]
        for energy in pin.internal_power:
            found += [("pin_power", getattr(energy, name)) for name in POWER_TABLES]
    return found


def _templates(library):
    """For each role, the first table of each shape, in order of first use."""
    found = {role: {} for role in ROLES}
    for cell in library.cells:
        for role, table in _tables(cell):
            if table is not None:
                found[role].setdefault(_shape(table), table)
    return found


def _shape(table):
    if table.index_2 is None:
        return (len(table.index_1),)
    return len(table.index_1), len(table.index_2)


def _template(role, table):
    return ROLES[role][1] + "_" + "x".join(str(n) for n in _shape(table))


def _check_table(table, where, role):
    if table is None:
        raise ValueError(f"{where}: table missing")
    dimensions = len(ROLES[role][2])
    shape = _shape(table)
    if len(shape) != dimensions:
        raise ValueError(f"{where}: a {role} table needs {'index_1 and index_2' if dimensions == 2 else 'index_1 only'}")
    if 0 in shape:
        raise ValueError(f"{where}: table has an empty index")
    if dimensions == 1:
        if len(table.values) != shape[0] or any(isinstance(v, (list, tuple)) for v in table.values):
            raise ValueError(f"{where}: values are not {shape[0]} numbers")
        return
    rows, columns = shape
    if len(table.values) != rows or any(len(row) != columns for row in table.values):
        raise ValueError(f"{where}: values are not {rows}x{columns}")


def _table_lines(name, template, table, indent):
    inner = indent + "  "
    lines = [f"{indent}{name} ({template}) {{", f'{inner}index_1 ("{_list(table.index_1)}");']
    if table.index_2 is None:
        rows = [f'{inner}  "{_list(table.values)}"']
    else:
        lines.append(f'{inner}index_2 ("{_list(table.index_2)}");')
        rows = [f'{inner}  "{_list(row)}"' for row in table.values]
    lines.append(f"{inner}values ( \\")
    lines += [row + ", \\" for row in rows[:-1]]
    lines += [rows[-1] + " \\", f"{inner});", f"{indent}}}"]
    return lines


def _template_lines(role, table):
    kind, _, variables = ROLES[role]
    lines = [f"  {kind} ({_template(role, table)}) {{"]
    lines += [f"    variable_{k} : {variable};" for k, variable in enumerate(variables, 1)]
    lines.append(f'    index_1 ("{_list(table.index_1)}");')
    if table.index_2 is not None:
        lines.append(f'    index_2 ("{_list(table.index_2)}");')
    lines.append("  }")
    return lines


def _timing_lines(cell, pin, arc):
    where = f"{cell.name} {pin.name} from {arc.related_pin}"
    if arc.timing_type not in DELAY_TYPES + CONSTRAINT_TYPES:
        raise ValueError(f"{where}: timing type {arc.timing_type!r} is not one of "
                         f"combinational, {', '.join(DELAY_TYPES[1:] + CONSTRAINT_TYPES)}")
    if arc.sdf_cond is not None and arc.when is None:
        raise ValueError(f"{where}: sdf_cond {arc.sdf_cond!r} without a when")
    lines = ["      timing () {", f"        related_pin : {_quoted(arc.related_pin, where)};"]
    if arc.sdf_cond is not None:
        lines.append(f"        sdf_cond : {_quoted(arc.sdf_cond, where)};")

    # Write a constraint without a sense, as the kit does
    if arc.timing_type in CONSTRAINT_TYPES:
        role = "pulse_width" if arc.timing_type == "min_pulse_width" else "constraint"
        if arc.sense is not None:
            raise ValueError(f"{where}: a {arc.timing_type} group has no timing sense, found {arc.sense!r}")
        delays = [name for name in DELAY_TABLES + POWER_TABLES if getattr(arc, name) is not None]
        if delays:
            raise ValueError(f"{where}: a {arc.timing_type} group has no {delays[0]}")
        tables = [name for name in CONSTRAINT_TABLES if getattr(arc, name) is not None]
        if not tables:
            raise ValueError(f"{where}: {arc.timing_type} has neither rise_constraint nor fall_constraint")
        lines.append(f"        timing_type : {arc.timing_type};")
        if arc.when is not None:
            lines.append(f"        when : {_quoted(arc.when, where)};")
        for name in tables:
            table = getattr(arc, name)
            _check_table(table, f"{where} {name}", role)
            lines += _table_lines(name, _template(role, table), table, "        ")
        lines.append("      }")
        return lines

    if arc.sense not in SENSES:
        raise ValueError(f"{where}: timing sense {arc.sense!r} is not one of {', '.join(SENSES)}")
    constraints = [name for name in CONSTRAINT_TABLES if getattr(arc, name) is not None]
    if constraints:
        raise ValueError(f"{where}: a {arc.timing_type or 'combinational'} group has no {constraints[0]}")
    lines += [f"        timing_sense : {arc.sense};", f"        timing_type : {arc.timing_type or 'combinational'};"]
    if arc.when is not None:
        lines.append(f"        when : {_quoted(arc.when, where)};")
    for name in DELAY_TABLES:
        table = getattr(arc, name)
        _check_table(table, f"{where} {name}", "delay")
        lines += _table_lines(name, _template("delay", table), table, "        ")
    lines.append("      }")
    return lines


def _pin_lines(cell, pin):
    lines = [f"    pin ({pin.name}) {{"]
    if pin.clock:
        lines.append("      clock : true;")
    lines.append(f'      direction : "{pin.direction}";')
    if pin.direction not in ("input", "output"):
        raise ValueError(f"{cell.name} pin {pin.name}: direction {pin.direction!r} is neither input nor output")
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        value = getattr(pin, name)
        if value is not None:
            lines.append(f"      {name} : {_number(value)};")
    if pin.function is not None:
        lines.append(f"      function : {_quoted(pin.function, f'{cell.name} {pin.name} function')};")
    if pin.max_capacitance is not None:
        lines.append(f"      max_capacitance : {_number(pin.max_capacitance)};")
    if pin.max_transition is not None:
        lines.append(f"      max_transition : {_number(pin.max_transition)};")

    # Write timing groups, then the energies of the delay arcs, then the pin's own energies
    for arc in pin.timing:
        lines += _timing_lines(cell, pin, arc)
    for arc in pin.timing:
        if arc.timing_type in CONSTRAINT_TYPES:
            continue
        where = f"{cell.name} {pin.name} from {arc.related_pin}"
        lines += ["      internal_power () {", f"        related_pin : {_quoted(arc.related_pin, where)};"]
        if arc.when is not None:
            lines.append(f"        when : {_quoted(arc.when, where)};")
        for name in POWER_TABLES:
            table = getattr(arc, name)
            _check_table(table, f"{where} {name}", "power")
            lines += _table_lines(name, _template("power", table), table, "        ")
        lines.append("      }")
    conditions = [energy.when for energy in pin.internal_power]
    for energy in pin.internal_power:
        where = f"{cell.name} {pin.name} energy" + ("" if energy.when is None else f" when {energy.when}")
        if conditions.count(energy.when) > 1:
            raise ValueError(f"{where}: given twice")
        lines.append("      internal_power () {")
        if energy.when is not None:
            lines.append(f"        when : {_quoted(energy.when, where)};")
        for name in POWER_TABLES:
            table = getattr(energy, name)
            _check_table(table, f"{where} {name}", "pin_power")
            lines += _table_lines(name, _template("pin_power", table), table, "        ")
        lines.append("      }")
    lines.append("    }")
    return lines


def _ff_lines(cell):
    ff = cell.ff
    where = f"{cell.name} ff"
    if len(ff.variables) != 2 or not all(re.fullmatch(r"[A-Za-z_]\w*", v) for v in ff.variables):
        raise ValueError(f"{where}: needs two variable names, has {ff.variables!r}")
    return [f"    ff ({','.join(ff.variables)}) {{",
            f"      clocked_on : {_quoted(ff.clocked_on, where)};",
            f"      next_state : {_quoted(ff.next_state, where)};",
            "    }"]


def _cell_lines(cell):
    if not cell.leakage:
        raise ValueError(f"{cell.name}: no leakage states")

    # Average the rounded states, so that a file read back gives the same mean.
    states = [_rounded(value) for _, value in cell.leakage]
    lines = [f"  cell ({cell.name}) {{"]
    lines += _comment(cell.comment, "    ")
    lines += [
        f"    area : {_number(cell.area)};",
        f"    cell_leakage_power : {_number(sum(states) / len(states))};",
    ]
    for when, value in cell.leakage:
        lines += ["    leakage_power () {", f"      value : {_number(value)};",
                  f"      when : {_quoted(when, f'{cell.name} leakage')};", "    }"]
    for pin in cell.pins:
        lines += _pin_lines(cell, pin)
    if cell.ff is not None:
        lines += _ff_lines(cell)
    lines.append("  }")
    return lines


def write(library):
    """Liberty text of LIBRARY."""
    if "\n" in library.command:
        raise ValueError("the command for the header must be one line")
    lines = _comment(f"{library.name}\nGenerated by {library.command}{HEADER_TAIL}", "")
    lines += ["", f"library ({library.name}) {{"]
    for name, value, quoted in UNITS:
        lines.append(f'  {name} : "{value}";' if quoted else f"  {name} : {value};")
    lines.append(f"  capacitive_load_unit ({','.join(LOAD_UNIT)});")
    lines += [f"  {name} : {value};" for name, value in THRESHOLDS]
    lines += [
        f"  nom_process : {_number(library.process)};",
        f"  nom_voltage : {_number(library.voltage)};",
        f"  nom_temperature : {_number(library.temperature)};",
        f"  operating_conditions ({library.name}) {{",
        f"    process : {_number(library.process)};",
        f"    voltage : {_number(library.voltage)};",
        f"    temperature : {_number(library.temperature)};",
        "  }",
        f"  default_operating_conditions : {library.name};",
    ]
    lines += _comment(library.comment, "  ")
    for role, tables in _templates(library).items():
        for table in tables.values():
            lines += _template_lines(role, table)
    for cell in library.cells:
        lines += _cell_lines(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


# Reader

def _comment_text(raw):
    """Text of a comment as _comment wrote it."""
    lines = raw.split("\n")
    if len(lines) == 1:
        return raw.strip()
    text = []
    for line in lines:
        line = line.lstrip()
        if line.startswith("*"):
            line = line[1:]
            if line.startswith(" "):
                line = line[1:]
        text.append(line.rstrip())
    while text and not text[0]:
        text.pop(0)
    while text and not text[-1]:
        text.pop()
    return "\n".join(text)


class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, line, message):
        raise LibertyError(f"{self.path}:{line}: {message}")

    def text(self, group, name):
        if name not in group.attributes:
            self.fail(group.line, f"{_title(group)} has no {name}")
        return group.attributes[name]

    def number(self, group, name):
        return self.parse_number(self.text(group, name), group.lines[name], name)

    def optional_number(self, group, name):
        if name not in group.attributes:
            return None
        return self.number(group, name)

    def parse_number(self, text, line, name):
        try:
            value = float(text)
        except ValueError:
            self.fail(line, f"{name} is not a number: {text!r}")
        if not math.isfinite(value):
            self.fail(line, f"{name} is not finite: {text!r}")
        return value

    def numbers(self, text, line, name):
        items = [item.strip() for item in text.split(",")]
        return [self.parse_number(item, line, name) for item in items]

    def expect(self, group, name, value):
        if self.text(group, name) != value:
            self.fail(group.lines[name], f"{name} is {group.attributes[name]!r}, expected {value!r}")

    def only(self, group, attributes, groups=(), complex=()):
        """Stop at the first attribute or group that this form does not have."""
        for name, line in group.lines.items():
            if name not in attributes:
                self.fail(line, f"unexpected attribute {name} in {_title(group)}")
        for (name, _), line in zip(group.complex, group.complex_lines):
            if name not in complex:
                self.fail(line, f"unexpected complex attribute {name} in {_title(group)}")
        for child in group.groups:
            if child.name not in groups:
                self.fail(child.line, f"unexpected group {_title(child)} in {_title(group)}")

    def single_name(self, group):
        if len(group.args) != 1:
            self.fail(group.line, f"{group.name} needs exactly one name, has {len(group.args)}")
        return group.args[0]

    def variables(self, template):
        """Variables of a template, variable_1 first."""
        names = [template.attributes[key] for key in ("variable_1", "variable_2") if key in template.attributes]
        if "variable_1" not in template.attributes:
            self.fail(template.line, f"{_title(template)} has no variable_1")
        return tuple(names)

    def table(self, group, templates, variables=None):
        """Table of one or two indices, each from the group or else from its template.

        VARIABLES, when given, are those the template must have for the table's role.
        """
        where = _title(group)
        if len(group.args) != 1:
            self.fail(group.line, f"{group.name} needs exactly one template name")
        template = templates.get(group.args[0])
        if template is None:
            self.fail(group.line, f"{where} names no template of this library")
        found_variables = self.variables(template)
        if variables is not None and found_variables != tuple(variables):
            self.fail(group.line, f"{where}: template {group.args[0]} has variables {', '.join(found_variables)}, "
                                  f"this table needs {', '.join(variables)}")
        names = ("index_1", "index_2")[:len(found_variables)]
        indices = []
        for name in names:
            found = group.complex_attribute(name) or template.complex_attribute(name)
            if found is None:
                self.fail(group.line, f"{where} has no {name}, nor has its template")
            args, line = found
            if len(args) != 1:
                self.fail(line, f"{name} needs exactly one string")
            indices.append(self.numbers(args[0], line, name))
        if len(names) == 1 and group.complex_attribute("index_2"):
            self.fail(group.complex_attribute("index_2")[1], f"{where} has index_2, but its template has one variable")
        found = group.complex_attribute("values")
        if found is None:
            self.fail(group.line, f"{where} has no values")
        args, line = found
        values = [self.numbers(row, line, "values") for row in args]
        if len(names) == 1:
            if len(values) != 1 or len(values[0]) != len(indices[0]):
                self.fail(line, f"values of {where} are not one string of {len(indices[0])} numbers")
            return Table(indices[0], None, values[0])
        rows, columns = len(indices[0]), len(indices[1])
        if len(values) != rows or any(len(row) != columns for row in values):
            self.fail(line, f"values of {where} are not {rows}x{columns}")
        return Table(indices[0], indices[1], values)

    def library(self, root):
        if root.name != "library":
            self.fail(root.line, f"top group is {root.name}, not library")
        name = self.single_name(root)
        command = self.command(root)
        attributes = [u[0] for u in UNITS] + [t[0] for t in THRESHOLDS]
        attributes += ["nom_process", "nom_voltage", "nom_temperature", "default_operating_conditions"]
        self.only(root, attributes, ("operating_conditions", "lu_table_template", "power_lut_template", "cell"),
                  ("capacitive_load_unit",))

        # Check the fixed attributes
        for key, value, _ in UNITS:
            self.expect(root, key, value)
        for key, value in THRESHOLDS:
            self.expect(root, key, value)
        found = root.complex_attribute("capacitive_load_unit")
        if found is None:
            self.fail(root.line, "library has no capacitive_load_unit")
        if found[0] != LOAD_UNIT:
            self.fail(found[1], f"capacitive_load_unit is ({','.join(found[0])}), expected ({','.join(LOAD_UNIT)})")
        self.expect(root, "default_operating_conditions", name)
        library = Library(
            name=name,
            process=self.number(root, "nom_process"),
            voltage=self.number(root, "nom_voltage"),
            temperature=self.number(root, "nom_temperature"),
            cells=[],
            command=command,
            comment="\n".join(_comment_text(c) for c in root.comments),
        )

        # Check the operating conditions against the nominal ones
        conditions = root.children("operating_conditions")
        if len(conditions) != 1 or conditions[0].args != [name]:
            self.fail(root.line, f"library needs exactly one operating_conditions ({name})")
        self.only(conditions[0], ("process", "voltage", "temperature"))
        for key, nominal in (("process", library.process), ("voltage", library.voltage),
                             ("temperature", library.temperature)):
            if self.number(conditions[0], key) != nominal:
                self.fail(conditions[0].lines[key], f"{key} differs from nom_{key}")

        templates = {kind: self.templates(root, kind) for kind in ("lu_table_template", "power_lut_template")}
        library.cells = [self.cell(group, templates) for group in root.children("cell")]
        return library

    def command(self, root):
        for raw in root.header:
            for line in _comment_text(raw).split("\n"):
                if line.startswith("Generated by ") and line.endswith(HEADER_TAIL):
                    return line[len("Generated by "):-len(HEADER_TAIL)]
        self.fail(1, f"no header comment with 'Generated by COMMAND{HEADER_TAIL}'")

    def templates(self, root, kind):
        allowed = [role[2] for role in ROLES.values() if role[0] == kind]
        found = {}
        for group in root.children(kind):
            name = self.single_name(group)
            self.only(group, ("variable_1", "variable_2"), complex=("index_1", "index_2"))
            variables = self.variables(group)
            if variables not in allowed:
                self.fail(group.line, f"{kind} {name} has variables {', '.join(variables)}; expected "
                                      + " or ".join(", ".join(v) for v in allowed))
            if name in found:
                self.fail(group.line, f"{kind} {name} given twice")
            found[name] = group
        return found

    def cell(self, group, templates):
        name = self.single_name(group)
        self.only(group, ("area", "cell_leakage_power"), ("leakage_power", "pin", "ff"))
        self.number(group, "cell_leakage_power")
        leakage = []
        for state in group.children("leakage_power"):
            self.only(state, ("value", "when"))
            leakage.append((self.text(state, "when"), self.number(state, "value")))
        if not leakage:
            self.fail(group.line, f"cell {name} has no leakage_power")
        flops = group.children("ff")
        if len(flops) > 1:
            self.fail(flops[1].line, f"cell {name} has a second ff group")
        return Cell(
            name=name,
            area=self.number(group, "area"),
            leakage=leakage,
            pins=[self.pin(pin, templates) for pin in group.children("pin")],
            comment="\n".join(_comment_text(c) for c in group.comments),
            ff=self.ff(flops[0]) if flops else None,
        )

    def ff(self, group):
        self.only(group, ("clocked_on", "next_state"))
        if len(group.args) != 2:
            self.fail(group.line, f"ff needs two variable names, has {len(group.args)}")
        return FlipFlop(next_state=self.text(group, "next_state"), clocked_on=self.text(group, "clocked_on"),
                        variables=tuple(group.args))

    def pin(self, group, templates):
        name = self.single_name(group)
        self.only(group, ("clock", "direction", "capacitance", "rise_capacitance", "fall_capacitance", "function",
                          "max_capacitance", "max_transition"), ("timing", "internal_power"))
        direction = self.text(group, "direction")
        if direction not in ("input", "output"):
            self.fail(group.lines["direction"], f"pin {name} direction {direction!r} is neither input nor output")
        if "clock" in group.attributes:
            self.expect(group, "clock", "true")
        pin = Pin(
            name=name,
            direction=direction,
            capacitance=self.optional_number(group, "capacitance"),
            rise_capacitance=self.optional_number(group, "rise_capacitance"),
            fall_capacitance=self.optional_number(group, "fall_capacitance"),
            function=group.attributes.get("function"),
            max_capacitance=self.optional_number(group, "max_capacitance"),
            max_transition=self.optional_number(group, "max_transition"),
            clock="clock" in group.attributes,
        )
        lu, power = templates["lu_table_template"], templates["power_lut_template"]

        # Sort energy groups: with a related pin they belong to a delay arc, without one to the pin
        energies = {}
        for energy in group.children("internal_power"):
            self.only(energy, ("related_pin", "when"), POWER_TABLES)
            if "related_pin" not in energy.attributes:
                when = energy.attributes.get("when")
                if any(e.when == when for e in pin.internal_power):
                    condition = "without a condition" if when is None else f"when {when}"
                    self.fail(energy.line, f"pin {name} has two internal_power groups {condition}")
                tables = {table: self.one_table(energy, table, power, ROLES["pin_power"][2])
                          for table in POWER_TABLES}
                pin.internal_power.append(PinPower(when=when, **tables))
                continue
            key = (energy.attributes["related_pin"], energy.attributes.get("when"))
            if key in energies:
                self.fail(energy.line, f"pin {name} has two internal_power groups related to {_related(key)}")
            energies[key] = energy

        # Read timing groups; pair each delay arc with the energy group of its related pin and condition
        for arc in group.children("timing"):
            self.only(arc, ("related_pin", "timing_sense", "timing_type", "when", "sdf_cond"),
                      DELAY_TABLES + CONSTRAINT_TABLES)
            key = (self.text(arc, "related_pin"), arc.attributes.get("when"))
            kind = self.text(arc, "timing_type")
            known = ("combinational",) + DELAY_TYPES[1:] + CONSTRAINT_TYPES
            if kind not in known:
                self.fail(arc.lines["timing_type"], f"timing_type {kind!r} is not one of {', '.join(known)}")
            timing_type = None if kind == "combinational" else kind
            if "sdf_cond" in arc.attributes and key[1] is None:
                self.fail(arc.lines["sdf_cond"], f"pin {name} timing related to {key[0]} has sdf_cond without when")
            if timing_type in CONSTRAINT_TYPES:
                if any((t.related_pin, t.when, t.timing_type) == key + (timing_type,) for t in pin.timing):
                    self.fail(arc.line, f"pin {name} has two {kind} timing groups related to {_related(key)}")
                pin.timing.append(self.constraint(arc, name, key, timing_type, lu))
                continue
            for table in CONSTRAINT_TABLES:
                if arc.children(table):
                    self.fail(arc.children(table)[0].line, f"pin {name} {kind} timing related to {key[0]} has {table}")
            sense = self.text(arc, "timing_sense")
            if sense not in SENSES:
                self.fail(arc.lines["timing_sense"], f"timing_sense {sense!r} is not one of {', '.join(SENSES)}")
            if any((t.related_pin, t.when) == key and t.timing_type not in CONSTRAINT_TYPES for t in pin.timing):
                self.fail(arc.line, f"pin {name} has two timing groups related to {_related(key)}")
            if key not in energies:
                self.fail(arc.line, f"pin {name} has no internal_power related to {_related(key)}")
            tables = {table: self.one_table(arc, table, lu, DELAY_VARIABLES) for table in DELAY_TABLES}
            tables.update({table: self.one_table(energies[key], table, power, POWER_VARIABLES)
                           for table in POWER_TABLES})
            pin.timing.append(Timing(related_pin=key[0], sense=sense, when=key[1], timing_type=timing_type,
                                     sdf_cond=arc.attributes.get("sdf_cond"), **tables))
        for key, energy in energies.items():
            if not any((t.related_pin, t.when) == key and t.timing_type not in CONSTRAINT_TYPES for t in pin.timing):
                self.fail(energy.line, f"pin {name} has internal_power but no timing related to {_related(key)}")
        return pin

    def constraint(self, arc, name, key, timing_type, templates):
        """Timing group of a setup, hold or pulse width constraint."""
        if "timing_sense" in arc.attributes:
            self.fail(arc.lines["timing_sense"], f"pin {name} {timing_type} related to {key[0]} has a timing_sense")
        for table in DELAY_TABLES:
            if arc.children(table):
                self.fail(arc.children(table)[0].line, f"pin {name} {timing_type} related to {key[0]} has {table}")
        role = "pulse_width" if timing_type == "min_pulse_width" else "constraint"
        tables = {}
        for table in CONSTRAINT_TABLES:
            found = arc.children(table)
            if len(found) > 1:
                self.fail(found[1].line, f"pin {name} {timing_type} related to {key[0]} has a second {table}")
            if found:
                tables[table] = self.table(found[0], templates, ROLES[role][2])
        if not tables:
            self.fail(arc.line, f"pin {name} {timing_type} related to {key[0]} has neither rise_constraint "
                                f"nor fall_constraint")
        return Timing(related_pin=key[0], sense=None, when=key[1], sdf_cond=arc.attributes.get("sdf_cond"),
                      timing_type=timing_type, **tables)

    def one_table(self, group, name, templates, variables):
        found = group.children(name)
        if len(found) != 1:
            self.fail(group.line, f"{_title(group)} needs exactly one {name}, has {len(found)}")
        return self.table(found[0], templates, variables)


def _related(key):
    related, condition = key
    return related if condition is None else f"{related} when {condition}"


def read(path):
    """Library of a Liberty file that write made."""
    return _Reader(Path(path)).library(_load(path))


# Kit tables

_KIT_CACHE = {}


def _kit(path):
    """Parsed kit file, kept while the file is unchanged."""
    path = Path(path)
    try:
        status = path.stat()
    except FileNotFoundError:
        raise LibertyError(f"{path}: file not found") from None
    key = (str(path.resolve()), status.st_mtime_ns, status.st_size)
    if key not in _KIT_CACHE:
        _KIT_CACHE[key] = _load(path)
    return _KIT_CACHE[key]


def _kit_pin(path, cell, pin):
    library = _kit(path)
    cell_group = library.child("cell", cell)
    if cell_group is None:
        raise LibertyError(f"{path}: no cell {cell}")
    pin_group = cell_group.child("pin", pin)
    if pin_group is None:
        raise LibertyError(f"{path}:{cell_group.line}: cell {cell} has no pin {pin}")
    return library, pin_group


def _kit_templates(library):
    return {g.args[0]: g for g in library.groups
            if g.name in ("lu_table_template", "power_lut_template") and g.args}


def kit_table(path, cell, pin, related_pin, table, when=None, timing_type=None):
    """One table of a kit arc; WHEN picks among conditional arcs of the same pins, TIMING_TYPE among
    constraints (setup_rising, hold_rising, min_pulse_width)."""
    if table not in KIT_TABLES:
        raise LibertyError(f"unknown table {table}; known are {', '.join(KIT_TABLES)}")
    library, pin_group = _kit_pin(path, cell, pin)
    owner = "internal_power" if table in POWER_TABLES else "timing"
    arcs = [g for g in pin_group.children(owner)
            if related_pin in g.attributes.get("related_pin", "").split() and g.children(table)]
    if timing_type is not None:
        arcs = [g for g in arcs if g.attributes.get("timing_type") == timing_type]
    if when is not None:
        arcs = [g for g in arcs if g.attributes.get("when") == when]
    elif len(arcs) > 1:
        plain = [g for g in arcs if "when" not in g.attributes]
        if len(plain) != 1:
            conditions = ", ".join(" ".join(filter(None, (g.attributes.get("timing_type"),
                                                          f"when {g.attributes.get('when', '(none)')}")))
                                   for g in arcs)
            raise LibertyError(f"{path}:{pin_group.line}: cell {cell} pin {pin} has {len(arcs)} {owner} "
                               f"groups with {table} related to {related_pin}; pick one by timing_type or "
                               f"when: {conditions}")
        arcs = plain
    if not arcs:
        condition = f" when {when}" if when is not None else ""
        kind = f" {timing_type}" if timing_type is not None else ""
        raise LibertyError(f"{path}:{pin_group.line}: cell {cell} pin {pin} has no{kind} {table} "
                           f"related to {related_pin}{condition}")
    return _Reader(Path(path)).table(arcs[0].children(table)[0], _kit_templates(library))


def kit_pin_power(path, cell, pin, when=None):
    """Internal energy of a kit input pin with its outputs still, from the group of condition WHEN."""
    library, pin_group = _kit_pin(path, cell, pin)
    groups = [g for g in pin_group.children("internal_power")
              if "related_pin" not in g.attributes and g.attributes.get("when") == when]
    if len(groups) != 1:
        condition = "without a condition" if when is None else f"when {when}"
        raise LibertyError(f"{path}:{pin_group.line}: cell {cell} pin {pin} has {len(groups)} internal_power "
                           f"groups {condition}, not one")
    reader = _Reader(Path(path))
    tables = {name: reader.one_table(groups[0], name, _kit_templates(library), None) for name in POWER_TABLES}
    return PinPower(when=when, **tables)


def kit_pin_groups(path, cell, pin):
    """Every internal_power group of a kit input pin with its outputs still, as PinPower; a scalar table
    becomes a table of one point."""
    library, pin_group = _kit_pin(path, cell, pin)
    reader, templates = _Reader(Path(path)), _kit_templates(library)
    found = []
    for group in pin_group.children("internal_power"):
        if "related_pin" in group.attributes:
            continue
        tables = {}
        for name in POWER_TABLES:
            table = group.children(name)
            if table and table[0].args == ["scalar"]:
                values, line = table[0].complex_attribute("values")
                tables[name] = Table([0.0], None, reader.numbers(values[0], line, "values"))
            else:
                tables[name] = reader.one_table(group, name, templates, None)
        found.append(PinPower(when=group.attributes.get("when"), **tables))
    return found


def kit_pin_capacitance(path, cell, pin):
    """Capacitance of an input pin of a kit cell, pF."""
    _, pin_group = _kit_pin(path, cell, pin)
    return _Reader(Path(path)).number(pin_group, "capacitance")


# Interpolation

def _segment(index, x):
    """Lower grid position and fraction of X along INDEX; the end segments extend outwards."""
    if len(index) == 1:
        return 0, 0, 0.0
    if any(b <= a for a, b in zip(index, index[1:])):
        raise ValueError(f"index {index} does not rise strictly")
    i = min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)
    return i, i + 1, (x - index[i]) / (index[i + 1] - index[i])


def lookup(table, transition, load=None):
    """Bilinear value of TABLE at TRANSITION and LOAD, extrapolated linearly outside the grid.

    A table of index_1 only takes no LOAD.
    """
    if table.index_2 is None:
        if load is not None:
            raise ValueError("a table of index_1 only takes no second value")
        i0, i1, u = _segment(table.index_1, transition)
        return (1 - u) * table.values[i0] + u * table.values[i1]
    i0, i1, u = _segment(table.index_1, transition)
    j0, j1, t = _segment(table.index_2, load)
    v = table.values
    return ((1 - u) * (1 - t) * v[i0][j0] + (1 - u) * t * v[i0][j1]
            + u * (1 - t) * v[i1][j0] + u * t * v[i1][j1])


def inside(table, transition, load=None):
    """Whether TRANSITION and LOAD lie on or inside the grid of TABLE."""
    if table.index_2 is None:
        return table.index_1[0] <= transition <= table.index_1[-1]
    return (table.index_1[0] <= transition <= table.index_1[-1]
            and table.index_2[0] <= load <= table.index_2[-1])
