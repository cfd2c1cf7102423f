# Sink response of a reduced transfer function

import math
from dataclasses import dataclass

import numpy as np

# The input ramp is given by its 20% to 80% time, so the full ramp lasts slew / 0.6
LOW, MIDDLE, HIGH = 0.2, 0.5, 0.8
RAMP_SHARE = HIGH - LOW

# A crossing is bracketed on this many points of the window, then found by brentq
SCAN_POINTS = 4096
TIME_TOLERANCE = 1e-18

# Poles closer to the real axis than this share of their magnitude are taken as real
REAL_POLE = 1e-9


class ResponseError(ValueError):
    pass


@dataclass(frozen=True)
class Timing:
    """A sink's 50% delay from the input's 50% point, and its 20% to 80% slew, in seconds."""

    delay: float
    slew: float


@dataclass(frozen=True)
class Modal:
    """H(s) = sum of residue / (s - pole) in seconds, with complex poles in conjugate pairs."""

    poles: np.ndarray
    residues: np.ndarray

    @classmethod
    def from_rational(cls, numerator, denominator, time: float) -> "Modal":
        """Poles and residues of numerator / denominator, both in ascending powers of the scaled
        variable s * time."""
        numerator = np.array([float(value) for value in numerator])
        denominator = np.array([float(value) for value in denominator])
        while denominator.size > 1 and denominator[-1] == 0:
            denominator = denominator[:-1]
        while numerator.size > 1 and numerator[-1] == 0:
            numerator = numerator[:-1]
        if denominator.size < 2:
            raise ResponseError("a transfer function without a pole has no sink response")
        if numerator.size >= denominator.size:
            raise ResponseError(f"numerator of degree {numerator.size - 1} against a denominator of degree "
                                f"{denominator.size - 1}: the transfer function must be strictly proper")
        if not time > 0:
            raise ResponseError(f"time scale {time!r}: must be positive")

        # Import scipy.signal here, because it adds a second to the start of every command
        from scipy import signal

        residues, poles, direct = signal.residue(numerator[::-1], denominator[::-1])
        if np.any(direct != 0):
            raise ResponseError("the expansion left a direct term")
        if not (np.all(np.isfinite(poles)) and np.all(np.isfinite(residues))):
            raise ResponseError("the poles or residues are not finite")
        return cls(poles / time, residues / time)

    @property
    def stable(self) -> bool:
        return bool(np.all(self.poles.real < 0))

    def dc_gain(self) -> float:
        return float(np.sum(-self.residues / self.poles).real)

    def sections(self) -> list[tuple[complex, complex]]:
        """(pole, residue) of every real pole and of the upper pole of every complex pair."""
        found = []
        for pole, residue in zip(self.poles, self.residues):
            if abs(pole.imag) <= REAL_POLE * abs(pole):
                found.append((complex(pole.real, 0), complex(residue.real, 0)))
            elif pole.imag > 0:
                found.append((complex(pole), complex(residue)))
        return found

    def ramp(self, slew: float, times) -> np.ndarray:
        """Response to a saturated ramp from 0 to 1 that starts at time 0, its 20% to 80% time
        slew. A slew of 0 gives the step response."""
        times = np.asarray(times, dtype=float)
        if slew < 0 or not math.isfinite(slew):
            raise ResponseError(f"slew {slew!r}: must be finite and not negative")
        if slew == 0:
            return self._integral(times, 0)
        rise = slew / RAMP_SHARE
        return (self._integral(times, 1) - self._integral(times - rise, 1)) / rise

    def _integral(self, times: np.ndarray, power: int) -> np.ndarray:
        """Response to the unit step (power 0) or the unit ramp t (power 1) from time 0."""
        shape = times.shape
        elapsed = np.maximum(times.reshape(-1), 0.0)
        exponent = np.multiply.outer(elapsed, self.poles)
        if power == 0:
            terms = np.expm1(exponent) / self.poles
        else:
            terms = (np.expm1(exponent) - exponent) / self.poles ** 2
        return (terms @ self.residues).real.reshape(shape)


def elmore(modal: Modal) -> float:
    """The Elmore delay, minus the first moment of H."""
    return float(np.sum(modal.residues / modal.poles ** 2).real)


def crossing(modal: Modal, slew: float, level: float, window: float) -> float:
    """The first time the ramp response reaches level within the window."""
    if not 0 < level < 1:
        raise ResponseError(f"level {level!r}: must lie between 0 and 1")
    if not window > 0:
        raise ResponseError(f"window {window!r}: must be positive")
    times = np.linspace(0.0, window, SCAN_POINTS + 1)
    values = modal.ramp(slew, times) - level
    if not np.all(np.isfinite(values)):
        raise ResponseError(f"the response is not finite within {window:.4g} s")
    above = np.nonzero(values >= 0)[0]
    if above.size == 0:
        raise ResponseError(f"the response never reaches {level:g} within {window:.4g} s")
    index = int(above[0])
    if index == 0:
        raise ResponseError(f"the response starts at or above {level:g}")
    from scipy import optimize

    return optimize.brentq(lambda t: float(modal.ramp(slew, t)) - level, times[index - 1], times[index],
                           xtol=TIME_TOLERANCE, maxiter=200)


def window(modal: Modal, slew: float) -> float:
    """A window that holds the 80% crossing of a stable RC response: the ramp and ten Elmore delays."""
    return slew / RAMP_SHARE + 10 * abs(elmore(modal))


def timing(modal: Modal, slew: float, span: float | None = None) -> Timing:
    """The sink's 50% delay from the input's 50% point and its 20% to 80% slew."""
    span = span if span is not None else window(modal, slew)
    middle = crossing(modal, slew, MIDDLE, span)
    return Timing(middle - slew / RAMP_SHARE / 2,
                  crossing(modal, slew, HIGH, span) - crossing(modal, slew, LOW, span))
