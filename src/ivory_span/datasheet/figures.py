# Error figures

import math
import statistics
from dataclasses import dataclass


@dataclass(frozen=True)
class Figures:
    """Count, median magnitude and worst signed error of one histogram, in percent."""
    count: int
    median: float | None
    worst: float | None

    def title(self, what: str) -> str:
        if not self.count:
            return f"{what}: no points"
        return f"{what}: {self.count} points, median |error| {self.median:.2f}%, worst {self.worst:+.2f}%"


def percent(value: float, reference: float) -> float:
    """The error of value against reference in percent. The reference is taken as a
    magnitude, so a positive error is always a later or slower value of ours, also
    where a delay is negative."""
    if reference == 0.0 or not math.isfinite(reference) or not math.isfinite(value):
        raise ValueError(f"no relative error of {value!r} against {reference!r}")
    return 100.0 * (value - reference) / abs(reference)


def worst(errors: list[float]) -> float:
    """The error of greatest magnitude, and of the two signs the positive one on a tie."""
    if not errors:
        raise ValueError("no error to choose the worst from")
    return max(errors, key=lambda error: (abs(error), error))


def figures(errors: list[float]) -> Figures:
    if not errors:
        return Figures(0, None, None)
    return Figures(len(errors), statistics.median(abs(error) for error in errors), worst(errors))
