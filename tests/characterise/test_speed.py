# What a table point costs

from pathlib import Path

import pytest
from joblib import Parallel

from ivory_span import cli, kits
from ivory_span.characterise import speed, timing
from ivory_span.characterise.arc import ArcRefinement, DeckRequest
from ivory_span.characterise.logic import SideState
from ivory_span.characterise.run import Usage, refine_arcs, run_requests, split_request
from ivory_span.characterise.setting import Setting
from ivory_span.characterise.speed import (ModeCost, SpeedError, cost_ratio, median, mode_cost, relative_difference,
                                           table_difference, transient_share, written_cells)
from ivory_span.characterise.timing import Measured, TimingPoint
from ivory_span.liberty import model
from ivory_span.liberty.header import TableGrid, read_header
from ivory_span.liberty.reader import LibertyError
from ivory_span.spice.cache import Outcome

from .test_arc import a21oi_b1_arc
from .test_runs import inverter_points
from .test_timing import CASES, VDD

ROOT = Path(__file__).resolve().parents[2]
FRAGMENTS = ROOT / "lib/ihp-sg13g2/typ_1p20V_25C/cells"


def test_share_by_hand():
    # 133 transients: 15 CPU s alone and 25 twice, so 10 s of transients, 2/3 of the deck
    found = transient_share(133, (133, 266), [15.0], [25.0])
    assert found.transient == pytest.approx(10.0)
    assert found.share == pytest.approx(2 / 3)
    assert found.load == pytest.approx(5.0)
    assert found.per_transient == pytest.approx(10.0 / 133)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_median_of_unequal_runs_in_any_order(values):
    assert median(values) == 2.0


def test_share_of_medians():
    found = transient_share(10, (10, 20), [9.0, 10.0, 30.0], [16.0, 15.0, 2.0])
    assert (found.single, found.double) == (10.0, 15.0)


@pytest.mark.parametrize("single, double, transients, message", [
    ([10.0], [10.0], (10, 20), "not more than"),                 # no transient cost at all
    ([10.0], [9.99], (10, 20), "not more than"),
    ([10.0], [20.01], (10, 20), "more than twice"),              # just past the limit
    ([10.0], [15.0], (10, 21), "ran 21 transients, not twice"),  # a retry in one deck only
    ([], [15.0], (10, 20), "no run"),
])
def test_share_faults(single, double, transients, message):
    with pytest.raises(SpeedError, match=message):
        transient_share(10, transients, single, double)


def test_share_at_the_limit():
    assert transient_share(10, (10, 20), [10.0], [20.0]).share == pytest.approx(1.0)


# One ngspice process a point against batched decks

def a21oi_refinement(setting):
    facts, arc = a21oi_b1_arc()
    return ArcRefinement(setting, facts, arc, TableGrid((10.0, 100.0), (1.0, 8.0)))


@pytest.fixture(scope="module")
def setting():
    return Setting(kits.kit_files("ihp-sg13g2"), "typ", "tt", 25.0, VDD, read_header(CASES / "derate.lib"))


def test_split_request_keeps_order_state_and_seed():
    state = SideState((("A1", 1), ("A2", 0)), "negative_unate")
    seed = timing.Seed(8e-15, 5e-10)
    points = [TimingPoint(100.0, 1.0), TimingPoint(10.0, 8.0), TimingPoint(55.0, 4.5)]
    parts = split_request(DeckRequest(state, points, seed))
    assert [part.points for part in parts] == [[point] for point in points]
    assert all(part.state == state and part.seed == seed for part in parts)
    assert split_request(DeckRequest(state, points[:1], None)) == [DeckRequest(state, points[:1], None)]


def curved(state_number: int, point: TimingPoint) -> Measured:
    """A delay that bends in load, different in each side state, so refinement takes several rounds."""
    delay = (1.0 + state_number) * point.slew + 40.0 * point.load ** 2 / (1.0 + state_number)
    tables = {"cell_rise": delay, "cell_fall": 0.5 * delay, "rise_transition": 1.0 + point.load,
              "fall_transition": 2.0 + state_number, "rise_power": 0.004, "fall_power": -0.001}
    return Measured(tables, 2.0, 2.1, 2e-9, 1e-10 * (1.0 + point.load))


def fake_measure(calls):
    def measure(setting, cell, arc, state, points, seed=None, cache_folder=None, runs=None):
        calls.append((state, list(points), seed))
        number = arc.states.index(state)
        found = [curved(number, point) for point in points]
        return Outcome(timing.Deck(found, len(points) + 1), 3.0 + 0.5 * len(points))
    return measure


