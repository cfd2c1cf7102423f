# Pending list and the accuracy gates

import json
import re
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

KIT_ACCURACY = {"reference", "arcs"}
OWN_ACCURACY = {"heldout", "paths", "playback"}
ROW = re.compile(r"^(\S+?):(\S+?)(?::(\S+))?\s+(\S.*)$")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    check: str
    item: str
    reason: str
    line: int


def read_pending(path: str | Path) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = ROW.match(text)
        if not match:
            raise PendingError(f"{path}:{number}: unparsed row {text!r}")
        rows.append(Row(match.group(1), match.group(2), match.group(3) or "", match.group(4), number))
    return rows


def accuracy_rows(rows: list[Row], kits: set[str]) -> list[Row]:
    """Rows that would let an accuracy gate stand on the list. Signoff's
    reference and arcs of a kit, and the project's own held-out points and
    timed paths, must pass or the part must be left out instead."""
    found = []
    for row in rows:
        if row.name in kits and row.check in KIT_ACCURACY:
            found.append(row)
        elif row.name not in kits and row.check in OWN_ACCURACY:
            found.append(row)
    return found


def corner_left_out(rows: list[Row], kit: str, corner: str) -> bool:
    """Whether a row says that the kit's library at this corner is not built yet."""
    return any(row.name == kit and row.check == "liberty" and row.item == f"{corner}/present" for row in rows)


def left_out(rows: list[Row], kit: str, corner: str) -> set[str]:
    """Cells that stand on the list as left out of one kit and corner's library."""
    cells = set()
    for row in rows:
        parts = row.item.split("/")
        if row.name == kit and row.check == "liberty" and len(parts) == 3 and parts[1:] == [corner, "present"]:
            cells.add(parts[0])
    return cells


ARC_ROW = ("ivory-span", "arc")


def arc_key(kit: str, corner: str, cell: str, related_pin: str, output: str) -> str:
    return f"{kit}/{corner}/{cell}/{related_pin}->{output}"


@contextmanager
def garbled(path: Path):
    """Turns a summary that cannot be read or lacks a field into one error naming it."""
    try:
        yield
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError) as error:
        raise PendingError(f"{path}: garbled cell summary ({error!r})") from None


def summaries(fragments: list[Path]):
    """Each cell summary under the fragments folders (KIT/CORNER/cells/CELL.json), as
    its path, kit, corner and contents."""
    for folder in fragments:
        for path in sorted(Path(folder).glob("*/*/cells/*.json")):
            with garbled(path):
                summary = json.loads(path.read_text())
            yield path, path.parts[-4], path.parts[-3], summary


def between_ratio(arc: dict) -> float:
    """The settled grid's worst error between its points as a share of the held-out
    bound, 0 for a grid with no point between its grid points."""
    worst = arc["worst_midpoint"]
    return 0.0 if worst is None else float(worst["ratio"])


def missed_between(arc: dict) -> bool:
    """Whether an arc's error between grid points is the greater of its two errors, so
    that it names why the arc is left out."""
    return between_ratio(arc) > float(arc["heldout"]["worst"]["ratio"])


