# Reduced-supply library of commit 99f5629

"""Writes ivory_sky130hd_tt_025C_1v20_99f5629.lib next to this script. It merges the fragments
lib/sky130hd/tt_025C_1v20/cells/ of sky130_fd_sc_hd__inv_1, nand2_1 and xor2_1 as they stood at
commit 99f5629 (read with git show) with the project's own merge and writer, as the merge command
does. Those fragments kept the nominal slew axis and limits at 1.2 V, so the library is the case that
tests/liberty/test_limits_sta.py expects OpenSTA to flag, and its xor2_1 table entry at the nominal
last slew and max_capacitance is the reduced-supply half of the hand calculation of the slowdown in
tests/characterise/test_committed_limits.py."""

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from ivory_span.liberty.merge import merge  # noqa: E402
from ivory_span.liberty.reader import read_library  # noqa: E402
from ivory_span.liberty.writer import GENERATED, library_text  # noqa: E402

CASES = Path(__file__).resolve().parent
COMMIT = "99f5629"
KIT, CORNER = "sky130hd", "tt_025C_1v20"
CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__xor2_1")
OUT = CASES / f"ivory_{KIT}_{CORNER}_{COMMIT}.lib"

# The reader takes only a file whose first line is the writer's own, so the source goes on the second
SOURCE = (f"/* Written by tests/cases/reduced_limits/write_case.py from the fragments {', '.join(CELLS)} "
          f"of lib/{KIT}/{CORNER}/cells at commit {COMMIT}, merged by ivory_span.liberty.merge. */")


def fragment(name: str) -> str:
    """The text of one committed fragment at COMMIT."""
    path = f"lib/{KIT}/{CORNER}/cells/{name}.lib"
    result = subprocess.run(["git", "show", f"{COMMIT}:{path}"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"git show {COMMIT}:{path} failed: {result.stderr.strip()}")
    return result.stdout


def main() -> int:
    with tempfile.TemporaryDirectory() as folder:

        # Check out the fragments
        paths = []
        for name in CELLS:
            path = Path(folder) / f"{name}.lib"
            path.write_text(fragment(name))
            paths.append(path)
            print(f"read {name}.lib of {KIT} {CORNER} at {COMMIT}")

        # Merge them and put the source under the writer's line
        text = library_text(merge(paths))
    first, rest = text.split("\n", 1)
    if first != GENERATED:
        sys.exit(f"the writer's first line is no longer {GENERATED}")
    OUT.write_text(f"{first}\n{SOURCE}\n{rest}")

    # Read the written library back
    library = read_library(OUT)
    if library_text(library) != text:
        sys.exit(f"{OUT.name} does not read back as written")
    print(f"wrote {OUT.relative_to(ROOT)} with cells {', '.join(cell.name for cell in library.cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
