# Series arithmetic checks

import math
import random
from decimal import Decimal
from fractions import Fraction

import numpy as np
import pytest

from ivory_span.reduce.series import ORDER, Arithmetic, LogScale, SeriesError, degree, log10

FIELDS = [Fraction, float]


def exact() -> Arithmetic:
    return Arithmetic(Fraction, exact=True)


def production(field: type = Fraction) -> Arithmetic:
    return Arithmetic(field)


def random_polynomial(rng: random.Random, count: int, values=range(-9, 10)) -> list[int]:
    """count integer coefficients, the highest one nonzero."""
    coefficients = [rng.choice(values) for _ in range(count - 1)]
    return coefficients + [rng.choice([v for v in values if v != 0])]


# exact ring operations

def test_exact_product_of_two_fraction_polynomials_matches_the_hand_product():
    arithmetic = exact()
    a = arithmetic.array([Fraction(1, 2), 1])
    b = arithmetic.array([Fraction(2, 3), -3, 1])

    # (1/2 + s)(2/3 - 3s + s^2) = 1/3 - 5/6 s - 5/2 s^2 + s^3
    product = arithmetic.mul(a, b)
    assert product.tolist() == [Fraction(1, 3), Fraction(-5, 6), Fraction(-5, 2), 1]
    assert arithmetic.mul(b, a).tolist() == product.tolist()


def test_exact_sum_of_two_fraction_polynomials_matches_the_hand_sum():
    arithmetic = exact()
    a = arithmetic.array([Fraction(1, 2), 1])
    b = arithmetic.array([Fraction(2, 3), -3, 1])

    assert arithmetic.add(a, b).tolist() == [Fraction(7, 6), -2, 1]
    assert arithmetic.add(b, a).tolist() == [Fraction(7, 6), -2, 1]
    assert arithmetic.sub(a, b).tolist() == [Fraction(-1, 6), 4, -1]


def test_exact_sum_drops_the_powers_that_cancel():
    arithmetic = exact()
    a = arithmetic.array([1, 0, 1])
    b = arithmetic.array([1, 0, -1])

    assert arithmetic.add(a, b).tolist() == [2]
    assert arithmetic.sub(a, a).tolist() == [0]


def test_exact_product_of_an_array_by_one_polynomial_multiplies_each_entry():
    arithmetic = exact()
    a = arithmetic.array([[1, 2], [0, 3]])
    b = arithmetic.array([1, -1])

    assert arithmetic.mul(a, b).tolist() == [[1, 1, -2], [0, 3, -3]]


@pytest.mark.parametrize("field", FIELDS, ids=lambda field: field.__name__)
def test_production_product_of_two_degree_10_polynomials_keeps_the_first_sixteen_exact_coefficients(field):
    rng = random.Random(10)
    a = random_polynomial(rng, 11)
    b = random_polynomial(rng, 11)
    full = exact().mul(exact().array(a), exact().array(b))
    assert full.shape == (21,)

    arithmetic = production(field)
    product = arithmetic.mul(arithmetic.array(a), arithmetic.array(b))
    print(f"{field.__name__}: s^15 coefficient {product[15]}, s^20 dropped was {full[20]}")
    assert product.shape == (ORDER,)
    assert product.tolist() == [field(c) for c in full[:ORDER]]


def test_production_sum_is_padded_to_sixteen_coefficients():
    arithmetic = production()
    total = arithmetic.add(arithmetic.array([1, 2]), arithmetic.array([3]))

    assert total.tolist() == [4, 2] + [0] * (ORDER - 2)


# exact long division

def test_exact_division_of_a_product_by_either_factor_gives_the_other():
    arithmetic = exact()
    rng = random.Random(20)
    a = arithmetic.array(random_polynomial(rng, 5))
    b = arithmetic.array([Fraction(3, 7)] + random_polynomial(rng, 3))
    product = arithmetic.mul(a, b)

    assert arithmetic.divide(product, b).tolist() == a.tolist()
    assert arithmetic.divide(product, a).tolist() == b.tolist()


def test_exact_division_of_an_array_by_one_factor_divides_each_entry():
    arithmetic = exact()
    factor = arithmetic.array([2, 1])
    others = arithmetic.array([[1, 0, 0], [3, -1, 4]])
    products = arithmetic.mul(others, factor)

    assert arithmetic.divide(products, factor).tolist() == others.tolist()


