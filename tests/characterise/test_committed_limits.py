# Committed reduced-supply libraries against their limits

import json
from pathlib import Path

import pytest

from ivory_span.characterise import limits
from ivory_span.liberty.reader import read_library
from ivory_span.spec import read_cell_list, read_spec

ROOT = Path(__file__).resolve().parents[2]
SPEC = read_spec(ROOT / "spec" / "ivory.toml")
LOWERED = [(kit.name, corner.name) for kit in SPEC.kits for corner in kit.corners if corner.supply != "nominal"]
OLD_LIBRARY = ROOT / "tests" / "cases" / "reduced_limits" / "ivory_sky130hd_tt_025C_1v20_99f5629.lib"


def default_table(path: Path, cell: str, related_pin: str, output: str, name: str):
    timings = [timing for timing in read_library(path).cell(cell).pin(output).timings
               if timing.related_pin == related_pin and not timing.when]
    assert len(timings) == 1, f"{path.name}: {len(timings)} default arcs {related_pin}->{output} of {cell}"
    return timings[0].tables[name]


def entry(table, slew: float, load: float) -> float:
    """A table's value at a grid point, which must be on both axes."""
    assert slew in table.index_1 and load in table.index_2, f"({slew}, {load}) is not a grid point"
    return table.values[table.index_1.index(slew)][table.index_2.index(load)]


@pytest.mark.parametrize("kit, corner", LOWERED)
def test_committed_fragments_close_on_their_limits(kit, corner):
    folder = ROOT / "lib" / kit / corner
    record = json.loads((folder / "limits.json").read_text())
    end = record["slew_end"]
    print(f"\n{kit} {corner}: S = {end:g}, {record['ratio']:.4f} times {record['default_max_transition']:g}")
    assert end == limits.rounded(record["default_max_transition"] * record["ratio"])

    for name in read_cell_list(ROOT / "cells" / f"{kit}.txt"):
        summary = json.loads((folder / "cells" / f"{name}.json").read_text())
        fragment = folder / "cells" / f"{name}.lib"
        if not summary["limits"]["written"]:
            assert not fragment.exists(), f"{name} failed its closure check but has a fragment"
            print(f"  {name}: not written, greatest transition {summary['limits']['closure']['greatest']['value']:g}")
            continue
        library = read_library(fragment)
        assert limits.library_end(library) == end
        excesses, greatest = limits.closure(library, end)
        print(f"  {name}: greatest transition {greatest.describe()}")
        assert not excesses, [excess.describe() for excess in excesses]
        for output, pin in summary["limits"]["pins"].items():
            assert library.cells[0].pin(output).max_capacitance == pin["max_capacitance"] <= pin["nominal"]


def test_slowdown_ratio_by_hand_from_two_table_entries():
    """The ratio that sets S at sky130hd tt_025C_1v20, against one default table entry of
    the library of 99f5629, which kept the nominal axes at 1.2 V, over the same entry of the
    committed tt_025C_1v80 fragment, both at the nominal last slew and max_capacitance."""
    record = json.loads((ROOT / "lib" / "sky130hd" / "tt_025C_1v20" / "limits.json").read_text())
    worst = record["set_by"]
    cell, related_pin, output = worst["cell"], worst["related_pin"], worst["output"]
    nominal_path = ROOT / "lib" / "sky130hd" / "tt_025C_1v80" / "cells" / f"{cell}.lib"
    load = read_library(nominal_path).cell(cell).pin(output).max_capacitance
    slew = record["default_max_transition"]

    ratios = {}
    for name in limits.TRANSITIONS:
        reduced = entry(default_table(OLD_LIBRARY, cell, related_pin, output, name), slew, load)
        nominal = entry(default_table(nominal_path, cell, related_pin, output, name), slew, load)
        ratios[name] = reduced / nominal
        print(f"{cell} {related_pin}->{output} {name} at {slew:g} and {load:g}: {reduced:g} at 1.2 V, "
              f"{nominal:g} at 1.8 V, ratio {ratios[name]:.5f}")
    print(f"limits.json: {worst['table']} ratio {record['ratio']:.5f}, S = {record['slew_end']:g}")

    # The two edges differ by more than the tolerance, so a swapped edge would fail
    hand = ratios[worst["table"]]
    other = ratios[next(name for name in limits.TRANSITIONS if name != worst["table"])]
    assert abs(other / hand - 1) > 0.02
    assert record["ratio"] == pytest.approx(hand, rel=5e-3)
    assert record["slew_end"] == pytest.approx(slew * hand, rel=5e-3)
