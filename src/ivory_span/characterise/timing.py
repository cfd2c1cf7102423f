# Delay, transition and pin capacitance

import math
from dataclasses import dataclass, field
from typing import Callable
from functools import partial

from joblib import delayed

from .. import kits
from ..liberty.header import Header
from ..liberty.model import POWER_TABLES, TIMING_TABLES
from ..spice import cache, ngspice, pool
from ..spice.deck import number, render, template
from ..spice.ngspice import NgspiceError
from . import supply
from .logic import Arc, SideState
from .setting import Setting, deck_head

# The echo line of an accepted point and of every attempt, and the ngspice value printed for each name
REPORTED = {
    "window": "$&const.win",
    "delay1": "$&delay1",
    "transition1": "$&transition1",
    "delay2": "$&delay2",
    "transition2": "$&transition2",
    "settled1": "$&settled1",
    "settled2": "$&settled2",
    "charge1": "$&charge1",
    "charge2": "$&charge2",
}
ATTEMPTED = {name: REPORTED[name] for name in ("window", "settled1", "settled2")}
LOAD = {"load": "$&const.load_now"}


def report_text(names: dict[str, str]) -> str:
    return " ".join(f"{name}={value}" for name, value in names.items())


SETTLE_FRACTION = 0.005
ATTEMPTS = 4            # the first window and three doublings, all in one process
START_TIME = 1e-10
WINDOW_FACTOR = 3
MIN_WINDOW = 2e-9


def point_names(setting: Setting) -> dict[str, str]:
    """REPORTED with the load and the supply fields of the setting's kit."""
    return REPORTED | LOAD | supply.reported(setting.files.name, setting.vdd)


def attempt_names(setting: Setting) -> dict[str, str]:
    """ATTEMPTED with what the settle test of the supply current needs."""
    return ATTEMPTED | LOAD | supply.reported(setting.files.name, setting.vdd)


def table_names(edge: str) -> tuple[str, str]:
    """The delay and transition tables of an output edge."""
    return f"cell_{edge}", f"{edge}_transition"


@dataclass(frozen=True)
class TimingPoint:
    slew: float          # index_1, in the library's time unit
    load: float          # index_2, in the library's capacitance unit


@dataclass(frozen=True)
class Seed:
    """The largest load already run (farads) and the longer measured delay plus
    transition there (seconds, unscaled by the derate)."""
    load: float
    span: float


@dataclass(frozen=True)
class Measured:
    """One point of one side state, in the library's units."""
    tables: dict[str, float]      # keyed by TIMING_TABLES and POWER_TABLES
    rise_capacitance: float
    fall_capacitance: float
    window: float
    span: float                   # seconds, as the deck measured it, for the next seed
    supply_energy: dict[str, float] = field(default_factory=dict)   # joules, by output edge
    supply_share: float = 0.0     # the supply current's excess over leakage, as supply.excess_share gives it

    @property
    def supply_settled(self) -> bool:
        return supply.within_bound(self.supply_share)


@dataclass(frozen=True)
class Deck:
    """The points of one deck in the order asked for, and the transient analyses run."""
    points: list[Measured]
    attempts: int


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


def rails(state: SideState, vdd: float) -> tuple[float, float]:
    """The rail that the output reaches after each input edge."""
    return tuple(vdd if edge == "rise" else 0.0 for edge in output_edges(state))


