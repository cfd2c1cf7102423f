# What a table point costs

import math
import shutil
import statistics
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from .. import kits
from ..liberty import model
from ..liberty.header import read_grids
from ..liberty.reader import read_library
from ..spec import Corner, Kit
from ..spice import cache, ngspice
from . import grid, logic, timing
from .arc import MAX_POINTS
from .run import Usage, characterise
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


@dataclass(frozen=True)
class ModeCost:
    """What characterising the cells cost in one mode, from an empty cache."""
    decks: int
    points: int
    transients: int
    cpu: float               # ngspice CPU s
    table_points: int
    wall: float              # s

    @property
    def per_point(self) -> float:
        return self.cpu / self.table_points


def mode_cost(mode: str, usage: Usage, wall: float) -> ModeCost:
    """Fails where a run came from the cache or a figure is missing, since the cost is then not the mode's."""
    if usage.decks < 1:
        raise SpeedError(f"{mode}: no ngspice run was made")
    if usage.cached:
        raise SpeedError(f"{mode}: {usage.cached} of {usage.decks} decks came from the cache")
    if usage.table_points < 1:
        raise SpeedError(f"{mode}: no table point was written")
    if not (math.isfinite(usage.cpu) and usage.cpu > 0):
        raise SpeedError(f"{mode}: the ngspice runs took {usage.cpu:g} CPU s")
    return ModeCost(usage.decks, usage.points, usage.transients, usage.cpu, usage.table_points, wall)


def cost_ratio(batched: ModeCost, single: ModeCost) -> float:
    """CPU s a table point with one process a point, over the batched figure."""
    return single.per_point / batched.per_point


@dataclass(frozen=True)
class TableDifference:
    """The two modes' timing tables, entry by entry where both grids hold the point."""
    tables: int
    entries: int
    relative: float          # largest |a - b| / max(|a|, |b|)
    where: str               # the entry of the largest relative difference
    absolute: float          # largest |a - b|, in the library's time unit
    regridded: list[str]     # tables whose grids differ


def relative_difference(first: float, second: float) -> float:
    scale = max(abs(first), abs(second))
    return abs(first - second) / scale if scale else 0.0


def timings_of(cell: model.Cell, mode: str) -> dict[tuple[str, str, str], model.Timing]:
    found = {}
    for pin in cell.pins:
        for group in pin.timings:
            key = (pin.name, group.related_pin, group.when)
            if key in found:
                raise SpeedError(f"{mode}: {cell.name} has two timing groups {group.related_pin}->{pin.name} "
                                 f"{group.when or 'default'}")
            found[key] = group
    return found


def table_difference(batched: list[model.Cell], single: list[model.Cell]) -> TableDifference:
    """Compares every timing table of the cells of both modes, which must hold the same groups."""
    names = [cell.name for cell in batched]
    if names != [cell.name for cell in single]:
        raise SpeedError(f"the modes wrote cells {names} and {[cell.name for cell in single]}")
    tables = entries = 0
    relative, where, absolute, regridded = 0.0, "", 0.0, []
    for batched_cell, single_cell in zip(batched, single):
        batched_groups = timings_of(batched_cell, "batched")
        single_groups = timings_of(single_cell, "one process a point")
        if set(batched_groups) != set(single_groups):
            raise SpeedError(f"{batched_cell.name}: the modes wrote different timing groups "
                             f"({sorted(set(batched_groups) ^ set(single_groups))})")
        for key, group in batched_groups.items():
            output, related_pin, when = key
            for name in model.TIMING_TABLES:
                first, second = group.tables[name], single_groups[key].tables[name]
                label = f"{batched_cell.name} {related_pin}->{output} {when or 'default'} {name}"
                tables += 1
                if (first.index_1, first.index_2) != (second.index_1, second.index_2):
                    regridded.append(label)

                # Compare the entries at points of both grids
                rows = [(i, second.index_1.index(x)) for i, x in enumerate(first.index_1) if x in second.index_1]
                columns = [(j, second.index_2.index(y)) for j, y in enumerate(first.index_2) if y in second.index_2]
                for i, k in rows:
                    for j, m in columns:
                        value, other = first.values[i][j], second.values[k][m]
                        if not (math.isfinite(value) and math.isfinite(other)):
                            raise SpeedError(f"{label} at {first.index_1[i]:g}, {first.index_2[j]:g}: "
                                             f"{value:g} and {other:g}")
                        entries += 1
                        absolute = max(absolute, abs(value - other))
                        if not where or relative_difference(value, other) > relative:
                            relative = relative_difference(value, other)
                            where = (f"{label} at {first.index_1[i]:g}, {first.index_2[j]:g}, {value:g} batched "
                                     f"and {other:g} one process a point")
    if not entries:
        raise SpeedError(f"no table entry of {', '.join(names) or 'any cell'} lies on both modes' grids")
    return TableDifference(tables, entries, relative, where, absolute, regridded)


def written_cells(mode: str, names: list[str], paths: list[Path]) -> tuple[str, list[model.Cell]]:
    """The time unit of the fragments and the cell of each."""
    units, cells = set(), []
    for name, path in zip(names, paths, strict=True):
        library = read_library(path)
        found = [cell for cell in library.cells if cell.name == name]
        if len(found) != 1:
            raise SpeedError(f"{mode}: {path} holds {len(found)} cells named {name}, not one")
        units.add(library.time_unit)
        cells.append(found[0])
    if len(units) != 1:
        raise SpeedError(f"{mode}: the fragments have the time units {sorted(units)}")
    return units.pop(), cells


@dataclass(frozen=True)
class Comparison:
    batched: ModeCost
    single: ModeCost
    difference: TableDifference
    time_unit: str
    identical: int           # fragments equal byte for byte
    folder: Path             # the fragments of both modes

    @property
    def ratio(self) -> float:
        return cost_ratio(self.batched, self.single)


MODES = (("batched", False), ("one process a point", True))


def compare_modes(kit: Kit, corner: Corner, names: list[str], workers: int, base: Path) -> Comparison:
    """Characterises the cells batched and then one ngspice process a point, each from an
    empty cache of its own in a new folder under base, on the same number of workers."""
    # Read the kit's facts of every cell before any folder is made
    setting = setting_of(kit, corner)
    for name in names:
        kits.cell_facts(setting.files, name)

    base.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="batching-", dir=base))
    costs, written, paths = [], [], []
    for mode, one_process_a_point in MODES:
        place = folder / mode.replace(" ", "-")
        print(f"{mode}: characterising into {place}", flush=True)
        usage = Usage()
        began = time.monotonic()
        fragments = characterise(kit, corner, names, place / "lib", workers,
                                 one_process_a_point=one_process_a_point, cache_folder=place / "cache", usage=usage)
        costs.append(mode_cost(mode, usage, time.monotonic() - began))
        written.append(written_cells(mode, names, fragments))
        paths.append(fragments)

        # Drop the cache, which was there only to start empty
        shutil.rmtree(place / "cache")

    # Compare the tables of the two modes
    (batched_unit, batched_cells), (single_unit, single_cells) = written
    if batched_unit != single_unit:
        raise SpeedError(f"the modes wrote the time units {batched_unit} and {single_unit}")
    identical = sum(first.read_bytes() == second.read_bytes() for first, second in zip(*paths, strict=True))
    return Comparison(costs[0], costs[1], table_difference(batched_cells, single_cells), batched_unit, identical,
                      folder)
