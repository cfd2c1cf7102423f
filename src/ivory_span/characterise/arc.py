# Grid refinement and tables of one arc

from dataclasses import dataclass, field

from .. import kits
from ..liberty.header import TableGrid
from ..liberty.model import POWER_TABLES, TIMING_TABLES
from ..spice.ngspice import NgspiceError
from . import grid, heldout, supply, timing
from .heldout import HeldOut
from .logic import Arc, SideState
from .setting import Setting
from .timing import Measured, TimingPoint

REFINE_PERCENT = 2.5
REFINE_PICOSECONDS = 1.0
MAX_POINTS = 25


@dataclass
class ArcTables:
    """Timing and power tables of one arc on one grid, keyed by table name."""
    index_1: list[float]
    index_2: list[float]
    tables: dict[str, list[list[float]]]


@dataclass
class ArcResult:
    arc: Arc
    default: ArcTables
    conditional: list[tuple[SideState, ArcTables]]
    rise_capacitance: float
    fall_capacitance: float
    rounds: int
    worst: grid.MidpointError | None
    capped: list[str]
    heldout: list[HeldOut] = field(default_factory=list)
    supply_share: float = 0.0     # the largest of supply.excess_share over its grid points

    @property
    def power_settled(self) -> bool:
        """Whether the supply current was back at leakage at every grid point of every
        side state, so that the arc's internal_power groups can be written."""
        return supply.within_bound(self.supply_share)

    def written_tables(self) -> dict[str, tuple[list[float], list[float], list[list[float]]]]:
        """Every table that the library holds for this arc, named as point_values names them."""
        groups = [("default", self.default)] + [(state.when, tables) for state, tables in self.conditional]
        return {f"{group}/{name}": (tables.index_1, tables.index_2, tables.tables[name])
                for group, tables in groups for name in TIMING_TABLES}

    def heldout_worst(self, absolute: float) -> HeldOut:
        return heldout.worst(self.heldout, heldout.HELDOUT_PERCENT, absolute)


class ArcError(ValueError):
    pass


def state_values(per_state: dict[SideState, Measured], states: tuple[SideState, ...], name: str) -> list[float]:
    """One table's value at one point for every side state of an arc."""
    if not states:
        raise ArcError("no side state to choose from")
    missing = [state.when or "(no side input)" for state in states if state not in per_state]
    if missing:
        raise ArcError(f"no {name} measured for side state {', '.join(missing)}")
    return [per_state[state].tables[name] for state in states]


def greatest(per_state: dict[SideState, Measured], states: tuple[SideState, ...], name: str) -> float:
    """The greatest value of one table over the side states of an arc. A default arc
    holds it at every point, so its delay and its transition can come from different
    states."""
    return max(state_values(per_state, states, name))


def mean(per_state: dict[SideState, Measured], states: tuple[SideState, ...], name: str) -> float:
    """The mean of one power table over the side states of an arc. A default
    internal_power group holds it, because OpenSTA's report_power gives every group
    of a related pin equal weight whatever its when."""
    found = state_values(per_state, states, name)
    return sum(found) / len(found)


def default_value(per_state: dict[SideState, Measured], states: tuple[SideState, ...], name: str) -> float:
    """The default arc's value of a table: the mean of a power table, else the greatest."""
    return (mean if name in POWER_TABLES else greatest)(per_state, states, name)


def point_values(per_state: dict[SideState, Measured], states: tuple[SideState, ...]) -> dict[str, float]:
    """Every value written at one point: each side state's own tables and the
    default arc's maxima, so that refinement judges them all. An arc of one side
    state is written as its default group alone."""
    maxima = {f"default/{name}": greatest(per_state, states, name) for name in TIMING_TABLES}
    if len(states) == 1:
        return maxima
    values = {f"{state.when}/{name}": per_state[state].tables[name] for state in states for name in TIMING_TABLES}
    return values | maxima


@dataclass(frozen=True)
class DeckRequest:
    """One deck of a refinement round: the new points of one side state."""
    state: SideState
    points: list[TimingPoint]
    seed: timing.Seed | None


