# Planted faults of signoff

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / "build" / "venv" / "bin" / "python"
FAULTS = tomllib.loads((ROOT / "signoff" / "sky130hd.toml").read_text()).get("fault", [])


def fault(name: str) -> dict:
    return next(entry for entry in FAULTS if entry["name"] == name)


def project_copy(folder: Path) -> Path:
    skip = shutil.ignore_patterns("__pycache__")
    shutil.copytree(ROOT / "src", folder / "src", ignore=skip)
    shutil.copytree(ROOT / "tests" / "cases" / "nets", folder / "tests" / "cases" / "nets", ignore=skip)
    return folder


def run_command(entry: dict, folder: Path, work: Path) -> subprocess.CompletedProcess:
    # Give the venv python by absolute path, because the copy has no build folder
    command = entry["command"].replace("build/venv/bin/python", str(PYTHON), 1)
    assert command != entry["command"]
    env = dict(os.environ, IVORY_CACHE=str(work / "cache"), IVORY_RUNS=str(work / "runs"))
    print(f"running in {folder}: {command}", flush=True)
    result = subprocess.run(command, shell=True, cwd=folder, env=env, capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    return result


def test_the_faults_are_the_patches_of_tests_faults():
    planted = sorted(entry["patch"] for entry in FAULTS)
    assert planted == sorted(str(path.relative_to(ROOT)) for path in (ROOT / "tests" / "faults").glob("*.patch"))
    assert planted


@pytest.mark.parametrize("entry", FAULTS, ids=[entry["name"] for entry in FAULTS])
def test_a_fault_is_a_deliberate_patch_that_applies(entry):
    patch = ROOT / entry["patch"]
    assert entry["patch"].startswith("tests/faults/") and patch.is_file()
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    check = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert check.returncode == 0, check.stderr
    assert entry["command"].startswith("PYTHONPATH=src ")


def test_the_copy_imports_its_own_code(tmp_path):
    folder = project_copy(tmp_path / "copy")
    result = subprocess.run([str(PYTHON), "-c", "import ivory_span; print(ivory_span.__file__)"], cwd=folder,
                            env=dict(os.environ, PYTHONPATH="src"), capture_output=True, text=True, check=True)
    imported = Path(result.stdout.strip())
    print(imported)
    assert imported.is_relative_to(folder)
    assert not imported.is_relative_to(ROOT / "src")


def test_the_planted_spef_fault_fails_its_command(tmp_path):
    entry = fault("spef_resistance")
    folder = project_copy(tmp_path / "copy")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / entry["patch"])], cwd=folder, check=True)
    result = run_command(entry, folder, tmp_path)
    assert result.returncode == 1
    assert entry["says"] == "playback misses" and entry["says"] in result.stdout


def test_the_unpatched_copy_passes_the_same_command(tmp_path):
    entry = fault("spef_resistance")
    result = run_command(entry, project_copy(tmp_path / "copy"), tmp_path)
    assert result.returncode == 0
    assert entry["says"] not in result.stdout
