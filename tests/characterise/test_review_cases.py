# Review cases: settling window and reduced-supply slew range

from pathlib import Path

import pytest

from ivory_span import cli, kits
from ivory_span.characterise import logic, timing
from ivory_span.characterise.setting import setting_of
from ivory_span.liberty import header
from ivory_span.liberty.model import TIMING_TABLES as TABLES
from ivory_span.spice import ngspice

SPEC = str(Path(__file__).resolve().parents[2] / "spec" / "ivory.toml")
RECEIVERS = ("inv_1", "nand2_1")

pytestmark = pytest.mark.ngspice


def inverter(kit_name: str, corner_name: str):
    kit, corner = cli.kit_and_corner(SPEC, kit_name, corner_name)
    setting = setting_of(kit, corner)
    name = [cell_name for cell_name in kit.cells if cell_name.endswith("inv_1")][0]
    facts = kits.cell_facts(setting.files, name)
    arc = logic.arcs(list(facts.inputs), facts.outputs[0], {(0,): 1, (1,): 0}, name)[0]
    return kit, corner, setting, facts, arc


def test_window_from_a_lighter_neighbour_matches_a_long_window(tmp_path):
    _, corner, setting, facts, arc = inverter("sky130hd", "ss_n40C_1v28")
    units, vdd, state = setting.header, setting.vdd, arc.states[0]
    slew = header.read_grids(corner.header, facts.name)[(arc.output, arc.related_pin)].index_1[0]
    heavy = units.to_cap_unit(60e-15)

    # The neighbour gets a long window of its own, so only the heavy point can be short of its rail.
    points = [timing.TimingPoint(slew, heavy / 2.25, state, 10 * timing.MIN_WINDOW),
              timing.TimingPoint(slew, heavy, state)]

    # run the first attempt alone
    print(f"\nrunning the first attempt of {facts.name} at {corner.name}", flush=True)
    deck = timing.timing_deck(setting, facts, arc, points)
    output = ngspice.run(deck, tmp_path / "first", setting.files.spiceinit_text(), setting.files.env(), "first")
    reports = ngspice.read_reports(output, "point", list(timing.REPORTED), "first")
    edges = timing.output_edges(state)
    rails = [vdd if edge == "rise" else 0.0 for edge in edges]
    print(f"{facts.name} at {corner.name} ({vdd} V), slew {units.seconds(slew) * 1e9:g} ns, "
          f"edges {edges[0]} then {edges[1]}")
    for index, point in enumerate(points):
        report = reports[index]
        print(f"  point {index} at {units.farads(point.load) * 1e15:.2f} fF, "
              f"window {report['window'] * 1e9:.4f} ns, "
              f"settled1 {report['settled1']:.5f} V (rail {rails[0]:.2f} V), "
              f"settled2 {report['settled2']:.5f} V (rail {rails[1]:.2f} V), "
              f"delay1 {report['delay1'] * 1e12:.2f} ps, delay2 {report['delay2'] * 1e12:.2f} ps")
    assert timing.reduce_point(reports[0], points[0], setting) is not None, "the neighbour itself did not settle"

    # check the settle verdict of the heavy point
    first = reports[1]
    unsettled = not all(timing.settled(first[f"settled{edge}"], rails[edge - 1], vdd) for edge in (1, 2))
    before, end = (abs(first[f"settled{edge}"] - rails[edge - 1]) / vdd * 100 for edge in (1, 2))
    print(f"  point 1 is short of its rail by {before:.3f}% of the supply before the second edge and "
          f"{end:.3f}% at the end, against {timing.SETTLE_FRACTION * 100:.1f}%, so it counts as "
          f"{'unsettled' if unsettled else 'settled'}")
    if unsettled:
        assert timing.reduce_point(first, points[1], setting) is None

    # compare the accepted value with a long window
    print("running timing.measure at the short and the long window", flush=True)
    accepted = timing.measure(setting, facts, arc, points, tmp_path / "cache_short", tmp_path / "runs_short")[1]
    long_point = timing.TimingPoint(slew, heavy, state, 10 * first["window"])
    reference = timing.measure(setting, facts, arc, [long_point], tmp_path / "cache_long", tmp_path / "runs_long")[0]
    second_edge = "cell_rise" if edges[1] == "rise" else "cell_fall"
    first_delay2 = units.to_time_unit(first["delay2"])
    print(f"  first attempt {second_edge} {units.seconds(first_delay2) * 1e12:.2f} ps is "
          f"{(1 - first_delay2 / reference.tables[second_edge]) * 100:.2f}% short of the long window")
    print(f"  accepted window {accepted.window * 1e9:.4f} ns, long window {reference.window * 1e9:.4f} ns")
    for name in TABLES:
        ours, long = accepted.tables[name], reference.tables[name]
        bound = max(units.to_time_unit(0.1e-12), 1e-3 * abs(long))
        print(f"  {name}: accepted {units.seconds(ours) * 1e12:.3f} ps, "
              f"long window {units.seconds(long) * 1e12:.3f} ps, "
              f"difference {units.seconds(ours - long) * 1e12:+.4f} ps, bound {units.seconds(bound) * 1e12:.4f} ps")
        assert abs(ours - long) <= bound, f"{name} {ours} differs from the long-window {long}"


REDUCED = [
    pytest.param("sky130hd", "tt_025C_1v20", marks=pytest.mark.xfail(strict=True, reason=(
        "pending ivory-span:build:reduced_slew_axis: sky130_fd_sc_hd__inv_1 at 1.20 V, 1.5 ns and 0.181284 pF "
        "gives a rise_transition of 6.4909 ns, 4.33 times the last index_1 of 1.5 ns"))),
    pytest.param("ihp-sg13g2", "typ_0p90V_25C"),
]


@pytest.mark.parametrize("kit_name, corner_name", REDUCED)
def test_last_output_transition_lies_on_the_slew_axis(kit_name, corner_name, tmp_path):
    kit, corner, setting, facts, arc = inverter(kit_name, corner_name)
    own = header.read_grids(corner.header, facts.name)[(arc.output, arc.related_pin)]
    point = timing.TimingPoint(own.index_1[-1], own.index_2[-1], arc.states[0])
    print(f"\nrunning {facts.name} at {corner.name}", flush=True)
    measured = timing.measure(setting, facts, arc, [point], tmp_path / "cache", tmp_path / "runs")[0]

    # find the last slew index of every receiving arc
    receivers = [name for name in kit.cells if name.endswith(RECEIVERS)]
    last = {(name, pin): grid.index_1[-1] for name in receivers
            for (_, pin), grid in header.read_grids(corner.header, name).items()}
    rise, fall = measured.tables["rise_transition"], measured.tables["fall_transition"]
    largest = max(rise, fall)
    units = setting.header
    print(f"{facts.name} at {corner.name} ({setting.vdd} V), slew {units.seconds(point.slew) * 1e9:g} ns, "
          f"load {units.farads(point.load) * 1e12:.6g} pF: "
          f"rise_transition {units.seconds(rise) * 1e9:.4f} ns, "
          f"fall_transition {units.seconds(fall) * 1e9:.4f} ns")
    for (name, pin), slew in last.items():
        print(f"  last index_1 of {name} {pin}: {units.seconds(slew) * 1e9:g} ns, "
              f"largest transition is {largest / slew:.2f} times that")
    assert largest <= min(last.values()), f"largest output transition {largest:.4f} is beyond the slew axis"
