"""Shipped Liberty header reader"""

from __future__ import annotations

import functools
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, WithUnit

_PREFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

_THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
_NOMINALS = ("nom_voltage", "nom_temperature", "nom_process")
_UNITS = {
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "leakage_power_unit": "W",
}

_TRANSITION = "input_net_transition"
_LOAD = "total_output_net_capacitance"

# Strings and comments are matched whole so that braces inside them are not counted
_LIBERTY_TOKEN = re.compile(
    r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|//[^\n]*|[{}]|\bcell\s*\(\s*"?([^"()\s]*)"?\s*\)',
    re.DOTALL,
)


class HeaderError(ValueError):
    def __init__(self, path: str | Path, attribute: str, problem: str):
        super().__init__(f"{path}: {attribute}: {problem}")
        self.path = Path(path)
        self.attribute = attribute


def unit_scale(unit: str, base: str) -> float:
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)\s*", unit)
    if not match:
        raise ValueError(f"cannot read unit {unit!r}")
    number, symbol = match.groups()
    if not symbol.lower().endswith(base.lower()):
        raise ValueError(f"unit {unit!r} is not in {base}")
    prefix = symbol[: len(symbol) - len(base)]
    if prefix not in _PREFIXES:
        raise ValueError(f"unit {unit!r} has an unknown prefix {prefix!r}")
    scale = float(number) * _PREFIXES[prefix]
    if scale <= 0:
        raise ValueError(f"unit {unit!r} is not positive")
    return scale


@dataclass(frozen=True)
class Header:
    path: Path
    library: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str | None
    capacitive_load_unit: tuple[float, str]
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    default_max_transition: float | None = None

    @property
    def _farad_scale(self) -> float:
        number, unit = self.capacitive_load_unit
        return number * unit_scale(f"1{unit}", "f")

    def seconds(self, value) -> float:
        return float(value) * unit_scale(self.time_unit, "s")

    def farads(self, value) -> float:
        return float(value) * self._farad_scale

    def watts(self, value) -> float:
        return float(value) * unit_scale(self.leakage_power_unit, "W")

    def amps(self, value) -> float:
        return float(value) * unit_scale(self.current_unit, "A")

    def to_time_unit(self, seconds) -> float:
        return float(seconds) / unit_scale(self.time_unit, "s")

    def to_cap_unit(self, farads) -> float:
        return float(farads) / self._farad_scale

    def to_leakage_unit(self, watts) -> float:
        return float(watts) / unit_scale(self.leakage_power_unit, "W")

    @property
    def energy_scale(self) -> float:
        """Joules in the unit of internal_power tables. Liberty gives that unit no attribute of
        its own. It is capacitive_load_unit times voltage_unit squared, which is 1 pF x (1 V)^2 =
        1 pJ in both kits and is the scale that OpenSTA reads the tables with."""
        volts = unit_scale(self.voltage_unit, "V")
        return self._farad_scale * volts * volts

    def to_energy_unit(self, joules) -> float:
        return float(joules) / self.energy_scale


@dataclass(frozen=True)
class TableGrid:
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]


@dataclass(frozen=True)
class _Layout:
    text: str
    header_end: int
    cells: dict[str, tuple[int, int]]


@functools.lru_cache(maxsize=None)
def _layout(path: str) -> _Layout:
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as exc:
        raise HeaderError(path, "file", f"cannot read ({exc.strerror or exc})") from exc

    # Find each cell group at library level by brace matching
    depth = 0
    header_end = None
    cells: dict[str, tuple[int, int]] = {}
    name = None
    start = 0
    for match in _LIBERTY_TOKEN.finditer(text):
        token = match.group(0)
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth < 0:
                raise HeaderError(path, "braces", f"unmatched '}}' at offset {match.start()}")
            if depth == 1 and name is not None:
                cells.setdefault(name, (start, match.end()))
                name = None
        elif token.startswith("cell") and depth == 1:
            name = match.group(1)
            start = match.start()
            if header_end is None:
                header_end = start
    if depth != 0:
        raise HeaderError(path, "braces", f"{depth} group(s) left open at end of file")
    if header_end is None:
        header_end = len(text)
    return _Layout(text, header_end, cells)


