# Verilog cell models

import copy
import itertools
import re
import subprocess
from pathlib import Path

import pytest

from ivory_span.liberty import model
from ivory_span.liberty.function import parse, verilog
from ivory_span.liberty.merge import merge
from ivory_span.liberty.reader import LibertyError, read_library
from ivory_span.liberty.writer import library_text
from ivory_span.verilog.models import ModelError, model_text, write_models
from tests.liberty.test_function import simulate

ROOT = Path(__file__).resolve().parents[2]
CORNERS = sorted(ROOT.glob("lib/*/*/cells"))
GENERATOR = "ivory-span verilog"
POLARITY = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
PATH = re.compile(r"    (?:if \((?P<condition>.+)\) )?\((?P<input>\w+) (?P<polarity>[+-]?=>) (?P<output>\w+)\) = "
                  r"\((?P<rise>[^,()]+), (?P<fall>[^,()]+)\);(?:  // (?P<transition>\S+) ns, (?P<load>\S+) pF)?")
SHARED = re.compile(r"// Delays in ns are cell_rise and cell_fall at input transition (\S+) ns and load (\S+) pF, "
                    r"the second index_1 and index_2 point of every table")
APART = ("// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, "
         "whose input transition and load follow each path")
INVERTER = ROOT / "lib/sky130hd/ff_n40C_1v95/cells/sky130_fd_sc_hd__inv_1.lib"
XOR = ROOT / "lib/sky130hd/tt_025C_1v80/cells/sky130_fd_sc_hd__xor2_1.lib"


def kit_corner(folder: Path) -> tuple[str, str]:
    return folder.parent.parent.name, folder.parent.name


def specify_paths(text: str) -> list[dict[str, str]]:
    """The specify block read back line by line, where a line that is not a path fails."""
    lines = text.splitlines()
    block = lines[lines.index("  specify") + 1:lines.index("  endspecify")]
    paths = []
    for line in block:
        match = PATH.fullmatch(line)
        assert match, f"unparsed specify line {line!r}"
        paths.append(match.groupdict())
    return paths


def check_model(text: str, library: model.Library, cell: model.Cell, kit: str, corner: str) -> int:
    """Checks one model against its own library entry by entry and returns the number of paths."""
    lines = text.splitlines()
    assert lines[0] == f"// Written by {GENERATOR} from {library.name}; edit the generator, not this file"
    assert lines[1] == f"// Kit {kit}, corner {corner}"
    assert lines[3] == "`timescale 1ns/1ps"

    # Check ports and functions
    inputs = [pin for pin in cell.pins if pin.direction == "input"]
    outputs = [pin for pin in cell.pins if pin.direction == "output"]
    assert f"module {cell.name} ({', '.join(pin.name for pin in inputs + outputs)});" in lines
    for pin in inputs:
        assert f"  input {pin.name};" in lines
    for pin in outputs:
        assert f"  output {pin.name};" in lines
        assert f"  assign {pin.name} = {verilog(parse(pin.function))};" in lines
    assert not any(pg_pin.name in line for pg_pin in cell.pg_pins for line in lines[4:])

    # Compare every path with its timing group in Liberty order
    expected = [(pin, timing) for pin in outputs for timing in pin.timings]
    paths = specify_paths(text)
    assert len(paths) == len(expected)
    shared = SHARED.fullmatch(lines[2])
    assert shared or lines[2] == APART
    for path, (pin, timing) in zip(paths, expected):
        rise = timing.tables["cell_rise"]
        fall = timing.tables["cell_fall"]
        assert path["input"] == timing.related_pin and path["output"] == pin.name
        assert path["polarity"] == POLARITY[timing.timing_sense]
        assert path["condition"] == (timing.sdf_cond or None)
        assert float(path["rise"]) == rise.values[1][1]
        assert float(path["fall"]) == fall.values[1][1]
        assert (fall.index_1[1], fall.index_2[1]) == (rise.index_1[1], rise.index_2[1])
        transition, load = (shared.groups() if shared else (path["transition"], path["load"]))
        assert (float(transition), float(load)) == (rise.index_1[1], rise.index_2[1])
    return len(paths)


