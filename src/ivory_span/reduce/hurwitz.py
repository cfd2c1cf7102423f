# Hurwitz approximation

from dataclasses import dataclass

import numpy as np

from .series import ORDER, Arithmetic, degree
from .suppress import Transfer, moments

MAXIMUM_ORDER = ORDER - 1


class HurwitzError(ValueError):
    pass


@dataclass
class Approximation:
    """H_k = numerator / denominator, stable and matching the first order moments of H.
    coefficients are c1, c2, ... of the denominator's continued fraction, and first_nonpositive
    the index of the first one that is not positive (None when all are)."""

    requested: int
    order: int
    first_nonpositive: int | None
    coefficients: list
    numerator: np.ndarray
    denominator: np.ndarray


def continued_fraction(denominator) -> list:
    """c1 to cq of n(s)/m(s) = 1/(c1/s + 1/(c2/s + ...)), n and m the odd and even parts of a
    denominator of degree q ("A General S-Domain Hierarchical Network Reduction Algorithm",
    equation 26). The expansion starts from the constant term, so c1 to c8 depend only on the low
    powers that truncation leaves exact. It stops early at a zero leading entry, whose coefficient
    is returned as zero."""
    coefficients = list(denominator[:degree(denominator) + 1])
    if len(coefficients) < 2:
        raise HurwitzError(f"denominator of degree {len(coefficients) - 1}: needs degree 1 or more")
    zero = coefficients[0] - coefficients[0]
    upper, lower = coefficients[0::2], coefficients[1::2]
    result = []
    while lower:
        if lower[0] == 0:
            result.append(zero)
            break
        c = upper[0] / lower[0]
        result.append(c)

        # next row of the Routh table, read from the low powers
        following = [(upper[j + 1] if j + 1 < len(upper) else zero)
                     - c * (lower[j + 1] if j + 1 < len(lower) else zero)
                     for j in range(max(len(upper), len(lower)) - 1)]
        while following and following[-1] == 0:
            following.pop()
        upper, lower = lower, following
    return result


def first_nonpositive(coefficients) -> int | None:
    """1-based index of the first coefficient that is zero or negative."""
    for index, value in enumerate(coefficients, start=1):
        if not value > 0:
            return index
    return None


def rebuild(coefficients, order: int) -> list:
    """D_k from c1 to ck, its constant term one: m/n = c1/s + 1/(c2/s + ...) summed from the
    inside out, with m = A and n = B."""
    if not 1 <= order <= len(coefficients):
        raise HurwitzError(f"order {order}: needs 1 to {len(coefficients)} coefficients")
    c = coefficients
    zero = c[0] - c[0]
    even, odd = [c[order - 1]], [zero, zero + 1]
    for i in range(order - 2, -1, -1):
        shifted = [zero] + odd
        scaled = [c[i] * value for value in even]
        length = max(len(shifted), len(scaled))
        even, odd = ([(scaled[j] if j < len(scaled) else zero) + (shifted[j] if j < len(shifted) else zero)
                      for j in range(length)],
                     [zero] + even)
    length = max(len(even), len(odd))
    result = [(even[j] if j < len(even) else zero) + (odd[j] if j < len(odd) else zero) for j in range(length)]
    return [value / result[0] for value in result]


def matched_numerator(moments_of_h, denominator, order: int) -> list:
    """N_k = H D_k modulo s^k, so that H - N_k / D_k = O(s^k)."""
    return [sum(denominator[j] * moments_of_h[n - j] for j in range(min(n, len(denominator) - 1) + 1))
            for n in range(order)]


def approximate(arithmetic: Arithmetic, transfer: Transfer, requested: int) -> Approximation:
    """The highest stable order at or below the request, up to 15."""
    if isinstance(requested, bool) or not isinstance(requested, int) or not 1 <= requested <= MAXIMUM_ORDER:
        raise HurwitzError(f"requested order {requested!r}: must be 1 to {MAXIMUM_ORDER}")
    coefficients = continued_fraction(transfer.denominator)
    if not coefficients[0] > 0:
        raise HurwitzError(f"sink {transfer.sink}: the first continued-fraction coefficient c1 = "
                           f"{coefficients[0]} is not positive, so no stable order exists")

    # keep the coefficients while they are positive
    first = first_nonpositive(coefficients)
    stable = len(coefficients) if first is None else first - 1
    order = min(requested, stable)
    denominator = rebuild(coefficients, order)
    numerator = matched_numerator(moments(arithmetic, transfer, order), denominator, order)
    return Approximation(requested, order, first, coefficients,
                         arithmetic.array(numerator), arithmetic.array(denominator))
