# One cell and corner's datasheet inputs

import math
from dataclasses import dataclass
from pathlib import Path

from ..liberty import model
from ..liberty.header import unit_scale
from ..liberty.reader import read_library
from .figures import percent
from .inputs import (Arc, DatasheetError, KitValue, SignoffReport, SignoffValue, Summary, read_reference,
                     read_signoff, read_summary)

# own_ps and the fragment are both printed to six significant digits
OWN_TOLERANCE = 1e-5


@dataclass
class Sheet:
    kit: str
    corner: str
    cell: model.Cell
    fragment: Path
    summary: Summary
    reference: Path
    report: Path
    kit_values: list[KitValue]
    kit_note: str | None
    signoff_values: list[SignoffValue]
    picoseconds: float
    femtofarads: float

    def groups(self) -> dict[Arc, model.Timing]:
        return groups_of(self.cell)

    def default_groups(self) -> list[tuple[Arc, model.Timing]]:
        return [(arc, timing) for arc, timing in self.groups().items() if not arc.when]

    def conditional_count(self) -> int:
        return sum(1 for arc in self.groups() if arc.when)

    def kit_errors(self) -> list[float]:
        return [percent(value.own, value.kit) for value in self.kit_values]

    def signoff_errors(self) -> list[float]:
        """Each table value against the greatest of signoff's ngspice values, because a
        default group holds the greatest value over the side states."""
        return [percent(value.table_ps, value.ngspice_ps[1]) for value in self.signoff_values]

    def heldout_errors(self) -> list[float]:
        """Every held-out error of the arcs that the library holds."""
        return [percent(error.interpolated, error.simulated)
                for arc in self.summary.arcs if arc.heldout.written
                for error in arc.heldout.errors]


def groups_of(cell: model.Cell) -> dict[Arc, model.Timing]:
    found = {}
    for pin in cell.pins:
        for timing in pin.timings:
            found[Arc(timing.related_pin, pin.name, timing.when)] = timing
    return found


def scales(library: model.Library, fragment: Path) -> tuple[float, float]:
    """Picoseconds in one time unit and femtofarads in one load unit of the library."""
    number, unit = library.capacitive_load_unit
    try:
        return (unit_scale(library.time_unit, "s") * 1e12, number * unit_scale(f"1{unit}", "f") * 1e15)
    except ValueError as error:
        raise DatasheetError(f"{fragment}: {error}") from None


def check_kit_values(values: list[KitValue], groups: dict[Arc, model.Timing], picoseconds: float,
                     fragment: Path) -> None:
    for value in values:
        if value.arc not in groups:
            raise DatasheetError(f"{value.where}: {fragment} has no timing group {value.arc.label}")
        table = groups[value.arc].tables[value.table]
        row, column = value.index
        if row >= len(table.index_1) or column >= len(table.index_2):
            raise DatasheetError(f"{value.where}: index {row} {column} lies outside the "
                                 f"{len(table.index_1)} x {len(table.index_2)} {value.table} of {value.arc.label}")

        # Catch a signoff run on another library than these fragments
        own = table.values[row][column] * picoseconds
        if not math.isclose(value.own, own, rel_tol=OWN_TOLERANCE):
            raise DatasheetError(f"{value.where}: own_ps {value.own:g} differs from {own:g} ps in {fragment}, "
                                 f"so signoff judged another library")


def check_signoff_values(values: list[SignoffValue], groups: dict[Arc, model.Timing], picoseconds: float,
                         fragment: Path) -> None:
    for value in values:
        if value.arc not in groups:
            raise DatasheetError(f"{value.where}: {fragment} has no timing group {value.arc.label}")
        if value.place:
            continue

        # Catch a signoff run on another library where no kit comparison does
        table = groups[value.arc].tables[value.table]
        if not any(math.isclose(value.table_ps, entry * picoseconds, rel_tol=OWN_TOLERANCE)
                   for row in table.values for entry in row):
            raise DatasheetError(f"{value.where}: table_ps {value.table_ps:g} is no entry of {value.table} of "
                                 f"{value.arc.label} in {fragment}, so signoff judged another library")


