# Bilinear interpolation against arithmetic, OpenSTA and ngspice

import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from ivory_span import cli, kits
from ivory_span.characterise import grid, timing
from ivory_span.characterise.heldout import HELDOUT_PERCENT, HELDOUT_PICOSECONDS
from ivory_span.characterise.setting import setting_of
from ivory_span.liberty.model import TIMING_TABLES
from ivory_span.liberty.reader import read_library

from .test_default_arcs import ROOT, SPEC, cell_arcs

CASES = ROOT / "tests" / "cases" / "interpolation"


def corners(values: list[list[float]], i: int, j: int) -> tuple[float, float, float, float]:
    return values[i][j], values[i + 1][j], values[i][j + 1], values[i + 1][j + 1]


def all_corners_differ(values: list[list[float]]) -> bool:
    """Whether every interval of a table has four different corner values."""
    return all(len(set(corners(values, i, j))) == 4
               for i in range(len(values) - 1) for j in range(len(values[0]) - 1))


def test_all_corners_differ_finds_a_repeated_corner():
    assert all_corners_differ([[1.0, 2.0], [3.0, 4.0]])
    assert not all_corners_differ([[1.0, 2.0], [2.0, 4.0]])
    assert not all_corners_differ([[1.0, 2.0, 3.0], [4.0, 5.0, 5.0]])


# Arithmetic

INDEX_1 = [0.1, 0.5, 1.5]
INDEX_2 = [0.001, 0.005, 0.025]
VALUES = [
    [1.0, 2.0, 6.0],
    [3.0, 5.0, 11.0],
    [7.0, 12.0, 23.0],
]

# Each value is worked out along index_2 on the two rows of its interval, then along index_1.
# u and v are the positions in the intervals, below 0 or above 1 beyond an axis end.
HAND = [
    # u = (0.3 - 0.1) / 0.4 = 0.5, v = (0.002 - 0.001) / 0.004 = 0.25
    # rows 1 + 0.25 * (2 - 1) = 1.25 and 3 + 0.25 * (5 - 3) = 3.5, then 1.25 + 0.5 * 2.25 = 2.375
    pytest.param(0.3, 0.002, (0, 0), 2.375, id="first-intervals"),
    # u = (1.2 - 0.5) / 1.0 = 0.7, v = (0.02 - 0.005) / 0.02 = 0.75
    # rows 5 + 0.75 * 6 = 9.5 and 12 + 0.75 * 11 = 20.25, then 9.5 + 0.7 * 10.75 = 17.025
    pytest.param(1.2, 0.02, (1, 1), 17.025, id="last-intervals"),
    # u = (0.9 - 0.5) / 1.0 = 0.4, v = (0.003 - 0.001) / 0.004 = 0.5
    # rows 3 + 0.5 * 2 = 4 and 7 + 0.5 * 5 = 9.5, then 4 + 0.4 * 5.5 = 6.2
    pytest.param(0.9, 0.003, (1, 0), 6.2, id="last-index_1"),
    # u = (0.2 - 0.1) / 0.4 = 0.25, v = (0.01 - 0.005) / 0.02 = 0.25
    # rows 2 + 0.25 * 4 = 3 and 5 + 0.25 * 6 = 6.5, then 3 + 0.25 * 3.5 = 3.875
    pytest.param(0.2, 0.01, (0, 1), 3.875, id="last-index_2"),
    # u = (2.0 - 0.5) / 1.0 = 1.5, v = 0.5
    # rows 4 and 9.5 as above, then 4 + 1.5 * 5.5 = 12.25
    pytest.param(2.0, 0.003, (1, 0), 12.25, id="beyond-index_1"),
    # u = (0.0 - 0.1) / 0.4 = -0.25, v = 0.25
    # rows 3 and 6.5 as above, then 3 - 0.25 * 3.5 = 2.125
    pytest.param(0.0, 0.01, (0, 1), 2.125, id="below-index_1"),
    # u = 0.5, v = (0.035 - 0.005) / 0.02 = 1.5
    # rows 2 + 1.5 * 4 = 8 and 5 + 1.5 * 6 = 14, then 8 + 0.5 * 6 = 11
    pytest.param(0.3, 0.035, (0, 1), 11.0, id="beyond-index_2"),
    # u = (1.0 - 0.5) / 1.0 = 0.5, v = (0.0 - 0.001) / 0.004 = -0.25
    # rows 3 - 0.25 * 2 = 2.5 and 7 - 0.25 * 5 = 5.75, then 2.5 + 0.5 * 3.25 = 4.125
    pytest.param(1.0, 0.0, (1, 0), 4.125, id="below-index_2"),
    # u = 1.5, v = 1.5
    # rows 5 + 1.5 * 6 = 14 and 12 + 1.5 * 11 = 28.5, then 14 + 1.5 * 14.5 = 35.75
    pytest.param(2.0, 0.035, (1, 1), 35.75, id="beyond-both"),
]