def _parse(path: str, text: str, what: str) -> Group:
    try:
        return parse_liberty(text)
    except Exception as exc:
        raise HeaderError(path, what, f"Liberty syntax error ({exc})") from None


@functools.lru_cache(maxsize=None)
def _library_group(path: str) -> Group:
    layout = _layout(path)
    text = layout.text[: layout.header_end]
    if layout.header_end < len(layout.text):
        text += "\n}\n"
    library = _parse(path, text, "library header")
    if library.group_name != "library":
        raise HeaderError(path, "library", f"top group is {library.group_name!r}, not library")
    return library


def _single(path: str, group: Group, attribute: str):
    values = group.get_attributes(attribute)
    if not values:
        raise HeaderError(path, attribute, "missing")
    if len(values) > 1:
        raise HeaderError(path, attribute, f"given {len(values)} times")
    return values[0]


def _number(path: str, value, attribute: str) -> float:
    if isinstance(value, bool):
        raise HeaderError(path, attribute, f"not a number: {value!r}")
    if isinstance(value, (int, float)):
        return float(value)
    text = value.value if isinstance(value, EscapedString) else value
    try:
        return float(str(text))
    except ValueError:
        raise HeaderError(path, attribute, f"not a number: {text!r}") from None


def _text(value) -> str:
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def _unit(path: str, library: Group, attribute: str, base: str) -> str:
    value = _single(path, library, attribute)
    if isinstance(value, (int, float)):
        raise HeaderError(path, attribute, f"{value!r} has no unit")
    unit = _text(value).strip()
    try:
        unit_scale(unit, base)
    except ValueError as exc:
        raise HeaderError(path, attribute, str(exc)) from None
    return unit


def _capacitive_load_unit(path: str, library: Group) -> tuple[float, str]:
    attribute = "capacitive_load_unit"
    value = _single(path, library, attribute)
    if not isinstance(value, list) or len(value) != 2:
        raise HeaderError(path, attribute, f"expected (number, unit), got {value!r}")
    number = _number(path, value[0], attribute)
    unit = _text(value[1]).strip().lower()
    try:
        unit_scale(f"{number!r}{unit}", "f")
    except ValueError as exc:
        raise HeaderError(path, attribute, str(exc)) from None
    return number, unit


def _read_header(path: str) -> Header:
    library = _library_group(path)
    if not library.args:
        raise HeaderError(path, "library", "no library name")

    # Read units, thresholds and nominal conditions
    units = {name: _unit(path, library, name, base) for name, base in _UNITS.items()}
    numbers = {name: _number(path, _single(path, library, name), name) for name in _THRESHOLDS + _NOMINALS}
    for name in _THRESHOLDS:
        if not 0.0 <= numbers[name] <= 100.0:
            raise HeaderError(path, name, f"{numbers[name]:g} is outside 0 to 100 percent")

    # Take the optional attributes when given
    pulling = None
    if library.get_attributes("pulling_resistance_unit"):
        pulling = _unit(path, library, "pulling_resistance_unit", "ohm")
    derate = 1.0
    if library.get_attributes("slew_derate_from_library"):
        derate = _number(path, _single(path, library, "slew_derate_from_library"), "slew_derate_from_library")
        if not 0.0 < derate <= 1.0:
            raise HeaderError(path, "slew_derate_from_library", f"{derate:g} is outside (0, 1]")

    # Only a reduced-supply corner needs the kit's last slew
    last_slew = None
    if library.get_attributes("default_max_transition"):
        last_slew = _number(path, _single(path, library, "default_max_transition"), "default_max_transition")
        if not last_slew > 0:
            raise HeaderError(path, "default_max_transition", f"{last_slew:g} is not positive")

    return Header(
        path=Path(path),
        default_max_transition=last_slew,
        library=_text(library.args[0]),
        pulling_resistance_unit=pulling,
        capacitive_load_unit=_capacitive_load_unit(path, library),
        slew_derate_from_library=derate,
        **units,
        **numbers,
    )


@functools.lru_cache(maxsize=None)
def _cached_header(path: str) -> Header:
    return _read_header(path)


