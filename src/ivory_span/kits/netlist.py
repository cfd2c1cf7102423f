# SPICE netlist reader

import functools
import re
from pathlib import Path

from .table import KitError


def read_text(path: Path) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except OSError as exc:
        raise KitError(f"{path}: cannot read kit file ({exc.strerror or exc})") from exc


@functools.lru_cache(maxsize=None)
def subckt_table(path: str) -> dict[str, tuple[str, ...]]:
    # Join continuation lines, skipping comment lines between them
    statements: list[str] = []
    for line in read_text(Path(path)).splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s[$;]", stripped, maxsplit=1)[0]
        if stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)

    # Collect each .subckt line without its parameters
    subckts: dict[str, tuple[str, ...]] = {}
    for statement in statements:
        words = statement.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        pins = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            pins.append(word)
        subckts.setdefault(words[1].lower(), tuple(pins))
    return subckts


def subckt_pins(spice: Path, cell: str) -> list[str]:
    found = subckt_table(str(spice))
    if cell.lower() not in found:
        raise KitError(f"{spice}: no .subckt {cell}")
    return list(found[cell.lower()])
