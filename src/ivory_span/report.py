# Corner reports

import json
import subprocess
from pathlib import Path

from .characterise import heldout, limits, supply
from .characterise.arc import MAX_POINTS, REFINE_PERCENT, REFINE_PICOSECONDS
from .liberty.header import unit_scale
from .pending import between_ratio, missed_between


class ReportError(ValueError):
    pass


def commit(outputs: Path | None = None) -> str:
    """The commit of HEAD, and whether tracked files differ from it. Changes under
    outputs, the folder that the reports are written to, are left out, so one
    report of a run does not mark the next as made from changed files."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise ReportError(f"git rev-parse failed: {result.stderr.strip()}")
    paths = ["--", "."] + ([f":(exclude){outputs}"] if outputs is not None else [])
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", *paths],
                            capture_output=True, text=True, check=False)
    if status.returncode != 0:
        raise ReportError(f"git status failed: {status.stderr.strip()}")
    return result.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


class ReferenceCountError(ValueError):
    pass


def corner_reference(check: dict, corner: str) -> tuple[dict | None, str | None]:
    """Signoff's one reference item for a corner, or else its one note that the kit ships
    no table there."""
    items = [item for item in check["items"]
             if isinstance(item, dict) and isinstance(item.get("name"), str) and item["name"].startswith(f"{corner}/")]
    notes = [note for note in check.get("notes", []) if f"corner {corner} " in note]
    if len(items) == 1 and not notes:
        return items[0], None
    if not items and len(notes) == 1:
        return None, notes[0]
    raise ReferenceCountError(f"{len(items)} reference items and {len(notes)} notes for {corner}, not one of either")


def reference_text(report: dict, corner: str) -> str:
    """Signoff's kit median at a corner, or its note that the kit ships no table there."""
    try:
        item, note = corner_reference(report["checks"]["reference"], corner)
    except ReferenceCountError as error:
        raise ReportError(f"signoff's report has {error}") from None
    if item is not None:
        return f"Signoff's reference check gives {item['text']} ({item['status']})."
    return f"Signoff's reference check has no figure here: {note}."


def read_json(path: Path, what: str) -> dict:
    if not path.is_file():
        raise ReportError(f"{path}: no {what}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: garbled {what} ({error})") from None


def field(record: dict, key: str, path: Path):
    if key not in record:
        raise ReportError(f"{path}: the cell summary lacks {key}")
    return record[key]


def picoseconds(value: float, time_unit: str, path: Path) -> float:
    try:
        return value * unit_scale(time_unit, "s") * 1e12
    except ValueError as error:
        raise ReportError(f"{path}: time_unit {time_unit!r}: {error}") from None


def heldout_text(arc: dict, time_unit: str, path: Path) -> tuple[str, bool]:
    """The worst held-out error of an arc, and whether the arc is in the library."""
    record = field(arc, "heldout", path)
    try:
        worst, kept = record["worst"], record["written"]
        text = (f"{worst['percent']:.2f}% ({picoseconds(abs(worst['interpolated'] - worst['simulated']), time_unit, path):.2f} ps) "
                f"in {worst['table']}")
    except (KeyError, TypeError) as error:
        raise ReportError(f"{path}: garbled held-out record of {arc.get('related_pin')} ({error!r})") from None
    return text, kept


def capped_sentence(cell: str, arc: dict, error: str) -> str:
    axes = " and ".join(arc["capped"])
    verdict = ("past the held-out bound, so the arc is left out of the library" if between_ratio(arc) > 1.0
               else "within the held-out bound, so its tables are coarser than the rule asks")
    return (f"{cell} {arc['related_pin']} to {arc['output']} reached the {MAX_POINTS}-point limit on {axes} "
            f"with a point between grid points still off by {error} in {arc['worst_midpoint']['table']}, "
            f"{verdict}.")