def timing_deck(setting: Setting, cell: kits.CellFacts, arc: Arc, state: SideState,
                points: list[TimingPoint], seed: Seed | None = None) -> str:
    """One deck a side state, its points run in the order given."""
    header, vdd = setting.header, setting.vdd
    if not points:
        raise ValueError("a timing deck needs a point")
    fields = deck_head(setting, cell)
    side_pins = [pin for pin in cell.inputs if pin != arc.related_pin]
    levels = dict(state.levels)
    edge1, edge2 = output_edges(state)
    level1, from1, to1 = thresholds(header, vdd, edge1)
    level2, from2, to2 = thresholds(header, vdd, edge2)
    rail1, rail2 = rails(state, vdd)
    kit = setting.files.name
    load_energy = tuple(f"const.load_now * {number(vdd * vdd)}" if edge == "rise" else "0"
                        for edge in (edge1, edge2))
    point_template = template("transition_point.ctl")
    blocks = []
    for index, point in enumerate(points):
        blocks.append(render(
            point_template, index=index, pin=arc.related_pin, output=arc.output,
            ramp_rise=number(ramp_seconds(header, point.slew, "rise")),
            ramp_fall=number(ramp_seconds(header, point.slew, "fall")),
            load=number(header.farads(point.load)),
            t_start=number(START_TIME), attempts=ATTEMPTS,
            min_window=number(MIN_WINDOW), window_factor=WINDOW_FACTOR,
            rail1=number(rail1), rail2=number(rail2), tolerance=number(SETTLE_FRACTION * vdd),
            input_rise_v=number(header.input_threshold_pct_rise * vdd / 100.0),
            input_fall_v=number(header.input_threshold_pct_fall * vdd / 100.0),
            output1_v=number(level1), slew1_from_v=number(from1), slew1_to_v=number(to1), edge1=edge1,
            output2_v=number(level2), slew2_from_v=number(from2), slew2_to_v=number(to2), edge2=edge2,
            supply_measures=supply.measure_lines(kit, vdd, number(START_TIME), "  "),
            supply_settle=supply.settle_lines(kit, vdd, load_energy, "  "),
            report=report_text(point_names(setting)), attempt_report=report_text(attempt_names(setting))))
    side_inputs = [f"vside_{pin} {pin} 0 {number(vdd * levels[pin])}" for pin in side_pins]
    return render(template("transition.sp"), pin=arc.related_pin, output=arc.output, state=state.when or "none",
                  t_start=number(START_TIME), ramp_end=number(2 * START_TIME),
                  fall_start=number(3 * START_TIME), fall_end=number(4 * START_TIME),
                  side_inputs="\n".join(side_inputs), first_load=number(header.farads(points[0].load)),
                  seed_load=number(seed.load) if seed else "0", seed_span=number(seed.span) if seed else "0",
                  leakage_vectors=supply.leakage_vectors(kit, vdd), leakage1=supply.leakage_lines(kit, vdd, 1),
                  leakage2=supply.leakage_lines(kit, vdd, 2), points="\n".join(blocks), **fields)


def settled(value: float, rail: float, vdd: float) -> bool:
    return abs(value - rail) <= SETTLE_FRACTION * vdd


def attempt_settled(report: dict[str, float | None], state: SideState, vdd: float) -> bool:
    """Whether the output was at its rail before the second edge and at the end."""
    rail1, rail2 = rails(state, vdd)
    return (report["settled1"] is not None and report["settled2"] is not None
            and settled(report["settled1"], rail1, vdd) and settled(report["settled2"], rail2, vdd))


def supply_edges(report: dict[str, float | None], state: SideState,
                 setting: Setting) -> list[tuple[str, supply.Edge | None, float]]:
    """Each output edge with its supply figures and the load's energy, which the supply
    delivers only where it charges the load."""
    load = report.get("load")
    found = []
    for edge, number_ in zip(output_edges(state), supply.EDGES):
        load_energy = load * setting.vdd ** 2 if edge == "rise" and load is not None else 0.0
        found.append((edge, supply.edge_of(report, setting.files.name, setting.vdd, number_), load_energy))
    return found


def supply_share(report: dict[str, float | None], state: SideState, setting: Setting) -> float:
    """The supply current's excess over leakage at the end of both intervals, as a share
    of the edges' internal energies."""
    if report.get("load") is None:
        return math.inf
    return supply.excess_share([(edge, load_energy) for _, edge, load_energy in supply_edges(report, state, setting)])


def supply_settled(report: dict[str, float | None], state: SideState, setting: Setting) -> bool:
    """Whether the supply current was back at leakage at the end of both intervals."""
    return supply.within_bound(supply_share(report, state, setting))


