# Order choice and error bounds

import pytest

from ivory_span.dcalc.order import CHOICE, JUDGED, Bound, choose, errors, worst
from ivory_span.dcalc.response import Timing

PS = 1e-12


def point(delay_ratio: float, slew_ratio: float = 1.0, delay=100 * PS, slew=200 * PS, name="p"):
    return errors(name, Timing(delay * delay_ratio, slew * slew_ratio), Timing(delay, slew), CHOICE)


def test_2_6_percent_at_one_order_chooses_the_next():
    by_order = {2: point(1.026), 3: point(1.001)}
    assert choose(by_order) == 3


def test_2_4_percent_at_one_order_keeps_it():
    by_order = {2: point(1.024), 3: point(1.001)}
    assert choose(by_order) == 2


def test_a_slew_past_the_bound_alone_chooses_the_next_order():
    assert choose({2: point(1.0, 0.974), 3: point(1.0, 1.0)}) == 3


def test_no_order_within_the_bound_chooses_none():
    assert choose({1: point(1.2), 2: point(1.03)}) is None


def test_the_picosecond_floor_applies_below_40_ps():
    # 2.5% of 20 ps is 0.5 ps, so the 1 ps floor allows 0.9 ps and not 1.1 ps
    assert choose({1: point(1.045, delay=20 * PS), 2: point(1.0)}) == 1
    assert choose({1: point(1.055, delay=20 * PS), 2: point(1.0)}) == 2


def test_the_judged_bound_is_5_percent_or_2_ps():
    assert JUDGED.allowed(100 * PS) == pytest.approx(5 * PS)
    assert JUDGED.allowed(10 * PS) == pytest.approx(2 * PS)
    assert Bound(2.5, 1).allowed(-100 * PS) == pytest.approx(2.5 * PS)


@pytest.mark.parametrize("first, second", [(1.02, 1.01), (1.01, 1.02)])
def test_the_worst_of_two_unequal_sinks_is_picked_in_either_order(first, second):
    found = point(first, name="a") + point(second, name="b")
    picked = worst(found)
    assert picked.point == ("a" if first > second else "b")
    assert picked.share == pytest.approx((max(first, second) - 1) / 0.025)


def test_the_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])


def test_an_order_with_no_points_is_never_chosen():
    assert choose({1: [], 2: point(1.0)}) == 2
