# Reduced-supply limits: slew end, max_capacitance search and closure check

import math

import pytest

from ivory_span import kits
from ivory_span.characterise import limits, reduced
from ivory_span.characterise.limits import (AIM_SHARE, HIGHEST_SHARE, LOWEST_SHARE, CapacitanceSearch, LimitError,
                                            Slowdown)
from ivory_span.liberty import model
from ivory_span.liberty.header import TableGrid, read_grids

SKY130 = kits.kit_files("sky130hd").liberty_folder
LOADS = [0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284]


def slowdown(cell, nominal, reduced_value, table="rise_transition"):
    return Slowdown(cell, "A", "Y", table, nominal, reduced_value)


# Axes

def test_stretched_axes_are_the_kits_own_at_its_lowest_supply():
    tt = read_grids(SKY130 / "sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__inv_1")[("Y", "A")]
    low = read_grids(SKY130 / "sky130_fd_sc_hd__ss_n40C_1v28.lib", "sky130_fd_sc_hd__inv_1")[("Y", "A")]
    slews = limits.stretched(tt.index_1, low.index_1[-1])
    loads = limits.stretched(tt.index_2, low.index_2[-1])
    print(f"\nstretched slews {slews}\nkit at 1.28 V   {list(low.index_1)}")
    print(f"stretched loads {loads}\nkit at 1.28 V   {list(low.index_2)}")
    # both kit axes and ours hold six or seven digits
    assert slews == pytest.approx(low.index_1, rel=1e-5)
    assert loads == pytest.approx(low.index_2, rel=1e-5)


def test_stretched_axis_keeps_first_point_and_count():
    axis = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    found = limits.stretched(axis, 5.23)
    assert found[0] == 0.0186 and found[-1] == 5.23 and len(found) == len(axis)
    assert all(later > earlier for earlier, later in zip(found, found[1:]))

    # every point keeps its place on a log scale
    for old, new in zip(axis[1:-1], found[1:-1]):
        assert math.log(new / 0.0186) / math.log(5.23 / 0.0186) == pytest.approx(
            math.log(old / 0.0186) / math.log(2.5074 / 0.0186), rel=1e-5)


@pytest.mark.parametrize("axis, end, message", [
    ([0.01], 1.0, "two points"),
    ([0.01, 0.005, 1.5], 2.0, "ascending"),
    ([0.0, 0.5, 1.5], 2.0, "ascending"),
    ([0.01, 0.1, 1.5], 0.01, "at or below"),
    ([0.01, 0.1, 1.5], 0.005, "at or below"),
])
def test_stretched_rejects_a_bad_axis(axis, end, message):
    with pytest.raises(LimitError, match=message):
        limits.stretched(axis, end)


def test_start_grid_keeps_a_nominal_load_axis():
    kit = TableGrid((0.01, 0.1, 1.5), (0.0005, 0.01, 0.181284))
    kept = reduced.start_grid(kit, 6.0, 0.181284)
    assert kept.index_2 == kit.index_2 and kept.index_1 == (0.01, 0.189091, 6.0)
    lowered = reduced.start_grid(kit, 6.0, 0.1)
    assert lowered.index_2[0] == 0.0005 and lowered.index_2[-1] == 0.1


# Slew end

@pytest.mark.parametrize("order", [1, -1])
def test_greatest_slowdown_takes_the_greatest_ratio_in_either_order(order):
    found = [slowdown("inv_1", 1.0, 4.33), slowdown("nand2_1", 2.0, 9.0, "fall_transition"),
             slowdown("buf_8", 3.0, 12.0)][::order]
    worst = limits.greatest_slowdown(found)
    assert (worst.cell, worst.table, worst.ratio) == ("nand2_1", "fall_transition", 4.5)


def test_greatest_slowdown_keeps_the_first_of_equal_ratios():
    assert limits.greatest_slowdown([slowdown("a", 1.0, 3.0), slowdown("b", 2.0, 6.0)]).cell == "a"


@pytest.mark.parametrize("found, message", [
    ([], "no transition"),
    ([slowdown("a", 0.0, 3.0)], "not both positive"),
    ([slowdown("a", 1.0, -3.0)], "not both positive"),
    ([slowdown("a", 1.0, math.nan)], "not both positive"),
])
def test_greatest_slowdown_rejects_missing_or_garbled_values(found, message):
    with pytest.raises(LimitError, match=message):
        limits.greatest_slowdown(found)


