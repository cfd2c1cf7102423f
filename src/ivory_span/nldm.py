# Decks and measurements: function, leakage, delay, transition and pin capacitance

from dataclasses import dataclass
from functools import partial

from . import kits, logic, ngspice, pool
from .header import Header
from .logic import Arc, SideState
from .ngspice import NgspiceError, number, render, template

TIMING_NAMES = ["window", "delay1", "transition1", "delay2", "transition2",
                "settled1", "settled2", "charge1", "charge2"]
SETTLE_FRACTION = 0.005
RERUNS = 3
START_TIME = 1e-10
MIN_WINDOW = 2e-9


@dataclass(frozen=True)
class CellFacts:
    kit: str
    name: str
    pins: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    area: float


@dataclass(frozen=True)
class Setting:
    files: kits.KitFiles
    corner_name: str
    process: str
    temp: float
    vdd: float
    header: Header

    def label(self, cell: str, arc: str = "") -> str:
        return f"{self.files.name} {self.corner_name} {cell}{' ' + arc if arc else ''}"

    def job(self, deck: str, label: str) -> pool.Job:
        return pool.Job(deck, self.files.spiceinit_text(), tuple(sorted(self.files.env().items())), label)


@dataclass(frozen=True)
class TimingPoint:
    slew: float          # index_1, in the library's time unit
    load: float          # index_2, in the library's capacitance unit
    state: SideState
    window: float | None = None   # seconds; None takes the window from the previous point


def deck_head(setting: Setting, cell: CellFacts) -> dict[str, str]:
    supplies = [f"v{pin} {pin} 0 {number(kits.supply_of(cell.kit, pin, setting.vdd))}"
                for pin in kits.PG_PINS[cell.kit]]
    return {
        "cell": cell.name,
        "corner": setting.corner_name,
        "models": "\n".join(setting.files.model_lines(setting.process)),
        "netlist": str(setting.files.spice),
        "temp": number(setting.temp),
        "vdd": number(setting.vdd),
        "supplies": "\n".join(supplies),
        "connections": " ".join(cell.pins),
    }


# function and leakage

def states_deck(setting: Setting, cell: CellFacts) -> str:
    fields = deck_head(setting, cell)
    inputs = [f"v{pin} {pin} 0 0" for pin in cell.inputs]
    point = template("states_vector.ctl")
    blocks = []
    for index, vector in enumerate(logic.vectors(list(cell.inputs))):
        assignments = "\n".join(f"alter v{pin} dc = {number(setting.vdd * level)}"
                                for pin, level in zip(cell.inputs, vector))
        readings = [f"let out_{pin} = v({pin})" for pin in cell.outputs]
        readings += [f"let supply_{pin} = i(v{pin})" for pin in kits.PG_PINS[cell.kit]]
        report = " ".join([f"out_{pin}=$&out_{pin}" for pin in cell.outputs]
                          + [f"supply_{pin}=$&supply_{pin}" for pin in kits.PG_PINS[cell.kit]])
        blocks.append(render(point, index=index, assignments=assignments,
                             readings="\n".join(readings), report=report))
    return render(template("states.sp"), inputs="\n".join(inputs), vectors="\n".join(blocks), **fields)


@dataclass(frozen=True)
class States:
    tables: dict[str, dict[logic.Vector, int]]   # output -> truth table
    leakage: dict[logic.Vector, float]           # watts


