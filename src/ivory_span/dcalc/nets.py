# Wire timing of the test nets against ngspice

import time
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from joblib import Parallel, delayed

from ..parasitics import nodal, partition as partition_file, spef as spef_file
from ..reduce.hurwitz import MAXIMUM_ORDER, Approximation, approximate
from ..reduce.series import Arithmetic
from ..reduce.suppress import Reduction, Transfer
from ..spice import ngspice
from ..spice.ngspice import NgspiceError
from . import playback
from .cases import Case, Driver
from .order import CHOICE, JUDGED, Bound, Error, choose, errors, worst
from .response import RAMP_SHARE, Modal, ResponseError, Timing, timing

# float64 holds the coefficients of a reduction up to about s^8 (pending row float_coefficients),
# so the order is chosen among 1 to 8 there, and a requested order runs on Fraction coefficients
FLOAT_ORDERS = range(1, 9)

# The window of a point holds the ramp and this many of the case's greatest Elmore delay
ELMORE_WINDOWS = 10


class NetError(ValueError):
    pass


@dataclass
class Reduced:
    case: Case
    arithmetic: Arithmetic
    time: float                                  # the frequency scale of the transfers, s
    transfers: dict[tuple[str, str], Transfer]   # (driver pin, sink pin)
    seconds: float                               # CPU of reading and reduction
    nodes: int


def reduce_case(case: Case, field: type = float) -> Reduced:
    """Read the case's SPEF and partition and reduce its coupled group, with every driver behind
    its resistance."""
    start = time.process_time()
    parasitics = spef_file.read(case.spef)
    nets = list(case.nets)
    resistances = {driver.pin: driver.ohms for driver in case.drivers}
    network = nodal.network(parasitics, nets, resistances)
    roots = partition_file.read(case.partition)
    blocks = nodal.blocks(parasitics, network, roots, nets, resistances, case.partition)

    # scale by the first driver, so one reduction serves every driver of the group
    conductance, scale = network.elmore_scale(nodal.source(case.drivers[0].pin))
    scaled = network.scaled(conductance, scale)
    if field is float:
        scaled = scaled.converted(float)
    arithmetic = Arithmetic(field)
    reduction = Reduction(scaled, arithmetic).run(blocks)

    # every sink of the group stays open while one driver switches
    sources = {nodal.source(driver.pin) for driver in case.drivers}
    sinks = [port for port in network.ports if port not in sources]
    transfers = {}
    for driver in case.drivers:
        for transfer in reduction.transfer(nodal.source(driver.pin), sinks):
            if transfer.sink in driver.sinks:
                transfers[(driver.pin, transfer.sink)] = transfer
    return Reduced(case, arithmetic, float(scale), transfers, time.process_time() - start, len(network.nodes))


def points(case: Case, slews) -> list[playback.Point]:
    """The window of every point comes from the case's own time scale, never from the model
    under test, so a wrong model cannot shorten the reference run."""
    return [playback.Point(slew, slew / RAMP_SHARE + ELMORE_WINDOWS * case.time_scale) for slew in slews]


def model(reduced: Reduced, driver: str, sink: str, order: int) -> tuple[Approximation, Modal]:
    approximation = approximate(reduced.arithmetic, reduced.transfers[(driver, sink)], order)
    return approximation, Modal.from_rational(approximation.numerator, approximation.denominator, reduced.time)


# deck nodes

def nodes(case: Case) -> dict[str, str]:
    return {pin: f"n{i}" for i, pin in enumerate(case.pins)}


def drive(case: Case, driver: Driver, quiet: bool) -> playback.Drive:
    deck_nodes = nodes(case)
    others = tuple(playback.sources_node(deck_nodes, other.pin) for other in case.drivers if other is not driver)
    return playback.Drive(playback.sources_node(deck_nodes, driver.pin), others if quiet else (),
                          tuple(deck_nodes[sink] for sink in driver.sinks))