def test_slew_end_by_hand():
    # 1.5 ns times 6.49094 / 1.50023 is 6.489944 ns, written to six digits
    assert limits.slew_end(1.5, slowdown("inv_1", 1.50023, 6.49094)) == 6.48994
    with pytest.raises(LimitError, match="not positive"):
        limits.slew_end(0.0, slowdown("inv_1", 1.0, 2.0))


# max_capacitance search

def run_search(transition, end=6.0, loads=LOADS):
    search = CapacitanceSearch("test pin", loads, end)
    while not search.done:
        wanted = search.wanted()
        search.take({load: transition(load) for load in wanted})
    print(f"  max_capacitance {search.result:.6g} after {search.taken} rounds, "
          f"greatest transition {transition(search.result):.6g} against S {end:g}")
    return search


def line(offset, slope):
    return lambda load: offset + slope * load


@pytest.mark.parametrize("order", [1, -1])
def test_search_takes_the_smaller_crossing_of_two_transition_tables(order):
    # rise reaches S = 6 ns at 0.1983 pF, fall at 0.1317 pF
    tables = [line(0.05, 30.0), line(0.075, 45.0)][::order]
    search = run_search(lambda load: limits.greatest_value([{"rise_transition": tables[0](load),
                                                              "fall_transition": tables[1](load)}]))
    assert LOWEST_SHARE * 6.0 <= max(table(search.result) for table in tables) <= HIGHEST_SHARE * 6.0
    assert search.result == pytest.approx((AIM_SHARE * 6.0 - 0.075) / 45.0, rel=2e-3)
    assert search.result < 0.1317


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_value_over_tables_and_states_in_either_order(order):
    measured = [{"rise_transition": 2.0, "fall_transition": 5.0}, {"rise_transition": 7.0, "fall_transition": 1.0}]
    assert limits.greatest_value(measured[::order]) == 7.0
    with pytest.raises(LimitError, match="no transition"):
        limits.greatest_value([])
    with pytest.raises(LimitError, match="no fall_transition"):
        limits.greatest_value([{"rise_transition": 2.0}])


def test_search_keeps_the_nominal_load_just_inside():
    # the greatest transition at the nominal load is exactly HIGHEST_SHARE of S
    slope = (HIGHEST_SHARE * 6.0 - 0.05) / LOADS[-1]
    search = run_search(line(0.05, slope))
    assert search.result == LOADS[-1] and search.taken == 1


def test_search_lowers_the_nominal_load_just_past():
    slope = (HIGHEST_SHARE * 6.0 * (1 + 1e-6) - 0.05) / LOADS[-1]
    search = run_search(line(0.05, slope))
    assert search.result < LOADS[-1]
    assert LOWEST_SHARE * 6.0 <= 0.05 + slope * search.result <= HIGHEST_SHARE * 6.0


def test_search_curved_transition_lands_in_the_band():
    curve = lambda load: 0.3 * math.sqrt(load) + 60.0 * load + 150.0 * load * load
    search = run_search(curve)
    assert LOWEST_SHARE * 6.0 <= curve(search.result) <= HIGHEST_SHARE * 6.0
    assert search.taken <= 6


def test_search_fails_where_even_the_least_load_is_past():
    with pytest.raises(LimitError, match="at the least load"):
        run_search(line(HIGHEST_SHARE * 6.0 * 1.001, 1.0))


def test_search_fails_after_its_rounds():
    # a step from 5 to 7 ns between two loads closer than the search can tell apart
    with pytest.raises(LimitError, match="after 12 rounds|holds no other load"):
        run_search(lambda load: 5.0 if load < 0.1 else 7.0)


@pytest.mark.parametrize("value, message", [(math.nan, "transition nan"), (-1.0, "transition -1"),
                                            (None, "no transition")])
def test_search_rejects_a_missing_or_garbled_transition(value, message):
    search = CapacitanceSearch("test pin", LOADS, 6.0)
    values = {load: 1.0 for load in LOADS}
    if value is None:
        del values[LOADS[3]]
    else:
        values[LOADS[3]] = value
    with pytest.raises(LimitError, match=message):
        search.take(values)


# Closure check

def transition_table(values, slews=(0.01, 0.5, 6.0), loads=(0.0005, 0.01, 0.1)):
    return model.Table("delay_template_3x3", list(slews), list(loads), values)


