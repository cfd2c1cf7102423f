# Liberty reader

import re
from pathlib import Path

import pytest

from ivory_span.liberty.reader import LibertyError, read_library
from ivory_span.liberty.writer import GENERATED, library_text

ROOT = Path(__file__).resolve().parents[2]
FRAGMENTS = sorted(ROOT.glob("lib/*/*/cells/*.lib"))
CELLS = ROOT / "lib/ihp-sg13g2/typ_1p20V_25C/cells"
INVERTER = CELLS / "sg13g2_inv_1.lib"
XNOR = CELLS / "sg13g2_xnor2_1.lib"

LIBRARY = "library ivory_ihp_sg13g2_typ_1p20V_25C"
CELL = "cell sg13g2_inv_1"
PIN = f"{CELL} pin Y"
TIMING = f"{PIN} timing 1"
TABLE = f"{TIMING} cell_rise"


def cell_rise_lines() -> dict[str, str]:
    """The index and value lines of the inverter's first cell_rise table, as committed."""
    lines = INVERTER.read_text().splitlines(keepends=True)
    start = next(number for number, line in enumerate(lines)
                 if re.fullmatch(r"\s*cell_rise \(delay_template_\d+x\d+\) \{\n", line))
    return {"index_1": lines[start + 1], "index_2": lines[start + 2], "first_row": lines[start + 4],
            "third_row": lines[start + 6]}


COMMITTED = cell_rise_lines()
THIRD_ROW = COMMITTED["third_row"]
TABLE_INDEX_1 = COMMITTED["index_1"]
TABLE_INDEX_2 = COMMITTED["index_2"]
ROWS, COLUMNS = (len(COMMITTED[name].split('"')[1].split(", ")) for name in ("index_1", "index_2"))
TEMPLATE = f"delay_template_{ROWS}x{COLUMNS}"
FIRST_VALUE = COMMITTED["first_row"].split('"')[1].split(", ")[0]
LAST_OF_FIRST_ROW = ", " + COMMITTED["first_row"].split('"')[1].split(", ")[-1]
AREA_LINE = 1 + next(number for number, line in enumerate(INVERTER.read_text().splitlines()) if "area : 5.4432;" in line)

def edited(text: str, old: str, new: str) -> str:
    assert old in text, f"the fragment no longer holds {old!r}"
    return text.replace(old, new, 1)


def without(text: str, pattern: str) -> str:
    changed, count = re.subn(pattern, "", text, count=1, flags=re.S)
    assert count == 1, f"the fragment no longer matches {pattern!r}"
    return changed


def line_after(lines: list[str], start: int, prefix: str) -> int:
    return next(number for number in range(start, len(lines)) if lines[number].startswith(prefix))


# Committed fragments

def test_all_committed_fragments_are_found():
    print(f"found {len(FRAGMENTS)} fragments under lib/")
    assert len(FRAGMENTS) >= 14


@pytest.mark.parametrize("path", FRAGMENTS, ids=lambda path: path.stem)
def test_committed_fragment_round_trips(path):
    library = read_library(path)
    assert library_text(library) == path.read_text()
    print(f"{path.relative_to(ROOT)}: written back byte for byte")


def test_model_matches_the_text():
    lines = XNOR.read_text().split("\n")
    cell = read_library(XNOR).cell("sg13g2_xnor2_1")

    # Compare an input capacitance
    pin_a = lines.index("    pin (A) {")
    capacitance = lines[line_after(lines, pin_a, "      capacitance : ")]
    assert cell.pin("A").capacitance == float(capacitance.split(":")[1].strip(" ;"))

    # Compare the output function
    pin_y = lines.index("    pin (Y) {")
    assert lines[line_after(lines, pin_y, "      function : ")] == f'      function : "{cell.pin("Y").function}";'

    # Find the first conditional timing group of Y
    when = line_after(lines, pin_y, "        when : ")
    number = sum(1 for line in lines[pin_y:when] if line == "      timing () {")
    timing = cell.pin("Y").timings[number - 1]
    assert (timing.when, timing.sdf_cond) == ("!B", "(B == 1'b0)")
    assert lines[when] == f'        when : "{timing.when}";'
    assert lines[when + 1] == f'        sdf_cond : "{timing.sdf_cond}";'
    assert list(timing.tables) == ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]

    # Compare one table value, row 3 and column 5 of fall_transition
    table = line_after(lines, when, "        fall_transition (")
    row = lines[table + 6].strip().rstrip("\\").strip(' ,"').split(", ")
    assert timing.tables["fall_transition"].values[2][4] == float(row[4])
    print(f"xnor2 timing {number} when {timing.when}: fall_transition[2][4] = {row[4]}")


