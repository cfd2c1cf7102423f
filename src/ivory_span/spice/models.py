# Model files, .lib sections and .spiceinit

import functools
import re
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.(include|inc)\s+(\S+)", re.I)
LIBRARY = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)", re.I)
SECTION_START = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.I)
SECTION_END = re.compile(r"^\s*\.endl\b", re.I)
OSDI = re.compile(r"^\s*osdi\s+(\S+)", re.I)
SOURCEPATH = re.compile(r"^\s*setcs\s+sourcepath\s*=\s*\((.*)\)", re.I)
VARIABLE = re.compile(r"\$\{(\w+)\}|\$(\w+)")


class LoadError(FileNotFoundError):
    pass


def read_text(path: Path) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except OSError as exc:
        raise LoadError(f"{path}: cannot read ({exc.strerror or exc})") from None


def expand(text: str, variables: dict[str, str], source: str) -> str:
    """Replaces $NAME and ${NAME} as ngspice does from its environment. An
    unknown variable is an error, because ngspice would look for a wrong file."""
    def replace(match: re.Match) -> str:
        name = match.group(1) or match.group(2)
        if name not in variables:
            raise LoadError(f"{source}: unknown variable ${name} in {text!r}")
        return variables[name]

    return VARIABLE.sub(replace, text.strip("'\""))


@functools.lru_cache(maxsize=None)
def lib_sections(path: str) -> frozenset[str]:
    names = re.findall(r"^[ \t]*\.lib[ \t]+(\S+)[ \t]*$", read_text(Path(path)), re.I | re.M)
    return frozenset(name.lower() for name in names)


def section_lines(lines: list[str], section: str | None) -> list[str]:
    if section is None:
        return lines
    kept, inside = [], False
    for line in lines:
        start = SECTION_START.match(line)
        if start and start.group(1).lower() == section.lower():
            inside = True
            continue
        if inside and SECTION_END.match(line):
            break
        if inside:
            kept.append(line)
    return kept


def search_path(spiceinit: str, variables: dict[str, str], source: str) -> list[Path]:
    folders: list[Path] = []
    for line in spiceinit.splitlines():
        match = SOURCEPATH.match(line)
        if match:
            folders += [Path(expand(word, variables, source)) for word in match.group(1).split()
                        if word != "$sourcepath"]
    return folders


def locate(name: str, base: Path, folders: list[Path], variables: dict[str, str], source: str) -> Path:
    path = Path(expand(name, variables, source))
    candidates = [path] if path.is_absolute() else [base / path] + [folder / path for folder in folders]
    for candidate in candidates:
        if candidate.is_file():
            return candidate.resolve()
    raise LoadError(f"{source} loads {path}, which is in none of {[str(c) for c in candidates]}")


def loaded_files(deck: str, spiceinit: str, variables: dict[str, str], base: Path) -> list[Path]:
    """Every file that the deck and its .spiceinit load, followed through
    .include, .lib sections and osdi lines."""
    folders = search_path(spiceinit, variables, ".spiceinit")
    found: set[Path] = set()
    visited: set[tuple[Path, str | None]] = set()
    pending: list[tuple[list[str], Path, str]] = [(deck.splitlines(), base, "deck")]

    # Add the OSDI libraries of .spiceinit
    for line in spiceinit.splitlines():
        match = OSDI.match(line)
        if match:
            found.add(locate(match.group(1), base, folders, variables, ".spiceinit"))

    # Follow .include and .lib lines
    while pending:
        lines, folder, source = pending.pop()
        for line in lines:
            include, library = INCLUDE.match(line), LIBRARY.match(line)
            if include:
                path, section = locate(include.group(2), folder, folders, variables, source), None
            elif library:
                path, section = locate(library.group(1), folder, folders, variables, source), library.group(2)
            else:
                continue
            if (path, section) in visited:
                continue
            visited.add((path, section))
            found.add(path)
            pending.append((section_lines(read_text(path).splitlines(), section), path.parent, str(path)))
    return sorted(found)
