# Polynomial and power-series arithmetic

import math
from fractions import Fraction

import numpy as np

# Production keeps the powers s^0 to s^15, so sixteen moments of every entry
ORDER = 16


class SeriesError(ArithmeticError):
    pass


class LogScale:
    """A real number held as its sign and the natural logarithm of its magnitude, because the
    constant terms of block determinants multiply up past the range of float64."""

    __slots__ = ("sign", "log")

    def __init__(self, sign: int, log: float):
        self.sign = sign
        self.log = log

    @classmethod
    def of(cls, value) -> "LogScale":
        if value == 0 or not math.isfinite(value):
            raise SeriesError(f"scale of {value}: must be finite and nonzero")
        return cls(1 if value > 0 else -1, math.log(abs(value)))

    def __mul__(self, other: "LogScale") -> "LogScale":
        return LogScale(self.sign * other.sign, self.log + other.log)

    def __truediv__(self, other: "LogScale") -> "LogScale":
        return LogScale(self.sign * other.sign, self.log - other.log)

    def __pow__(self, power: int) -> "LogScale":
        return LogScale(self.sign ** power, self.log * power)

    def __neg__(self) -> "LogScale":
        return LogScale(-self.sign, self.log)

    def __repr__(self) -> str:
        return f"LogScale({self.sign}, {self.log!r})"


def log10(scale) -> float:
    """Decimal logarithm of the magnitude of a scale, exact or logarithmic."""
    if isinstance(scale, LogScale):
        return scale.log / math.log(10)
    scale = Fraction(scale)
    if scale == 0:
        raise SeriesError("log10 of a zero scale")
    return math.log10(abs(scale.numerator)) - math.log10(scale.denominator)


def sign(scale) -> int:
    if isinstance(scale, LogScale):
        return scale.sign
    if scale == 0:
        raise SeriesError("sign of a zero scale")
    return 1 if scale > 0 else -1


def exponential(log: float) -> float:
    """exp(log), failing where float64 overflows or underflows to zero."""
    try:
        value = math.exp(log)
    except OverflowError:
        value = math.inf
    if not math.isfinite(value) or value == 0:
        raise SeriesError(f"exp({log:.4g}) is out of range of float64")
    return value