def test_exact_division_of_a_product_changed_by_one_unit_in_any_coefficient_fails():
    arithmetic = exact()
    rng = random.Random(21)
    a = arithmetic.array(random_polynomial(rng, 4))
    b = arithmetic.array([2] + random_polynomial(rng, 3))
    product = arithmetic.mul(a, b)

    # add one unit to each coefficient in turn
    for power in range(product.shape[-1]):
        changed = product.copy()
        changed[power] += 1
        print(f"dividend with s^{power} changed by one unit", flush=True)
        with pytest.raises(SeriesError, match="remainder"):
            arithmetic.divide(changed, b)


def test_exact_division_of_a_nonzero_dividend_below_the_divisor_degree_fails():
    arithmetic = exact()
    divisor = arithmetic.array([1, 1, 1])

    with pytest.raises(SeriesError, match="dividend of degree 1 below the divisor's 2"):
        arithmetic.divide(arithmetic.array([0, 1]), divisor)
    assert arithmetic.divide(arithmetic.array([0, 0]), divisor).tolist() == [0]


def test_exact_division_by_the_zero_polynomial_fails():
    arithmetic = exact()

    with pytest.raises(SeriesError, match="zero polynomial"):
        arithmetic.divide(arithmetic.array([1, 2]), arithmetic.array([0, 0, 0]))


@pytest.mark.parametrize("mode", ["exact", "production"])
def test_division_by_an_array_of_divisors_fails(mode):
    arithmetic = exact() if mode == "exact" else production()

    with pytest.raises(SeriesError, match=r"divisor of shape \(2, \d+\): must be one polynomial"):
        arithmetic.divide(arithmetic.array([1, 2]), arithmetic.array([[1, 1], [1, 2]]))


# production series division

def test_production_quotient_times_the_divisor_gives_the_fraction_dividend_back():
    arithmetic = production(Fraction)
    rng = random.Random(30)
    for case in range(5):
        a = arithmetic.array(random_polynomial(rng, ORDER))
        d = arithmetic.array([rng.choice([1, -2, 3])] + random_polynomial(rng, 6))
        back = arithmetic.mul(arithmetic.divide(a, d), d)
        print(f"case {case}: divisor {d[:7].tolist()}", flush=True)
        assert back.tolist() == a.tolist()


def test_production_quotient_times_the_divisor_gives_the_float_dividend_back_within_1e_12():
    arithmetic = production(float)
    rng = random.Random(31)
    nonzero = [v for v in range(-9, 10) if v]
    for case in range(5):
        a = arithmetic.array([rng.choice(nonzero) for _ in range(ORDER)])
        d = arithmetic.array([rng.choice([2, -2, 3, -3])] + [rng.randint(-3, 3) for _ in range(5)])
        back = arithmetic.mul(arithmetic.divide(a, d), d)
        error = np.max(np.abs(back - a) / np.abs(a))
        print(f"case {case}: largest relative error {error:.2e}", flush=True)
        np.testing.assert_allclose(back, a, rtol=1e-12, atol=0)


@pytest.mark.parametrize("field", FIELDS, ids=lambda field: field.__name__)
def test_production_division_by_a_zero_constant_term_fails(field):
    arithmetic = production(field)

    with pytest.raises(SeriesError, match="constant term is zero"):
        arithmetic.divide(arithmetic.array([1, 2]), arithmetic.array([0, 1]))


def test_production_division_by_a_tiny_fraction_constant_term_is_accepted():
    arithmetic = production(Fraction)
    tiny = Fraction(1, 10**40)
    d = arithmetic.array([tiny, 1])

    # 1/(e + s) = sum of (-1)^n s^n / e^(n+1)
    inverse = arithmetic.inverse(d)
    assert inverse.tolist() == [(-1) ** n / tiny ** (n + 1) for n in range(ORDER)]
    a = arithmetic.array([1, 2, 3])
    assert arithmetic.mul(arithmetic.divide(a, d), d).tolist() == a.tolist()


