# Command line

import argparse
import os
import sys
from pathlib import Path

from . import kits, pending, report
from .characterise.grid import GridError
from .characterise.heldout import HeldOutError
from .characterise.limits import LimitError
from .characterise.logic import LogicError
from .characterise.run import characterise
from .characterise.speed import SpeedError, compare_modes, first_round
from .datasheet import DatasheetError, read_corner, write_page
from .dcalc import cases as net_cases, nets, summary
from .dcalc.design import DelayCalcError
from .dcalc.driver import DriverError
from .dcalc.response import ResponseError
from .design import case as design_case, views as design_views
from .design.yosys import DesignError
from .liberty.function import FunctionError
from .liberty import writer
from .liberty.header import HeaderError
from .liberty.merge import MergeError, merge as merge_fragments
from .liberty.reader import LibertyError
from .parasitics.nodal import NodalError
from .parasitics.partition import PartitionFileError
from .parasitics.spef import SpefError
from .reduce.hurwitz import HurwitzError
from .reduce.partition import PartitionError
from .reduce.suppress import SuppressionError
from .sdf.writer import SdfError
from .spice import cache
from .spec import SpecError, read_cell_list, read_spec
from .spice.models import LoadError
from .spice.ngspice import NgspiceError
from .sta.reads import StaError
from .verilog.bench import BenchError
from .verilog.icarus import IcarusError
from .verilog.models import ModelError, write_models


class UsageError(ValueError):
    pass


# Bad input ends with status 2, a failed run with status 1
INPUT_ERRORS = (UsageError, SpecError, kits.KitError, HeaderError, pending.PendingError, MergeError,
                LibertyError, GridError, LoadError, report.ReportError, DatasheetError, net_cases.CaseError,
                SpefError, PartitionFileError, NodalError, PartitionError, nets.NetError, DesignError, DelayCalcError,
                FunctionError, ModelError)
RUN_ERRORS = (NgspiceError, LogicError, SpeedError, HeldOutError, LimitError, SuppressionError, HurwitzError,
              ResponseError, DriverError, SdfError, StaError, BenchError, IcarusError)


def kit_and_corner(spec_path: str, kit_name: str, corner_name: str):
    spec = read_spec(spec_path)
    names = [kit.name for kit in spec.kits]
    if kit_name not in names:
        raise UsageError(f"--kit {kit_name}: not a kit of {spec_path} ({', '.join(names)})")
    kit = spec.kit(kit_name)
    names = [corner.name for corner in kit.corners]
    if corner_name not in names:
        raise UsageError(f"--corner {corner_name}: not a corner of {kit.name} in {spec_path} ({', '.join(names)})")
    return kit, kit.corner(corner_name)


def cell_names(cells: str | None, kit) -> list[str]:
    """The cells of --cells, or else every cell of the kit's list."""
    names = cells.split(",") if cells else list(kit.cells)
    unknown = [name for name in names if name not in kit.cells]
    if unknown:
        raise UsageError(f"--cells: {', '.join(unknown)} not in the cell list of {kit.name}")
    return names


def cells_and_workers(args, kit) -> tuple[list[str], int]:
    names = cell_names(args.cells, kit)
    if args.workers is not None and args.workers < 1:
        raise UsageError(f"--workers {args.workers}: must be at least 1")
    return names, args.workers or os.cpu_count()


def char(args) -> int:
    kit, corner = kit_and_corner(args.spec, args.kit, args.corner)
    names, workers = cells_and_workers(args, kit)
    characterise(kit, corner, names, Path(args.out), workers, one_process_a_point=args.one_process_a_point)
    return 0


def speed(args) -> int:
    kit, corner = kit_and_corner(args.spec, args.kit, args.corner)
    if args.cell not in kit.cells:
        raise UsageError(f"--cell {args.cell}: not in the cell list of {kit.name}")
    if args.repeats < 1:
        raise UsageError(f"--repeats {args.repeats}: must be at least 1")
    label, found, single, double = first_round(kit, corner, args.cell, args.repeats, Path(args.runs))
    print(f"{label}: first round of {found.points} points, {found.transients} transients a deck, "
          f"the same points twice in a second deck")
    print(f"  CPU s of {args.repeats} runs: {' '.join(f'{cpu:.2f}' for cpu in single)} alone, "
          f"{' '.join(f'{cpu:.2f}' for cpu in double)} twice (medians {found.single:.2f} and {found.double:.2f})")
    print(f"  transient analysis {found.transient:.2f} CPU s, {100 * found.share:.1f}% of the deck; "
          f"the rest {found.load:.2f} CPU s; {found.per_transient:.4f} CPU s a transient")
    return 0


