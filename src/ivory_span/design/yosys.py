# Yosys mapping

import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

SCRIPT = "map.ys"
LOG = "yosys.log"
OUTPUTS = ("mapped.v", "mapped.json")
WATCHDOG = 600
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
SCRIPT_PATH = re.compile(r"[^\s;#\"'\\]+")

# ABC's scorr step looks for sequential equivalences and finds none in a design without flip-flops
FLOW_WARNINGS = ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',)


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Mapped:
    top: str
    liberty: Path
    verilog: Path          # mapped.v
    json: Path             # mapped.json
    log: Path
    seconds: float         # yosys wall time


def script_text(verilog: Path, top: str, liberty: Path) -> str:
    template = Template(resources.files(__package__).joinpath(SCRIPT).read_text(encoding="utf-8"))
    return template.substitute(verilog=verilog, top=top, liberty=liberty)


def log_problems(text: str) -> list[str]:
    """Lines that fail a run: errors, Yosys warnings and ABC warnings outside the flow's own."""
    problems = []
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith(("ERROR", "Warning:", "ABC: Error", "ABC: ERROR")):
            problems.append(line)
        elif line.startswith("ABC: Warning") and line not in FLOW_WARNINGS:
            problems.append(line)
    return problems


def map_design(verilog: Path, top: str, liberty: Path, out_folder: Path) -> Mapped:
    """Maps the glue logic of a design onto one Liberty library with Yosys and ABC, keeping the
    instances that the design names, and writes mapped.v, mapped.json and yosys.log in out_folder."""
    verilog = Path(verilog).absolute()
    liberty = Path(liberty).absolute()
    out_folder = Path(out_folder).absolute()
    if not IDENTIFIER.fullmatch(top):
        raise DesignError(f"{verilog}: top {top!r} is not a Verilog identifier")
    for path in (verilog, liberty, out_folder):
        if not SCRIPT_PATH.fullmatch(str(path)):
            raise DesignError(f"{path}: a path with a space, quote, backslash, ';' or '#' cannot go in a Yosys script")
    for path in (verilog, liberty):
        if not path.is_file():
            raise DesignError(f"{path}: no such file")
    binary = shutil.which("yosys")
    if binary is None:
        raise DesignError("yosys is not on the PATH")

    # Remove the outputs of an earlier run, so that a run which writes none cannot pass
    out_folder.mkdir(parents=True, exist_ok=True)
    log = out_folder / LOG
    for name in (LOG, *OUTPUTS):
        (out_folder / name).unlink(missing_ok=True)
    (out_folder / SCRIPT).write_text(script_text(verilog, top, liberty), encoding="utf-8")

    # Run yosys from the output folder
    start = time.perf_counter()
    try:
        result = subprocess.run([binary, "-q", "-l", LOG, "-s", SCRIPT], cwd=out_folder, capture_output=True,
                                encoding="utf-8", errors="replace", timeout=WATCHDOG)
    except subprocess.TimeoutExpired:
        raise DesignError(f"{log}: yosys was still running after {WATCHDOG} s") from None
    seconds = time.perf_counter() - start

    # Fail on the exit code, on any error or warning line and on a missing output
    if not log.is_file():
        raise DesignError(f"{log}: yosys wrote no log (exit {result.returncode}): {result.stderr.strip()[-500:]}")
    problems = log_problems(log.read_text(encoding="utf-8", errors="replace"))
    if result.returncode != 0 or problems:
        shown = "; ".join(problems[:3]) or result.stderr.strip()[-500:]
        raise DesignError(f"{log}: yosys failed on {verilog.name} with {liberty.name} "
                          f"(exit {result.returncode}, {len(problems)} error or warning lines): {shown}")
    for name in OUTPUTS:
        if not (out_folder / name).is_file():
            raise DesignError(f"{log}: yosys exited 0 but wrote no {name}")

    return Mapped(top=top, liberty=liberty, verilog=out_folder / OUTPUTS[0], json=out_folder / OUTPUTS[1],
                  log=log, seconds=seconds)
