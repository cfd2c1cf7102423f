# Bilinear interpolation and grid refinement

from fractions import Fraction

import pytest

from ivory_span.characterise.grid import GridError, Refiner, bilinear, refine

INDEX_1 = [0.1, 0.4, 1.2]
INDEX_2 = [0.5, 1.0, 3.0, 7.0]


def surface(x, y):
    return 1 + x + 10 * y + 3 * x * y + x * x


@pytest.fixture(scope="module")
def table():
    return [[surface(x, y) for y in INDEX_2] for x in INDEX_1]


def test_bilinear_at_grid_points(table):
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, table, x, y) == pytest.approx(table[i][j], rel=1e-12)


# Bilinear interpolation keeps 1 + x + 10y + 3xy exact and takes x*x linearly across the interval
@pytest.mark.parametrize("x, y, expected", [
    (0.2, 1.5, 17.16),      # first interval of index_1, second of index_2
    (1.0, 6.0, 81.12),      # last interval of both axes
    (1.6, 0.25, 8.38),      # beyond index_1, below index_2
    (0.0, 8.0, 80.96),      # below index_1, beyond index_2
])
def test_bilinear_between_and_beyond(table, x, y, expected):
    value = bilinear(INDEX_1, INDEX_2, table, x, y)
    print(f"bilinear at ({x}, {y}) = {value:.6g}, true value {surface(x, y):.6g}")
    assert value == pytest.approx(expected, rel=1e-12)


def test_bilinear_needs_two_points():
    with pytest.raises(GridError, match="two points"):
        bilinear([0.1], INDEX_2, [[1.0, 2.0, 3.0, 4.0]], 0.1, 1.0)


def simulator(function, names=("cell_rise",), drop=None):
    """A stand-in for the simulator that evaluates function(name, x, y) at every point."""
    calls = []

    def simulate(points):
        calls.append(list(points))
        return {point: {name: function(name, *point) for name in names}
                for point in points if point != drop}

    simulate.calls = calls
    return simulate


def curved(error, reference, axis):
    """f = a + b*t*t along one axis, whose midpoint on [0, 1] is reference and is missed
    by exactly b/4 = error."""
    def function(name, x, y):
        t = x if axis == "index_1" else y
        return reference - error + 4 * error * t * t
    return function


def axes(refinement, axis):
    other = "index_2" if axis == "index_1" else "index_1"
    return getattr(refinement, axis), getattr(refinement, other)


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
@pytest.mark.parametrize("error, reference, inserted", [
    (0.26, 10.0, True),         # 2.6% against 2.5%, the floor 0.001 far below
    (0.24, 10.0, False),        # 2.4%
    (0.0011, 0.01, True),       # 1.1 ps against the 1 ps floor, 2.5% being 0.25 ps
    (0.0009, 0.01, False),      # 0.9 ps
])
def test_refine_bound(axis, error, reference, inserted):
    result = refine([0.0, 1.0], [0.0, 1.0], simulator(curved(error, reference, axis)),
                    percent=2.5, absolute=0.001)
    refined, other = axes(result, axis)
    print(f"{axis} error {error} at {reference}: {refined} after {result.rounds} rounds")
    assert refined == ([0.0, 0.5, 1.0] if inserted else [0.0, 1.0])
    assert other == [0.0, 1.0]
    assert result.rounds == (2 if inserted else 1)
    assert result.capped == []
    assert result.table("cell_rise")[0] == [result.values[(0.0, y)]["cell_rise"] for y in result.index_2]


def dyadic_level(t):
    return Fraction(t).denominator.bit_length() - 1


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
def test_refine_cap(axis):
    # The value doubles at every finer dyadic level, so each midpoint misses by half its value
    def function(name, x, y):
        return 2.0 ** dyadic_level(x if axis == "index_1" else y)

    result = refine([0.0, 1.0], [0.0, 1.0], simulator(function), max_points=13)
    refined, other = axes(result, axis)
    print(f"{axis} capped at {len(refined)} points after {result.rounds} rounds")
    assert len(refined) == 13
    assert refined == sorted(set(refined))
    assert other == [0.0, 1.0]
    assert result.capped == [axis]