def batching(args) -> int:
    kit, corner = kit_and_corner(args.spec, args.kit, args.corner)
    names, workers = cells_and_workers(args, kit)
    found = compare_modes(kit, corner, names, workers, Path(args.out))
    print(f"{kit.name} {corner.name}, {', '.join(names)}, {workers} workers, each mode from an empty cache:")
    for mode, cost in (("batched", found.batched), ("one process a point", found.single)):
        print(f"  {mode}: {cost.decks} decks, {cost.points} points in {cost.transients} transients, "
              f"{cost.cpu:.1f} CPU s, {cost.table_points} table points, {cost.per_point:.4f} CPU s a table point, "
              f"{cost.wall:.1f} s")
    print(f"  ratio: {found.ratio:.2f} (CPU s a table point one process a point over batched)")
    difference = found.difference
    grids = (f"all {difference.tables} tables have the same grid" if not difference.regridded else
             f"{len(difference.regridded)} of {difference.tables} tables have other grids "
             f"({', '.join(difference.regridded)})")
    print(f"  tables: {grids}; of {difference.entries} entries on both grids the largest difference is "
          f"{100 * difference.relative:.3f}% ({difference.where}) and the largest absolute one "
          f"{difference.absolute:.6f} (time unit {found.time_unit})")
    print(f"  fragments: {found.identical} of {len(names)} equal byte for byte, both modes' in {found.folder}")
    return 0


def merge(args) -> int:
    names = read_cell_list(Path(args.cells_file))
    skipped = pending.left_out(pending.read_pending(args.pending), args.kit, args.corner)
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
            raise MergeError(f"{args.cells_file}: no fragment of {name} in {args.fresh} or {args.committed}")
    text = writer.library_text(merge_fragments(paths))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"merged {len(paths)} fragments into {args.out}")
    return 0


def built(args) -> int:
    """Prints each kit and corner of the spec that no pending row leaves out."""
    spec = read_spec(args.spec)
    rows = pending.read_pending(args.pending)
    for kit in spec.kits:
        corners = [corner.name for corner in kit.corners if not pending.corner_left_out(rows, kit.name, corner.name)]
        if args.kits and corners:
            print(kit.name)
        elif not args.kits:
            for corner in corners:
                print(kit.name, corner)
    return 0


def gates(args) -> int:
    rows = pending.read_pending(args.pending)
    found = pending.accuracy_rows(rows, set(args.kits.split(",")))
    for row in found:
        print(f"{args.pending}:{row.line}: an accuracy check stands on the pending list: "
              f"{row.name}:{row.check}:{row.item}")
    print(f"{len(rows)} pending rows, {len(found)} of them accuracy checks")
    folders = [Path(folder) for folder in args.fragments]
    missing = [str(folder) for folder in folders if not folder.is_dir()]
    if missing:
        raise UsageError(f"--fragments: no folder {', '.join(missing)}")
    arcs, findings = pending.heldout_findings(rows, folders)
    for finding in findings:
        print(finding)
    print(f"{arcs} arcs of the cell summaries in {', '.join(args.fragments)}, {len(findings)} held-out findings")
    records, power_findings = pending.power_findings(rows, folders)
    for finding in power_findings:
        print(finding)
    print(f"{records} power records of the cell summaries, {len(power_findings)} power findings")
    spec = read_spec(args.spec)
    lowered = {(kit.name, corner.name) for kit in spec.kits for corner in kit.corners if corner.supply != "nominal"}
    cells, closure_findings = pending.closure_findings(rows, folders, lowered)
    for finding in closure_findings:
        print(finding)
    print(f"{cells} closure records of reduced-supply cell summaries, {len(closure_findings)} closure findings")
    if folders and not (arcs and records):
        print("no arc to judge: the held-out and power gates cannot pass on nothing")
        return 1
    return 1 if found or findings or power_findings or closure_findings else 0


def left_out(args) -> int:
    folders = [Path(folder) for folder in args.fragments]
    missing = [str(folder) for folder in folders if not folder.is_dir()]
    if missing:
        raise UsageError(f"--fragments: no folder {', '.join(missing)}")
    for row in pending.left_out_rows(folders, args.made_by):
        print(row)
    return 0


def write_report(args) -> int:
    fragments = Path(args.fragments) / args.kit / args.corner / "cells"
    text = report.corner_report(args.kit, args.corner, fragments, Path(args.signoff_report), Path(args.out))
    out = Path(args.out) / args.kit / f"{args.corner}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


