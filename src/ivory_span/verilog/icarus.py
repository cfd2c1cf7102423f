# Icarus Verilog SDF simulation

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from ..external import run_logged

MESSAGE = re.compile(r"^(SDF ERROR|SDF WARNING|Error|Warning)")
CHANGE = re.compile(r"^change (\S+) ([01xz]) (\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)$")
COMMENT = re.compile(r"//[^\n]*")
VALUE = re.compile(r"\(([-+0-9.eE:\s]*)\)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
TIMESCALE = re.compile(r"\(\s*TIMESCALE\s+([^()]*)\)")


class IcarusError(ValueError):
    pass


@dataclass(frozen=True)
class Change:
    output: str
    value: str       # 0, 1, x or z
    time: int        # ps


def check_sdf(sdf: Path) -> None:
    """Fails on an SDF whose values vvp would misread or drop without a message."""
    if not sdf.is_file():
        raise IcarusError(f"{sdf}: the SDF file is missing")
    text = COMMENT.sub(lambda match: " " * len(match.group()), sdf.read_text(errors="replace"))

    # vvp reads every value in the module's own unit, 1 ns in the bench and the cell models
    timescales = TIMESCALE.findall(text)
    if len(timescales) != 1 or not re.fullmatch(r"1(\.0*)?\s*ns", timescales[0].strip()):
        found = ", ".join(value.strip() for value in timescales) or "no TIMESCALE"
        raise IcarusError(f"{sdf}: the SDF states {found}, not one TIMESCALE of 1ns, and vvp reads every "
                          f"value in the module's own unit of 1 ns")

    # A triple with an empty typical field annotates nothing
    for match in VALUE.finditer(text):
        fields = match.group(1).split(":")
        if (len(fields) not in (1, 3) or not fields[len(fields) // 2].strip()
                or any(not NUMBER.fullmatch(field.strip()) for field in fields if field.strip())):
            number = text.count("\n", 0, match.start()) + 1
            raise IcarusError(f"{sdf}:{number}: delay value {match.group()!r} is neither one number nor "
                              f"a triple with a typical value, and vvp would annotate nothing from it")


def tool(name: str) -> str:
    binary = shutil.which(name)
    if binary is None:
        raise IcarusError(f"{name} is not on the PATH")
    return binary


def execute(command: list[str], folder: Path, log: Path) -> list[str]:
    """Runs the command in folder with both streams in log, failing on every message line."""
    return run_logged(command, folder, log, MESSAGE, IcarusError)


def parse_changes(log: Path, lines: list[str]) -> list[Change]:
    """The change lines of a vvp log. Any other line but the one of $finish fails."""
    changes = []
    finished = 0
    for number, line in enumerate(lines, 1):
        match = CHANGE.match(line)
        if match:
            changes.append(Change(match.group(1), match.group(2), int(match.group(3))))
        elif FINISH.match(line):
            finished += 1
        else:
            raise IcarusError(f"{log}:{number}: unparsed line {line!r}")
    if finished != 1:
        raise IcarusError(f"{log}: the simulation did not end at the bench's own $finish")
    return changes


def run(files: list[Path], sdf: Path, bench: str, folder: Path) -> list[Change]:
    """Compiles the bench with the files, simulates it in folder with the SDF beside it, and
    returns every output change. The logs are iverilog.log and vvp.log."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    check_sdf(sdf)

    # Bench and SDF in the run folder
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / sdf.name).exists() or not (folder / sdf.name).samefile(sdf):
        shutil.copyfile(sdf, folder / sdf.name)
    (folder / "bench.v").write_text(bench)

    # Compile, where a clean compile prints nothing
    log = folder / "iverilog.log"
    sources = [str(Path(path).resolve()) for path in files]
    command = [iverilog, "-g2012", "-gspecify", "-ginterconnect", "-o", "bench.vvp", "bench.v", *sources]
    lines = execute(command, folder, log)
    for number, line in enumerate(lines, 1):
        if line.strip():
            raise IcarusError(f"{log}:{number}: unparsed line {line!r}")

    # Simulate with SDF warnings, an extended argument that vvp takes after the file
    log = folder / "vvp.log"
    lines = execute([vvp, "bench.vvp", "-sdf-warn"], folder, log)
    return parse_changes(log, lines)
