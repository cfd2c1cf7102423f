# Refinement of one arc a round at a time, a deck a side state, and what a run costs

import pytest

from ivory_span import kits
from ivory_span.characterise import logic, timing
from ivory_span.characterise.arc import ArcError, ArcRefinement, default_value, mean
from ivory_span.characterise.run import Usage, table_points
from ivory_span.characterise.setting import Setting
from ivory_span.characterise.timing import Measured
from ivory_span.liberty.header import TableGrid, read_header
from ivory_span.spice.cache import Outcome

from .test_timing import CASES, VDD


@pytest.fixture(scope="module")
def setting():
    return Setting(kits.kit_files("ihp-sg13g2"), "typ", "tt", 25.0, VDD, read_header(CASES / "derate.lib"))


def a21oi_b1_arc():
    """The B1 arc of an a21oi, whose three side states are A1 and A2 not both 1."""
    table = {vector: int(not ((vector[0] and vector[1]) or vector[2]))
             for vector in logic.vectors(["A1", "A2", "B1"])}
    facts = kits.CellFacts("ihp-sg13g2", "sg13g2_a21oi_1", ("A1", "A2", "B1", "Y", "VDD", "VSS"),
                           ("A1", "A2", "B1"), ("Y",), 7.2576)
    arc = [arc for arc in logic.arcs(["A1", "A2", "B1"], "Y", table) if arc.related_pin == "B1"][0]
    return facts, arc


def measured(delay, span):
    tables = {"cell_rise": delay, "cell_fall": delay, "rise_transition": 1.0, "fall_transition": 1.0,
              "rise_power": 0.004, "fall_power": -0.001}
    return Measured(tables, 2.0, 2.1, 2e-9, span)


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_seed_is_the_largest_load_with_its_longest_span(setting, order):
    facts, arc = a21oi_b1_arc()
    assert len(arc.states) == 3
    refinement = ArcRefinement(setting, facts, arc, TableGrid((10.0, 100.0), (1.0, 8.0)))
    first = refinement.requests()
    assert [request.state for request in first] == list(arc.states)
    assert all(request.seed is None for request in first)
    assert len(first[0].points) == 9       # four grid points, four midpoints and the centre

    # Unequal spans at the largest load in both orders, and a longer one at a lighter load
    spans = {(10.0, 8.0): 3e-10, (100.0, 8.0): 5e-10, (10.0, 1.0): 9e-10}
    if order == "reversed":
        spans[(10.0, 8.0)], spans[(100.0, 8.0)] = spans[(100.0, 8.0)], spans[(10.0, 8.0)]
    decks = []
    for number, request in enumerate(first):
        decks.append([measured(10.0 + number, spans.get((point.slew, point.load), 1e-10))
                      for point in request.points])
    refinement.take(decks)
    seed = refinement.seed(arc.states[1])
    assert seed == timing.Seed(pytest.approx(8e-15), 5e-10)


def test_take_needs_a_deck_a_side_state(setting):
    facts, arc = a21oi_b1_arc()
    refinement = ArcRefinement(setting, facts, arc, TableGrid((10.0, 100.0), (1.0, 8.0)))
    points = refinement.requests()[0].points
    with pytest.raises(ValueError):
        refinement.take([[measured(1.0, 1e-10) for point in points]] * 2)
    with pytest.raises(ValueError):
        refinement.take([[measured(1.0, 1e-10) for point in points[:-1]]] * 3)
    with pytest.raises(ValueError, match="not ended"):
        refinement.result()


def test_a_flat_arc_ends_after_one_round(setting):
    facts, arc = a21oi_b1_arc()
    refinement = ArcRefinement(setting, facts, arc, TableGrid((10.0, 100.0), (1.0, 8.0)))
    requests = refinement.requests()
    refinement.take([[measured(5.0, 1e-10) for point in request.points] for request in requests])
    assert refinement.done and refinement.requests() == []
    result = refinement.result()
    assert (result.default.index_1, result.default.index_2, result.rounds) == ([10.0, 100.0], [1.0, 8.0], 1)
    assert table_points(result) == 2 * 2 * 3


def test_usage_adds_cpu_and_counts_cached_decks():
    usage = Usage()
    usage.add(Outcome(None, 4.5), points=10, transients=12)
    usage.add(Outcome(None, 0.0, True), points=10, transients=10)
    assert (usage.decks, usage.cached, usage.points, usage.transients, usage.cpu) == (2, 1, 20, 22, 4.5)


