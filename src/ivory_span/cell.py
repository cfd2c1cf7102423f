# Characterisation of one cell at one corner

from dataclasses import dataclass, field

from . import grid, header as headers, kits, logic, nldm
from .logic import Arc, SideState
from .nldm import CellFacts, Measured, Setting, TimingPoint

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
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
class PinResult:
    arc: Arc
    default: ArcTables
    conditional: list[tuple[SideState, ArcTables]]
    rise_capacitance: float
    fall_capacitance: float
    rounds: int
    worst: grid.MidpointError | None
    capped: list[str]


@dataclass
class CellResult:
    facts: CellFacts
    functions: dict[str, str]
    leakage: dict[logic.Vector, float]          # watts
    pins: dict[tuple[str, str], PinResult] = field(default_factory=dict)   # (output, pin)


def cell_facts(kit: str, cell: str, files: kits.KitFiles) -> CellFacts:
    pins = kits.subckt_pins(files.spice, cell)
    inputs, outputs = kits.signal_pins(kit, cell, files.pdk_root)
    return CellFacts(kit, cell, tuple(pins), tuple(inputs), tuple(outputs), kits.lef_area(files.lef, cell))


def slowest(per_state: dict[SideState, Measured], delay: str) -> SideState:
    """The side state whose delay is largest, first listed on a tie."""
    best = None
    for state, measured in per_state.items():
        if best is None or getattr(measured, delay) > getattr(per_state[best], delay):
            best = state
    if best is None:
        raise ValueError("no side state to choose from")
    return best


def point_values(per_state: dict[SideState, Measured]) -> dict[str, float]:
    values = {}
    for state, measured in per_state.items():
        for name in TABLES:
            values[f"{state.when}/{name}"] = getattr(measured, name)
    return values


def default_value(per_state: dict[SideState, Measured], name: str) -> float:
    """A default arc holds the slowest side state: its delay and that state's transition."""
    edge = "rise" if "rise" in name else "fall"
    state = slowest(per_state, f"cell_{edge}")
    return getattr(per_state[state], name)


def refine_pin(setting: Setting, facts: CellFacts, arc: Arc, start: headers.TableGrid,
               cache=None, runs=None) -> PinResult:
    measured: dict[grid.Point, dict[SideState, Measured]] = {}
    header = setting.header
    absolute = header.to_time_unit(REFINE_PICOSECONDS * 1e-12)

    def window(point: grid.Point) -> float | None:
        above = [known for known in measured if known[0] >= point[0] and known[1] >= point[1]]
        if not above:
            return None
        nearest = min(above, key=lambda known: (known[0] - point[0]) / max(known[0], 1e-30)
                      + (known[1] - point[1]) / max(known[1], 1e-30))
        spans = [max(m.cell_rise + m.rise_transition, m.cell_fall + m.fall_transition)
                 for m in measured[nearest].values()]
        return max(3 * header.seconds(max(spans)), nldm.MIN_WINDOW)

    def simulate(points: list[grid.Point]) -> dict[grid.Point, dict[str, float]]:
        ordered = sorted(points)
        timing = [TimingPoint(slew, load, state, window((slew, load)))
                  for state in arc.states for slew, load in ordered]
        results = nldm.measure(setting, facts, arc, timing, cache, runs)
        for point, result in zip(timing, results):
            measured.setdefault((point.slew, point.load), {})[point.state] = result
        return {point: point_values(measured[point]) for point in ordered}

    refinement = grid.refine(list(start.index_1), list(start.index_2), simulate,
                             REFINE_PERCENT, absolute, MAX_POINTS)
    index_1, index_2 = refinement.index_1, refinement.index_2

    def tables_of(pick) -> ArcTables:
        return ArcTables(index_1, index_2, {
            name: [[pick(measured[(x, y)], name) for y in index_2] for x in index_1] for name in TABLES})

    default = tables_of(default_value)
    conditional = []
    if arc.timing_sense == "non_unate":
        for state in arc.states:
            conditional.append((state, tables_of(lambda per_state, name, s=state: getattr(per_state[s], name))))

    # Pin capacitance at the first grid point, with the first sensitising side state
    reference = measured[(index_1[0], index_2[0])][arc.states[0]]
    return PinResult(arc, default, conditional, reference.rise_capacitance, reference.fall_capacitance,
                     refinement.rounds, refinement.worst, refinement.capped)


def check_capacitance(result: PinResult, label: str) -> None:
    for name in ("rise_capacitance", "fall_capacitance"):
        if getattr(result, name) <= 0:
            raise ValueError(f"{label}: {name} {getattr(result, name):g} is not positive")