@pytest.mark.parametrize("folder", CORNERS, ids=lambda folder: "/".join(kit_corner(folder)))
def test_models_match_their_own_corner(folder):
    kit, corner = kit_corner(folder)
    fragments = sorted(folder.glob("*.lib"))
    committed = ROOT / "verilog" / kit / corner
    assert sorted(path.stem for path in committed.glob("*.v")) == sorted(path.stem for path in fragments)

    # Read each fragment and check its model, made afresh and committed
    count = 0
    for fragment in fragments:
        library = read_library(fragment)
        assert len(library.cells) == 1
        cell = library.cells[0]
        text = model_text(library, cell.name, kit, corner, GENERATOR)
        count += check_model(text, library, cell, kit, corner)
        assert (committed / f"{cell.name}.v").read_text() == text, f"{committed / cell.name}.v is not current"
    print(f"{kit} {corner}: {len(fragments)} models, {count} paths equal to values[1][1] of their tables")


def test_every_corner_has_models():
    corners = {kit_corner(folder) for folder in CORNERS}
    written = {(path.parent.name, path.name) for path in (ROOT / "verilog").glob("*/*") if path.is_dir()}
    assert corners and written == corners
    print(f"{len(written)} corners under verilog/")


def test_corners_of_one_kit_give_different_models():
    entries = {}
    blocks = {}
    for folder in CORNERS:
        kit, corner = kit_corner(folder)
        for fragment in sorted(folder.glob("*.lib")):
            library = read_library(fragment)
            cell = library.cells[0]
            entries[folder, fragment.name] = [(timing.tables["cell_rise"].values[1][1],
                                               timing.tables["cell_fall"].values[1][1])
                                              for pin in cell.pins for timing in pin.timings]
            blocks[folder, fragment.name] = specify_paths(model_text(library, cell.name, kit, corner, GENERATOR))

    # Compare every pair of corners of one kit, cell by cell
    pairs = 0
    for first, second in itertools.combinations(CORNERS, 2):
        if kit_corner(first)[0] != kit_corner(second)[0]:
            continue
        for name in sorted(path.name for path in first.glob("*.lib")):
            assert entries[first, name] != entries[second, name]
            assert blocks[first, name] != blocks[second, name], f"{name}: {first.parent.name}, {second.parent.name}"
            pairs += 1
    print(f"{pairs} pairs of corners of one kit give different models of a cell")


def test_write_models_writes_every_cell(tmp_path):
    folder = ROOT / "lib/ihp-sg13g2/typ_0p90V_25C/cells"
    merged = tmp_path / "merged.lib"
    merged.write_text(library_text(merge(sorted(folder.glob("*.lib")))))
    written = write_models(merged, "ihp-sg13g2", "typ_0p90V_25C", tmp_path / "models", GENERATOR)
    assert [path.name for path in written] == sorted(f"{path.stem}.v" for path in folder.glob("*.lib"))
    for path in written:
        assert path.read_text() == (ROOT / "verilog/ihp-sg13g2/typ_0p90V_25C" / path.name).read_text()
    print(f"{len(written)} models written from the merged library equal the committed ones")


@pytest.mark.parametrize("edit", [("  }\n}\n", "  }\n"), ('index_1 ("', 'index_1 ("0.1x, ')],
                         ids=["unclosed group", "value not a number"])
def test_garbled_fragment_fails(tmp_path, edit):
    text = INVERTER.read_text()
    assert edit[0] in text
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace(edit[0], edit[1], 1))
    with pytest.raises(LibertyError) as caught:
        write_models(broken, "sky130hd", "ff_n40C_1v95", tmp_path / "models", GENERATOR)
    assert str(broken) in str(caught.value)
    assert not (tmp_path / "models").exists()
    print(caught.value)


def inverter() -> tuple[model.Library, model.Cell, model.Timing]:
    library = read_library(INVERTER)
    cell = library.cells[0]
    return library, cell, cell.pin("Y").timings[0]


def xor() -> tuple[model.Library, model.Cell]:
    library = read_library(XOR)
    return library, library.cells[0]


def fails(library: model.Library, problem: str, kit: str = "sky130hd", corner: str = "") -> None:
    corner = corner or library.operating_conditions.name
    with pytest.raises(ModelError, match=problem) as caught:
        model_text(library, library.cells[0].name, kit, corner, GENERATOR)
    print(caught.value)


def test_conditional_group_without_sdf_cond_fails():
    library, cell = xor()
    conditional = [timing for timing in cell.pin("X").timings if timing.when]
    conditional[-1].sdf_cond = ""
    fails(library, r"when A: sdf_cond is missing")