def limits_lines(fragments: Path, records: list[tuple[Path, dict]]) -> list[str]:
    """The section on the slew and load limits of a reduced-supply corner, from its
    limits.json and each cell summary's limits record."""
    path = fragments.parent / "limits.json"
    found = read_json(path, "limits record")
    try:
        worst, unit = found["set_by"], found["time_unit"]
        ratios: dict[str, dict] = {}
        for item in found["slowdowns"]:
            if item["cell"] not in ratios or item["ratio"] > ratios[item["cell"]]["ratio"]:
                ratios[item["cell"]] = item
        lines = ["## Slew and load limits", "",
                 f"At {found['vdd']:g} V the slew axis of every arc ends at S = {found['slew_end']:g} "
                 f"(time unit {unit}), which is also the max_transition of every input pin. S is the "
                 f"nominal header's default_max_transition of {found['default_max_transition']:g} times "
                 f"{found['ratio']:.4f}, the greatest ratio over the cell list of a transition at {found['vdd']:g} V "
                 f"to the same transition at {found['nominal_vdd']:g} V ({found['nominal_corner']}), both at "
                 f"that slew and the nominal max_capacitance. {worst['cell']} {worst['related_pin']} to "
                 f"{worst['output']} {worst['table']} sets it, at {worst['reduced']:.6g} against "
                 f"{worst['nominal']:.6g}.", "",
                 "| cell | greatest ratio | in |", "|---|---|---|"]
        lines += [f"| {cell} | {item['ratio']:.4f} | {item['related_pin']} to {item['output']} {item['table']} |"
                  for cell, item in ratios.items()]
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: garbled limits record ({error!r})") from None
    lines += ["", f"Each output's max_capacitance is the nominal one where the pin's greatest transition at "
              f"input S is at most {100 * limits.HIGHEST_SHARE:g}% of S there. Otherwise it is a load found "
              f"by search at which that transition lies between {100 * limits.LOWEST_SHARE:g}% and "
              f"{100 * limits.HIGHEST_SHARE:g}% of S, and the load axis ends there. The closure check then "
              f"requires that no transition of the written tables exceeds S at a slew up to S and a load "
              f"up to max_capacitance, or the cell is not written.", "",
              "| cell | output | max_capacitance | nominal | search rounds | greatest transition within the "
              "limits | written |", "|---|---|---|---|---|---|---|"]
    for summary_path, summary in records:
        record = field(summary, "limits", summary_path)
        try:
            greatest = record["closure"]["greatest"]
            for output, pin in record["pins"].items():
                lines.append(f"| {summary['cell']} | {output} | {pin['max_capacitance']:g} | {pin['nominal']:g} | "
                             f"{pin['rounds']} | {greatest['value']:.6g} in {greatest['related_pin']} to "
                             f"{greatest['pin']} {greatest['group']}/{greatest['table']} | "
                             f"{'yes' if record['written'] else 'no'} |")
        except (KeyError, TypeError, ValueError) as error:
            raise ReportError(f"{summary_path}: garbled limits record ({error!r})") from None
    return lines + [""]


