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

# Only own_ps comes from the committed fragment. The kit, signoff and held-out values are chosen so
# that the tests can check the errors by hand.

# Kit table points as (arc, table, index, kit value as a share of ours), an error of +25, -10, +50 and -40%
KIT_POINTS = (("A-Y", "cell_rise", (0, 0), 0.8), ("A-Y", "cell_fall", (2, 3), 1 / 0.9),
              ("A-Y@!B", "rise_transition", (7, 8), 1 / 1.5), ("B-Y", "fall_transition", (10, 10), 1 / 0.6))

# Signoff items, an error of -20, +2 and -10% against the greatest ngspice value
SIGNOFF_ITEMS = (
    {"name": f"{CELL}/{CORNER}/leakage/mean", "status": "pass", "text": "a leakage item, which is not plotted"},
    {"name": f"{CELL}/{CORNER}/delay/A-Y/fall", "status": "pass", "text": "the table gives 100 ps", "gate": True,
     "table_ps": 100.0, "ngspice_ps": [80.0, 125.0]},
    {"name": f"{CELL}/{CORNER}/slew/A-Y@!B/rise/between", "status": "pass", "text": "the table gives 51 ps",
     "gate": True, "table_ps": 51.0, "ngspice_ps": [50.0, 50.0]},
    {"name": f"{CELL}/{CORNER}/delay/B-Y/rise", "status": "pass", "text": "the table gives 99 ps", "gate": True,
     "table_ps": 99.0, "ngspice_ps": [90.0, 110.0]},
    {"name": f"{CELL}/typ_0p90V_25C/delay/A-Y/fall", "status": "pass", "text": "another corner", "gate": True,
     "table_ps": 10.0, "ngspice_ps": [20.0, 20.0]},
)

# Held-out errors of arc A of -0.5859375, +1.5 and -2.5%; the last is 0.5 of its bound
HELDOUT = {
    "percent": 5.0, "picoseconds": 2.0,
    "points": [[2.0, 0.25], [0.25, 0.05]],
    "errors": [
        {"table": "default/cell_rise", "slew": 2.0, "load": 0.25, "simulated": 0.512, "interpolated": 0.509,
         "percent": 0.59},
        {"table": "default/cell_fall", "slew": 0.25, "load": 0.05, "simulated": 0.2, "interpolated": 0.203,
         "percent": 1.5},
        {"table": "!B/rise_transition", "slew": 0.25, "load": 0.05, "simulated": 0.1, "interpolated": 0.0975,
         "percent": 2.5},
    ],
    "worst": {"table": "!B/rise_transition", "slew": 0.25, "load": 0.05, "simulated": 0.1, "interpolated": 0.0975,
              "percent": 2.5, "ratio": 0.5},
    "written": True,
}


def main() -> None:
    CELLS.mkdir(parents=True, exist_ok=True)
    (SIGNOFF / "models").mkdir(parents=True, exist_ok=True)

    # Copy the fragment and add held-out points to arc A of its summary alone
    shutil.copyfile(SOURCE / f"{CELL}.lib", CELLS / f"{CELL}.lib")
    summary = json.loads((SOURCE / f"{CELL}.json").read_text())
    for arc in summary["arcs"]:
        arc.pop("heldout", None)
        if arc["related_pin"] == "A":
            arc["heldout"] = HELDOUT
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
            related_pin = pins.split("-")[0]
            timing = next(timing for timing in cell.pin("Y").timings
                          if timing.related_pin == related_pin and timing.when == when)
            own = timing.tables[table].values[row][column] * 1000.0
            writer.writerow([CELL, arc, "combinational", table, f"{row} {column}", f"{own:g}", f"{own * share:g}"])
        writer.writerow(["sg13g2_inv_1", "A-Y", "combinational", "cell_rise", "0 0", "10", "20"])
    print(f"wrote {path}")

    path = SIGNOFF / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "checks": {"arcs": {"status": "pass", "items": list(SIGNOFF_ITEMS)}}},
                               indent=1) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
