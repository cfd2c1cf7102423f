# Default arc against a second simulation

import re
from pathlib import Path

import pytest

from ivory_span import cli, kits
from ivory_span.characterise import logic
from ivory_span.characterise.setting import setting_of
from ivory_span.liberty import header
from ivory_span.liberty.header import unit_scale
from ivory_span.liberty.reader import read_library
from ivory_span.spice import ngspice

ROOT = Path(__file__).resolve().parents[2]
SPEC = str(ROOT / "spec" / "ivory.toml")
CELL = "sky130_fd_sc_hd__mux2i_1"
FRAGMENT = ROOT / "lib" / "sky130hd" / "tt_025C_1v80" / "cells" / f"{CELL}.lib"
RELATED = "A0"
OUTPUT = "Y"

# At this starting grid point the A1=0 state has the greater cell_fall (69 ps against
# 44 ps) and the A1=1 state the greater fall_transition (67 ps against 51 ps). A default
# arc that took the transition of its slower state would be 24% low here.
SLEW = 0.282311
LOAD = 0.0005

# Both decks start the falling output from the DC operating point, and their values agreed
# within 0.26 ps (0.52%), mostly from the coarser step of the characterisation deck. The
# rising output of the A1=0 state depends on the time since the output fell (probe decks
# gave a rise_transition of 106.2 ps 2 ns after the fall and 107.4 ps 10 ns after it, and
# this deck 110.4 ps from DC), so its check is a listed miss.
BOUND_PERCENT = 1.0
BOUND_PICOSECONDS = 0.5

STEP = 1e-12
START = 100e-12
SETTLE = 2e-9
MEASURES = ("initial", "final", "delay", "transition")

pytestmark = pytest.mark.ngspice


def mux_table(inputs: tuple[str, ...]) -> dict[logic.Vector, int]:
    table = {}
    for vector in logic.vectors(list(inputs)):
        levels = dict(zip(inputs, vector))
        table[vector] = 1 - (levels["A1"] if levels["S"] else levels["A0"])
    return table


def bound(seconds: float) -> float:
    return max(abs(seconds) * BOUND_PERCENT / 100, BOUND_PICOSECONDS * 1e-12)


