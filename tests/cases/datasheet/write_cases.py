# Datasheet test cases

import csv
import json
import shutil
from pathlib import Path

from ivory_span.liberty.reader import read_library

ROOT = Path(__file__).resolve().parents[3]
CASES = Path(__file__).resolve().parent
KIT, CORNER, CELL = "ihp-sg13g2", "typ_1p20V_25C", "sg13g2_xnor2_1"
SOURCE = ROOT / "lib" / KIT / CORNER / "cells"
CELLS = CASES / "lib" / KIT / CORNER / "cells"
SIGNOFF = CASES / "signoff" / KIT

# Only own_ps and the grid-point table_ps come from the committed fragment. The kit, signoff and held-out
# values are chosen so that each error in the tests has a short hand calculation.

# Kit table points as (arc, table, index, kit value as a share of ours), an error of +25, -10, +50 and -40%
KIT_POINTS = (("A-Y", "cell_rise", (0, 0), 0.8), ("A-Y", "cell_fall", (2, 3), 1 / 0.9),
              ("A-Y@!B", "rise_transition", (7, 8), 1 / 1.5), ("B-Y", "fall_transition", (10, 10), 1 / 0.6))

# Signoff items at grid points as (item, table, index, ngspice values as shares of the table value),
# an error of -20% and -10% against the greatest ngspice value
SIGNOFF_POINTS = (("delay/A-Y/fall", "A", "", "cell_fall", (1, 2), (0.9, 1.25)),
                  ("delay/B-Y/rise", "B", "", "cell_rise", (0, 0), (1 / 1.1, 1 / 0.9)))

# Signoff items that the reader passes over or takes as they are, an error of +2% between points
SIGNOFF_ITEMS = (
    {"name": f"{CELL}/{CORNER}/leakage/mean", "status": "pass", "text": "a leakage item, which is not plotted"},
    {"name": f"{CELL}/{CORNER}/capacitance/A", "status": "pass", "text": "a capacitance item, which is not plotted"},
    {"name": f"{CELL}/{CORNER}/slew/A-Y@!B/rise/between", "status": "pass", "text": "the table gives 51 ps",
     "gate": True, "table_ps": 51.0, "ngspice_ps": [50.0, 50.0]},
    {"name": f"{CELL}/typ_0p90V_25C/delay/A-Y/fall", "status": "pass", "text": "another corner", "gate": True,
     "table_ps": 10.0, "ngspice_ps": [20.0, 20.0]},
)

# Signoff's reference check, with the note that it writes at a corner that the kit does not ship
REFERENCE_CHECK = {
    "status": "pass",
    "items": [{"name": f"{CORNER}/plain", "status": "pass", "text": "25.2 % (at most 25), the median of 4 entries",
               "gate": True}],
    "notes": ["corner typ_0p90V_25C was not compared: the kit ships none of its cells at tt, 0.9 V, 25 C"],
}


def error(table: str, slew: float, load: float, simulated: float, interpolated: float, bound: float) -> dict:
    """A held-out record as the characterisation writes it, bound in ns."""
    difference = abs(interpolated - simulated)
    return {"table": table, "slew": slew, "load": load, "simulated": simulated, "interpolated": interpolated,
            "percent": 100.0 * difference / abs(simulated),
            "ratio": difference / max(abs(simulated) * 0.05, bound)}


# Held-out errors of arc A of -0.5859375, +1.5 and -2.5%, the last 0.5 of its bound, and of arc B of +1%
ERRORS_A = [error("default/cell_rise", 2.0, 0.25, 0.512, 0.509, 0.002),
            error("default/cell_fall", 0.25, 0.05, 0.2, 0.203, 0.002),
            error("!B/rise_transition", 0.25, 0.05, 0.1, 0.0975, 0.002)]
ERRORS_B = [error("default/fall_transition", 1.0, 0.1, 0.4, 0.404, 0.002)]
HELDOUT = {
    "A": {"percent": 5.0, "picoseconds": 2.0, "points": [[2.0, 0.25], [0.25, 0.05]], "errors": ERRORS_A,
          "worst": ERRORS_A[2], "written": True},
    "B": {"percent": 5.0, "picoseconds": 2.0, "points": [[1.0, 0.1]], "errors": ERRORS_B,
          "worst": ERRORS_B[0], "written": True},
}


def timing_of(cell, related_pin: str, when: str):
    return next(timing for timing in cell.pin("Y").timings if timing.related_pin == related_pin and timing.when == when)


def main() -> None:
    CELLS.mkdir(parents=True, exist_ok=True)
    (SIGNOFF / "models").mkdir(parents=True, exist_ok=True)

    # Copy the fragment and put the held-out records into its summary
    shutil.copyfile(SOURCE / f"{CELL}.lib", CELLS / f"{CELL}.lib")
    summary = json.loads((SOURCE / f"{CELL}.json").read_text())
    for arc in summary["arcs"]:
        arc["heldout"] = HELDOUT[arc["related_pin"]]
    (CELLS / f"{CELL}.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"wrote {CELLS / CELL}.lib and .json")

    # Write the kit comparison with our values from the fragment
    cell = read_library(CELLS / f"{CELL}.lib").cell(CELL)
    path = SIGNOFF / "models" / f"reference.{CORNER}.csv"
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"])
        for arc, table, (row, column), share in KIT_POINTS:
            pins, _, when = arc.partition("@")
            own = timing_of(cell, pins.split("-")[0], when).tables[table].values[row][column] * 1000.0
            writer.writerow([CELL, arc, "combinational", table, f"{row} {column}", f"{own:g}", f"{own * share:g}"])
        writer.writerow(["sg13g2_inv_1", "A-Y", "combinational", "cell_rise", "0 0", "10", "20"])
    print(f"wrote {path}")

    # Write signoff's report with table values from the fragment
    points = []
    for name, related_pin, when, table, (row, column), shares in SIGNOFF_POINTS:
        value = timing_of(cell, related_pin, when).tables[table].values[row][column] * 1000.0
        points.append({"name": f"{CELL}/{CORNER}/{name}", "status": "pass", "text": f"the table gives {value:g} ps",
                       "gate": True, "table_ps": value, "ngspice_ps": [value * share for share in shares]})
    items = [*SIGNOFF_ITEMS[:2], *points, *SIGNOFF_ITEMS[2:]]
    report = {"verdict": "OPEN", "checks": {"reference": REFERENCE_CHECK,
                                            "arcs": {"status": "pass", "items": items}}}
    path = SIGNOFF / "report.json"
    path.write_text(json.dumps(report, indent=1) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
