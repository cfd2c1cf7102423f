# Held-out points, their errors and the worst pick

import math

import pytest

from ivory_span.characterise import heldout
from ivory_span.characterise.arc import ArcRefinement
from ivory_span.characterise.heldout import HeldOut, HeldOutError
from ivory_span.liberty.header import TableGrid

from .test_arc import a21oi_b1_arc, measured, setting  # noqa: F401

SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS = [0.0005, 0.00131, 0.00343, 0.0089, 0.0233, 0.061, 0.16]


def test_halton_numbers_are_radical_inverses():
    assert [heldout.halton(n, 2) for n in (1, 2, 3, 4)] == [0.5, 0.25, 0.75, 0.125]
    assert [heldout.halton(n, 3) for n in (1, 2, 3)] == pytest.approx([1 / 3, 2 / 3, 1 / 9])
    with pytest.raises(HeldOutError, match="not positive"):
        heldout.halton(0, 2)


@pytest.mark.parametrize("sizes", [(2, 2), (3, 7), (7, 7), (13, 4), (13, 13)])
def test_every_point_lies_inside_intervals_and_the_last_ones_are_covered(sizes):
    axis_1 = [0.01 * 1.7 ** n for n in range(sizes[0])]
    axis_2 = [0.0005 * 2.3 ** n for n in range(sizes[1])]
    points = heldout.heldout_points(axis_1, axis_2)
    print(f"{sizes}: {len(points)} points, first {points[0]}")
    assert len(points) == heldout.COUNT + sizes[0] + sizes[1] - 4
    assert len(set(points)) == len(points)
    assert all(heldout.off_grid(axis_1, x) and heldout.off_grid(axis_2, y) for x, y in points)

    # every cell of the last interval of either axis holds a point
    cells = {(heldout.interval_of(axis_1, x)[0], heldout.interval_of(axis_2, y)[0]) for x, y in points}
    last_1, last_2 = sizes[0] - 2, sizes[1] - 2
    assert {(last_1, j) for j in range(last_2 + 1)} | {(i, last_2) for i in range(last_1 + 1)} <= cells
    assert points[0][0] > axis_1[-2] and points[0][1] > axis_2[-2]


def test_no_point_is_a_cell_centre():
    # refinement simulates the centre of every cell, so a centre is no held-out point
    axis_1 = [0.01 * 1.7 ** n for n in range(13)]
    axis_2 = [0.0005 * 2.3 ** n for n in range(13)]
    for x, y in heldout.heldout_points(axis_1, axis_2):
        shares = (heldout.interval_of(axis_1, x)[1], heldout.interval_of(axis_2, y)[1])
        assert shares != pytest.approx((0.5, 0.5), abs=1e-9)


@pytest.mark.parametrize("sizes, cells", [
    ((2, 2), []),
    ((3, 2), [(0, 0)]),
    ((3, 4), [(1, 0), (1, 1), (0, 2)]),
])
def test_edge_cells_are_those_of_the_last_intervals_less_their_corner(sizes, cells):
    assert heldout.edge_cells(*sizes) == cells


def test_a_point_on_or_near_a_grid_line_is_rejected():
    axis = [1.0, 2.0, 4.0]
    assert not heldout.off_grid(axis, 2.0)
    assert not heldout.off_grid(axis, 1.0)
    assert not heldout.off_grid(axis, 2.0 + 0.099 * 2.0)
    assert heldout.off_grid(axis, 2.0 + 0.101 * 2.0)
    assert not heldout.off_grid(axis, 4.0 - 0.099 * 2.0)
    assert heldout.off_grid(axis, 4.0 - 0.101 * 2.0)
    with pytest.raises(HeldOutError, match="outside"):
        heldout.off_grid(axis, 4.5)


def test_the_same_seed_gives_the_same_points_and_another_seed_others():
    first = heldout.heldout_points(SLEWS, LOADS)
    assert heldout.heldout_points(list(reversed(SLEWS)), LOADS) == first
    assert heldout.heldout_points(SLEWS, LOADS, seed=heldout.SEED) == first
    assert heldout.heldout_points(SLEWS, LOADS, seed=heldout.SEED + 5) != first


@pytest.mark.parametrize("axis", [[0.1], [0.1, 0.1, 0.2], []])
def test_a_short_or_flat_axis_fails(axis):
    with pytest.raises(HeldOutError):
        heldout.heldout_points(axis, LOADS)
    with pytest.raises(HeldOutError):
        heldout.heldout_points(SLEWS, axis)


