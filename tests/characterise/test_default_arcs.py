# Default and conditional arcs of the committed fragments

from pathlib import Path

import pytest

from ivory_span import cli, kits
from ivory_span.characterise import grid, logic, timing
from ivory_span.characterise.setting import setting_of
from ivory_span.liberty import model
from ivory_span.liberty.header import unit_scale
from ivory_span.liberty.reader import read_library

ROOT = Path(__file__).resolve().parents[2]
SPEC = str(ROOT / "spec" / "ivory.toml")
FRAGMENTS = sorted((ROOT / "lib").glob("*/*/cells/*.lib"))
TRANSITIONS = ("rise_transition", "fall_transition")
FALL_PERCENT = 0.5
FALL_PICOSECONDS = 0.1
POINT_PERCENT = 5.0
POINT_PICOSECONDS = 2.0


def fragment_id(path: Path) -> str:
    return "/".join(path.parts[-4:-2] + (path.stem,))


def truth_table(function: str, inputs: list[str]) -> dict[logic.Vector, int]:
    """Evaluates a Liberty function of !, & and | at every input vector."""
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    table = {}
    for vector in logic.vectors(inputs):
        table[vector] = int(bool(eval(expression, {"__builtins__": {}}, dict(zip(inputs, vector)))))
    return table


def cell_arcs(cell: model.Cell) -> list[logic.Arc]:
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    found = []
    for pin in cell.pins:
        if pin.direction == "output":
            found += logic.arcs(inputs, pin.name, truth_table(pin.function, inputs), cell.name)
    return found


# A fragment whose transitions fall with load, as ngspice gives them, stays a listed miss
FALLING = {
    "sky130hd/tt_025C_1v20/sky130_fd_sc_hd__a21oi_2": (
        "pending ivory-span:build:transition_falls_with_load: B1->Y fall_transition at 5.79281 ns falls from "
        "0.844594 at 0.0005 pF to 0.834442 at 0.00126022 pF (1.20%), and its A1&!A2 state falls alike at a "
        "tenth of the deck's step (0.84401 to 0.83381)"),
}
FALL_CASES = [pytest.param(path, marks=pytest.mark.xfail(strict=True, reason=FALLING[fragment_id(path)]))
              if fragment_id(path) in FALLING else path for path in FRAGMENTS]


def falling_steps(values: list[list[float]], time_scale: float) -> list[tuple[int, int, float, float]]:
    """Steps along index_2 where a table falls by more than FALL_PERCENT of its value
    or FALL_PICOSECONDS, whichever is larger; time_scale is seconds a table unit."""
    steps = []
    absolute = FALL_PICOSECONDS * 1e-12 / time_scale
    for i, row in enumerate(values):
        for j, (before, after) in enumerate(zip(row, row[1:])):
            if before - after > max(abs(before) * FALL_PERCENT / 100.0, absolute):
                steps.append((i, j, before, after))
    return steps


@pytest.mark.parametrize("before, after, falls", [
    (1.000, 0.9951, False), (1.000, 0.9949, True),       # 0.5% of 1 ns is 5 ps
    (0.010, 0.00991, False), (0.010, 0.009899, True),    # 0.1 ps beats 0.5% of 10 ps
    (0.9949, 1.000, False),
])
def test_falling_steps_limits(before, after, falls):
    assert bool(falling_steps([[before, after]], 1e-9)) == falls


def test_falling_steps_name_the_row_and_step():
    assert falling_steps([[1.0, 2.0, 3.0], [1.0, 2.0, 1.5]], 1e-9) == [(1, 1, 2.0, 1.5)]


@pytest.mark.parametrize("path", FALL_CASES, ids=fragment_id)
def test_default_transitions_never_fall_with_load(path):
    library = read_library(path)
    time_scale = unit_scale(library.time_unit, "s")
    failures = []
    for cell in library.cells:
        for pin in cell.pins:
            for group in pin.timings:
                if group.when:
                    continue
                for name in TRANSITIONS:
                    table = group.tables[name]
                    for i, j, before, after in falling_steps(table.values, time_scale):
                        failures.append(f"{cell.name} {group.related_pin}->{pin.name} {name} at "
                                        f"{table.index_1[i]:g}: {before:g} at {table.index_2[j]:g} falls to "
                                        f"{after:g} at {table.index_2[j + 1]:g}")
    print(f"\n{fragment_id(path)}: {len(failures)} falling steps", flush=True)
    assert not failures, "\n".join(failures)


