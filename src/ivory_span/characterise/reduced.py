# Limits of a reduced-supply corner from its own runs

from dataclasses import dataclass
from pathlib import Path

from joblib import Parallel

from .. import kits
from ..liberty.header import Header, TableGrid
from ..spec import Corner, Kit
from . import limits, timing
from .limits import CapacitanceSearch, LimitError, Slowdown
from .logic import Arc, SideState
from .setting import Setting

CellArcs = dict[str, list[tuple[Arc, TableGrid]]]     # a cell's arcs with the kit's grid of each


def nominal_corner(kit: Kit, corner: Corner) -> Corner:
    """The spec's corner at the nominal supply of the reduced corner's header, process and temperature."""
    for found in kit.corners:
        if (found.supply == "nominal" and found.header == corner.header and found.process == corner.process
                and found.temp == corner.temp):
            return found
    raise LimitError(f"{kit.name} {corner.name}: the spec has no corner at the nominal supply with header "
                     f"{corner.header.name}, process {corner.process} and {corner.temp:g} C, whose transitions "
                     f"the reduced supply's slew axis is scaled from")


def last_slew(header: Header) -> float:
    if header.default_max_transition is None:
        raise LimitError(f"{header.path}: no default_max_transition, the last slew of the kit's axis")
    return header.default_max_transition


def nominal_grid(arcs: list[tuple[Arc, TableGrid]], output: str) -> TableGrid:
    """The kit's grid of an output whose loads end lowest, at the nominal max_capacitance."""
    found = [grid for arc, grid in arcs if arc.output == output]
    if not found:
        raise LimitError(f"output {output} has no arc")
    return min(found, key=lambda grid: grid.index_2[-1])


def start_grid(kit_grid: TableGrid, end: float, max_capacitance: float) -> TableGrid:
    """The kit's grid with its slew axis ending at S and its load axis at max_capacitance."""
    loads = kit_grid.index_2
    if limits.rounded(max_capacitance) != limits.rounded(loads[-1]):
        loads = limits.stretched(loads, max_capacitance)
    return TableGrid(tuple(limits.stretched(kit_grid.index_1, end)), tuple(loads))


def slowdowns(parallel: Parallel, reduced: Setting, nominal: Setting, cells: CellArcs,
              facts: dict[str, kits.CellFacts], cache_folder: Path, runs: Path, usage) -> list[Slowdown]:
    """Each transition table of every arc, the greatest over its side states, at the nominal
    last slew and max_capacitance at both supplies. A deck runs the kit's loads up to that
    one, lightest first, so each window is sized from the load before."""
    slew = last_slew(reduced.header)
    requests = []
    for name, arcs in cells.items():
        for arc, _ in arcs:
            points = [timing.TimingPoint(slew, load) for load in nominal_grid(arcs, arc.output).index_2]
            requests += [timing.DeckJob(setting, facts[name], arc, state, points)
                         for setting in (nominal, reduced) for state in arc.states]
    decks = timing.measure_jobs(parallel, requests, cache_folder, runs, usage)

    # Take each table's value at the last load, the greatest over side states
    found: dict[tuple[str, Arc, float], list[timing.Measured]] = {}
    for request, deck in zip(requests, decks):
        found.setdefault((request.cell.name, request.arc, request.setting.vdd), []).append(deck[-1])
    result = []
    for name, arcs in cells.items():
        for arc, _ in arcs:
            for table in limits.TRANSITIONS:
                nominal_value, reduced_value = (max(measured.tables[table] for measured in found[(name, arc, vdd)])
                                                for vdd in (nominal.vdd, reduced.vdd))
                result.append(Slowdown(name, arc.related_pin, arc.output, table, nominal_value, reduced_value))
    return result


@dataclass
class PinSearch:
    """The search of one output pin, with every point its decks measured."""
    name: str
    output: str
    arcs: list[Arc]
    search: CapacitanceSearch
    measured: dict[tuple[Arc, SideState], dict[float, timing.Measured]]

    def seed(self, arc: Arc, state: SideState, load: float, header: Header) -> timing.Seed | None:
        """The greatest load under load already run for this side state, to size the first window."""
        known = self.measured.get((arc, state), {})
        lighter = [found for found in known if found < load]
        if not lighter:
            return None
        return timing.Seed(header.farads(max(lighter)), known[max(lighter)].span)


def search_capacitances(parallel: Parallel, setting: Setting, end: float, cells: CellArcs,
                        facts: dict[str, kits.CellFacts], cache_folder: Path, runs: Path,
                        usage) -> dict[tuple[str, str], PinSearch]:
    """The max_capacitance of every output pin with an arc, at input transition S, a round
    of decks for all pins at a time."""
    pins = {}
    for name, arcs in cells.items():
        for output in dict.fromkeys(arc.output for arc, _ in arcs):
            loads = list(nominal_grid(arcs, output).index_2)
            label = f"{setting.label(name)} {output}"
            pins[(name, output)] = PinSearch(name, output, [arc for arc, _ in arcs if arc.output == output],
                                             CapacitanceSearch(label, loads, end), {})

    while True:
        requests = []
        for pin in pins.values():
            wanted = pin.search.wanted()
            for arc in pin.arcs if wanted else []:
                for state in arc.states:
                    requests.append((pin, timing.DeckJob(setting, facts[pin.name], arc, state,
                                                  [timing.TimingPoint(end, load) for load in wanted],
                                                  pin.seed(arc, state, wanted[0], setting.header))))
        if not requests:
            return pins
        decks = timing.measure_jobs(parallel, [request for _, request in requests], cache_folder, runs, usage)

        # Give every pin its greatest transition at each load of the round
        for (pin, request), deck in zip(requests, decks):
            for point, measured in zip(request.points, deck):
                pin.measured.setdefault((request.arc, request.state), {})[point.load] = measured
        for pin in {id(pin): pin for pin, _ in requests}.values():
            wanted = pin.search.wanted()
            pin.search.take({load: limits.greatest_value([measured[load].tables for measured in pin.measured.values()])
                             for load in wanted})


def slowdown_record(found: Slowdown) -> dict:
    return {"cell": found.cell, "related_pin": found.related_pin, "output": found.output, "table": found.table,
            "nominal": found.nominal, "reduced": found.reduced, "ratio": found.ratio}


def corner_record(nominal: Setting, reduced: Setting, found: list[Slowdown], worst: Slowdown, end: float) -> dict:
    """The slew limit of a reduced-supply corner and the runs it comes from."""
    return {"nominal_corner": nominal.corner_name, "nominal_vdd": nominal.vdd, "vdd": reduced.vdd,
            "time_unit": reduced.header.time_unit, "default_max_transition": last_slew(reduced.header),
            "ratio": worst.ratio, "set_by": slowdown_record(worst), "slew_end": end,
            "slowdowns": [slowdown_record(item) for item in found]}


def pin_record(pin: PinSearch) -> dict:
    return {"max_capacitance": pin.search.result, "nominal": pin.search.loads[-1],
            "trials": [[load, value] for load, value in sorted(pin.search.trials.items())],
            "rounds": pin.search.taken}
