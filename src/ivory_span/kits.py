"""Kit facts and readers"""

from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

DEFAULT_PDK_ROOT = "/opt/pdk"

PG_PINS: dict[str, dict[str, str]] = {
    "sky130hd": {
        "VPWR": "primary_power",
        "VGND": "primary_ground",
        "VPB": "nwell",
        "VNB": "pwell",
    },
    "ihp-sg13g2": {
        "VDD": "primary_power",
        "VSS": "primary_ground",
    },
}

_SUPPLIED_TYPES = ("primary_power", "nwell")
_GROUNDED_TYPES = ("primary_ground", "pwell")
_ALL_PG_NAMES = frozenset(pin for pins in PG_PINS.values() for pin in pins)
_PROCESSES = ("tt", "ss", "ff")


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class _KitLayout:
    pdk: str
    spice: str
    lef: str
    verilog: str
    liberty_folder: str
    model_file: str
    section_format: str
    spiceinit: str | None


_LAYOUTS = {
    "sky130hd": _KitLayout(
        pdk="sky130A",
        spice="sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        lef="sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        verilog="sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v",
        liberty_folder="sky130A/libs.ref/sky130_fd_sc_hd/lib",
        model_file="sky130A/libs.tech/combined/sky130.lib.spice",
        section_format="{process}",
        spiceinit=None,
    ),
    "ihp-sg13g2": _KitLayout(
        pdk="ihp-sg13g2",
        spice="ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        lef="ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        verilog="ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
        liberty_folder="ihp-sg13g2/libs.ref/sg13g2_stdcell/lib",
        model_file="ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        section_format="mos_{process}",
        spiceinit="ihp-sg13g2/libs.tech/ngspice/.spiceinit",
    ),
}


def _read_text(path: Path) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except OSError as exc:
        raise KitError(f"{path}: cannot read kit file ({exc.strerror or exc})") from exc


@dataclass(frozen=True)
class KitFiles:
    name: str
    pdk_root: Path
    spice: Path
    lef: Path
    verilog: Path
    liberty_folder: Path

    @property
    def _layout(self) -> _KitLayout:
        return _LAYOUTS[self.name]

    def _model_path(self) -> Path:
        return self.pdk_root / self._layout.model_file

    def _section(self, process: str) -> str:
        if process not in _PROCESSES:
            raise KitError(f"{self.name}: process {process!r} is not one of {', '.join(_PROCESSES)}")
        section = self._layout.section_format.format(process=process)

        # Confirm the corner against the model file's own sections
        model = self._model_path()
        if section.lower() not in _lib_sections(str(model)):
            raise KitError(f"{model}: no .lib section {section!r} for process {process!r}")
        return section

    def model_lines(self, process: str) -> list[str]:
        section = self._section(process)
        if self._layout.spiceinit is None:
            return [f'.lib "{self._model_path()}" {section}']

        # Name the file bare so that ngspice finds it through the sourcepath of .spiceinit
        return [f".lib {self._model_path().name} {section}"]

    def spiceinit_text(self) -> str:
        if self._layout.spiceinit is None:
            return ""
        return _read_text(self.pdk_root / self._layout.spiceinit)

    def model_files(self, process: str) -> list[Path]:
        self._section(process)
        files = [self._model_path()]
        if self._layout.spiceinit is None:
            return files

        # Add the OSDI libraries that .spiceinit loads
        spiceinit = self.pdk_root / self._layout.spiceinit
        for line in self.spiceinit_text().splitlines():
            match = re.match(r"\s*osdi\s+(.+?)\s*$", line, re.IGNORECASE)
            if not match:
                continue
            osdi = Path(_expand(match.group(1).strip("'\""), self.env(), spiceinit))
            if not osdi.is_file():
                raise KitError(f"{spiceinit}: osdi file {osdi} does not exist")
            files.append(osdi)
        return files

    def env(self) -> dict[str, str]:
        return {"PDK_ROOT": str(self.pdk_root), "PDK": self._layout.pdk}


def _expand(text: str, variables: dict[str, str], source: Path) -> str:
    def replace(match: re.Match) -> str:
        name = match.group(1) or match.group(2)
        if name not in variables:
            raise KitError(f"{source}: unknown variable ${name} in {text!r}")
        return variables[name]

    return re.sub(r"\$\{(\w+)\}|\$(\w+)", replace, text)