def datasheet(args) -> int:
    kit, corner = kit_and_corner(args.spec, args.kit, args.corner)
    names = cell_names(args.cells, kit)
    skipped = pending.left_out(pending.read_pending(args.pending), kit.name, corner.name)
    for name in names:
        if name in skipped:
            print(f"  {name} is left out: it stands on {args.pending}")

    # Read every input before the first page is written
    sheets = read_corner(kit.name, corner.name, [name for name in names if name not in skipped],
                         Path(args.fragments), Path(args.signoff))
    for sheet in sheets:
        path = Path(args.out) / kit.name / corner.name / f"{sheet.cell.name}.png"
        write_page(sheet, path)
        print(f"wrote {path}")
    return 0


def requested_orders(values: list[str]) -> dict[str, int]:
    found = {}
    for value in values:
        kind, equals, order = value.partition("=")
        if not equals or not order.isdigit() or kind in found:
            raise UsageError(f"--requested {value}: must be CLASS=ORDER, each class once")
        found[kind] = int(order)
    return found


def run_nets(args) -> int:
    found = net_cases.read(Path(args.cases))
    rows = pending.read_pending(args.pending)
    if args.workers is not None and args.workers < 1:
        raise UsageError(f"--workers {args.workers}: must be at least 1")
    if args.speed and args.speed not in {case.name for case in found}:
        raise UsageError(f"--speed {args.speed}: not a case of {args.cases}")
    outcome = nets.evaluate(found, requested_orders(args.requested), args.workers or os.cpu_count(),
                            cache.default_cache(), cache.default_runs(), args.speed)
    out = Path(args.out)
    inside = out.resolve().parent.is_relative_to(Path.cwd().resolve())
    summary.write(outcome, out, report.commit(out.parent if inside else None))
    print(f"wrote {out}")
    findings = summary.findings(outcome, {f"{row.name}:{row.check}:{row.item}" for row in rows})
    for finding in findings:
        print(finding)
    print(f"{len(outcome.judged)} net classes, {len(findings)} findings")
    return 1 if findings else 0


def net_check(args) -> int:
    found = {case.name: case for case in net_cases.read(Path(args.cases))}
    if args.case not in found:
        raise UsageError(f"--case {args.case}: not a case of {args.cases} ({', '.join(found)})")
    if not args.slew_ps > 0:
        raise UsageError(f"--slew-ps {args.slew_ps:g}: must be positive")
    misses = nets.check(found[args.case], args.slew_ps * 1e-12, args.order, cache.default_cache(),
                        cache.default_runs())
    for miss in misses:
        print(f"{args.case}: playback misses: {miss}")
    if misses:
        return 1
    print(f"{args.case} at {args.slew_ps:g} ps, order {args.order}: every sink within {nets.JUDGED}")
    return 0


def verilog_models(args) -> int:
    written = write_models(args.library, args.kit, args.corner, args.out, "ivory-span verilog")
    print(f"wrote {len(written)} cell models into {args.out}", flush=True)
    return 0


