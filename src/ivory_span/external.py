# Runs of outside tools

import re
import subprocess
from pathlib import Path

# A stalled tool must still end. The reads and benches of a small design take well under a
# second, and no result depends on the watchdog.
WATCHDOG = 120


def run_logged(command: list[str], folder: Path, log: Path, messages: re.Pattern, error: type[Exception]) -> list[str]:
    """Runs the command in folder with both streams in log and returns the log's lines. A line that
    matches messages, a nonzero exit and a run past the watchdog raise error, naming the log."""
    name = Path(command[0]).name
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                encoding="utf-8", errors="replace", check=False, timeout=WATCHDOG)
    except subprocess.TimeoutExpired as timeout:
        output = timeout.stdout.decode(errors="replace") if isinstance(timeout.stdout, bytes) else timeout.stdout
        log.write_text(output or "")
        raise error(f"{log}: {name} was still running after its watchdog of {WATCHDOG} s and was stopped") from None
    log.write_text(result.stdout)
    lines = result.stdout.splitlines()

    # fail on the tool's own messages, then on the exit
    for number, line in enumerate(lines, 1):
        if messages.match(line):
            raise error(f"{log}:{number}: {line}")
    if result.returncode != 0:
        last = f": {lines[-1]}" if lines else ", printing nothing"
        raise error(f"{log}:{len(lines)}: {name} exited with {result.returncode}{last}")
    return lines