def corner_report(kit: str, corner: str, fragments: Path, signoff_report: Path,
                  outputs: Path | None = None) -> str:
    summaries = sorted(fragments.glob("*.json"))
    if not summaries:
        raise ReportError(f"no cell summaries in {fragments}")
    report = read_json(signoff_report, "signoff report")
    reference = reference_text(report, corner)

    # Read every arc of every summary
    rows, capped, left_out, power_out, records = [], [], [], [], []
    for path in summaries:
        summary = read_json(path, "cell summary")
        records.append((path, summary))
        cell, time_unit = field(summary, "cell", path), field(summary, "time_unit", path)
        for arc in field(summary, "arcs", path):
            worst = arc["worst_midpoint"]
            error = "none" if worst is None else \
                f"{worst['percent']:.2f}% ({picoseconds(worst['error'], time_unit, path):.2f} ps)"
            mark = " (capped)" if arc["capped"] else ""
            held, kept = heldout_text(arc, time_unit, path)
            rows.append(f"| {cell} | {arc['related_pin']} to {arc['output']} | {arc['timing_sense']} | "
                        f"{len(arc['side_states'])} | {arc['grid'][0]} x {arc['grid'][1]}{mark} | "
                        f"{arc['rounds']} | {error} | {worst['table'] if worst else ''} | {held} |")
            if not kept and missed_between(arc):
                left_out.append(f"{cell} {arc['related_pin']} to {arc['output']} missed by {error} between grid "
                                f"points in {worst['table']}, so it is left out of the library.")
            elif not kept:
                left_out.append(f"{cell} {arc['related_pin']} to {arc['output']} missed by {held}, so it is "
                                f"left out of the library.")
            if arc["capped"]:
                capped.append(capped_sentence(cell, arc, error))
            power = field(arc, "power", path)
            if not power["written"]:
                power_out.append(f"| {cell} | {arc['related_pin']} to {arc['output']} | "
                                 f"{100 * power['supply_share']:.3f}% |")
        for record in field(summary, "input_power", path):
            if not record["written"]:
                power_out.append(f"| {cell} | {record['pin']} with {record['when']} | "
                                 f"{100 * record['supply_share']:.3f}% |")

    lines = [f"# {kit} at {corner}", "",
             "Generated by `make reports` (`python -m ivory_span report`) from the cell summaries beside the "
             "fragments that `make lib` committed under `lib/`, and from signoff's report.json.", "",
             f"Sign-off: `signoff run signoff/{kit}.toml` (verdict {report['verdict']}) on the library merged "
             f"from these fragments, with the CI sample rebuilt, at commit {commit(outputs)}.", "",
             "## Kit median error", "",
             reference, ""]
    start = "the kit's grid of that cell"
    if (fragments.parent / "limits.json").is_file():
        lines += limits_lines(fragments, records)
        start += (", each axis stretched on a log scale from its first point to S or to max_capacitance with "
                  "the same count of points")
    lines += ["## Grids", "",
              f"Each arc's grid started from {start}. Every grid point, the midpoint of every interval on "
              f"every grid line and the centre of every grid cell were simulated. A midpoint whose estimate "
              f"from its interval missed ngspice by more than {REFINE_PERCENT:g}% and by more than "
              f"{REFINE_PICOSECONDS:g} ps became a grid point, and so did the middle of the interval along which "
              f"a centre past that bound was worse estimated, up to {MAX_POINTS} points an axis. The worst "
              f"midpoint error is the largest error of a midpoint or a centre of the settled grid, as a share of "
              f"the simulated value and in ps. An arc whose grid reached the limit with that error past the "
              f"held-out bound is left out of the library.", ""]
    if capped:
        lines += capped + [""]
    else:
        lines += [f"No arc reached the {MAX_POINTS}-point limit.", ""]
    lines += ["## Held-out points", "",
              f"After its grid had settled, every arc was simulated at points that the refinement never "
              f"saw, each inside an interval of both axes: {heldout.COUNT} spread over the grid, the first in "
              f"the last interval of both, and one in every other cell of the last interval of either axis. "
              f"The worst held-out error is the largest error of any written table (each side "
              f"state's and the default group's) as a share of the bound, {heldout.HELDOUT_PERCENT:g}% or "
              f"{heldout.HELDOUT_PICOSECONDS:g} ps, whichever is larger. An arc past it is left out of the "
              f"library.", ""]
    lines += (left_out or ["Every arc is within the bound, and the library holds them all."]) + [""]
    lines += ["## Internal power", "",
              f"A point's energy counts when the supply current is back at leakage at the end of both "
              f"intervals, within {100 * supply.SETTLE_SHARE:g}% of the edges' internal energies. The "
              f"internal_power groups of an arc or an input pin's side state with a point still off leakage "
              f"after the last window are left out of the library.", ""]
    if power_out:
        lines += ["| cell | arc or input state | supply current off leakage |", "|---|---|---|"] + power_out + [""]
    else:
        lines += ["Every arc and input state settled, and the library holds all their groups.", ""]
    lines += ["## Arcs", "",
              "| cell | arc | sense | side states | grid | rounds | worst midpoint error | table | "
              "worst held-out error |",
              "|---|---|---|---|---|---|---|---|---|"] + rows
    return "\n".join(lines) + "\n"
