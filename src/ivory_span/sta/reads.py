# OpenSTA read check

import re
import shutil
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from ..external import run_logged

DELAY_TYPES = ("cell arcs", "internal net arcs", "net arcs from primary inputs", "net arcs to primary outputs")
ITEM_ROLES = ("delay", "internal net", "primary input net", "primary output net")
ROLE_ROWS = dict(zip(ITEM_ROLES, DELAY_TYPES))
TRANSITIONS = {"^": "rise", "v": "fall"}

MESSAGE = re.compile(r"^(Error|Warning)\b")
TITLE = ("Not", "Delay type Total Annotated Annotated")
RULE = re.compile(r"^-{64}$")
ROW = re.compile(r"^(\S.*?) +(\d+) +(\d+) +(\d+)$")
TOTAL = re.compile(r"^ +(\d+) +(\d+) +(\d+)$")
ITEM = re.compile(rf"^ ({'|'.join(ITEM_ROLES)}) +(\S+) -> (\S+)(?: (\S.*))?$")
EDGE = re.compile(r"^(\S+) -> (\S+) (\S+)$")
CONDITION = re.compile(r"^  Condition: (\S.*)$")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
DELAYS = re.compile(rf"^  ([\^v]) -> ([\^v]) ({NUMBER}):({NUMBER})$")
FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
READS = ("report_annotated_delay", "report_parasitic_annotation")


class StaError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    """One row of the report_annotated_delay table."""

    delay_type: str
    total: int
    annotated: int


@dataclass
class Reads:
    log: Path
    rows: list[Row]


@dataclass(frozen=True)
class Arc:
    """One timing arc of an edge, with its annotated min and max delays in ns. when is the
    condition of a conditional arc and is empty for the default arc and for a wire."""

    from_pin: str
    to_pin: str
    role: str
    when: str
    from_transition: str
    to_transition: str
    min: float
    max: float


# Running OpenSTA

def word(text: str) -> str:
    """The text as one braced Tcl word."""
    if not text or re.search(r"[{}\\\n]", text):
        raise StaError(f"{text!r} cannot be passed to OpenSTA as one Tcl word")
    return "{" + text + "}"


def run(folder: Path, name: str, commands: list[str]) -> tuple[Path, list[str]]:
    """Runs the commands after the packaged reads.tcl in folder, keeps the output in NAME.log
    and returns the log and its lines. Every Error and Warning line and a nonzero exit fail."""
    binary = shutil.which("sta")
    if binary is None:
        raise StaError("OpenSTA (sta) is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reads.tcl").write_text(resources.files("ivory_span.sta").joinpath("reads.tcl").read_text())
    script = folder / f"{name}.tcl"
    script.write_text("\n".join(["source reads.tcl", *commands]) + "\n")

    # Run with both streams in one log
    log = folder / f"{name}.log"
    lines = run_logged([binary, "-no_init", "-no_splash", "-exit", script.name], folder, log, MESSAGE, StaError)
    return log, lines


def read_commands(liberty: Path, verilog: Path, top: str, spef: Path, sdf: Path) -> str:
    paths = [word(str(Path(path).resolve())) for path in (liberty, verilog)]
    parasitics = [word(str(Path(path).resolve())) for path in (spef, sdf)]
    return f"read_design {' '.join(paths)} {word(top)} {' '.join(parasitics)}"


def sections(log: Path, lines: list[str], commands: tuple[str, ...]) -> dict[str, list[tuple[int, str]]]:
    """The numbered lines between the markers of each report. Any line outside them fails."""
    found: dict[str, list[tuple[int, str]]] = {}
    inside = None
    for number, line in enumerate(lines, 1):
        marker = line.split(" ", 1)
        if inside is None and marker[0] == "begin" and marker[-1] in commands and marker[-1] not in found:
            inside = marker[-1]
            found[inside] = []
        elif inside is not None and line == f"end {inside}":
            inside = None
        elif inside is not None:
            found[inside].append((number, line.rstrip()))
        elif line.strip():
            raise StaError(f"{log}:{number}: unparsed line {line!r}")
    missing = [command for command in commands if command not in found]
    if missing or inside is not None:
        raise StaError(f"{log}: the {(missing or [inside])[0]} report is missing or cut short")
    return found


