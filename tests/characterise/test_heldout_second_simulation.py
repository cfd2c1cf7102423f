# Held-out point against a second simulation

import json
import math
import re

import pytest

from ivory_span import cli, kits
from ivory_span.characterise import grid
from ivory_span.characterise.setting import setting_of
from ivory_span.liberty.model import TIMING_TABLES
from ivory_span.liberty.reader import read_library
from ivory_span.spice import ngspice

from .test_default_arcs import ROOT, SPEC

KIT = "sky130hd"
CORNER = "tt_025C_1v20"
CELL = "sky130_fd_sc_hd__inv_1"
RELATED = "A"
OUTPUT = "Y"
FOLDER = ROOT / "lib" / KIT / CORNER / "cells"
SUMMARY = FOLDER / f"{CELL}.json"
FRAGMENT = FOLDER / f"{CELL}.lib"

# The bound is far below the gap between the rise and fall figures at this point (more
# than a factor of 2 at the reduced supply), so a doubled value or a swapped edge fails.
BOUND_PERCENT = 1.0
BOUND_PICOSECONDS = 1.0

# Liberty values are written to six significant digits
PRINTED = 5e-6

STEP = 2e-12
START = 100e-12
WINDOW_FACTOR = 3
SETTLE_FRACTION = 0.005
EDGES = ("rise", "fall")


def bound(seconds: float) -> float:
    return max(abs(seconds) * BOUND_PERCENT / 100, BOUND_PICOSECONDS * 1e-12)


def within(written: float, ours: float) -> bool:
    return abs(written - ours) <= bound(ours)


@pytest.mark.parametrize("written, ours, inside", [
    (3.680e-9, 3.644e-9, True), (3.681e-9, 3.644e-9, False),          # 1% of 3644 ps is 36.44 ps
    (3.608e-9, 3.644e-9, True), (3.607e-9, 3.644e-9, False),
    (50.99e-12, 50e-12, True), (51.01e-12, 50e-12, False),            # 1 ps beats 1% of 50 ps
    (49.01e-12, 50e-12, True), (48.99e-12, 50e-12, False),
    (7.288e-9, 3.644e-9, False), (1.516e-9, 3.644e-9, False),         # doubled, and the other edge
])
def test_within_limits(written, ours, inside):
    assert within(written, ours) == inside


def first_heldout_point(summary: dict, label: str) -> tuple[tuple[float, float], dict[str, dict[str, float]]]:
    """The first held-out point of the RELATED to OUTPUT arc, and the simulated and
    interpolated values of each default table there, in the library's units."""
    arcs = [arc for arc in summary.get("arcs", [])
            if arc.get("related_pin") == RELATED and arc.get("output") == OUTPUT]
    if len(arcs) != 1:
        pytest.fail(f"{label}: {len(arcs)} arcs from {RELATED} to {OUTPUT}, not one")
    heldout = arcs[0].get("heldout")
    if not heldout or not heldout.get("points"):
        pytest.fail(f"{label}: the {RELATED} to {OUTPUT} arc has no held-out points")
    point = tuple(heldout["points"][0])

    # take each default table once at the point
    values: dict[str, dict[str, float]] = {}
    for record in heldout.get("errors", []):
        if (record.get("slew"), record.get("load")) != point:
            continue
        group, _, name = str(record.get("table")).partition("/")
        if group != "default":
            continue
        if name not in TIMING_TABLES:
            pytest.fail(f"{label}: unknown held-out table {record.get('table')!r}")
        if name in values:
            pytest.fail(f"{label}: default/{name} is recorded twice at the first held-out point")
        values[name] = {}
        for field in ("simulated", "interpolated"):
            value = record.get(field)
            if not isinstance(value, float | int) or not math.isfinite(value) or value <= 0:
                pytest.fail(f"{label}: default/{name} has the {field} value {value!r}")
            values[name][field] = float(value)

    missing = [name for name in TIMING_TABLES if name not in values]
    if missing:
        pytest.fail(f"{label}: no simulated {', '.join(missing)} at the first held-out point")
    return point, values


RECORDS = [{"table": f"default/{name}", "slew": 1.4, "load": 0.1, "simulated": value, "interpolated": value + 0.01}
           for name, value in zip(TIMING_TABLES, (3.6, 1.5, 3.8, 0.96))]
SUMMARY_CASE = {"arcs": [{"output": "Y", "related_pin": "A",
                          "heldout": {"points": [[1.4, 0.1], [0.4, 0.01]], "errors": RECORDS}}]}


def changed(records: list[dict]) -> dict:
    return {"arcs": [{"output": "Y", "related_pin": "A", "heldout": {"points": [[1.4, 0.1]], "errors": records}}]}