def second_deck(setting, facts, state: logic.SideState, slew: float, load: float, edge: str = "fall") -> str:
    """One edge of A0 with the side inputs held at the state, from the DC operating point:
    A0 rises for a falling output and falls for a rising one. The slew is in seconds and
    the load in farads."""
    units, vdd = setting.header, setting.vdd
    derate = units.slew_derate_from_library
    input_edge = "rise" if edge == "fall" else "fall"
    upper_pct = getattr(units, f"slew_upper_threshold_pct_{input_edge}")
    lower_pct = getattr(units, f"slew_lower_threshold_pct_{input_edge}")
    ramp = slew * derate * 100 / (upper_pct - lower_pct)
    stop = START + ramp + SETTLE
    input_volts = vdd * getattr(units, f"input_threshold_pct_{input_edge}") / 100
    output_volts = vdd * getattr(units, f"output_threshold_pct_{edge}") / 100
    first_volts, second_volts = (vdd * getattr(units, f"slew_{level}_threshold_pct_{edge}") / 100
                                 for level in (("upper", "lower") if edge == "fall" else ("lower", "upper")))
    before, after = (0, vdd) if input_edge == "rise" else (vdd, 0)

    lines = [f"* second simulation of {facts.name}, {RELATED} {input_edge}, {state.when}"]
    lines += setting.files.model_lines(setting.process)
    lines += [f'.include "{setting.files.spice}"', f".temp {setting.temp:g}"]

    # connect supplies and side inputs
    for pin in kits.PG_PINS[facts.kit]:
        lines.append(f"v{pin} {pin} 0 {kits.supply_of(facts.kit, pin, vdd):g}")
    for name, level in state.levels:
        lines.append(f"v{name} {name} 0 {level * vdd:g}")

    # add the edge, cell and load
    lines.append(f"v{RELATED} {RELATED} 0 pwl(0 {before:g} {START:.9g} {before:g} {START + ramp:.9g} {after:g})")
    lines.append(f"xcell {' '.join(facts.pins)} {facts.name}")
    lines.append(f"cload {OUTPUT} 0 {load:.9g}")

    # measure the output edge
    lines += [
        f".tran {STEP:g} {stop:.9g} 0 {STEP:g}",
        f".meas tran initial find v({OUTPUT}) at=0",
        f".meas tran final find v({OUTPUT}) at={stop - 10 * STEP:.9g}",
        f".meas tran delay trig v({RELATED}) val={input_volts:.9g} {input_edge}=1 "
        f"targ v({OUTPUT}) val={output_volts:.9g} {edge}=1",
        f".meas tran transition trig v({OUTPUT}) val={first_volts:.9g} {edge}=1 "
        f"targ v({OUTPUT}) val={second_volts:.9g} {edge}=1",
        ".control", "set num_threads=1", "run", "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def read_measures(output: str, label: str) -> dict[str, float]:
    values = {}
    for name in MEASURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
        if match is None:
            reasons = [line.strip() for line in output.splitlines() if re.search(rf"measure\s+{name}\b", line, re.I)]
            pytest.fail(f"{label}: ngspice printed no {name} ({reasons[0] if reasons else ngspice.last_error(output)})")
        values[name] = ngspice.parse_value(match.group(1), match.group(0), label)
    return values


def table_value(group, name: str, scale: float) -> float:
    table = group.tables[name]
    assert SLEW in table.index_1 and LOAD in table.index_2, f"{name} of {group.when or 'default'} is off the point"
    return table.values[table.index_1.index(SLEW)][table.index_2.index(LOAD)] * scale


def a0_arc(facts) -> logic.Arc:
    arc = [found for found in logic.arcs(list(facts.inputs), OUTPUT, mux_table(facts.inputs), CELL)
           if found.related_pin == RELATED][0]
    assert {state.when for state in arc.states} == {"!A1&!S", "A1&!S"}
    assert {state.sense for state in arc.states} == {"negative_unate"}
    return arc


def simulate_states(edge: str, folder: Path) -> dict[str, dict[str, float]]:
    """Delay and transition of one output edge of every side state, in seconds."""
    kit, corner = cli.kit_and_corner(SPEC, "sky130hd", "tt_025C_1v80")
    setting = setting_of(kit, corner)
    facts = kits.cell_facts(setting.files, CELL)
    units, vdd = setting.header, setting.vdd
    arc = a0_arc(facts)

    # check the point is on the starting grid
    start = header.read_grids(corner.header, CELL)[(OUTPUT, RELATED)]
    assert SLEW in start.index_1 and LOAD in start.index_2

    # run one deck a side state
    ours = {}
    first, last = (vdd, 0.0) if edge == "fall" else (0.0, vdd)
    for number, state in enumerate(arc.states):
        label = f"{CELL} {state.when} {OUTPUT} {edge}"
        print(f"\nrunning {label} at {units.seconds(SLEW) * 1e9:g} ns and {units.farads(LOAD) * 1e15:g} fF",
              flush=True)
        deck = second_deck(setting, facts, state, units.seconds(SLEW), units.farads(LOAD), edge)
        output = ngspice.run(deck, folder / f"{edge}{number}", setting.files.spiceinit_text(),
                             setting.files.env(), label, ngspice.watchdog(1)).output
        values = read_measures(output, label)
        assert abs(values["initial"] - first) <= 0.01 * vdd, f"{label}: {OUTPUT} starts at {values['initial']:.4f} V"
        assert abs(values["final"] - last) <= 0.01 * vdd, f"{label}: {OUTPUT} ends at {values['final']:.4f} V"
        ours[state.when] = {f"cell_{edge}": values["delay"],
                            f"{edge}_transition": values["transition"] / units.slew_derate_from_library}
        print(f"  cell_{edge} {ours[state.when][f'cell_{edge}'] * 1e12:.3f} ps, "
              f"{edge}_transition {ours[state.when][f'{edge}_transition'] * 1e12:.3f} ps")
    return ours


def compare(ours: dict[str, dict[str, float]]) -> list[str]:
    """Compares every A0 group of the fragment at the point with the second simulation."""
    names = list(next(iter(ours.values())))
    greatest = {name: max(values[name] for values in ours.values()) for name in names}
    library = read_library(FRAGMENT)
    scale = unit_scale(library.time_unit, "s")
    groups = [group for group in library.cells[0].pin(OUTPUT).timings if group.related_pin == RELATED]
    defaults = [group for group in groups if not group.when]
    assert len(defaults) == 1, f"{FRAGMENT.name}: {len(defaults)} default groups of {RELATED}"
    assert {group.when for group in groups if group.when} == set(ours)

    failures = []
    for group in groups:
        expected = greatest if not group.when else ours[group.when]
        for name, value in expected.items():
            written = table_value(group, name, scale)
            print(f"  {group.when or 'default'} {name}: written {written * 1e12:.3f} ps, "
                  f"second simulation {value * 1e12:.3f} ps, difference {(written - value) * 1e12:+.3f} ps "
                  f"({(written - value) / value * 100:+.2f}%), bound {bound(value) * 1e12:.3f} ps")
            if abs(written - value) > bound(value):
                failures.append(f"{group.when or 'default'} {name} {written * 1e12:.3f} ps against "
                                f"{value * 1e12:.3f} ps")
    return failures


def test_default_arc_takes_each_greatest_value(tmp_path):
    ours = simulate_states("fall", tmp_path)

    # check the point still separates the two picks
    slowest = max(ours, key=lambda when: ours[when]["cell_fall"])
    greatest = max(values["fall_transition"] for values in ours.values())
    wrong = ours[slowest]["fall_transition"]
    print(f"  slowest state {slowest}, its fall_transition {wrong * 1e12:.3f} ps, greatest {greatest * 1e12:.3f} ps")
    assert wrong <= 0.9 * greatest
    assert abs(wrong - greatest) > bound(greatest)

    failures = compare(ours)
    assert not failures, f"{FRAGMENT.name}: {'; '.join(failures)} differ from the second simulation"


@pytest.mark.xfail(strict=True, reason=(
    "pending ivory-span:build:second_edge_settling: in the characterisation deck the rising output of "
    "!A1&!S starts one window after the falling one, and its rise_transition of 106.48 ps is 3.55% below "
    "the 110.40 ps from the DC operating point; the value still grows with the time since the fall"))
def test_rising_output_from_the_operating_point(tmp_path):
    failures = compare(simulate_states("rise", tmp_path))
    assert not failures, f"{FRAGMENT.name}: {'; '.join(failures)} differ from the second simulation"
