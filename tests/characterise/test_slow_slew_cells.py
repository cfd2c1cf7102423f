# Grid cells of the last slew interval against the project's own deck

from dataclasses import dataclass

import pytest
from joblib import Parallel

from ivory_span import cli, kits
from ivory_span.characterise import grid, heldout, timing
from ivory_span.characterise.run import Usage
from ivory_span.characterise.setting import setting_of
from ivory_span.liberty.reader import read_library

from ..libraries import merged
from .test_default_arcs import ROOT, SPEC, cell_arcs

KIT = "sky130hd"

pytestmark = pytest.mark.ngspice


@dataclass(frozen=True)
class Case:
    corner: str
    cell: str
    related_pin: str
    groups: tuple[str, ...]      # the when of each group judged, "" for the default group
    table: str
    slew: float                  # ns
    load: float                  # pF

    @property
    def name(self) -> str:
        groups = " and ".join(group or "default" for group in self.groups)
        return f"{self.corner} {self.cell} {self.related_pin} {groups} {self.table} {self.slew:g} ns {self.load:g} pF"


# Each point was the centre of a grid cell of the fragments that make lib wrote at b9dcde3, in the
# last slew interval (3.38739 to 5 ns), where the library missed the bound by 1.05 to 1.54 times.
CASES = [
    Case("ss_100C_1v60", "sky130_fd_sc_hd__nand2_1", "A", ("",), "cell_fall", 4.193695, 0.00074189),
    Case("ss_100C_1v60", "sky130_fd_sc_hd__inv_1", "A", ("",), "cell_fall", 4.193695, 0.00127214),
    Case("ss_100C_1v60", "sky130_fd_sc_hd__inv_1", "A", ("",), "cell_fall", 4.193695, 0.00231685),
    Case("ss_100C_1v60", "sky130_fd_sc_hd__a21oi_2", "B1", ("!A1&A2",), "cell_fall", 4.193695, 0.00241698),
    Case("ss_100C_1v60", "sky130_fd_sc_hd__a21oi_2", "B1", ("!A1&!A2",), "cell_fall", 4.193695, 0.00241698),
    Case("ss_100C_1v60", "sky130_fd_sc_hd__a21oi_2", "B1", ("A1&!A2", ""), "cell_fall", 4.193695, 0.00241698),
    Case("ff_n40C_1v95", "sky130_fd_sc_hd__buf_8", "A", ("",), "cell_rise", 4.193695, 0.1865595),
]

# Cases that miss the bound stay listed here, with the error last measured
MISSES: dict[str, str] = {}


def params():
    return [pytest.param(case, id=case.name.replace(" ", "-"),
                         marks=[pytest.mark.xfail(strict=True, reason=MISSES[case.name])]
                         if case.name in MISSES else [])
            for case in CASES]


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """ngspice at every case's point, a deck a side state of each arc, in a fresh cache:
    {(corner, cell, related_pin): {when: tables at (slew, load)}}."""
    folder = tmp_path_factory.mktemp("cells")
    wanted: dict[tuple[str, str, str], list[tuple[float, float]]] = {}
    for case in CASES:
        points = wanted.setdefault((case.corner, case.cell, case.related_pin), [])
        if (case.slew, case.load) not in points:
            points.append((case.slew, case.load))

    # Build one deck a side state of every arc named
    jobs, owners = [], []
    for (corner_name, cell_name, related_pin), points in wanted.items():
        kit, corner = cli.kit_and_corner(SPEC, KIT, corner_name)
        setting = setting_of(kit, corner)
        cell = read_library(merged(KIT, corner_name)).cell(cell_name)
        facts = kits.cell_facts(setting.files, cell_name)
        arc = next(arc for arc in cell_arcs(cell) if arc.related_pin == related_pin)
        for state in arc.states:
            jobs.append(timing.DeckJob(setting, facts, arc, state, [timing.TimingPoint(*point) for point in points]))
            owners.append((corner_name, cell_name, related_pin, state.when, points))

    # Run them in one pool pass
    print(f"\nrunning {len(jobs)} decks of {len(CASES)} cases", flush=True)
    usage = Usage()
    with Parallel(n_jobs=2, backend="loky") as parallel:
        decks = timing.measure_jobs(parallel, jobs, folder / "cache", folder / "runs", usage)
    print(f"  ngspice {usage.cpu:.1f} CPU s, {usage.cached} decks from the cache", flush=True)
    assert usage.cached == 0

    found: dict = {}
    for (corner_name, cell_name, related_pin, when, points), measured in zip(owners, decks):
        for point, value in zip(points, measured):
            found.setdefault((corner_name, cell_name, related_pin), {}).setdefault(point, {})[when] = value.tables
    return found