def reference_deck(case: Case, driver: Driver, slew_points: list[playback.Point]) -> tuple[str, playback.Drive]:
    deck_nodes = nodes(case)
    circuit = playback.full_circuit(case.netlist, case.design, list(case.pins), deck_nodes,
                                    {d.pin: playback.number(float(d.ohms)) for d in case.drivers})
    switching = drive(case, driver, quiet=True)
    return playback.deck("full net", case.name, driver.pin, circuit, switching, slew_points), switching


def playback_deck(case: Case, driver: Driver, models: dict[str, Modal],
                  slew_points: list[playback.Point], order: int) -> tuple[str, playback.Drive]:
    deck_nodes = nodes(case)
    switching = drive(case, driver, quiet=False)
    circuit = playback.modal_circuit(switching.source, {deck_nodes[sink]: models[sink] for sink in driver.sinks})
    return playback.deck(f"order {order} playback", case.name, driver.pin, circuit, switching, slew_points), switching


# runs

@dataclass(frozen=True)
class Run:
    text: str
    label: str
    drive: playback.Drive
    points: tuple[playback.Point, ...]


def run_one(run: Run, cache_folder: Path, runs: Path):
    try:
        return playback.run(run.text, run.label, len(run.points), run.drive, list(run.points), cache_folder, runs)
    except NgspiceError as error:
        return error


def run_all(parallel: Parallel, work: list[Run], cache_folder: Path, runs: Path) -> list:
    return parallel(delayed(run_one)(run, cache_folder, runs) for run in work)


@dataclass
class Sample:
    """The points of one driver of one case: each sink at each slew."""

    case: Case
    driver: Driver
    slews: tuple[float, ...]
    reference: list[list[Timing | None]] = field(default_factory=list)


def point_name(case: Case, driver: Driver, sink: str, slew: float) -> str:
    return f"{case.name} {driver.pin}->{sink} at {slew / 1e-12:g} ps"


def held_out(case: Case, driver: Driver, sink: str, slew: float) -> bool:
    return sink in driver.held_out or slew in case.held_out_slews


def closed_form_errors(reduced: Reduced, sample: Sample, order: int, bound: Bound,
                       wanted) -> tuple[list[Error], list[str]]:
    """Errors of the closed-form response at the points that wanted picks, and the failures."""
    found, failures = [], []
    slew_points = points(sample.case, sample.slews)
    for j, sink in enumerate(sample.driver.sinks):
        try:
            _, modal = model(reduced, sample.driver.pin, sink, order)
        except ResponseError as error:
            failures.append(f"{sample.case.name} {sample.driver.pin}->{sink}: {error}")
            continue
        for i, point in enumerate(slew_points):
            if not wanted(sample.case, sample.driver, sink, point.slew):
                continue
            name = point_name(sample.case, sample.driver, sink, point.slew)
            reference = sample.reference[i][j]
            if reference is None:
                raise NetError(f"{name}: the full-net run found no crossing")
            try:
                found.extend(errors(name, timing(modal, point.slew, point.window), reference, bound))
            except ResponseError as error:
                failures.append(f"{name}: {error}")
    return found, failures


def playback_errors(sample: Sample, timings, slew_points: list[playback.Point], order: int, bound: Bound,
                    wanted) -> tuple[list[Error], list[str]]:
    """Errors of a playback run at the points that wanted picks, and the points it could not time."""
    if isinstance(timings, Exception):
        return [], [f"{sample.case.name} {sample.driver.pin}: order {order} playback failed: {timings}"]
    found, failures = [], []
    for i, point in enumerate(slew_points):
        for j, sink in enumerate(sample.driver.sinks):
            if not wanted(sample.case, sample.driver, sink, point.slew):
                continue
            name = point_name(sample.case, sample.driver, sink, point.slew)
            if timings[i][j] is None:
                failures.append(f"{name}: the order {order} playback found no crossing")
                continue
            found.extend(errors(name, timings[i][j], sample.reference[i][j], bound))
    return found, failures


