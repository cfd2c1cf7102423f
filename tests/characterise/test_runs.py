# Tests that run ngspice on the kits' netlists

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from joblib import Parallel, delayed
from sympy import Symbol, Xor
from sympy.logic.inference import satisfiable
from sympy.parsing.sympy_parser import parse_expr

from ivory_span import cli, kits
from ivory_span.characterise import logic, timing
from ivory_span.characterise.setting import setting_of
from ivory_span.characterise.states import run_states
from ivory_span.spice import cache, ngspice

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "spec" / "ivory.toml"
NOMINAL = {"sky130hd": "tt_025C_1v80", "ihp-sg13g2": "typ_1p20V_25C"}

pytestmark = pytest.mark.ngspice


def kit_function(liberty: Path, cell_name: str, pin: str) -> str:
    """The function string of one output in the kit's shipped Liberty."""
    text = liberty.read_text()
    start = re.search(r'cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell_name), text)
    assert start, f"{cell_name} not in {liberty}"
    depth, position = 1, start.end()
    while depth:
        character = text[position]
        depth += {"{": 1, "}": -1}.get(character, 0)
        position += 1
    body = text[start.end():position]
    pin_start = re.search(r'pin\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(pin), body)
    assert pin_start, f"{cell_name} has no pin {pin}"
    found = re.search(r'function\s*:\s*"([^"]+)"', body[pin_start.end():])
    assert found, f"{cell_name} pin {pin} has no function"
    return found.group(1)


def boolean(text: str, inputs: list[str]):
    """Reads a Liberty function with the operators ! & * | + ^."""
    names = {name: Symbol(name) for name in inputs}
    python = text.replace("!", "~").replace("*", "&").replace("+", "|")
    return parse_expr(python, local_dict=names, transformations=())


def found_functions(kit_name: str, tmp_path: Path):
    kit, corner = cli.kit_and_corner(str(SPEC), kit_name, NOMINAL[kit_name])
    setting = setting_of(kit, corner)
    facts = [kits.cell_facts(setting.files, name) for name in kit.cells]
    states = Parallel(n_jobs=min(len(facts), os.cpu_count()), backend="loky")(
        delayed(run_states)(setting, one, tmp_path / "cache", tmp_path / "runs") for one in facts)
    return corner, facts, states


@pytest.mark.parametrize("kit_name", ["sky130hd", "ihp-sg13g2"])
def test_functions_equal_the_kit_functions(kit_name, tmp_path):
    corner, facts, states = found_functions(kit_name, tmp_path)
    for one, found in zip(facts, states):
        for output in one.outputs:
            ours = logic.function(list(one.inputs), found.tables[output], one.name)
            theirs = kit_function(corner.header, one.name, output)
            difference = Xor(boolean(ours, list(one.inputs)), boolean(theirs, list(one.inputs)))
            print(f"{one.name} {output}: ours {ours}, kit {theirs}")
            assert satisfiable(difference) is False, f"{one.name}: {ours} differs from the kit's {theirs}"


def inverter_points(kit_name: str):
    kit, corner = cli.kit_and_corner(str(SPEC), kit_name, NOMINAL[kit_name])
    setting = setting_of(kit, corner)
    name = [cell_name for cell_name in kit.cells if cell_name.endswith("inv_1")][0]
    facts = kits.cell_facts(setting.files, name)
    state = logic.arcs(list(facts.inputs), facts.outputs[0], {(0,): 1, (1,): 0})[0]
    return setting, facts, state


def test_home_spiceinit_changes_nothing(tmp_path, monkeypatch):
    setting, facts, arc = inverter_points("ihp-sg13g2")
    points = [timing.TimingPoint(0.0186, 0.001, arc.states[0]), timing.TimingPoint(0.174, 0.05, arc.states[0])]

    clean = timing.measure(setting, facts, arc, points, tmp_path / "cache_clean", tmp_path / "runs_clean")
    deck = timing.timing_deck(setting, facts, arc, points)
    key_clean = cache.cache_key(setting.job(deck, "x"))

    # A user's HOME with a loose tolerance must reach neither the results nor the key
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("option reltol=0.1\n")
    monkeypatch.setenv("HOME", str(home))
    hostile_cache = tmp_path / "cache_home"
    hostile = timing.measure(setting, facts, arc, points, hostile_cache, tmp_path / "runs_home")
    assert cache.cache_key(setting.job(deck, "x")) == key_clean
    assert len(list(hostile_cache.rglob("*.out"))) >= 1, "the run reused an entry instead of simulating"
    assert hostile == clean


def test_loose_reltol_in_the_deck_does_change_results(tmp_path):
    """Shows that the HOME test would see a tolerance if one reached the run."""
    setting, facts, arc = inverter_points("ihp-sg13g2")
    points = [timing.TimingPoint(0.0186, 0.001, arc.states[0])]
    deck = timing.timing_deck(setting, facts, arc, points).replace(".option reltol=1e-6", ".option reltol=0.1")
    loose = ngspice.read_reports(ngspice.run(deck, tmp_path / "loose", setting.files.spiceinit_text(),
                                             setting.files.env(), "loose"), "point", list(timing.REPORTED), "loose")
    tight = timing.measure(setting, facts, arc, points, tmp_path / "cache", tmp_path / "runs")[0]
    assert abs(loose[0]["transition1"] * 1e9 - tight.tables["fall_transition"]) > 1e-4


def test_memory_of_a_250_point_deck_is_bounded(tmp_path):
    setting, facts, arc = inverter_points("ihp-sg13g2")

    def peak_kilobytes(count: int, folder: Path) -> int:
        points = [timing.TimingPoint(0.0186, 0.001 + 0.0001 * i, arc.states[0]) for i in range(count)]
        deck = timing.timing_deck(setting, facts, arc, points)
        folder.mkdir()
        (folder / "deck.sp").write_text(deck)
        (folder / ".spiceinit").write_text(setting.files.spiceinit_text())
        env = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1", **setting.files.env())
        probe = ("import resource, subprocess, sys\n"
                 "subprocess.run(['ngspice', '-b', 'deck.sp'], stdout=subprocess.DEVNULL, check=True)\n"
                 "print(resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss)\n")
        result = subprocess.run([sys.executable, "-c", probe], cwd=folder, env=env,
                                capture_output=True, text=True, check=True)
        return int(result.stdout.strip())

    small = peak_kilobytes(10, tmp_path / "small")
    large = peak_kilobytes(250, tmp_path / "large")
    print(f"peak resident memory: {small} kB at 10 points, {large} kB at 250 points")
    assert large - small < 30_000
