# Exit status of make signoff and tools/step

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def stand_in(folder: Path, verdict: str, status: int) -> dict[str, str]:
    """An environment whose PATH finds a signoff that prints a verdict and exits with status."""
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\necho \"SIGNOFF {verdict}\"\nexit {status}\n")
    script.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")


def make_signoff(tmp_path: Path, env: dict[str, str], *wrapper: str) -> subprocess.CompletedProcess:
    # Treat setup as done, so that no virtual environment is built here
    command = [*wrapper, "make", "-f", str(ROOT / "Makefile"), "-o", "setup", "signoff"]
    result = subprocess.run(command, cwd=tmp_path, env=env, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


@pytest.mark.parametrize("wrapper", [(), (str(ROOT / "tools" / "step"), "signoff")], ids=["make", "step"])
def test_failing_signoff_fails(tmp_path, wrapper):
    result = make_signoff(tmp_path, stand_in(tmp_path / "bin", "FAIL", 1), *wrapper)
    assert "SIGNOFF FAIL" in result.stdout
    assert result.returncode != 0
    if wrapper:
        name, seconds, status = (tmp_path / "build" / "steps.txt").read_text().split()
        assert name == "signoff" and int(status) != 0


@pytest.mark.parametrize("wrapper", [(), (str(ROOT / "tools" / "step"), "signoff")], ids=["make", "step"])
def test_open_signoff_passes(tmp_path, wrapper):
    result = make_signoff(tmp_path, stand_in(tmp_path / "bin", "OPEN", 0), *wrapper)
    assert result.stdout.count("SIGNOFF OPEN") == 2
    assert result.returncode == 0
    assert (tmp_path / "build" / "signoff-sky130hd.log").read_text() == "SIGNOFF OPEN\n"


def test_signoff_of_the_second_kit_counts(tmp_path):
    """Only the second kit fails, so a recipe that kept the last status alone would pass."""
    folder = tmp_path / "bin"
    env = stand_in(folder, "OPEN", 0)
    (folder / "signoff").write_text('#!/bin/sh\ncase "$2" in *ihp*) echo "SIGNOFF FAIL"; exit 1;; esac\n'
                                    'echo "SIGNOFF OPEN"\n')
    result = make_signoff(tmp_path, env)
    assert "SIGNOFF FAIL" in result.stdout
    assert result.returncode != 0
