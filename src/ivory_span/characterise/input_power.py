# Internal power of input pins

from dataclasses import dataclass
from functools import partial

from .. import kits
from ..liberty.model import POWER_TABLES
from ..spice import cache
from ..spice.deck import number, render, template
from . import supply
from .logic import SideState
from .setting import Setting, deck_head
from .timing import (ATTEMPTS, MIN_WINDOW, SETTLE_FRACTION, START_TIME, WINDOW_FACTOR, Report, ramp_seconds,
                     read_attempts, report_text)


@dataclass(frozen=True)
class QuietRequest:
    """One deck: a transition of pin in a side state where no output switches, at
    every slew of index_1, with each output at its level and load (farads)."""
    pin: str
    state: SideState
    index_1: tuple[float, ...]
    outputs: tuple[tuple[str, int, float], ...]


@dataclass(frozen=True)
class QuietPoint:
    """rise_power and fall_power of one slew, in the library's energy unit, and the
    supply energy of each input edge in joules."""
    tables: dict[str, float]
    supply_energy: dict[str, float]
    window: float
    supply_share: float = 0.0     # as supply.excess_share gives it


@dataclass
class InputPower:
    """The internal_power tables of one input pin in one side state, on index_1."""
    pin: str
    state: SideState
    index_1: list[float]
    tables: dict[str, list[float]]
    supply_share: float = 0.0     # the largest of its points

    @property
    def supply_settled(self) -> bool:
        return supply.within_bound(self.supply_share)


def settled_name(edge: int, output: str) -> str:
    return f"settled{edge}_{output.lower()}"


def attempt_names(setting: Setting, request: QuietRequest) -> dict[str, str]:
    names = {"window": "$&const.win"}
    for output, _, _ in request.outputs:
        for edge in supply.EDGES:
            names[settled_name(edge, output)] = f"$&{settled_name(edge, output)}"
    return names | supply.reported(setting.files.name, setting.vdd)


def quiet_deck(setting: Setting, cell: kits.CellFacts, request: QuietRequest) -> str:
    """One deck a pin and side state, a point a slew."""
    header, vdd, kit = setting.header, setting.vdd, setting.files.name
    if not request.index_1:
        raise ValueError("an input power deck needs a slew")
    fields = deck_head(setting, cell)
    levels = dict(request.state.levels)
    side_inputs = [f"vside_{pin} {pin} 0 {number(vdd * levels[pin])}" for pin in cell.inputs if pin != request.pin]
    loads = [f"cload_{output} {output} 0 {number(load)}" for output, _, load in request.outputs]

    # Measure every output at both times, and accept only outputs at their rails
    measures, checks = [], []
    for output, level, _ in request.outputs:
        for edge, time in zip(supply.EDGES, ("t_before2", "t_end")):
            name = settled_name(edge, output)
            measures.append(f"  meas tran {name} find v({output}) at=$&{time}")
            checks.append(f"abs({name} - {number(vdd * level)}) <= {number(SETTLE_FRACTION * vdd)}")

    point_template = template("input_power_point.ctl")
    names = attempt_names(setting, request)
    blocks = []
    for index, slew in enumerate(request.index_1):
        ramp_rise = ramp_seconds(header, slew, "rise")
        blocks.append(render(
            point_template, index=index, attempts=ATTEMPTS, t_start=number(START_TIME),
            first_window=number(max(MIN_WINDOW, WINDOW_FACTOR * ramp_rise)),
            ramp_rise=number(ramp_rise), ramp_fall=number(ramp_seconds(header, slew, "fall")),
            output_measures="\n".join(measures), outputs_settled=" & ".join(checks),
            supply_measures=supply.measure_lines(kit, vdd, number(START_TIME), "  "),
            supply_settle=supply.settle_lines(kit, vdd, ("0", "0"), "  "),
            attempt_report=report_text(names), report=report_text(names)))
    return render(template("input_power.sp"), pin=request.pin, state=request.state.when or "none",
                  t_start=number(START_TIME), ramp_end=number(2 * START_TIME),
                  fall_start=number(3 * START_TIME), fall_end=number(4 * START_TIME),
                  side_inputs="\n".join(side_inputs), loads="\n".join(loads),
                  leakage_vectors=supply.leakage_vectors(kit, vdd), leakage1=supply.leakage_lines(kit, vdd, 1),
                  leakage2=supply.leakage_lines(kit, vdd, 2), points="\n".join(blocks), **fields)


