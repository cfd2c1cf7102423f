# Delay, transition and pin capacitance

from dataclasses import dataclass
from functools import partial

from .. import kits
from ..liberty.header import Header
from ..liberty.model import TIMING_TABLES
from ..spice import cache, ngspice
from ..spice.deck import number, render, template
from ..spice.ngspice import NgspiceError
from .logic import Arc, SideState
from .setting import Setting, deck_head

# Each point's echo line, and the ngspice value printed for each name
REPORTED = {
    "window": "$win",
    "delay1": "$&delay1",
    "transition1": "$&transition1",
    "delay2": "$&delay2",
    "transition2": "$&transition2",
    "settled1": "$&settled1",
    "settled2": "$&settled2",
    "charge1": "$&charge1",
    "charge2": "$&charge2",
}
REPORT = " ".join(f"{name}={value}" for name, value in REPORTED.items())

SETTLE_FRACTION = 0.005
RERUNS = 3
START_TIME = 1e-10
WINDOW_FACTOR = 3
MIN_WINDOW = 2e-9


def window(span: float) -> float:
    """The simulation window after each edge, from a delay plus transition."""
    return max(WINDOW_FACTOR * span, MIN_WINDOW)


def window_expression(span: str) -> str:
    """The same rule, for the deck to size the next point from this one."""
    return f"max({WINDOW_FACTOR} * {span}, {number(MIN_WINDOW)})"


def table_names(edge: str) -> tuple[str, str]:
    """The delay and transition tables of an output edge."""
    return f"cell_{edge}", f"{edge}_transition"


def span(tables: dict[str, float]) -> float:
    """The longer delay plus transition of the two output edges, in the library's time unit."""
    return max(sum(tables[name] for name in table_names(edge)) for edge in ("rise", "fall"))


@dataclass(frozen=True)
class TimingPoint:
    slew: float          # index_1, in the library's time unit
    load: float          # index_2, in the library's capacitance unit
    state: SideState
    window: float | None = None   # seconds; None takes the window from the previous point


@dataclass(frozen=True)
class Measured:
    """One point of one side state, in the library's units."""
    tables: dict[str, float]      # keyed by TIMING_TABLES
    rise_capacitance: float
    fall_capacitance: float
    window: float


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


def timing_deck(setting: Setting, cell: kits.CellFacts, arc: Arc, points: list[TimingPoint]) -> str:
    header, vdd = setting.header, setting.vdd
    fields = deck_head(setting, cell)
    side_pins = [pin for pin in cell.inputs if pin != arc.related_pin]
    point_template = template("transition_point.ctl")
    blocks = []
    for index, point in enumerate(points):
        edge1, edge2 = output_edges(point.state)
        level1, from1, to1 = thresholds(header, vdd, edge1)
        level2, from2, to2 = thresholds(header, vdd, edge2)
        levels = dict(point.state.levels)
        blocks.append(render(
            point_template, index=index, pin=arc.related_pin, output=arc.output,
            side_states="\n".join(f"alter vside_{pin} dc = {number(vdd * levels[pin])}" for pin in side_pins),
            ramp_rise=number(ramp_seconds(header, point.slew, "rise")),
            ramp_fall=number(ramp_seconds(header, point.slew, "fall")),
            load=number(header.farads(point.load)),
            window="" if point.window is None else f"set win = {number(point.window)}",
            t_start=number(START_TIME),
            input_rise_v=number(header.input_threshold_pct_rise * vdd / 100.0),
            input_fall_v=number(header.input_threshold_pct_fall * vdd / 100.0),
            output1_v=number(level1), slew1_from_v=number(from1), slew1_to_v=number(to1), edge1=edge1,
            output2_v=number(level2), slew2_from_v=number(from2), slew2_to_v=number(to2), edge2=edge2,
            report=REPORT, min_window=number(MIN_WINDOW),
            next_window=window_expression("max(delay1 + transition1, delay2 + transition2)")))
    side_inputs = [f"vside_{pin} {pin} 0 0" for pin in side_pins]
    return render(template("transition.sp"), pin=arc.related_pin, output=arc.output,
                  t_start=number(START_TIME), side_inputs="\n".join(side_inputs),
                  first_window=number(MIN_WINDOW), points="\n".join(blocks), **fields)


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

    # Name each edge's delay and transition by the output edge
    tables = {}
    derate = header.slew_derate_from_library
    for edge, number_ in ((edge1, 1), (edge2, 2)):
        delay, transition = table_names(edge)
        tables[delay] = header.to_time_unit(report[f"delay{number_}"])
        tables[transition] = header.to_time_unit(report[f"transition{number_}"] / derate)
    return Measured(
        tables={name: tables[name] for name in TIMING_TABLES},
        rise_capacitance=header.to_cap_unit(-report["charge1"] / vdd),
        fall_capacitance=header.to_cap_unit(report["charge2"] / vdd),
        window=report["window"])


def rerun_window(report: dict[str, float | None]) -> float:
    """Twice the window used, or the window rule on the point's own delay plus
    transition where it measured them and that is longer."""
    used = report["window"] if report["window"] is not None else MIN_WINDOW
    spans = [report[f"delay{edge}"] + report[f"transition{edge}"] for edge in (1, 2)
             if report[f"delay{edge}"] is not None and report[f"transition{edge}"] is not None]
    return max([2 * used] + [window(span) for span in spans])


def read_points(output: str, count: int, label: str) -> dict[int, dict[str, float | None]]:
    reports = ngspice.read_reports(output, "point", list(REPORTED), label)
    if sorted(reports) != list(range(count)):
        raise NgspiceError(f"{label}: {len(reports)} of {count} points reported")
    return reports


def measure(setting: Setting, cell: kits.CellFacts, arc: Arc, points: list[TimingPoint],
            cache_folder=None, runs=None) -> list[Measured]:
    """Runs the points in one deck. A point that fails or has not settled is run
    again with a longer window, at most RERUNS times, and fails the arc after that."""
    label = setting.label(cell.name, f"{arc.related_pin}->{arc.output}")
    results: list[Measured | None] = [None] * len(points)
    pending = list(range(len(points)))
    windows: dict[int, float] = {}
    for attempt in range(1 + RERUNS):
        batch = [points[i] if attempt == 0 else
                 TimingPoint(points[i].slew, points[i].load, points[i].state, windows[i]) for i in pending]
        job = setting.job(timing_deck(setting, cell, arc, batch), label)
        reports = cache.run_job(job, cache_folder or cache.default_cache(), runs or cache.default_runs(),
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