def group_value(per_state: dict[str, dict[str, float]], when: str, table: str) -> float:
    """ngspice's value of one group's table: a state's own, or the greatest over the states
    for the default group, as the library writes it."""
    if when:
        return per_state[when][table]
    return max(tables[table] for tables in per_state.values())


@pytest.mark.parametrize("case", params())
def test_library_holds_the_bound_at_the_point(simulated, case):
    library = read_library(merged(KIT, case.corner))
    per_state = simulated[(case.corner, case.cell, case.related_pin)][(case.slew, case.load)]
    kit, corner = cli.kit_and_corner(SPEC, KIT, case.corner)
    units = setting_of(kit, corner).header
    absolute = units.to_time_unit(heldout.HELDOUT_PICOSECONDS * 1e-12)

    misses = []
    for when in case.groups:
        groups = [timing_group for pin in library.cell(case.cell).pins for timing_group in pin.timings
                  if timing_group.related_pin == case.related_pin and timing_group.when == when]
        if len(groups) != 1:
            misses.append(f"{when or 'default'}: {len(groups)} groups in the merged library, not one")
            continue
        table = groups[0].tables[case.table]
        interpolated = grid.bilinear(table.index_1, table.index_2, table.values, case.slew, case.load)
        value = group_value(per_state, when, case.table)
        error = interpolated - value
        ratio = abs(error) / max(abs(value) * heldout.HELDOUT_PERCENT / 100, absolute)
        print(f"\n{case.name}, {when or 'default'}: library {units.seconds(interpolated) * 1e12:.3f} ps, ngspice "
              f"{units.seconds(value) * 1e12:.3f} ps, {ratio:.2f} of the bound")
        if ratio > 1:
            misses.append(f"{when or 'default'}: library {units.seconds(interpolated) * 1e12:.3f} ps against ngspice "
                          f"{units.seconds(value) * 1e12:.3f} ps, {ratio:.2f} of the bound")
    assert not misses, "; ".join(misses)


# The held-out set against the grid that missed

CAPPED = ROOT / "tests" / "cases" / "slow_slew" / "sky130_fd_sc_hd__inv_1.ss_100C_1v60.lib"


def test_heldout_points_find_the_miss_of_the_capped_grid(tmp_path):
    kit, corner = cli.kit_and_corner(SPEC, KIT, "ss_100C_1v60")
    setting = setting_of(kit, corner)
    cell = read_library(CAPPED).cell("sky130_fd_sc_hd__inv_1")
    arc = next(arc for arc in cell_arcs(cell) if arc.related_pin == "A")
    groups = [group for group in cell.pin("Y").timings if group.related_pin == "A"]
    assert len(groups) == 1 and len(arc.states) == 1
    tables = {f"default/{name}": (table.index_1, table.index_2, table.values)
              for name, table in groups[0].tables.items()}
    index_1, index_2 = groups[0].tables["cell_fall"].index_1, groups[0].tables["cell_fall"].index_2
    assert (len(index_1), len(index_2)) == (13, 13)

    # Simulate every held-out point of that grid in a fresh cache
    points = heldout.heldout_points(index_1, index_2)
    print(f"\nrunning {len(points)} held-out points of {CAPPED.name}", flush=True)
    outcome = timing.measure(setting, kits.cell_facts(setting.files, cell.name), arc, arc.states[0],
                             [timing.TimingPoint(*point) for point in points], None, tmp_path / "cache",
                             tmp_path / "runs")
    assert not outcome.cached
    simulated = {point: {f"default/{name}": value for name, value in measured.tables.items()}
                 for point, measured in zip(points, outcome.value.points)}
    errors = heldout.compare(tables, simulated)

    # The six spread points pass it, and a point of the last slew interval does not
    absolute = setting.header.to_time_unit(heldout.HELDOUT_PICOSECONDS * 1e-12)
    spread = heldout.worst([error for error in errors if error.point in points[:heldout.COUNT]],
                           heldout.HELDOUT_PERCENT, absolute)
    found = heldout.worst(errors, heldout.HELDOUT_PERCENT, absolute)
    for name, error in (("six spread points", spread), ("every point", found)):
        print(f"  {name}: worst {error.ratio(heldout.HELDOUT_PERCENT, absolute):.2f} of the bound in {error.table} "
              f"at {error.point[0]:.6g} ns, {error.point[1]:.6g} pF")
    assert heldout.passes(spread, heldout.HELDOUT_PERCENT, absolute)
    assert not heldout.passes(found, heldout.HELDOUT_PERCENT, absolute)
    assert grid.bracket(index_1, found.point[0]) == len(index_1) - 2
