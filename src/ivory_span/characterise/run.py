# Characterisation of a cell list at one corner

import json
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from joblib import Parallel, delayed

from .. import kits
from ..liberty import writer
from ..liberty.header import Header, HeaderError, read_grids
from ..spice import cache, pool
from ..spec import Corner, Kit
from . import heldout, input_power, limits, logic, reduced, timing
from .arc import ArcRefinement, ArcResult, DeckRequest, check_capacitance
from .cell import CellResult, between_ratio, cell_group, summary, templates
from .cell import written as arc_written
from .library import library_group
from .setting import Setting, setting_of
from .states import run_states, states_deck


@dataclass
class Usage:
    """What the ngspice runs of a characterisation cost."""
    decks: int = 0
    cached: int = 0
    points: int = 0
    transients: int = 0
    cpu: float = 0.0
    table_points: int = 0

    def add(self, outcome: cache.Outcome, points: int = 0, transients: int = 0) -> None:
        self.decks += 1
        self.cached += outcome.cached
        self.points += points
        self.transients += transients
        self.cpu += outcome.cpu


def split_request(request: DeckRequest) -> list[DeckRequest]:
    """A request of n points as n requests of one point each, in order, with its side state and seed."""
    return [DeckRequest(request.state, [point], request.seed) for point in request.points]


def run_requests(parallel: Parallel, setting: Setting, requests: list, cache_folder: Path, runs: Path,
                 usage: Usage, one_process_a_point: bool = False) -> dict[ArcRefinement, list[list[timing.Measured]]]:
    """Runs (refinement, request) pairs in one pool pass, the longest deck first, and
    returns each refinement's decks in the order of its requests. With one_process_a_point
    every point of a request runs in a deck and ngspice process of its own, and the
    request's points are put back together in their order."""
    parts = [(number, part) for number, (_, request) in enumerate(requests)
             for part in (split_request(request) if one_process_a_point else [request])]
    jobs = [timing.DeckJob(setting, requests[number][0].facts, requests[number][0].arc, part.state, part.points,
                           part.seed) for number, part in parts]
    joined: list[list[timing.Measured]] = [[] for _ in requests]
    for (number, _), points in zip(parts, timing.measure_jobs(parallel, jobs, cache_folder, runs, usage)):
        joined[number].extend(points)
    taken: dict[ArcRefinement, list[list[timing.Measured]]] = {}
    for (refinement, _), points in zip(requests, joined):
        taken.setdefault(refinement, []).append(points)
    return taken


def refine_arcs(setting: Setting, refinements: list[ArcRefinement], workers: int, cache_folder: Path,
                runs: Path, usage: Usage, one_process_a_point: bool = False) -> list[ArcResult]:
    """Refines every arc a round at a time, and then simulates every arc's held-out
    points, which the refinement never saw. A round's decks, a side state of an arc
    each (a point each with one_process_a_point), go to the pool together."""
    with Parallel(n_jobs=workers, backend="loky") as parallel:
        while True:
            requests = [(refinement, request) for refinement in refinements if not refinement.done
                        for request in refinement.requests()]
            if not requests:
                break
            for refinement, decks in run_requests(parallel, setting, requests, cache_folder, runs, usage,
                                                 one_process_a_point).items():
                refinement.take(decks)
        results = {refinement: refinement.result() for refinement in refinements}

        # Held-out points of every settled grid
        requests = [(refinement, request) for refinement in refinements
                    for request in refinement.heldout_requests()]
        for refinement, decks in run_requests(parallel, setting, requests, cache_folder, runs, usage,
                                                 one_process_a_point).items():
            refinement.take_heldout(results[refinement], decks)

    absolute = setting.header.to_time_unit(heldout.HELDOUT_PICOSECONDS * 1e-12)
    for refinement in refinements:
        result = results[refinement]
        facts, arc = refinement.facts, refinement.arc
        check_capacitance(result, setting.label(facts.name, arc.related_pin))
        worst = result.heldout_worst(absolute)
        between = between_ratio(result, setting.header)
        verdict = "" if arc_written(result, setting.header) else ", left out of the library"
        power = "" if result.power_settled else (f", power left out (supply current "
                                                 f"{100 * result.supply_share:.3f}% off leakage)")
        print(f"  {facts.name} {arc.related_pin}->{arc.output}: "
              f"{len(result.default.index_1)}x{len(result.default.index_2)} after {result.rounds} rounds, "
              f"held-out worst {worst.percent:.2f}% in {worst.table}, worst between grid points "
              f"{between:.2f} of the bound{verdict}{power}", flush=True)
    return [results[refinement] for refinement in refinements]


