# Datasheet inputs

import csv
import io
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..liberty import model
from ..report import ReferenceCountError, corner_reference

REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
ARC = re.compile(r"^(?P<related_pin>[^-@/]+)-(?P<output>[^-@/]+)(?:@(?P<when>.+))?$")
SIGNOFF_ITEM = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<arc>[^/]+)/"
                          r"(?P<edge>rise|fall)(?:/(?P<place>[^/]+))?$")
HELDOUT_KEYS = ("percent", "picoseconds", "points", "errors", "worst", "written")
ERROR_NUMBERS = ("slew", "load", "simulated", "interpolated", "percent")
DEFAULT_GROUP = "default"
PERCENT_TOLERANCE = 1e-9


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    """An arc as signoff names it, A-Y for the default group and A-Y@WHEN for a conditional one."""
    related_pin: str
    output: str
    when: str

    @property
    def label(self) -> str:
        return f"{self.related_pin} to {self.output}" + (f" when {self.when}" if self.when else "")


@dataclass(frozen=True)
class KitValue:
    """One table point of ours beside the kit's table at the same point, both in ps."""
    cell: str
    arc: Arc
    table: str
    index: tuple[int, int]
    own: float
    kit: float
    where: str


@dataclass(frozen=True)
class SignoffValue:
    """Signoff's ngspice run at one point of a table, in ps. ngspice gives the range over the
    side states of the arc, and one value twice for a single state."""
    cell: str
    arc: Arc
    table: str
    table_ps: float
    ngspice_ps: tuple[float, float]
    place: str
    where: str


@dataclass(frozen=True)
class HeldOutValue:
    """One table's value at one held-out point, in library units."""
    table: str
    slew: float
    load: float
    simulated: float
    interpolated: float

    @property
    def group(self) -> str:
        return self.table.rpartition("/")[0]

    @property
    def when(self) -> str:
        return "" if self.group == DEFAULT_GROUP else self.group


@dataclass(frozen=True)
class HeldOut:
    percent: float
    picoseconds: float
    points: tuple[tuple[float, float], ...]
    errors: tuple[HeldOutValue, ...]
    worst: HeldOutValue
    worst_ratio: float
    written: bool


@dataclass(frozen=True)
class SummaryArc:
    related_pin: str
    output: str
    heldout: HeldOut


@dataclass(frozen=True)
class Summary:
    path: Path
    cell: str
    time_unit: str
    capacitive_load_unit: tuple[float, str]
    arcs: tuple[SummaryArc, ...]


def read_text(path: Path, what: str) -> str:
    if not path.is_file():
        raise DatasheetError(f"{path}: no {what}")
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the {what} ({getattr(error, 'strerror', None) or error})") from None