def test_sdf_cond_without_when_fails():
    library, cell = xor()
    cell.pin("X").timings[0].sdf_cond = "(B == 1'b0)"
    fails(library, "sdf_cond .* is given without when")


def test_wrong_kit_or_corner_fails():
    library, _, _ = inverter()
    fails(library, "is not the library of kit nokit", kit="nokit")
    fails(library, "is not the library of kit sky130hd at corner tt_025C_1v80", corner="tt_025C_1v80")
    assert model_text(library, library.cells[0].name, "sky130hd", "ff_n40C_1v95", GENERATOR)


def test_time_unit_other_than_ns_fails():
    library, _, _ = inverter()
    library.time_unit = "1ps"
    fails(library, "time_unit is 1ps")


def test_missing_cell_fails():
    library, _, _ = inverter()
    with pytest.raises(ModelError, match="has no cell sky130_fd_sc_hd__inv_2"):
        model_text(library, "sky130_fd_sc_hd__inv_2", "sky130hd", "ff_n40C_1v95", GENERATOR)


@pytest.mark.parametrize("rows, columns", [(2, 2), (2, 1), (1, 2)], ids=["2x2", "2x1", "1x2"])
def test_table_needs_a_second_point_in_both_axes(rows, columns):
    library, _, timing = inverter()
    for name, value in (("cell_rise", 0.25), ("cell_fall", 0.125)):
        values = [[value * (1 + row) * (1 + column) for column in range(columns)] for row in range(rows)]
        timing.tables[name] = model.Table("small", [0.01, 0.02][:rows], [0.001, 0.002][:columns], values)
    if (rows, columns) != (2, 2):
        fails(library, f"cell_rise has {rows} by {columns} points")
        return
    paths = specify_paths(model_text(library, library.cells[0].name, "sky130hd", "ff_n40C_1v95", GENERATOR))
    assert (paths[0]["rise"], paths[0]["fall"]) == ("1.0", "0.5")


@pytest.mark.parametrize("value", [0.0, -1e-9], ids=["zero", "negative"])
def test_negative_delay_fails(value):
    library, _, timing = inverter()
    timing.tables["cell_fall"].values[1][1] = value
    if value < 0:
        fails(library, "cell_fall at the second point is -1e-09")
    else:
        text = model_text(library, library.cells[0].name, "sky130hd", "ff_n40C_1v95", GENERATOR)
        assert specify_paths(text)[0]["fall"] == "0.0"


def test_rise_and_fall_at_different_points_fail():
    library, _, timing = inverter()
    table = copy.deepcopy(timing.tables["cell_fall"])
    table.index_2[1] *= 1.5
    timing.tables["cell_fall"] = table
    fails(library, "cell_rise is taken at")


@pytest.mark.parametrize("field, value, problem", [
    ("timing_sense", "rising_edge", "timing_sense rising_edge has no path polarity"),
    ("timing_type", "three_state_enable", "timing_type three_state_enable"),
    ("related_pin", "B", "related_pin B is not an input"),
])
def test_timing_group_that_has_no_path_fails(field, value, problem):
    library, _, timing = inverter()
    setattr(timing, field, value)
    fails(library, problem)


@pytest.mark.parametrize("function, problem", [
    (None, "pin Y has no function"),
    ("!B", "names B, which are not inputs"),
    ("!A &", "function '!A &': expected a pin name"),
])
def test_function_that_cannot_be_written_fails(function, problem):
    library, cell, _ = inverter()
    cell.pin("Y").function = function
    fails(library, problem)


def test_pin_of_other_direction_fails():
    library, cell, _ = inverter()
    cell.pin("A").direction = "inout"
    fails(library, "direction inout is not modelled")


def test_two_default_groups_of_one_input_fail():
    library, cell, timing = inverter()
    cell.pin("Y").timings.append(copy.deepcopy(timing))
    fails(library, "two timing groups from A without when")


def test_sdf_cond_agrees_with_when(tmp_path):
    cases = []
    groups = []
    for folder in CORNERS:
        for fragment in sorted(folder.glob("*.lib")):
            cell = read_library(fragment).cells[0]
            inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
            for pin in cell.pins:
                for timing in pin.timings:
                    if timing.when:
                        cases.append((timing.sdf_cond, inputs))
                        groups.append((fragment, timing))
    compared = 0
    for (fragment, timing), results in zip(groups, simulate(tmp_path, cases)):
        when = parse(timing.when)
        for levels, bit in results:
            assert bit == str(when.value(levels)), f"{fragment}: {timing.sdf_cond} against {timing.when} at {levels}"
            compared += 1
    print(f"{len(groups)} sdf_cond texts agree with their when at {compared} vectors")


