# Held-out points and their errors

import math
from dataclasses import dataclass

from .grid import Point, bilinear, bound

HELDOUT_PERCENT = 5.0
HELDOUT_PICOSECONDS = 2.0
COUNT = 6               # Halton points a grid, the first in the last interval of both axes
SEED = 11               # index of the first Halton number used
MARGIN = 0.1            # least distance from a grid line, as a share of the interval
BASES = (2, 3)


class HeldOutError(ValueError):
    pass


def halton(index: int, base: int) -> float:
    """The radical inverse of index in base, in (0, 1) for index > 0."""
    if index < 1:
        raise HeldOutError(f"Halton index {index} is not positive")
    result, scale = 0.0, 1.0
    while index:
        index, digit = divmod(index, base)
        scale /= base
        result += digit * scale
    return result


def check_axis(axis: list[float]) -> None:
    if len(axis) < 2:
        raise HeldOutError(f"an axis needs two points, not {list(axis)}")
    if any(high <= low for low, high in zip(axis, axis[1:])):
        raise HeldOutError(f"axis {list(axis)} does not rise")


def interval_of(axis: list[float], value: float) -> tuple[int, float]:
    """The interval holding value and its position in it (0 at the lower grid
    point, 1 at the upper). A value outside the axis is an error."""
    check_axis(axis)
    if not axis[0] <= value <= axis[-1]:
        raise HeldOutError(f"{value:g} lies outside the axis {axis[0]:g} to {axis[-1]:g}")
    for number, (low, high) in enumerate(zip(axis, axis[1:])):
        if value <= high:
            return number, (value - low) / (high - low)
    raise HeldOutError(f"{value:g} lies outside the axis")


def off_grid(axis: list[float], value: float) -> bool:
    """Whether value lies inside an interval, at least MARGIN of it from either grid line."""
    _, share = interval_of(axis, value)
    return MARGIN <= share <= 1.0 - MARGIN


def place(axis: list[float], interval: int, share: float) -> float:
    low, high = axis[interval], axis[interval + 1]
    return low + share * (high - low)


def halton_pairs(seed: int):
    """Halton pairs in bases BASES from index seed + 1 on."""
    index = seed
    while True:
        index += 1
        yield halton(index, BASES[0]), halton(index, BASES[1])


def edge_cells(size_1: int, size_2: int) -> list[tuple[int, int]]:
    """The grid cells of the last interval of either axis, by their interval numbers,
    less the cell of the last interval of both."""
    last_1, last_2 = size_1 - 2, size_2 - 2
    return [(last_1, j) for j in range(last_2)] + [(i, last_2) for i in range(last_1)]


def heldout_points(index_1: list[float], index_2: list[float], count: int = COUNT, seed: int = SEED) -> list[Point]:
    """A fixed set of points inside intervals in both axes. Each of the first count Halton
    pairs picks an interval and a position in it, measured in intervals, so a geometric
    axis is covered evenly, and the first point is put in the last interval of both axes.
    Every other cell of the last interval of either axis then gets a point, at the
    position of the next pair, so that every cell at the slowest slews, where delay can
    bend with slew and load together, and at the largest loads is judged. A pair too near
    a grid line is passed over."""
    axis_1, axis_2 = sorted(index_1), sorted(index_2)
    check_axis(axis_1)
    check_axis(axis_2)
    if count < 1:
        raise HeldOutError(f"a held-out set needs at least one point, not {count}")
    points: list[Point] = []
    pairs = halton_pairs(seed)
    while len(points) < count:
        share_1, share_2 = next(pairs)
        interval_1, share_1 = divmod(share_1 * (len(axis_1) - 1), 1.0)
        interval_2, share_2 = divmod(share_2 * (len(axis_2) - 1), 1.0)
        if not all(MARGIN <= share <= 1.0 - MARGIN for share in (share_1, share_2)):
            continue
        if not points:
            interval_1, interval_2 = len(axis_1) - 2, len(axis_2) - 2
        points.append((place(axis_1, int(interval_1), share_1), place(axis_2, int(interval_2), share_2)))

    # Add a point in every other cell of the last intervals
    inside = (pair for pair in pairs if all(MARGIN <= share <= 1.0 - MARGIN for share in pair))
    for (interval_1, interval_2), (share_1, share_2) in zip(edge_cells(len(axis_1), len(axis_2)), inside):
        points.append((place(axis_1, interval_1, share_1), place(axis_2, interval_2, share_2)))
    return points


@dataclass(frozen=True)
class HeldOut:
    """One table's error at one held-out point."""
    table: str
    point: Point
    simulated: float
    interpolated: float

    @property
    def error(self) -> float:
        return abs(self.interpolated - self.simulated)

    @property
    def percent(self) -> float:
        return 100.0 * self.error / abs(self.simulated) if self.simulated else math.inf

    def ratio(self, percent: float, absolute: float) -> float:
        """The error as a share of the bound, the larger of percent and absolute."""
        return self.error / bound(self.simulated, percent, absolute)


def compare(tables: dict[str, tuple[list[float], list[float], list[list[float]]]],
            simulated: dict[Point, dict[str, float | None]]) -> list[HeldOut]:
    """The error of every written table at every held-out point. A table with no
    finite simulated value at a point fails."""
    if not simulated:
        raise HeldOutError("no held-out point was simulated")
    found = []
    for point, values in simulated.items():
        for name, (index_1, index_2, table) in tables.items():
            value = values.get(name)
            if not isinstance(value, float | int) or not math.isfinite(value):
                raise HeldOutError(f"{name} at slew {point[0]:g}, load {point[1]:g}: "
                                   f"no finite simulated value ({value!r})")
            found.append(HeldOut(name, point, value, bilinear(index_1, index_2, table, *point)))
    return found


def worst(errors: list[HeldOut], percent: float, absolute: float) -> HeldOut:
    """The error that is the greatest share of its bound."""
    if not errors:
        raise HeldOutError("no held-out error to choose from")
    return max(errors, key=lambda error: error.ratio(percent, absolute))


def passes(error: HeldOut, percent: float, absolute: float) -> bool:
    return error.ratio(percent, absolute) <= 1.0