def quiet_requests(result: CellResult, tables: dict[str, dict[logic.Vector, int]],
                   header: Header) -> list[input_power.QuietRequest]:
    """A deck for every input pin and side state in which the pin switches no output, at
    the slews of the pin's arcs and with each output at its least load."""
    facts = result.facts
    inputs = list(facts.inputs)
    loads = {output: header.farads(min(found.default.index_2[0] for (out, _), found in result.arcs.items()
                                       if out == output))
             for output in facts.outputs if any(out == output for out, _ in result.arcs)}
    requests = []
    for pin in inputs:
        arcs = [found for (_, related), found in result.arcs.items() if related == pin]
        slews = tuple(sorted({slew for found in arcs for slew in found.default.index_1}))
        for state in logic.quiet_states(inputs, pin, tables, facts.name):
            levels = logic.output_levels(inputs, pin, state, tables)
            outputs = tuple((output, levels[output], loads[output]) for output in facts.outputs if output in loads)
            requests.append(input_power.QuietRequest(pin, state, slews, outputs))
    return requests


def measure_input_powers(setting: Setting, results: dict[str, CellResult], truth: dict, workers: int,
                         cache_folder: Path, runs: Path, usage: Usage) -> None:
    """Adds the internal power of every input pin in every side state that switches no
    output, a deck each, the longest first."""
    requests = [(name, request) for name, result in results.items()
                for request in quiet_requests(result, truth[name], setting.header)]
    order = sorted(range(len(requests)), key=lambda index: -len(requests[index][1].index_1))
    outcomes = dict(zip(order, pool.raise_first(Parallel(n_jobs=workers, backend="loky")(
        delayed(pool.guarded)(input_power.measure, setting, results[requests[index][0]].facts,
                              requests[index][1], cache_folder, runs) for index in order))))
    for index, (name, request) in enumerate(requests):
        points, attempts = outcomes[index].value
        usage.add(outcomes[index], len(request.index_1), attempts)
        found = input_power.input_power(request, points)
        results[name].input_powers.append(found)
        verdict = "" if found.supply_settled else (f", left out (supply current {100 * found.supply_share:.3f}% "
                                                   f"off leakage)")
        print(f"  {name} {request.pin} with {request.state.when}: internal power at {len(found.index_1)} slews"
              f"{verdict}", flush=True)


def table_points(result: ArcResult) -> int:
    """The points of an arc that reach its tables, a side state each."""
    return len(result.default.index_1) * len(result.default.index_2) * len(result.arc.states)


