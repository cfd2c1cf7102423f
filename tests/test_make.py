# Exit status of make signoff and tools/step

import os
import shutil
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
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff", dirs_exist_ok=True)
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


def test_no_signoff_configuration_fails(tmp_path):
    """A signoff step with nothing to run must not pass."""
    env = stand_in(tmp_path / "bin", "OPEN", 0)
    command = ["make", "-f", str(ROOT / "Makefile"), "-o", "setup", "signoff"]
    result = subprocess.run(command, cwd=tmp_path, env=env, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "SIGNOFF" not in result.stdout


def make_rebuilt(tmp_path: Path) -> subprocess.CompletedProcess:
    command = ["make", "-f", str(ROOT / "Makefile"), "rebuilt"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def fragment_pair(tmp_path: Path, name: str, built: str, committed: str | None) -> None:
    folder = Path("sky130hd") / "tt_025C_1v80" / "cells"
    (tmp_path / "build" / "lib" / folder).mkdir(parents=True, exist_ok=True)
    (tmp_path / "build" / "lib" / folder / name).write_text(built)
    if committed is not None:
        (tmp_path / "lib" / folder).mkdir(parents=True, exist_ok=True)
        (tmp_path / "lib" / folder / name).write_text(committed)


def test_rebuilt_equal_fragments_pass(tmp_path):
    fragment_pair(tmp_path, "a.lib", "cell_rise 0.1\n", "cell_rise 0.1\n")
    fragment_pair(tmp_path, "b.lib", "cell_fall 0.2\n", "cell_fall 0.2\n")
    result = make_rebuilt(tmp_path)
    assert result.returncode == 0
    assert "2 rebuilt fragments and 0 limits records equal the committed ones" in result.stdout


def limits_pair(tmp_path: Path, built: str, committed: str | None) -> None:
    folder = Path("sky130hd") / "tt_025C_1v20"
    (tmp_path / "build" / "lib" / folder).mkdir(parents=True, exist_ok=True)
    (tmp_path / "build" / "lib" / folder / "limits.json").write_text(built)
    if committed is not None:
        (tmp_path / "lib" / folder).mkdir(parents=True, exist_ok=True)
        (tmp_path / "lib" / folder / "limits.json").write_text(committed)


def test_rebuilt_equal_limits_records_pass(tmp_path):
    fragment_pair(tmp_path, "a.lib", "cell_rise 0.1\n", "cell_rise 0.1\n")
    limits_pair(tmp_path, '{"slew_end": 5.79281}\n', '{"slew_end": 5.79281}\n')
    result = make_rebuilt(tmp_path)
    assert result.returncode == 0
    assert "1 rebuilt fragments and 1 limits records equal the committed ones" in result.stdout


@pytest.mark.parametrize("built, committed", [('{"slew_end": 5.79282}\n', '{"slew_end": 5.79281}\n'),
                                              ('{"slew_end": 5.79281}\n', '{"slew_end": 5.79282}\n'),
                                              ('{"slew_end": 5.79281}\n', None)],
                         ids=["greater built", "greater committed", "no committed"])
def test_rebuilt_differing_or_missing_limits_record_fails(tmp_path, built, committed):
    fragment_pair(tmp_path, "a.lib", "cell_rise 0.1\n", "cell_rise 0.1\n")
    limits_pair(tmp_path, built, committed)
    assert make_rebuilt(tmp_path).returncode != 0


@pytest.mark.parametrize("built, committed", [("0.1000001\n", "0.1\n"), ("0.1\n", "0.1000001\n"), ("0.1\n", None)],
                         ids=["longer built", "longer committed", "no committed"])
def test_rebuilt_differing_or_missing_fragment_fails(tmp_path, built, committed):
    fragment_pair(tmp_path, "a.lib", "cell_rise 0.1\n", "cell_rise 0.1\n")
    fragment_pair(tmp_path, "b.lib", built, committed)
    assert make_rebuilt(tmp_path).returncode != 0


def test_rebuilt_without_fragments_fails(tmp_path):
    assert make_rebuilt(tmp_path).returncode != 0


@pytest.mark.parametrize("failing", ["first", "second"])
def test_a_failing_corner_fails_merge(tmp_path, failing):
    """A stand-in python lists two corners and fails the merge of one of them."""
    python = tmp_path / "python"
    python.write_text('#!/bin/sh\ncase "$*" in\n'
                      '  *" built "*) printf "sky130hd first\\nihp-sg13g2 second\\n";;\n'
                      f'  *"--corner {failing} "*) echo "merge of {failing} fails"; exit 2;;\n'
                      '  *) echo "merged $*";;\nesac\n')
    python.chmod(0o755)
    command = ["make", "-f", str(ROOT / "Makefile"), "-o", "setup", "merge", f"PY={python}"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert f"merge of {failing} fails" in result.stdout

    # Stop at the first failure, so the second corner is never merged after the first fails
    merged = [line for line in result.stdout.splitlines() if line.startswith("merged ")]
    assert [line.split("--corner ")[1].split()[0] for line in merged] == ([] if failing == "first" else ["first"])


def make_views(tmp_path: Path, committed: str | None) -> subprocess.CompletedProcess:
    """A stand-in python lists one corner and writes one cell model as views would, beside a
    committed model of the given text (or none)."""
    python = tmp_path / "python"
    python.write_text('#!/bin/sh\ncase "$*" in\n'
                      '  *" built "*) printf "sky130hd first\\n";;\n'
                      '  *" views "*) mkdir -p build/views/sky130hd/first/verilog && '
                      'echo "module cell;" > build/views/sky130hd/first/verilog/cell.v;;\n'
                      '  *) exit 3;;\nesac\n')
    python.chmod(0o755)
    if committed is not None:
        (tmp_path / "verilog" / "sky130hd" / "first").mkdir(parents=True)
        (tmp_path / "verilog" / "sky130hd" / "first" / "cell.v").write_text(committed)
    command = ["make", "-f", str(ROOT / "Makefile"), "-o", "setup", "views", f"PY={python}"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def test_views_with_the_committed_models_pass(tmp_path):
    assert make_views(tmp_path, "module cell;\n").returncode == 0


@pytest.mark.parametrize("committed", ["module other;\n", None], ids=["differing", "missing"])
def test_views_with_other_or_no_committed_models_fail(tmp_path, committed):
    assert make_views(tmp_path, committed).returncode != 0
