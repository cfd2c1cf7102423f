# Datasheet inputs

import json
import shutil
from pathlib import Path

import pytest

from ivory_span.datasheet import DatasheetError, read_corner, read_reference, read_signoff, read_summary
from ivory_span.datasheet.inputs import Arc

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "datasheet"
KIT, CORNER, CELL = "ihp-sg13g2", "typ_1p20V_25C", "sg13g2_xnor2_1"
REFERENCE = Path("signoff") / KIT / "models" / f"reference.{CORNER}.csv"
REPORT = Path("signoff") / KIT / "report.json"
SUMMARY = Path("lib") / KIT / CORNER / "cells" / f"{CELL}.json"
FRAGMENT = Path("lib") / KIT / CORNER / "cells" / f"{CELL}.lib"


def copied(tmp_path: Path) -> Path:
    shutil.copytree(CASES, tmp_path / "case")
    return tmp_path / "case"


def read_case(case: Path):
    return read_corner(KIT, CORNER, [CELL], case / "lib", case / "signoff")


def edit_json(path: Path, change) -> None:
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


# Good inputs

def test_reference_is_read_by_cell():
    found = read_reference(CASES / REFERENCE)
    assert sorted(found) == ["sg13g2_inv_1", CELL]
    first = found[CELL][0]
    assert (first.arc, first.table, first.index, first.own, first.kit) == \
        (Arc("A", "Y", ""), "cell_rise", (0, 0), 72.6864, 58.1491)
    assert found[CELL][2].arc == Arc("A", "Y", "!B")
    assert first.where.endswith("reference.typ_1p20V_25C.csv:2")
    print(f"{len(found[CELL])} rows of {CELL}")


def test_signoff_keeps_the_corners_items_with_values():
    found = read_signoff(CASES / REPORT, CORNER)
    values = found[CELL]
    assert [(value.arc, value.table) for value in values] == [
        (Arc("A", "Y", ""), "cell_fall"), (Arc("A", "Y", "!B"), "rise_transition"), (Arc("B", "Y", ""), "cell_rise")]
    assert values[0].ngspice_ps == (80.0, 125.0)
    print(f"{len(values)} items of {CELL} at {CORNER}, the leakage item and another corner's left out")


def test_summary_with_and_without_heldout():
    summary = read_summary(CASES / SUMMARY)
    first, second = summary.arcs
    assert (first.related_pin, second.related_pin) == ("A", "B")
    assert second.heldout is None
    heldout = first.heldout
    assert (heldout.percent, heldout.picoseconds, heldout.written, heldout.worst_ratio) == (5.0, 2.0, True, 0.5)
    assert heldout.points == ((2.0, 0.25), (0.25, 0.05))
    assert [error.when for error in heldout.errors] == ["", "", "!B"]
    assert heldout.worst.table == "!B/rise_transition"


def test_the_case_is_read_whole():
    sheet, = read_case(CASES)
    assert sheet.cell.name == CELL
    assert (sheet.picoseconds, sheet.femtofarads) == (pytest.approx(1000.0), pytest.approx(1000.0))
    assert sheet.conditional_count() == 4
    assert [arc.related_pin for arc, _ in sheet.default_groups()] == ["A", "B"]


# Errors against a hand calculation

def test_kit_errors_against_a_hand_calculation():
    """The case's kit values are ours times 0.8, 1/0.9, 1/1.5 and 1/0.6, rounded to six digits."""
    sheet, = read_case(CASES)
    assert sheet.kit_errors() == pytest.approx([25.0, -10.0, 50.0, -40.0], abs=1e-3)
    print("kit errors", [f"{error:+.4f}" for error in sheet.kit_errors()])


def test_signoff_errors_use_the_greatest_ngspice_value():
    """100 ps against 80 to 125 ps is -20%; the least value would give +25%."""
    sheet, = read_case(CASES)
    assert sheet.signoff_errors() == pytest.approx([-20.0, 2.0, -10.0])