def test_one_process_a_point_refines_like_the_batched_decks(setting, monkeypatch, tmp_path):
    results, usages, calls = [], [], []
    for one_process_a_point in (False, True):
        made = []
        monkeypatch.setattr(timing, "measure", fake_measure(made))
        usage = Usage()
        refinement = a21oi_refinement(setting)
        results.append(refine_arcs(setting, [refinement], 1, tmp_path, tmp_path, usage, one_process_a_point))
        usages.append(usage)
        calls.append(made)
    batched, single = calls
    print(f"\n{len(batched)} batched decks, {len(single)} decks of one point, {results[0][0].rounds} rounds")
    assert results[0] == results[1]
    assert results[0][0].rounds > 1
    assert all(len(points) == 1 for _, points, _ in single)
    assert [(state, point, seed) for state, points, seed in batched for point in points] == \
        [(state, points[0], seed) for state, points, seed in single]
    assert any(seed is not None for _, _, seed in single)
    assert (usages[0].decks, usages[1].decks) == (len(batched), len(single))
    assert usages[0].points == usages[1].points == len(single)
    assert usages[1].transients == 2 * len(single)


def cost(cpu: float, table_points: int) -> ModeCost:
    return ModeCost(decks=1, points=1, transients=1, cpu=cpu, table_points=table_points, wall=1.0)


def test_ratio_is_one_process_a_point_over_batched():
    # 0.2 CPU s a table point batched, 1.25 one process a point
    batched, single = cost(20.0, 100), cost(150.0, 120)
    assert batched.per_point == pytest.approx(0.2)
    assert single.per_point == pytest.approx(1.25)
    assert cost_ratio(batched, single) == pytest.approx(6.25)
    assert cost_ratio(single, batched) == pytest.approx(0.16)


@pytest.mark.parametrize("usage, message", [
    (Usage(decks=0, cpu=9.0, table_points=12), "no ngspice run"),
    (Usage(decks=3, cached=1, cpu=9.0, table_points=12), "1 of 3 decks came from the cache"),
    (Usage(decks=3, cpu=9.0, table_points=0), "no table point"),
    (Usage(decks=3, cpu=0.0, table_points=12), "took 0 CPU s"),
    (Usage(decks=3, cpu=float("nan"), table_points=12), "took nan CPU s"),
    (Usage(decks=3, cpu=float("inf"), table_points=12), "took inf CPU s"),
])
def test_mode_cost_faults(usage, message):
    with pytest.raises(SpeedError, match=message):
        mode_cost("batched", usage, 1.0)


def test_mode_cost_of_one_table_point():
    found = mode_cost("batched", Usage(decks=1, points=3, transients=4, cpu=0.5, table_points=1), 2.0)
    assert (found.decks, found.points, found.transients, found.per_point, found.wall) == (1, 3, 4, 0.5, 2.0)


def inverter(rise: list[list[float]], index_1=(10.0, 100.0), index_2=(1.0, 8.0), when: str = "") -> model.Cell:
    # The other tables are equal wherever both grids hold a point
    fall = [[2.0, 3.0], [4.0, 5.0]] if len(index_1) == 2 else [[2.0, 2.5, 3.0], [3.0, 3.5, 4.0], [4.0, 4.5, 5.0]]
    tables = {name: model.Table("delay_template", list(index_1), list(index_2), fall) for name in model.TIMING_TABLES}
    tables["cell_rise"] = model.Table("delay_template", list(index_1), list(index_2), rise)
    pin = model.Pin("Y", "output", "VDD", "VSS", timings=[model.Timing("A", "negative_unate", tables, when=when)])
    return model.Cell("sg13g2_inv_1", 7.0, 1.0, pins=[pin])


@pytest.mark.parametrize("swapped", [False, True])
@pytest.mark.parametrize("rise, other, where", [
    ([[10.0, 100.0], [50.0, 60.0]], [[10.2, 100.5], [50.0, 60.0]], "at 10, 1,"),
    ([[100.0, 10.0], [50.0, 60.0]], [[100.5, 10.2], [50.0, 60.0]], "at 10, 8,"),
])
def test_table_difference_picks_the_largest_in_either_order(swapped, rise, other, where):
    # 2% at the small entry, 0.5% but 0.5 absolute at the large one
    batched, single = inverter(rise), inverter(other)
    if swapped:
        batched, single = single, batched
    found = table_difference([batched], [single])
    print(f"\nlargest {100 * found.relative:.3f}% {found.where}")
    assert (found.tables, found.entries, found.regridded) == (4, 16, [])
    assert found.relative == pytest.approx(0.2 / 10.2)
    assert found.absolute == pytest.approx(0.5)
    assert f"sg13g2_inv_1 A->Y default cell_rise {where}" in found.where


def test_table_difference_names_other_grids_and_compares_the_shared_points():
    batched = inverter([[10.0, 100.0], [50.0, 60.0]])
    single = inverter([[10.0, 11.0, 100.0], [30.0, 31.0, 40.0], [50.0, 51.0, 61.2]], index_1=(10.0, 55.0, 100.0),
                      index_2=(1.0, 4.5, 8.0))
    found = table_difference([batched], [single])
    assert found.regridded == [f"sg13g2_inv_1 A->Y default {name}" for name in model.TIMING_TABLES]
    assert found.entries == 16
    assert found.relative == pytest.approx(1.2 / 61.2)


