# Fraction-free elimination checks

import math
import random
from fractions import Fraction
from itertools import combinations

import numpy as np
import pytest
import sympy

from ivory_span.reduce.eliminate import Scaled, SingularBlock, bareiss, cofactor, determinant
from ivory_span.reduce.series import Arithmetic, LogScale, SeriesError

from .conftest import arithmetic as make

MODES = ["exact", "production", "float"]
S = sympy.Symbol("s")


def integer_matrix(rng: random.Random, size: int, low: int = -5, high: int = 5) -> list[list[int]]:
    return [[rng.randint(low, high) for _ in range(size)] for _ in range(size)]


def nonsingular_leading(rng: random.Random, size: int, low: int = -5, high: int = 5,
                        zero_corner: bool = False) -> list[list[int]]:
    """A random integer matrix whose leading principal minors are all nonzero, or with zero_corner
    a zero at [0][0] and every leading principal minor from order 2 nonzero."""
    while True:
        rows = integer_matrix(rng, size, low, high)
        if zero_corner:
            rows[0][0] = 0
        reference = sympy.Matrix(rows)
        if all(reference[:k, :k].det() != 0 for k in range(1 + zero_corner, size + 1)):
            return rows


def constants(arithmetic: Arithmetic, rows) -> np.ndarray:
    """An integer matrix as a matrix of constant polynomials."""
    return arithmetic.array(np.asarray(rows, dtype=object)[..., None])


def polynomials(arithmetic: Arithmetic, rows) -> np.ndarray:
    """A matrix of coefficient lists as a matrix of polynomials."""
    return arithmetic.array(np.asarray(rows, dtype=object))


def fraction(value) -> Fraction:
    value = sympy.Rational(value)
    return Fraction(int(value.p), int(value.q))


def constant(scaled: Scaled):
    return scaled.value()[..., 0]


def assert_equal(mode: str, found, expected) -> None:
    if mode == "float":
        assert found == pytest.approx(float(expected), rel=1e-9)
    else:
        assert found == fraction(expected)


# determinant of integer matrices

@pytest.mark.parametrize("mode", MODES)
def test_determinant_of_random_integer_matrices_matches_sympy(mode):
    arithmetic = make(mode)
    for size in range(1, 8):
        for seed in range(4):
            rng = random.Random(1000 * size + seed)

            # Odd seeds put a zero at [0][0] to force a row swap at the first pivot.
            while True:
                rows = integer_matrix(rng, size)
                if seed % 2 and size > 1:
                    rows[0][0] = 0
                expected = sympy.Matrix(rows).det()
                if expected != 0:
                    break

            result = determinant(arithmetic, constants(arithmetic, rows))
            assert_equal(mode, result.value()[0], expected)
            assert not np.any(result.value()[1:] != 0)
        print(f"{mode}: size {size}, 4 matrices match sympy", flush=True)


SWAPS = {
    "zero at [0][0], pivot in row 1": [[0, 1, 2], [3, 4, 5], [6, 7, 9]],
    "zero at [0][0] and [1][0], pivot in row 2": [[0, 1, 2], [0, 4, 5], [6, 7, 9]],
    "zero second pivot after one step": [[1, 2, 3], [2, 4, 5], [3, 5, 6]],
    "zero at [0][0] and a zero second pivot": [[0, 1, 1, 2], [1, 0, 2, 1], [1, 2, 0, 3], [2, 1, 3, 1]],
}


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("name", SWAPS)
def test_determinant_with_a_row_swap_matches_sympy(mode, name):
    arithmetic = make(mode)
    rows = SWAPS[name]
    expected = sympy.Matrix(rows).det()
    assert expected != 0

    found = determinant(arithmetic, constants(arithmetic, rows)).value()[0]
    print(f"{name}: {found}, sympy {expected}")
    assert_equal(mode, found, expected)