@pytest.mark.parametrize("dips, kept", [
    ({0.5: 0.5, 1.5: 0.8}, 1.5),
    ({0.5: 0.8, 1.5: 0.5}, 0.5),
])
def test_refine_inserts_worst_first(dips, kept):
    # Room is left for one more point, and both midpoints fail (5% and 8%)
    def function(name, x, y):
        return 10.0 - dips.get(x, 0.0)

    result = refine([0.0, 1.0, 2.0], [0.0, 1.0], simulator(function), max_points=4)
    assert result.index_1 == sorted([0.0, 1.0, 2.0, kept])
    assert result.capped == ["index_1"]


@pytest.mark.parametrize("rise_dip, fall_dip, table, point", [
    (0.1, 0.2, "cell_fall", (0.0, 2.0)),
    (0.2, 0.1, "cell_rise", (0.5, 0.0)),
])
def test_refine_worst(rise_dip, fall_dip, table, point):
    # Both errors stay under 2.5%, cell_rise along index_1 and cell_fall along index_2
    def function(name, x, y):
        if name == "cell_rise":
            return 10.0 - (rise_dip if x == 0.5 else 0.0)
        return 10.0 - (fall_dip if y == 2.0 else 0.0)

    result = refine([0.0, 1.0], [0.0, 4.0], simulator(function, ("cell_rise", "cell_fall")))
    worst = result.worst
    print(f"worst midpoint: {worst.table} at {worst.point}, {worst.percent:.3f}%")
    assert result.rounds == 1
    assert (worst.table, worst.point) == (table, point)
    assert worst.error == pytest.approx(0.2)
    assert worst.reference == pytest.approx(9.8)
    assert worst.percent == pytest.approx(100 * 0.2 / 9.8)


@pytest.mark.parametrize("dips, point", [
    ({0.5: 0.1, 1.5: 0.2}, (1.5, 0.0)),
    ({0.5: 0.2, 1.5: 0.1}, (0.5, 0.0)),
])
def test_refine_worst_along_one_axis(dips, point):
    def function(name, x, y):
        return 10.0 - dips.get(x, 0.0)

    result = refine([0.0, 1.0, 2.0], [0.0, 1.0], simulator(function))
    assert result.worst.point == point
    assert result.worst.error == pytest.approx(0.2)


def test_refine_simulates_each_point_once():
    simulate = simulator(curved(0.26, 10.0, "index_1"))
    refine([0.0, 1.0], [0.0, 1.0], simulate)
    points = [point for call in simulate.calls for point in call]
    assert len(points) == len(set(points))


def test_refine_missing_point_fails():
    with pytest.raises(GridError, match="no values"):
        refine([0.0, 1.0], [0.0, 1.0], simulator(curved(0.1, 10.0, "index_1"), drop=(0.5, 1.0)))


@pytest.mark.parametrize("index_1, index_2", [
    ([0.0, 1.0, 1.0], [0.0, 1.0]),
    ([0.0, 1.0], [0.5, 0.5]),
])
def test_refine_repeated_index_fails(index_1, index_2):
    with pytest.raises(GridError, match="twice"):
        refine(index_1, index_2, simulator(curved(0.1, 10.0, "index_1")))


@pytest.mark.parametrize("points, passes", [(13, True), (14, False)])
def test_refine_starting_grid_limit(points, passes):
    index = [float(i) for i in range(points)]
    simulate = simulator(lambda name, x, y: 10.0)
    if passes:
        assert refine(index, [0.0, 1.0], simulate).index_1 == index
    else:
        with pytest.raises(GridError, match="more than 13"):
            refine(index, [0.0, 1.0], simulate)


def test_refiner_rounds_equal_refine():
    function = curved(0.26, 10.0, "index_1")
    whole = refine([0.0, 1.0], [0.0, 1.0], simulator(function))

    def values(point):
        return {"cell_rise": function("cell_rise", *point)}

    refiner = Refiner([0.0, 1.0], [0.0, 1.0])
    first = refiner.wanted()
    assert len(first) == 4 + 2 + 2 + 1   # the grid, the midpoint of each interval on each grid line, the centre
    assert (0.5, 0.5) in first
    while refiner.result is None:
        refiner.take({point: values(point) for point in refiner.wanted()})
    assert refiner.wanted() == []
    assert (refiner.result.index_1, refiner.result.index_2, refiner.result.rounds) == \
        (whole.index_1, whole.index_2, whole.rounds)
    with pytest.raises(GridError, match="already ended"):
        refiner.take({})


