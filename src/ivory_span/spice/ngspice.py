# Running and reading ngspice

import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

REPORT_LINE = re.compile(r"^(point|attempt|vector) (\d+) (.*)$")
LOADED_BY_SPINIT = re.compile(r"^\s*(codemodel|osdi)\s+(\S+)", re.I)

# The watchdog of a run, many times its expected length. The speed runs of the README
# spent 2.99 CPU s of a sky130 deck outside its transients, mostly loading the
# models, and 0.039 CPU s a transient of a21oi;
# design review R17 measured 5.3 s and 0.073 s on another machine. The watchdog
# stops a stalled ngspice; no result depends on it.
LOAD_SECONDS = 6.0
TRANSIENT_SECONDS = 0.1
WATCHDOG_FACTOR = 20


class NgspiceError(RuntimeError):
    pass


@lru_cache(maxsize=None)
def binary() -> Path:
    found = shutil.which("ngspice")
    if found is None:
        raise NgspiceError("ngspice is not on the PATH")
    return Path(found).resolve()


@lru_cache(maxsize=None)
def installation() -> tuple[tuple[Path, bool], ...]:
    """The binary, its spinit and every code model or OSDI file that spinit
    names, each with whether it exists."""
    spinit = binary().parent.parent / "share" / "ngspice" / "scripts" / "spinit"
    if not spinit.is_file():
        raise NgspiceError(f"{spinit}: the spinit of {binary()} is missing")
    files = [(binary(), True), (spinit, True)]

    # Note absent files too, because spinit loads some only when a variable is set
    for line in spinit.read_text(errors="replace").splitlines():
        match = LOADED_BY_SPINIT.match(line)
        if match:
            path = Path(match.group(2))
            files.append((path.resolve() if path.is_file() else path, path.is_file()))
    return tuple(files)


@lru_cache(maxsize=None)
def version_line() -> str:
    result = subprocess.run([str(binary()), "--version"], capture_output=True, text=True, check=False)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise NgspiceError(f"ngspice --version printed no version line: {result.stdout!r} {result.stderr!r}")


def environment(env: dict[str, str]) -> dict[str, str]:
    """The variables that a run sees, without the SPICE ones of the caller."""
    variables = {key: value for key, value in os.environ.items() if not key.startswith("SPICE")}
    variables.update(env)
    return variables


def watchdog(analyses: int) -> float:
    """Seconds after which a run of this many analyses counts as stalled."""
    return WATCHDOG_FACTOR * (LOAD_SECONDS + TRANSIENT_SECONDS * analyses)


@dataclass(frozen=True)
class Run:
    output: str
    cpu: float      # user and system seconds of the ngspice process


def run(deck: str, folder: Path, spiceinit: str, env: dict[str, str], label: str, limit: float) -> Run:
    """Runs the deck in folder, and fails when ngspice is still running after limit seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit)

    # Keep a .spiceinit in the user's HOME out of the run, because ngspice reads it
    # when the run folder has none and it can change tolerances silently.
    run_env = environment(env)
    run_env.update({"HOME": str(folder), "OMP_NUM_THREADS": "1"})

    # Reap the process with wait4, which gives its own usage. The children's usage of the caller
    # would also count any other child reaped meanwhile, such as a pool worker that retires.
    stopped = threading.Event()
    with open(folder / "ngspice.out", "w+", encoding="utf-8", errors="replace") as stdout, \
            open(folder / "ngspice.err", "w+", encoding="utf-8", errors="replace") as stderr:
        process = subprocess.Popen([str(binary()), "-b", "deck.sp"], cwd=folder, env=run_env, stdout=stdout,
                                   stderr=stderr)

        def stop() -> None:
            stopped.set()
            process.kill()

        timer = threading.Timer(limit, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        stdout.seek(0)
        stderr.seek(0)
        result = subprocess.CompletedProcess(process.args, process.returncode, stdout.read(), stderr.read())
    (folder / "ngspice.out").unlink()
    (folder / "ngspice.err").unlink()
    if stopped.is_set():
        raise NgspiceError(f"{label}: ngspice was still running after its watchdog of {limit:g} s "
                           f"and was stopped")
    cpu = usage.ru_utime + usage.ru_stime
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise NgspiceError(f"{label}: ngspice exited with {result.returncode}: {last_error(output)}")
    fatal = [line for line in output.splitlines()
             if re.search(r"\b(fatal|aborted|cannot open|could not find|unknown subckt)\b", line, re.I)]
    if fatal:
        raise NgspiceError(f"{label}: {fatal[0].strip()}")
    return Run(output, cpu)


def last_error(output: str) -> str:
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    errors = [line for line in lines if "rror" in line]
    if errors:
        return errors[-1]
    return lines[-1] if lines else "no output"


def read_lines(output: str, kind: str, names: list[str], label: str) -> list[tuple[int, dict[str, float | None]]]:
    """Reads 'KIND N name=value ...' lines in their order. A value that ngspice left empty
    is a failed measurement (None); anything else that is not a finite number is an error."""
    lines = []
    for line in output.splitlines():
        match = REPORT_LINE.match(line.strip().strip('"'))
        if not match or match.group(1) != kind:
            continue
        index = int(match.group(2))
        values: dict[str, float | None] = {}
        for token in match.group(3).split():
            name, equals, text = token.partition("=")
            if not equals or name not in names:
                raise NgspiceError(f"{label}: unparsed token {token!r} in line {line.strip()!r}")
            values[name] = parse_value(text, line, label)
        if set(values) != set(names):
            raise NgspiceError(f"{label}: line {line.strip()!r} lacks {sorted(set(names) - set(values))}")
        lines.append((index, values))
    return lines


def read_reports(output: str, kind: str, names: list[str], label: str) -> dict[int, dict[str, float | None]]:
    """Reads 'KIND N name=value ...' lines, each N once."""
    reports: dict[int, dict[str, float | None]] = {}
    for index, values in read_lines(output, kind, names, label):
        if index in reports:
            raise NgspiceError(f"{label}: {kind} {index} reported twice")
        reports[index] = values
    return reports


def parse_value(text: str, line: str, label: str) -> float | None:
    if text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise NgspiceError(f"{label}: unparsed value {text!r} in line {line.strip()!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise NgspiceError(f"{label}: value {text!r} is not finite in line {line.strip()!r}")
    return value
