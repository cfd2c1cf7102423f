# Point reduction, ramps, ngspice reports and the default arc

import fnmatch
import tomllib
from importlib import resources
from pathlib import Path

import pytest

from ivory_span import kits
from ivory_span.characterise import logic, states, supply, timing
from ivory_span.characterise.arc import ArcError, greatest, point_values
from ivory_span.characterise.logic import SideState
from ivory_span.characterise.setting import Setting
from ivory_span.characterise.timing import Measured, TimingPoint
from ivory_span.liberty.header import read_header
from ivory_span.spice import ngspice
from ivory_span.spice.deck import PLACEHOLDER
from ivory_span.spice.ngspice import NgspiceError

CASES = Path(__file__).parents[1] / "cases" / "header"
VDD = 1.2
POSITIVE = SideState((("B", 1),), "positive_unate")
NEGATIVE = SideState((("B", 0),), "negative_unate")


@pytest.fixture(scope="module")
def header():
    found = read_header(CASES / "derate.lib")
    assert found.slew_derate_from_library == 0.6
    assert found.seconds(1.0) == pytest.approx(1e-12)
    assert found.farads(1.0) == pytest.approx(1e-15)
    assert (found.slew_lower_threshold_pct_rise, found.slew_upper_threshold_pct_rise) == (10.0, 90.0)
    assert (found.slew_lower_threshold_pct_fall, found.slew_upper_threshold_pct_fall) == (10.0, 90.0)
    return found


@pytest.fixture(scope="module")
def setting(header):
    return Setting(kits.kit_files("ihp-sg13g2"), "typ", "tt", 25.0, VDD, header)


# Supply figures of a report: 5 fF at 1.2 V, a leakage of 1 nA, internal energies of 1.2 fJ
# for the output's rise and 0.36 fJ for its fall
LOAD = 5e-15
LEAKAGE_AMPERES = 1e-9
INTERVAL = 2e-9
INTERNAL = {"rise": 1.2e-15, "fall": 0.36e-15}


def supply_fields(state):
    """The supply fields of a report, the load's C*V^2 drawn on the output's rise only."""
    fields = {"load": LOAD}
    for number_, edge in zip(supply.EDGES, timing.output_edges(state)):
        drawn = INTERNAL[edge] + (LOAD * VDD ** 2 if edge == "rise" else 0.0) + LEAKAGE_AMPERES * VDD * INTERVAL
        fields |= {f"interval{number_}": INTERVAL, f"supply_charge{number_}_vdd": -drawn / VDD,
                   f"supply_tail{number_}_vdd": -LEAKAGE_AMPERES, f"supply_leakage{number_}_vdd": -LEAKAGE_AMPERES}
    return fields


def report_for(state, **changes):
    """A report whose output reached both rails and whose supply current settled, with
    unequal delays, transitions and energies."""
    rise_first = state.sense == "positive_unate"
    report = {"window": 2e-9, "delay1": 20e-12, "transition1": 30e-12, "delay2": 45e-12,
              "transition2": 66e-12, "settled1": VDD if rise_first else 0.0,
              "settled2": 0.0 if rise_first else VDD, "charge1": -2.4e-15, "charge2": 3.6e-15}
    report |= supply_fields(state)
    report.update(changes)
    return report


@pytest.mark.parametrize("state, rise, fall", [
    (POSITIVE, (20.0, 50.0), (45.0, 110.0)),
    (NEGATIVE, (45.0, 110.0), (20.0, 50.0)),
])
def test_reduce_point(setting, state, rise, fall):
    measured = timing.reduce_point(report_for(state), state, setting)
    print(f"{state.sense}: {measured}")

    # Transitions are the measured times divided by the derate of 0.6
    assert (measured.tables["cell_rise"], measured.tables["rise_transition"]) == pytest.approx(rise)
    assert (measured.tables["cell_fall"], measured.tables["fall_transition"]) == pytest.approx(fall)

    # The input rises first whatever the sense, so charge1 gives the rise capacitance
    assert measured.rise_capacitance == pytest.approx(2.0)
    assert measured.fall_capacitance == pytest.approx(3.0)
    assert measured.window == 2e-9

    # The span for the next seed is in seconds, the transition not derated: 45 + 66 ps
    assert measured.span == pytest.approx(111e-12)

    # The load's 5 fF * 1.2 V^2 = 7.2 fJ and 2 ns of 1.2 nW leakage are taken off, the load
    # only on the output's rise. The header's energy unit is 1 fF * (1 mV)^2 = 1e-21 J.
    assert measured.tables["rise_power"] == pytest.approx(1.2e6)
    assert measured.tables["fall_power"] == pytest.approx(0.36e6)
    assert measured.supply_energy["rise"] == pytest.approx(1.2e-15 + 7.2e-15 + 2.4e-18)