def test_relative_difference_of_zero_and_of_opposite_signs():
    assert relative_difference(0.0, 0.0) == 0.0
    assert relative_difference(-1.0, 1.0) == 2.0


@pytest.mark.parametrize("single, message", [
    ([], "wrote cells"),
    ([inverter([[10.0, 100.0], [50.0, 60.0]], when="B")], "different timing groups"),
    ([inverter([[10.0], [50.0]], index_2=(2.0,))], "no table entry"),
    ([inverter([[10.0, 100.0], [float("nan"), 60.0]])], "cell_rise at 100, 1: 50 and nan"),
    ([inverter([[10.0, float("inf")], [50.0, 60.0]])], "cell_rise at 10, 8: 100 and inf"),
])
def test_table_difference_faults(single, message):
    with pytest.raises(SpeedError, match=message):
        table_difference([inverter([[10.0, 100.0], [50.0, 60.0]])], single)


# Fragments that a mode wrote

def test_written_cells_reads_the_time_unit_and_each_cell():
    names = ["sg13g2_inv_1", "sg13g2_nand2_1"]
    unit, cells = written_cells("batched", names, [FRAGMENTS / f"{name}.lib" for name in names])
    assert unit == "1ns"
    assert [cell.name for cell in cells] == names


def copied(tmp_path: Path, name: str, old: str = "", new: str = "", keep: float = 1.0) -> Path:
    text = (FRAGMENTS / f"{name}.lib").read_text()
    assert old in text
    text = text.replace(old, new, 1)[:int(keep * len(text))]
    path = tmp_path / f"{name}.lib"
    path.write_text(text)
    return path


def test_written_cells_fails_on_another_cell(tmp_path):
    path = copied(tmp_path, "sg13g2_inv_1")
    with pytest.raises(SpeedError, match="holds 0 cells named sg13g2_nand2_1"):
        written_cells("batched", ["sg13g2_nand2_1"], [path])


def test_written_cells_fails_on_two_time_units(tmp_path):
    first = copied(tmp_path, "sg13g2_inv_1")
    second = copied(tmp_path, "sg13g2_nand2_1", 'time_unit : "1ns"', 'time_unit : "1ps"')
    with pytest.raises(SpeedError, match="time units"):
        written_cells("batched", ["sg13g2_inv_1", "sg13g2_nand2_1"], [first, second])


@pytest.mark.parametrize("keep", [0.5, 0.999])
def test_written_cells_fails_on_a_cut_fragment(tmp_path, keep):
    path = copied(tmp_path, "sg13g2_inv_1", keep=keep)
    with pytest.raises(LibertyError):
        written_cells("batched", ["sg13g2_inv_1"], [path])


def test_written_cells_fails_on_a_missing_fragment(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        written_cells("batched", ["sg13g2_inv_1"], [tmp_path / "sg13g2_inv_1.lib"])


@pytest.mark.ngspice
def test_one_process_a_point_runs_the_same_points_in_ngspice(tmp_path):
    setting, facts, arc = inverter_points("ihp-sg13g2")
    start = TableGrid((0.0186, 0.3294), (0.001, 0.039))
    found, usages = [], []
    with Parallel(n_jobs=2, backend="loky") as parallel:
        for one_process_a_point in (False, True):
            refinement = ArcRefinement(setting, facts, arc, start)
            requests = [(refinement, request) for request in refinement.requests()]
            usage = Usage()
            decks = run_requests(parallel, setting, requests, tmp_path / f"cache-{one_process_a_point}",
                                 tmp_path / "runs", usage, one_process_a_point)
            found.append(decks[refinement])
            usages.append(usage)
    (batched,), (single,) = found
    worst = max(relative_difference(first.tables[name], second.tables[name])
                for first, second in zip(batched, single, strict=True) for name in model.TIMING_TABLES)
    print(f"\n{len(batched)} points, {usages[0].decks} and {usages[1].decks} decks, "
          f"{usages[0].cpu:.2f} and {usages[1].cpu:.2f} CPU s, largest difference {100 * worst:.3f}%")
    assert (usages[0].decks, usages[1].decks) == (1, len(batched))
    assert usages[0].points == usages[1].points == len(batched) == 9     # 4 grid points, 4 midpoints, 1 centre
    assert usages[0].cached == usages[1].cached == 0

    # Allow 0.5%, because a point alone starts from a window of its own and ngspice steps differently
    assert worst < 0.005


def test_compare_modes_reads_every_cell_before_making_a_folder(tmp_path, monkeypatch):
    def refuse(files, name):
        raise kits.KitError(f"{name}: no subcircuit in the kit's netlist")

    kit, corner = cli.kit_and_corner(str(ROOT / "spec" / "ivory.toml"), "ihp-sg13g2", "typ_1p20V_25C")
    monkeypatch.setattr(kits, "cell_facts", refuse)
    with pytest.raises(kits.KitError, match="sg13g2_inv_1: no subcircuit"):
        speed.compare_modes(kit, corner, ["sg13g2_inv_1"], 2, tmp_path / "batching")
    assert not (tmp_path / "batching").exists()
