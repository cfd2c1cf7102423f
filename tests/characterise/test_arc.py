# Refinement of one arc a round at a time, a deck a side state, and what a run costs

import pytest

from ivory_span import kits
from ivory_span.characterise import logic, timing
from ivory_span.characterise.arc import ArcRefinement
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
    tables = {"cell_rise": delay, "cell_fall": delay, "rise_transition": 1.0, "fall_transition": 1.0}
    return Measured(tables, 2.0, 2.1, 2e-9, span)


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_seed_is_the_largest_load_with_its_longest_span(setting, order):
    facts, arc = a21oi_b1_arc()
    assert len(arc.states) == 3
    refinement = ArcRefinement(setting, facts, arc, TableGrid((10.0, 100.0), (1.0, 8.0)))
    first = refinement.requests()
    assert [request.state for request in first] == list(arc.states)
    assert all(request.seed is None for request in first)
    assert len(first[0].points) == 8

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


def crossing(point, rising: bool):
    """A delay linear in slew, rising or falling, so two states cross at 55."""
    slew = point.slew
    delay = slew if rising else 110.0 - slew
    tables = {"cell_rise": delay, "cell_fall": delay, "rise_transition": 1.0, "fall_transition": 1.0}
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