def test_production_division_by_a_tiny_float_constant_term_is_accepted():
    arithmetic = production(float)

    # A power of two keeps every coefficient of the inverse exact.
    tiny = 2.0**-40
    inverse = arithmetic.inverse(arithmetic.array([tiny, 1]))
    assert inverse.tolist() == [(-1) ** n * 2.0 ** (40 * (n + 1)) for n in range(ORDER)]


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_production_inverse_of_a_float_constant_term_past_the_float64_range_fails():
    arithmetic = production(float)

    try:
        inverse = arithmetic.inverse(arithmetic.array([5e-324, 1]))
    except SeriesError:
        return
    print(f"inverse starts {inverse[:3].tolist()}")
    assert np.all(np.isfinite(inverse)), "inverse() returned coefficients out of range of float64"


# fields and modes

def test_exact_mode_with_float_coefficients_is_refused():
    with pytest.raises(SeriesError, match="exact mode needs exact coefficients"):
        Arithmetic(float, exact=True)


@pytest.mark.parametrize("value", [0.5, np.float64(2.0)], ids=["float", "float64"])
def test_a_float_coefficient_in_the_fraction_field_is_refused(value):
    for arithmetic in (exact(), production(Fraction)):
        with pytest.raises(SeriesError, match="a float cannot enter the exact field"):
            arithmetic.coefficient(value)
        with pytest.raises(SeriesError, match="a float cannot enter the exact field"):
            arithmetic.array([1, value])


@pytest.mark.parametrize("field", [int, complex, Decimal], ids=lambda field: field.__name__)
def test_an_unknown_coefficient_field_is_refused(field):
    with pytest.raises(SeriesError, match="must be Fraction or float"):
        Arithmetic(field)


# series expansion

@pytest.mark.parametrize("mode", ["exact", "production"])
def test_expansion_of_one_over_one_minus_s_is_all_ones(mode):
    arithmetic = exact() if mode == "exact" else production()
    series = arithmetic.expand(arithmetic.array([1]), arithmetic.array([1, -1]))

    assert series.tolist() == [1] * ORDER
    assert arithmetic.expand(arithmetic.array([1]), arithmetic.array([1, -1]), 20).tolist() == [1] * 20


@pytest.mark.parametrize("field", FIELDS, ids=lambda field: field.__name__)
def test_expansion_of_one_plus_s_over_one_plus_2s_matches_the_hand_series(field):
    arithmetic = production(field)
    series = arithmetic.expand(arithmetic.array([1, 1]), arithmetic.array([1, 2]))

    # 1, then -(-2)^(n-1) for n >= 1
    assert series[:5].tolist() == [1, -1, 2, -4, 8]
    assert series.tolist() == [1] + [-((-2) ** (n - 1)) for n in range(1, ORDER)]


def test_expansion_of_an_array_expands_each_entry():
    arithmetic = exact()
    series = arithmetic.expand(arithmetic.array([[1], [2]]), arithmetic.array([1, -1]), 4)

    assert series.tolist() == [[1, 1, 1, 1], [2, 2, 2, 2]]


@pytest.mark.parametrize("field", FIELDS, ids=lambda field: field.__name__)
def test_expansion_with_a_zero_denominator_constant_term_fails(field):
    arithmetic = production(field)

    with pytest.raises(SeriesError, match="pole"):
        arithmetic.expand(arithmetic.array([1]), arithmetic.array([0, 1]))


# logarithmic scales

PAIRS = [(-3.5, 0.25), (0.25, -3.5), (2.0e100, -7.0e-100), (-7.0e-100, 2.0e100), (-1.5, -1.5)]