# Annotated delay report

def parse_reads(log: Path, lines: list[str]) -> Reads:
    """The rows of the report_annotated_delay table in the log's lines, after a check that the SPEF
    covers every driver and load."""
    found = sections(log, lines, READS)
    parasitics(log, found["report_parasitic_annotation"])
    return annotation(log, found["report_annotated_delay"])


def parasitics(log: Path, body: list[tuple[int, str]]) -> None:
    """Fails on a driver without parasitics or with a load that its parasitics miss, naming the first."""
    counts: dict[str, int] = {}
    listed: dict[str, list[tuple[int, str]]] = {}
    kind = None
    for number, line in body:
        match = FOUND.match(line)
        expected = ("unannotated", "partially unannotated")[len(counts)] if len(counts) < 2 else None
        if match and match.group(2) == expected:
            kind = expected
            counts[kind], listed[kind] = int(match.group(1)), []
        elif kind is not None and re.fullmatch(r" {1,2}\S+", line):
            listed[kind].append((number, line.strip()))
        else:
            raise StaError(f"{log}:{number}: unparsed line {line!r} in the parasitic annotation report")
    if len(counts) != 2:
        raise StaError(f"{log}: the parasitic annotation report has {len(counts)} of its 2 counts")
    for kind, count in counts.items():
        if count:
            first = f", first {listed[kind][0][1]} at line {listed[kind][0][0]}" if listed[kind] else ""
            raise StaError(f"{log}: the SPEF leaves {count} of the drivers {kind}{first}")


def annotation(log: Path, body: list[tuple[int, str]]) -> Reads:
    """The rows of the report_annotated_delay table. A missing table, an unparsed line and a
    row with fewer annotated arcs than its total fail, naming the first unannotated item."""
    body = list(body)
    if not body:
        raise StaError(f"{log}: the report_annotated_delay table is missing")
    last = body[-1][0]

    def take(expected: str) -> tuple[int, str]:
        if not body:
            raise StaError(f"{log}:{last}: the report_annotated_delay table ends before its {expected}")
        return body.pop(0)

    # Title and rule
    for title in TITLE:
        number, line = take("title")
        if " ".join(line.split()) != title:
            raise StaError(f"{log}:{number}: unparsed line {line!r}, expected the table title")
    number, line = take("rule")
    if not RULE.match(line):
        raise StaError(f"{log}:{number}: unparsed line {line!r}, expected a rule")

    # One row a delay type
    rows = []
    for delay_type in DELAY_TYPES:
        number, line = take(f"row {delay_type}")
        match = ROW.match(line)
        if not match or match.group(1) != delay_type:
            raise StaError(f"{log}:{number}: unparsed line {line!r}, expected the row {delay_type}")
        total, annotated, unannotated = (int(value) for value in match.groups()[1:])
        if annotated + unannotated != total:
            raise StaError(f"{log}:{number}: {delay_type}: {annotated} annotated and {unannotated} not "
                           f"annotated do not add up to {total}")
        rows.append(Row(delay_type, total, annotated))

    # Rule and sums
    number, line = take("rule")
    if not RULE.match(line):
        raise StaError(f"{log}:{number}: unparsed line {line!r}, expected a rule")
    number, line = take("sums")
    match = TOTAL.match(line)
    if not match:
        raise StaError(f"{log}:{number}: unparsed line {line!r}, expected the sums")
    total, annotated, unannotated = (int(value) for value in match.groups())
    if (total, annotated) != (sum(row.total for row in rows), sum(row.annotated for row in rows)) \
            or unannotated != total - annotated:
        raise StaError(f"{log}:{number}: the sums {line.split()} do not match the rows")
    if total == 0:
        raise StaError(f"{log}:{number}: the design has no arc to annotate")

    # Unannotated list
    number, line = take("blank line")
    if line:
        raise StaError(f"{log}:{number}: unparsed line {line!r}, expected a blank line")
    number, line = take("list title")
    if line != "Unannotated Arcs":
        raise StaError(f"{log}:{number}: unparsed line {line!r}, expected Unannotated Arcs")
    items = []
    for number, line in body:
        match = ITEM.match(line)
        if not match:
            raise StaError(f"{log}:{number}: unparsed line {line!r} in the list of unannotated arcs")
        items.append((number, ROLE_ROWS[match.group(1)], " ".join(line.split())))

    # Every arc must be annotated
    for row in rows:
        if row.annotated < row.total:
            listed = [(number, item) for number, delay_type, item in items if delay_type == row.delay_type]
            first = f", first {listed[0][1]!r} at line {listed[0][0]}" if listed else ""
            raise StaError(f"{log}: {row.delay_type}: {row.annotated} of {row.total} annotated{first}")
    if items:
        raise StaError(f"{log}:{items[0][0]}: {items[0][2]!r} is listed as unannotated")
    return Reads(log, rows)


