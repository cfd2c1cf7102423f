# Content-addressed cache and run folders

import hashlib
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import models, ngspice

ENTRY_FORMAT = "ivory-span cache entry 2"

_file_digests: dict[tuple, str] = {}


class EntryError(ValueError):
    pass


@dataclass(frozen=True)
class Job:
    deck: str
    spiceinit: str
    env: tuple[tuple[str, str], ...]
    label: str
    analyses: int = 1      # sizes the watchdog; not part of the key


@dataclass(frozen=True)
class Outcome:
    value: object
    cpu: float             # ngspice CPU seconds; zero where the cache held the output
    cached: bool = False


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


def cache_key(job: Job, base: Path | None = None) -> str:
    variables = ngspice.environment(dict(job.env))
    digest = hashlib.sha256()
    for part in (ENTRY_FORMAT, job.deck, job.spiceinit, ngspice.version_line()):
        digest.update(part.encode())
        digest.update(b"\0")

    # Hash the simulator itself, because two builds can print the same version line
    for path, present in ngspice.installation():
        digest.update(str(path).encode())
        digest.update(file_digest(path).encode() if present else b"absent")
    for path in models.loaded_files(job.deck, job.spiceinit, variables, base or Path.cwd()):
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


def run_job(job: Job, cache: Path, runs: Path, read: Callable[[str], object] = unchanged) -> Outcome:
    """Returns read(output) of the job, from the cache where an entry holds a
    complete output. A fresh output is cached only after read accepts it."""
    key = cache_key(job)
    entry = cache / key[:2] / f"{key}.out"
    if entry.is_file():
        try:
            return Outcome(read(load_entry(entry)), 0.0, True)
        except (EntryError, ngspice.NgspiceError) as error:
            print(f"{entry}: damaged cache entry ({error}), removed and simulated again",
                  file=sys.stderr, flush=True)
            entry.unlink(missing_ok=True)

    # Run in a folder of its own, so two runs of one deck never share one
    runs.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{key[:16]}-", dir=runs))
    try:
        ran = ngspice.run(job.deck, folder, job.spiceinit, dict(job.env), job.label,
                          ngspice.watchdog(job.analyses))
        result = read(ran.output)
    except ngspice.NgspiceError as error:
        raise ngspice.NgspiceError(f"{error} (run folder {folder})") from None
    store_entry(entry, ran.output)
    shutil.rmtree(folder, ignore_errors=True)
    return Outcome(result, ran.cpu)