@pytest.mark.parametrize("state", [POSITIVE, NEGATIVE], ids=["positive", "negative"])
@pytest.mark.parametrize("name", ["settled1", "settled2"])
@pytest.mark.parametrize("fraction, kept", [(0.004, True), (0.006, False)])
def test_reduce_point_settling(setting, state, name, fraction, kept):
    # Move the output off its rail towards the other one
    rail = report_for(state)[name]
    value = rail - fraction * VDD if rail else fraction * VDD
    measured = timing.reduce_point(report_for(state, **{name: value}), state, setting)
    assert (measured is not None) == kept


def test_reduce_point_wrong_rail(setting):
    report = report_for(POSITIVE, settled1=0.0, settled2=VDD)
    assert timing.reduce_point(report, POSITIVE, setting) is None


@pytest.mark.parametrize("name", ["delay1", "transition2", "settled1", "charge2", "window", "load", "interval2",
                                  "supply_charge1_vdd", "supply_tail2_vdd", "supply_leakage1_vdd"])
def test_reduce_point_failed_measurement(setting, name):
    assert timing.reduce_point(report_for(NEGATIVE, **{name: None}), NEGATIVE, setting) is None


@pytest.mark.parametrize("name", ["load", "supply_charge2_vdd", "interval1"])
def test_reduce_point_missing_measurement(setting, name):
    report = report_for(POSITIVE)
    del report[name]
    assert timing.reduce_point(report, POSITIVE, setting) is None