def check_reads(liberty: Path, verilog: Path, top: str, spef: Path, sdf: Path, folder: Path) -> Reads:
    """Reads the design with its SPEF and SDF in OpenSTA and checks that every arc carries an SDF
    delay and every driver and load its parasitics."""
    log, lines = run(folder, "sta", [read_commands(liberty, verilog, top, spef, sdf), "report_reads"])
    return parse_reads(log, lines)


# Edge report

def parse_edges(log: Path, lines: list[str], from_pin: str, to_pin: str) -> list[Arc]:
    """The arcs of report_edges between two pins, after a check that every arc of the design is
    annotated, so that no value comes from OpenSTA's own delay calculator. An unparsed line and a
    report without an arc fail."""
    found = sections(log, lines, (*READS, "report_edges"))
    parasitics(log, found["report_parasitic_annotation"])
    annotation(log, found["report_annotated_delay"])
    arcs: list[Arc] = []
    edge = None
    for number, line in found["report_edges"]:
        match = EDGE.match(line)
        if match:
            # Cell edges name the ports, wires the full pin names
            edge_from, edge_to, role = match.groups()
            if (edge_from not in (from_pin, from_pin.split("/")[-1])
                    or edge_to not in (to_pin, to_pin.split("/")[-1])):
                raise StaError(f"{log}:{number}: edge {line!r} does not run from {from_pin} to {to_pin}")
            edge = {"role": role, "when": ""}
            continue
        if edge is None:
            raise StaError(f"{log}:{number}: unparsed line {line!r} before the first edge")
        match = CONDITION.match(line)
        if match:
            edge["when"] = match.group(1)
            continue
        match = DELAYS.match(line)
        if not match:
            raise StaError(f"{log}:{number}: unparsed line {line!r}")
        rise_fall = [TRANSITIONS[symbol] for symbol in match.groups()[:2]]
        arcs.append(Arc(from_pin, to_pin, edge["role"], edge["when"], *rise_fall,
                        float(match.group(3)), float(match.group(4))))
    if not arcs:
        raise StaError(f"{log}: report_edges lists no arc from {from_pin} to {to_pin}")
    return arcs


def edges(liberty: Path, verilog: Path, top: str, spef: Path, sdf: Path, folder: Path,
          from_pin: str, to_pin: str) -> list[Arc]:
    """The annotated delays of every arc from from_pin to to_pin (INSTANCE/PIN or a port)
    after the reads and checks of check_reads, in edges.log."""
    commands = [read_commands(liberty, verilog, top, spef, sdf), "report_reads",
                f"report_arc_edges {word(from_pin)} {word(to_pin)}"]
    log, lines = run(folder, "edges", commands)
    return parse_edges(log, lines, from_pin, to_pin)
