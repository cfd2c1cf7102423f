# Damaged cache entries and concurrent runs, on sg13g2_inv_1

import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CELL = "sg13g2_inv_1"
FRAGMENT = Path("ihp-sg13g2") / "typ_1p20V_25C" / "cells" / f"{CELL}.lib"

pytestmark = pytest.mark.ngspice


def characterise(tmp_path: Path, out: str, cache: str = "cache", workers: int = 2) -> subprocess.Popen:
    env = dict(os.environ, IVORY_CACHE=str(tmp_path / cache), IVORY_RUNS=str(tmp_path / "runs"),
               PYTHONPATH=str(ROOT / "src"))
    command = [sys.executable, "-m", "ivory_span", "char", "--spec", str(ROOT / "spec" / "ivory.toml"),
               "--kit", "ihp-sg13g2", "--corner", "typ_1p20V_25C", "--cells", CELL,
               "--out", str(tmp_path / out), "--workers", str(workers)]
    return subprocess.Popen(command, cwd=tmp_path, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True)


def finish(process: subprocess.Popen) -> str:
    stdout, stderr = process.communicate()
    print(stdout + stderr, end="")
    assert process.returncode == 0, stderr
    return stderr


def test_damaged_entries_are_simulated_again(tmp_path):
    finish(characterise(tmp_path, "clean"))
    clean = (tmp_path / "clean" / FRAGMENT).read_bytes()
    entries = sorted((tmp_path / "cache").rglob("*.out"), key=lambda path: path.stat().st_size)
    print(f"{len(entries)} cache entries")

    # Cut the largest entry in half, then fill the next with random bytes
    damages = [(entries[-1], lambda data: data[:len(data) // 2]),
               (entries[-2], lambda data: random.Random(3).randbytes(len(data)))]
    for number, (entry, damage) in enumerate(damages):
        entry.write_bytes(damage(entry.read_bytes()))
        stderr = finish(characterise(tmp_path, f"again{number}"))
        assert f"{entry}: damaged cache entry" in stderr
        assert (tmp_path / f"again{number}" / FRAGMENT).read_bytes() == clean
        assert sorted((tmp_path / "cache").rglob("*.out"), key=lambda path: path.stat().st_size) == entries


def test_two_runs_of_one_cell_into_one_cache(tmp_path):
    first = characterise(tmp_path, "first", workers=1)
    second = characterise(tmp_path, "second", workers=1)
    finish(first)
    finish(second)
    assert (tmp_path / "first" / FRAGMENT).read_bytes() == (tmp_path / "second" / FRAGMENT).read_bytes()
    assert list((tmp_path / "runs").iterdir()) == []
