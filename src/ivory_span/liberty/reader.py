# Liberty reader

import math
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from . import model
from .writer import GENERATED

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
GROUP_EDGE = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|(?://|#)[^\n]*|(\w+)\s*\(([^()]*)\)\s*\{|\}', re.S)

LIBRARY_ATTRIBUTES = ("delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                      "pulling_resistance_unit", "capacitive_load_unit", *model.THRESHOLDS,
                      "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
                      "default_operating_conditions", "voltage_map")
PIN_NUMBERS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance")
PIN_ATTRIBUTES = ("direction", "function", "related_power_pin", "related_ground_pin", *PIN_NUMBERS)
TIMING_ATTRIBUTES = ("related_pin", "timing_type", "timing_sense", "when", "sdf_cond")
POWER_ATTRIBUTES = ("related_pin", "when")
TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")


class LibertyError(ValueError):
    pass


class Scope:
    """A parsed group, checked against the attributes and groups it may hold, and named in messages by where."""

    def __init__(self, path: str, group: Group, where: str, attributes: tuple[str, ...],
                 groups: tuple[str, ...] = ()):
        self.path = path
        self.group = group
        self.where = where
        if group.defines:
            raise self.error("define statements are not allowed")
        for attribute in group.attributes:
            if attribute.name not in attributes:
                raise self.error(f"unknown attribute {attribute.name}")
        for inner in group.groups:
            if inner.group_name not in groups:
                raise self.error(f"unknown group {inner.group_name}")

    def error(self, problem: str) -> LibertyError:
        return LibertyError(f"{self.path}: {self.where}: {problem}")

    def value(self, name: str, required: bool = True):
        found = self.group.get_attributes(name)
        if len(found) > 1:
            raise self.error(f"{name} is given {len(found)} times")
        if not found:
            if required:
                raise self.error(f"{name} is missing")
            return None
        return found[0]

    def as_text(self, name: str, found) -> str:
        if isinstance(found, EscapedString):
            found = found.value
        if found == "":
            raise self.error(f"{name} is empty")
        if not isinstance(found, str):
            raise self.error(f"{name} is not a name or a string ({found!r})")
        return found

    def as_number(self, name: str, found) -> float:
        if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
            raise self.error(f"{name} is not a number ({found})")
        return float(found)

    def text(self, name: str, required: bool = True) -> str | None:
        found = self.value(name, required)
        return None if found is None else self.as_text(name, found)

    def number(self, name: str, required: bool = True) -> float | None:
        found = self.value(name, required)
        return None if found is None else self.as_number(name, found)

    def numbers(self, name: str, text: str) -> list[float]:
        numbers = []
        for item in text.split(","):
            if not NUMBER.fullmatch(item.strip()) or not math.isfinite(float(item)):
                raise self.error(f"{name} holds {item.strip()!r}, which is not a number")
            numbers.append(float(item))
        return numbers

    def index(self, name: str) -> list[float]:
        found = self.value(name)
        if not isinstance(found, list) or len(found) != 1 or not isinstance(found[0], EscapedString):
            raise self.error(f"{name} is not a single quoted list")
        numbers = self.numbers(name, found[0].value)
        if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
            raise self.error(f"{name} is not in ascending order")
        return numbers

    def groups(self, name: str) -> list[Group]:
        return self.group.get_groups(name)

    def name_of(self, inner: Group) -> str:
        if len(inner.args) != 1:
            raise self.error(f"a {inner.group_name} group has {len(inner.args)} names, not one")
        return self.as_text(f"{inner.group_name} name", inner.args[0])

    def unnamed(self, inner: Group):
        if inner.args:
            raise self.error(f"a {inner.group_name} group is named, but takes no name")

    def unique(self, kind: str, names: list[str]):
        seen = set()
        for name in names:
            if name in seen:
                raise self.error(f"{kind} {name} is given twice")
            seen.add(name)


def open_group(text: str) -> str:
    """Names the groups still open at the end of text in the form that Scope.where takes."""
    stack: list[tuple[str, dict[str, int]]] = []
    for match in GROUP_EDGE.finditer(text):
        kind, name = match.group(1), match.group(2)
        if match.group(0) == "}":
            if stack:
                stack.pop()
        elif kind:
            counts = stack[-1][1] if stack else {}
            counts[kind] = counts.get(kind, 0) + 1
            name = name.strip().strip('"')
            if kind in model.TIMING_TABLES:
                label = kind
            elif name:
                label = f"{kind} {name}"
            else:
                label = f"{kind} {counts[kind]}"
            stack.append((label, {}))
    labels = [label for label, _ in stack]
    return " ".join(labels[1:] or labels) or "library"


def syntax_error(path: str, text: str, error: Exception) -> LibertyError:
    line = getattr(error, "line_num", None)
    if line is None:
        return LibertyError(f"{path}: library: Liberty syntax error ({error})")

    # Turn the parser's line and column into an offset
    offset = sum(len(row) + 1 for row in text.split("\n")[:line]) + error.char_num
    return LibertyError(f"{path}: {open_group(text[:offset])}: Liberty syntax error at line {line + 1} "
                        f"({error.e!r})")


def table(timing: Scope, group: Group, templates: dict[str, model.TableTemplate]) -> model.Table:
    template_name = timing.name_of(group)
    scope = Scope(timing.path, group, f"{timing.where} {group.group_name}", ("index_1", "index_2", "values"))
    if template_name not in templates:
        raise scope.error(f"template {template_name} is not defined in the library")

    # Check the indexes against the template, which has one axis or two
    template = templates[template_name]
    index_1 = scope.index("index_1")
    two_axes = bool(template.variable_2)
    if two_axes:
        index_2 = scope.index("index_2")
    elif scope.value("index_2", required=False) is not None:
        raise scope.error(f"index_2 is given, but template {template_name} has one axis")
    else:
        index_2 = []
    for name, index, points in (("index_1", index_1, template.index_1), ("index_2", index_2, template.index_2)):
        if len(index) != len(points):
            raise scope.error(f"{name} has {len(index)} points, template {template_name} has {len(points)}")

    # Read one row of values for each index_1 point, or one row along index_1
    rows = scope.value("values")
    if not isinstance(rows, list) or not all(isinstance(row, EscapedString) for row in rows):
        raise scope.error("values is not a list of quoted rows")
    count, width = (len(index_1), len(index_2)) if two_axes else (1, len(index_1))
    if len(rows) != count:
        raise scope.error(f"{len(rows)} rows, {'index_1 has' if two_axes else 'a table of one axis has'} {count}")
    values = []
    for number, row in enumerate(rows, start=1):
        numbers = scope.numbers(f"values row {number}", row.value)
        if len(numbers) != width:
            raise scope.error(f"row {number} has {len(numbers)} values, {'index_2' if two_axes else 'index_1'} "
                              f"has {width}")
        values.append(numbers)
    return model.Table(template_name, index_1, index_2, values)


def group_tables(scope: Scope, group: Group, templates: dict[str, model.TableTemplate],
                 names: tuple[str, ...]) -> dict[str, model.Table]:
    """The tables of a timing or internal_power group in file order, each named once and
    none of names missing."""
    tables = {}
    for inner in group.groups:
        if inner.group_name in tables:
            raise scope.error(f"{inner.group_name} is given twice")
        tables[inner.group_name] = table(scope, inner, templates)
    for name in names:
        if name not in tables:
            raise scope.error(f"{name} is missing")
    return tables


def timing(pin: Scope, group: Group, number: int, templates: dict[str, model.TableTemplate]) -> model.Timing:
    pin.unnamed(group)
    scope = Scope(pin.path, group, f"{pin.where} timing {number}", TIMING_ATTRIBUTES, model.TIMING_TABLES)
    tables = group_tables(scope, group, templates, model.TIMING_TABLES)
    return model.Timing(scope.text("related_pin"), scope.text("timing_sense"), tables,
                        timing_type=scope.text("timing_type"), when=scope.text("when", required=False) or "",
                        sdf_cond=scope.text("sdf_cond", required=False) or "")


def internal_power(pin: Scope, group: Group, number: int,
                   templates: dict[str, model.TableTemplate]) -> model.InternalPower:
    pin.unnamed(group)
    scope = Scope(pin.path, group, f"{pin.where} internal_power {number}", POWER_ATTRIBUTES, model.POWER_TABLES)
    tables = group_tables(scope, group, templates, model.POWER_TABLES)
    return model.InternalPower(tables, related_pin=scope.text("related_pin", required=False) or "",
                               when=scope.text("when", required=False) or "")


def pin(cell: Scope, group: Group, templates: dict[str, model.TableTemplate]) -> model.Pin:
    name = cell.name_of(group)
    scope = Scope(cell.path, group, f"{cell.where} pin {name}", PIN_ATTRIBUTES, ("timing", "internal_power"))
    result = model.Pin(name, scope.text("direction"), scope.text("related_power_pin"),
                       scope.text("related_ground_pin"), function=scope.text("function", required=False),
                       **{attribute: scope.number(attribute, required=False) for attribute in PIN_NUMBERS})
    result.timings = [timing(scope, inner, number, templates)
                      for number, inner in enumerate(scope.groups("timing"), start=1)]
    result.internal_powers = [internal_power(scope, inner, number, templates)
                              for number, inner in enumerate(scope.groups("internal_power"), start=1)]
    return result


def cell(library: Scope, group: Group, templates: dict[str, model.TableTemplate]) -> model.Cell:
    name = library.name_of(group)
    scope = Scope(library.path, group, f"cell {name}", ("area", "cell_leakage_power"),
                  ("leakage_power", "pg_pin", "pin"))
    result = model.Cell(name, scope.number("area"), scope.number("cell_leakage_power"))

    # Read leakage states
    for number, inner in enumerate(scope.groups("leakage_power"), start=1):
        scope.unnamed(inner)
        leakage = Scope(scope.path, inner, f"{scope.where} leakage_power {number}", ("when", "value"))
        result.leakage_power.append(model.LeakagePower(leakage.text("when"), leakage.number("value")))

    # Read supply pins
    for inner in scope.groups("pg_pin"):
        pg_name = scope.name_of(inner)
        pg_pin = Scope(scope.path, inner, f"{scope.where} pg_pin {pg_name}", ("pg_type", "voltage_name"))
        result.pg_pins.append(model.PgPin(pg_name, pg_pin.text("pg_type"), pg_pin.text("voltage_name")))
    scope.unique("pg_pin", [pg_pin.name for pg_pin in result.pg_pins])

    # Read signal pins
    result.pins = [pin(scope, inner, templates) for inner in scope.groups("pin")]
    scope.unique("pin", [found.name for found in result.pins])
    return result


def operating_conditions(library: Scope) -> model.OperatingConditions:
    found = library.groups("operating_conditions")
    if len(found) != 1:
        raise library.error(f"holds {len(found)} operating_conditions groups, not one")
    name = library.name_of(found[0])
    scope = Scope(library.path, found[0], f"operating_conditions {name}", ("process", "temperature", "voltage"))
    return model.OperatingConditions(name, scope.number("process"), scope.number("temperature"),
                                     scope.number("voltage"))


def template(library: Scope, group: Group) -> model.TableTemplate:
    """A template of two axes, or of one where it has neither variable_2 nor index_2."""
    name = library.name_of(group)
    kind = group.group_name
    scope = Scope(library.path, group, f"{kind} {name}", ("variable_1", "variable_2", "index_1", "index_2"))
    variable_2 = scope.text("variable_2", required=False)
    if variable_2 is None:
        if scope.value("index_2", required=False) is not None:
            raise scope.error("index_2 is given without variable_2")
        return model.TableTemplate(name, scope.text("variable_1"), "", scope.index("index_1"), [], kind)
    return model.TableTemplate(name, scope.text("variable_1"), variable_2, scope.index("index_1"),
                               scope.index("index_2"), kind)


def library_of(path: str, group: Group) -> model.Library:
    if group.group_name != "library" or len(group.args) != 1:
        raise LibertyError(f"{path}: {group.group_name}: the top group is not a library with one name")
    scope = Scope(path, group, f"library {group.args[0]}", LIBRARY_ATTRIBUTES,
                  ("operating_conditions", *TEMPLATE_KINDS, "cell"))

    # Read the header
    conditions = operating_conditions(scope)
    default = scope.text("default_operating_conditions")
    if default != conditions.name:
        raise scope.error(f"default_operating_conditions {default} does not name the operating_conditions "
                          f"group {conditions.name}")
    load = scope.value("capacitive_load_unit")
    if not isinstance(load, list) or len(load) != 2:
        raise scope.error(f"capacitive_load_unit is not (number, unit): {load}")
    voltage_map = []
    for entry in scope.group.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise scope.error(f"voltage_map is not (pin, voltage): {entry}")
        voltage_map.append((scope.as_text("voltage_map", entry[0]), scope.as_number("voltage_map", entry[1])))
    library = model.Library(
        name=scope.as_text("library name", group.args[0]),
        time_unit=scope.text("time_unit"),
        voltage_unit=scope.text("voltage_unit"),
        current_unit=scope.text("current_unit"),
        leakage_power_unit=scope.text("leakage_power_unit"),
        pulling_resistance_unit=scope.text("pulling_resistance_unit", required=False),
        capacitive_load_unit=(scope.as_number("capacitive_load_unit", load[0]),
                              scope.as_text("capacitive_load_unit", load[1])),
        thresholds={name: scope.number(name) for name in model.THRESHOLDS},
        slew_derate_from_library=scope.number("slew_derate_from_library"),
        nom_process=scope.number("nom_process"),
        nom_temperature=scope.number("nom_temperature"),
        nom_voltage=scope.number("nom_voltage"),
        operating_conditions=conditions,
        voltage_map=voltage_map,
        delay_model=scope.text("delay_model"))

    # Read templates of both kinds in file order, before the cells whose tables name them
    library.templates = [template(scope, inner) for inner in group.groups if inner.group_name in TEMPLATE_KINDS]
    scope.unique("table template", [found.name for found in library.templates])
    templates = {found.name: found for found in library.templates}
    library.cells = [cell(scope, inner, templates) for inner in scope.groups("cell")]
    scope.unique("cell", [found.name for found in library.cells])
    return library


def read_library(path: str | Path) -> model.Library:
    """Reads a fragment or merged library that the writer produced, and rejects anything else."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None
    if not text.startswith(GENERATED + "\n"):
        raise LibertyError(f"{path}: not written by ivory-span, since its first line is not {GENERATED}")
    try:
        group = parse_liberty(text)
    except Exception as error:
        raise syntax_error(str(path), text, error) from None
    return library_of(str(path), group)