def library(rise, fall=None, max_capacitance=0.1, max_transition=6.0, when=""):
    fall = fall or [[0.1, 0.2, 0.3], [0.2, 0.3, 0.4], [0.3, 0.4, 0.5]]
    plain = [[0.01, 0.02, 0.03], [0.02, 0.03, 0.04], [0.03, 0.04, 0.05]]
    tables = {"cell_rise": transition_table(plain), "cell_fall": transition_table(plain),
              "rise_transition": transition_table(rise), "fall_transition": transition_table(fall)}
    cell = model.Cell("inv_1", 1.0, 0.0)
    cell.pins = [model.Pin("A", "input", "VPWR", "VGND", max_transition=max_transition),
                 model.Pin("Y", "output", "VPWR", "VGND", function="!A", max_capacitance=max_capacitance,
                           timings=[model.Timing("A", "negative_unate", tables, when=when)])]
    found = model.Library("test", "1ns", "1V", "1mA", "1nW", "1kohm", (1.0, "pf"), {}, 1.0, 1.0, 25.0, 1.2,
                          model.OperatingConditions("test", 1.0, 25.0, 1.2), [])
    found.cells = [cell]
    return found


def rise(corner):
    return [[0.1, 0.5, 1.0], [0.4, 1.2, 2.5], [1.0, 3.0, corner]]


def test_closure_fails_a_value_just_past_s():
    excesses, greatest = limits.closure(library(rise(6.000001)), 6.0)
    assert [(excess.table, excess.slew, excess.load) for excess in excesses] == [("rise_transition", 6.0, 0.1)]
    assert greatest.value == 6.000001


def test_closure_passes_a_value_just_inside():
    excesses, greatest = limits.closure(library(rise(5.999999)), 6.0)
    assert excesses == [] and greatest.value == 5.999999


@pytest.mark.parametrize("order", [1, -1])
def test_closure_greatest_in_either_order(order):
    tables = [rise(5.5), [[0.1, 0.2, 0.3], [0.2, 0.3, 0.4], [0.3, 0.4, 5.7]]][::order]
    _, greatest = limits.closure(library(tables[0], tables[1]), 6.0)
    assert greatest.value == 5.7 and greatest.table == ("fall_transition" if order == 1 else "rise_transition")


def test_closure_leaves_out_loads_past_max_capacitance():
    # the last load column is past max_capacitance, so its 9 ns is not timed
    values = [[0.1, 0.5, 9.0], [0.4, 1.2, 9.0], [1.0, 3.0, 9.0]]
    excesses, greatest = limits.closure(library(values, max_capacitance=0.01), 6.0)
    assert excesses == [] and greatest.value == 3.0


@pytest.mark.parametrize("values, message", [
    ([[0.1, 0.5, 1.0], [0.4, 1.2], [1.0, 3.0, 5.0]], "rows of values"),
    ([[0.1, 0.5, 1.0], [0.4, 1.2, math.nan], [1.0, 3.0, 5.0]], "not a number"),
    ([[0.1, 0.5, 1.0], [0.4, 1.2, "x"], [1.0, 3.0, 5.0]], "not a number"),
    ([[0.1, 0.5, 1.0], [0.4, 1.2, 2.0]], "rows of values"),
])
def test_closure_fails_a_garbled_table(values, message):
    with pytest.raises(LimitError, match=message):
        limits.closure(library(values), 6.0)


def test_closure_fails_a_table_short_of_the_limits():
    with pytest.raises(LimitError, match="short of the limits"):
        limits.closure(library(rise(5.0)), 6.5)
    with pytest.raises(LimitError, match="short of the limits"):
        limits.closure(library(rise(5.0), max_capacitance=0.2), 6.0)


def test_closure_fails_without_max_capacitance_or_a_table():
    with pytest.raises(LimitError, match="no max_capacitance"):
        limits.closure(library(rise(5.0), max_capacitance=None), 6.0)
    found = library(rise(5.0))
    del found.cells[0].pins[1].timings[0].tables["fall_transition"]
    with pytest.raises(LimitError, match="no such table"):
        limits.closure(found, 6.0)


def test_library_end_needs_one_max_transition():
    found = library(rise(5.0))
    assert limits.library_end(found) == 6.0
    found.cells[0].pins.append(model.Pin("B", "input", "VPWR", "VGND", max_transition=5.9))
    with pytest.raises(LimitError, match="differ"):
        limits.library_end(found)
    found.cells[0].pins[-1].max_transition = None
    with pytest.raises(LimitError, match="no max_transition"):
        limits.library_end(found)