def test_refiner_round_without_a_point_fails():
    function = curved(0.1, 10.0, "index_1")

    def values(point):
        return {"cell_rise": function("cell_rise", *point)}

    refiner = Refiner([0.0, 1.0], [0.0, 1.0])
    results = {point: values(point) for point in refiner.wanted()}
    del results[(0.5, 1.0)]
    with pytest.raises(GridError, match=r"no values at \[\(0.5, 1.0\)\]"):
        refiner.take(results)
    assert refiner.rounds == 0


def cell_values(centre, on_index_1_lines=0.0, on_index_2_lines=0.0, reference=10.0):
    """One cell [0, 1] x [0, 1] whose corners are reference and whose centre is off by
    centre. The edge midpoints on the index_1 grid lines (0, 0.5) and (1, 0.5) are off by
    on_index_1_lines, and those on the index_2 grid lines by on_index_2_lines. Every later
    point is reference."""
    offsets = {(0.5, 0.5): centre, (0.0, 0.5): on_index_1_lines, (1.0, 0.5): on_index_1_lines,
               (0.5, 0.0): on_index_2_lines, (0.5, 1.0): on_index_2_lines}

    def function(name, x, y):
        return reference + offsets.get((x, y), 0.0)
    return function


def first_round(function) -> Refiner:
    refiner = Refiner([0.0, 1.0], [0.0, 1.0], percent=2.5, absolute=0.001)
    refiner.take({point: {"cell_rise": function("cell_rise", *point)} for point in refiner.wanted()})
    return refiner


@pytest.mark.parametrize("centre, reference, inserted", [
    (0.26, 10.0, True),         # 2.6% against 2.5%, the floor 0.001 far below
    (0.24, 10.0, False),        # 2.4%
    (0.0011, 0.01, True),       # 1.1 ps against the 1 ps floor
    (0.0009, 0.01, False),      # 0.9 ps
])
def test_refine_centre_bound(centre, reference, inserted):
    # Every edge midpoint is exact, so only the centre can miss, and a tie splits index_1
    refiner = first_round(cell_values(centre, reference=reference))
    print(f"centre off by {centre} at {reference}: {refiner.axis_1} x {refiner.axis_2} after the first round")
    assert (refiner.axis_1, refiner.axis_2) == (([0.0, 0.5, 1.0] if inserted else [0.0, 1.0]), [0.0, 1.0])
    assert (refiner.result is None) == inserted


@pytest.mark.parametrize("on_index_1_lines, on_index_2_lines, axis", [
    (0.2, 0.0, "index_2"),      # the centre lies 0.1 from its estimate along index_1 and 0.3 along index_2
    (0.0, 0.2, "index_1"),
])
def test_a_failing_centre_splits_its_worse_axis(on_index_1_lines, on_index_2_lines, axis):
    # Each edge midpoint is within 2.5% and the centre misses its bilinear estimate by 0.3
    function = cell_values(0.3, on_index_1_lines, on_index_2_lines)
    result = refine([0.0, 1.0], [0.0, 1.0], simulator(function), percent=2.5, absolute=0.001)
    refined, other = axes(result, axis)
    print(f"edge midpoints off by {on_index_1_lines} and {on_index_2_lines}: {refined} on {axis}")
    assert refined == [0.0, 0.5, 1.0]
    assert other == [0.0, 1.0]
    assert result.rounds == 2


@pytest.mark.parametrize("centre, edge, point", [
    (0.2, 0.1, (0.5, 0.5)),
    (0.1, 0.2, (0.5, 0.0)),
])
def test_refine_worst_takes_centres_and_midpoints(centre, edge, point):
    # Both errors stay under 2.5%: the centre and the index_1 midpoint on y = 0 dip
    offsets = {(0.5, 0.5): -centre, (0.5, 0.0): -edge}
    result = refine([0.0, 1.0], [0.0, 1.0], simulator(lambda name, x, y: 10.0 + offsets.get((x, y), 0.0)))
    assert result.rounds == 1
    assert result.worst.point == point
    assert result.worst.error == pytest.approx(0.2)


def test_refine_missing_centre_fails():
    with pytest.raises(GridError, match=r"no values at \[\(0.5, 0.5\)\]"):
        refine([0.0, 1.0], [0.0, 1.0], simulator(cell_values(0.1), drop=(0.5, 0.5)))