class ArcRefinement:
    """Refines one arc's grid a round at a time, a deck a side state each round."""

    def __init__(self, setting: Setting, facts: kits.CellFacts, arc: Arc, start: TableGrid):
        self.setting, self.facts, self.arc = setting, facts, arc
        absolute = setting.header.to_time_unit(REFINE_PICOSECONDS * 1e-12)
        self.refiner = grid.Refiner(list(start.index_1), list(start.index_2), REFINE_PERCENT, absolute, MAX_POINTS)
        self.measured: dict[grid.Point, dict[SideState, Measured]] = {}

    @property
    def done(self) -> bool:
        return self.refiner.result is not None

    def seed(self, state: SideState) -> timing.Seed | None:
        """The largest load of this side state run in an earlier round, with its longest span."""
        known = [(point, per_state[state]) for point, per_state in self.measured.items()]
        if not known:
            return None
        largest = max(point[1] for point, _ in known)
        span = max(measured.span for point, measured in known if point[1] == largest)
        return timing.Seed(self.setting.header.farads(largest), span)

    def requests(self) -> list[DeckRequest]:
        points = [TimingPoint(slew, load) for slew, load in sorted(self.refiner.wanted())]
        if not points:
            return []
        return [DeckRequest(state, points, self.seed(state)) for state in self.arc.states]

    def heldout_requests(self) -> list[DeckRequest]:
        """One deck a side state of the held-out points of the settled grid."""
        refinement = self.refiner.result
        if refinement is None:
            raise ValueError("the refinement has not ended")
        points = [TimingPoint(slew, load) for slew, load in
                  heldout.heldout_points(refinement.index_1, refinement.index_2)]
        return [DeckRequest(state, points, self.seed(state)) for state in self.arc.states]

    def take_heldout(self, result: ArcResult, decks: list[list[Measured]]) -> None:
        """Judges the written tables of result at the held-out points measured in decks,
        a deck a side state in the order of heldout_requests."""
        points = [(request.slew, request.load) for request in self.heldout_requests()[0].points]
        if len(decks) != len(self.arc.states):
            raise heldout.HeldOutError(f"{len(decks)} held-out decks for {len(self.arc.states)} side states")
        per_point: dict[grid.Point, dict[SideState, Measured]] = {point: {} for point in points}
        for state, measured in zip(self.arc.states, decks):
            if len(measured) != len(points) or any(value is None for value in measured):
                raise heldout.HeldOutError(f"side state {state.when or '(none)'}: {len(measured)} held-out "
                                           f"results for {len(points)} points, or a point with none")
            for point, value in zip(points, measured):
                per_point[point][state] = value
        simulated = {point: point_values(per_state, self.arc.states) for point, per_state in per_point.items()}
        result.heldout = heldout.compare(result.written_tables(), simulated)

    def take(self, decks: list[list[Measured]]) -> None:
        """Takes the measured points of each request of this round, in the same order."""
        wanted = sorted(self.refiner.wanted())
        for state, measured in zip(self.arc.states, decks, strict=True):
            for point, result in zip(wanted, measured, strict=True):
                self.measured.setdefault(point, {})[state] = result
        self.refiner.take({point: point_values(self.measured[point], self.arc.states) for point in wanted})

    def result(self) -> ArcResult:
        refinement = self.refiner.result
        if refinement is None:
            raise ValueError("the refinement has not ended")
        index_1, index_2 = refinement.index_1, refinement.index_2
        measured = self.measured

        def tables_of(pick) -> ArcTables:
            return ArcTables(index_1, index_2, {
                name: [[pick(measured[(x, y)], name) for y in index_2] for x in index_1]
                for name in TIMING_TABLES + POWER_TABLES})

        # A default arc, and a conditional arc a side state where there are several
        states = self.arc.states
        default = tables_of(lambda per_state, name: default_value(per_state, states, name))
        conditional = []
        if len(states) > 1:
            for state in states:
                conditional.append((state, tables_of(lambda per_state, name, s=state: per_state[s].tables[name])))

        # Pin capacitance at the first grid point, with the first sensitising side state
        reference = measured[(index_1[0], index_2[0])][self.arc.states[0]]
        share = max(measured[(x, y)][state].supply_share for x in index_1 for y in index_2 for state in states)
        return ArcResult(self.arc, default, conditional, reference.rise_capacitance, reference.fall_capacitance,
                         refinement.rounds, refinement.worst, refinement.capped, supply_share=share)


def check_capacitance(result: ArcResult, label: str) -> None:
    for name in ("rise_capacitance", "fall_capacitance"):
        if getattr(result, name) <= 0:
            raise NgspiceError(f"{label}: {name} {getattr(result, name):g} is not positive")
