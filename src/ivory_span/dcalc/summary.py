# Report of the test nets

from pathlib import Path

from .nets import FLOAT_ORDERS, Judged, Outcome
from .order import CHOICE, JUDGED, Error


def class_key(judged: Judged) -> str:
    return judged.kind if judged.requested is None else f"{judged.kind}@{judged.requested}"


def pending_key(judged: Judged) -> str:
    return f"ivory-span:nets:{class_key(judged)}"


def short(error: Error | None) -> str:
    if error is None:
        return "none"
    return f"{error.share:.2f} ({error.point} {error.figure}, {error.percent:+.2f}%, {error.picoseconds:+.3g} ps)"


def verdict(judged: Judged) -> str:
    if judged.refused:
        return "refused"
    return "met" if judged.met else "missed"


def findings(outcome: Outcome, pending_keys: set[str]) -> list[str]:
    """What fails the run: an offered class that misses its held-out points, a refused class that
    the pending list does not name, and a class that the list names but that meets its bound."""
    found = []
    for judged in outcome.judged:
        key = pending_key(judged)
        if judged.refused:
            if key not in pending_keys:
                found.append(f"class {class_key(judged)} is refused ({judged.refused}) and is not listed as {key}")
            continue
        if not judged.met:
            reasons = judged.failures[:3] + [f"held-out worst {label} {short(error)}"
                                             for label, error in (("closed form", judged.closed_form),
                                                                  ("playback", judged.playback))
                                             if error is not None and error.share > 1]
            found.append(f"class {class_key(judged)} misses {JUDGED}: " + "; ".join(reasons))
        elif key in pending_keys:
            found.append(f"class {class_key(judged)} meets its bound, so its row {key} must be removed")
    return found


def write(outcome: Outcome, path: Path, run: str) -> None:
    lines = ["# Wire timing of the test nets", "",
             f"Written by `python -m ivory_span nets` (`make nets`) at commit {run}, from the cases of",
             "`tests/cases/nets/cases.toml`. Each case is reduced from its SPEF and partition, and the",
             "reference is ngspice on the case's own netlist of the full RC net, driven by the same ramp",
             "through the same driver resistance, with every other driver of a bus held at 0 V.", "",
             f"Each class's order is the smallest of {FLOAT_ORDERS.start} to {FLOAT_ORDERS.stop - 1} whose "
             f"closed-form sink delays and slews lie within {CHOICE} of the full net at every training",
             f"point. The held-out points (the held-out sinks at every slew, and every sink at the held-out",
             f"slews) are judged afterwards at {JUDGED}, by the closed form and by the ngspice playback",
             "of the same model as modal sections. Figures are the worst share of the bound, 1 at the bound.",
             "The last column compares the closed form with its own playback at every point, as a share of",
             f"{CHOICE}.", "",
             "| class | cases | order | orders used | training worst | held-out closed form | held-out playback "
             "| closed form against playback | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    for judged in outcome.judged:
        order = "refused" if judged.order is None else (
            str(judged.order) if judged.requested is None else f"{judged.requested} requested")
        used = "" if judged.orders is None else (
            str(judged.orders[0]) if judged.orders[0] == judged.orders[1] else f"{judged.orders[0]} to {judged.orders[1]}")
        training = short(judged.training) if judged.requested is None else "not chosen"
        lines.append(f"| {class_key(judged)} | {', '.join(judged.cases)} | {order} | {used} | {training} | "
                     f"{short(judged.closed_form)} | {short(judged.playback)} | {short(judged.agreement)} | "
                     f"{verdict(judged)} |")

    # requested orders
    for judged in outcome.judged:
        if judged.requested is None:
            continue
        lines += ["", f"## Class {judged.kind} at the requested order {judged.requested}", "",
                  "This class is reduced again on Fraction coefficients, because float64 loses the high "
                  "powers that high orders need. Each sink uses the highest stable order at or below the "
                  "request, one below its first non-positive continued-fraction coefficient.", "",
                  "| sink | first non-positive coefficient |", "|---|---|"]
        for sink, index in judged.first_nonpositive.items():
            lines.append(f"| {sink} | {'none' if index is None else f'c{index}'} |")

    # refusals and failures
    for judged in outcome.judged:
        if judged.refused or judged.failures:
            lines += ["", f"## Class {class_key(judged)}", ""]
            if judged.refused:
                lines.append(f"Refused: {judged.refused}.")
            lines += [f"- {failure}" for failure in judged.failures]

    if outcome.speed is not None:
        speed = outcome.speed
        ratio = speed.transient / speed.reduction
        lines += ["", "## Reduction against one transient", "",
                  f"Both were run in the same `make nets` run on one core: the reduction of {speed.case}",
                  f"({speed.nodes} nodes) from reading its SPEF to the models of all its sinks at order "
                  f"{FLOAT_ORDERS.stop - 1},",
                  "and one ngspice transient of its full net at its first training slew, loading included.", "",
                  "| case | nodes | reduction CPU s | one transient CPU s | transient over reduction |",
                  "|---|---|---|---|---|",
                  f"| {speed.case} | {speed.nodes} | {speed.reduction:.2f} | {speed.transient:.2f} | {ratio:.2f} |"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