def everywhere(case, driver, sink, slew) -> bool:
    return True


def training(case, driver, sink, slew) -> bool:
    return not held_out(case, driver, sink, slew)


@dataclass
class Judged:
    """One case class at one order."""

    kind: str
    requested: int | None
    order: int | None
    cases: list[str]
    training: Error | None = None
    closed_form: Error | None = None
    playback: Error | None = None
    agreement: Error | None = None
    orders: tuple[int, int] | None = None          # least and greatest order used over the sinks
    first_nonpositive: dict[str, int | None] = field(default_factory=dict)
    failures: list[str] = field(default_factory=list)
    refused: str | None = None

    @property
    def met(self) -> bool:
        if self.refused or self.failures:
            return False
        return all(error is not None and error.share <= 1 for error in (self.closed_form, self.playback))


@dataclass
class Speed:
    case: str
    nodes: int
    reduction: float          # CPU s from reading the SPEF to every sink's model
    transient: float          # CPU s of one ngspice transient of the full net, loading included


@dataclass
class Outcome:
    judged: list[Judged]
    speed: Speed | None


def sample_runs(samples: list[Sample]) -> list[Run]:
    work = []
    for sample in samples:
        slew_points = points(sample.case, sample.slews)
        text, switching = reference_deck(sample.case, sample.driver, slew_points)
        work.append(Run(text, f"{sample.case.name} {sample.driver.pin} full net", switching, tuple(slew_points)))
    return work


def playback_run(reduced: Reduced, sample: Sample, order: int) -> tuple[Run | None, list[str]]:
    models, failures = {}, []
    for sink in sample.driver.sinks:
        try:
            models[sink] = model(reduced, sample.driver.pin, sink, order)[1]
        except ResponseError as error:
            failures.append(f"{sample.case.name} {sample.driver.pin}->{sink}: {error}")
    if failures:
        return None, failures
    slew_points = points(sample.case, sample.slews)
    text, switching = playback_deck(sample.case, sample.driver, models, slew_points, order)
    return Run(text, f"{sample.case.name} {sample.driver.pin} order {order} playback", switching,
               tuple(slew_points)), []


def agreement(reduced: Reduced, sample: Sample, timings, order: int) -> tuple[list[Error], list[str]]:
    """The closed form against its own playback at every point, judged by the choice bound, and
    the points where either found no crossing."""
    found, failures = [], []
    slew_points = points(sample.case, sample.slews)
    for j, sink in enumerate(sample.driver.sinks):
        _, modal = model(reduced, sample.driver.pin, sink, order)
        for i, point in enumerate(slew_points):
            name = point_name(sample.case, sample.driver, sink, point.slew)
            if timings[i][j] is None:
                failures.append(f"{name}: the order {order} playback found no crossing")
                continue
            try:
                closed = timing(modal, point.slew, point.window)
            except ResponseError as error:
                failures.append(f"{name}: {error}")
                continue
            found.extend(errors(name, closed, timings[i][j], CHOICE))
    return found, failures


def judge(kind: str, requested: int | None, order: int, reduced: dict[str, Reduced], samples: list[Sample],
          timings: list, judged: Judged) -> Judged:
    """Held-out errors of the closed form and of the playback at one order."""
    closed, played, agreed = [], [], []
    used = []
    for sample, result in zip(samples, timings):
        case_reduced = reduced[sample.case.name]
        found, failures = closed_form_errors(case_reduced, sample, order, JUDGED, held_out)
        closed += found
        judged.failures += failures
        slew_points = points(sample.case, sample.slews)
        found, failures = playback_errors(sample, result, slew_points, order, JUDGED, held_out)
        played += found
        judged.failures += failures
        if not failures and not isinstance(result, Exception):
            found, failures = agreement(case_reduced, sample, result, order)
            agreed += found
            judged.failures += failures
        for sink in sample.driver.sinks:
            approximation = approximate(case_reduced.arithmetic, case_reduced.transfers[(sample.driver.pin, sink)],
                                        order)
            used.append(approximation.order)
            judged.first_nonpositive[f"{sample.case.name} {sample.driver.pin}->{sink}"] = \
                approximation.first_nonpositive
    judged.closed_form = worst(closed) if closed else None
    judged.playback = worst(played) if played else None
    judged.agreement = worst(agreed) if agreed else None
    judged.orders = (min(used), max(used)) if used else None
    if judged.closed_form is None or judged.playback is None:
        judged.failures.append(f"class {kind}: no held-out point was judged")
    return judged