def heldout_findings(rows: list[Row], fragments: list[Path]) -> tuple[int, list[str]]:
    """Checks the held-out record and the worst error between grid points of every arc
    of the cell summaries under each fragments folder. A written arc must be within the
    bound in both, and an arc left out must be past it in one and stand on the list as
    ivory-span:arc:KIT/CORNER/CELL/PIN->OUTPUT, whose rows must all name such an arc.
    Returns the count of arcs read and the findings."""
    findings, left_out, count = [], set(), 0
    for path, kit, corner, summary in summaries(fragments):
        with garbled(path):
            for arc in summary["arcs"]:
                key = arc_key(kit, corner, summary["cell"], arc["related_pin"], arc["output"])
                record = arc.get("heldout")
                count += 1
                if record is None:
                    findings.append(f"{path}: {key} has no held-out points")
                    continue
                ratio, between, written = float(record["worst"]["ratio"]), between_ratio(arc), record["written"]
                if not isinstance(written, bool):
                    raise TypeError(f"written is {written!r}")
                if written and not ratio <= 1.0:
                    findings.append(f"{path}: {key} is in the library with a held-out error "
                                    f"{ratio:.3g} times the bound")
                if written and not between <= 1.0:
                    findings.append(f"{path}: {key} is in the library with an error between grid points "
                                    f"{between:.3g} times the bound")
                if not written:
                    left_out.add(key)
                    if ratio <= 1.0 and between <= 1.0:
                        findings.append(f"{path}: {key} is left out with its held-out error and its error "
                                        f"between grid points within the bound")
    return count, findings + listing_findings(rows, ARC_ROW, left_out)


def listing_findings(rows: list[Row], kind: tuple[str, str], left_out: set[str]) -> list[str]:
    """Every part left out must stand on the list under kind, and every row of that kind
    must name a part left out."""
    listed = {row.item: row for row in rows if (row.name, row.check) == kind}
    findings = [f"{key} is left out of the library but does not stand on the pending list as {':'.join(kind)}"
                for key in sorted(left_out - set(listed))]
    findings += [f"pending row {listed[key].line} names {key}, which is not left out"
                 for key in sorted(set(listed) - left_out)]
    return findings


POWER_ROW = ("ivory-span", "power")


def input_power_key(kit: str, corner: str, cell: str, pin: str, when: str) -> str:
    return f"{kit}/{corner}/{cell}/{pin}({when})"


def power_verdict(path: Path, key: str, record: dict, left_out: set[str]) -> list[str]:
    """Checks one power record: written exactly when its supply share is within its bound."""
    share, bound, written = float(record["supply_share"]), float(record["bound"]), record["written"]
    if not isinstance(written, bool):
        raise TypeError(f"written is {written!r}")
    if written and not share <= bound:
        return [f"{path}: {key} has power groups with the supply current {100 * share:.3g}% off leakage, "
                f"past {100 * bound:.3g}%"]
    if not written:
        left_out.add(key)
        if share <= bound:
            return [f"{path}: {key} has its power left out with the supply current within {100 * bound:.3g}%"]
    return []


def power_findings(rows: list[Row], fragments: list[Path]) -> tuple[int, list[str]]:
    """Checks the power records of every output arc and input pin state in the cell
    summaries under each fragments folder. Power left out must stand on the list as
    ivory-span:power:KIT/CORNER/CELL/PIN->OUTPUT or KIT/CORNER/CELL/PIN(WHEN), whose rows
    must all name power left out. Returns the count of records read and the findings."""
    findings, left_out, count = [], set(), 0
    for path, kit, corner, summary in summaries(fragments):
        with garbled(path):
            for arc in summary["arcs"]:
                key = arc_key(kit, corner, summary["cell"], arc["related_pin"], arc["output"])
                count += 1
                if "power" not in arc:
                    findings.append(f"{path}: {key} has no power record")
                    continue
                findings += power_verdict(path, key, arc["power"], left_out)
            for record in summary["input_power"]:
                count += 1
                key = input_power_key(kit, corner, summary["cell"], record["pin"], record["when"])
                findings += power_verdict(path, key, record, left_out)
    return count, findings + listing_findings(rows, POWER_ROW, left_out)


def cell_key(corner: str, cell: str) -> str:
    return f"{cell}/{corner}/present"


