# Command line

import argparse
import json
import os
import sys
import time
from functools import partial
from pathlib import Path

from joblib import Parallel, delayed

from . import cell as cells, gates, header as headers, kits, liberty, logic, nldm, pool, report
from .grid import GridError
from .ngspice import NgspiceError
from .spec import SpecError, read_spec


class UsageError(ValueError):
    pass


# Bad input ends with status 2, a failed run with status 1
INPUT_ERRORS = (UsageError, SpecError, kits.KitError, headers.HeaderError, gates.PendingError,
                liberty.MergeError, GridError, pool.LoadError, report.ReportError)
RUN_ERRORS = (NgspiceError, logic.LogicError)


def setting_for(spec_path: str, kit_name: str, corner_name: str):
    spec = read_spec(spec_path)
    names = [kit.name for kit in spec.kits]
    if kit_name not in names:
        raise UsageError(f"--kit {kit_name}: not a kit of {spec_path} ({', '.join(names)})")
    kit = spec.kit(kit_name)
    names = [corner.name for corner in kit.corners]
    if corner_name not in names:
        raise UsageError(f"--corner {corner_name}: not a corner of {kit.name} in {spec_path} ({', '.join(names)})")
    corner = kit.corner(corner_name)
    header = headers.read_header(corner.header)
    vdd = header.nom_voltage if corner.supply == "nominal" else float(corner.supply)
    files = kits.kit_files(kit.name)
    setting = nldm.Setting(files, corner.name, corner.process, corner.temp, vdd, header)
    return kit, corner, setting


def run_states(setting: nldm.Setting, facts: nldm.CellFacts, cache: Path, runs: Path) -> nldm.States:
    job = setting.job(nldm.states_deck(setting, facts), setting.label(facts.name, "states"))
    return pool.run_job(job, cache, runs, partial(nldm.read_states, setting=setting, cell=facts))


def run_pin(setting, facts, arc, start, cache, runs):
    began = time.process_time()
    result = cells.refine_pin(setting, facts, arc, start, cache, runs)
    cells.check_capacitance(result, setting.label(facts.name, arc.pin))
    print(f"  {facts.name} {arc.pin}->{arc.output}: {len(result.default.index_1)}x{len(result.default.index_2)} "
          f"after {result.rounds} rounds", flush=True)
    return result, time.process_time() - began


def summary(result: cells.CellResult) -> dict:
    arcs = []
    for (output, pin), found in result.pins.items():
        worst = found.worst
        arcs.append({
            "output": output, "pin": pin, "timing_sense": found.arc.timing_sense,
            "side_states": [state.when for state in found.arc.states],
            "grid": [len(found.default.index_1), len(found.default.index_2)],
            "rounds": found.rounds, "capped": found.capped,
            "worst_midpoint": None if worst is None else {
                "table": worst.table, "slew": worst.point[0], "load": worst.point[1],
                "error": worst.error, "percent": worst.percent},
        })
    return {"cell": result.facts.name, "functions": result.functions, "arcs": arcs}


def characterise(args) -> int:
    kit, corner, setting = setting_for(args.spec, args.kit, args.corner)
    names = args.cells.split(",") if args.cells else list(kit.cells)
    unknown = [name for name in names if name not in kit.cells]
    if unknown:
        raise UsageError(f"--cells: {', '.join(unknown)} not in the cell list of {kit.name}")
    if args.workers is not None and args.workers < 1:
        raise UsageError(f"--workers {args.workers}: must be at least 1")
    cache, runs = pool.default_cache(), pool.default_runs()
    workers = args.workers or os.cpu_count()
    out = Path(args.out) / kit.name / corner.name / "cells"

    # read every kit fact before the first run
    facts = {name: cells.cell_facts(kit.name, name, setting.files) for name in names}
    grids = {name: headers.read_grids(corner.header, name) for name in names}
    setting.files.model_files(setting.process)
    print(f"characterising {len(names)} cells of {kit.name} at {corner.name} ({setting.vdd} V) "
          f"on {workers} workers", flush=True)

    # find functions, arcs and leakage
    states = Parallel(n_jobs=workers, backend="loky")(
        delayed(run_states)(setting, facts[name], cache, runs) for name in names)
    results = {}
    tasks = []
    for name, found in zip(names, states):
        functions = {output: logic.function(list(facts[name].inputs), found.tables[output], name)
                     for output in facts[name].outputs}
        leakage = {vector: watts for vector, watts in found.leakage.items()}
        results[name] = cells.CellResult(facts[name], functions, leakage)
        for output in facts[name].outputs:
            for arc in logic.arcs(list(facts[name].inputs), output, found.tables[output], name):
                if (output, arc.pin) not in grids[name]:
                    raise kits.KitError(f"{corner.header}: cell {name} has no table for {arc.pin}->{output}, "
                                        f"an arc that {kit.name} {corner.name} {name} shows in ngspice")
                tasks.append((name, arc, grids[name][(output, arc.pin)]))
        print(f"  {name}: {functions}", flush=True)

    # refine every arc's grid
    began = time.time()
    refined = Parallel(n_jobs=workers, backend="loky")(
        delayed(run_pin)(setting, facts[name], arc, start, cache, runs) for name, arc, start in tasks)
    cpu = 0.0
    for (name, arc, _), (found, seconds) in zip(tasks, refined):
        results[name].pins[(arc.output, arc.pin)] = found
        cpu += seconds

    # write fragments
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        text = liberty.fragment(results[name], setting.header, corner.name, setting.header.nom_process,
                                corner.temp, setting.vdd)
        (out / f"{name}.lib").write_text(text)
        (out / f"{name}.json").write_text(json.dumps(summary(results[name]), indent=1) + "\n")
    print(f"wrote {len(names)} fragments to {out} in {time.time() - began:.0f} s", flush=True)
    return 0