def test_hand_table_cells_differ():
    assert all_corners_differ(VALUES)


@pytest.mark.parametrize("x, y, interval, expected", HAND)
def test_bilinear_by_hand(x, y, interval, expected):
    assert (grid.bracket(INDEX_1, x), grid.bracket(INDEX_2, y)) == interval
    value = grid.bilinear(INDEX_1, INDEX_2, VALUES, x, y)
    print(f"bilinear at ({x}, {y}) in interval {interval}: {value:.12g}, hand calculation {expected}")
    assert value == pytest.approx(expected, rel=1e-12)


# OpenSTA

STA_LIBERTY = CASES / "table_inv.lib"
STA_NETLIST = CASES / "one_cell.v"
STA_DIGITS = 6

# The first point lies in the first interval of both axes and the second in the last.
# The others lie beyond both ends, where OpenSTA extrapolates from the edge intervals.
STA_POINTS = [(0.0537, 0.0043), (0.3713, 0.03127), (0.7317, 0.0813), (0.0043, 0.00061)]

DCALC_EDGE = re.compile(r"A ([\^v]) -> Y ([\^v])")
DCALC_VALUE = re.compile(r"(Delay|Slew) = (\S+)")
DCALC_INDEX = re.compile(r"(input_net_transition|total_output_net_capacitance) = (\S+)")
NUMBER = re.compile(r"[-+]?\d+\.\d+")


def case_tables() -> dict[str, tuple[list[float], list[float], list[list[float]]]]:
    """The four tables of the case's one arc, as liberty-parser reads them."""
    library = parse_liberty(STA_LIBERTY.read_text())
    timings = library.get_group("cell", "table_inv").get_group("pin", "Y").get_groups("timing")
    assert len(timings) == 1, f"{STA_LIBERTY.name} holds {len(timings)} arcs, not one"
    tables = {}
    for name in TIMING_TABLES:
        table = timings[0].get_group(name)
        tables[name] = (table.get_array("index_1")[0].tolist(), table.get_array("index_2")[0].tolist(),
                        table.get_array("values").tolist())
    return tables


def printed_number(text: str, line: str) -> float:
    if not NUMBER.fullmatch(text):
        pytest.fail(f"report_dcalc printed {text!r}, not a number, in {line!r}")
    return float(text)


def dcalc_values(report: str) -> tuple[dict[str, float], dict[str, float]]:
    """The table value of each of the arc's four tables in one report_dcalc, and the
    slew and load that OpenSTA indexed them by."""
    values: dict[str, float] = {}
    indexes: dict[str, float] = {}
    edge = None
    for line in report.splitlines():
        line = line.strip()

        # follow the output edge
        found = DCALC_EDGE.fullmatch(line)
        if found:
            edge = "rise" if found.group(2) == "^" else "fall"
            continue

        # take each delay and slew once
        found = DCALC_VALUE.fullmatch(line)
        if found:
            if edge is None:
                pytest.fail(f"report_dcalc printed {line!r} before naming an edge")
            name = f"cell_{edge}" if found.group(1) == "Delay" else f"{edge}_transition"
            if name in values:
                pytest.fail(f"report_dcalc printed {name} twice")
            values[name] = printed_number(found.group(2), line)
            continue

        # check every table is indexed at the same point
        found = DCALC_INDEX.search(line)
        if found:
            value = printed_number(found.group(2), line)
            if indexes.setdefault(found.group(1), value) != value:
                pytest.fail(f"report_dcalc indexed a table at {line!r}, the others at {indexes[found.group(1)]}")

    missing = [name for name in TIMING_TABLES if name not in values]
    if missing:
        pytest.fail(f"report_dcalc printed no {', '.join(missing)}")
    if len(indexes) != 2:
        pytest.fail(f"report_dcalc printed the index values {sorted(indexes)}, not both")
    return values, indexes


def printed_bound(value: float) -> float:
    """Half a unit of the last printed digit, and a few single-precision roundings of the
    value, because OpenSTA holds tables and interpolates in single precision."""
    return 0.5 * 10 ** -STA_DIGITS + 8 * 2 ** -24 * abs(value)


REPORT = """A ^ -> Y v
------- input_net_transition = 0.370000
|       total_output_net_capacitance = 0.031000
Delay = 0.167609
Slew = 0.156184
A v -> Y ^
------- input_net_transition = 0.370000
|       total_output_net_capacitance = 0.031000
Delay = 0.203316
Slew = 0.197062
"""