def assert_matches(scale: LogScale, value: float) -> None:
    assert scale.sign == math.copysign(1, value)
    assert scale.log == pytest.approx(math.log(abs(value)), rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("x, y", PAIRS)
def test_logscale_product_quotient_power_and_negation_match_float_arithmetic(x, y):
    a, b = LogScale.of(x), LogScale.of(y)

    assert_matches(a * b, x * y)
    assert_matches(a / b, x / y)
    assert_matches(-a, -x)
    assert_matches(a**2, x**2)
    assert_matches(a**3, x**3)
    assert_matches(b**-1, 1 / y)


@pytest.mark.parametrize("value", [0, 0.0, -0.0, math.inf, -math.inf, math.nan])
def test_logscale_of_zero_or_a_value_that_is_not_finite_fails(value):
    with pytest.raises(SeriesError, match="must be finite and nonzero"):
        LogScale.of(value)


@pytest.mark.parametrize("value", [5e-324, -5e-324, 1.7976931348623157e308])
def test_logscale_of_the_smallest_and_largest_float64_is_accepted(value):
    assert_matches(LogScale.of(value), value)


def test_log10_of_ten_to_the_500_is_500():
    assert log10(Fraction(10) ** 500) == pytest.approx(500, rel=1e-12)
    assert log10(Fraction(1, 10**500)) == pytest.approx(-500, rel=1e-12)
    assert log10(LogScale.of(1e200) * LogScale.of(1e300)) == pytest.approx(500, rel=1e-12)


def test_log10_of_a_negative_scale_uses_its_magnitude():
    assert log10(-Fraction(10) ** 500) == pytest.approx(500, rel=1e-12)
    assert log10(LogScale.of(-1000.0)) == pytest.approx(3, rel=1e-12)


def test_log10_of_a_zero_scale_fails():
    with pytest.raises(SeriesError, match="zero scale"):
        log10(Fraction(0))


def test_ratio_of_scales_past_float64_is_taken_through_the_log():
    arithmetic = production(float)
    small = LogScale.of(1e200) * LogScale.of(1e200)
    large = LogScale.of(2e200) * LogScale.of(1e200)

    # 1e400 and 2e400 in both orders
    assert arithmetic.ratio(small, large) == pytest.approx(0.5, rel=1e-12)
    assert arithmetic.ratio(large, small) == pytest.approx(2.0, rel=1e-12)
    assert arithmetic.ratio(-small, large) == pytest.approx(-0.5, rel=1e-12)


def test_ratio_of_fraction_scales_is_exact():
    arithmetic = production(Fraction)

    assert arithmetic.ratio(Fraction(10) ** 400, 2 * Fraction(10) ** 400) == Fraction(1, 2)


@pytest.mark.parametrize("order", ["below", "above"])
def test_ratio_out_of_the_float64_range_fails(order):
    arithmetic = production(float)
    tiny = LogScale.of(1e-200) * LogScale.of(1e-200)
    huge = LogScale.of(1e200) * LogScale.of(1e200)
    numerator, denominator = (tiny, huge) if order == "below" else (huge, tiny)

    with pytest.raises(SeriesError, match="out of range of float64"):
        arithmetic.ratio(numerator, denominator)


# degree

@pytest.mark.parametrize("field", FIELDS, ids=lambda field: field.__name__)
def test_degree_ignores_trailing_zeros(field):
    arithmetic = production(field)

    assert degree(arithmetic.array([1, 2, 0, 0])) == 1
    assert degree(arithmetic.array([0, 0, 5])) == 2
    assert degree(arithmetic.array([3])) == 0


@pytest.mark.parametrize("field", FIELDS, ids=lambda field: field.__name__)
def test_degree_of_the_zero_polynomial_is_minus_one(field):
    arithmetic = production(field)

    assert degree(arithmetic.array([0, 0, 0])) == -1
    assert degree(arithmetic.zeros((), 1)) == -1


def test_degree_of_an_array_of_polynomials_fails():
    with pytest.raises((SeriesError, ValueError)):
        print(f"degree() returned {degree(np.array([[1, 0, 0], [0, 0, 3]]))}")


# multiplication count

def test_one_product_adds_its_coefficient_products_to_the_counter():
    arithmetic = exact()
    a = arithmetic.array([[1, 2, 3], [4, 5, 6]])
    b = arithmetic.array([1, 1])

    # 2 polynomials x 3 coefficients x 2 coefficients
    arithmetic.mul(a, b)
    assert arithmetic.multiplications == 12
    arithmetic.mul(a, b)
    assert arithmetic.multiplications == 24


def test_truncated_product_counts_only_the_kept_coefficient_products():
    arithmetic = production()
    rng = random.Random(40)
    a = np.array([Fraction(v) for v in random_polynomial(rng, 11)], dtype=object)
    b = np.array([Fraction(v) for v in random_polynomial(rng, 11)], dtype=object)

    # 121 products less the 15 that land on s^16 to s^20
    arithmetic.mul(a, b)
    assert arithmetic.multiplications == 106
