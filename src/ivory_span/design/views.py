# Timing views of the small design at one kit and corner

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..dcalc.design import Calculator, constant_levels, port_net
from ..liberty import function
from ..liberty.model import Library
from ..liberty.reader import read_library
from ..parasitics import partition as partition_file, spef as spef_file
from ..sdf.model import Annotation
from ..sdf.writer import sdf_text
from ..sta.reads import check_reads
from ..verilog import bench, icarus
from ..verilog.models import write_models
from .case import DesignCase, TimedPath
from .netlist import Netlist, read_mapped
from .yosys import DesignError, map_design

# Cells that ABC would remove or choose for itself, so the design names them and each mapped
# netlist must still hold them
PATH_CELLS = {"sky130hd": ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3_", "sky130_fd_sc_hd__xor2_"),
              "ihp-sg13g2": ("sg13g2_buf_8", "sg13g2_nand3_", "sg13g2_xnor2_")}

# Icarus keeps each annotated delay on the 1 ps grid of the models' timescale, so a path's
# arrival may differ from the sum of its SDF values by half a ps a value
ROUNDING_PS = 0.5

# The bench period is this many times the slowest path, in whole ns
PERIOD_MARGIN = 4
MODEL_GENERATOR = "ivory-span verilog"


@dataclass
class PathCheck:
    path: TimedPath
    edge: str                        # edge at the path's input
    expected_ps: float
    simulated_ps: int
    values: int

    @property
    def met(self) -> bool:
        return abs(self.simulated_ps - self.expected_ps) <= ROUNDING_PS * self.values + 1e-9


@dataclass
class SlewViews:
    transition_ps: float
    sdf: Path
    icarus_sdf: Path
    annotated: dict[str, tuple[int, int]]
    paths: list[PathCheck] = field(default_factory=list)


@dataclass
class Views:
    kit: str
    corner: str
    mapped: Path
    cells: dict[str, str]
    models: list[Path]
    slews: list[SlewViews] = field(default_factory=list)
    seconds: float = 0.0


def check_path_cells(netlist: Netlist, kit: str) -> None:
    """The buffer, the NAND3 and the XOR or XNOR must be in the mapped netlist."""
    if kit not in PATH_CELLS:
        raise DesignError(f"kit {kit}: no path cells are named for it")
    cells = {instance.cell for instance in netlist.instances}
    for prefix in PATH_CELLS[kit]:
        if not any(cell.startswith(prefix) for cell in cells):
            raise DesignError(f"mapped netlist of {netlist.top}: no {prefix}* cell among {', '.join(sorted(cells))}")


def transition_name(seconds: float) -> str:
    return f"{seconds * 1e12:g}ps"


def sensitised(library: Library, netlist: Netlist, path: TimedPath, levels: dict[str, int],
               edge: str) -> list[tuple[str, str, str, str, str]]:
    """The stages of a path for a transition at its input: (instance, input pin, output pin,
    input edge, output edge), from the cells' functions under the constants."""
    stages = []
    net = port_net(netlist, path.start)
    for name in path.through:
        instance = netlist.instance(name)
        cell = library.cell(instance.cell)
        inputs = [pin for pin, wire in instance.pins.items() if wire == net]
        if len(inputs) != 1:
            raise DesignError(f"path {path.start} to {path.end}: instance {name} has {len(inputs)} pins on net {net}")
        outputs = [pin for pin in cell.pins if pin.direction == "output"]
        if len(outputs) != 1:
            raise DesignError(f"path {path.start} to {path.end}: cell {cell.name} has {len(outputs)} outputs")
        side = {pin: levels[wire] for pin, wire in instance.pins.items() if wire in levels and pin != inputs[0]}
        expression = function.parse(outputs[0].function)
        before = expression.value({**side, inputs[0]: 0 if edge == "rise" else 1})
        after = expression.value({**side, inputs[0]: 1 if edge == "rise" else 0})
        if before is None or after is None or before == after:
            raise DesignError(f"path {path.start} to {path.end}: {name} {inputs[0]} does not switch "
                              f"{outputs[0].name} under the constants")
        output_edge = "rise" if after else "fall"
        stages.append((name, inputs[0], outputs[0].name, edge, output_edge))
        edge, net = output_edge, instance.pins[outputs[0].name]
    if ("", path.end) not in netlist.nets[net].sinks:
        raise DesignError(f"path {path.start} to {path.end}: the last instance does not drive {path.end}")
    return stages