def characterise(kit: Kit, corner: Corner, names: list[str], out: Path, workers: int, *,
                 one_process_a_point: bool = False, cache_folder: Path | None = None,
                 usage: Usage | None = None) -> list[Path]:
    """Writes a fragment and a summary a cell into out/KIT/CORNER/cells, and adds the
    cost of its runs to usage where one is given. At a reduced supply the slew axis,
    max_transition and max_capacitance come from the corner's own limits, which need the
    arcs of every cell of the kit's list, and a cell whose transitions pass S within them
    is not written."""
    setting = setting_of(kit, corner)
    cache_folder, runs = cache_folder or cache.default_cache(), cache.default_runs()
    folder = out / kit.name / corner.name / "cells"
    lowered = corner.supply != "nominal"

    # Take the kit's list first, so the limits and their record do not depend on --cells
    everyone = list(dict.fromkeys((list(kit.cells) if lowered else []) + names))

    # Read every kit fact, grid and loaded file before the first run
    facts = {name: kits.cell_facts(setting.files, name) for name in everyone}
    grids = {name: read_grids(corner.header, name) for name in everyone}
    for name in everyone:
        cache.cache_key(setting.job(states_deck(setting, facts[name]), setting.label(name, "states")))
    nominal = setting_of(kit, reduced.nominal_corner(kit, corner)) if lowered else None
    print(f"characterising {len(names)} cells of {kit.name} at {corner.name} ({setting.vdd} V) "
          f"on {workers} workers", flush=True)

    # Find functions, arcs and leakage
    usage = Usage() if usage is None else usage
    began = time.time()
    outcomes = pool.raise_first(Parallel(n_jobs=workers, backend="loky")(
        delayed(pool.guarded)(run_states, setting, facts[name], cache_folder, runs) for name in everyone))
    for outcome in outcomes:
        usage.add(outcome)
    results = {}
    truth = {}
    cell_arcs: reduced.CellArcs = {}
    for name, outcome in zip(everyone, outcomes):
        found = outcome.value
        truth[name] = found.tables
        outputs = facts[name].outputs
        inputs = list(facts[name].inputs)
        cell_arcs[name] = []
        for output in outputs:
            for arc in logic.arcs(inputs, output, found.tables[output], name):
                if (output, arc.related_pin) not in grids[name]:
                    raise HeaderError(corner.header, f"cell {name}",
                                      f"no table for {arc.related_pin}->{output}, an arc that "
                                      f"{kit.name} {corner.name} {name} shows in ngspice")
                cell_arcs[name].append((arc, grids[name][(output, arc.related_pin)]))
        if name in names:
            functions = {output: logic.function(inputs, found.tables[output], name) for output in outputs}
            results[name] = CellResult(facts[name], functions, dict(found.leakage))
            print(f"  {name}: {functions}", flush=True)

    # Set the slew and load limits of a reduced supply, and start each grid at them
    tasks = [(name, arc, start) for name in names for arc, start in cell_arcs[name]]
    pins: dict = {}
    if lowered:
        end, record, pins = reduced_limits(setting, nominal, cell_arcs, names, facts, workers, cache_folder,
                                           runs, usage)
        tasks = [(name, arc, reduced.start_grid(start, end, pins[(name, arc.output)].search.result))
                 for name, arc, start in tasks]
        (out / kit.name / corner.name).mkdir(parents=True, exist_ok=True)
        (out / kit.name / corner.name / "limits.json").write_text(json.dumps(record, indent=1) + "\n")

    # Refine every arc's grid
    refinements = [ArcRefinement(setting, facts[name], arc, start) for name, arc, start in tasks]
    refined = refine_arcs(setting, refinements, workers, cache_folder, runs, usage, one_process_a_point)
    for (name, arc, _), found in zip(tasks, refined):
        results[name].arcs[(arc.output, arc.related_pin)] = found

    # Measure the input pins where they switch no output
    measure_input_powers(setting, results, truth, workers, cache_folder, runs, usage)
    tabled = sum(table_points(found) for found in refined)
    usage.table_points += tabled
    print(f"ngspice: {usage.decks} decks ({usage.cached} from the cache), {usage.points} points in "
          f"{usage.transients} transients, {tabled} table points, {usage.cpu:.1f} CPU s, "
          f"{usage.cpu / tabled:.4f} CPU s a table point, {time.time() - began:.1f} s", flush=True)

    # Write a fragment and a summary a cell, and no fragment where the closure check fails
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        library = library_group(setting.header, kit.name, corner.name, corner.temp, setting.vdd)
        library.templates = templates(results[name])
        library.cells = [cell_group(results[name], setting.header)]
        record = summary(results[name], setting.header)
        fragment = folder / f"{name}.lib"
        if lowered:
            record["limits"] = closure_record(library, end, pins, name)
            if not record["limits"]["written"]:
                fragment.unlink(missing_ok=True)
                print(f"  {name} is not written: {record['limits']['closure']['excesses']} transition values "
                      f"pass S = {end:g}, the greatest {record['limits']['closure']['greatest']['value']:g}",
                      flush=True)
        (folder / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
        if not lowered or record["limits"]["written"]:
            fragment.write_text(writer.library_text(library))
            written.append(fragment)
    print(f"wrote {len(written)} fragments to {folder} in {time.time() - began:.0f} s", flush=True)
    return written


def reduced_limits(setting: Setting, nominal: Setting, cell_arcs: reduced.CellArcs, names: list[str],
                   facts: dict, workers: int, cache_folder: Path, runs: Path, usage: Usage):
    """S from the slowdown of every cell of the kit's list, and the max_capacitance of each
    output of the cells characterised, with the record of both."""
    with Parallel(n_jobs=workers, backend="loky") as parallel:
        found = reduced.slowdowns(parallel, setting, nominal, cell_arcs, facts, cache_folder, runs, usage)
        worst = limits.greatest_slowdown(found)
        end = limits.slew_end(reduced.last_slew(setting.header), worst)
        print(f"  slew axis ends at S = {end:g} ({reduced.last_slew(setting.header):g} times "
              f"{worst.describe()})", flush=True)
        pins = reduced.search_capacitances(parallel, setting, end, {name: cell_arcs[name] for name in names},
                                           facts, cache_folder, runs, usage)
    for (name, output), pin in pins.items():
        print(f"  {name} {output}: max_capacitance {pin.search.result:g} (nominal {pin.search.loads[-1]:g}) "
              f"after {pin.search.taken} rounds", flush=True)
    return end, reduced.corner_record(nominal, setting, found, worst, end), pins


def closure_record(library, end: float, pins: dict, name: str) -> dict:
    """The limits of one reduced-supply cell and its closure check."""
    excesses, greatest = limits.closure(library, end)
    if greatest is None:
        raise limits.LimitError(f"{name}: no transition table to check against S")
    outputs = {output: reduced.pin_record(pin) for (cell, output), pin in pins.items() if cell == name}
    return {"slew_end": end, "pins": outputs, "written": not excesses,
            "closure": {"excesses": len(excesses), "greatest": closure_value(greatest),
                        "first": [closure_value(excess) for excess in excesses[:5]]}}


def closure_value(found: limits.Excess) -> dict:
    return {name: value for name, value in asdict(found).items() if name != "cell"}
