# SPEF reader

import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
INDEX = re.compile(r"[1-9]\d*")
MAPPED = re.compile(r"\*(\d+)((?::.*)?)")
TOKEN = re.compile(r'\s*(?:(//.*)|("(?:[^"\\]|\\.)*")|((?:\\.|(?!//)[^\s"\\])+))')

DIRECTIONS = ("I", "O", "B")
DELIMITER = ":"

UNITS = {
    "T_UNIT": ("time", {"NS": Fraction(1, 10**9), "PS": Fraction(1, 10**12)}),
    "C_UNIT": ("capacitance", {"PF": Fraction(1, 10**12), "FF": Fraction(1, 10**15)}),
    "R_UNIT": ("resistance", {"OHM": Fraction(1), "KOHM": Fraction(1000)}),
    "L_UNIT": ("inductance", {"HENRY": Fraction(1), "MH": Fraction(1, 10**3), "UH": Fraction(1, 10**6)}),
}
STRINGS = ("SPEF", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DESIGN_FLOW")
CHARACTERS = ("DIVIDER", "DELIMITER", "BUS_DELIMITER")
HEADER = STRINGS + CHARACTERS + tuple(UNITS)
REQUIRED = ("SPEF", "DESIGN") + CHARACTERS + tuple(UNITS)
TOP_LEVEL = HEADER + ("NAME_MAP", "PORTS", "D_NET")
SECTIONS = ("CONN", "CAP", "RES")


class SpefError(ValueError):
    def __init__(self, path, line: int | None, problem: str):
        where = f"{path}:{line}" if line is not None else f"{path}"
        super().__init__(f"{where}: {problem}")
        self.path = Path(path)
        self.line = line


@dataclass(frozen=True)
class Units:
    """The size of one unit of each kind, in seconds, farads, ohms and henries."""

    time: Fraction
    capacitance: Fraction
    resistance: Fraction
    inductance: Fraction


@dataclass(frozen=True)
class Connection:
    """A *CONN entry (kind I for an instance pin, P for a port) or a *PORTS entry (kind P).
    load is in farads and slews (rise, fall) in seconds."""

    kind: str
    pin: str
    direction: str
    line: int
    coordinates: tuple[Fraction, Fraction] | None = None
    load: Fraction | None = None
    slews: tuple[Fraction, Fraction] | None = None
    cell: str | None = None

    @property
    def drives(self) -> bool:
        if self.kind == "I":
            return self.direction in ("O", "B")
        return self.direction in ("I", "B")

    @property
    def sinks(self) -> bool:
        return not self.drives


@dataclass(frozen=True)
class Capacitor:
    """other is None for a capacitor to ground. value is in farads."""

    number: int
    node: str
    other: str | None
    value: Fraction
    line: int


@dataclass(frozen=True)
class Resistor:
    """value is in ohms."""

    number: int
    node: str
    other: str
    value: Fraction
    line: int


@dataclass
class Net:
    """A *D_NET, its total capacitance in farads, connections keyed by pin in *CONN order."""

    name: str
    total: Fraction
    line: int
    connections: dict[str, Connection] = field(default_factory=dict)
    ground_capacitors: list[Capacitor] = field(default_factory=list)
    coupling_capacitors: list[Capacitor] = field(default_factory=list)
    resistors: list[Resistor] = field(default_factory=list)
    end: int | None = None

    def holds(self, node: str) -> bool:
        """Whether node is a pin of the net's *CONN or one of its internal nodes NET:INDEX."""
        return node in self.connections or internal_index(node, self.name) is not None

    @property
    def drivers(self) -> list[Connection]:
        return [connection for connection in self.connections.values() if connection.drives]

    @property
    def sinks(self) -> list[Connection]:
        return [connection for connection in self.connections.values() if connection.sinks]


@dataclass
class Spef:
    """header holds the text of each header line after its keyword. nets are in file order, and
    pins gives the net whose *CONN lists each pin or port."""

    path: Path
    header: dict[str, str]
    design: str
    units: Units
    name_map: dict[int, str]
    ports: dict[str, Connection]
    nets: dict[str, Net]
    pins: dict[str, str]

    def owner(self, node: str) -> str | None:
        """The *D_NET that node belongs to, or None for a node of no net in the file."""
        if node in self.pins:
            return self.pins[node]
        net, index = split_node(node)
        if net in self.nets and index is not None and INDEX.fullmatch(index):
            return net
        return None


def split_node(node: str) -> tuple[str, str | None]:
    """(net or instance, index or pin) at the last delimiter that is not escaped."""
    position = len(node) - 1
    while position > 0:
        if node[position] == DELIMITER:
            escapes = len(node[:position]) - len(node[:position].rstrip("\\"))
            if escapes % 2 == 0:
                return node[:position], node[position + 1:]
        position -= 1
    return node, None


def internal_index(node: str, net: str) -> str | None:
    """The index of node if it is written NET:INDEX for this net, whatever the index."""
    prefix, index = split_node(node)
    if prefix == net and index is not None and index.isdigit():
        return index
    return None


def tokens(text: str) -> list[str] | None:
    """The fields of a line, a quoted string as one field, up to a // comment. None for a
    stray quote or backslash."""
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text[position:].strip():
                return None
            break
        if match.group(1) is not None:
            break
        found.append(match.group(2) or match.group(3))
        position = match.end()
    return found


def quantum(text: str) -> Fraction:
    """One unit in the last digit of a decimal number as written."""
    mantissa, _, exponent = text.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return Fraction(10) ** (int(exponent or 0) - decimals)


def unquoted(text: str) -> str | None:
    if len(text) >= 2 and text[0] == text[-1] == '"':
        return text[1:-1]
    return None


class Reader:
    def __init__(self, path: Path):
        self.path = path
        self.header: dict[str, str] = {}
        self.header_lines: dict[str, int] = {}
        self.units: dict[str, Fraction] = {}
        self.name_map: dict[int, str] = {}
        self.ports: dict[str, Connection] = {}
        self.nets: dict[str, Net] = {}
        self.pins: dict[str, str] = {}
        self.stage = "header"
        self.net: Net | None = None
        self.section: str | None = None
        self.numbers: dict[str, dict[int, int]] = {}
        self.totals: dict[str, str] = {}
        self.line = 0

    def error(self, problem: str, line: int | None = None) -> SpefError:
        return SpefError(self.path, self.line if line is None else line, problem)

    def run(self, lines: list[str]) -> Spef:
        for self.line, text in enumerate(lines, 1):
            fields = tokens(text)
            if fields is None:
                raise self.error(f"unbalanced quote or stray backslash in {text.strip()!r}")
            if not fields:
                continue
            keyword = fields[0].startswith("*") and not fields[0][1:2].isdigit()
            if keyword and not (self.section == "CONN" and fields[0] in ("*P", "*I")):
                self.keyword(fields[0][1:], fields[1:])
            else:
                self.entry(fields)

        # close the file
        self.line = max(len(lines), 1)
        if self.net is not None:
            raise self.error(f"*D_NET {self.net.name} has no *END", self.net.line)
        if self.stage == "header":
            self.finish_header()
        found = Spef(self.path, self.header, self.header["DESIGN"], Units(**self.units), self.name_map,
                     self.ports, self.nets, self.pins)
        self.check_totals(found, self.check_coupling())
        return found

    # keywords

    def keyword(self, name: str, arguments: list[str]) -> None:
        if self.net is not None:
            if name in SECTIONS:
                return self.open_section(name, arguments)
            if name == "END":
                return self.close_net(arguments)
            if name in TOP_LEVEL:
                raise self.error(f"*D_NET {self.net.name} has no *END", self.net.line)
            raise self.error(f"unsupported keyword *{name}")
        if name in HEADER:
            return self.header_line(name, arguments)
        if name in ("NAME_MAP", "PORTS", "D_NET"):
            return self.top_level(name, arguments)
        if name in SECTIONS or name == "END":
            raise self.error(f"*{name} outside a *D_NET")
        if name.endswith("_UNIT"):
            raise self.error(f"unknown unit keyword *{name} (known: {', '.join('*' + unit for unit in UNITS)})")
        raise self.error(f"unsupported keyword *{name}")

    def header_line(self, name: str, arguments: list[str]) -> None:
        if self.stage != "header":
            raise self.error(f"header keyword *{name} after the header")
        if name in self.header:
            raise self.error(f"*{name} is given twice (lines {self.header_lines[name]} and {self.line})")

        # read the value
        if name in STRINGS:
            texts = [unquoted(argument) for argument in arguments]
            count_ok = len(texts) >= 1 if name == "DESIGN_FLOW" else len(texts) == 1
            if not count_ok or None in texts:
                raise self.error(f"*{name} must be followed by a quoted string")
            value = " ".join(texts)
        elif name in CHARACTERS:
            limit = 2 if name == "BUS_DELIMITER" else 1
            if not 1 <= len(arguments) <= limit or any(len(argument) != 1 for argument in arguments):
                wanted = "one or two characters" if limit == 2 else "one character"
                raise self.error(f"*{name} must be followed by {wanted}")
            if name == "DELIMITER" and arguments[0] != DELIMITER:
                raise self.error(f"*DELIMITER {arguments[0]}: only {DELIMITER} is supported")
            value = " ".join(arguments)
        else:
            kind, scales = UNITS[name]
            if len(arguments) != 2:
                raise self.error(f"*{name} must be followed by a number and a unit")
            size = self.number(arguments[0], f"*{name}")
            if size <= 0:
                raise self.error(f"*{name} {arguments[0]}: the unit must be positive")
            if arguments[1] not in scales:
                raise self.error(f"unknown unit {arguments[1]} for *{name} (known: {', '.join(scales)})")
            self.units[kind] = size * scales[arguments[1]]
            value = " ".join(arguments)
        self.header[name] = value
        self.header_lines[name] = self.line

    def finish_header(self) -> None:
        missing = [f"*{name}" for name in REQUIRED if name not in self.header]
        if missing:
            raise self.error(f"the header has no {', '.join(missing)}")

    def top_level(self, name: str, arguments: list[str]) -> None:
        order = ("header", "NAME_MAP", "PORTS", "D_NET")
        if self.stage == "header":
            self.finish_header()
        if name != "D_NET":
            if arguments:
                raise self.error(f"*{name} takes no fields")
            if self.stage == name:
                raise self.error(f"*{name} is given twice")
            if order.index(self.stage) > order.index(name):
                raise self.error(f"*{name} after {'the nets' if self.stage == 'D_NET' else '*' + self.stage}")
            self.stage = name
            return
        self.stage = "D_NET"

        # open a net
        if len(arguments) != 2:
            raise self.error(f"*D_NET takes a net and its total capacitance, not {len(arguments)} fields")
        net = self.name(arguments[0])
        if split_node(net)[1] is not None:
            raise self.error(f"*D_NET {net}: a net name cannot hold the delimiter {DELIMITER}")
        total = self.number(arguments[1], "total capacitance") * self.units["capacitance"]
        if total < 0:
            raise self.error(f"*D_NET {net}: negative total capacitance {arguments[1]}")
        if net in self.nets:
            raise self.error(f"net {net} is named twice, by *D_NET on lines {self.nets[net].line} and {self.line}")
        self.net = Net(net, total, self.line)
        self.totals[net] = arguments[1]
        self.section = None
        self.numbers = {"CAP": {}, "RES": {}}

    def open_section(self, name: str, arguments: list[str]) -> None:
        if arguments:
            raise self.error(f"*{name} takes no fields")
        if self.section is not None and SECTIONS.index(self.section) >= SECTIONS.index(name):
            raise self.error(f"*{name} after *{self.section} in *D_NET {self.net.name}")
        self.section = name

    def close_net(self, arguments: list[str]) -> None:
        if arguments:
            raise self.error("*END takes no fields")
        net = self.net
        net.end = self.line
        self.nets[net.name] = net
        self.net = None
        self.section = None

    # entries

    def entry(self, fields: list[str]) -> None:
        if self.net is not None and self.section == "CONN":
            return self.connection(fields)
        if self.net is not None and self.section in ("CAP", "RES"):
            return self.element(fields)
        if self.net is None and self.stage == "NAME_MAP":
            return self.mapping(fields)
        if self.net is None and self.stage == "PORTS":
            return self.port(fields)
        raise self.error(f"entry outside a section: {' '.join(fields)}")

    def mapping(self, fields: list[str]) -> None:
        if len(fields) != 2:
            raise self.error(f"a *NAME_MAP entry is an index and a name, not {len(fields)} fields")
        match = MAPPED.fullmatch(fields[0])
        if match is None or match.group(2) or not INDEX.fullmatch(match.group(1)):
            raise self.error(f"name-map index {fields[0]} is not * and a positive whole number")
        index = int(match.group(1))
        if index in self.name_map:
            raise self.error(f"name-map index {fields[0]} is given twice")
        if fields[1].startswith("*"):
            raise self.error(f"name-map index {fields[0]} maps to {fields[1]}, which is not a name")
        self.name_map[index] = fields[1]

    def port(self, fields: list[str]) -> None:
        if len(fields) < 2:
            raise self.error("a *PORTS entry needs a port and its direction")
        name = self.name(fields[0])
        if split_node(name)[1] is not None:
            raise self.error(f"port {name} is written as a pin")
        if name in self.ports:
            raise self.error(f"port {name} is listed twice (lines {self.ports[name].line} and {self.line})")
        self.ports[name] = self.attributes("P", name, fields[1], fields[2:])

    def connection(self, fields: list[str]) -> None:
        net = self.net
        if fields[0] not in ("*P", "*I"):
            raise self.error(f"a *CONN entry begins with *P or *I, not {fields[0]}")
        if len(fields) < 3:
            raise self.error(f"{fields[0]} needs a pin and its direction")
        kind = fields[0][1]
        pin = self.name(fields[1])
        connection = self.attributes(kind, pin, fields[2], fields[3:])

        # check the pin against the ports and other nets
        instance, name = split_node(pin)
        if kind == "P":
            if name is not None:
                raise self.error(f"*P {pin} is written as a pin, not a port")
            port = self.ports.get(pin)
            if port is None:
                raise self.error(f"*P {pin} is not listed under *PORTS")
            if port.direction != connection.direction:
                raise self.error(f"port {pin} is direction {port.direction} under *PORTS (line {port.line}) "
                                 f"but {connection.direction} here")
        else:
            if name is None or not instance or not name:
                raise self.error(f"*I {pin} is not written INSTANCE{DELIMITER}PIN")
            if internal_index(pin, net.name) is not None:
                raise self.error(f"*I {pin} is written as an internal node of net {net.name}")
        if pin in net.connections:
            raise self.error(f"pin {pin} is listed twice in the *CONN of net {net.name} "
                             f"(lines {net.connections[pin].line} and {self.line})")
        if pin in self.pins:
            other = self.nets[self.pins[pin]]
            raise self.error(f"pin {pin} is in the *CONN of both net {other.name} (line "
                             f"{other.connections[pin].line}) and net {net.name}")
        net.connections[pin] = connection
        self.pins[pin] = net.name

    def attributes(self, kind: str, pin: str, direction: str, extras: list[str]) -> Connection:
        if direction not in DIRECTIONS:
            raise self.error(f"direction {direction} of {pin} is not I, O or B")
        found: dict[str, object] = {}
        counts = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}
        position = 0
        while position < len(extras):
            key = extras[position]
            count = counts.get(key)
            if count is None:
                raise self.error(f"unknown connection attribute {key} of {pin}")
            if key in found:
                raise self.error(f"{key} is given twice for {pin}")
            values = extras[position + 1:position + 1 + count]
            if len(values) != count or any(value.startswith("*") for value in values):
                raise self.error(f"{key} of {pin} takes {count} value{'s' if count > 1 else ''}")
            if key == "*D":
                found[key] = values[0]
            else:
                numbers = [self.number(value, f"{key} of {pin}") for value in values]
                if key != "*C" and any(number < 0 for number in numbers):
                    raise self.error(f"{key} of {pin} is negative")
                found[key] = numbers
            position += 1 + count
        coordinates = tuple(found["*C"]) if "*C" in found else None
        load = found["*L"][0] * self.units["capacitance"] if "*L" in found else None
        slews = tuple(value * self.units["time"] for value in found["*S"]) if "*S" in found else None
        return Connection(kind, pin, direction, self.line, coordinates, load, slews, found.get("*D"))

    def element(self, fields: list[str]) -> None:
        net = self.net
        section = self.section
        counts = (3, 4) if section == "CAP" else (4,)
        if len(fields) not in counts:
            shape = "ID NODE [OTHER] VALUE" if section == "CAP" else "ID NODE OTHER VALUE"
            raise self.error(f"a *{section} entry is {shape}, not {len(fields)} fields")
        if not INDEX.fullmatch(fields[0]):
            raise self.error(f"*{section} ID {fields[0]} is not a positive whole number")
        number = int(fields[0])
        if number in self.numbers[section]:
            raise self.error(f"*{section} {number} is listed twice in net {net.name} "
                             f"(lines {self.numbers[section][number]} and {self.line})")
        nodes = [self.name(text) for text in fields[1:-1]]
        value = self.number(fields[-1], f"*{section} {number} value")
        for node in nodes:
            index = internal_index(node, net.name)
            if index is not None and not INDEX.fullmatch(index):
                raise self.error(f"*{section} {number}: internal node {node} needs a positive index")
        if len(nodes) == 2 and nodes[0] == nodes[1]:
            raise self.error(f"*{section} {number} joins {nodes[0]} to itself")

        # check the value and where the ends are
        if section == "RES":
            if value <= 0:
                raise self.error(f"*RES {number}: resistance {fields[-1]} must be positive")
            for node in nodes:
                self.local(node, f"*RES {number}")
            net.resistors.append(Resistor(number, nodes[0], nodes[1], value * self.units["resistance"], self.line))
        else:
            if value < 0:
                raise self.error(f"*CAP {number}: negative capacitance {fields[-1]}")
            value = value * self.units["capacitance"]
            if len(nodes) == 1:
                self.local(nodes[0], f"*CAP {number}")
                net.ground_capacitors.append(Capacitor(number, nodes[0], None, value, self.line))
            else:
                if not (net.holds(nodes[0]) or net.holds(nodes[1])):
                    raise self.error(f"*CAP {number}: neither {nodes[0]} nor {nodes[1]} is a node of net {net.name}")
                net.coupling_capacitors.append(Capacitor(number, nodes[0], nodes[1], value, self.line))
        self.numbers[section][number] = self.line

    def local(self, node: str, where: str) -> None:
        net = self.net
        if net.holds(node):
            return
        if split_node(node)[1] is None:
            raise self.error(f"{where}: port {node} is not in the *CONN of net {net.name}")
        raise self.error(f"{where}: pin {node} is not in the *CONN of net {net.name}, "
                         f"nor an internal node {net.name}{DELIMITER}INDEX")

    # names and numbers

    def name(self, text: str) -> str:
        if not text.startswith("*"):
            return text
        match = MAPPED.fullmatch(text)
        if match is None:
            raise self.error(f"{text} is neither a name nor a name-map reference")
        index = int(match.group(1))
        if index not in self.name_map:
            raise self.error(f"unknown *NAME_MAP index *{match.group(1)} in {text}")
        return self.name_map[index] + match.group(2)

    def number(self, text: str, what: str) -> Fraction:
        if not NUMBER.fullmatch(text):
            raise self.error(f"{what}: {text} is not a number")
        return Fraction(text)

    # checks across nets

    def check_coupling(self) -> dict[frozenset, dict[str, list]]:
        """A coupling capacitor can be listed by the nets at both of its ends. Where both list the
        same pair of nodes, their values must agree, because the nodal matrices count it once.
        Returns the value and first line of every pair, by the nets that list it."""
        listed: dict[frozenset, dict[str, list]] = {}
        for net in self.nets.values():
            for capacitor in net.coupling_capacitors:
                pair = frozenset((capacitor.node, capacitor.other))
                entry = listed.setdefault(pair, {}).setdefault(net.name, [Fraction(0), capacitor.line])
                entry[0] += capacitor.value
        unit = self.units["capacitance"]
        for pair, by_net in listed.items():
            if len(by_net) < 2:
                continue
            (first, (first_value, first_line)), (second, (second_value, second_line)) = by_net.items()
            if first_value != second_value:
                ends = " and ".join(sorted(pair))
                raise self.error(f"coupling capacitance between {ends} is {float(first_value / unit):g} in net "
                                 f"{first} (line {first_line}) but {float(second_value / unit):g} in net {second}",
                                 second_line)
        return listed

    def check_totals(self, found: Spef, listed: dict[frozenset, dict[str, list]]) -> None:
        """The total of a *D_NET is its ground capacitance plus every coupling capacitor at one of its
        nodes, counted once whichever net lists it. The total is written rounded, so it must agree
        to half a unit in its last digit."""
        expected = {name: sum((capacitor.value for capacitor in net.ground_capacitors), Fraction(0))
                    for name, net in self.nets.items()}
        for pair, by_net in listed.items():
            value = next(iter(by_net.values()))[0]
            for name in {found.owner(node) for node in pair} - {None}:
                expected[name] += value
        unit = self.units["capacitance"]
        for name, net in self.nets.items():
            text = self.totals[name]
            if abs(net.total - expected[name]) > quantum(text) / 2 * unit:
                raise self.error(f"*D_NET {name}: total capacitance {text} differs from the "
                                 f"{float(expected[name] / unit):g} that its capacitors add up to", net.line)


def read(path) -> Spef:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) and error.strerror else str(error)
        raise SpefError(path, None, f"cannot be read ({reason})") from error
    return Reader(path).run(text.splitlines())