def read_states(output: str, setting: Setting, cell: CellFacts) -> States:
    label = setting.label(cell.name, "states")
    names = [f"out_{pin}" for pin in cell.outputs] + [f"supply_{pin}" for pin in kits.PG_PINS[cell.kit]]
    reports = ngspice.read_reports(output, "vector", names, label)
    vectors = logic.vectors(list(cell.inputs))
    if sorted(reports) != list(range(len(vectors))):
        raise NgspiceError(f"{label}: {len(reports)} of {len(vectors)} vectors reported")
    tables: dict[str, dict[logic.Vector, int]] = {pin: {} for pin in cell.outputs}
    leakage = {}
    for index, vector in enumerate(vectors):
        report = reports[index]
        failed = [name for name, value in report.items() if value is None]
        if failed:
            raise NgspiceError(f"{label}: vector {vector} has no {failed}")
        for pin in cell.outputs:
            tables[pin][vector] = logic.level(report[f"out_{pin}"], setting.vdd, f"{label} {pin} at {vector}")

        # The sources' currents flow into their positive node, so delivered power is -V*I.
        power = -sum(kits.supply_of(cell.kit, pin, setting.vdd) * report[f"supply_{pin}"]
                     for pin in kits.PG_PINS[cell.kit])
        if power <= 0:
            raise NgspiceError(f"{label}: leakage {power:g} W at {vector} is not positive")
        leakage[vector] = power
    return States(tables, leakage)


# delay, transition and pin capacitance

def ramp_seconds(header: Header, slew: float, edge: str) -> float:
    lower = getattr(header, f"slew_lower_threshold_pct_{edge}")
    upper = getattr(header, f"slew_upper_threshold_pct_{edge}")
    return header.seconds(slew) * header.slew_derate_from_library * 100.0 / (upper - lower)


def output_edges(state: SideState) -> tuple[str, str]:
    return ("rise", "fall") if state.sense == "positive_unate" else ("fall", "rise")


def thresholds(header: Header, vdd: float, edge: str) -> tuple[float, float, float]:
    """Delay level, and the first and second slew levels crossed by an output edge."""
    delay = getattr(header, f"output_threshold_pct_{edge}") * vdd / 100.0
    lower = getattr(header, f"slew_lower_threshold_pct_{edge}") * vdd / 100.0
    upper = getattr(header, f"slew_upper_threshold_pct_{edge}") * vdd / 100.0
    return (delay, lower, upper) if edge == "rise" else (delay, upper, lower)


def timing_deck(setting: Setting, cell: CellFacts, arc: Arc, points: list[TimingPoint]) -> str:
    header, vdd = setting.header, setting.vdd
    fields = deck_head(setting, cell)
    side_pins = [pin for pin in cell.inputs if pin != arc.pin]
    point_template = template("transition_point.ctl")
    blocks = []
    for index, point in enumerate(points):
        edge1, edge2 = output_edges(point.state)
        level1, from1, to1 = thresholds(header, vdd, edge1)
        level2, from2, to2 = thresholds(header, vdd, edge2)
        levels = dict(point.state.levels)
        blocks.append(render(
            point_template, index=index, pin=arc.pin, output=arc.output,
            side_states="\n".join(f"alter vside_{pin} dc = {number(vdd * levels[pin])}" for pin in side_pins),
            ramp_rise=number(ramp_seconds(header, point.slew, "rise")),
            ramp_fall=number(ramp_seconds(header, point.slew, "fall")),
            load=number(header.farads(point.load)),
            window="" if point.window is None else f"set win = {number(point.window)}",
            t_start=number(START_TIME),
            input_rise_v=number(header.input_threshold_pct_rise * vdd / 100.0),
            input_fall_v=number(header.input_threshold_pct_fall * vdd / 100.0),
            output1_v=number(level1), slew1_from_v=number(from1), slew1_to_v=number(to1), edge1=edge1,
            output2_v=number(level2), slew2_from_v=number(from2), slew2_to_v=number(to2), edge2=edge2))
    side_inputs = [f"vside_{pin} {pin} 0 0" for pin in side_pins]
    return render(template("transition.sp"), pin=arc.pin, output=arc.output, t_start=number(START_TIME),
                  side_inputs="\n".join(side_inputs), first_window=number(MIN_WINDOW),
                  points="\n".join(blocks), **fields)