def views(args) -> int:
    kit, corner = kit_and_corner(args.spec, args.kit, args.corner)
    design = design_case.read_case(args.design, kit.name)
    built = design_views.build(kit.name, corner.name, corner.process, Path(args.library), design, Path(args.out),
                               args.order)
    missed = [check for slew in built.slews for check in slew.paths if not check.met]
    for check in missed:
        print(f"ivory-span views: {kit.name} {corner.name}: path {check.path.start} {check.edge} to {check.path.end}: "
              f"Icarus {check.simulated_ps} ps against {check.expected_ps:.1f} ps from the SDF, beyond "
              f"{design_views.ROUNDING_PS} ps a value", file=sys.stderr, flush=True)
    print(f"{kit.name} {corner.name}: views in {built.seconds:.1f} s", flush=True)
    return 1 if missed else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ivory-span")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--debug", action="store_true", help="show the traceback of an error")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("char", parents=[common], help="characterise cells of one kit at one corner")
    command.add_argument("--spec", default="spec/ivory.toml")
    command.add_argument("--kit", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--cells", help="comma-separated cell names (default: the kit's cell list)")
    command.add_argument("--out", default="build/lib")
    command.add_argument("--workers", type=int)
    command.add_argument("--one-process-a-point", action="store_true",
                         help="run every point in a deck and ngspice process of its own")
    command.set_defaults(run=char)

    command = commands.add_parser("speed", parents=[common],
                                  help="measure the share of ngspice CPU spent in transient analysis")
    command.add_argument("--spec", default="spec/ivory.toml")
    command.add_argument("--kit", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--cell", required=True)
    command.add_argument("--repeats", type=int, default=3)
    command.add_argument("--runs", default="build/runs")
    command.set_defaults(run=speed)

    command = commands.add_parser("batching", parents=[common],
                                  help="compare the CPU s a table point of batched decks with one ngspice "
                                       "process a point")
    command.add_argument("--spec", default="spec/ivory.toml")
    command.add_argument("--kit", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--cells", required=True, help="comma-separated cell names")
    command.add_argument("--workers", type=int)
    command.add_argument("--out", default="build/batching", help="a new folder for both modes is made here")
    command.set_defaults(run=batching)

    command = commands.add_parser("merge", parents=[common], help="merge the fragments of one kit and corner")
    command.add_argument("--cells-file", required=True)
    command.add_argument("--fresh", required=True)
    command.add_argument("--committed", required=True)
    command.add_argument("--out", required=True)
    command.add_argument("--kit", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--pending", default="signoff/pending")
    command.set_defaults(run=merge)

    command = commands.add_parser("built", parents=[common],
                                  help="list the kits and corners of the spec that the pending list leaves in")
    command.add_argument("--spec", default="spec/ivory.toml")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--kits", action="store_true", help="list the kits only")
    command.set_defaults(run=built)

    command = commands.add_parser("gates", parents=[common],
                                  help="fail when an accuracy check stands on the pending list")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--kits", default=",".join(kits.NAMES))
    command.add_argument("--spec", default="spec/ivory.toml", help="the spec whose reduced-supply corners are judged")
    command.add_argument("--fragments", action="append", default=[],
                         help="a folder of KIT/CORNER/cells/CELL.json summaries whose held-out records are judged")
    command.set_defaults(run=gates)

    command = commands.add_parser("left-out", parents=[common],
                                  help="print the pending rows that the arcs and power groups left out need")
    command.add_argument("--fragments", action="append", required=True, help="a folder of KIT/CORNER/cells")
    command.add_argument("--run", dest="made_by", required=True, help="the run that made the fragments, named in each row")
    command.set_defaults(run=left_out)

    command = commands.add_parser("report", parents=[common], help="write reports/KIT/CORNER.md")
    command.add_argument("--kit", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--fragments", default="lib")
    command.add_argument("--signoff-report", required=True)
    command.add_argument("--out", default="reports")
    command.set_defaults(run=write_report)

    command = commands.add_parser("datasheet", parents=[common],
                                  help="write a page of plots a cell of one kit and corner")
    command.add_argument("--spec", default="spec/ivory.toml")
    command.add_argument("--kit", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--cells", help="comma-separated cell names (default: the kit's cell list)")
    command.add_argument("--fragments", default="lib")
    command.add_argument("--signoff", default="build/signoff", help="signoff's output folder, with one folder a kit")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--out", default="build/datasheet")
    command.set_defaults(run=datasheet)

    command = commands.add_parser("nets", parents=[common],
                                  help="choose each net class's order and judge its held-out sinks and slews")
    command.add_argument("--cases", default="tests/cases/nets/cases.toml")
    command.add_argument("--requested", action="append", default=[], metavar="CLASS=ORDER",
                         help="also run a class at a requested order, on Fraction coefficients")
    command.add_argument("--speed", help="the case whose reduction is timed against one transient")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--workers", type=int)
    command.add_argument("--out", default="reports/nets.md")
    command.set_defaults(run=run_nets)

    command = commands.add_parser("net-check", parents=[common],
                                  help="play one case back at one slew and order against its full net")
    command.add_argument("--cases", default="tests/cases/nets/cases.toml")
    command.add_argument("--case", required=True)
    command.add_argument("--slew-ps", type=float, required=True)
    command.add_argument("--order", type=int, required=True)
    command.set_defaults(run=net_check)

    command = commands.add_parser("verilog", parents=[common],
                                  help="write a Verilog model with a specify block for every cell of a library")
    command.add_argument("--kit", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--library", required=True, help="the merged Liberty of the kit and corner")
    command.add_argument("--out", required=True, help="the folder of CELL.v")
    command.set_defaults(run=verilog_models)

    command = commands.add_parser("views", parents=[common],
                                  help="map the small design onto a library, write its SDFs and cell models, "
                                       "and read them in OpenSTA and Icarus")
    command.add_argument("--spec", default="spec/ivory.toml")
    command.add_argument("--kit", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--library", required=True, help="the merged Liberty of the kit and corner")
    command.add_argument("--design", default="tests/cases/design/design.toml")
    command.add_argument("--order", type=int, default=4, help="order of the reduced nets (default 4)")
    command.add_argument("--out", required=True)
    command.set_defaults(run=views)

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
