# Error figures

import pytest

from ivory_span.datasheet import figures, percent, worst


def test_percent_against_a_hand_calculation():
    """110 ps against 100 ps is +10%. Swapped it would be -9.09%, and with a factor of 2 +20% or +5%."""
    assert percent(110.0, 100.0) == pytest.approx(10.0)
    assert percent(100.0, 110.0) == pytest.approx(-9.090909)
    assert percent(90.0, 120.0) == pytest.approx(-25.0)
    print("110 against 100 is +10%, 100 against 110 is -9.09%, 90 against 120 is -25%")


def test_percent_of_a_negative_delay_keeps_the_sign_of_the_difference():
    """A delay of ours of -30 ps against -40 ps is later, so the error is +25%."""
    assert percent(-30.0, -40.0) == pytest.approx(25.0)
    assert percent(-50.0, -40.0) == pytest.approx(-25.0)


@pytest.mark.parametrize("reference", [0.0, float("nan"), float("inf")])
def test_percent_without_a_reference_fails(reference):
    with pytest.raises(ValueError, match="no relative error"):
        percent(1.0, reference)


@pytest.mark.parametrize("errors, expected", [([3.0, -5.0], -5.0), ([-5.0, 3.0], -5.0), ([5.0, -3.0], 5.0),
                                              ([-3.0, 5.0], 5.0), ([5.0, -5.0], 5.0), ([-5.0, 5.0], 5.0)])
def test_worst_is_the_greatest_magnitude_in_either_order(errors, expected):
    assert worst(errors) == expected
    print(f"worst of {errors} is {expected:+g}")


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError, match="no error"):
        worst([])


def test_figures_against_a_hand_calculation():
    """Magnitudes 4, 10 and 25 have the median 10, and -25 is the worst."""
    found = figures([percent(110.0, 100.0), percent(90.0, 120.0), percent(104.0, 100.0)])
    assert (found.count, found.median, found.worst) == (3, pytest.approx(10.0), pytest.approx(-25.0))
    assert found.title("against the kit's tables") == \
        "against the kit's tables: 3 points, median |error| 10.00%, worst -25.00%"


def test_figures_of_an_even_count_take_the_mean_of_the_middle_two():
    found = figures([-1.0, 2.0, -3.0, 40.0])
    assert found.median == pytest.approx(2.5)
    assert found.worst == 40.0


def test_figures_of_no_points():
    found = figures([])
    assert (found.count, found.median, found.worst) == (0, None, None)
    assert found.title("against held-out ngspice points") == "against held-out ngspice points: no points"