def test_dcalc_values_reads_a_report():
    values, indexes = dcalc_values(REPORT)
    assert values == {"cell_fall": 0.167609, "fall_transition": 0.156184,
                      "cell_rise": 0.203316, "rise_transition": 0.197062}
    assert indexes == {"input_net_transition": 0.37, "total_output_net_capacitance": 0.031}


@pytest.mark.parametrize("report, message", [
    (REPORT.replace("Slew = 0.197062\n", ""), "no rise_transition"),
    (REPORT.replace("Delay = 0.203316", "Delay = 2.03e-1"), "not a number"),
    (REPORT.replace("Delay = 0.203316", "Delay = nan"), "not a number"),
    (REPORT.replace("A v -> Y ^", "A ^ -> Y v"), "cell_fall twice"),
    (REPORT.split("A v -> Y ^")[1], "before naming an edge"),
    (REPORT.replace("0.031000\nDelay = 0.203316", "0.032000\nDelay = 0.203316"), "indexed a table"),
    ("", "no cell_rise"),
])
def test_dcalc_values_rejects_a_broken_report(report, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        dcalc_values(report)


@pytest.mark.parametrize("value, printed, inside", [
    (0.123456445, 0.123457, True),      # 0.555e-6 against 0.5e-6 plus 0.0589e-6
    (0.123456440, 0.123457, False),     # 0.560e-6
    (100.0, 100.000001, True),          # single precision of 100 is 4.8e-5 with this allowance
    (100.0, 100.0001, False),
])
def test_printed_bound_limits(value, printed, inside):
    assert (abs(printed - value) <= printed_bound(value)) == inside


def sta_reports(tmp_path) -> list[str]:
    """Runs OpenSTA on the case at every point of STA_POINTS and returns one report_dcalc a point."""
    binary = shutil.which("sta")
    if binary is None:
        pytest.fail("OpenSTA (sta) is not on the PATH")

    # write one script for every point
    lines = [f"read_liberty {STA_LIBERTY}", f"read_verilog {STA_NETLIST}", "link_design one_cell"]
    for number, (slew, load) in enumerate(STA_POINTS):
        lines += [f"set_input_transition {slew} [get_ports a]", f"set_load {load} [get_ports y]",
                  f'puts "point {number}"', f"report_dcalc -from u1/A -to u1/Y -digits {STA_DIGITS}"]
    script = tmp_path / "dcalc.tcl"
    script.write_text("\n".join(lines) + "\n")

    # A stalled OpenSTA must still end, so the run has a watchdog and reaching it fails the test.
    print(f"\nrunning {binary} on {STA_LIBERTY.relative_to(ROOT)}", flush=True)
    try:
        result = subprocess.run([binary, "-no_splash", "-no_init", "-exit", str(script)], cwd=tmp_path,
                                capture_output=True, encoding="utf-8", errors="replace", timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail("OpenSTA was still running after 120 s")
    output = result.stdout + result.stderr
    (tmp_path / "sta.log").write_text(output)
    if result.returncode != 0 or re.search(r"^(Error|Warning)", output, re.M):
        pytest.fail(f"OpenSTA exited with {result.returncode}: {output.strip()[-500:]}")

    reports = re.split(r"^point (\d+)$", output, flags=re.M)
    numbers = [int(number) for number in reports[1::2]]
    if numbers != list(range(len(STA_POINTS))):
        pytest.fail(f"OpenSTA reported points {numbers}, not {len(STA_POINTS)}")
    return reports[2::2]


def test_bilinear_agrees_with_opensta(tmp_path):
    tables = case_tables()
    for name, (index_1, index_2, values) in tables.items():
        assert all_corners_differ(values), f"{name} of {STA_LIBERTY.name} repeats a corner"
    index_1, index_2, _ = tables["cell_rise"]
    for (slew, load), expected in zip(STA_POINTS[:2], ((0, 0), (len(index_1) - 2, len(index_2) - 2))):
        assert (grid.bracket(index_1, slew), grid.bracket(index_2, load)) == expected
        assert slew not in index_1 and load not in index_2

    misses = []
    for (slew, load), report in zip(STA_POINTS, sta_reports(tmp_path)):
        printed, indexes = dcalc_values(report)
        assert indexes == {"input_net_transition": slew, "total_output_net_capacitance": load}
        for name, (index_1, index_2, values) in tables.items():
            ours = grid.bilinear(index_1, index_2, values, slew, load)
            difference = printed[name] - ours
            print(f"  {name} at {slew} ns, {load} pF: OpenSTA {printed[name]:.6f}, bilinear {ours:.9f}, "
                  f"difference {difference:+.2e}")
            if abs(difference) > printed_bound(ours):
                misses.append(f"{name} at {slew} ns, {load} pF: OpenSTA {printed[name]:.6f}, bilinear {ours:.9f}")
    assert not misses, "; ".join(misses)


# ngspice

CELL = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"
FRAGMENT = ROOT / "lib" / "sky130hd" / CORNER / "cells" / f"{CELL}.lib"
RELATED = "A"

# Each point names its interval in both axes (-1 the last, 0 the middle one) and its
# position inside the interval
PLACES = {
    "inner": ((0, 0.35), (0, 0.65)),
    "last-both": ((-1, 0.6), (-1, 0.3)),
    "last-index_1": ((-1, 0.25), (0, 0.5)),
    "last-index_2": ((0, 0.7), (-1, 0.45)),
}


def interval(axis: list[float], place: int) -> int:
    return len(axis) - 2 if place == -1 else (len(axis) - 1) // 2


def placed(index_1: list[float], index_2: list[float], name: str) -> tuple[float, float]:
    (place_1, share_1), (place_2, share_2) = PLACES[name]
    i, j = interval(index_1, place_1), interval(index_2, place_2)
    return (index_1[i] + share_1 * (index_1[i + 1] - index_1[i]),
            index_2[j] + share_2 * (index_2[j + 1] - index_2[j]))


def test_places_are_inside_distinct_intervals():
    index_1, index_2 = [1.0, 2.0, 4.0, 8.0], [0.1, 0.2, 0.4, 0.8, 1.6]
    found = {name: (grid.bracket(index_1, x), grid.bracket(index_2, y))
             for name, (x, y) in ((name, placed(index_1, index_2, name)) for name in PLACES)}
    assert found == {"inner": (1, 2), "last-both": (2, 3), "last-index_1": (2, 2), "last-index_2": (1, 3)}


@pytest.fixture(scope="module")
def inverter_runs(tmp_path_factory):
    """The committed default group of A to Y of the inverter, and ngspice at every
    point of PLACES in one fresh deck of the project's own."""
    kit, corner = cli.kit_and_corner(SPEC, "sky130hd", CORNER)
    setting = setting_of(kit, corner)
    if not FRAGMENT.is_file():
        pytest.fail(f"{FRAGMENT.relative_to(ROOT)} is not there")
    cell = read_library(FRAGMENT).cells[0]
    facts = kits.cell_facts(setting.files, cell.name)
    arc = [arc for arc in cell_arcs(cell) if arc.related_pin == RELATED][0]
    assert len(arc.states) == 1
    groups = [group for group in cell.pin(arc.output).timings if group.related_pin == RELATED]
    assert len(groups) == 1 and not groups[0].when
    table = groups[0].tables["cell_rise"]
    points = {name: placed(table.index_1, table.index_2, name) for name in PLACES}

    # run the points in a fresh cache
    folder = tmp_path_factory.mktemp("inv1")
    print(f"\nrunning {cell.name} {RELATED}->{arc.output} at {CORNER}, "
          f"{', '.join(f'({slew:g} ns, {load:g} pF)' for slew, load in points.values())}", flush=True)
    outcome = timing.measure(setting, facts, arc, arc.states[0], [timing.TimingPoint(*point) for point in points.values()],
                             None, folder / "cache", folder / "runs")
    assert not outcome.cached
    print(f"  ngspice {outcome.cpu:.1f} CPU s")
    simulated = {name: measured.tables for name, measured in zip(points, outcome.value.points)}
    return setting, groups[0], points, simulated


@pytest.mark.ngspice
@pytest.mark.parametrize("name", TIMING_TABLES)
@pytest.mark.parametrize("place", PLACES)
def test_bilinear_agrees_with_ngspice_off_the_grid(inverter_runs, place, name):
    setting, group, points, simulated = inverter_runs
    table = group.tables[name]
    slew, load = points[place]

    # check the point lies off the grid in its intervals, whose corners differ
    i, j = grid.bracket(table.index_1, slew), grid.bracket(table.index_2, load)
    assert (i, j) == (interval(table.index_1, PLACES[place][0][0]), interval(table.index_2, PLACES[place][1][0]))
    assert slew not in table.index_1 and load not in table.index_2
    assert len(set(corners(table.values, i, j))) == 4, f"{name} repeats a corner of interval {(i, j)}"

    # compare the committed table with ngspice
    interpolated = grid.bilinear(table.index_1, table.index_2, table.values, slew, load)
    value = simulated[place][name]
    absolute = setting.header.to_time_unit(HELDOUT_PICOSECONDS * 1e-12)
    error = interpolated - value
    print(f"\n{name} {place} at {slew:.6g} ns, {load:.6g} pF: bilinear {interpolated:.6f}, ngspice {value:.6f}, "
          f"error {setting.header.seconds(error) * 1e12:+.3f} ps ({100 * error / value:+.2f}%)")
    assert not grid.exceeds(abs(error), value, HELDOUT_PERCENT, absolute), \
        f"{name}: bilinear {interpolated:.6f} against ngspice {value:.6f}"