def test_table_order_is_kept(tmp_path):
    text = INVERTER.read_text()
    text = edited(text, "        cell_rise (", "        swapped (")
    text = edited(text, "        cell_fall (", "        cell_rise (")
    text = edited(text, "        swapped (", "        cell_fall (")
    path = tmp_path / INVERTER.name
    path.write_text(text)
    library = read_library(path)
    assert list(library.cell("sg13g2_inv_1").pin("Y").timings[0].tables)[:2] == ["cell_fall", "cell_rise"]
    assert library_text(library) == text


def test_number_in_exponent_form_is_read(tmp_path):
    path = tmp_path / INVERTER.name
    path.write_text(edited(INVERTER.read_text(), f'"{FIRST_VALUE}, ', f'"{float(FIRST_VALUE) * 100:g}e-02, '))
    table = read_library(path).cell("sg13g2_inv_1").pin("Y").timings[0].tables["cell_rise"]
    assert table.values[0][0] == pytest.approx(float(FIRST_VALUE), rel=1e-12)


# Strictness

BROKEN = {
    # Banner
    "no banner": (lambda text: text.split("\n", 1)[1], "not written by ivory-span"),
    "banner after a blank line": (lambda text: "\n" + text, "not written by ivory-span"),
    "garbled body": (lambda text: f"{GENERATED}\n%%% not liberty &&&\n", "library: Liberty syntax error at line 2"),

    # Syntax
    "colon missing": (lambda text: edited(text, "area : 5.4432;", "area 5.4432;"),
                      f"{CELL}: Liberty syntax error at line {AREA_LINE}"),
    "cut off in a table": (lambda text: text[:text.index(THIRD_ROW.strip()[:10])], f"{TABLE}: Liberty syntax error"),
    "last brace missing": (lambda text: text[:-2], f"{LIBRARY}: Liberty syntax error"),
    "second library": (lambda text: text + "library (x) {\n}\n", "library: Liberty syntax error"),

    # Unknown attributes at each level
    "library attribute": (lambda text: edited(text, "  delay_model", "  revision : 1;\n  delay_model"),
                          f"{LIBRARY}: unknown attribute revision"),
    "operating_conditions attribute": (
        lambda text: edited(text, "    process : 1;", "    process : 1;\n    tree_type : balanced_tree;"),
        "operating_conditions typ_1p20V_25C: unknown attribute tree_type"),
    "template attribute": (lambda text: edited(text, "    variable_2 :", '    index_3 ("1");\n    variable_2 :'),
                           f"lu_table_template {TEMPLATE}: unknown attribute index_3"),
    "cell attribute": (lambda text: edited(text, "    area :", "    dont_use : true;\n    area :"),
                       f"{CELL}: unknown attribute dont_use"),
    "leakage_power attribute": (lambda text: edited(text, '      when : "!A";', '      when : "!A";\n      mode : x;'),
                                f"{CELL} leakage_power 1: unknown attribute mode"),
    "pg_pin attribute": (lambda text: edited(text, "      pg_type : primary_ground;",
                                             "      pg_type : primary_ground;\n      direction : input;"),
                         f"{CELL} pg_pin VSS: unknown attribute direction"),
    "pin attribute one letter short": (lambda text: edited(text, "      rise_capacitance :", "      rise_capacitanc :"),
                                       f"{CELL} pin A: unknown attribute rise_capacitanc"),
    "timing attribute": (lambda text: edited(text, "        timing_type :", "        sdf_edges : both_edges;\n"
                                                                               "        timing_type :"),
                         f"{TIMING}: unknown attribute sdf_edges"),
    "table attribute": (lambda text: edited(text, TABLE_INDEX_1, TABLE_INDEX_1 + '          index_3 ("1");\n'),
                        f"{TABLE}: unknown attribute index_3"),

    # Unknown groups at each level
    "library group": (lambda text: edited(text, "  cell (", "  wire_load (small) {\n  }\n  cell ("),
                      f"{LIBRARY}: unknown group wire_load"),
    "cell group": (lambda text: edited(text, "    pin (A) {", "    test_cell () {\n    }\n    pin (A) {"),
                   f"{CELL}: unknown group test_cell"),
    "pin group": (lambda text: edited(text, "      timing () {",
                                      "      receiver_capacitance () {\n      }\n      timing () {"),
                  f"{PIN}: unknown group receiver_capacitance"),
    "internal_power without rise_power": (
        lambda text: edited(text, "      timing () {", "      internal_power () {\n      }\n      timing () {"),
        f"{PIN} internal_power 1: rise_power is missing"),
    "timing group": (lambda text: edited(text, "        cell_rise (", "        rise_constraint (x) {\n"
                                         "        }\n        cell_rise ("),
                     f"{TIMING}: unknown group rise_constraint"),
    "table group": (lambda text: edited(text, TABLE_INDEX_1, TABLE_INDEX_1 + "          domain (x) {\n          }\n"),
                    f"{TABLE}: unknown group domain"),

    # Missing or repeated attributes and groups
    "time_unit missing": (lambda text: without(text, '  time_unit : "1ns";\n'), f"{LIBRARY}: time_unit is missing"),
    "operating_conditions missing": (lambda text: without(text, r"  operating_conditions \(.*?\n  }\n"),
                                     f"{LIBRARY}: holds 0 operating_conditions groups, not one"),
    "variable_2 missing": (lambda text: without(text, "    variable_2 : total_output_net_capacitance;\n"),
                           f"lu_table_template {TEMPLATE}: index_2 is given without variable_2"),
    "area missing": (lambda text: without(text, "    area : 5.4432;\n"), f"{CELL}: area is missing"),
    "area given twice": (lambda text: edited(text, "    area : 5.4432;", "    area : 5.4432;\n    area : 5.4432;"),
                         f"{CELL}: area is given 2 times"),
    "leakage when missing": (lambda text: without(text, '      when : "!A";\n'),
                             f"{CELL} leakage_power 1: when is missing"),
    "pg_type missing": (lambda text: without(text, "      pg_type : primary_power;\n"),
                        f"{CELL} pg_pin VDD: pg_type is missing"),
    "direction missing": (lambda text: without(text, "      direction : output;\n"), f"{PIN}: direction is missing"),
    "related_pin missing": (lambda text: without(text, '        related_pin : "A";\n'),
                            f"{TIMING}: related_pin is missing"),
    "when empty": (lambda text: edited(text, "        timing_sense : negative_unate;",
                                       '        timing_sense : negative_unate;\n        when : "";'),
                   f"{TIMING}: when is empty"),
    "table missing": (lambda text: without(text, r"        fall_transition \(.*?\n        }\n"),
                      f"{TIMING}: fall_transition is missing"),
    "table given twice": (lambda text: edited(text, "        rise_transition (", "        cell_fall ("),
                          f"{TIMING}: cell_fall is given twice"),
    "table index_2 missing": (lambda text: without(text, re.escape(TABLE_INDEX_2)), f"{TABLE}: index_2 is missing"),

    # Table shape
    "one row fewer": (lambda text: without(text, re.escape(THIRD_ROW)), f"{TABLE}: {ROWS - 1} rows, index_1 has {ROWS}"),
    "one row more": (lambda text: edited(text, THIRD_ROW, THIRD_ROW * 2), f"{TABLE}: {ROWS + 1} rows, index_1 has {ROWS}"),
    "one value fewer": (lambda text: edited(text, LAST_OF_FIRST_ROW, ""), f"{TABLE}: row 1 has {COLUMNS - 1} values, index_2 has {COLUMNS}"),
    "one value more": (lambda text: edited(text, LAST_OF_FIRST_ROW, LAST_OF_FIRST_ROW + ", 1"),
                       f"{TABLE}: row 1 has {COLUMNS + 1} values, index_2 has {COLUMNS}"),
    "index_1 one point short of the template": (
        lambda text: edited(text, TABLE_INDEX_1, TABLE_INDEX_1.replace("0.0186, ", "")),
        f"{TABLE}: index_1 has {ROWS - 1} points, template {TEMPLATE} has {ROWS}"),
    "index_1 out of order": (lambda text: edited(text, "0.0381, 0.0576", "0.0576, 0.0381"),
                             f"{TABLE}: index_1 is not in ascending order"),

    # Templates
    "template not defined": (lambda text: edited(text, f"cell_rise ({TEMPLATE})",
                                                 f"cell_rise ({TEMPLATE}1)"),
                             f"{TABLE}: template {TEMPLATE}1 is not defined in the library"),
    "template name in another case": (lambda text: edited(text, f"cell_rise ({TEMPLATE})",
                                                          f"cell_rise (D{TEMPLATE[1:]})"),
                                      f"{TABLE}: template D{TEMPLATE[1:]} is not defined in the library"),
    "template group missing": (lambda text: without(text, r"  lu_table_template \(.*?\n  }\n"),
                               f"{TABLE}: template {TEMPLATE} is not defined in the library"),

    # Numbers
    "area is a word": (lambda text: edited(text, "area : 5.4432;", "area : big;"), f"{CELL}: area is not a number"),
    "area carries a unit": (lambda text: edited(text, "area : 5.4432;", "area : 5.4432x;"),
                            f"{CELL}: area is not a number"),
    "table value garbled": (lambda text: edited(text, f'"{FIRST_VALUE}, ', f'"{FIRST_VALUE}x, '),
                            f"{TABLE}: values row 1 holds '{FIRST_VALUE}x', which is not a number"),
    "table value nan": (lambda text: edited(text, f'"{FIRST_VALUE}, ', '"nan, '),
                        f"{TABLE}: values row 1 holds 'nan', which is not a number"),
    "table value empty": (lambda text: edited(text, f'"{FIRST_VALUE}, ', f'"{FIRST_VALUE}, , '),
                          f"{TABLE}: values row 1 holds '', which is not a number"),
    "voltage_map garbled": (lambda text: edited(text, "voltage_map (VSS, 0);", "voltage_map (VSS, zero);"),
                            f"{LIBRARY}: voltage_map is not a number"),
    "capacitive_load_unit garbled": (lambda text: edited(text, "capacitive_load_unit (1, pf);",
                                                         "capacitive_load_unit (one, pf);"),
                                     f"{LIBRARY}: capacitive_load_unit is not a number"),

    # Operating conditions
    "default names another corner": (
        lambda text: edited(text, "default_operating_conditions : typ_1p20V_25C;",
                            "default_operating_conditions : typ_1p20V_25D;"),
        f"{LIBRARY}: default_operating_conditions typ_1p20V_25D does not name the operating_conditions group"),
}


@pytest.mark.parametrize("case", BROKEN, ids=str)
def test_broken_fragment_fails(case, tmp_path):
    change, expected = BROKEN[case]
    path = tmp_path / INVERTER.name
    path.write_text(change(INVERTER.read_text()))
    with pytest.raises(LibertyError) as caught:
        read_library(path)
    message = str(caught.value)
    print(f"{case}: {message.removeprefix(str(tmp_path) + '/')}")
    assert message.startswith(f"{path}: {expected}"), message


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(LibertyError) as caught:
        read_library(path)
    assert str(caught.value).startswith(f"{path}: cannot read")


def test_folder_fails(tmp_path):
    with pytest.raises(LibertyError) as caught:
        read_library(tmp_path)
    assert str(caught.value).startswith(f"{tmp_path}: cannot read")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(GENERATED.encode() + b"\n\xff\xfe\x00library")
    with pytest.raises(LibertyError) as caught:
        read_library(path)
    assert str(caught.value).startswith(f"{path}: cannot read")