def test_heldout_errors_against_a_hand_calculation():
    """0.509 against 0.512 is -0.5859375%, 0.203 against 0.2 is +1.5%, 0.0975 against 0.1 is -2.5%."""
    sheet, = read_case(CASES)
    assert sheet.heldout_errors() == pytest.approx([-0.5859375, 1.5, -2.5])


# Missing inputs

@pytest.mark.parametrize("path", [REFERENCE, REPORT, SUMMARY, FRAGMENT], ids=lambda path: path.name)
def test_a_missing_file_fails_with_its_name(tmp_path, path):
    case = copied(tmp_path)
    (case / path).unlink()
    with pytest.raises(ValueError, match=path.name.replace(".", r"\.")) as error:
        read_case(case)
    print(error.value)


@pytest.mark.parametrize("column", ["own_ps", "kit_ps", "index"])
def test_a_missing_column_fails_with_the_file_name(tmp_path, column):
    case = copied(tmp_path)
    path = case / REFERENCE
    lines = [line.split(",") for line in path.read_text().splitlines()]
    position = lines[0].index(column)
    path.write_text("\n".join(",".join(line[:position] + line[position + 1:]) for line in lines) + "\n")
    with pytest.raises(DatasheetError, match=rf"reference\.{CORNER}\.csv:1: the header lacks the column {column}"):
        read_case(case)


def test_a_cell_without_reference_rows_fails(tmp_path):
    case = copied(tmp_path)
    path = case / REFERENCE
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(CELL)))
    with pytest.raises(DatasheetError, match=rf"reference\.{CORNER}\.csv: no table point of {CELL}"):
        read_case(case)


def test_a_cell_without_signoff_items_fails(tmp_path):
    case = copied(tmp_path)
    edit_json(case / REPORT, lambda report: report["checks"]["arcs"].update(items=[]))
    with pytest.raises(DatasheetError, match=f"report.json: no checks.arcs item of {CELL}"):
        read_case(case)


def test_a_report_without_arcs_fails(tmp_path):
    case = copied(tmp_path)
    edit_json(case / REPORT, lambda report: report["checks"].pop("arcs"))
    with pytest.raises(DatasheetError, match="report.json: no checks.arcs.items"):
        read_case(case)


# Garbled inputs

@pytest.mark.parametrize("old, new, message", [
    ("72.6864,58.1491", "72.6864,fast", "kit_ps 'fast' is not a number"),
    ("72.6864,58.1491", "72.6864,nan", "kit_ps 'nan' is not finite"),
    ("72.6864,58.1491", "72.6864,0", "kit_ps is 0"),
    ("72.6864,58.1491", "72.6864", "6 fields, the header has 7"),
    (",0 0,72.6864", ",0,72.6864", "index '0' is not two whole numbers"),
    ("cell_rise,0 0,72", "cell_slow,0 0,72", "table 'cell_slow'"),
    ("A-Y,combinational,cell_rise", "AY,combinational,cell_rise", "arc 'AY'"),
])
def test_a_garbled_reference_line_fails_with_file_and_line(tmp_path, old, new, message):
    case = copied(tmp_path)
    path = case / REFERENCE
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(DatasheetError, match=rf"reference\.{CORNER}\.csv:2: .*{message}"):
        read_case(case)


def test_reference_of_another_library_fails(tmp_path):
    """own_ps more than 1e-5 off the fragment's 72.6864 ps (0.00073 ps) means signoff ran on other tables."""
    case = copied(tmp_path)
    path = case / REFERENCE
    text = path.read_text()
    path.write_text(text.replace("72.6864,58.1491", "72.6871,58.1491", 1))
    read_case(case)
    print("72.6871 ps is within 1e-5 of 72.6864 ps")
    path.write_text(text.replace("72.6864,58.1491", "72.6872,58.1491", 1))
    with pytest.raises(DatasheetError, match=r"csv:2: own_ps 72.6872 differs from 72.6864 ps .* another library"):
        read_case(case)


