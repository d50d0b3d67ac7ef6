"""Cell netlist reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
RAILS = ("VDD", "VSS")
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: int
    l: int
    line: int


@dataclass
class Cell:
    name: str
    path: Path
    ports: list
    directions: dict
    devices: list = field(default_factory=list)

    @property
    def inputs(self):
        return [p for p in self.ports if self.directions.get(p) == "I"]

    @property
    def outputs(self):
        return [p for p in self.ports if self.directions.get(p) == "O"]

    @property
    def signal_ports(self):
        return [p for p in self.ports if p not in RAILS]


def _logical_lines(text):
    """Join continuation lines; yield (first line number, text)."""
    current, start = None, 0
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if current is None:
                yield number, raw
            else:
                current += " " + raw[1:]
            continue
        if current is not None:
            yield start, current
        current, start = raw, number
    if current is not None:
        yield start, current


def _length_nm(text, path, line, what):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unpm]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{path}:{line}: cannot read {what} '{text}'")
    return int(round(float(match.group(1)) * SCALE[match.group(2)] * 1000))


def read_cell(path):
    """Read cells/NAME.cdl into a Cell, or stop naming the file and line."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: file not found")
    text = path.read_text()

    netlist = kdb.Netlist()
    try:
        netlist.read(str(path), kdb.NetlistSpiceReader())
    except RuntimeError as error:
        message = str(error).split(" in Netlist.read")[0]
        found = re.search(r"line (\d+)", message)
        line = found.group(1) if found else "?"
        raise NetlistError(f"{path}:{line}: {message}") from None

    # Index the text for messages with line numbers
    subckt_line, pininfo_line, ports, directions, device_lines = None, None, [], {}, {}
    for number, line in _logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            if subckt_line is not None:
                raise NetlistError(f"{path}:{number}: more than one .SUBCKT")
            # The SPICE reader makes names upper case
            subckt_line, ports = number, [w.upper() for w in words[2:]]
        elif head == "*.PININFO":
            pininfo_line = number
            for item in words[1:]:
                pin, _, direction = item.partition(":")
                directions[pin.upper()] = direction.upper()
        elif head[0] == "M":
            device_lines[head[1:]] = (number, words)
    if subckt_line is None:
        raise NetlistError(f"{path}:1: no .SUBCKT")

    circuits = list(netlist.each_circuit())
    circuit = circuits[0]
    name = circuit.name.lower()
    if name != path.stem:
        raise NetlistError(f"{path}:{subckt_line}: subcircuit {name} does not match the file name")

    # Check ports
    for rail in RAILS:
        if rail not in ports:
            raise NetlistError(f"{path}:{subckt_line}: missing port {rail}")
    for pin in directions:
        if pin not in ports:
            raise NetlistError(f"{path}:{pininfo_line}: missing port {pin} (named in *.PININFO)")
    for port in ports:
        if port not in RAILS and directions.get(port) not in ("I", "O"):
            raise NetlistError(f"{path}:{subckt_line}: port {port} has no direction in *.PININFO")

    cell = Cell(name, path, ports, directions)
    for device in circuit.each_device():
        number, words = device_lines.get(device.name, (subckt_line, []))
        if len(words) < 6:
            raise NetlistError(f"{path}:{number}: device M{device.name} is not a MOS line")
        model = words[5].lower()
        if model not in MODELS:
            raise NetlistError(f"{path}:{number}: unknown device model {words[5]}")
        params = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if equals:
                params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{path}:{number}: device {words[0]} has no {key.upper()}")
        for key in ("m", "ng"):
            if key in params and params[key] not in ("1",):
                raise NetlistError(f"{path}:{number}: device {words[0]} has {key}={params[key]}; draw each device once")
        for key in ("w", "l"):
            if _length_nm(params[key], path, number, key.upper()) % 5:
                raise NetlistError(f"{path}:{number}: device {words[0]} has {key.upper()} off the 5 nm grid")
        device_class = device.device_class()
        nets = {t.name: device.net_for_terminal(t.id()).name for t in device_class.terminal_definitions()}
        cell.devices.append(Device(
            name=words[0], kind=MODELS[model], model=model,
            drain=nets["D"], gate=nets["G"], source=nets["S"], bulk=nets["B"],
            w=_length_nm(params["w"], path, number, "W"),
            l=_length_nm(params["l"], path, number, "L"),
            line=number))
        expected = "VSS" if MODELS[model] == "n" else "VDD"
        if nets["B"] != expected:
            raise NetlistError(f"{path}:{number}: device {words[0]} bulk is {nets['B']}, not {expected}")
    if not cell.devices:
        raise NetlistError(f"{path}:{subckt_line}: no devices")
    return cell
