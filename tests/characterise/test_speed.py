# The share of ngspice CPU spent in transient analysis

import pytest

from ivory_span.characterise.speed import SpeedError, median, transient_share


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
