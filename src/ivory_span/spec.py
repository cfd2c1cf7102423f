"""Spec file reader"""

from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .kits.table import KITS, PROCESSES, pdk_root as default_pdk_root

TOP_KEYS = ("kit",)
KIT_KEYS = ("name", "cells", "corner")
CORNER_KEYS = ("name", "process", "temp", "supply", "header")

CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    supply: str | float
    header: Path


@dataclass(frozen=True)
class Kit:
    name: str
    cells: tuple[str, ...]
    corners: tuple[Corner, ...]

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KeyError(f"corner {name!r} is not in kit {self.name!r}")


@dataclass(frozen=True)
class Spec:
    path: Path
    kits: tuple[Kit, ...]

    def kit(self, name: str) -> Kit:
        for kit in self.kits:
            if kit.name == name:
                return kit
        raise KeyError(f"kit {name!r} is not in {self.path}")


def liberty_folder(kit: str, pdk_root: Path) -> Path:
    return Path(pdk_root) / KITS[kit].liberty_folder


def read_cell_list(path: Path) -> tuple[str, ...]:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: cannot read the cell list ({_reason(error)})") from None

    cells: list[str] = []
    first_line: dict[str, int] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        name = line.split("#", 1)[0].strip()
        if not name:
            continue
        if not CELL_NAME.fullmatch(name):
            raise SpecError(f"{path}:{number}: {name}: not a single cell name")
        if name in first_line:
            raise SpecError(f"{path}:{number}: {name}: listed twice, first on line {first_line[name]}")
        first_line[name] = number
        cells.append(name)

    if not cells:
        raise SpecError(f"{path}:1: cells: the list holds no cell name")
    return tuple(cells)


