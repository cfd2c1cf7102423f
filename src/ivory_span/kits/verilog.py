# Verilog port reader

import functools
import re
from pathlib import Path

from .netlist import read_text
from .table import ALL_PG_NAMES, KitError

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
        if port not in ALL_PG_NAMES:
            result[port] = directions[port]
    return result


@functools.lru_cache(maxsize=None)
def _verilog_modules(path: str) -> dict[str, tuple[str, str]]:
    text = _preprocess(_strip_verilog_comments(read_text(Path(path))), path)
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