@functools.lru_cache(maxsize=None)
def _lib_sections(path: str) -> frozenset[str]:
    text = _read_text(Path(path))
    names = re.findall(r"^[ \t]*\.lib[ \t]+(\S+)[ \t]*$", text, re.IGNORECASE | re.MULTILINE)
    return frozenset(name.lower() for name in names)


def kit_files(kit: str, pdk_root: str | Path | None = None) -> KitFiles:
    if kit not in _LAYOUTS:
        raise KitError(f"unknown kit {kit!r}, expected one of {', '.join(_LAYOUTS)}")
    layout = _LAYOUTS[kit]

    # Pick the root from the argument, then the environment, then the default
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    root = Path(pdk_root).expanduser().absolute()

    return KitFiles(
        name=kit,
        pdk_root=root,
        spice=root / layout.spice,
        lef=root / layout.lef,
        verilog=root / layout.verilog,
        liberty_folder=root / layout.liberty_folder,
    )


@functools.lru_cache(maxsize=None)
def _subckts(path: str) -> dict[str, tuple[str, ...]]:
    # Join continuation lines, skipping comment lines between them
    statements: list[str] = []
    for line in _read_text(Path(path)).splitlines():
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
    subckts = _subckts(str(spice))
    if cell.lower() not in subckts:
        raise KitError(f"{spice}: no .subckt {cell}")
    return list(subckts[cell.lower()])


@functools.lru_cache(maxsize=None)
def _macro_sizes(path: str) -> dict[str, tuple[str, str] | None]:
    sizes: dict[str, tuple[str, str] | None] = {}
    macro = None
    for line in _read_text(Path(path)).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
            sizes.setdefault(macro, None)
        elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            if sizes[macro] is None:
                sizes[macro] = (words[1], words[3].rstrip(";"))
        elif macro and words[:2] == ["END", macro]:
            macro = None
    return sizes


def lef_area(lef: Path, cell: str) -> float:
    sizes = _macro_sizes(str(lef))
    if cell not in sizes:
        raise KitError(f"{lef}: no MACRO {cell}")
    if sizes[cell] is None:
        raise KitError(f"{lef}: MACRO {cell} has no SIZE")

    # Convert both sides, rejecting garbled numbers
    width, height = sizes[cell]
    try:
        width_um, height_um = float(width), float(height)
    except ValueError:
        raise KitError(f"{lef}: MACRO {cell} has a garbled SIZE {width} BY {height}") from None
    if width_um <= 0 or height_um <= 0:
        raise KitError(f"{lef}: MACRO {cell} has a non-positive SIZE {width} BY {height}")
    return width_um * height_um


_VERILOG_COMMENT = re.compile(r'"(?:[^"\\\n]|\\.)*"|//[^\n]*|/\*.*?\*/', re.DOTALL)
_VERILOG_DIRECTIVE = re.compile(
    r"`(ifdef|ifndef|elsif|undef)[ \t]+(\w+)|`(else|endif)\b()|`(define)[ \t]+(\w+)[^\n]*"
)
_VERILOG_MODULE = re.compile(
    r"\bmodule\s+(\w+)\s*(?:#\s*\((?:[^()]|\([^()]*\))*\)\s*)?\((.*?)\)\s*;(.*?)\bendmodule\b",
    re.DOTALL,
)
_VERILOG_DECLARATION = re.compile(r"\b(input|output|inout)\b([^;]*);")
_VERILOG_NET_WORDS = re.compile(r"\b(wire|reg|tri|logic|signed|unsigned|supply0|supply1)\b|\[[^\]]*\]")


def _strip_verilog_comments(text: str) -> str:
    return _VERILOG_COMMENT.sub(lambda m: m.group(0) if m.group(0).startswith('"') else " ", text)