def path_arrival(annotation: Annotation, library: Library, netlist: Netlist, path: TimedPath,
                 levels: dict[str, int], edge: str) -> tuple[float, int]:
    """The sum of the path's default IOPATH and INTERCONNECT values in ps, and their count."""
    wires = {(entry.driver, entry.sink): entry.delay for entry in annotation.interconnects}
    cells = {instance.name: instance for instance in annotation.instances}
    total, values, driver = 0.0, 0, path.start
    for name, input_pin, output_pin, input_edge, output_edge in sensitised(library, netlist, path, levels, edge):
        wire = wires[(driver, f"{name}/{input_pin}")]
        iopath = [entry for entry in cells[name].iopaths
                  if entry.input == input_pin and entry.output == output_pin and not entry.cond]
        total += getattr(wire, input_edge) + getattr(iopath[0].delay, output_edge)
        values += 2
        driver = f"{name}/{output_pin}"
    total += getattr(wires[(driver, path.end)], output_edge)
    return total * 1000, values + 1


def icarus_steps(netlist: Netlist, case: DesignCase) -> list[dict[str, int]]:
    """The constants with every switching input low, then each switching input high and low."""
    inputs = [port.name for port in netlist.ports if port.direction == "input"]
    first = {name: case.constants.get(name, 0) for name in inputs}
    steps = [first]
    for name in inputs:
        if name in case.constants:
            continue
        steps += [{name: 1}, {name: 0}]
    return steps


def check_paths(annotation: Annotation, library: Library, netlist: Netlist, case: DesignCase,
                changes: list[icarus.Change], steps: list[dict[str, int]], period_ps: int) -> list[PathCheck]:
    levels = constant_levels(netlist, library, case.constants)
    checks = []
    for path in case.paths:
        for index, step in enumerate(steps[1:], 1):
            if path.start not in step:
                continue
            edge = "rise" if step[path.start] else "fall"
            expected, values = path_arrival(annotation, library, netlist, path, levels, edge)
            start = index * period_ps
            found = [change.time for change in changes if change.output == path.end and start < change.time
                     < start + period_ps]
            if len(found) != 1:
                raise DesignError(f"path {path.start} to {path.end}, {edge} at {start} ps: {len(found)} changes of "
                                  f"{path.end} in the period, not one")
            checks.append(PathCheck(path, edge, expected, found[0] - start, values))
    return checks


def build(kit: str, corner: str, process: str, liberty: Path, case: DesignCase, out: Path, order: int,
          log=print) -> Views:
    """Map the design, write its SDFs and cell models, and check them in OpenSTA and Icarus."""
    start = time.monotonic()
    out.mkdir(parents=True, exist_ok=True)
    mapped = map_design(case.verilog, case.top, liberty, out)
    library = read_library(liberty)
    netlist = read_mapped(mapped.json, case.top, library)
    check_path_cells(netlist, kit)
    log(f"{kit} {corner}: mapped {len(netlist.instances)} instances in {mapped.seconds:.1f} s", flush=True)

    parasitics = spef_file.read(case.spef)
    roots = partition_file.read(case.partition)
    models = write_models(liberty, kit, corner, out / "verilog", MODEL_GENERATOR)
    views = Views(kit, corner, mapped.verilog, {instance.name: instance.cell for instance in netlist.instances},
                  models)
    for transition in case.input_transitions:
        name = transition_name(transition)
        annotation = Calculator(netlist, library, parasitics, roots, case.partition, case.constants, transition,
                                order).run(case.top, kit, corner, process)
        sdf = out / f"{case.top}_{name}.sdf"
        icarus_sdf = out / f"{case.top}_{name}.icarus.sdf"
        sdf.write_text(sdf_text(annotation))
        icarus_sdf.write_text(sdf_text(annotation, cond=False))

        # OpenSTA reads the Liberty, the netlist, the SPEF and the SDF
        reads = check_reads(liberty, mapped.verilog, case.top, case.spef, sdf, out / f"sta_{name}")
        annotated = {row.delay_type: (row.annotated, row.total) for row in reads.rows}
        log(f"{kit} {corner} {name}: OpenSTA annotated "
            + ", ".join(f"{count} of {total} {kind}" for kind, (count, total) in annotated.items()), flush=True)

        # Icarus simulates the design with the SDF without COND
        steps = icarus_steps(netlist, case)
        levels = constant_levels(netlist, library, case.constants)
        slowest = max(path_arrival(annotation, library, netlist, path, levels, edge)[0]
                      for path in case.paths for edge in ("rise", "fall"))
        period_ps = 1000 * max(10, math.ceil(PERIOD_MARGIN * slowest / 1000))
        text = bench.bench_text(case.top, [(port.name, port.direction) for port in netlist.ports], icarus_sdf.name,
                                steps, period_ps / 1000)
        changes = icarus.run(models + [mapped.verilog], icarus_sdf, text, out / f"icarus_{name}")
        checks = check_paths(annotation, library, netlist, case, changes, steps, period_ps)
        for check in checks:
            log(f"{kit} {corner} {name}: path {check.path.start} {check.edge} to {check.path.end}: Icarus "
                f"{check.simulated_ps} ps, SDF sum {check.expected_ps:.1f} ps", flush=True)
        views.slews.append(SlewViews(round(transition * 1e12, 6), sdf, icarus_sdf, annotated, checks))
    views.seconds = time.monotonic() - start
    return views
