# Reduced-supply slew and load limits

import math
from dataclasses import dataclass, field

from ..liberty import model

TRANSITIONS = ("rise_transition", "fall_transition")

# A search ends at a load whose greatest transition at input S lies between these shares
# of S. The top stays 0.2% under S because the same point run again inside a grid deck,
# with other windows, moved a transition by up to 0.05% (inv_1 of both kits at their
# reduced supplies), and the table's value there must not pass S.
LOWEST_SHARE = 0.995
HIGHEST_SHARE = 0.998
AIM_SHARE = (LOWEST_SHARE + HIGHEST_SHARE) / 2
SEARCH_ROUNDS = 12


class LimitError(ValueError):
    pass


def rounded(value: float) -> float:
    """A value as the Liberty writer prints it, so an axis end is the limit that is written."""
    return float(f"{value:.6g}")


def stretched(axis, end: float) -> list[float]:
    """The kit's axis made to end at end. The first point and the count stay, and every
    point keeps its place on a log scale between the first and the last, as the kit's own
    sky130_fd_sc_hd__ss_n40C_1v28 library spaces its axes."""
    axis = [float(value) for value in axis]
    if len(axis) < 2:
        raise LimitError(f"an axis needs two points, not {axis}")
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])) or axis[0] <= 0:
        raise LimitError(f"axis {axis} is not positive and ascending")
    first, last = axis[0], axis[-1]
    if not end > first:
        raise LimitError(f"axis {axis} cannot end at {end:g}, at or below its first point")
    span = math.log(end / first)
    points = [first] + [rounded(first * math.exp(span * math.log(value / first) / math.log(last / first)))
                        for value in axis[1:-1]] + [rounded(end)]
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise LimitError(f"axis {axis} stretched to {end:g} gives points that repeat: {points}")
    return points


@dataclass(frozen=True)
class Slowdown:
    """One transition table of one arc at the nominal last slew and max_capacitance, at the
    nominal and at the reduced supply, in the library's time unit."""
    cell: str
    related_pin: str
    output: str
    table: str
    nominal: float
    reduced: float

    @property
    def ratio(self) -> float:
        return self.reduced / self.nominal

    def describe(self) -> str:
        return (f"{self.cell} {self.related_pin}->{self.output} {self.table} "
                f"{self.reduced:.6g} against {self.nominal:.6g} ({self.ratio:.4f} times)")


def greatest_value(measured: list[dict[str, float]]) -> float:
    """The greatest transition at one point over the tables of every arc and side state measured."""
    if not measured:
        raise LimitError("no transition measured at the point")
    for tables in measured:
        for name in TRANSITIONS:
            if name not in tables:
                raise LimitError(f"no {name} measured at the point")
    return max(tables[name] for tables in measured for name in TRANSITIONS)


def greatest_slowdown(slowdowns: list[Slowdown]) -> Slowdown:
    """The greatest ratio of reduced to nominal transition; the first of equal ones."""
    if not slowdowns:
        raise LimitError("no transition was measured at both supplies")
    for found in slowdowns:
        if not (found.nominal > 0 and found.reduced > 0 and math.isfinite(found.nominal + found.reduced)):
            raise LimitError(f"{found.cell} {found.related_pin}->{found.output} {found.table}: "
                             f"transitions {found.nominal!r} and {found.reduced!r} are not both positive")
    worst = slowdowns[0]
    for found in slowdowns[1:]:
        if found.ratio > worst.ratio:
            worst = found
    return worst


def slew_end(last_slew: float, worst: Slowdown) -> float:
    """S: the nominal header's default_max_transition times the greatest slowdown."""
    if not last_slew > 0:
        raise LimitError(f"nominal last slew {last_slew!r} is not positive")
    return rounded(last_slew * worst.ratio)


