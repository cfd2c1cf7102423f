# Index grids, bilinear interpolation and refinement

from bisect import bisect_right
from dataclasses import dataclass, field
from typing import Callable

Point = tuple[float, float]
Values = dict[str, float]


class GridError(ValueError):
    pass


def bracket(axis: list[float] | tuple[float, ...], value: float) -> int:
    """Index of the interval used for value, the edge intervals beyond the axis
    (OpenSTA extrapolates from them)."""
    if len(axis) < 2:
        raise GridError(f"an axis needs two points, not {list(axis)}")
    return min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)


def bilinear(index_1, index_2, values, x: float, y: float) -> float:
    """Interpolates values[i][j] at (index_1 = x, index_2 = y) as OpenSTA's
    table model does for a two-axis table."""
    i, j = bracket(index_1, x), bracket(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def bound(reference: float, percent: float, absolute: float) -> float:
    """The bound at a point: percent of the reference or absolute, whichever is larger."""
    return max(abs(reference) * percent / 100.0, absolute)


def exceeds(error: float, reference: float, percent: float, absolute: float) -> bool:
    return error > bound(reference, percent, absolute)


@dataclass
class MidpointError:
    point: Point
    table: str
    error: float
    reference: float

    @property
    def percent(self) -> float:
        return 100.0 * self.error / abs(self.reference) if self.reference else float("inf")


@dataclass
class Refinement:
    index_1: list[float]
    index_2: list[float]
    values: dict[Point, Values]
    worst: MidpointError | None
    rounds: int
    capped: list[str] = field(default_factory=list)

    def table(self, name: str) -> list[list[float]]:
        return [[self.values[(x, y)][name] for y in self.index_2] for x in self.index_1]


def midpoints(axis: list[float]) -> list[tuple[float, float, float]]:
    return [(low, high, (low + high) / 2) for low, high in zip(axis, axis[1:])]


def judge(axis_values, other_values, make_point, values, percent, absolute):
    """Returns the failing intervals of one axis with their worst error ratio, and
    the worst midpoint error of the axis."""
    failing: dict[float, float] = {}
    worst: MidpointError | None = None
    worst_ratio = -1.0
    for low, high, middle in midpoints(axis_values):
        for other in other_values:
            simulated = values[make_point(middle, other)]
            for name, reference in simulated.items():
                estimate = (values[make_point(low, other)][name] + values[make_point(high, other)][name]) / 2
                error = abs(estimate - reference)
                ratio = error / bound(reference, percent, absolute)
                if ratio > worst_ratio:
                    worst_ratio = ratio
                    worst = MidpointError(make_point(middle, other), name, error, reference)
                if exceeds(error, reference, percent, absolute):
                    failing[middle] = max(failing.get(middle, 0.0), ratio)
    return failing, worst, worst_ratio


def judge_centres(axis_1, axis_2, values, percent, absolute):
    """Returns the failing intervals of each axis found at cell centres, and the worst
    centre error. A centre is estimated from the four corners of its cell, as bilinear
    interpolation does there. A failing centre marks the interval of the axis along
    which it is worse estimated, judged from the midpoints of the cell's two edges that
    cross that axis."""
    failing_1: dict[float, float] = {}
    failing_2: dict[float, float] = {}
    worst: MidpointError | None = None
    worst_ratio = -1.0
    for x0, x1, xm in midpoints(axis_1):
        for y0, y1, ym in midpoints(axis_2):
            for name, reference in values[(xm, ym)].items():
                corners = (values[(x0, y0)][name], values[(x1, y0)][name],
                           values[(x0, y1)][name], values[(x1, y1)][name])
                error = abs(sum(corners) / 4 - reference)
                ratio = error / bound(reference, percent, absolute)
                if ratio > worst_ratio:
                    worst_ratio = ratio
                    worst = MidpointError((xm, ym), name, error, reference)
                if not exceeds(error, reference, percent, absolute):
                    continue
                along_1 = abs((values[(x0, ym)][name] + values[(x1, ym)][name]) / 2 - reference)
                along_2 = abs((values[(xm, y0)][name] + values[(xm, y1)][name]) / 2 - reference)
                failing, middle = (failing_1, xm) if along_1 >= along_2 else (failing_2, ym)
                failing[middle] = max(failing.get(middle, 0.0), ratio)
    return failing_1, failing_2, worst, worst_ratio


def merged_failing(*found: dict[float, float]) -> dict[float, float]:
    """The failing intervals of one axis from several judgements, each at its greatest ratio."""
    failing: dict[float, float] = {}
    for part in found:
        for middle, ratio in part.items():
            failing[middle] = max(failing.get(middle, 0.0), ratio)
    return failing


class Refiner:
    """Refines one grid a round at a time: wanted() names the points to simulate
    next, and take() judges them. Every grid point, the midpoint of every interval in
    each axis on every grid line, and the centre of every grid cell is simulated. A
    midpoint whose linear estimate from its interval misses the simulation by more than
    the bound becomes a grid point, and so does the middle of the interval that a
    failing centre marks, worst first, until an axis holds max_points."""

    def __init__(self, index_1, index_2, percent: float = 2.5, absolute: float = 0.001, max_points: int = 13):
        self.axis_1, self.axis_2 = sorted(index_1), sorted(index_2)
        if len(set(self.axis_1)) != len(self.axis_1) or len(set(self.axis_2)) != len(self.axis_2):
            raise GridError("an index holds a value twice")
        if len(self.axis_1) > max_points or len(self.axis_2) > max_points:
            raise GridError(f"the starting grid has more than {max_points} points an axis")
        self.percent, self.absolute, self.max_points = percent, absolute, max_points
        self.values: dict[Point, Values] = {}
        self.rounds = 0
        self.result: Refinement | None = None

    def wanted(self) -> list[Point]:
        """The points of this round not simulated yet; empty once refinement has ended."""
        if self.result is not None:
            return []
        axis_1, axis_2 = self.axis_1, self.axis_2
        points = [(x, y) for x in axis_1 for y in axis_2]
        points += [(middle, y) for _, _, middle in midpoints(axis_1) for y in axis_2]
        points += [(x, middle) for x in axis_1 for _, _, middle in midpoints(axis_2)]
        points += [(middle_1, middle_2) for _, _, middle_1 in midpoints(axis_1) for _, _, middle_2 in midpoints(axis_2)]
        return list(dict.fromkeys(point for point in points if point not in self.values))

    def take(self, results: dict[Point, Values]) -> None:
        """Judges a round from the values of the points that wanted() named."""
        if self.result is not None:
            raise GridError("refinement has already ended")
        absent = [point for point in self.wanted() if point not in results]
        if absent:
            raise GridError(f"the simulation returned no values at {absent[:3]}")
        self.rounds += 1
        self.values.update(results)
        axis_1, axis_2, values = self.axis_1, self.axis_2, self.values
        failing_1, worst_1, ratio_1 = judge(axis_1, axis_2, lambda m, o: (m, o), values,
                                            self.percent, self.absolute)
        failing_2, worst_2, ratio_2 = judge(axis_2, axis_1, lambda m, o: (o, m), values,
                                            self.percent, self.absolute)
        centre_1, centre_2, worst_3, ratio_3 = judge_centres(axis_1, axis_2, values, self.percent, self.absolute)
        worst = max(((ratio_1, worst_1), (ratio_2, worst_2), (ratio_3, worst_3)), key=lambda pair: pair[0])[1]

        capped = []
        added = False
        for axis, failing, label in ((axis_1, merged_failing(failing_1, centre_1), "index_1"),
                                     (axis_2, merged_failing(failing_2, centre_2), "index_2")):
            for middle in sorted(failing, key=failing.get, reverse=True):
                if len(axis) >= self.max_points:
                    capped.append(label)
                    break
                axis.append(middle)
                added = True
            axis.sort()
        if not added:
            self.result = Refinement(axis_1, axis_2, values, worst, self.rounds, capped)


def refine(index_1, index_2, simulate: Callable[[list[Point]], dict[Point, Values]],
           percent: float = 2.5, absolute: float = 0.001, max_points: int = 13) -> Refinement:
    """Runs a Refiner to its end with simulate, one call a round."""
    refiner = Refiner(index_1, index_2, percent, absolute, max_points)
    while refiner.result is None:
        refiner.take(simulate(refiner.wanted()))
    return refiner.result