def closure_findings(rows: list[Row], fragments: list[Path],
                     lowered: set[tuple[str, str]]) -> tuple[int, list[str]]:
    """Checks the closure record of every cell summary of the reduced-supply corners, each
    a (kit, corner) of lowered, whose folder must hold limits.json. A written cell must
    have no transition past S within its limits, and a cell left out must have one and
    stand on the list as KIT:liberty:CELL/CORNER/present. Returns the count of records
    read and the findings."""
    findings, count = [], 0
    for path, kit, corner, summary in summaries(fragments):
        if (kit, corner) not in lowered:
            continue
        if not (path.parent.parent / "limits.json").is_file():
            findings.append(f"{path.parent.parent}: a reduced-supply corner without limits.json")
        with garbled(path):
            count += 1
            record = summary.get("limits")
            if record is None:
                findings.append(f"{path}: a cell of a reduced-supply corner has no limits record")
                continue
            written, end = record["written"], float(record["slew_end"])
            greatest = float(record["closure"]["greatest"]["value"])
            if not isinstance(written, bool):
                raise TypeError(f"written is {written!r}")
        key = f"{kit}:liberty:{cell_key(corner, summary['cell'])}"
        if written and not greatest <= end:
            findings.append(f"{path}: {key} is written with a transition of {greatest:g} past S = {end:g}")
        if not written and greatest <= end:
            findings.append(f"{path}: {key} is left out with every transition within S = {end:g}")
        if not written and summary["cell"] not in left_out(rows, kit, corner):
            findings.append(f"{key} is left out for a transition past S but does not stand on the pending list")
    return count, findings


def left_out_rows(fragments: list[Path], run: str) -> list[str]:
    """The pending rows that the arcs and power groups left out of the libraries under
    the fragments folders need, each with its measured figure and the run that made it."""
    rows = []
    for path, kit, corner, summary in summaries(fragments):
        with garbled(path):
            for arc in summary["arcs"]:
                key = arc_key(kit, corner, summary["cell"], arc["related_pin"], arc["output"])
                record = arc["heldout"]
                if not record["written"]:
                    rows.append(arc_row(key, arc, run))
                if not arc["power"]["written"]:
                    rows.append(power_row(key, arc["power"], run))
            for record in summary["input_power"]:
                if not record["written"]:
                    key = input_power_key(kit, corner, summary["cell"], record["pin"], record["when"])
                    rows.append(power_row(key, record, run))
            limits = summary.get("limits")
            if limits is not None and not limits["written"]:
                rows.append(closure_row(kit, corner, summary["cell"], limits, run))
    return rows


def arc_row(key: str, arc: dict, run: str) -> str:
    """The row of an arc left out, naming the greater of its held-out error and its error
    between grid points, each as a share of the bound."""
    record = arc["heldout"]
    bound = f"{record['percent']:g}% or {record['picoseconds']:g} ps"
    if missed_between(arc):
        worst, what = arc["worst_midpoint"], "error between grid points"
        capped = " and ".join(arc["capped"])
        where = f", with {capped} at the point limit" if capped else ""
    else:
        worst, what, where = record["worst"], "held-out error", ""
    return (f"ivory-span:arc:{key}  left out: {what} {worst['percent']:.2f}% ({float(worst['ratio']):.2f} of the "
            f"bound) in {worst['table']} at slew {worst['slew']:.6g} and load {worst['load']:.6g}{where}, "
            f"against {bound} ({run})")


def closure_row(kit: str, corner: str, cell: str, record: dict, run: str) -> str:
    greatest = record["closure"]["greatest"]
    return (f"{kit}:liberty:{cell_key(corner, cell)}  left out: its greatest transition is {greatest['value']:.6g} "
            f"in {greatest['related_pin']}->{greatest['pin']} {greatest['group']}/{greatest['table']} at slew "
            f"{greatest['slew']:.6g} and load {greatest['load']:.6g}, past S = {record['slew_end']:.6g} ({run})")


def power_row(key: str, record: dict, run: str) -> str:
    return (f"ivory-span:power:{key}  left out: the supply current was still "
            f"{100 * float(record['supply_share']):.3f}% of the internal energies off leakage after the "
            f"last window, against {100 * float(record['bound']):g}% ({run})")
