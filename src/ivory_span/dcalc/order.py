# Order choice and error bounds

from dataclasses import dataclass

from .response import Timing

PICO = 1e-12


@dataclass(frozen=True)
class Bound:
    """An error is allowed percent of the reference or picoseconds, whichever is larger."""

    percent: float
    picoseconds: float

    def allowed(self, reference: float) -> float:
        return max(self.percent / 100 * abs(reference), self.picoseconds * PICO)

    def __str__(self) -> str:
        return f"{self.percent:g}% or {self.picoseconds:g} ps"


# The order is chosen on the training points, and the held-out points are judged afterwards
CHOICE = Bound(2.5, 1)
JUDGED = Bound(5, 2)


@dataclass(frozen=True)
class Error:
    """One figure of one point against its reference, and its share of the bound."""

    point: str
    figure: str                     # delay or slew
    model: float
    reference: float
    share: float                    # the error over the allowed error, 1 at the bound

    @property
    def percent(self) -> float:
        return 100 * (self.model / self.reference - 1) if self.reference else float("inf")

    @property
    def picoseconds(self) -> float:
        return (self.model - self.reference) / PICO

    def __str__(self) -> str:
        return (f"{self.point} {self.figure} {self.model / PICO:.4g} ps against {self.reference / PICO:.4g} ps "
                f"({self.percent:+.2f}%, {self.picoseconds:+.3g} ps, {self.share:.2f} of the bound)")


def errors(point: str, model: Timing, reference: Timing, bound: Bound) -> list[Error]:
    found = []
    for figure in ("delay", "slew"):
        value, expected = getattr(model, figure), getattr(reference, figure)
        found.append(Error(point, figure, value, expected, abs(value - expected) / bound.allowed(expected)))
    return found


def worst(found: list[Error]) -> Error:
    """The error with the greatest share of its bound, the first of equal ones."""
    if not found:
        raise ValueError("no errors to pick the worst of")
    best = found[0]
    for error in found[1:]:
        if error.share > best.share:
            best = error
    return best


def choose(by_order: dict[int, list[Error]]) -> int | None:
    """The smallest order whose every error lies within its bound, None when none does."""
    for order in sorted(by_order):
        if by_order[order] and worst(by_order[order]).share <= 1:
            return order
    return None