def test_first_heldout_point_reads_a_summary():
    point, values = first_heldout_point(SUMMARY_CASE, "case")
    assert point == (1.4, 0.1)
    assert {name: value["simulated"] for name, value in values.items()} == \
        {"cell_rise": 3.6, "cell_fall": 1.5, "rise_transition": 3.8, "fall_transition": 0.96}
    assert values["cell_rise"]["interpolated"] == 3.61


def test_first_heldout_point_passes_over_other_points_and_groups():
    records = RECORDS + [dict(RECORDS[0], slew=0.4, load=0.01, simulated=9.0),
                         dict(RECORDS[0], table="A/cell_rise", simulated=9.0)]
    assert first_heldout_point(changed(records), "case")[1]["cell_rise"]["simulated"] == 3.6


@pytest.mark.parametrize("summary, message", [
    ({}, "0 arcs"),
    ({"arcs": SUMMARY_CASE["arcs"] * 2}, "2 arcs"),
    ({"arcs": [{"output": "Y", "related_pin": "A"}]}, "no held-out points"),
    ({"arcs": [{"output": "Y", "related_pin": "A", "heldout": {"points": [], "errors": RECORDS}}]},
     "no held-out points"),
    (changed(RECORDS[1:]), "no simulated cell_rise"),
    (changed(RECORDS + RECORDS[:1]), "recorded twice"),
    (changed([dict(RECORDS[0], table="default/cell_ris")] + RECORDS[1:]), "unknown held-out table"),
    (changed([dict(RECORDS[0], simulated=math.nan)] + RECORDS[1:]), "simulated value nan"),
    (changed([dict(RECORDS[0], simulated="3.6")] + RECORDS[1:]), "simulated value '3.6'"),
    (changed([dict(RECORDS[0], simulated=0.0)] + RECORDS[1:]), "simulated value 0.0"),
    (changed([{key: value for key, value in RECORDS[0].items() if key != "interpolated"}] + RECORDS[1:]),
     "interpolated value None"),
])
def test_first_heldout_point_rejects_a_broken_summary(summary, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        first_heldout_point(summary, "case")


def ramp(units, slew: float, input_edge: str) -> float:
    """The full swing time of an input ramp whose slew is in seconds."""
    lower = getattr(units, f"slew_lower_threshold_pct_{input_edge}")
    upper = getattr(units, f"slew_upper_threshold_pct_{input_edge}")
    return slew * units.slew_derate_from_library * 100 / (upper - lower)


def second_deck(setting, facts, slew: float, load: float, stop: float) -> str:
    """Both output edges of the inverter from the DC operating point, an instance an
    output edge. The slew and stop time are in seconds, the load in farads."""
    units, vdd = setting.header, setting.vdd
    lines = [f"* second simulation of {facts.name} at {setting.corner_name}, both edges of {OUTPUT}"]
    lines += setting.files.model_lines(setting.process)
    lines += [f'.include "{setting.files.spice}"', f".temp {setting.temp:g}"]

    # connect supplies
    for pin in kits.PG_PINS[facts.kit]:
        lines.append(f"v{pin} {pin} 0 {kits.supply_of(facts.kit, pin, vdd):g}")

    for edge in EDGES:
        input_edge = "fall" if edge == "rise" else "rise"
        before, after = (vdd, 0.0) if input_edge == "fall" else (0.0, vdd)
        swing = ramp(units, slew, input_edge)
        nodes = {RELATED: f"a_{edge}", OUTPUT: f"y_{edge}"}

        # add the input ramp, cell and load of one output edge
        lines.append(f"va_{edge} a_{edge} 0 pwl(0 {before:g} {START:.9g} {before:g} {START + swing:.9g} {after:g})")
        lines.append(f"x{edge} {' '.join(nodes.get(pin, pin) for pin in facts.pins)} {facts.name}")
        lines.append(f"c{edge} y_{edge} 0 {load:.9g}")

        # measure its delay, transition and rails
        input_volts = vdd * getattr(units, f"input_threshold_pct_{input_edge}") / 100
        output_volts = vdd * getattr(units, f"output_threshold_pct_{edge}") / 100
        first, second = (vdd * getattr(units, f"slew_{level}_threshold_pct_{edge}") / 100
                         for level in (("lower", "upper") if edge == "rise" else ("upper", "lower")))
        lines += [
            f".meas tran initial_{edge} find v(y_{edge}) at=0",
            f".meas tran final_{edge} find v(y_{edge}) at={stop - 10 * STEP:.9g}",
            f".meas tran cell_{edge} trig v(a_{edge}) val={input_volts:.9g} {input_edge}=1 "
            f"targ v(y_{edge}) val={output_volts:.9g} {edge}=1",
            f".meas tran {edge}_transition trig v(y_{edge}) val={first:.9g} {edge}=1 "
            f"targ v(y_{edge}) val={second:.9g} {edge}=1",
        ]

    lines += [f".tran {STEP:g} {stop:.9g} 0 {STEP:g}",
              ".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_names() -> list[str]:
    return [f"{kind}_{edge}" for edge in EDGES for kind in ("initial", "final")] + list(TIMING_TABLES)


def read_measures(output: str, names: list[str], label: str) -> dict[str, float]:
    """The value of each named measurement, printed once as 'name = value'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
        if len(found) != 1:
            reasons = [line.strip() for line in output.splitlines() if re.search(rf"\b{name}\b", line)]
            pytest.fail(f"{label}: ngspice printed {name} {len(found)} times "
                        f"({reasons[0] if reasons else ngspice.last_error(output)})")
        values[name] = ngspice.parse_value(found[0], name, label)
    return values


def test_read_measures_reads_values():
    output = "initial_rise = 1.2e+00\ncell_rise = 3.64e-09 targ= 3.8e-09 trig= 1.6e-10\n"
    assert read_measures(output, ["initial_rise", "cell_rise"], "case") == {"initial_rise": 1.2, "cell_rise": 3.64e-09}


@pytest.mark.parametrize("output, error", [
    ("initial_rise = 1.2\n", pytest.fail.Exception),
    ("cell_rise = 3.6e-09\ncell_rise = 3.7e-09\n", pytest.fail.Exception),
    ("cell_rise = failed\n", ngspice.NgspiceError),
    ("cell_rise = nan\n", ngspice.NgspiceError),
])
def test_read_measures_rejects_a_missing_or_garbled_value(output, error):
    with pytest.raises(error):
        read_measures(output, ["cell_rise"], "case")


@pytest.mark.ngspice
def test_first_heldout_point_against_a_second_simulation(tmp_path):
    kit, corner = cli.kit_and_corner(SPEC, KIT, CORNER)
    setting = setting_of(kit, corner)
    units, vdd = setting.header, setting.vdd
    facts = kits.cell_facts(setting.files, CELL)
    label = f"{CELL} {CORNER}"

    # read the committed summary and check the arc's sense
    if not SUMMARY.is_file() or not FRAGMENT.is_file():
        pytest.fail(f"{SUMMARY.relative_to(ROOT)} or its fragment is not there")
    (slew, load), records = first_heldout_point(json.loads(SUMMARY.read_text()), str(SUMMARY.relative_to(ROOT)))
    groups = [group for group in read_library(FRAGMENT).cells[0].pin(OUTPUT).timings if group.related_pin == RELATED]
    assert [group.timing_sense for group in groups] == ["negative_unate"]

    # check the point lies in the last interval, and the written table interpolates to its record
    for name in TIMING_TABLES:
        table = groups[0].tables[name]
        assert (grid.bracket(table.index_1, slew), grid.bracket(table.index_2, load)) == \
            (len(table.index_1) - 2, len(table.index_2) - 2)
        assert slew not in table.index_1 and load not in table.index_2
        interpolated = grid.bilinear(table.index_1, table.index_2, table.values, slew, load)
        assert abs(interpolated - records[name]["interpolated"]) <= PRINTED * max(map(max, table.values)), \
            f"{name}: the written table gives {interpolated:.6g}, the record {records[name]['interpolated']:.6g}"
    written = {name: units.seconds(record["simulated"]) for name, record in records.items()}

    # run both edges in one deck
    span = max(written[f"cell_{edge}"] + written[f"{edge}_transition"] for edge in EDGES)
    stop = START + max(ramp(units, units.seconds(slew), edge) for edge in EDGES) + WINDOW_FACTOR * span
    print(f"\nrunning {label} at the first held-out point ({slew:g} ns, {load:g} pF) for {stop * 1e9:.2f} ns",
          flush=True)
    deck = second_deck(setting, facts, units.seconds(slew), units.farads(load), stop)
    run = ngspice.run(deck, tmp_path / "second", setting.files.spiceinit_text(), setting.files.env(), label,
                      ngspice.watchdog(1))
    print(f"  ngspice {run.cpu:.1f} CPU s")
    values = read_measures(run.output, measure_names(), label)

    # check both outputs start and end at their rails
    for edge in EDGES:
        first, last = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        for name, rail in ((f"initial_{edge}", first), (f"final_{edge}", last)):
            assert abs(values[name] - rail) <= SETTLE_FRACTION * vdd, f"{label}: {name} {values[name]:.4f} V"

    # compare every table
    failures = []
    for name in TIMING_TABLES:
        ours = values[name] / (units.slew_derate_from_library if name.endswith("transition") else 1.0)
        difference = written[name] - ours
        print(f"  {name}: held-out {written[name] * 1e12:.3f} ps, second simulation {ours * 1e12:.3f} ps, "
              f"difference {difference * 1e12:+.3f} ps ({100 * difference / ours:+.3f}%), "
              f"bound {bound(ours) * 1e12:.3f} ps")
        if not within(written[name], ours):
            failures.append(f"{name} {written[name] * 1e12:.3f} ps against {ours * 1e12:.3f} ps")
    assert not failures, f"{SUMMARY.name}: {'; '.join(failures)}"
