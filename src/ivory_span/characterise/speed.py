# What a table point costs: the share of ngspice CPU spent in transient analysis

import statistics
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import kits
from ..liberty.header import read_grids
from ..spec import Corner, Kit
from ..spice import cache, ngspice
from . import grid, logic, timing
from .arc import MAX_POINTS
from .setting import setting_of
from .states import run_states


class SpeedError(ValueError):
    pass


def median(values: list[float]) -> float:
    if not values:
        raise SpeedError("no run to take a median of")
    return statistics.median(values)


@dataclass(frozen=True)
class Share:
    """A deck of N points against the same points twice in one deck. The second
    pass costs transients only, so their difference is the transient CPU of N points."""
    points: int
    transients: int          # transient analyses of the deck of N points
    single: float            # median CPU s of the deck of N points
    double: float            # median CPU s of the deck of 2N points

    @property
    def transient(self) -> float:
        return self.double - self.single

    @property
    def share(self) -> float:
        return self.transient / self.single

    @property
    def per_transient(self) -> float:
        return self.transient / self.transients

    @property
    def load(self) -> float:
        return self.single - self.transient


def transient_share(points: int, transients: tuple[int, int], single: list[float], double: list[float]) -> Share:
    """transients: the analyses of the N and of the 2N deck; single and double: CPU s of each run."""
    if transients[1] != 2 * transients[0]:
        raise SpeedError(f"the deck of {2 * points} points ran {transients[1]} transients, "
                         f"not twice the {transients[0]} of the deck of {points}")
    found = Share(points, transients[0], median(single), median(double))
    if not 0 < found.single < found.double:
        raise SpeedError(f"the deck of {2 * points} points took {found.double:g} CPU s, "
                         f"not more than the {found.single:g} of the deck of {points}")
    if found.double > 2 * found.single:
        raise SpeedError(f"the deck of {2 * points} points took {found.double:g} CPU s, "
                         f"more than twice the {found.single:g} of the deck of {points}")
    return found


def first_round(kit: Kit, corner: Corner, cell: str, repeats: int, runs: Path) -> tuple[str, Share, list, list]:
    """Runs the first refinement round of one side state of the cell's first arc, alone
    and twice over, each deck repeats times without the cache, one run at a time."""
    setting = setting_of(kit, corner)
    facts = kits.cell_facts(setting.files, cell)
    found = run_states(setting, facts, cache.default_cache(), runs).value
    output = facts.outputs[0]
    arc = logic.arcs(list(facts.inputs), output, found.tables[output], cell)[0]
    state = arc.states[0]
    start = read_grids(corner.header, cell)[(output, arc.related_pin)]
    wanted = grid.Refiner(start.index_1, start.index_2, max_points=MAX_POINTS).wanted()
    points = [timing.TimingPoint(slew, load) for slew, load in wanted]
    ordered = [points[index] for index in timing.deck_order(points)]
    doubled = [point for point in ordered for _ in range(2)]
    label = setting.label(cell, f"{arc.related_pin}->{output} {state.when or 'no side input'}")
    transients, cpus = [], []
    for deck_points in (ordered, doubled):
        deck = timing.timing_deck(setting, facts, arc, state, deck_points)
        times, counts = [], set()
        for _ in range(repeats):
            runs.mkdir(parents=True, exist_ok=True)
            folder = Path(tempfile.mkdtemp(prefix="speed-", dir=runs))
            ran = ngspice.run(deck, folder, setting.files.spiceinit_text(), setting.files.env(), label,
                              ngspice.watchdog(len(deck_points)))
            counts.add(timing.read_points(ran.output, len(deck_points), state, setting, label).attempts)
            times.append(ran.cpu)
        if len(counts) != 1:
            raise SpeedError(f"{label}: repeated runs of one deck ran {sorted(counts)} transients")
        transients.append(counts.pop())
        cpus.append(times)
    return label, transient_share(len(points), tuple(transients), cpus[0], cpus[1]), cpus[0], cpus[1]