def choose_order(kind: str, reduced: dict[str, Reduced], samples: list[Sample], judged: Judged) -> int | None:
    by_order = {}
    for order in FLOAT_ORDERS:
        found = []
        for sample in samples:
            errors_here, failures = closed_form_errors(reduced[sample.case.name], sample, order, CHOICE, training)
            if failures:
                found = []
                break
            found += errors_here
        if found:
            by_order[order] = found
    chosen = choose(by_order)
    if chosen is None:
        best = min(by_order, key=lambda k: worst(by_order[k]).share) if by_order else None
        judged.refused = (f"no order of {FLOAT_ORDERS.start} to {FLOAT_ORDERS.stop - 1} meets {CHOICE} on the "
                          f"training points" + (f" (best order {best}: {worst(by_order[best])})" if best else ""))
        return None
    judged.training = worst(by_order[chosen])
    return chosen


def evaluate(cases: list[Case], requested: dict[str, int], workers: int, cache_folder: Path, runs: Path,
             speed_case: str | None, log=print) -> Outcome:
    """Choose each class's order on its training points and judge its held-out points, by the
    closed form and by playback; then run each class of requested the same way at its requested
    order on Fraction coefficients."""
    for kind, order in requested.items():
        if not any(case.kind == kind for case in cases):
            raise NetError(f"requested order {order} for class {kind}, which has no case")
        if not 1 <= order <= MAXIMUM_ORDER:
            raise NetError(f"requested order {order} for class {kind}: must be 1 to {MAXIMUM_ORDER}")

    # reduce every case, and the requested classes again on Fraction coefficients
    reduced, exact = {}, {}
    for case in cases:
        reduced[case.name] = reduce_case(case, float)
        log(f"{case.name}: reduced in {reduced[case.name].seconds:.2f} CPU s", flush=True)
        if case.kind in requested:
            exact[case.name] = reduce_case(case, Fraction)
            log(f"{case.name}: reduced on Fraction coefficients in {exact[case.name].seconds:.2f} CPU s", flush=True)

    # run the full nets
    samples = [Sample(case, driver, case.slews) for case in cases for driver in case.drivers]
    parallel = Parallel(n_jobs=workers, backend="loky")
    log(f"running {len(samples)} full-net decks on {workers} workers", flush=True)
    for sample, result in zip(samples, run_all(parallel, sample_runs(samples), cache_folder, runs)):
        if isinstance(result, Exception):
            raise result
        sample.reference = result[0]

    # choose the orders and play every class back at its own
    kinds = list(dict.fromkeys(case.kind for case in cases))
    judged = {kind: Judged(kind, None, None, [c.name for c in cases if c.kind == kind]) for kind in kinds}
    work, owners = [], []
    for kind in kinds:
        mine = [sample for sample in samples if sample.case.kind == kind]
        order = choose_order(kind, reduced, mine, judged[kind])
        judged[kind].order = order
        if order is None:
            log(f"class {kind}: refused, {judged[kind].refused}", flush=True)
            continue
        log(f"class {kind}: order {order}, training worst {judged[kind].training}", flush=True)
        for sample in mine:
            run, failures = playback_run(reduced[sample.case.name], sample, order)
            judged[kind].failures += failures
            work.append(run)
            owners.append((kind, None, sample))
    for kind, order in requested.items():
        judged[f"{kind}@{order}"] = Judged(kind, order, order, judged[kind].cases)
        for sample in samples:
            if sample.case.kind == kind:
                run, failures = playback_run(exact[sample.case.name], sample, order)
                judged[f"{kind}@{order}"].failures += failures
                work.append(run)
                owners.append((kind, order, sample))
    live = [(run, owner) for run, owner in zip(work, owners) if run is not None]
    log(f"running {len(live)} playback decks", flush=True)
    results = run_all(parallel, [run for run, _ in live], cache_folder, runs)

    # judge the held-out points
    for key, entry in judged.items():
        if entry.order is None:
            continue
        pairs = [(owner[2], result) for (run, owner), result in zip(live, results)
                 if owner[0] == entry.kind and owner[1] == entry.requested]
        source_reductions = exact if entry.requested else reduced
        judge(entry.kind, entry.requested, entry.order, source_reductions, [sample for sample, _ in pairs],
              [result[0] if not isinstance(result, Exception) else result for _, result in pairs], entry)
        log(f"class {key}: held-out worst closed form {entry.closed_form}, playback {entry.playback}", flush=True)

    speed = None
    if speed_case:
        speed = measure_speed(next(case for case in cases if case.name == speed_case), runs)
    return Outcome(list(judged.values()), speed)