def test_every_side_state_of_a_unate_arc_gets_a_conditional_arc(setting):
    facts, arc = a21oi_b1_arc()
    assert arc.timing_sense == "negative_unate"
    refinement = ArcRefinement(setting, facts, arc, TableGrid((10.0, 100.0), (1.0, 8.0)))
    requests = refinement.requests()
    refinement.take([[measured(5.0 + number, 1e-10) for point in request.points]
                     for number, request in enumerate(requests)])
    result = refinement.result()
    assert [state for state, _ in result.conditional] == list(arc.states)
    assert result.conditional[1][1].tables["cell_rise"] == [[6.0, 6.0], [6.0, 6.0]]
    assert result.default.tables["cell_rise"] == [[7.0, 7.0], [7.0, 7.0]]


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_default_power_group_holds_the_mean_of_its_states(setting, order):
    # Three states of unequal energy, the greatest delay in the state of least energy
    facts, arc = a21oi_b1_arc()
    energies = [(0.004, -0.002), (0.010, 0.001), (0.007, -0.005)]
    delays = [9.0, 5.0, 6.0]
    if order == "reversed":
        energies, delays = energies[::-1], delays[::-1]
    refinement = ArcRefinement(setting, facts, arc, TableGrid((10.0, 100.0), (1.0, 8.0)))
    decks = []
    for (rise_power, fall_power), delay, request in zip(energies, delays, refinement.requests()):
        tables = {"cell_rise": delay, "cell_fall": delay, "rise_transition": 1.0, "fall_transition": 1.0,
                  "rise_power": rise_power, "fall_power": fall_power}
        decks.append([Measured(tables, 2.0, 2.1, 2e-9, 1e-10) for _ in request.points])
    refinement.take(decks)
    result = refinement.result()

    # The default's energies are the mean of the states' (0.007 and -0.002 pJ), its delay the greatest
    for name in ("rise_power", "fall_power"):
        states_mean = [[sum(tables.tables[name][i][j] for _, tables in result.conditional) / 3 for j in range(2)]
                       for i in range(2)]
        print(f"{order} {name}: default {result.default.tables[name]}, mean of the states {states_mean}")
        for row, expected in zip(result.default.tables[name], states_mean):
            assert row == pytest.approx(expected)
    assert result.default.tables["rise_power"][0][0] == pytest.approx(0.007)
    assert result.default.tables["fall_power"][1][1] == pytest.approx(-0.002)
    assert result.default.tables["cell_rise"][0][0] == 9.0


def test_mean_takes_every_state_and_fails_on_a_missing_one():
    facts, arc = a21oi_b1_arc()
    first, second, third = arc.states
    per_state = {first: measured(1.0, 1e-10), second: measured(2.0, 1e-10)}
    per_state[first].tables["rise_power"] = 0.003
    per_state[second].tables["rise_power"] = 0.009
    assert mean(per_state, (first, second), "rise_power") == pytest.approx(0.006)
    assert mean(per_state, (second, first), "rise_power") == pytest.approx(0.006)
    assert default_value(per_state, (first, second), "rise_power") == pytest.approx(0.006)
    assert default_value(per_state, (first, second), "cell_rise") == 2.0
    with pytest.raises(ArcError, match=third.when):
        mean(per_state, arc.states, "rise_power")
    with pytest.raises(ArcError, match="no side state"):
        mean(per_state, (), "fall_power")


def crossing(point, rising: bool):
    """A delay linear in slew, rising or falling, so two states cross at 55."""
    slew = point.slew
    delay = slew if rising else 110.0 - slew
    tables = {"cell_rise": delay, "cell_fall": delay, "rise_transition": 1.0, "fall_transition": 1.0,
              "rise_power": 0.004, "fall_power": -0.001}
    return Measured(tables, 2.0, 2.1, 2e-9, 1e-10)


def test_refinement_judges_the_maxima_where_two_states_cross(setting):
    # Each state is linear in slew, so only the maxima miss at the midpoint 55
    facts, arc = a21oi_b1_arc()
    refinement = ArcRefinement(setting, facts, arc, TableGrid((10.0, 100.0), (1.0, 8.0)))
    while not refinement.done:
        refinement.take([[crossing(point, number == 0) for point in request.points]
                         for number, request in enumerate(refinement.requests())])
    result = refinement.result()
    assert 55.0 in result.default.index_1
    print(f"\nslew axis after refinement: {result.default.index_1}")
    assert result.default.tables["cell_rise"][result.default.index_1.index(55.0)] == [55.0, 55.0]


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_arc_power_settles_only_where_every_state_and_point_did(setting, order):
    # One state's corner point is 1.2% off leakage, the others within 1%
    facts, arc = a21oi_b1_arc()
    shares = [0.004, 0.012, 0.009]
    if order == "reversed":
        shares = shares[::-1]
    refinement = ArcRefinement(setting, facts, arc, TableGrid((10.0, 100.0), (1.0, 8.0)))
    decks = []
    for share, request in zip(shares, refinement.requests()):
        deck = [Measured(measured(5.0, 1e-10).tables, 2.0, 2.1, 2e-9, 1e-10, supply_share=0.001)
                for _ in request.points]
        deck[-1] = Measured(measured(5.0, 1e-10).tables, 2.0, 2.1, 2e-9, 1e-10, supply_share=share)
        decks.append(deck)
    refinement.take(decks)
    result = refinement.result()
    assert result.supply_share == 0.012
    assert not result.power_settled
