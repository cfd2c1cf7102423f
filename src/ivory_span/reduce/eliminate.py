# Fraction-free elimination

import math
from dataclasses import dataclass
from itertools import combinations

import numpy as np

from .series import Arithmetic, LogScale, exponential


class SingularBlock(ArithmeticError):
    pass


@dataclass
class Scaled:
    """scale * mantissa, for a polynomial or an array of them."""

    mantissa: np.ndarray
    scale: object

    def value(self) -> np.ndarray:
        """The polynomials themselves, which overflow float64 when the scale is large."""
        if isinstance(self.scale, LogScale):
            return self.mantissa * (self.scale.sign * exponential(self.scale.log))
        return self.mantissa * self.scale


def pivot_row(arithmetic: Arithmetic, block: np.ndarray, candidates: int) -> int | None:
    """A candidate row whose entry in column 0 can be a pivot. Float takes the largest constant
    term, to keep rounding small. Fraction takes the first nonzero constant term, or in exact mode
    the first nonzero polynomial."""
    if arithmetic.field is float:
        constants = np.abs(block[:candidates, 0, 0])
        row = int(np.argmax(constants))
        return row if constants[row] != 0 else None
    for row in range(candidates):
        if block[row, 0, 0] != 0:
            return row
    if arithmetic.exact:
        for row in range(candidates):
            if np.any(block[row, 0] != 0):
                return row
    return None


def bareiss(arithmetic: Arithmetic, matrix: np.ndarray, pivots: int, scale=None,
            divisor: Scaled | None = None, degree: int | None = None) -> tuple[Scaled, Scaled]:
    """Eliminate the first pivots rows and columns of scale * matrix by Bareiss's fraction-free
    recurrence M' = (p M - c r) / p_previous.

    The divisor stands in for the previous pivot of the first step. Given the product of the
    determinants of the suppressed blocks whose admittances the matrix holds, it removes their
    common factor from every product of two such admittances, so each step's result keeps the
    admittance order (the constant admittance strategy of "A General S-Domain Hierarchical Network
    Reduction Algorithm", section 4.2).

    degree bounds the degree of every entry of the matrix. Each step raises it by one, and in
    production the powers above it are set to zero, because float64 rounding would otherwise leave
    small nonzero powers past the true degree.

    Returns the determinant of the pivot block (the last pivot) and the bordered minors of the
    remaining rows and columns. Row swaps among the pivot rows are allowed, and their sign is
    carried into both."""
    size = matrix.shape[0]
    if matrix.shape[:2] != (size, size) or not 0 <= pivots <= size:
        raise SingularBlock(f"matrix of shape {matrix.shape[:2]} with {pivots} pivots")
    block = arithmetic.fit(matrix)
    sigma = scale if scale is not None else arithmetic.scale(1)
    previous = divisor.mantissa if divisor is not None else arithmetic.one()
    previous_scale = divisor.scale if divisor is not None else arithmetic.scale(1)
    swaps = 0

    for k in range(pivots):
        # choose and normalise the pivot
        row = pivot_row(arithmetic, block, pivots - k)
        if row is None:
            raise SingularBlock(f"no pivot for inner row {k} of {pivots}")
        if row:
            block = block.copy()
            block[[0, row]] = block[[row, 0]]
            swaps += 1
        constant = block[0, 0, 0]
        if constant != 0:
            block, factor = arithmetic.unit(block, constant)
            sigma = sigma * factor
        pivot = arithmetic.fit(block[0, 0])

        # update the trailing block
        update = arithmetic.sub(arithmetic.mul(pivot, block[1:, 1:]),
                                arithmetic.mul(block[1:, :1], block[:1, 1:]))
        block = arithmetic.divide(update, previous)
        if degree is not None:
            degree += 1
            if not arithmetic.exact and degree + 1 < block.shape[-1]:
                block[..., degree + 1:] = 0
        sigma, previous_scale, previous = sigma * sigma / previous_scale, sigma, pivot

    if swaps % 2:
        sigma, previous_scale = -sigma, -previous_scale
    return Scaled(previous, previous_scale), Scaled(block, sigma)


def determinant(arithmetic: Arithmetic, matrix: np.ndarray) -> Scaled:
    """In exact mode a column that is zero below the pivots gives the zero determinant."""
    size = matrix.shape[0]
    if matrix.shape[:2] != (size, size):
        raise SingularBlock(f"determinant of a matrix of shape {matrix.shape[:2]}: must be square")
    if size == 0:
        return Scaled(arithmetic.one(), arithmetic.scale(1))
    try:
        return bareiss(arithmetic, matrix, size)[0]
    except SingularBlock:
        if not arithmetic.exact:
            raise
        return Scaled(arithmetic.zeros((), 1), arithmetic.scale(1))


def parity(sequence) -> int:
    inversions = sum(1 for a, b in combinations(sequence, 2) if a > b)
    return -1 if inversions % 2 else 1


def cofactor(arithmetic: Arithmetic, matrix: np.ndarray, rows, columns) -> Scaled:
    """Signed cofactor of any order: rows and columns removed, the sign (-1)^(i+m) for each pair
    taken in the order given, so swapping two rows or two columns negates it."""
    rows, columns = list(rows), list(columns)
    size = matrix.shape[0]
    if matrix.shape[:2] != (size, size):
        raise SingularBlock(f"cofactor of a matrix of shape {matrix.shape[:2]}: must be square")
    if len(rows) != len(columns):
        raise SingularBlock(f"cofactor with {len(rows)} rows and {len(columns)} columns removed")
    if len(set(rows)) != len(rows) or len(set(columns)) != len(columns):
        raise SingularBlock(f"cofactor removing a row or column twice: rows {rows}, columns {columns}")
    if any(not 0 <= index < size for index in rows + columns):
        raise SingularBlock(f"cofactor of rows {rows}, columns {columns} outside a {size}x{size} matrix")
    keep_rows = [i for i in range(size) if i not in rows]
    keep_columns = [j for j in range(size) if j not in columns]
    minor = matrix[np.ix_(keep_rows, keep_columns)]
    result = determinant(arithmetic, minor)
    sign = (-1) ** (sum(rows) + sum(columns)) * parity(rows) * parity(columns)
    if sign < 0:
        result = Scaled(result.mantissa, -result.scale)
    return result