@pytest.mark.parametrize("path", FRAGMENTS, ids=fragment_id)
def test_a_conditional_arc_a_side_state(path):
    library = read_library(path)
    for cell in library.cells:
        for arc in cell_arcs(cell):
            groups = [group for group in cell.pin(arc.output).timings if group.related_pin == arc.related_pin]
            defaults = [group for group in groups if not group.when]
            assert len(defaults) == 1, f"{cell.name} {arc.related_pin}->{arc.output}: {len(defaults)} default arcs"
            assert defaults[0].timing_sense == arc.timing_sense
            conditional = sorted((group.when, group.sdf_cond, group.timing_sense) for group in groups if group.when)
            if len(arc.states) == 1:
                expected = []
            else:
                expected = sorted((state.when, state.sdf_cond, state.sense) for state in arc.states)
            print(f"  {cell.name} {arc.related_pin}->{arc.output}: {len(arc.states)} side states, "
                  f"{len(conditional)} conditional arcs", flush=True)
            assert conditional == expected, f"{cell.name} {arc.related_pin}->{arc.output}"


# Points where the old default arc took the transition of the state of the greatest
# delay, in the library's units (ns, pF); the mux2_1 point lies between the grid lines,
# the mux2i_1 point is a grid point
POINTS = [
    pytest.param("ihp-sg13g2", "typ_1p20V_25C", "sg13g2_mux2_1", "A0", "X", 1.57386, 0.030886, id="mux2_1-A0"),
    pytest.param("sky130hd", "tt_025C_1v80", "sky130_fd_sc_hd__mux2i_1", "A0", "Y", 1.5, 0.00113573,
                 id="mux2i_1-A0"),
]


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name, corner_name, cell_name, related_pin, output, slew, load", POINTS)
def test_default_arc_holds_the_greatest_state(kit_name, corner_name, cell_name, related_pin, output, slew,
                                              load, tmp_path):
    kit, corner = cli.kit_and_corner(SPEC, kit_name, corner_name)
    setting = setting_of(kit, corner)
    facts = kits.cell_facts(setting.files, cell_name)
    library = read_library(ROOT / "lib" / kit_name / corner_name / "cells" / f"{cell_name}.lib")
    cell = library.cells[0]
    arc = [arc for arc in cell_arcs(cell) if (arc.related_pin, arc.output) == (related_pin, output)][0]
    assert len(arc.states) > 1
    default = [group for group in cell.pin(output).timings if group.related_pin == related_pin and not group.when][0]

    # Run every side state at the point
    point = timing.TimingPoint(slew, load)
    per_state = {}
    for state in arc.states:
        print(f"\nrunning {cell_name} {related_pin}->{output} with {state.when} at {slew} ns, {load} pF", flush=True)
        outcome = timing.measure(setting, facts, arc, state, [point], None, tmp_path / "cache", tmp_path / "runs")
        per_state[state] = outcome.value.points[0].tables

    # Compare the interpolated default table with the greatest value over the states
    absolute = setting.header.to_time_unit(POINT_PICOSECONDS * 1e-12)
    misses = []
    for name in model.TIMING_TABLES:
        table = default.tables[name]
        written = grid.bilinear(table.index_1, table.index_2, table.values, slew, load)
        greatest = max(values[name] for values in per_state.values())
        error = written - greatest
        states = ", ".join(f"{state.when} {values[name]:.6f}" for state, values in per_state.items())
        print(f"  {name}: table {written:.6f}, states {states}, error {100 * error / greatest:+.2f}%", flush=True)
        if abs(error) > max(abs(greatest) * POINT_PERCENT / 100.0, absolute):
            misses.append(f"{name} {written:.6f} against {greatest:.6f}")
    assert not misses, "; ".join(misses)