def test_compare_interpolates_the_written_table():
    table = ([1.0, 2.0], [10.0, 20.0], [[1.0, 3.0], [2.0, 7.0]])
    errors = heldout.compare({"default/cell_rise": table}, {(1.5, 15.0): {"default/cell_rise": 3.0}})
    assert len(errors) == 1

    # Worked out: (1 + 2 + 3 + 7) / 4 = 3.25 at the centre of the cell
    assert errors[0].interpolated == pytest.approx(3.25)
    assert errors[0].error == pytest.approx(0.25)
    assert errors[0].percent == pytest.approx(100 * 0.25 / 3.0)


@pytest.mark.parametrize("value", [None, float("nan"), math.inf, "0.42"])
def test_a_missing_or_unparsable_measurement_fails(value):
    table = ([1.0, 2.0], [10.0, 20.0], [[1.0, 3.0], [2.0, 7.0]])
    simulated = {(1.5, 15.0): {"default/cell_rise": value}}
    with pytest.raises(HeldOutError, match="cell_rise"):
        heldout.compare({"default/cell_rise": table}, simulated)
    with pytest.raises(HeldOutError, match="cell_rise"):
        heldout.compare({"default/cell_rise": table}, {(1.5, 15.0): {}})
    with pytest.raises(HeldOutError, match="no held-out point"):
        heldout.compare({"default/cell_rise": table}, {})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_greatest_share_of_the_bound_in_either_order(order):
    # 1.9 ps off 10 ps is 0.95 of the 2 ps floor; 40 ps off 1000 ps is 0.8 of 5%
    small = HeldOut("default/cell_rise", (0.1, 0.01), 0.010, 0.0119)
    large = HeldOut("default/cell_fall", (0.1, 0.01), 1.000, 1.040)
    pick = heldout.worst([small, large][::order], 5.0, 0.002)
    assert pick is small
    assert pick.ratio(5.0, 0.002) == pytest.approx(0.95)
    with pytest.raises(HeldOutError):
        heldout.worst([], 5.0, 0.002)


def test_the_bound_passes_at_its_edge_and_fails_just_past_it():
    absolute = 0.002
    assert heldout.passes(HeldOut("t", (0, 0), 1.0, 1.0499), 5.0, absolute)
    assert not heldout.passes(HeldOut("t", (0, 0), 1.0, 1.0501), 5.0, absolute)
    assert heldout.passes(HeldOut("t", (0, 0), 0.010, 0.0119), 5.0, absolute)
    assert not heldout.passes(HeldOut("t", (0, 0), 0.010, 0.0121), 5.0, absolute)


def refined_b1(setting, delay):
    """The B1 arc of an a21oi refined on a linear table, so that its held-out
    errors come from the values given at the held-out points alone."""
    facts, arc = a21oi_b1_arc()
    refinement = ArcRefinement(setting, facts, arc, TableGrid((10.0, 100.0), (1.0, 8.0)))
    while not refinement.done:
        requests = refinement.requests()
        refinement.take([[measured(delay(point.slew, point.load, number), 1e-10) for point in request.points]
                         for number, request in enumerate(requests)])
    return refinement, refinement.result()


def test_every_written_table_is_judged_at_the_heldout_points(setting):
    def delay(slew, load, state):
        return 1.0 + 0.01 * slew + 0.1 * load + 0.5 * state
    refinement, result = refined_b1(setting, delay)
    requests = refinement.heldout_requests()
    assert [request.state for request in requests] == list(refinement.arc.states)
    assert all(request.seed is not None for request in requests)

    # One state slower by 0.3 at the last held-out point only
    decks = []
    for number, request in enumerate(requests):
        values = [delay(point.slew, point.load, number) for point in request.points]
        if number == 1:
            values[-1] += 0.3
        decks.append([measured(value, 1e-10) for value in values])
    refinement.take_heldout(result, decks)
    tables = {error.table for error in result.heldout}
    assert len(tables) == 4 * (1 + len(refinement.arc.states))
    worst = result.heldout_worst(0.002)
    assert worst.table == f"{refinement.arc.states[1].when}/cell_rise"
    assert worst.point == (requests[1].points[-1].slew, requests[1].points[-1].load)
    assert worst.error == pytest.approx(0.3)


def test_a_missing_heldout_result_fails(setting):
    refinement, result = refined_b1(setting, lambda slew, load, state: 1.0 + slew + load)
    requests = refinement.heldout_requests()
    decks = [[measured(1.0, 1e-10) for _ in request.points] for request in requests]
    with pytest.raises(HeldOutError, match="held-out decks"):
        refinement.take_heldout(result, decks[:-1])
    decks[0] = decks[0][:-1]
    with pytest.raises(HeldOutError, match="held-out"):
        refinement.take_heldout(result, decks)
    decks[0] = decks[1][:-1] + [None]
    with pytest.raises(HeldOutError, match="held-out"):
        refinement.take_heldout(result, decks)