def compile_models(folder: Path, sources: list[Path]) -> Path:
    """Compiles with -gspecify, where a message or a missing iverilog fails."""
    compiled = folder / "run.vvp"
    result = subprocess.run(["iverilog", "-gspecify", "-o", str(compiled), *map(str, sources)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and not result.stdout and not result.stderr, result.stdout + result.stderr
    return compiled


def run(compiled: Path) -> str:
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    assert result.returncode == 0 and not result.stderr, result.stderr
    return result.stdout


@pytest.mark.parametrize("folder", CORNERS, ids=lambda folder: "/".join(kit_corner(folder)))
def test_icarus_compiles_every_model(folder, tmp_path):
    kit, corner = kit_corner(folder)
    models = sorted((ROOT / "verilog" / kit / corner).glob("*.v"))
    assert models
    compile_models(tmp_path, models)
    print(f"iverilog -gspecify compiled {len(models)} models of {kit} {corner} without a message")


def bench(tmp_path: Path, cell: str, ports: str, steps: list[str]) -> Path:
    """A testbench in ps that prints the time and the output at every change."""
    lines = ["`timescale 1ps/1ps", "module bench;", "  reg A, B;", "  wire Y;", f"  {cell} gate ({ports});",
             '  initial $monitor("%0t %b %b %b", $time, A, B, Y);', "  initial begin", "    A = 0; B = 0;",
             *(f"    {step}" for step in steps), "    #1000 $finish;", "  end", "endmodule", ""]
    path = tmp_path / "bench.v"
    path.write_text("\n".join(lines))
    return path


def changes(output: str) -> dict[int, str]:
    """The output level at each time it changed."""
    found = {}
    last = None
    for line in output.splitlines():
        if "$finish called" in line:
            continue
        time, _, _, level = line.split()
        if level != last:
            found[int(time)] = level
            last = level
    return found


def test_icarus_delays_the_output_by_the_specify_path(tmp_path):
    _, cell, timing = inverter()
    rise = timing.tables["cell_rise"].values[1][1]
    fall = timing.tables["cell_fall"].values[1][1]
    model_path = ROOT / "verilog/sky130hd/ff_n40C_1v95" / f"{cell.name}.v"
    source = bench(tmp_path, cell.name, ".A(A), .Y(Y)", ["#1000 A = 1;", "#1000 A = 0;"])
    found = changes(run(compile_models(tmp_path, [model_path, source])))

    # Check both edges, rounded to the model's 1 ps precision
    assert found[1000 + round(fall * 1000)] == "0"
    assert found[2000 + round(rise * 1000)] == "1"
    print(f"Y falls {round(fall * 1000)} ps and rises {round(rise * 1000)} ps after A "
          f"(cell_fall {fall!r} ns, cell_rise {rise!r} ns)")


def test_icarus_takes_a_conditional_path(tmp_path):
    _, cell = xor()
    timings = {timing.when: timing for timing in cell.pin("X").timings if timing.related_pin == "A"}
    model_path = ROOT / "verilog/sky130hd/tt_025C_1v80" / f"{cell.name}.v"
    source = bench(tmp_path, cell.name, ".A(A), .B(B), .X(Y)", ["#1000 A = 1;", "#1000 A = 0;", "#1000 B = 1;",
                                                                 "#1000 A = 1;", "#1000 A = 0;"])
    found = changes(run(compile_models(tmp_path, [model_path, source])))

    # Icarus takes the least delay of the paths whose condition holds, and the default holds the greatest
    expected = [(1000, "cell_rise", "!B", "1"), (2000, "cell_fall", "!B", "0"),
                (4000, "cell_fall", "B", "0"), (5000, "cell_rise", "B", "1")]
    differing = 0
    for start, name, when, level in expected:
        value = timings[when].tables[name].values[1][1]
        default = timings[""].tables[name].values[1][1]
        assert value <= default
        assert found[start + round(value * 1000)] == level, f"{name} when {when}: {found}"
        differing += round(value * 1000) != round(default * 1000)
        print(f"A to X {name} when {when}: {round(value * 1000)} ps, the default path {round(default * 1000)} ps")
    assert differing >= 2