def finite(text: str, name: str, where: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {name} {text!r} is not finite")
    return value


def finite_value(value, name: str, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {name} {value!r} is not a finite number")
    return float(value)


def number_of(record: dict, key: str, where: str) -> float:
    return finite_value(record.get(key), key, where)


def parse_arc(text: str, where: str) -> Arc:
    match = ARC.match(text)
    if not match:
        raise DatasheetError(f"{where}: arc {text!r} is not RELATED-OUTPUT or RELATED-OUTPUT@WHEN")
    return Arc(match["related_pin"], match["output"], match["when"] or "")


def read_reference(path: Path) -> dict[str, list[KitValue]]:
    """Signoff's comparison of every table point with the kit's tables, by cell."""
    reader = csv.reader(io.StringIO(read_text(path, "kit comparison from signoff")))
    header = next(reader, None)
    if not header:
        raise DatasheetError(f"{path}: empty, with no header line")
    missing = [name for name in REFERENCE_COLUMNS if name not in header]
    if missing:
        raise DatasheetError(f"{path}:1: the header lacks the column {', '.join(missing)}")
    column = {name: header.index(name) for name in REFERENCE_COLUMNS}

    # Read one table point a line
    found: dict[str, list[KitValue]] = {}
    for row in reader:
        where = f"{path}:{reader.line_num}"
        if not row:
            continue
        if len(row) != len(header):
            raise DatasheetError(f"{where}: {len(row)} fields, the header has {len(header)}")
        field = {name: row[number].strip() for name, number in column.items()}
        if field["table"] not in model.TIMING_TABLES:
            raise DatasheetError(f"{where}: table {field['table']!r} is none of {', '.join(model.TIMING_TABLES)}")
        index = field["index"].split()
        if len(index) != 2 or not all(part.isdigit() for part in index):
            raise DatasheetError(f"{where}: index {field['index']!r} is not two whole numbers")
        own = finite(field["own_ps"], "own_ps", where)
        kit = finite(field["kit_ps"], "kit_ps", where)
        if kit == 0.0:
            raise DatasheetError(f"{where}: kit_ps is 0, so the error has no reference")
        if not field["cell"]:
            raise DatasheetError(f"{where}: no cell name")
        found.setdefault(field["cell"], []).append(
            KitValue(field["cell"], parse_arc(field["arc"], where), field["table"],
                     (int(index[0]), int(index[1])), own, kit, where))
    if not found:
        raise DatasheetError(f"{path}: no table point below the header")
    return found


def read_json(path: Path, what: str):
    text = read_text(path, what)
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: garbled {what} ({error})") from None


def signoff_table(kind: str, edge: str) -> str:
    return f"cell_{edge}" if kind == "delay" else f"{edge}_transition"


@dataclass(frozen=True)
class SignoffReport:
    """The arcs items of one corner, by cell, and signoff's note where it compared no kit table."""
    path: Path
    values: dict[str, list[SignoffValue]]
    unshipped: str | None


def section(report: dict, name: str, path: Path) -> dict:
    try:
        check = report["checks"][name]
    except (KeyError, TypeError):
        raise DatasheetError(f"{path}: no checks.{name}") from None
    if not isinstance(check, dict) or not isinstance(check.get("items"), list):
        raise DatasheetError(f"{path}: checks.{name}.items is not a list")
    return check


def kit_note(report: dict, path: Path, corner: str) -> str | None:
    """None where signoff compared the corner with the kit's tables, else its note that it did not."""
    check = section(report, "reference", path)
    notes = check.get("notes", [])
    if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
        raise DatasheetError(f"{path}: checks.reference.notes is not a list of lines")
    try:
        return corner_reference(check, corner)[1]
    except ReferenceCountError as error:
        raise DatasheetError(f"{path}: checks.reference has {error}") from None


def read_signoff(path: Path, corner: str) -> SignoffReport:
    """The table value and signoff's own ngspice value of every delay and slew item of the arcs
    check at one corner, and whether signoff compared the corner with the kit."""
    report = read_json(path, "signoff report")
    items = section(report, "arcs", path)["items"]

    found: dict[str, list[SignoffValue]] = {}
    for number, item in enumerate(items, start=1):
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise DatasheetError(f"{path}: checks.arcs item {number} has no name")
        name = item["name"]
        where = f"{path}: checks.arcs item {name}"
        parts = name.split("/")
        if len(parts) < 3 or parts[1] != corner or parts[2] not in ("delay", "slew"):
            continue
        match = SIGNOFF_ITEM.match(name)
        if not match:
            raise DatasheetError(f"{where}: the name is not CELL/CORNER/delay|slew/ARC/rise|fall[/PLACE]")

        # Check the values
        missing = [key for key in ("table_ps", "ngspice_ps") if key not in item]
        if missing:
            raise DatasheetError(f"{where}: lacks {' and '.join(missing)}")
        table_ps = number_of(item, "table_ps", where)
        ngspice_ps = item["ngspice_ps"]
        if not isinstance(ngspice_ps, list) or len(ngspice_ps) != 2:
            raise DatasheetError(f"{where}: ngspice_ps {ngspice_ps!r} is not a pair of numbers")
        low, high = (finite_value(value, "ngspice_ps", where) for value in ngspice_ps)
        if low > high:
            raise DatasheetError(f"{where}: ngspice_ps {ngspice_ps!r} is not in ascending order")
        if high == 0.0:
            raise DatasheetError(f"{where}: ngspice_ps is 0, so the error has no reference")
        found.setdefault(match["cell"], []).append(
            SignoffValue(match["cell"], parse_arc(match["arc"], where), signoff_table(match["kind"], match["edge"]),
                         table_ps, (low, high), match["place"] or "", where))
    return SignoffReport(path, found, kit_note(report, path, corner))


def heldout_value(record, where: str) -> HeldOutValue:
    if not isinstance(record, dict):
        raise DatasheetError(f"{where}: not a record")
    table = record.get("table")
    if not isinstance(table, str):
        raise DatasheetError(f"{where}: table {table!r} is not a name")
    group, _, name = table.rpartition("/")
    if not group or name not in model.TIMING_TABLES:
        raise DatasheetError(f"{where}: table {table!r} is not default/NAME or WHEN/NAME with NAME one of "
                             f"{', '.join(model.TIMING_TABLES)}")
    numbers = {key: number_of(record, key, where) for key in ERROR_NUMBERS}
    if numbers["simulated"] == 0.0:
        raise DatasheetError(f"{where}: simulated is 0, so the error has no reference")
    value = HeldOutValue(table, numbers["slew"], numbers["load"], numbers["simulated"], numbers["interpolated"])

    # Keep the sign, but hold the magnitude to the one that the characterisation wrote
    magnitude = abs(100.0 * (value.interpolated - value.simulated) / value.simulated)
    if not math.isclose(magnitude, numbers["percent"], rel_tol=PERCENT_TOLERANCE, abs_tol=PERCENT_TOLERANCE):
        raise DatasheetError(f"{where}: percent {numbers['percent']:g} is not the error {magnitude:g}% of "
                             f"interpolated against simulated")
    return value


def read_heldout(record, where: str) -> HeldOut:
    if not isinstance(record, dict):
        raise DatasheetError(f"{where}: heldout is not a record")
    missing = [key for key in HELDOUT_KEYS if key not in record]
    if missing:
        raise DatasheetError(f"{where}: heldout lacks {', '.join(missing)}")
    percent, picoseconds = number_of(record, "percent", where), number_of(record, "picoseconds", where)
    if percent <= 0.0 or picoseconds <= 0.0:
        raise DatasheetError(f"{where}: the bound {percent:g}% or {picoseconds:g} ps is not positive")
    if not isinstance(record["written"], bool):
        raise DatasheetError(f"{where}: written {record['written']!r} is neither true nor false")

    # Read the points and the errors at them
    points = record["points"]
    if not isinstance(points, list) or not points:
        raise DatasheetError(f"{where}: points is not a list of [slew, load] pairs")
    pairs = []
    for number, point in enumerate(points, start=1):
        if not isinstance(point, list) or len(point) != 2:
            raise DatasheetError(f"{where}: point {number} {point!r} is not a [slew, load] pair")
        pairs.append((finite_value(point[0], "slew", f"{where}: point {number}"),
                      finite_value(point[1], "load", f"{where}: point {number}")))
    errors = record["errors"]
    if not isinstance(errors, list) or not errors:
        raise DatasheetError(f"{where}: errors is not a list of records")
    values = tuple(heldout_value(error, f"{where}: error {number}") for number, error in enumerate(errors, start=1))
    for number, value in enumerate(values, start=1):
        if (value.slew, value.load) not in pairs:
            raise DatasheetError(f"{where}: error {number} lies at slew {value.slew:g}, load {value.load:g}, "
                                 f"which is none of the points")
    worst = heldout_value(record["worst"], f"{where}: worst")
    if worst not in values:
        raise DatasheetError(f"{where}: worst {worst.table} at slew {worst.slew:g}, load {worst.load:g} is none of "
                             f"the errors")
    ratio = number_of(record["worst"], "ratio", f"{where}: worst")
    return HeldOut(percent, picoseconds, tuple(pairs), values, worst, ratio, record["written"])


def read_summary(path: Path) -> Summary:
    """The cell summary beside a fragment, with the held-out record of every arc."""
    summary = read_json(path, "cell summary")
    if not isinstance(summary, dict):
        raise DatasheetError(f"{path}: the cell summary is not a record")
    for key in ("cell", "time_unit", "capacitive_load_unit", "arcs"):
        if key not in summary:
            raise DatasheetError(f"{path}: the cell summary lacks {key}")
    load_unit = summary["capacitive_load_unit"]
    if (not isinstance(load_unit, list) or len(load_unit) != 2 or not isinstance(load_unit[1], str)
            or isinstance(load_unit[0], bool) or not isinstance(load_unit[0], (int, float))):
        raise DatasheetError(f"{path}: capacitive_load_unit {load_unit!r} is not [number, unit]")
    if not isinstance(summary["arcs"], list):
        raise DatasheetError(f"{path}: arcs is not a list")

    arcs = []
    for number, arc in enumerate(summary["arcs"], start=1):
        where = f"{path}: arc {number}"
        if not isinstance(arc, dict) or not all(isinstance(arc.get(key), str) for key in ("related_pin", "output")):
            raise DatasheetError(f"{where}: no related_pin and output")
        where = f"{path}: arc {arc['related_pin']} to {arc['output']}"
        if "heldout" not in arc:
            raise DatasheetError(f"{where}: no heldout record, so the summary was written before held-out "
                                 f"points were simulated")
        arcs.append(SummaryArc(arc["related_pin"], arc["output"], read_heldout(arc["heldout"], where)))
    return Summary(path, str(summary["cell"]), str(summary["time_unit"]),
                   (float(load_unit[0]), load_unit[1]), tuple(arcs))
