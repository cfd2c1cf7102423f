# Review cases: settling window and reduced-supply slew range

from pathlib import Path

import pytest

from ivory_span import cli, kits
from ivory_span.characterise import limits, logic, timing
from ivory_span.characterise.setting import setting_of
from ivory_span.liberty import header
from ivory_span.liberty.model import TIMING_TABLES as TABLES
from ivory_span.liberty.reader import read_library
from ivory_span.spice import ngspice

ROOT = Path(__file__).resolve().parents[2]
SPEC = str(ROOT / "spec" / "ivory.toml")
RECEIVERS = ("inv_1", "nand2_1")

pytestmark = pytest.mark.ngspice


def inverter(kit_name: str, corner_name: str):
    kit, corner = cli.kit_and_corner(SPEC, kit_name, corner_name)
    setting = setting_of(kit, corner)
    name = [cell_name for cell_name in kit.cells if cell_name.endswith("inv_1")][0]
    facts = kits.cell_facts(setting.files, name)
    arc = logic.arcs(list(facts.inputs), facts.outputs[0], {(0,): 1, (1,): 0}, name)[0]
    return kit, corner, setting, facts, arc


def test_a_short_first_window_is_rejected_then_measured(tmp_path):
    """R16: a first window too short for the point. The deck rejects that attempt,
    measures the next one with twice the window in the same process, and the reader
    accepts the point; its value agrees with a window ten times as long."""
    _, corner, setting, facts, arc = inverter("sky130hd", "ss_n40C_1v28")
    units, vdd, state = setting.header, setting.vdd, arc.states[0]
    slew = header.read_grids(corner.header, facts.name)[(arc.output, arc.related_pin)].index_1[0]
    heavy = 60e-15
    point = timing.TimingPoint(slew, units.to_cap_unit(heavy))

    # A seed at the same load whose span gives a first window of 7 ns, where the
    # output needs about 12 ns to come within 0.5% of its rail after the second edge
    short = timing.Seed(heavy, 7e-9 / timing.WINDOW_FACTOR)
    print(f"\nrunning {facts.name} at {corner.name} with a 7 ns first window", flush=True)
    deck = timing.timing_deck(setting, facts, arc, state, [point], short)
    output = ngspice.run(deck, tmp_path / "short", setting.files.spiceinit_text(), setting.files.env(), "short",
                         ngspice.watchdog(timing.ATTEMPTS)).output
    attempts = ngspice.read_lines(output, "attempt", list(timing.attempt_names(setting)), "short")
    for _, attempt in attempts:
        print(f"  attempt: window {attempt['window'] * 1e9:g} ns, settled1 {attempt['settled1']:.5f} V, "
              f"settled2 {attempt['settled2']:.5f} V")
    assert [attempt["window"] for _, attempt in attempts] == pytest.approx([7e-9, 14e-9])
    assert not timing.attempt_settled(attempts[0][1], state, vdd)
    assert timing.attempt_settled(attempts[1][1], state, vdd)
    assert "meas tran delay1" not in output.split("attempt 0 ")[1].split("\n", 1)[0]
    accepted = timing.read_points(output, 1, state, setting, "short")
    assert accepted.attempts == 2
    assert accepted.points[0].window == pytest.approx(14e-9)

    # compare the accepted value with a long window
    long = timing.Seed(heavy, 10 * 14e-9 / timing.WINDOW_FACTOR)
    reference = timing.measure(setting, facts, arc, state, [point], long, tmp_path / "cache", tmp_path / "runs")
    assert reference.value.attempts == 1
    ours, theirs = accepted.points[0], reference.value.points[0]
    print(f"  accepted window {ours.window * 1e9:.4f} ns, long window {theirs.window * 1e9:.4f} ns")
    for name in TABLES:
        bound = max(units.to_time_unit(0.1e-12), 1e-3 * abs(theirs.tables[name]))
        print(f"  {name}: accepted {units.seconds(ours.tables[name]) * 1e12:.3f} ps, "
              f"long window {units.seconds(theirs.tables[name]) * 1e12:.3f} ps, "
              f"difference {units.seconds(ours.tables[name] - theirs.tables[name]) * 1e12:+.4f} ps, "
              f"bound {units.seconds(bound) * 1e12:.4f} ps")
        assert abs(ours.tables[name] - theirs.tables[name]) <= bound, name


REDUCED = [("sky130hd", "tt_025C_1v20"), ("ihp-sg13g2", "typ_0p90V_25C")]


@pytest.mark.parametrize("kit_name, corner_name", REDUCED)
def test_last_output_transition_lies_on_the_slew_axis(kit_name, corner_name, tmp_path):
    """R22: the inverter at its own max_capacitance and at input S, the last slew of the
    committed library, gives transitions within the last slew index of every receiver."""
    kit, corner, setting, facts, arc = inverter(kit_name, corner_name)
    cells = ROOT / "lib" / kit_name / corner_name / "cells"
    library = read_library(cells / f"{facts.name}.lib")
    end = limits.library_end(library)
    point = timing.TimingPoint(end, library.cells[0].pin(arc.output).max_capacitance)
    print(f"\nrunning {facts.name} at {corner.name}", flush=True)
    measured = timing.measure(setting, facts, arc, arc.states[0], [point], None,
                              tmp_path / "cache", tmp_path / "runs").value.points[0]

    # find the last slew index of every receiving arc
    receivers = [name for name in kit.cells if name.endswith(RECEIVERS)]
    last = {(name, pin.name, timing_group.related_pin): timing_group.tables["cell_rise"].index_1[-1]
            for name in receivers for pin in read_library(cells / f"{name}.lib").cells[0].pins
            for timing_group in pin.timings}
    rise, fall = measured.tables["rise_transition"], measured.tables["fall_transition"]
    largest = max(rise, fall)
    units = setting.header
    print(f"{facts.name} at {corner.name} ({setting.vdd} V), slew {units.seconds(point.slew) * 1e9:g} ns, "
          f"load {units.farads(point.load) * 1e12:.6g} pF: "
          f"rise_transition {units.seconds(rise) * 1e9:.4f} ns, "
          f"fall_transition {units.seconds(fall) * 1e9:.4f} ns")
    for (name, output, pin), slew in last.items():
        print(f"  last index_1 of {name} {pin} to {output}: {units.seconds(slew) * 1e9:g} ns, "
              f"largest transition is {largest / slew:.4f} times that")
    assert len(last) >= 3
    assert largest <= min(last.values()), f"largest output transition {largest:.4f} is beyond the slew axis"
