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
    return corner, facts, [outcome.value for outcome in states]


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
    arc = logic.arcs(list(facts.inputs), facts.outputs[0], {(0,): 1, (1,): 0})[0]
    return setting, facts, arc


def test_home_spiceinit_changes_nothing(tmp_path, monkeypatch):
    setting, facts, arc = inverter_points("ihp-sg13g2")
    state = arc.states[0]
    points = [timing.TimingPoint(0.0186, 0.001), timing.TimingPoint(0.174, 0.05)]

    clean = timing.measure(setting, facts, arc, state, points, None, tmp_path / "cache_clean", tmp_path / "runs_clean")
    assert not clean.cached and clean.cpu > 0
    deck = timing.timing_deck(setting, facts, arc, state, points)
    key_clean = cache.cache_key(setting.job(deck, "x"))

    # A user's HOME with a loose tolerance must reach neither the results nor the key
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("option reltol=0.1\n")
    monkeypatch.setenv("HOME", str(home))
    hostile_cache = tmp_path / "cache_home"
    hostile = timing.measure(setting, facts, arc, state, points, None, hostile_cache, tmp_path / "runs_home")
    assert cache.cache_key(setting.job(deck, "x")) == key_clean
    assert len(list(hostile_cache.rglob("*.out"))) >= 1, "the run reused an entry instead of simulating"
    assert hostile.value == clean.value


def run_deck(setting, deck: str, folder: Path) -> str:
    return ngspice.run(deck, folder, setting.files.spiceinit_text(), setting.files.env(), folder.name,
                       ngspice.watchdog(10)).output


def test_loose_reltol_in_the_deck_does_change_results(tmp_path):
    """Shows that the HOME test would see a tolerance if one reached the run."""
    setting, facts, arc = inverter_points("ihp-sg13g2")
    points = [timing.TimingPoint(0.0186, 0.001)]
    deck = timing.timing_deck(setting, facts, arc, arc.states[0], points)
    loose = ngspice.read_reports(run_deck(setting, deck.replace(".option reltol=1e-6", ".option reltol=0.1"),
                                          tmp_path / "loose"), "point", list(timing.point_names(setting)), "loose")
    tight = timing.measure(setting, facts, arc, arc.states[0], points, None, tmp_path / "cache", tmp_path / "runs")
    assert abs(loose[0]["transition1"] * 1e9 - tight.value.points[0].tables["fall_transition"]) > 1e-4


def test_a_deck_alters_load_and_ramp_at_every_point(tmp_path):
    """Points that differ only in load and slew, in one deck and one process each. Every
    window is the least one, so the two runs simulate the same transients."""
    setting, facts, arc = inverter_points("sky130hd")
    state = arc.states[0]
    points = [timing.TimingPoint(slew, load) for slew in (0.01, 0.3) for load in (0.0005, 0.001)]
    together = timing.measure(setting, facts, arc, state, points, None, tmp_path / "cache", tmp_path / "runs")
    alone = Parallel(n_jobs=min(len(points), os.cpu_count()), backend="loky")(
        delayed(timing.measure)(setting, facts, arc, state, [point], None, tmp_path / "cache", tmp_path / "runs")
        for point in points)
    assert together.value.attempts == len(points)
    for point, ours, single in zip(points, together.value.points, alone):
        print(f"slew {point.slew} load {point.load}: {ours.tables}, window {ours.window:g}")
        assert ours.window == timing.MIN_WINDOW
        assert ours.tables == single.value.points[0].tables
        assert (ours.rise_capacitance, ours.fall_capacitance) == (single.value.points[0].rise_capacitance,
                                                                  single.value.points[0].fall_capacitance)

    # An alter that did not take would repeat a value
    for name in timing.TIMING_TABLES:
        values = [ours.tables[name] for ours in together.value.points]
        assert len(set(values)) == len(values), f"{name} repeats a value: {values}"


def rule_window(seed: timing.Seed, load: float) -> float:
    """The first window from its rule: three times the delay plus transition at the largest
    load already run, scaled by the load ratio, and at least 2 ns."""
    return max(timing.MIN_WINDOW, timing.WINDOW_FACTOR * seed.span * load / seed.load)


def test_first_windows_follow_the_largest_load_already_run(tmp_path):
    """The deck's own window sizing against the rule computed here from its reports.
    Some points stay at the least window and some pass it."""
    setting, facts, arc = inverter_points("sky130hd")
    state = arc.states[0]
    points = [timing.TimingPoint(slew, load) for load in (0.0005, 0.01, 0.05) for slew in (0.01, 1.5)]
    seed = timing.Seed(0.2e-15, 0.1e-9)
    output = run_deck(setting, timing.timing_deck(setting, facts, arc, state, points, seed), tmp_path / "sizing")
    attempts = ngspice.read_lines(output, "attempt", list(timing.attempt_names(setting)), "sizing")
    accepted = timing.read_points(output, len(points), state, setting, "sizing")
    largest = seed
    firsts = []
    for index, point in enumerate(points):
        first = next(report for number, report in attempts if number == index)
        firsts.append(first["window"])
        farads = setting.header.farads(point.load)
        expected = rule_window(largest, farads)
        print(f"point {index}: first window {first['window']:g} s, rule {expected:g} s")
        assert first["window"] == pytest.approx(expected, rel=1e-5)
        span = accepted.points[index].span
        if farads > largest.load:
            largest = timing.Seed(farads, span)
        elif farads == largest.load:
            largest = timing.Seed(farads, max(largest.span, span))
    assert min(firsts) == timing.MIN_WINDOW and max(firsts) > timing.MIN_WINDOW


def test_memory_of_a_250_point_deck_is_bounded(tmp_path):
    setting, facts, arc = inverter_points("ihp-sg13g2")

    def peak_kilobytes(count: int, folder: Path) -> int:
        points = [timing.TimingPoint(0.0186, 0.001 + 0.0001 * i) for i in range(count)]
        deck = timing.timing_deck(setting, facts, arc, arc.states[0], points)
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
