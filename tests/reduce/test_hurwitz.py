# Hurwitz approximation and moment matching

from fractions import Fraction

import numpy as np
import pytest

from ivory_span.reduce.hurwitz import (MAXIMUM_ORDER, HurwitzError, approximate, continued_fraction,
                                       first_nonpositive, matched_numerator, rebuild)
from ivory_span.reduce.network import Network
from ivory_span.reduce.series import Arithmetic
from ivory_span.reduce.suppress import Transfer, moments, reduce

from .conftest import reduced


def poles(denominator) -> np.ndarray:
    return np.roots([float(value) for value in denominator][::-1])


# Continued fraction by hand

def test_a_second_order_denominator_by_hand():
    b1, b2 = Fraction(3), Fraction(2)
    assert continued_fraction([Fraction(1), b1, b2]) == [1 / b1, b1 / b2]
    assert rebuild([1 / b1, b1 / b2], 2) == [1, b1, b2]


def test_a_third_order_denominator_by_hand():
    # (1 + s)(1 + 2s)(1 + 3s): Routh rows [1, 11] [6, 6] [10] [6] from the constant term
    coefficients = continued_fraction([Fraction(1), Fraction(6), Fraction(11), Fraction(6)])
    assert coefficients == [Fraction(1, 6), Fraction(3, 5), Fraction(5, 3)]
    assert rebuild(coefficients, 3) == [1, 6, 11, 6]
    assert rebuild(coefficients, 1) == [1, 6]


def test_an_unstable_denominator_has_a_nonpositive_coefficient():
    # (1 - s)(1 + 2s) = 1 + s - 2s^2
    coefficients = continued_fraction([Fraction(1), Fraction(1), Fraction(-2)])
    assert first_nonpositive(coefficients) == 2


@pytest.mark.parametrize("coefficients, index", [
    ([1, -1, 2, 0], 2), ([1, 0, 2, -1], 2), ([3, 2, -1, -5], 3), ([1, 2, 3], None), ([0, 1], 1)])
def test_the_first_nonpositive_coefficient_is_taken_in_either_order(coefficients, index):
    assert first_nonpositive(coefficients) == index


# Stability of every truncated denominator

@pytest.mark.parametrize("name", ["three_sink_tree", "thirty_node_tree"])
def test_every_truncated_denominator_of_the_exact_transfer_is_stable(name):
    result = reduced(name, "exact")
    for transfer in result.transfers:
        coefficients = continued_fraction(transfer.denominator)
        assert len(coefficients) == len(transfer.denominator) - 1
        assert first_nonpositive(coefficients) is None
        for order in range(1, MAXIMUM_ORDER + 1):
            denominator = rebuild(coefficients, order)
            assert len(denominator) == order + 1
            assert continued_fraction(denominator) == coefficients[:order]
            assert np.all(poles(denominator).real < 0), (transfer.sink, order)
        print(f"{name} {transfer.sink}: c1 to c{len(coefficients)} positive, D_1 to D_15 stable", flush=True)


@pytest.mark.parametrize("name", ["three_sink_tree", "thirty_node_tree"])
@pytest.mark.parametrize("mode", ["production", "float"])
def test_every_approximation_of_a_production_transfer_is_stable(name, mode):
    result = reduced(name, mode)
    for transfer in result.transfers:
        approximation = approximate(result.arithmetic, transfer, MAXIMUM_ORDER)
        for order in range(1, approximation.order + 1):
            denominator = rebuild(approximation.coefficients, order)
            assert all(value > 0 for value in continued_fraction(denominator))
            assert np.all(poles(denominator).real < 0), (transfer.sink, order)


# Moment matching

@pytest.mark.parametrize("name", ["three_sink_tree", "thirty_node_tree"])
def test_the_first_k_moments_of_h_k_equal_those_of_h(name):
    result = reduced(name, "exact")
    numbers = result.arithmetic
    for transfer in result.transfers:
        exact = moments(numbers, transfer, MAXIMUM_ORDER + 1)
        for order in range(1, MAXIMUM_ORDER + 1):
            approximation = approximate(numbers, transfer, order)
            assert approximation.order == order
            reduced_moments = moments(numbers, Transfer(transfer.sink, approximation.numerator,
                                                        approximation.denominator), order + 1)
            assert list(reduced_moments[:order]) == list(exact[:order])
            assert reduced_moments[order] != exact[order]