def _preprocess(text: str, path: str) -> str:
    # Keep the branches taken with no macro defined from outside, so USE_POWER_PINS and FUNCTIONAL are off
    defined: set[str] = set()
    stack: list[tuple[bool, bool]] = []
    active = True
    pieces: list[str] = []
    position = 0
    for match in _VERILOG_DIRECTIVE.finditer(text):
        if active:
            pieces.append(text[position:match.start()])
        position = match.end()
        word, name = [group for group in match.groups() if group is not None]
        if word in ("ifdef", "ifndef"):
            taken = (name in defined) == (word == "ifdef")
            stack.append((active, taken))
            active = active and taken
        elif word in ("elsif", "else", "endif") and not stack:
            raise KitError(f"{path}: `{word} without `ifdef")
        elif word == "elsif":
            parent, done = stack[-1]
            taken = not done and name in defined
            stack[-1] = (parent, done or taken)
            active = parent and taken
        elif word == "else":
            parent, done = stack[-1]
            stack[-1] = (parent, True)
            active = parent and not done
        elif word == "endif":
            active = stack.pop()[0]
        elif word == "define" and active:
            defined.add(name)
        elif word == "undef" and active:
            defined.discard(name)
    if stack:
        raise KitError(f"{path}: unterminated `ifdef")
    if active:
        pieces.append(text[position:])
    return "".join(pieces)


def _names(declaration: str) -> list[str]:
    cleaned = _VERILOG_NET_WORDS.sub(" ", declaration)
    return [name.strip() for name in cleaned.split(",") if name.strip()]


def _module_ports(path: str, cell: str, header: str, body: str) -> dict[str, str]:
    ports: list[str] = []
    directions: dict[str, str] = {}

    # Read the port list, which may carry ANSI directions
    direction = None
    for item in header.split(","):
        item = item.strip()
        if not item:
            continue
        keyword = re.match(r"(input|output|inout)\b", item)
        if keyword:
            direction = keyword.group(1)
        identifiers = re.findall(r"[A-Za-z_]\w*", _VERILOG_NET_WORDS.sub(" ", item))
        if not identifiers:
            raise KitError(f"{path}: module {cell} has a garbled port {item!r}")
        ports.append(identifiers[-1])
        if direction is not None:
            directions[identifiers[-1]] = direction

    # Add directions declared in the module body
    for declaration in _VERILOG_DECLARATION.finditer(body):
        for name in _names(declaration.group(2)):
            directions[name] = declaration.group(1)

    result = {}
    for port in ports:
        if port not in directions:
            raise KitError(f"{path}: module {cell} declares no direction for port {port}")
        if port not in _ALL_PG_NAMES:
            result[port] = directions[port]
    return result


@functools.lru_cache(maxsize=None)
def _verilog_modules(path: str) -> dict[str, tuple[str, str]]:
    text = _preprocess(_strip_verilog_comments(_read_text(Path(path))), path)
    modules: dict[str, tuple[str, str]] = {}
    for match in _VERILOG_MODULE.finditer(text):
        modules.setdefault(match.group(1), (match.group(2), match.group(3)))
    return modules


def pin_directions(verilog: Path, cell: str) -> dict[str, str]:
    modules = _verilog_modules(str(verilog))
    if cell not in modules:
        raise KitError(f"{verilog}: no module {cell}")
    header, body = modules[cell]
    return _module_ports(str(verilog), cell, header, body)


def supply_of(kit: str, pin: str, vdd: float) -> float:
    if kit not in PG_PINS:
        raise KitError(f"unknown kit {kit!r}, expected one of {', '.join(PG_PINS)}")
    pg_type = PG_PINS[kit].get(pin)
    if pg_type in _SUPPLIED_TYPES:
        return float(vdd)
    if pg_type in _GROUNDED_TYPES:
        return 0.0
    raise KitError(f"{kit}: {pin} is not a power or ground pin")


def signal_pins(kit: str, cell: str, pdk_root: str | Path | None = None) -> tuple[list[str], list[str]]:
    files = kit_files(kit, pdk_root)
    pins = subckt_pins(files.spice, cell)
    directions = pin_directions(files.verilog, cell)
    pg_pins = PG_PINS[kit]

    # Sort the .subckt pins by their Verilog direction
    inputs: list[str] = []
    outputs: list[str] = []
    for pin in pins:
        if pin in pg_pins:
            continue
        direction = directions.get(pin)
        if direction == "input":
            inputs.append(pin)
        elif direction == "output":
            outputs.append(pin)
        elif direction is None:
            raise KitError(f"{files.verilog}: {cell} has no signal port for .subckt pin {pin}")
        else:
            raise KitError(f"{files.verilog}: {cell} pin {pin} is {direction}, neither input nor output")

    # Reject Verilog ports that the netlist lacks
    missing = [port for port in directions if port not in pins]
    if missing:
        raise KitError(f"{files.spice}: .subckt {cell} lacks Verilog ports {', '.join(missing)}")
    return inputs, outputs