class Arithmetic:
    """Coefficient arrays with the powers of s on the last axis, over Fraction or float64.

    In exact mode polynomials keep every power and a division must leave no remainder. In
    production every polynomial is a power series modulo s^16 and division is ascending series
    division, which needs a nonzero constant term in the divisor."""

    def __init__(self, field: type = float, exact: bool = False):
        if field not in (Fraction, float):
            raise SeriesError(f"coefficient field {field!r}: must be Fraction or float")
        if exact and field is float:
            raise SeriesError("exact mode needs exact coefficients (Fraction), not float")
        self.field = field
        self.exact = exact
        self.dtype = object if field is Fraction else np.float64
        self.multiplications = 0

    def __repr__(self) -> str:
        mode = "exact" if self.exact else f"production mod s^{ORDER}"
        return f"Arithmetic({self.field.__name__}, {mode})"

    # coefficients and shapes

    def coefficient(self, value):
        if self.field is Fraction:
            if isinstance(value, float):
                raise SeriesError(f"coefficient {value!r}: a float cannot enter the exact field")
            return Fraction(value)
        value = float(value)
        if not math.isfinite(value):
            raise SeriesError(f"coefficient {value!r}: must be finite")
        return value

    def array(self, values) -> np.ndarray:
        values = np.asarray(values, dtype=object)
        result = np.empty(values.shape, dtype=self.dtype)
        for index, value in np.ndenumerate(values):
            result[index] = self.coefficient(value)
        return self.fit(result)

    def zeros(self, shape: tuple, length: int = 1) -> np.ndarray:
        if self.field is Fraction:
            result = np.empty(tuple(shape) + (length,), dtype=object)
            result.fill(Fraction(0))
            return result
        return np.zeros(tuple(shape) + (length,))

    def one(self) -> np.ndarray:
        result = self.zeros((), 1)
        result[0] = self.coefficient(1)
        return self.fit(result)

    def fit(self, a: np.ndarray) -> np.ndarray:
        """Production: exactly ORDER coefficients. Exact: trailing zero powers dropped."""
        length = a.shape[-1]
        if not self.exact:
            if length >= ORDER:
                return a[..., :ORDER]
            return self.pad(a, ORDER)
        while length > 1 and not np.any(a[..., length - 1] != 0):
            length -= 1
        return a[..., :length]

    def pad(self, a: np.ndarray, length: int) -> np.ndarray:
        if a.shape[-1] >= length:
            return a
        result = self.zeros(a.shape[:-1], length)
        result[..., :a.shape[-1]] = a
        return result

    # ring operations

    def add(self, a: np.ndarray, b: np.ndarray) -> np.ndarray:
        length = max(a.shape[-1], b.shape[-1])
        return self.fit(self.pad(a, length) + self.pad(b, length))

    def sub(self, a: np.ndarray, b: np.ndarray) -> np.ndarray:
        length = max(a.shape[-1], b.shape[-1])
        return self.fit(self.pad(a, length) - self.pad(b, length))

    def scale_by(self, a: np.ndarray, factor) -> np.ndarray:
        return a * self.coefficient(factor)

    def mul(self, a: np.ndarray, b: np.ndarray) -> np.ndarray:
        """Product of broadcastable coefficient arrays."""
        length = a.shape[-1] + b.shape[-1] - 1
        if not self.exact:
            length = min(length, ORDER)
        shape = np.broadcast_shapes(a.shape[:-1], b.shape[:-1])
        result = self.zeros(shape, length)
        for k in range(min(a.shape[-1], length)):
            width = min(b.shape[-1], length - k)
            result[..., k:k + width] += a[..., k:k + 1] * b[..., :width]
            self.multiplications += math.prod(shape) * width
        return self.fit(result)

    def divide(self, a: np.ndarray, d: np.ndarray) -> np.ndarray:
        """Quotient of every polynomial of a by the one polynomial d."""
        if d.ndim != 1:
            raise SeriesError(f"divisor of shape {d.shape}: must be one polynomial")
        if self.exact:
            return self._long_division(a, d)
        return self.mul(a, self.inverse(d))

    def inverse(self, d: np.ndarray) -> np.ndarray:
        """Reciprocal series of d modulo s^ORDER."""
        d = self.pad(d, ORDER)
        if d[0] == 0:
            raise SeriesError("series division by a divisor whose constant term is zero")
        result = self.zeros((), ORDER)
        result[0] = self.coefficient(1) / d[0]
        for n in range(1, ORDER):
            total = sum((d[k] * result[n - k] for k in range(1, n + 1)), self.coefficient(0))
            result[n] = -total / d[0]
        self.multiplications += ORDER * (ORDER - 1) // 2
        if self.field is float and not np.all(np.isfinite(result)):
            raise SeriesError(f"the reciprocal of a series with constant term {d[0]!r} overflows float64")
        return result

    def _long_division(self, a: np.ndarray, d: np.ndarray) -> np.ndarray:
        d = self.fit(d)
        lead = d[-1]
        if lead == 0:
            raise SeriesError("long division by the zero polynomial")
        width = d.shape[-1]
        if a.shape[-1] < width:
            if np.any(a != 0):
                raise SeriesError(f"long division leaves a remainder: dividend of degree "
                                  f"{a.shape[-1] - 1} below the divisor's {width - 1}")
            return self.zeros(a.shape[:-1], 1)
        remainder = a.copy()
        quotient = self.zeros(a.shape[:-1], a.shape[-1] - width + 1)
        for i in range(a.shape[-1] - width, -1, -1):
            quotient[..., i] = remainder[..., i + width - 1] / lead
            remainder[..., i:i + width] -= quotient[..., i:i + 1] * d
            self.multiplications += math.prod(a.shape[:-1]) * width
        if np.any(remainder[..., :width - 1] != 0):
            raise SeriesError("long division leaves a remainder, so the divisor is not a factor")
        return self.fit(quotient)

    # scales

    def scale(self, value):
        """A scale for the constant factored out of a polynomial."""
        if self.field is Fraction:
            return Fraction(value)
        return LogScale.of(float(value))

    def ratio(self, numerator, denominator):
        """numerator / denominator as a coefficient, for two scales of similar size."""
        if self.field is Fraction:
            return Fraction(numerator) / Fraction(denominator)
        quotient = numerator / denominator
        return quotient.sign * exponential(quotient.log)

    def unit(self, a: np.ndarray, constant) -> tuple[np.ndarray, object]:
        """a divided by a nonzero constant, and that constant as a scale."""
        if constant == 0:
            raise SeriesError("normalising by a zero constant")
        return a / constant, self.scale(constant)

    # series expansion

    def expand(self, numerator: np.ndarray, denominator: np.ndarray, terms: int = ORDER) -> np.ndarray:
        """The first terms coefficients of numerator / denominator about s = 0."""
        denominator = np.asarray(denominator)
        if denominator[0] == 0:
            raise SeriesError("expansion about s = 0 of a rational function with a pole there")
        result = self.zeros(numerator.shape[:-1], terms)
        padded = self.pad_to(numerator, terms)
        width = min(denominator.shape[-1], terms)
        for n in range(terms):
            total = padded[..., n].copy()
            for k in range(1, min(n, width - 1) + 1):
                total = total - denominator[k] * result[..., n - k]
            result[..., n] = total / denominator[0]
        return result

    def pad_to(self, a: np.ndarray, length: int) -> np.ndarray:
        if a.shape[-1] >= length:
            return a[..., :length]
        return self.pad(a, length)


def degree(polynomial: np.ndarray) -> int:
    """Highest power with a nonzero coefficient, -1 for the zero polynomial."""
    polynomial = np.asarray(polynomial)
    if polynomial.ndim != 1:
        raise SeriesError(f"degree of an array of shape {polynomial.shape}: must be one polynomial")
    nonzero = np.nonzero(polynomial != 0)[0]
    return int(nonzero[-1]) if nonzero.size else -1