def accepted_attempt(report: dict[str, float | None], state: SideState, setting: Setting, last: bool,
                     lenience: int = 0) -> bool:
    """Whether the deck measures an attempt: the output at its rails, and the supply
    current back at leakage unless it is the last attempt (see supply.within_bound for
    lenience)."""
    return attempt_settled(report, state, setting.vdd) and (
        last or supply.within_bound(supply_share(report, state, setting), lenience))


def reduce_point(report: dict[str, float | None], state: SideState, setting: Setting,
                 judged: bool = False) -> Measured | None:
    """Turns an accepted point's report into table values, or None where a measurement
    failed or is missing, or the output had not settled to its rail before the next
    edge. Whether the supply current was back at leakage is kept with the point, as the
    deck judged it where it was measured before the last attempt (judged)."""
    if any(report.get(name) is None for name in point_names(setting)):
        return None
    if not attempt_settled(report, state, setting.vdd):
        return None

    # Name each edge's delay and transition by the output edge
    header = setting.header
    tables = {}
    derate = header.slew_derate_from_library
    for edge, number_ in zip(output_edges(state), (1, 2)):
        delay, transition = table_names(edge)
        tables[delay] = header.to_time_unit(report[f"delay{number_}"])
        tables[transition] = header.to_time_unit(report[f"transition{number_}"] / derate)

    # Take the load's energy and leakage from the supply energy of each edge
    drawn = {}
    for edge, found, load_energy in supply_edges(report, state, setting):
        tables[f"{edge}_power"] = header.to_energy_unit(found.internal(load_energy))
        drawn[edge] = found.energy
    return Measured(
        tables={name: tables[name] for name in TIMING_TABLES + POWER_TABLES},
        rise_capacitance=header.to_cap_unit(-report["charge1"] / setting.vdd),
        fall_capacitance=header.to_cap_unit(report["charge2"] / setting.vdd),
        window=report["window"],
        span=max(report["delay1"] + report["transition1"], report["delay2"] + report["transition2"]),
        supply_energy=drawn, supply_share=supply.deck_share(supply_share(report, state, setting), judged))


Report = dict[str, float | None]


def read_attempts(output: str, count: int, label: str, attempted: dict[str, str], reported: dict[str, str],
                  accepted_attempt: Callable[[Report, bool, int], bool],
                  reduce: Callable[[Report, bool], object | None],
                  describe: Callable[[Report], str]) -> tuple[list, int]:
    """Reads a deck's attempts and accepted points, and reduces each point. Every point
    must end in one accepted attempt after at most ATTEMPTS, each rejected one unsettled.
    accepted_attempt is told whether an attempt is the last of ATTEMPTS and the lenience
    of supply.within_bound, and reduce whether the deck judged the point settled before
    its last attempt. describe names what kept the last attempt of an unsettled point
    from counting."""
    attempts: dict[int, list[Report]] = {}
    for index, report in ngspice.read_lines(output, "attempt", list(attempted), label):
        attempts.setdefault(index, []).append(report)
    accepted = ngspice.read_reports(output, "point", list(reported), label)
    strays = sorted((set(attempts) | set(accepted)) - set(range(count)))
    if strays:
        raise NgspiceError(f"{label}: point {strays[0]} reported, but the deck has {count} points")
    points = []
    for index in range(count):
        tried = attempts.get(index, [])
        where = f"{label}: point {index}"
        if not tried:
            raise NgspiceError(f"{where} was never run")
        if len(tried) > ATTEMPTS:
            raise NgspiceError(f"{where} ran {len(tried)} attempts, more than {ATTEMPTS}")
        for number_, attempt in enumerate(tried[:-1], start=1):
            if accepted_attempt(attempt, False, -1):
                raise NgspiceError(f"{where}: attempt {number_} settled but was not measured")
        last, final = tried[-1], len(tried) == ATTEMPTS
        if index in accepted and not accepted_attempt(last, final, 1):
            raise NgspiceError(f"{where}: its attempt {len(tried)} was measured but had not settled")
        if index not in accepted:
            if accepted_attempt(last, final, -1):
                raise NgspiceError(f"{where}: its last attempt settled but printed no measurements")
            if len(tried) < ATTEMPTS:
                raise NgspiceError(f"{where} stopped after {len(tried)} of {ATTEMPTS} attempts")
            raise NgspiceError(f"{where} did not settle after {ATTEMPTS} windows, the last "
                               f"{last['window']:g} s ({describe(last)})")
        report = accepted[index]
        if any(report[name] != last[name] for name in attempted):
            raise NgspiceError(f"{where}: its measurements do not repeat its last attempt")
        measured = reduce(report, not final)
        if measured is None:
            failed = sorted(name for name, value in report.items() if value is None)
            raise NgspiceError(f"{where}: measurement {', '.join(failed) or 'settling'} failed")
        points.append(measured)
    return points, sum(len(tried) for tried in attempts.values())