def read_header(path: str | Path) -> Header:
    return _cached_header(str(Path(path).absolute()))


def _index(path: str, group: Group, attribute: str, where: str) -> tuple[float, ...] | None:
    values = group.get_attributes(attribute)
    if not values:
        return None
    value = values[0]
    strings = value if isinstance(value, list) else [value]
    text = ",".join(_text(item) for item in strings).replace("\\\n", "")
    try:
        numbers = tuple(float(item) for item in text.split(",") if item.strip())
    except ValueError:
        raise HeaderError(path, f"{where} {attribute}", f"garbled index {text!r}") from None
    if not numbers:
        raise HeaderError(path, f"{where} {attribute}", "empty index")
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise HeaderError(path, f"{where} {attribute}", f"index is not ascending: {text!r}")
    return numbers


def _grid(path: str, library: Group, table: Group, where: str) -> TableGrid:
    if not table.args:
        raise HeaderError(path, where, "table names no template")
    template_name = _text(table.args[0])
    templates = library.get_groups("lu_table_template", template_name)
    if not templates:
        raise HeaderError(path, where, f"no lu_table_template {template_name!r}")
    template = templates[0]
    variables = tuple(_text(template.get(f"variable_{n}")) for n in (1, 2))

    # Take indexes from the table, falling back to the template's own
    indexes = []
    for n in (1, 2):
        index = _index(path, table, f"index_{n}", where)
        if index is None:
            index = _index(path, template, f"index_{n}", f"lu_table_template {template_name}")
        if index is None:
            raise HeaderError(path, f"{where} index_{n}", f"missing in table and template {template_name!r}")
        indexes.append(index)

    # Put the transition index first, whichever order the template uses
    if variables == (_TRANSITION, _LOAD):
        return TableGrid(indexes[0], indexes[1])
    if variables == (_LOAD, _TRANSITION):
        return TableGrid(indexes[1], indexes[0])
    raise HeaderError(path, f"lu_table_template {template_name}", f"variables {variables} are not transition and load")


def _read_grids(path: str, cell: str) -> dict[tuple[str, str], TableGrid]:
    layout = _layout(path)
    if cell not in layout.cells:
        raise HeaderError(path, f"cell {cell}", "absent")
    library = _library_group(path)

    # Parse the cell's own text inside a stand-in library
    start, end = layout.cells[cell]
    wrapped = _parse(path, "library (slice) {\n" + layout.text[start:end] + "\n}\n", f"cell {cell}")
    groups = wrapped.get_groups("cell")
    if len(groups) != 1:
        raise HeaderError(path, f"cell {cell}", "slice holds no single cell group")

    # Pick the first cell_rise, else cell_fall, of every arc
    keys: list[tuple[str, str]] = []
    rises: dict[tuple[str, str], TableGrid] = {}
    falls: dict[tuple[str, str], TableGrid] = {}
    for pin in groups[0].get_groups("pin"):
        for pin_name in (_text(arg) for arg in pin.args):
            for timing in pin.get_groups("timing"):
                related = timing.get_attributes("related_pin")
                if not related:
                    raise HeaderError(path, f"cell {cell} pin {pin_name} related_pin", "missing in a timing group")
                for related_pin in _text(related[0]).split():
                    key = (pin_name, related_pin)
                    if key not in keys:
                        keys.append(key)
                    where = f"cell {cell} pin {pin_name} related_pin {related_pin}"
                    for kind, found in (("cell_rise", rises), ("cell_fall", falls)):
                        tables = timing.get_groups(kind)
                        if tables and key not in found:
                            found[key] = _grid(path, library, tables[0], f"{where} {kind}")

    return {key: rises.get(key) or falls[key] for key in keys if key in rises or key in falls}


@functools.lru_cache(maxsize=None)
def _cached_grids(path: str, cell: str) -> dict[tuple[str, str], TableGrid]:
    return _read_grids(path, cell)


def read_grids(path: str | Path, cell: str) -> dict[tuple[str, str], TableGrid]:
    return dict(_cached_grids(str(Path(path).absolute()), cell))