@dataclass
class CapacitanceSearch:
    """Finds an output pin's max_capacitance at input transition S, from the pin's greatest
    transition over its arcs, side states and both edges at the loads it asks for. The first
    round takes the kit's loads up to the nominal max_capacitance, and the pin keeps that value
    where its greatest transition there is at most HIGHEST_SHARE of S. Otherwise later rounds
    bracket the load where it is AIM_SHARE of S by the Illinois form of regula falsi, a load
    a round, and end at a load between LOWEST_SHARE and HIGHEST_SHARE of S."""
    label: str
    loads: list[float]             # the kit's axis, ending at the nominal max_capacitance
    end: float                     # S
    rounds: int = SEARCH_ROUNDS
    trials: dict[float, float] = field(default_factory=dict)
    result: float | None = None
    taken: int = 0
    _scales: dict[str, float] = field(default_factory=lambda: {"low": 1.0, "high": 1.0})
    _moved: str = ""

    def __post_init__(self):
        if len(self.loads) < 2 or any(later <= earlier for earlier, later in zip(self.loads, self.loads[1:])):
            raise LimitError(f"{self.label}: loads {self.loads} are not ascending")
        self.loads = [rounded(load) for load in self.loads]

    @property
    def done(self) -> bool:
        return self.result is not None

    def bracket(self) -> tuple[float, float]:
        """The greatest load below the aim and the least above it."""
        aim = AIM_SHARE * self.end
        below = [load for load, value in self.trials.items() if value < aim]
        above = [load for load, value in self.trials.items() if value > aim]
        return max(below), min(above)

    def wanted(self) -> list[float]:
        if self.done:
            return []
        if not self.trials:
            return list(self.loads)
        low, high = self.bracket()
        aim = AIM_SHARE * self.end
        low_value = (self.trials[low] - aim) * self._scales["low"]
        high_value = (self.trials[high] - aim) * self._scales["high"]
        load = rounded(low + (high - low) * low_value / (low_value - high_value))
        if not low < load < high:
            load = rounded((low + high) / 2)
        if not low < load < high:
            raise LimitError(f"{self.label}: the bracket {low:.6g} to {high:.6g} holds no other load")
        return [load]

    def take(self, values: dict[float, float]) -> None:
        """Takes the pin's greatest transition at every load that wanted() named."""
        wanted = self.wanted()
        missing = [load for load in wanted if load not in values]
        if missing or not wanted:
            raise LimitError(f"{self.label}: no transition at loads {missing or wanted}")
        for load in wanted:
            value = values[load]
            if not (value > 0 and math.isfinite(value)):
                raise LimitError(f"{self.label}: transition {value!r} at load {load:.6g}")
        self.taken += 1
        before = self.bracket() if self.trials else None
        self.trials.update({load: values[load] for load in wanted})
        lowest, highest = LOWEST_SHARE * self.end, HIGHEST_SHARE * self.end

        # Keep the nominal value where it holds, and fail where even the least load cannot
        if before is None:
            nominal, least = self.loads[-1], self.loads[0]
            if self.trials[nominal] <= highest:
                self.result = nominal
                return
            if self.trials[least] > highest:
                raise LimitError(f"{self.label}: the greatest transition at input {self.end:.6g} is "
                                 f"{self.trials[least]:.6g} at the least load {least:.6g}, past "
                                 f"{HIGHEST_SHARE:g} of it")
            inside = [load for load in self.loads if lowest <= self.trials[load] <= highest]
            if inside:
                self.result = max(inside)
            return

        load = wanted[0]
        if lowest <= self.trials[load] <= highest:
            self.result = load
            return

        # Halve the value of an end kept while the other moved twice, so the estimate passes it
        after = self.bracket()
        moved = "low" if after[0] != before[0] else "high"
        kept = "high" if moved == "low" else "low"
        self._scales[moved] = 1.0
        if moved == self._moved:
            self._scales[kept] /= 2
        self._moved = moved
        if self.taken >= self.rounds:
            raise LimitError(f"{self.label}: no load with a greatest transition between {LOWEST_SHARE:g} and "
                             f"{HIGHEST_SHARE:g} of {self.end:.6g} after {self.rounds} rounds "
                             f"(bracket {after[0]:.6g} to {after[1]:.6g})")


@dataclass(frozen=True)
class Excess:
    """A transition table value past S within a library's limits."""
    cell: str
    pin: str
    related_pin: str
    group: str
    table: str
    slew: float
    load: float
    value: float

    def describe(self) -> str:
        return (f"{self.cell} {self.related_pin}->{self.pin} {self.group}/{self.table} {self.value:.6g} "
                f"at slew {self.slew:.6g} and load {self.load:.6g}")


def library_end(library: model.Library) -> float:
    """S of a reduced-supply library: the max_transition of every input pin, which must agree."""
    found = {}
    for cell in library.cells:
        for pin in cell.pins:
            if pin.direction != "input":
                continue
            if pin.max_transition is None:
                raise LimitError(f"{cell.name} input {pin.name} has no max_transition")
            found[f"{cell.name}/{pin.name}"] = pin.max_transition
    if not found:
        raise LimitError(f"library {library.name} has no input pin")
    if len(set(found.values())) != 1:
        raise LimitError(f"library {library.name}: the inputs' max_transition differ "
                         f"({', '.join(f'{name} {value:g}' for name, value in found.items())})")
    return next(iter(found.values()))


def table_values(table: model.Table, where: str) -> list[list[float]]:
    rows, columns = len(table.index_1), len(table.index_2)
    if rows < 2 or columns < 2 or len(table.values) != rows or any(len(row) != columns for row in table.values):
        raise LimitError(f"{where}: {len(table.values)} rows of values for a {rows} x {columns} table")
    for row in table.values:
        for value in row:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LimitError(f"{where}: value {value!r} is not a number")
    return table.values


def closure(library: model.Library, end: float) -> tuple[list[Excess], Excess | None]:
    """Every transition table value past end at a slew up to end and a load up to the
    pin's max_capacitance, and the greatest such value of the library. A table that stops
    short of either limit cannot vouch for it and fails."""
    excesses, greatest = [], None
    for cell in library.cells:
        for pin in cell.pins:
            if not pin.timings:
                continue
            if pin.max_capacitance is None:
                raise LimitError(f"{cell.name} output {pin.name} has no max_capacitance")
            for timing in pin.timings:
                group = timing.when or "default"
                for name in TRANSITIONS:
                    where = f"{cell.name} {timing.related_pin}->{pin.name} {group}/{name}"
                    if name not in timing.tables:
                        raise LimitError(f"{where}: no such table")
                    table = timing.tables[name]
                    values = table_values(table, where)
                    if table.index_1[-1] < end or table.index_2[-1] < pin.max_capacitance:
                        raise LimitError(f"{where}: the table ends at slew {table.index_1[-1]:g} and load "
                                         f"{table.index_2[-1]:g}, short of the limits {end:g} and "
                                         f"{pin.max_capacitance:g}")
                    for slew, row in zip(table.index_1, values):
                        for load, value in zip(table.index_2, row):
                            if slew > end or load > pin.max_capacitance:
                                continue
                            found = Excess(cell.name, pin.name, timing.related_pin, group, name, slew, load, value)
                            if greatest is None or value > greatest.value:
                                greatest = found
                            if value > end:
                                excesses.append(found)
    return excesses, greatest
