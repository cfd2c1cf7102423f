# Pending list and the accuracy gates

import re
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
