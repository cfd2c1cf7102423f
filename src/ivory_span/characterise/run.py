# Characterisation of a cell list at one corner

import json
import time
from pathlib import Path

from joblib import Parallel, delayed

from .. import kits
from ..liberty import writer
from ..liberty.header import HeaderError, read_grids
from ..spice import cache
from ..spec import Corner, Kit
from . import logic
from .arc import check_capacitance, refine_arc
from .cell import CellResult, cell_group, summary, templates
from .library import library_group
from .setting import setting_of
from .states import run_states, states_deck


def refine(setting, facts, arc, start, cache_folder, runs):
    result = refine_arc(setting, facts, arc, start, cache_folder, runs)
    check_capacitance(result, setting.label(facts.name, arc.related_pin))
    print(f"  {facts.name} {arc.related_pin}->{arc.output}: "
          f"{len(result.default.index_1)}x{len(result.default.index_2)} after {result.rounds} rounds", flush=True)
    return result


def characterise(kit: Kit, corner: Corner, names: list[str], out: Path, workers: int) -> list[Path]:
    """Writes a fragment and a summary a cell into out/KIT/CORNER/cells."""
    setting = setting_of(kit, corner)
    cache_folder, runs = cache.default_cache(), cache.default_runs()
    folder = out / kit.name / corner.name / "cells"

    # Read every kit fact, grid and loaded file before the first run
    facts = {name: kits.cell_facts(setting.files, name) for name in names}
    grids = {name: read_grids(corner.header, name) for name in names}
    for name in names:
        cache.cache_key(setting.job(states_deck(setting, facts[name]), setting.label(name, "states")))
    print(f"characterising {len(names)} cells of {kit.name} at {corner.name} ({setting.vdd} V) "
          f"on {workers} workers", flush=True)

    # Find functions, arcs and leakage
    states = Parallel(n_jobs=workers, backend="loky")(
        delayed(run_states)(setting, facts[name], cache_folder, runs) for name in names)
    results = {}
    tasks = []
    for name, found in zip(names, states):
        outputs = facts[name].outputs
        inputs = list(facts[name].inputs)
        functions = {output: logic.function(inputs, found.tables[output], name) for output in outputs}
        results[name] = CellResult(facts[name], functions, dict(found.leakage))
        for output in outputs:
            for arc in logic.arcs(inputs, output, found.tables[output], name):
                if (output, arc.related_pin) not in grids[name]:
                    raise HeaderError(corner.header, f"cell {name}",
                                      f"no table for {arc.related_pin}->{output}, an arc that "
                                      f"{kit.name} {corner.name} {name} shows in ngspice")
                tasks.append((name, arc, grids[name][(output, arc.related_pin)]))
        print(f"  {name}: {functions}", flush=True)

    # Refine every arc's grid
    began = time.time()
    refined = Parallel(n_jobs=workers, backend="loky")(
        delayed(refine)(setting, facts[name], arc, start, cache_folder, runs) for name, arc, start in tasks)
    for (name, arc, _), found in zip(tasks, refined):
        results[name].arcs[(arc.output, arc.related_pin)] = found

    # Write a fragment and a summary a cell
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        library = library_group(setting.header, kit.name, corner.name, corner.temp, setting.vdd)
        library.templates = templates(results[name])
        library.cells = [cell_group(results[name], setting.header)]
        (folder / f"{name}.lib").write_text(writer.library_text(library))
        (folder / f"{name}.json").write_text(json.dumps(summary(results[name], setting.header), indent=1) + "\n")
        written.append(folder / f"{name}.lib")
    print(f"wrote {len(names)} fragments to {folder} in {time.time() - began:.0f} s", flush=True)
    return written
