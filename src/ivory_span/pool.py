# Deck pool and content-addressed cache

import hashlib
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import ngspice

INCLUDE = re.compile(r"^\s*\.(include|inc)\s+(\S+)", re.I)
LIBRARY = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)", re.I)
SECTION_START = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.I)
SECTION_END = re.compile(r"^\s*\.endl\b", re.I)
OSDI = re.compile(r"^\s*osdi\s+(\S+)", re.I)
SOURCEPATH = re.compile(r"^\s*setcs\s+sourcepath\s*=\s*\((.*)\)", re.I)
ENTRY_FORMAT = "ivory-span cache entry 2"

_file_digests: dict[tuple, str] = {}


class EntryError(ValueError):
    pass


class LoadError(FileNotFoundError):
    pass


@dataclass(frozen=True)
class Job:
    deck: str
    spiceinit: str
    env: tuple[tuple[str, str], ...]
    label: str
    options: tuple[str, ...] = field(default=())


def default_cache() -> Path:
    return Path(os.environ.get("IVORY_CACHE", "build/cache")).resolve()


def default_runs() -> Path:
    return Path(os.environ.get("IVORY_RUNS", "build/runs")).resolve()


def file_digest(path: Path) -> str:
    # The change time is part of the key because tools can set a file's
    # modification time back, and nothing sets the change time.
    stat = path.stat()
    key = (str(path), stat.st_ino, stat.st_size, stat.st_mtime_ns, stat.st_ctime_ns)
    if key not in _file_digests:
        _file_digests[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _file_digests[key]


def expand(text: str, env: dict[str, str]) -> str:
    text = text.strip("'\"")
    return re.sub(r"\$(\w+)", lambda match: env.get(match.group(1), os.environ.get(match.group(1), match.group(0))), text)


def search_path(spiceinit: str, env: dict[str, str]) -> list[Path]:
    folders: list[Path] = []
    for line in spiceinit.splitlines():
        match = SOURCEPATH.match(line)
        if match:
            folders += [Path(expand(word, env)) for word in match.group(1).split() if word != "$sourcepath"]
    return folders


def locate(name: str, base: Path, folders: list[Path], env: dict[str, str]) -> Path:
    path = Path(expand(name, env))
    candidates = [path] if path.is_absolute() else [base / path] + [folder / path for folder in folders]
    for candidate in candidates:
        if candidate.is_file():
            return candidate.resolve()
    raise LoadError(f"deck loads {name}, which is in none of {[str(c) for c in candidates]}")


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


def loaded_files(deck: str, spiceinit: str, env: dict[str, str], base: Path) -> list[Path]:
    """Every file that the deck and its .spiceinit load, followed through
    .include, .lib sections and osdi lines."""
    folders = search_path(spiceinit, env)
    found: set[Path] = set()
    visited: set[tuple[Path, str | None]] = set()
    pending: list[tuple[list[str], Path]] = [(deck.splitlines(), base)]

    for line in spiceinit.splitlines():
        match = OSDI.match(line)
        if match:
            found.add(locate(match.group(1), base, folders, env))

    while pending:
        lines, folder = pending.pop()
        for line in lines:
            include, library = INCLUDE.match(line), LIBRARY.match(line)
            if include:
                path, section = locate(include.group(2), folder, folders, env), None
            elif library:
                path, section = locate(library.group(1), folder, folders, env), library.group(2)
            else:
                continue
            if (path, section) in visited:
                continue
            visited.add((path, section))
            found.add(path)
            text = path.read_text(errors="replace").splitlines()
            pending.append((section_lines(text, section), path.parent))
    return sorted(found)


def cache_key(job: Job, base: Path | None = None) -> str:
    env = dict(job.env)
    digest = hashlib.sha256()
    for part in (ENTRY_FORMAT, job.deck, job.spiceinit, ngspice.version_line(), *job.options):
        digest.update(part.encode())
        digest.update(b"\0")

    # Hash the simulator itself, because two builds can print the same version line
    for path, present in ngspice.installation():
        digest.update(str(path).encode())
        digest.update(file_digest(path).encode() if present else b"absent")
    for path in loaded_files(job.deck, job.spiceinit, env, base or Path.cwd()):
        digest.update(str(path).encode())
        digest.update(file_digest(path).encode())
    return digest.hexdigest()


def store_entry(entry: Path, output: str) -> None:
    body = output.encode()
    head = f"{ENTRY_FORMAT} sha256={hashlib.sha256(body).hexdigest()}\n".encode()

    # Write under a name of its own and rename, so an interrupted run leaves no half entry
    entry.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f"{entry.name}.", suffix=".tmp", dir=entry.parent)
    with os.fdopen(handle, "wb") as stream:
        stream.write(head + body)
    os.chmod(temporary, 0o644)
    os.replace(temporary, entry)


def load_entry(entry: Path) -> str:
    data = entry.read_bytes()
    head, newline, body = data.partition(b"\n")
    expected = f"{ENTRY_FORMAT} sha256={hashlib.sha256(body).hexdigest()}".encode()
    if not newline or head != expected:
        raise EntryError("its digest does not match its output")
    return body.decode()


def unchanged(output: str):
    return output


def run_job(job: Job, cache: Path, runs: Path, read: Callable[[str], object] = unchanged):
    """Returns read(output) of the job, from the cache where an entry holds a
    complete output. A fresh output is cached only after read accepts it."""
    key = cache_key(job)
    entry = cache / key[:2] / f"{key}.out"
    if entry.is_file():
        try:
            return read(load_entry(entry))
        except (EntryError, ngspice.NgspiceError) as error:
            print(f"{entry}: damaged cache entry ({error}), removed and simulated again",
                  file=sys.stderr, flush=True)
            entry.unlink(missing_ok=True)

    # Run in a folder of its own, so two runs of one deck never share one
    runs.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{key[:16]}-", dir=runs))
    try:
        output = ngspice.run(job.deck, folder, job.spiceinit, dict(job.env), job.label)
        result = read(output)
    except ngspice.NgspiceError as error:
        raise ngspice.NgspiceError(f"{error} (run folder {folder})") from None
    store_entry(entry, output)
    shutil.rmtree(folder, ignore_errors=True)
    return result