def read_spec(path: str | Path, pdk_root: str | Path | None = None) -> Spec:
    shown = str(path)
    path = Path(path).absolute()
    pdk_root = default_pdk_root(pdk_root)

    try:
        text = path.read_bytes().decode("utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"{shown}: cannot read the spec ({_reason(error)})") from None
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(_syntax_message(shown, text, error)) from None

    # Resolve relative cell lists against the project root, the parent of the spec folder
    project_root = path.parent.parent
    reader = _Reader(shown, _Locator(text), pdk_root, project_root)
    return Spec(path=path, kits=reader.kits(document))


class _Reader:
    def __init__(self, shown: str, locator: _Locator, pdk_root: Path, project_root: Path):
        self.shown = shown
        self.locator = locator
        self.pdk_root = pdk_root
        self.project_root = project_root

    def fail(self, key: str, message: str, kit: int | None = None, corner: int | None = None):
        line = self.locator.line(key, kit, corner)
        raise SpecError(f"{self.shown}:{line}: {key}: {message}")

    def check_keys(self, table: dict, allowed: tuple[str, ...], label: str, kit=None, corner=None):
        for key in table:
            if key not in allowed:
                self.fail(key, f"unknown key in {label} (allowed: {', '.join(allowed)})", kit, corner)
        for key in allowed:
            if key not in table:
                line = self.locator.line(None, kit, corner)
                raise SpecError(f"{self.shown}:{line}: {key}: missing from {label}")

    def text(self, table: dict, key: str, kit=None, corner=None) -> str:
        value = table[key]
        if not isinstance(value, str) or not value.strip():
            self.fail(key, f"must be a non-empty string, not {_show(value)}", kit, corner)
        return value

    def kits(self, document: dict) -> tuple[Kit, ...]:
        self.check_keys(document, TOP_KEYS, "the top level")
        tables = document["kit"]
        if not isinstance(tables, list) or not tables or not all(isinstance(t, dict) for t in tables):
            self.fail("kit", "must be one or more [[kit]] tables")

        kits: list[Kit] = []
        for index, table in enumerate(tables):
            kits.append(self.kit(table, index, [kit.name for kit in kits]))
        return tuple(kits)

    def kit(self, table: dict, index: int, taken: list[str]) -> Kit:
        self.check_keys(table, KIT_KEYS, "a [[kit]] table", index)

        # Check the kit name
        name = self.text(table, "name", index)
        if name in taken:
            self.fail("name", f"kit {name!r} is named twice", index)
        if name not in KITS:
            self.fail("name", f"unknown kit {name!r} (known kits: {', '.join(KITS)})", index)
        folder = liberty_folder(name, self.pdk_root)
        if not folder.is_dir():
            self.fail("name", f"kit {name!r} is not on this machine, {folder} does not exist", index)

        # Read the cell list
        cells_path = Path(self.text(table, "cells", index))
        if not cells_path.is_absolute():
            cells_path = self.project_root / cells_path
        if not cells_path.is_file():
            self.fail("cells", f"cell list {cells_path} does not exist", index)
        cells = read_cell_list(cells_path)

        # Read the corners
        tables = table["corner"]
        if not isinstance(tables, list) or not tables or not all(isinstance(t, dict) for t in tables):
            self.fail("corner", "must be one or more [[kit.corner]] tables", index)
        corners: list[Corner] = []
        for number, corner_table in enumerate(tables):
            taken = [corner.name for corner in corners]
            corners.append(self.corner(corner_table, folder, index, number, taken))

        return Kit(name=name, cells=cells, corners=tuple(corners))

    def corner(self, table: dict, folder: Path, kit: int, index: int, taken: list[str]) -> Corner:
        self.check_keys(table, CORNER_KEYS, "a [[kit.corner]] table", kit, index)

        # Check the corner name
        name = self.text(table, "name", kit, index)
        if name in taken:
            self.fail("name", f"corner {name!r} is named twice in this kit", kit, index)

        # Check process and temperature
        process = table["process"]
        if process not in PROCESSES:
            self.fail("process", f"must be one of {', '.join(PROCESSES)}, not {_show(process)}", kit, index)
        temp = _number(table["temp"])
        if temp is None:
            self.fail("temp", f"must be a number of degrees C, not {_show(table['temp'])}", kit, index)

        # Check the supply
        supply = table["supply"]
        if supply != "nominal":
            volts = _number(supply)
            if volts is None or volts <= 0:
                message = f'must be "nominal" or a positive number of volts, not {_show(supply)}'
                self.fail("supply", message, kit, index)
            supply = volts

        # Check the header Liberty
        header = self.text(table, "header", kit, index)
        if Path(header).name != header:
            self.fail("header", f"must be a file name inside {folder}, not {_show(header)}", kit, index)
        if not (folder / header).is_file():
            self.fail("header", f"{header} does not exist in {folder}", kit, index)

        return Corner(name=name, process=process, temp=temp, supply=supply, header=folder / header)


def _number(value) -> float | None:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    try:
        number = float(value)
    except OverflowError:
        return None
    return number if math.isfinite(number) else None


def _show(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    return repr(value)


def _reason(error: Exception) -> str:
    if isinstance(error, OSError) and error.strerror:
        return error.strerror
    return str(error)


def _syntax_message(shown: str, text: str, error: tomllib.TOMLDecodeError) -> str:
    message = str(error)
    match = re.search(r"\s*\(at line (\d+), column \d+\)$", message)
    if match:
        line = int(match.group(1))
        message = message[: match.start()]
    else:
        line = max(1, len(text.splitlines()))
        message = re.sub(r"\s*\(at end of document\)$", "", message)
    return f"{shown}:{line}: toml: {message}"


# Locate keys by line

BARE_OR_QUOTED = r'(?:[A-Za-z0-9_-]+|"(?:[^"\\]|\\.)*"|\'[^\']*\')'
DOTTED = re.compile(rf"\s*({BARE_OR_QUOTED}(?:\s*\.\s*{BARE_OR_QUOTED})*)\s*")
PART = re.compile(BARE_OR_QUOTED)


def _key_path(dotted: str) -> list[str]:
    parts = []
    for part in PART.findall(dotted):
        if part[0] in "\"'":
            part = tomllib.loads(f"key = {part}")["key"]
        parts.append(part)
    return parts


@dataclass
class _Table:
    line: int
    keys: dict[str, int] = field(default_factory=dict)
    corners: list[_Table] = field(default_factory=list)

    def note(self, key: str, line: int) -> None:
        self.keys.setdefault(key, line)


class _Locator:
    def __init__(self, text: str):
        self.top = _Table(line=1)
        self.kits: list[_Table] = []
        current = self.top
        sink = _Table(line=1)

        for number, line in _statement_lines(text):
            stripped = line.lstrip()
            if stripped.startswith("["):
                array = stripped.startswith("[[")
                match = DOTTED.match(stripped, 2 if array else 1)
                path = _key_path(match.group(1)) if match else []
                current = self.header(path, array, number, sink)
                continue
            match = DOTTED.match(line)
            if match and line[match.end():].startswith("="):
                current.note(_key_path(match.group(1))[0], number)

    def header(self, path: list[str], array: bool, number: int, sink: _Table) -> _Table:
        kit = self.kits[-1] if self.kits else None
        if array and path == ["kit"]:
            self.kits.append(_Table(line=number))
            self.top.note("kit", number)
            return self.kits[-1]
        if array and path == ["kit", "corner"] and kit is not None:
            kit.corners.append(_Table(line=number))
            kit.note("corner", number)
            return kit.corners[-1]
        if len(path) > 2 and path[:2] == ["kit", "corner"] and kit is not None and kit.corners:
            kit.corners[-1].note(path[2], number)
        elif len(path) > 1 and path[0] == "kit" and kit is not None:
            kit.note(path[1], number)
        elif path:
            self.top.note(path[0], number)
        return sink

    def line(self, key: str | None, kit: int | None = None, corner: int | None = None) -> int:
        table = self.top
        if kit is not None:
            if kit >= len(self.kits):
                return self.top.keys.get("kit", 1)
            table = self.kits[kit]
        if corner is not None:
            if corner >= len(table.corners):
                return table.keys.get("corner", table.line)
            table = table.corners[corner]
        if key is None:
            return table.line
        return table.keys.get(key, table.line)


def _statement_lines(text: str):
    # Skip lines that continue a multi-line string or array, because their text is not a key.
    lines = text.splitlines()
    depth = 0
    quote = None
    for number, line in enumerate(lines, start=1):
        if depth == 0 and quote is None:
            yield number, line
            if line.lstrip().startswith("["):
                continue
        i = 0
        while i < len(line):
            if quote is not None:
                if quote in ('"', '"""') and line[i] == "\\":
                    i += 2
                    continue
                if line.startswith(quote, i):
                    i += len(quote)
                    quote = None
                    continue
                i += 1
                continue
            char = line[i]
            if char == "#":
                break
            if line.startswith('"""', i) or line.startswith("'''", i):
                quote = line[i : i + 3]
                i += 3
                continue
            if char in "\"'":
                quote = char
            elif char in "[{":
                depth += 1
            elif char in "]}":
                depth -= 1
            i += 1
        if quote in ('"', "'"):
            quote = None
