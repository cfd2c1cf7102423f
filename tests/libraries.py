# Merged libraries of the committed fragments for tests

import atexit
import shutil
import tempfile
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from ivory_span.design.case import DesignCase, read_case
from ivory_span.design.netlist import Netlist, read_mapped
from ivory_span.design.yosys import Mapped, map_design
from ivory_span.liberty import writer
from ivory_span.liberty.merge import merge
from ivory_span.liberty.model import Library
from ivory_span.liberty.reader import read_library
from ivory_span.spec import read_cell_list, read_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = read_spec(ROOT / "spec" / "ivory.toml")
CORNERS = [(kit.name, corner.name) for kit in SPEC.kits for corner in kit.corners]
DESIGN = ROOT / "tests" / "cases" / "design" / "design.toml"
FOLDER = Path(tempfile.mkdtemp(prefix="ivory-libraries-"))
atexit.register(shutil.rmtree, FOLDER, ignore_errors=True)


@dataclass(frozen=True)
class MappedDesign:
    liberty: Path
    library: Library
    case: DesignCase
    mapped: Mapped
    netlist: Netlist


@cache
def merged(kit: str, corner: str) -> Path:
    """One library of every committed fragment of the kit and corner, as make merge writes it
    from lib/ alone, so that tests need no build folder."""
    names = read_cell_list(ROOT / "cells" / f"{kit}.txt")
    fragments = [ROOT / "lib" / kit / corner / "cells" / f"{name}.lib" for name in names]
    missing = [path for path in fragments if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"no committed fragment {missing[0]}")
    path = FOLDER / kit / corner / f"ivory_{kit}_{corner}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(writer.library_text(merge(fragments)))
    print(f"merged {len(fragments)} committed fragments into {path}", flush=True)
    return path


@cache
def design(kit: str, corner: str) -> MappedDesign:
    """The small design mapped onto the merged library of the kit and corner."""
    liberty = merged(kit, corner)
    case = read_case(DESIGN, kit)
    mapped = map_design(case.verilog, case.top, liberty, FOLDER / kit / corner / "design")
    library = read_library(liberty)
    return MappedDesign(liberty, library, case, mapped, read_mapped(mapped.json, case.top, library))
