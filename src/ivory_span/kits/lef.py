# LEF reader

import functools
from pathlib import Path

from .netlist import read_text
from .table import KitError


@functools.lru_cache(maxsize=None)
def _macro_sizes(path: str) -> dict[str, tuple[str, str] | None]:
    sizes: dict[str, tuple[str, str] | None] = {}
    macro = None
    for line in read_text(Path(path)).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
            sizes.setdefault(macro, None)
        elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            if sizes[macro] is None:
                sizes[macro] = (words[1], words[3].rstrip(";"))
        elif macro and words[:2] == ["END", macro]:
            macro = None
    return sizes


def lef_area(lef: Path, cell: str) -> float:
    sizes = _macro_sizes(str(lef))
    if cell not in sizes:
        raise KitError(f"{lef}: no MACRO {cell}")
    if sizes[cell] is None:
        raise KitError(f"{lef}: MACRO {cell} has no SIZE")

    # Convert both sides, rejecting garbled numbers
    width, height = sizes[cell]
    try:
        width_um, height_um = float(width), float(height)
    except ValueError:
        raise KitError(f"{lef}: MACRO {cell} has a garbled SIZE {width} BY {height}") from None
    if width_um <= 0 or height_um <= 0:
        raise KitError(f"{lef}: MACRO {cell} has a non-positive SIZE {width} BY {height}")
    return width_um * height_um