@pytest.mark.parametrize("rows", [
    [[1, 2, 3], [4, 5, 6], [7, 8, 9]],
    [[0, 1, 2], [0, 3, 4], [0, 5, 6]],
    [[2, -1, 3, 0], [1, 4, -2, 5], [3, 3, 1, 5], [0, 2, 2, 1]],
], ids=["3x3 rank 2", "zero first column", "row 2 the sum of rows 0 and 1"])
def test_determinant_of_a_singular_integer_matrix_is_zero_in_exact_mode_and_fails_in_production(rows):
    assert sympy.Matrix(rows).det() == 0
    arithmetic = make("exact")
    assert determinant(arithmetic, constants(arithmetic, rows)).value().tolist() == [0]

    arithmetic = make("production")
    with pytest.raises(SingularBlock, match="no pivot for inner row"):
        determinant(arithmetic, constants(arithmetic, rows))


def test_determinant_of_the_empty_matrix_is_one():
    arithmetic = make("exact")
    assert determinant(arithmetic, arithmetic.zeros((0, 0), 1)).value().tolist() == [1]


TINY = [
    pytest.param(1e-12, "first"),
    pytest.param(1e-17, "first"),
    pytest.param(1e-12, "second"),
    pytest.param(1e-17, "second"),
]


@pytest.mark.parametrize("tiny, place", TINY)
def test_float_determinant_with_a_tiny_entry_in_the_first_column_is_within_1e_9(tiny, place):
    rows = [[tiny, 1, 1], [1, 1, 0], [1, 0, 1]]
    if place == "second":
        rows[0], rows[1] = rows[1], rows[0]
    expected = sympy.Matrix([[sympy.Rational(value) for value in row] for row in rows]).det()

    arithmetic = make("float")
    found = determinant(arithmetic, constants(arithmetic, rows)).value()[0]
    print(f"{tiny} in the {place} row: {found!r}, exact {float(expected)!r}")
    assert found == pytest.approx(float(expected), rel=1e-9)


# determinant of polynomial matrices

def sympy_coefficients(rows) -> list[int]:
    """Coefficients of det(A) in ascending powers of s, for entries a + b s."""
    matrix = sympy.Matrix([[a + b * S for a, b in row] for row in rows])
    return [int(c) for c in reversed(sympy.Poly(sympy.expand(matrix.det()), S).all_coeffs())]


def test_determinant_of_random_polynomial_matrices_matches_sympy_in_exact_mode():
    arithmetic = make("exact")
    for size in range(1, 6):
        for seed in range(3):
            rng = random.Random(2000 * size + seed)
            rows = [[[rng.randint(-3, 3), rng.randint(-3, 3)] for _ in range(size)] for _ in range(size)]
            expected = sympy_coefficients(rows)

            found = determinant(arithmetic, polynomials(arithmetic, rows)).value()
            assert found.tolist() == expected
        print(f"size {size}: 3 polynomial matrices match sympy", flush=True)


def test_determinant_with_a_first_column_of_multiples_of_s_needs_exact_mode():
    rows = [[[0, 1], [1, 2], [3, 0]],
            [[0, 2], [2, 1], [1, 1]],
            [[0, -1], [1, 0], [2, 3]]]
    expected = sympy_coefficients(rows)
    print(f"sympy coefficients {expected}")

    arithmetic = make("exact")
    assert determinant(arithmetic, polynomials(arithmetic, rows)).value().tolist() == expected

    arithmetic = make("production")
    with pytest.raises(SingularBlock, match="no pivot for inner row 0 of 3"):
        determinant(arithmetic, polynomials(arithmetic, rows))


# cofactors

def sympy_cofactor(matrix: sympy.Matrix, rows, columns):
    """(-1)^(sum of the removed indices) times the determinant left, for sorted indices."""
    keep_rows = [i for i in range(matrix.rows) if i not in rows]
    keep_columns = [j for j in range(matrix.cols) if j not in columns]
    return (-1) ** (sum(rows) + sum(columns)) * matrix.extract(keep_rows, keep_columns).det()