def check_summary(summary: Summary, cell: model.Cell, library: model.Library, fragment: Path) -> None:
    if summary.cell != cell.name:
        raise DatasheetError(f"{summary.path}: summarises {summary.cell}, not {cell.name}")
    if summary.time_unit != library.time_unit or summary.capacitive_load_unit != library.capacitive_load_unit:
        raise DatasheetError(f"{summary.path}: its units {summary.time_unit} and {summary.capacitive_load_unit} "
                             f"are not those of {fragment}")
    groups = groups_of(cell)
    pairs = [(arc.related_pin, arc.output) for arc in summary.arcs]
    for arc in groups:
        if (arc.related_pin, arc.output) not in pairs:
            raise DatasheetError(f"{summary.path}: no arc {arc.related_pin} to {arc.output}, which {fragment} holds")

    for arc in summary.arcs:
        whens = {found.when for found in groups if (found.related_pin, found.output) == (arc.related_pin, arc.output)}
        label = f"{arc.related_pin} to {arc.output}"
        if not arc.heldout.written:
            if whens:
                raise DatasheetError(f"{summary.path}: arc {label} is not written, but {fragment} holds it")
            continue
        if "" not in whens:
            raise DatasheetError(f"{summary.path}: arc {label} has no default timing group in {fragment}")
        for error in arc.heldout.errors:
            if error.when not in whens:
                raise DatasheetError(f"{summary.path}: arc {label}: held-out table {error.table} names a group "
                                     f"that {fragment} lacks")


def gather(kit: str, corner: str, name: str, fragment: Path, summary_path: Path, reference: Path,
           kit_values: list[KitValue], signoff: SignoffReport) -> Sheet:
    """One cell's inputs, checked against each other."""
    library = read_library(fragment)
    if [cell.name for cell in library.cells] != [name]:
        raise DatasheetError(f"{fragment}: holds {', '.join(cell.name for cell in library.cells) or 'no cell'}, "
                             f"not {name} alone")
    cell = library.cells[0]
    picoseconds, femtofarads = scales(library, fragment)

    # Check the kit comparison and signoff's runs against the fragment
    groups = groups_of(cell)
    if signoff.unshipped is None and not kit_values:
        raise DatasheetError(f"{reference}: no table point of {name}")
    check_kit_values(kit_values, groups, picoseconds, fragment)
    signoff_values = signoff.values.get(name, [])
    if not signoff_values:
        raise DatasheetError(f"{signoff.path}: no delay or slew item of {name} at {corner} in checks.arcs")
    check_signoff_values(signoff_values, groups, picoseconds, fragment)

    summary = read_summary(summary_path)
    check_summary(summary, cell, library, fragment)
    return Sheet(kit, corner, cell, fragment, summary, reference, signoff.path, kit_values, signoff.unshipped,
                 signoff_values, picoseconds, femtofarads)


def read_corner(kit: str, corner: str, cells: list[str], fragments: Path, signoff: Path) -> list[Sheet]:
    """The inputs of every cell of one kit and corner, all read before any page is drawn. Signoff
    writes no kit comparison at a corner that the kit does not ship, and its report says so."""
    folder = fragments / kit / corner / "cells"
    reference = signoff / kit / "models" / f"reference.{corner}.csv"
    report = read_signoff(signoff / kit / "report.json", corner)
    if report.unshipped is None:
        kit_values = read_reference(reference)
    elif reference.exists():
        raise DatasheetError(f"{reference}: a kit comparison, but {report.path} says: {report.unshipped}")
    else:
        kit_values = {}
    return [gather(kit, corner, name, folder / f"{name}.lib", folder / f"{name}.json", reference,
                   kit_values.get(name, []), report) for name in cells]