def test_the_first_k_moments_match_in_float():
    result = reduced("three_sink_tree", "float")
    for transfer in result.transfers:
        approximation = approximate(result.arithmetic, transfer, MAXIMUM_ORDER)
        exact = moments(result.arithmetic, transfer, approximation.order)
        found = moments(result.arithmetic, Transfer(transfer.sink, approximation.numerator,
                                                    approximation.denominator), approximation.order)
        assert np.allclose(found, exact, rtol=1e-9, atol=0)


def test_matched_numerator_by_hand():
    # H = 1 - 2s + 5s^2 and D_2 = 1 + 3s + s^2: N_2 = 1 + (3 - 2)s
    assert matched_numerator([1, -2, 5], [1, 3, 1], 2) == [1, 1]


# Requested order (design review R6)

def test_order_15_on_the_30_node_tree_stops_below_the_first_nonpositive_coefficient():
    result = reduced("thirty_node_tree", "production")
    for transfer in result.transfers:
        approximation = approximate(result.arithmetic, transfer, MAXIMUM_ORDER)
        print(f"{transfer.sink}: first non-positive coefficient c{approximation.first_nonpositive}, "
              f"order {approximation.order}", flush=True)
        assert approximation.first_nonpositive == 14
        assert approximation.order == 13
        assert approximation.coefficients[12] > 0 >= approximation.coefficients[13]


def test_order_15_in_float_stops_below_its_own_first_nonpositive_coefficient():
    result = reduced("thirty_node_tree", "float")
    for transfer in result.transfers:
        approximation = approximate(result.arithmetic, transfer, MAXIMUM_ORDER)
        print(f"{transfer.sink}: float c{approximation.first_nonpositive}, order {approximation.order}",
              flush=True)
        assert approximation.first_nonpositive is not None
        assert approximation.order == approximation.first_nonpositive - 1


def test_a_request_below_the_first_nonpositive_coefficient_is_kept():
    result = reduced("thirty_node_tree", "production")
    transfer = result.transfers[0]
    assert approximate(result.arithmetic, transfer, 13).order == 13
    assert approximate(result.arithmetic, transfer, 5).order == 5


@pytest.mark.parametrize("requested", [0, 16, 2.5, True, None])
def test_a_request_outside_1_to_15_is_refused(requested):
    result = reduced("thirty_node_tree", "production")
    with pytest.raises(HurwitzError, match="1 to 15"):
        approximate(result.arithmetic, result.transfers[0], requested)


# Refused denominators

@pytest.mark.parametrize("denominator", [[1, 0, 1], [1, -1, 2], [1, -1e-300, 1]])
def test_a_first_coefficient_that_is_not_positive_is_refused(denominator):
    numbers = Arithmetic(float)
    transfer = Transfer("x", numbers.array([1]), numbers.array(denominator))
    with pytest.raises(HurwitzError, match="c1 = .* is not positive"):
        approximate(numbers, transfer, 3)


def test_a_first_coefficient_just_above_zero_is_kept():
    numbers = Arithmetic(float)
    transfer = Transfer("x", numbers.array([1]), numbers.array([1, 1e-300, 1]))
    # 1 + 1e-300 s + s^2 is stable, c1 = 1e300 and c2 = 1e-300
    assert approximate(numbers, transfer, 3).order == 2


def test_a_constant_denominator_is_refused():
    with pytest.raises(HurwitzError, match="degree 0"):
        continued_fraction([Fraction(1)])


def test_rebuild_past_the_coefficients_is_refused():
    with pytest.raises(HurwitzError, match="order 3"):
        rebuild([Fraction(1), Fraction(2)], 3)


def test_a_small_net_in_float_gets_no_order_past_its_degree():
    resistors = [("drv", "a", 1 / 50), ("a", "s1", 1 / 30), ("a", "b", 1 / 20), ("b", "s2", 1 / 40)]
    capacitors = [("a", "0", 2e-15), ("b", "0", 1e-15), ("s1", "0", 3e-15), ("s2", "0", 1e-15)]
    network = Network.from_elements(resistors, capacitors, ["drv", "s1", "s2"])
    network = network.scaled(*network.elmore_scale("drv"))
    numbers = Arithmetic(float)
    for transfer in reduce(network, numbers).transfer("drv", ["s1", "s2"]):
        assert not np.any(transfer.denominator[5:])
        approximation = approximate(numbers, transfer, MAXIMUM_ORDER)
        assert approximation.order == 4
        assert approximation.first_nonpositive is None
