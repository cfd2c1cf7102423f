# ngspice runs of full RC nets and of reduced models

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..spice import cache
from ..spice.deck import render, template
from ..spice.ngspice import NgspiceError, read_reports
from .response import HIGH, LOW, MIDDLE, RAMP_SHARE, Modal, Timing

# The largest step is a tenth of the ramp and at most a 2000th of the window. A run of the 32x32
# mesh's full-net deck at 1.9 ps with a step ten times smaller, made before commit 1cbfbd6 and not
# kept, moved no crossing by more than 0.03 ps and cost ten times the CPU.
STEPS_A_RAMP = 10
STEPS_A_WINDOW = 2000


@dataclass(frozen=True)
class Drive:
    """One driver switching behind its resistance while the others are held at 0 V."""

    source: str                     # deck node of the switching source
    quiet: tuple[str, ...]          # deck nodes of the quiet sources
    sinks: tuple[str, ...]          # deck nodes measured, in the order of the report


@dataclass(frozen=True)
class Point:
    slew: float                     # 20% to 80% time of the input ramp, s
    window: float                   # simulated time, s


def step(point: Point) -> float:
    rise = point.slew / RAMP_SHARE
    return min(rise / STEPS_A_RAMP, point.window / STEPS_A_WINDOW)


def number(value: float) -> str:
    return f"{value:.12g}"


def report_names(count: int) -> list[str]:
    return [f"{kind}{i}" for i in range(count) for kind in ("low", "mid", "high")]


def points_text(drive: Drive, points: list[Point]) -> str:
    blocks = []
    body = template("net_point.ctl")
    for index, point in enumerate(points):
        measures = []
        for i, node in enumerate(drive.sinks):
            for kind, level in (("low", LOW), ("mid", MIDDLE), ("high", HIGH)):
                measures.append(f"meas tran {kind}{i} when v({node})={level:g} rise=1")
        report = " ".join(f"{name}=$&{name}" for name in report_names(len(drive.sinks)))
        blocks.append(render(body, index=index, slew=number(point.slew), rise=number(point.slew / RAMP_SHARE),
                             step=number(step(point)), stop=number(point.window),
                             measures="\n".join(measures), report=report))
    return "\n".join(blocks)


def deck(kind: str, case: str, driver: str, circuit: str, drive: Drive, points: list[Point]) -> str:
    if not points:
        raise ValueError(f"{case} {kind} deck for {driver}: no points")
    quiet = "\n".join(f"vquiet{i} {node} 0 0" for i, node in enumerate(drive.quiet)) or "* none"
    return render(template("net.sp"), kind=kind, case=case, driver=driver, circuit=circuit,
                  source=drive.source, first_rise=number(points[0].slew / RAMP_SHARE), quiet=quiet,
                  points=points_text(drive, points))


def full_circuit(netlist: Path, subcircuit: str, pins: list[str], nodes: dict[str, str],
                 resistances: dict[str, str]) -> str:
    """The case's own netlist, its pins on the deck nodes given, and each driver resistance from
    its source node to the driver pin."""
    lines = [f'.include "{netlist.resolve()}"', f"xnet {' '.join(nodes[pin] for pin in pins)} {subcircuit}"]
    for i, (pin, ohms) in enumerate(resistances.items()):
        lines.append(f"rdriver{i} {sources_node(nodes, pin)} {nodes[pin]} {ohms}")
    return "\n".join(lines)


def sources_node(nodes: dict[str, str], pin: str) -> str:
    return f"{nodes[pin]}_source"


def modal_circuit(source: str, models: dict[str, Modal]) -> str:
    """Each sink's model as real sections driven by the source node, summed into a 1 ohm output
    node: a first-order section of unit DC gain a real pole, weighted by its DC share, and a
    second-order section a complex pair. Every state capacitor is the section's time constant
    over 1 ohm, so that every conductance and state voltage is near 1."""
    lines = []
    for sink, model in models.items():
        lines.append(f"* {sink}: order {len(model.poles)}")
        lines.append(f"rsum_{sink} {sink} 0 1")
        for i, (pole, residue) in enumerate(model.sections()):
            state = f"{sink}_s{i}"
            if pole.imag == 0:
                # T x' = u - x, y = -r/p x
                lines += [f"c{state} {state} 0 {number(-1 / pole.real)}",
                          f"r{state} {state} 0 1",
                          f"g{state}u 0 {state} {source} 0 1",
                          f"g{state}y 0 {sink} {state} 0 {number((-residue / pole).real)}"]
                continue

            # (b1 s + b0) / (s^2 + a1 s + w^2) as x1' = -a1 x1 + w x2 + b1 u and
            # x2' = -w x1 + (b0 / w) u with y = x1, each state on a capacitor of 1 / w
            a1 = -2 * pole.real
            w = abs(pole)
            b1 = 2 * residue.real
            b0 = -2 * (residue * np.conj(pole)).real
            other = f"{state}b"
            lines += [f"c{state} {state} 0 {number(1 / w)}",
                      f"r{state} {state} 0 {number(w / a1)}",
                      f"g{state}x 0 {state} {other} 0 1",
                      f"g{state}u 0 {state} {source} 0 {number(b1 / w)}",
                      f"c{other} {other} 0 {number(1 / w)}",
                      f"g{other}x {other} 0 {state} 0 1",
                      f"g{other}u 0 {other} {source} 0 {number(b0 / w ** 2)}",
                      f"g{state}y 0 {sink} {state} 0 1"]
    return "\n".join(lines)


def read_timings(output: str, drive: Drive, points: list[Point], label: str) -> list[list[Timing | None]]:
    """Timing of every point and sink, None where ngspice found no crossing."""
    names = report_names(len(drive.sinks))
    reports = read_reports(output, "point", names, label)
    if sorted(reports) != list(range(len(points))):
        raise NgspiceError(f"{label}: reported points {sorted(reports)} of {len(points)}")
    timings = []
    for index, point in enumerate(points):
        values = reports[index]
        row = []
        for i in range(len(drive.sinks)):
            low, middle, high = values[f"low{i}"], values[f"mid{i}"], values[f"high{i}"]
            if low is None or middle is None or high is None:
                row.append(None)
                continue
            row.append(Timing(middle - point.slew / RAMP_SHARE / 2, high - low))
        timings.append(row)
    return timings


def run(text: str, label: str, count: int, drive: Drive, points: list[Point], cache_folder: Path,
        runs: Path) -> tuple[list[list[Timing | None]], float]:
    job = cache.Job(text, "", (), label, count)
    outcome = cache.run_job(job, cache_folder, runs, lambda output: read_timings(output, drive, points, label))
    return outcome.value, outcome.cpu