def read_points(output: str, count: int, state: SideState, setting: Setting, label: str) -> Deck:
    """Reads a timing deck, whose attempts count when the output reached its rails and
    the supply current was back at leakage, or reached its rails on the last attempt."""
    def describe(last: Report) -> str:
        current = "back" if supply_settled(last, state, setting) else "not back"
        return f"settled1 {last['settled1']}, settled2 {last['settled2']}, supply current {current} at leakage"

    points, attempts = read_attempts(
        output, count, label, attempt_names(setting), point_names(setting),
        lambda report, last, lenience: accepted_attempt(report, state, setting, last, lenience),
        lambda report, judged: reduce_point(report, state, setting, judged), describe)
    return Deck(points, attempts)


def deck_order(points: list[TimingPoint]) -> list[int]:
    """The positions of the points in the order a deck runs them: a slew at a time,
    lightest load first."""
    return sorted(range(len(points)), key=lambda index: (points[index].slew, points[index].load))


def measure(setting: Setting, cell: kits.CellFacts, arc: Arc, state: SideState, points: list[TimingPoint],
            seed: Seed | None = None, cache_folder=None, runs=None) -> cache.Outcome:
    """Runs the points of one side state in one deck, a slew at a time from the lightest
    load, so each first window is sized from a load already run. The outcome's value
    is a Deck whose points are in the order given."""
    label = setting.label(cell.name, f"{arc.related_pin}->{arc.output} {state.when or 'no side input'}")
    order = deck_order(points)
    ordered = [points[index] for index in order]
    job = setting.job(timing_deck(setting, cell, arc, state, ordered, seed), label, len(points))
    outcome = cache.run_job(job, cache_folder or cache.default_cache(), runs or cache.default_runs(),
                            partial(read_points, count=len(points), state=state, setting=setting, label=label))
    results: list[Measured | None] = [None] * len(points)
    for position, index in enumerate(order):
        results[index] = outcome.value.points[position]
    return cache.Outcome(Deck(results, outcome.value.attempts), outcome.cpu, outcome.cached)


@dataclass(frozen=True)
class DeckJob:
    """One deck to run: a side state of an arc at some points, at one setting."""
    setting: Setting
    cell: kits.CellFacts
    arc: Arc
    state: SideState
    points: list[TimingPoint]
    seed: Seed | None = None


def measure_jobs(parallel, jobs: list[DeckJob], cache_folder, runs, usage) -> list[list[Measured]]:
    """Runs a deck a job in one pass of the joblib pool parallel, the longest first, adds
    each deck's cost to usage, and returns the points of each job in its order."""
    order = sorted(range(len(jobs)), key=lambda index: -len(jobs[index].points))
    outcomes = dict(zip(order, pool.raise_first(parallel(
        delayed(pool.guarded)(measure, jobs[index].setting, jobs[index].cell, jobs[index].arc, jobs[index].state,
                              jobs[index].points, jobs[index].seed, cache_folder, runs) for index in order))))
    found = []
    for index, job in enumerate(jobs):
        usage.add(outcomes[index], len(job.points), outcomes[index].value.attempts)
        found.append(outcomes[index].value.points)
    return found