@pytest.mark.parametrize("state", [POSITIVE, NEGATIVE], ids=["positive", "negative"])
@pytest.mark.parametrize("edge", supply.EDGES)
@pytest.mark.parametrize("share, kept", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("direction", [1, -1], ids=["above", "below"])
def test_supply_settling(setting, state, edge, share, kept, direction):
    # The bound is 1% of both edges' internal energies, 1.56e-17 J, carried over the 2 ns
    # interval: a tail current off leakage by 1.56e-17 / (1.2 V * 2 ns) = 6.5 nA
    bound = supply.SETTLE_SHARE * (INTERNAL["rise"] + INTERNAL["fall"])
    assert bound == pytest.approx(1.56e-17)
    tail = -LEAKAGE_AMPERES - direction * share * bound / (VDD * INTERVAL)
    report = report_for(state, **{f"supply_tail{edge}_vdd": tail})
    assert timing.supply_settled(report, state, setting) == kept
    assert timing.accepted_attempt(report, state, setting, last=False) == kept
    assert timing.accepted_attempt(report, state, setting, last=True)

    # The point keeps its delays and carries the share for the power groups
    measured = timing.reduce_point(report, state, setting)
    assert measured.supply_share == pytest.approx(share * supply.SETTLE_SHARE)
    assert measured.supply_settled == kept


@pytest.mark.parametrize("share, kept", [(0.99, True), (1.01, False)])
def test_supply_settling_floor(share, kept):
    # A point that draws almost nothing is judged against SETTLE_JOULES
    tail_power = 1e-9 + share * supply.SETTLE_JOULES / 2e-9
    edges = [(supply.Edge(1e-22, tail_power, 1e-9, 2e-9), 0.0), (supply.Edge(1e-22, 1e-9, 1e-9, 2e-9), 0.0)]
    assert supply.settled_at_leakage(edges) == kept
    assert supply.settled_at_leakage(edges[::-1]) == kept


def test_supply_settling_needs_both_edges():
    edge = supply.Edge(1e-15, 1e-9, 1e-9, 2e-9)
    assert supply.settled_at_leakage([(edge, 0.0), (edge, 0.0)])
    assert not supply.settled_at_leakage([(edge, 0.0), (None, 0.0)])
    assert not supply.settled_at_leakage([])


def test_supply_edge_of_a_missing_field_is_none(setting):
    report = report_for(POSITIVE)
    assert supply.edge_of(report, "ihp-sg13g2", VDD, 1) is not None
    del report["supply_tail1_vdd"]
    assert supply.edge_of(report, "ihp-sg13g2", VDD, 1) is None
    assert supply.edge_of(report, "ihp-sg13g2", VDD, 2) is not None


def test_ramp_seconds(header, tmp_path):
    for edge in ("rise", "fall"):
        assert timing.ramp_seconds(header, 50.0, edge) == pytest.approx(50e-12 * 0.6 * 100 / 80)

    # Give the fall edge its own thresholds, 30% to 90%
    text = (CASES / "derate.lib").read_text()
    old = "slew_lower_threshold_pct_fall : 10;"
    assert old in text
    variant = tmp_path / "derate_fall.lib"
    variant.write_text(text.replace(old, "slew_lower_threshold_pct_fall : 30;"))
    uneven = read_header(variant)
    assert timing.ramp_seconds(uneven, 50.0, "rise") == pytest.approx(50e-12 * 0.6 * 100 / 80)
    assert timing.ramp_seconds(uneven, 50.0, "fall") == pytest.approx(50e-12 * 0.6 * 100 / 60)


NAMES = ["window", "delay1", "transition1"]


def read(*lines):
    return ngspice.read_reports("\n".join(lines), "point", NAMES, "nand2 A->Y")


def test_read_reports():
    output = read("Circuit: * ivory-span transition deck",
                  "delay1              =  1.500000e-11",
                  "vector 0 out_Y=1.2",
                  '"point 0 window=2e-09 delay1=1.5E-11 transition1=2e-11"',
                  "point 1 window=4e-09 delay1= transition1=3e-11")
    assert output == {0: {"window": 2e-9, "delay1": 1.5e-11, "transition1": 2e-11},
                      1: {"window": 4e-9, "delay1": None, "transition1": 3e-11}}


@pytest.mark.parametrize("line, message", [
    ("point 0 window=2e-09 delay1=abc transition1=2e-11", "unparsed value 'abc'"),
    ("point 0 window=2e-09 delay1=1e-11 transition1=2e-11 charge9=1", "unparsed token 'charge9=1'"),
    ("point 0 window=2e-09 delay1=1e-11 transition1", "unparsed token 'transition1'"),
    ("point 0 window=2e-09 delay1=1e-11", r"lacks \['transition1'\]"),
    ("point 0 window=2e-09 delay1=nan transition1=2e-11", "not finite"),
    ("point 0 window=2e-09 delay1=1e-11 transition1=-inf", "not finite"),
])
def test_read_reports_garbled_fails(line, message):
    with pytest.raises(NgspiceError, match=message):
        read(line)


def test_read_reports_repeated_point_fails():
    line = "point 3 window=2e-09 delay1=1e-11 transition1=2e-11"
    with pytest.raises(NgspiceError, match="point 3 reported twice"):
        read(line, line)


def measured(cell_rise, rise_transition, cell_fall, fall_transition, rise_power=0.004, fall_power=-0.001):
    tables = {"cell_rise": cell_rise, "cell_fall": cell_fall, "rise_transition": rise_transition,
              "fall_transition": fall_transition, "rise_power": rise_power, "fall_power": fall_power}
    return Measured(tables, 2.0, 2.1, 2e-9, 1e-10)


SLOW_RISE = SideState((("A1", 0), ("A2", 0)), "negative_unate")
SLOW_FALL = SideState((("A1", 0), ("A2", 1)), "negative_unate")


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_default_takes_the_greatest_of_each_table(order):
    # The state of the greater delay has the smaller transition on both edges
    states = [(SLOW_RISE, measured(40.0, 9.0, 20.0, 15.0)), (SLOW_FALL, measured(30.0, 12.0, 50.0, 7.0))]
    per_state = dict(states if order == "listed" else states[::-1])
    arc_states = tuple(state for state, _ in (states if order == "listed" else states[::-1]))
    assert greatest(per_state, arc_states, "cell_rise") == 40.0
    assert greatest(per_state, arc_states, "rise_transition") == 12.0
    assert greatest(per_state, arc_states, "cell_fall") == 50.0
    assert greatest(per_state, arc_states, "fall_transition") == 15.0


def test_default_tie_takes_the_common_value():
    per_state = {SLOW_FALL: measured(40.0, 9.0, 20.0, 15.0), SLOW_RISE: measured(40.0, 12.0, 20.0, 7.0)}
    assert greatest(per_state, (SLOW_RISE, SLOW_FALL), "cell_rise") == 40.0
    assert greatest(per_state, (SLOW_FALL, SLOW_RISE), "cell_fall") == 20.0


def test_default_with_a_missing_state_fails():
    per_state = {SLOW_RISE: measured(40.0, 9.0, 20.0, 15.0)}
    with pytest.raises(ArcError, match="A1&A2"):
        greatest(per_state, (SLOW_RISE, SLOW_FALL), "rise_transition")
    with pytest.raises(ArcError, match="no side state"):
        greatest(per_state, (), "cell_rise")


def test_point_values_hold_each_state_and_the_maxima():
    per_state = {SLOW_RISE: measured(40.0, 9.0, 20.0, 15.0), SLOW_FALL: measured(30.0, 12.0, 50.0, 7.0)}
    values = point_values(per_state, (SLOW_RISE, SLOW_FALL))
    assert values["!A1&!A2/rise_transition"] == 9.0
    assert values["!A1&A2/rise_transition"] == 12.0
    assert values["default/cell_rise"] == 40.0
    assert values["default/rise_transition"] == 12.0
    assert values["default/fall_transition"] == 15.0
    assert len(values) == 12
    with pytest.raises(ArcError, match="A1&A2"):
        point_values({SLOW_RISE: per_state[SLOW_RISE]}, (SLOW_RISE, SLOW_FALL))



def test_point_values_of_one_side_state_are_the_default_group_alone():
    values = point_values({SLOW_RISE: measured(40.0, 9.0, 20.0, 15.0)}, (SLOW_RISE,))
    assert values == {"default/cell_rise": 40.0, "default/rise_transition": 9.0,
                      "default/cell_fall": 20.0, "default/fall_transition": 15.0}

def nand2_setup():
    facts = kits.CellFacts("ihp-sg13g2", "sg13g2_nand2_1", ("A", "B", "Y", "VDD", "VSS"),
                           ("A", "B"), ("Y",), 7.2576)
    table = {vector: int(not (vector[0] and vector[1])) for vector in logic.vectors(["A", "B"])}
    return facts, logic.arcs(["A", "B"], "Y", table)[0]


def test_timing_deck_fills_every_field(setting):
    facts, arc = nand2_setup()
    points = [TimingPoint(50.0, 5.0), TimingPoint(100.0, 10.0)]
    deck = timing.timing_deck(setting, facts, arc, arc.states[0], points, timing.Seed(20e-15, 0.5e-9))
    assert not PLACEHOLDER.search(deck)
    assert "alter @vswitch[pwl] = pwl_corners" in deck
    assert "xdut A B Y VDD VSS sg13g2_nand2_1" in deck
    assert "vside_B B 0 1.2" in deck

    # Ramps are 0-100% times, so 50 ps at a 0.6 derate over 10-90% is 37.5 ps
    assert "let pwl_corners[4] = 1e-10 + 3.75e-11" in deck
    assert "let t_fall_end = t_edge2 + 7.5e-11" in deck
    assert "alter cload c = 5e-15" in deck
    assert "alter cload c = 1e-14" in deck
    assert "let big_load = 2e-14\nlet big_span = 5e-10\n" in deck
    assert "repeat 4\n" in deck
    assert deck.count("meas tran delay1 ") == 2

    # The loop alters and never resets or rebuilds the netlist
    commands = [line.split()[0] for line in deck.splitlines() if line.strip()]
    assert "reset" not in commands and "alterparam" not in commands


def test_timing_deck_without_a_seed_or_points(setting):
    facts, arc = nand2_setup()
    deck = timing.timing_deck(setting, facts, arc, arc.states[0], [TimingPoint(50.0, 5.0)])
    assert "let big_load = 0\nlet big_span = 0\n" in deck
    with pytest.raises(ValueError, match="needs a point"):
        timing.timing_deck(setting, facts, arc, arc.states[0], [])


def test_states_deck_fills_every_field(setting):
    facts, _ = nand2_setup()
    deck = states.states_deck(setting, facts)
    assert "@" not in deck
    assert deck.count("\nop\n") == 4
    assert "alter vA dc = 1.2\nalter vB dc = 0\n" in deck


def test_every_deck_template_is_package_data():
    project = tomllib.loads((Path(__file__).parents[2] / "pyproject.toml").read_text())
    patterns = project["tool"]["setuptools"]["package-data"]["ivory_span"]
    names = [item.name for item in resources.files("ivory_span.spice.decks").iterdir() if item.is_file()]
    assert names
    unshipped = [name for name in names if not any(fnmatch.fnmatch(f"spice/decks/{name}", p) for p in patterns)]
    assert unshipped == []


def test_echo_lines_are_rendered_from_the_names(setting):
    facts, arc = nand2_setup()
    deck = timing.timing_deck(setting, facts, arc, arc.states[0], [TimingPoint(50.0, 5.0)])
    for kind, names in (("point", timing.point_names(setting)), ("attempt", timing.attempt_names(setting))):
        echo = [line.strip() for line in deck.splitlines() if line.strip().startswith(f'echo "{kind} 0 ')]
        assert len(echo) == 1
        print(echo[0])
        assert [token.partition("=")[0] for token in echo[0].strip('"').split()[3:]] == list(names)

    # Every name but the window is a measurement of the same name, and so is every
    # supply charge and tail
    measured_names = [name for name in timing.REPORTED if name != "window"]
    measured_names += [name for name in timing.point_names(setting)
                       if name.startswith(("supply_charge", "supply_tail"))]
    assert len(measured_names) == 12
    for name in measured_names:
        assert f"meas tran {name} " in deck


def test_timing_deck_settles_the_supply_current(setting):
    facts, arc = nand2_setup()
    deck = timing.timing_deck(setting, facts, arc, arc.states[0], [TimingPoint(50.0, 5.0)])

    # Only VDD delivers energy on sg13g2, and the DC states of both edges are run first
    assert "meas tran supply_charge1_vdd integ i(vVDD) from=1e-10 to=$&t_before2" in deck
    assert "supply_charge1_vss" not in deck
    assert "alter vswitch dc = 1.2\nop\nlet const.supply_leakage1_vdd = i(vVDD)" in deck
    assert deck.index("\nop\n") < deck.index("tran $&t_step")

    # The nand2's first edge is the output's fall, and the second its rise, which charges the load
    assert arc.states[0].sense == "negative_unate"
    leakage = "(-(1.2 * const.supply_leakage1_vdd)) * interval1"
    assert f"let internal1 = -(1.2 * supply_charge1_vdd) - (0) - {leakage}" in deck
    assert "let internal2 = -(1.2 * supply_charge2_vdd) - (const.load_now * 1.44) - " in deck
    assert "& (supply_settled = 1 | const.attempt_count = 4)" in deck


def attempt_line(index, **changes):
    values = dict(report_for(NEGATIVE), **changes)
    return f"attempt {index} " + " ".join(f"{name}={values[name]}" for name in timing.attempt_names(SETTING))


def point_line(index, **changes):
    values = dict(report_for(NEGATIVE), **changes)
    return f"point {index} " + " ".join(f"{name}={'' if values[name] is None else values[name]}"
                                        for name in timing.point_names(SETTING))


SETTING = Setting(kits.kit_files("ihp-sg13g2"), "typ", "tt", 25.0, VDD, read_header(CASES / "derate.lib"))

# NEGATIVE: the output falls to 0 after the first edge and rises to VDD after the second
SHORT = attempt_line(0, window=2e-09, settled2=1.1)
SETTLED = attempt_line(0, window=4e-09)
UNSETTLED_SUPPLY = attempt_line(0, window=2e-09, supply_tail2_vdd=-1e-6)


def read_deck(setting, *lines, count=1):
    return timing.read_points("\n".join(lines), count, NEGATIVE, setting, "nand2 A->Y")


def test_read_points_takes_the_attempt_after_a_short_one(setting):
    deck = read_deck(setting, SHORT, "meas tran delay2 failed!", SETTLED, point_line(0, window=4e-09))
    assert deck.attempts == 2
    assert deck.points[0].window == 4e-09
    assert deck.points[0].tables["cell_fall"] == pytest.approx(20.0)


def test_read_points_retries_a_supply_current_off_leakage(setting):
    deck = read_deck(setting, UNSETTLED_SUPPLY, SETTLED, point_line(0, window=4e-09))
    assert deck.attempts == 2
    assert deck.points[0].tables["rise_power"] == pytest.approx(1.2e6)
    assert deck.points[0].supply_settled


def test_read_points_keeps_the_last_attempt_off_leakage_for_its_delays(setting):
    unsettled_point = point_line(0, window=2e-09, supply_tail2_vdd=-1e-6)
    deck = read_deck(setting, *[UNSETTLED_SUPPLY] * 4, unsettled_point)
    assert deck.attempts == 4
    assert deck.points[0].tables["cell_fall"] == pytest.approx(20.0)
    assert not deck.points[0].supply_settled

    # Measured before the last attempt, it had to settle
    with pytest.raises(NgspiceError, match="attempt 1 was measured but had not settled"):
        read_deck(setting, UNSETTLED_SUPPLY, unsettled_point)
    with pytest.raises(NgspiceError, match="its last attempt settled but printed no measurements"):
        read_deck(setting, *[UNSETTLED_SUPPLY] * 4)


def test_read_points_keeps_the_order_of_points(setting):
    lines = [attempt_line(1, window=2e-09), point_line(1, window=2e-09, delay1=30e-12),
             attempt_line(0, window=2e-09), point_line(0, window=2e-09, delay1=10e-12)]
    deck = read_deck(setting, *lines, count=2)
    assert [point.tables["cell_fall"] for point in deck.points] == pytest.approx([10.0, 30.0])
    assert deck.attempts == 2


@pytest.mark.parametrize("lines, message", [
    ([SHORT] * 4, r"did not settle after 4 windows, the last 2e-09 s"),
    ([SHORT] * 3, "stopped after 3 of 4 attempts"),
    ([SHORT] * 4 + [SETTLED, point_line(0, window=4e-09)], "ran 5 attempts, more than 4"),
    ([SETTLED], "its last attempt settled but printed no measurements"),
    ([SETTLED, SETTLED, point_line(0, window=4e-09)], "attempt 1 settled but was not measured"),
    ([SETTLED, point_line(0, window=2e-09)], "do not repeat its last attempt"),
    ([SETTLED, point_line(0, window=4e-09, delay1=None)], "measurement delay1 failed"),
    ([point_line(0, window=4e-09)], "point 0 was never run"),
    ([SETTLED, point_line(0, window=4e-09), attempt_line(1, window=2e-09)], "point 1 reported, but the deck has 1"),
    ([SETTLED.replace(" supply_leakage2_vdd=-1e-09", "")], r"lacks \['supply_leakage2_vdd'\]"),
    ([SETTLED.replace("supply_tail1_vdd=-1e-09", "supply_tail1_vdd=x")], "unparsed value 'x'"),
    ([SETTLED, point_line(0, window=4e-09, supply_charge2_vdd=None)], "do not repeat its last attempt"),
    ([SETTLED, point_line(0, window=4e-09).replace("supply_charge1_vdd=", "supply_charge1_vdd=1e-15x")],
     "unparsed value '1e-15x"),
], ids=["unsettled", "stopped", "too many", "unmeasured", "settled rejected", "other window",
        "failed measurement", "never run", "stray point", "short attempt line", "garbled attempt line",
        "failed supply charge", "garbled supply charge"])
def test_read_points_faults(setting, lines, message):
    with pytest.raises(NgspiceError, match=message):
        read_deck(setting, *lines)
