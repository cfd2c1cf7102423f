# OpenSTA runs of the tests

import shutil
import subprocess
from pathlib import Path

import pytest

TIMEOUT = 60


def run(folder: Path, lines: list[str], script: str, subject: str) -> subprocess.CompletedProcess:
    """Runs the Tcl lines in OpenSTA from folder and keeps its output in sta.log."""
    binary = shutil.which("sta")
    if binary is None:
        pytest.fail("OpenSTA (sta) is not on the PATH")
    path = folder / script
    path.write_text("\n".join(lines) + "\n")

    # A stalled OpenSTA must still end, so the run has a watchdog and reaching it fails the test.
    print(f"  running {binary} -no_splash -no_init -exit {script} on {subject}", flush=True)
    try:
        result = subprocess.run([binary, "-no_splash", "-no_init", "-exit", str(path)], cwd=folder,
                                capture_output=True, encoding="utf-8", errors="replace", timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"OpenSTA was still running after {TIMEOUT} s")
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    return result