def outputs_settled(report: Report, request: QuietRequest, vdd: float) -> bool:
    for output, level, _ in request.outputs:
        for edge in supply.EDGES:
            value = report.get(settled_name(edge, output))
            if value is None or abs(value - vdd * level) > SETTLE_FRACTION * vdd:
                return False
    return True


def input_edges(report: Report, setting: Setting) -> list[supply.Edge | None]:
    """The supply figures of the input's rise and of its fall."""
    return [supply.edge_of(report, setting.files.name, setting.vdd, edge) for edge in supply.EDGES]


def input_share(report: Report, setting: Setting) -> float:
    return supply.excess_share([(edge, 0.0) for edge in input_edges(report, setting)])


def accepted(report: Report, request: QuietRequest, setting: Setting, last: bool, lenience: int = 0) -> bool:
    """Whether the deck measures an attempt: the outputs at their rails, and the supply
    current back at leakage unless it is the last attempt (see supply.within_bound for
    lenience)."""
    return (outputs_settled(report, request, setting.vdd)
            and (last or supply.within_bound(input_share(report, setting), lenience)))


def reduce_quiet(report: Report, request: QuietRequest, setting: Setting, judged: bool = False) -> QuietPoint | None:
    """rise_power and fall_power of an accepted point: the supply energy of each input
    edge less leakage, since no load is charged. None where a figure is missing or an
    output left its rail. Whether the supply current was back at leakage is kept with
    the point."""
    if any(report.get(name) is None for name in attempt_names(setting, request)):
        return None
    if not outputs_settled(report, request, setting.vdd):
        return None
    rise, fall = input_edges(report, setting)
    header = setting.header
    return QuietPoint({"rise_power": header.to_energy_unit(rise.internal(0.0)),
                       "fall_power": header.to_energy_unit(fall.internal(0.0))},
                      {"rise": rise.energy, "fall": fall.energy}, report["window"],
                      supply.deck_share(input_share(report, setting), judged))


def read_quiet(output: str, request: QuietRequest, setting: Setting, label: str) -> tuple[list[QuietPoint], int]:
    def describe(last: Report) -> str:
        rails = "at" if outputs_settled(last, request, setting.vdd) else "not at"
        current = "back" if supply.within_bound(input_share(last, setting)) else "not back"
        return f"outputs {rails} their rails, supply current {current} at leakage"

    names = attempt_names(setting, request)
    return read_attempts(output, len(request.index_1), label, names, names,
                         lambda report, last, lenience: accepted(report, request, setting, last, lenience),
                         lambda report, judged: reduce_quiet(report, request, setting, judged), describe)


def measure(setting: Setting, cell: kits.CellFacts, request: QuietRequest, cache_folder=None,
            runs=None) -> cache.Outcome:
    """The outcome's value is (points in the order of index_1, transient analyses run)."""
    label = setting.label(cell.name, f"{request.pin} input power {request.state.when or 'no side input'}")
    job = setting.job(quiet_deck(setting, cell, request), label, len(request.index_1))
    return cache.run_job(job, cache_folder or cache.default_cache(), runs or cache.default_runs(),
                         partial(read_quiet, request=request, setting=setting, label=label))


def input_power(request: QuietRequest, points: list[QuietPoint]) -> InputPower:
    if len(points) != len(request.index_1):
        raise ValueError(f"input {request.pin}: {len(points)} points for {len(request.index_1)} slews")
    return InputPower(request.pin, request.state, list(request.index_1),
                      {name: [point.tables[name] for point in points] for name in POWER_TABLES},
                      max(point.supply_share for point in points))