def test_cofactors_satisfy_theorem_1_on_random_integer_matrices():
    arithmetic = make("exact")
    for size in range(3, 7):
        for seed in range(2):
            rng = random.Random(3000 * size + seed)
            rows = integer_matrix(rng, size)
            reference = sympy.Matrix(rows)
            matrix = constants(arithmetic, rows)
            full = determinant(arithmetic, matrix).value()[0]
            assert full == fraction(reference.det())

            # draw four choices of i < j and m < n
            pairs = list(combinations(range(size), 2))
            choices = rng.sample([(r, c) for r in pairs for c in pairs], 4)
            for (i, j), (m, n) in choices:
                first = {(r, c): cofactor(arithmetic, matrix, [r], [c]).value()[0]
                         for r in (i, j) for c in (m, n)}
                for (r, c), found in first.items():
                    assert found == fraction(reference.cofactor(r, c)), (r, c)
                second = cofactor(arithmetic, matrix, [i, j], [m, n]).value()[0]
                assert second == fraction(sympy_cofactor(reference, [i, j], [m, n]))

                # check Δim·Δjn − Δin·Δjm = Δ·Δim,jn
                assert first[i, m] * first[j, n] - first[i, n] * first[j, m] == full * second
            print(f"size {size}, seed {seed}: det {full}, rows/columns {choices} hold", flush=True)


def test_determinant_of_the_first_order_cofactors_is_the_determinant_to_the_power_n_minus_1():
    arithmetic = make("exact")
    rng = random.Random(3100)
    size = 5
    rows = nonsingular_leading(rng, size)
    reference = sympy.Matrix(rows)
    matrix = constants(arithmetic, rows)

    # take every first-order cofactor, then their determinant
    table = [[cofactor(arithmetic, matrix, [i], [m]).value()[0] for m in range(size)] for i in range(size)]
    assert table == [[fraction(x) for x in row] for row in reference.cofactor_matrix().tolist()]
    found = determinant(arithmetic, constants(arithmetic, table)).value()[0]
    print(f"det(A) = {reference.det()}, det of the cofactors = {found}")
    assert found == fraction(reference.det() ** (size - 1))


def test_swapping_the_rows_or_the_columns_of_a_second_order_cofactor_negates_it():
    arithmetic = make("exact")
    rows = nonsingular_leading(random.Random(3200), 5)
    matrix = constants(arithmetic, rows)

    value = cofactor(arithmetic, matrix, [1, 3], [0, 4]).value()[0]
    assert value == fraction(sympy_cofactor(sympy.Matrix(rows), [1, 3], [0, 4]))
    assert value != 0
    assert cofactor(arithmetic, matrix, [3, 1], [0, 4]).value()[0] == -value
    assert cofactor(arithmetic, matrix, [1, 3], [4, 0]).value()[0] == -value
    assert cofactor(arithmetic, matrix, [3, 1], [4, 0]).value()[0] == value


def test_a_third_order_cofactor_takes_the_sign_of_each_permutation():
    arithmetic = make("exact")
    rows = nonsingular_leading(random.Random(3300), 6)
    matrix = constants(arithmetic, rows)
    value = cofactor(arithmetic, matrix, [0, 2, 4], [1, 2, 5]).value()[0]
    assert value == fraction(sympy_cofactor(sympy.Matrix(rows), [0, 2, 4], [1, 2, 5]))
    assert value != 0

    # swap once to negate, cycle to keep the sign
    assert cofactor(arithmetic, matrix, [2, 0, 4], [1, 2, 5]).value()[0] == -value
    assert cofactor(arithmetic, matrix, [2, 4, 0], [1, 2, 5]).value()[0] == value
    assert cofactor(arithmetic, matrix, [2, 4, 0], [5, 1, 2]).value()[0] == value
    assert cofactor(arithmetic, matrix, [0, 2, 4], [2, 1, 5]).value()[0] == -value


# partial elimination