def measure_speed(case: Case, runs: Path) -> Speed:
    """CPU of the reduction, from reading the SPEF to every sink's model at the greatest float
    order, against one transient of the full net at the first training slew, both run afresh."""
    start = time.process_time()
    again = reduce_case(case, float)
    for driver in case.drivers:
        for sink in driver.sinks:
            model(again, driver.pin, sink, FLOAT_ORDERS.stop - 1)
    seconds = time.process_time() - start

    driver = case.drivers[0]
    slew_points = points(case, case.train_slews[:1])
    text, switching = reference_deck(case, driver, slew_points)
    folder = runs / f"speed-{case.name}"
    ran = ngspice.run(text, folder, "", {}, f"{case.name} full net, one transient", ngspice.watchdog(1))
    playback.read_timings(ran.output, switching, slew_points, case.name)
    return Speed(case.name, again.nodes, seconds, ran.cpu)


def check(case: Case, slew: float, order: int, cache_folder: Path, runs: Path, log=print) -> list[str]:
    """One case at one slew and one requested order, every sink of every driver, by the closed
    form and by playback against the full net. Returns the misses."""
    if not 1 <= order <= MAXIMUM_ORDER:
        raise NetError(f"order {order}: must be 1 to {MAXIMUM_ORDER}")
    reduced = reduce_case(case, float if order in FLOAT_ORDERS else Fraction)
    log(f"{case.name}: reduced on {reduced.arithmetic.field.__name__} coefficients in "
        f"{reduced.seconds:.2f} CPU s", flush=True)
    samples = [Sample(case, driver, (slew,)) for driver in case.drivers]
    parallel = Parallel(n_jobs=1)
    for sample, result in zip(samples, run_all(parallel, sample_runs(samples),
                                                cache_folder, runs)):
        if isinstance(result, Exception):
            raise result
        sample.reference = result[0]

    misses = []
    for sample in samples:
        found, failures = closed_form_errors(reduced, sample, order, JUDGED, everywhere)
        run, more = playback_run(reduced, sample, order)
        failures += more
        if run is not None:
            result = run_all(parallel, [run], cache_folder, runs)[0]
            played, more = playback_errors(sample, result if isinstance(result, Exception) else result[0],
                                           list(run.points), order, JUDGED, everywhere)
            failures += more
        else:
            played = []
        for label, group in (("closed form", found), ("playback", played)):
            for error in group:
                log(f"  {label} {error}", flush=True)
                if error.share > 1:
                    misses.append(f"{label} {error}")
        misses += failures
    return misses