def test_reference_of_an_arc_the_fragment_lacks_fails(tmp_path):
    case = copied(tmp_path)
    path = case / REFERENCE
    path.write_text(path.read_text().replace("A-Y@!B", "A-Y@C", 1))
    with pytest.raises(DatasheetError, match=r"csv:4: .* has no timing group A to Y when C"):
        read_case(case)


@pytest.mark.parametrize("change, message", [
    (lambda item: item.pop("ngspice_ps"), "has table_ps alone"),
    (lambda item: item.update(ngspice_ps=[125.0, 80.0]), "not in ascending order"),
    (lambda item: item.update(ngspice_ps=[80.0]), "not a pair of numbers"),
    (lambda item: item.update(table_ps="100"), "table_ps '100' is not a finite number"),
    (lambda item: item.update(name=f"{CELL}/{CORNER}/delay/A-Y"), "the name is not"),
])
def test_a_garbled_signoff_item_fails_with_the_file_name(tmp_path, change, message):
    case = copied(tmp_path)
    edit_json(case / REPORT, lambda report: change(report["checks"]["arcs"]["items"][1]))
    with pytest.raises(DatasheetError, match=f"report.json: checks.arcs item .*{message}"):
        read_case(case)


@pytest.mark.parametrize("path", [REPORT, SUMMARY], ids=lambda path: path.name)
def test_a_truncated_json_file_fails_with_its_name(tmp_path, path):
    case = copied(tmp_path)
    (case / path).write_text((case / path).read_text()[:100])
    with pytest.raises(DatasheetError, match=rf"{path.name.replace('.', '[.]')}: garbled"):
        read_case(case)


def held_out(summary: dict) -> dict:
    return summary["arcs"][0]["heldout"]


@pytest.mark.parametrize("change, message", [
    (lambda heldout: heldout.pop("worst"), "heldout lacks worst"),
    (lambda heldout: heldout.update(points="2.0, 0.25"), "points is not a list"),
    (lambda heldout: heldout.update(points=[[2.0]]), r"point 1 \[2.0\] is not a \[slew, load\] pair"),
    (lambda heldout: heldout.update(written="yes"), "written 'yes' is neither true nor false"),
    (lambda heldout: heldout.update(percent=0), "the bound 0% or 2 ps is not positive"),
    (lambda heldout: heldout["errors"][1].pop("simulated"), "error 2: simulated None is not a finite number"),
    (lambda heldout: heldout["errors"][0].update(simulated=0.0), "error 1: simulated is 0"),
    (lambda heldout: heldout["errors"][0].update(table="cell_rise"), "error 1: table 'cell_rise' is not"),
    (lambda heldout: heldout["errors"][0].update(table="default/cell_slow"), "error 1: table 'default/cell_slow'"),
    (lambda heldout: heldout["worst"].pop("ratio"), "worst: ratio None"),
])
def test_a_garbled_heldout_record_fails_with_the_file_name(tmp_path, change, message):
    case = copied(tmp_path)
    edit_json(case / SUMMARY, lambda summary: change(held_out(summary)))
    with pytest.raises(DatasheetError, match=rf"{CELL}\.json: arc A to Y: {message}"):
        read_case(case)


def test_heldout_of_a_group_the_fragment_lacks_fails(tmp_path):
    case = copied(tmp_path)
    edit_json(case / SUMMARY, lambda summary: held_out(summary)["errors"][2].update(table="C/rise_transition"))
    with pytest.raises(DatasheetError, match=r"json: arc A to Y: held-out table C/rise_transition names a group"):
        read_case(case)


def test_an_arc_left_out_but_in_the_fragment_fails(tmp_path):
    case = copied(tmp_path)
    edit_json(case / SUMMARY, lambda summary: held_out(summary).update(written=False))
    with pytest.raises(DatasheetError, match=r"json: arc A to Y is not written, but .* holds it"):
        read_case(case)


def test_a_summary_of_other_units_fails(tmp_path):
    case = copied(tmp_path)
    edit_json(case / SUMMARY, lambda summary: summary.update(time_unit="1ps"))
    with pytest.raises(DatasheetError, match=r"json: its units 1ps .* are not those of"):
        read_case(case)