@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("swap", [False, True], ids=["no swap", "zero at [0][0]"])
def test_bareiss_corner_is_the_pivot_determinant_times_the_schur_complement(mode, swap):
    arithmetic = make(mode)
    size = 6
    rows = nonsingular_leading(random.Random(4000), size, zero_corner=swap)
    reference = sympy.Matrix(rows)
    matrix = constants(arithmetic, rows)
    for pivots in range(1 + swap, size):
        inner = reference[:pivots, :pivots]
        schur = reference[pivots:, pivots:] - reference[pivots:, :pivots] * inner.inv() * reference[:pivots, pivots:]
        expected = inner.det() * schur

        pivot, corner = bareiss(arithmetic, matrix, pivots)
        assert_equal(mode, pivot.value()[0], inner.det())
        found = constant(corner)
        assert found.shape == (size - pivots, size - pivots)
        for (i, j), value in np.ndenumerate(found):
            assert_equal(mode, value, expected[i, j])
        print(f"{mode}: {pivots} pivots, det(A_II) = {inner.det()}", flush=True)


@pytest.mark.parametrize("mode", MODES)
def test_bareiss_with_a_divisor_divides_the_corner_by_d_to_the_pivots(mode):
    arithmetic = make(mode)
    d = 3
    size = 5
    rows = [[d * value for value in row] for row in nonsingular_leading(random.Random(4100), size, -4, 4)]
    matrix = constants(arithmetic, rows)
    divisor = Scaled(arithmetic.array([d]), arithmetic.scale(1))

    # The divisor stands in for the previous pivot of the first step. After k steps the corner
    # carries 1/d^k and the last pivot 1/d^(k-1).
    for pivots in range(1, size):
        plain_pivot, plain_corner = bareiss(arithmetic, matrix, pivots)
        pivot, corner = bareiss(arithmetic, matrix, pivots, divisor=divisor)
        found = constant(corner)
        expected = constant(plain_corner) / d**pivots
        print(f"{mode}: {pivots} pivots, corner[0][0] {found[0, 0]} against {expected[0, 0]}", flush=True)
        if mode == "float":
            np.testing.assert_allclose(found.astype(float), expected.astype(float), rtol=1e-9)
            assert pivot.value()[0] == pytest.approx(plain_pivot.value()[0] / d ** (pivots - 1), rel=1e-9)
        else:
            assert found.tolist() == expected.tolist()
            assert all(value.denominator == 1 for value in found.ravel())
            assert pivot.value()[0] == plain_pivot.value()[0] / d ** (pivots - 1)


@pytest.mark.parametrize("mode", ["exact", "production"])
def test_bareiss_with_a_polynomial_divisor_divides_the_corner_by_its_powers(mode):
    arithmetic = make(mode)
    d = arithmetic.array([2, 1])
    size = 4
    factors = nonsingular_leading(random.Random(4200), size, -2, 2)
    rng = random.Random(4201)

    # build entries (2 + s)(a + b s) with nonzero leading minors of a
    rows = [[[2 * a, a + 2 * b, b] for a, b in zip(row, [rng.randint(-2, 2) for _ in row])] for row in factors]
    matrix = polynomials(arithmetic, rows)
    divisor = Scaled(d, arithmetic.scale(1))
    for pivots in range(1, size):
        plain_pivot, plain_corner = bareiss(arithmetic, matrix, pivots)
        pivot, corner = bareiss(arithmetic, matrix, pivots, divisor=divisor)

        # multiply back by d^k rather than divide
        power = arithmetic.one()
        for _ in range(pivots - 1):
            power = arithmetic.mul(power, d)
        back = arithmetic.mul(pivot.value(), power)
        assert back.tolist() == arithmetic.fit(plain_pivot.value()).tolist()
        power = arithmetic.mul(power, d)
        back = arithmetic.mul(corner.value(), power)
        assert back.tolist() == arithmetic.fit(plain_corner.value()).tolist()
        print(f"{mode}: {pivots} pivots, det(A_II) starts {plain_pivot.value()[:3].tolist()}", flush=True)


# scaled values

def test_scaled_value_multiplies_the_mantissa_by_the_scale():
    mantissa = np.array([1.0, -2.0])
    assert Scaled(mantissa, Fraction(3)).value().tolist() == [3, -6]
    found = Scaled(mantissa, LogScale(-1, 700.0)).value()
    np.testing.assert_allclose(found, [-math.exp(700), 2 * math.exp(700)], rtol=1e-12)


def test_scaled_value_above_the_float64_range_fails():
    with pytest.raises(SeriesError, match="out of range of float64"):
        Scaled(np.array([1.0, 2.0]), LogScale(1, 1000.0)).value()