@dataclass(frozen=True)
class Measured:
    """One point of one side state, in the library's units."""
    cell_rise: float
    cell_fall: float
    rise_transition: float
    fall_transition: float
    rise_capacitance: float
    fall_capacitance: float
    window: float


def settled(value: float, rail: float, vdd: float) -> bool:
    return abs(value - rail) <= SETTLE_FRACTION * vdd


def reduce_point(report: dict[str, float | None], point: TimingPoint, setting: Setting) -> Measured | None:
    """Turns one point's report into table values, or None where a measurement
    failed or the output had not settled to its rail before the next edge."""
    if any(value is None for value in report.values()):
        return None
    header, vdd = setting.header, setting.vdd
    edge1, edge2 = output_edges(point.state)
    rail1 = vdd if edge1 == "rise" else 0.0
    rail2 = vdd if edge2 == "rise" else 0.0
    if not (settled(report["settled1"], rail1, vdd) and settled(report["settled2"], rail2, vdd)):
        return None
    delays = {edge1: report["delay1"], edge2: report["delay2"]}
    transitions = {edge1: report["transition1"], edge2: report["transition2"]}
    derate = header.slew_derate_from_library
    return Measured(
        cell_rise=header.to_time_unit(delays["rise"]),
        cell_fall=header.to_time_unit(delays["fall"]),
        rise_transition=header.to_time_unit(transitions["rise"] / derate),
        fall_transition=header.to_time_unit(transitions["fall"] / derate),
        rise_capacitance=header.to_cap_unit(-report["charge1"] / vdd),
        fall_capacitance=header.to_cap_unit(report["charge2"] / vdd),
        window=report["window"])


def rerun_window(report: dict[str, float | None]) -> float:
    """Half the window of a rerun: the window used, or three times the point's own
    delay plus transition where it measured them and that is longer."""
    window = report["window"] if report["window"] is not None else MIN_WINDOW
    spans = [report[f"delay{edge}"] + report[f"transition{edge}"] for edge in (1, 2)
             if report[f"delay{edge}"] is not None and report[f"transition{edge}"] is not None]
    return max([window] + [1.5 * span for span in spans])


def read_points(output: str, count: int, label: str) -> dict[int, dict[str, float | None]]:
    reports = ngspice.read_reports(output, "point", TIMING_NAMES, label)
    if sorted(reports) != list(range(count)):
        raise NgspiceError(f"{label}: {len(reports)} of {count} points reported")
    return reports


def measure(setting: Setting, cell: CellFacts, arc: Arc, points: list[TimingPoint],
            cache=None, runs=None) -> list[Measured]:
    """Runs the points in one deck. A point that fails or has not settled is run
    again with twice its window (at least three times its own delay plus
    transition), at most RERUNS times, and fails the arc after that."""
    label = setting.label(cell.name, f"{arc.pin}->{arc.output}")
    results: list[Measured | None] = [None] * len(points)
    pending = list(range(len(points)))
    windows: dict[int, float] = {}
    for attempt in range(1 + RERUNS):
        batch = [points[i] if attempt == 0 else
                 TimingPoint(points[i].slew, points[i].load, points[i].state, 2 * windows[i]) for i in pending]
        job = setting.job(timing_deck(setting, cell, arc, batch), label)
        reports = pool.run_job(job, cache or pool.default_cache(), runs or pool.default_runs(),
                               partial(read_points, count=len(batch), label=label))
        still = []
        for position, index in enumerate(pending):
            report = reports[position]
            windows[index] = rerun_window(report)
            results[index] = reduce_point(report, batch[position], setting)
            if results[index] is None:
                still.append(index)
        pending = still
        if not pending:
            break
    if pending:
        point = points[pending[0]]
        raise NgspiceError(f"{label}: {len(pending)} points failed or did not settle after {RERUNS} longer windows, "
                           f"first at slew {point.slew} load {point.load} side state '{point.state.when}'")
    return results
