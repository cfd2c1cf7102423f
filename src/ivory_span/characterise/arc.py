# Grid refinement and tables of one arc

from dataclasses import dataclass

from .. import kits
from ..liberty.header import TableGrid
from ..liberty.model import TIMING_TABLES
from ..spice.ngspice import NgspiceError
from . import grid, timing
from .logic import Arc, SideState
from .setting import Setting
from .timing import Measured, TimingPoint, table_names

REFINE_PERCENT = 2.5
REFINE_PICOSECONDS = 1.0
MAX_POINTS = 13


@dataclass
class ArcTables:
    """Tables of one arc on one grid, keyed by table name."""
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


def slowest(per_state: dict[SideState, Measured], delay: str) -> SideState:
    """The side state whose delay is largest, first listed on a tie."""
    best = None
    for state, measured in per_state.items():
        if best is None or measured.tables[delay] > per_state[best].tables[delay]:
            best = state
    if best is None:
        raise ValueError("no side state to choose from")
    return best


def point_values(per_state: dict[SideState, Measured]) -> dict[str, float]:
    values = {}
    for state, measured in per_state.items():
        for name in TIMING_TABLES:
            values[f"{state.when}/{name}"] = measured.tables[name]
    return values


def default_value(per_state: dict[SideState, Measured], name: str) -> float:
    """A default arc holds the slowest side state: its delay and that state's transition."""
    edge = "rise" if "rise" in name else "fall"
    state = slowest(per_state, table_names(edge)[0])
    return per_state[state].tables[name]


def refine_arc(setting: Setting, facts: kits.CellFacts, arc: Arc, start: TableGrid,
               cache_folder=None, runs=None) -> ArcResult:
    measured: dict[grid.Point, dict[SideState, Measured]] = {}
    header = setting.header
    absolute = header.to_time_unit(REFINE_PICOSECONDS * 1e-12)

    # Size a point's window from the nearest point already run at a larger slew and load
    def window(point: grid.Point) -> float | None:
        above = [known for known in measured if known[0] >= point[0] and known[1] >= point[1]]
        if not above:
            return None
        nearest = min(above, key=lambda known: (known[0] - point[0]) / max(known[0], 1e-30)
                      + (known[1] - point[1]) / max(known[1], 1e-30))
        longest = max(timing.span(one.tables) for one in measured[nearest].values())
        return timing.window(header.seconds(longest))

    def simulate(points: list[grid.Point]) -> dict[grid.Point, dict[str, float]]:
        ordered = sorted(points)
        batch = [TimingPoint(slew, load, state, window((slew, load)))
                 for state in arc.states for slew, load in ordered]
        results = timing.measure(setting, facts, arc, batch, cache_folder, runs)
        for point, result in zip(batch, results):
            measured.setdefault((point.slew, point.load), {})[point.state] = result
        return {point: point_values(measured[point]) for point in ordered}

    refinement = grid.refine(list(start.index_1), list(start.index_2), simulate,
                             REFINE_PERCENT, absolute, MAX_POINTS)
    index_1, index_2 = refinement.index_1, refinement.index_2

    def tables_of(pick) -> ArcTables:
        return ArcTables(index_1, index_2, {
            name: [[pick(measured[(x, y)], name) for y in index_2] for x in index_1] for name in TIMING_TABLES})

    default = tables_of(default_value)
    conditional = []
    if arc.timing_sense == "non_unate":
        for state in arc.states:
            conditional.append((state, tables_of(lambda per_state, name, s=state: per_state[s].tables[name])))

    # Pin capacitance at the first grid point, with the first sensitising side state
    reference = measured[(index_1[0], index_2[0])][arc.states[0]]
    return ArcResult(arc, default, conditional, reference.rise_capacitance, reference.fall_capacitance,
                     refinement.rounds, refinement.worst, refinement.capped)


def check_capacitance(result: ArcResult, label: str) -> None:
    for name in ("rise_capacitance", "fall_capacitance"):
        if getattr(result, name) <= 0:
            raise NgspiceError(f"{label}: {name} {getattr(result, name):g} is not positive")