def test_scaled_value_below_the_float64_range_fails():
    with pytest.raises(SeriesError, match="out of range of float64"):
        print(f"value() returned {Scaled(np.array([1.0, 2.0]), LogScale(1, -1000.0)).value()}")


# garbled input

@pytest.fixture
def square():
    arithmetic = make("exact")
    rows = nonsingular_leading(random.Random(5000), 4)
    return arithmetic, constants(arithmetic, rows)


@pytest.mark.parametrize("rows, columns, message", [
    ([0, 1], [0], "with 2 rows and 1 columns removed"),
    ([0], [0, 1], "with 1 rows and 2 columns removed"),
    ([1, 1], [0, 2], r"removing a row or column twice: rows \[1, 1\]"),
    ([0, 2], [3, 3], r"removing a row or column twice: rows \[0, 2\], columns \[3, 3\]"),
    ([4], [0], r"rows \[4\], columns \[0\] outside a 4x4 matrix"),
    ([0], [4], r"rows \[0\], columns \[4\] outside a 4x4 matrix"),
    ([-1], [0], r"rows \[-1\], columns \[0\] outside a 4x4 matrix"),
])
def test_a_garbled_cofactor_names_what_is_wrong(square, rows, columns, message):
    arithmetic, matrix = square

    with pytest.raises(SingularBlock, match=message):
        cofactor(arithmetic, matrix, rows, columns)


def test_a_cofactor_at_the_last_row_and_column_is_accepted(square):
    arithmetic, matrix = square
    rows = [[int(value) for value in row] for row in matrix[..., 0]]

    found = cofactor(arithmetic, matrix, [3], [3]).value()[0]
    assert found == fraction(sympy.Matrix(rows).cofactor(3, 3))


@pytest.mark.parametrize("pivots", [5, -1])
def test_bareiss_with_pivots_outside_0_to_the_size_fails(square, pivots):
    arithmetic, matrix = square

    with pytest.raises(SingularBlock, match=rf"matrix of shape \(4, 4\) with {pivots} pivots"):
        bareiss(arithmetic, matrix, pivots)


def test_bareiss_with_as_many_pivots_as_rows_or_none_is_accepted(square):
    arithmetic, matrix = square
    rows = [[int(value) for value in row] for row in matrix[..., 0]]

    assert bareiss(arithmetic, matrix, 4)[0].value()[0] == fraction(sympy.Matrix(rows).det())
    assert constant(bareiss(arithmetic, matrix, 0)[1]).tolist() == matrix[..., 0].tolist()


@pytest.mark.parametrize("mode", ["production", "float"])
def test_determinant_of_a_matrix_that_is_not_square_fails_in_production(mode):
    arithmetic = make(mode)
    matrix = constants(arithmetic, [[1, 2, 3, 4], [5, 6, 7, 8], [9, 10, 11, 13]])

    with pytest.raises(SingularBlock, match=r"matrix of shape \(3, 4\)"):
        determinant(arithmetic, matrix)


def test_determinant_of_a_matrix_that_is_not_square_fails_in_exact_mode():
    arithmetic = make("exact")
    matrix = constants(arithmetic, [[1, 2, 3, 4], [5, 6, 7, 8], [9, 10, 11, 13]])

    with pytest.raises(SingularBlock, match=r"matrix of shape \(3, 4\)"):
        print(f"determinant() returned {determinant(arithmetic, matrix)}")


WIDE = [[1, 2, 3, 4], [5, 6, 7, 8], [9, 10, 11, 13]]


@pytest.mark.parametrize("rows", [
    pytest.param(WIDE, id="3x4"),
    pytest.param([list(row) for row in zip(*WIDE)], id="4x3"),
])
def test_a_cofactor_of_a_matrix_that_is_not_square_fails(rows):
    arithmetic = make("exact")
    matrix = constants(arithmetic, rows)

    with pytest.raises(SingularBlock, match="shape|square"):
        print(f"cofactor() returned {cofactor(arithmetic, matrix, [0], [0])}")
