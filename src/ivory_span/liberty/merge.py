# Liberty fragment merge

from dataclasses import fields, replace
from pathlib import Path

from . import model
from .reader import read_library

HEADER_FIELDS = tuple(field.name for field in fields(model.Library) if field.name not in ("templates", "cells"))


class MergeError(ValueError):
    pass


def merge(paths: list[str | Path]) -> model.Library:
    """Merges the fragments of one kit and corner, which must share their header, into one library."""
    paths = list(paths)
    if not paths:
        raise MergeError("no fragments to merge")

    first = None
    templates: dict[str, tuple[model.TableTemplate, str | Path]] = {}
    cells: dict[str, tuple[model.Cell, str | Path]] = {}
    for path in paths:
        library = read_library(path)
        if not library.cells:
            raise MergeError(f"{path}: holds no cell")

        # Compare the header with that of the first fragment
        if first is None:
            first = library
        differences = [name for name in HEADER_FIELDS if getattr(library, name) != getattr(first, name)]
        if differences:
            raise MergeError(f"{path}: its header differs from that of {paths[0]} in {', '.join(differences)}")

        # Add templates and cells not yet seen
        for template in library.templates:
            earlier, source = templates.setdefault(template.name, (template, path))
            if earlier != template:
                raise MergeError(f"{path}: template {template.name} differs from the one in {source}")
        for cell in library.cells:
            if cell.name in cells:
                raise MergeError(f"{path}: cell {cell.name} is also in {cells[cell.name][1]}")
            cells[cell.name] = (cell, path)

    return replace(first, templates=[templates[name][0] for name in sorted(templates)],
                   cells=[cells[name][0] for name in sorted(cells)])