def merge(args) -> int:
    names = [line.split("#")[0].strip() for line in Path(args.cells_file).read_text().splitlines()]
    names = [name for name in names if name]
    skipped = gates.left_out(gates.read_pending(args.pending), args.kit, args.corner)
    paths = []
    for name in names:
        fresh, committed = Path(args.fresh) / f"{name}.lib", Path(args.committed) / f"{name}.lib"
        if name in skipped:
            print(f"  {name} is left out: it stands on {args.pending}")
        elif fresh.is_file():
            paths.append(fresh)
        elif committed.is_file():
            paths.append(committed)
        else:
            raise liberty.MergeError(f"{args.cells_file}: no fragment of {name} in {args.fresh} or {args.committed}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(liberty.merge(paths))
    print(f"merged {len(paths)} fragments into {args.out}")
    return 0


def check_gates(args) -> int:
    rows = gates.read_pending(args.pending)
    found = gates.accuracy_rows(rows, set(args.kits.split(",")))
    for row in found:
        print(f"{args.pending}:{row.line}: an accuracy check stands on the pending list: "
              f"{row.name}:{row.check}:{row.item}")
    print(f"{len(rows)} pending rows, {len(found)} of them accuracy checks")
    return 1 if found else 0


def write_report(args) -> int:
    fragments = Path(args.fragments) / args.kit / args.corner / "cells"
    text = report.corner_report(args.kit, args.corner, fragments, Path(args.signoff_report), args.made_by)
    out = Path(args.out) / args.kit / f"{args.corner}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ivory-span")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--debug", action="store_true", help="show the traceback of an error")
    commands = parser.add_subparsers(dest="command", required=True)

    char = commands.add_parser("char", parents=[common], help="characterise cells of one kit at one corner")
    char.add_argument("--spec", default="spec/ivory.toml")
    char.add_argument("--kit", required=True)
    char.add_argument("--corner", required=True)
    char.add_argument("--cells", help="comma-separated cell names (default: the kit's cell list)")
    char.add_argument("--out", default="build/lib")
    char.add_argument("--workers", type=int)
    char.set_defaults(run=characterise)

    join = commands.add_parser("merge", parents=[common], help="merge the fragments of one kit and corner")
    join.add_argument("--cells-file", required=True)
    join.add_argument("--fresh", required=True)
    join.add_argument("--committed", required=True)
    join.add_argument("--out", required=True)
    join.add_argument("--kit", required=True)
    join.add_argument("--corner", required=True)
    join.add_argument("--pending", default="signoff/pending")
    join.set_defaults(run=merge)

    gate = commands.add_parser("gates", parents=[common], help="fail when an accuracy check stands on the pending list")
    gate.add_argument("--pending", default="signoff/pending")
    gate.add_argument("--kits", default="sky130hd,ihp-sg13g2")
    gate.set_defaults(run=check_gates)

    summary_report = commands.add_parser("report", parents=[common], help="write reports/KIT/CORNER.md")
    summary_report.add_argument("--kit", required=True)
    summary_report.add_argument("--corner", required=True)
    summary_report.add_argument("--fragments", default="lib")
    summary_report.add_argument("--signoff-report", required=True)
    summary_report.add_argument("--made-by", required=True, help="the command that made the fragments")
    summary_report.add_argument("--out", default="reports")
    summary_report.set_defaults(run=write_report)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except INPUT_ERRORS + RUN_ERRORS as error:
        if args.debug:
            raise
        print(f"ivory-span {args.command}: {error}", file=sys.stderr, flush=True)
        return 2 if isinstance(error, INPUT_ERRORS) else 1


if __name__ == "__main__":
    sys.exit(main())
