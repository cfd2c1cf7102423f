# Datasheet inputs

import json
import shutil
from pathlib import Path

import pytest

from ivory_span.datasheet import DatasheetError, read_corner, read_reference, read_signoff, read_summary
from ivory_span.datasheet.inputs import Arc
from ivory_span.liberty.reader import read_library
from ivory_span.liberty.writer import library_text

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "datasheet"
KIT, CORNER, CELL = "ihp-sg13g2", "typ_1p20V_25C", "sg13g2_xnor2_1"
REDUCED = "typ_0p90V_25C"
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


def as_reduced(case: Path) -> Path:
    """The case moved to the reduced supply, where signoff writes a note in place of a kit comparison.
    Only the corner's name changes, so the tables are the nominal corner's."""
    folder = case / "lib" / KIT / REDUCED
    (case / "lib" / KIT / CORNER).rename(folder)
    (case / REFERENCE).unlink()

    def move(report: dict) -> None:
        report["checks"]["reference"]["items"] = []
        for item in report["checks"]["arcs"]["items"]:
            item["name"] = item["name"].replace(f"/{CORNER}/", f"/{REDUCED}/", 1) if f"/{CORNER}/" in item["name"] \
                else item["name"].replace(f"/{REDUCED}/", f"/{CORNER}/", 1)
    edit_json(case / REPORT, move)
    return case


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


def test_signoff_keeps_the_delay_and_slew_items_of_the_corner():
    report = read_signoff(CASES / REPORT, CORNER)
    values = report.values[CELL]
    assert [(value.arc, value.table, value.place) for value in values] == [
        (Arc("A", "Y", ""), "cell_fall", ""), (Arc("B", "Y", ""), "cell_rise", ""),
        (Arc("A", "Y", "!B"), "rise_transition", "between")]
    assert values[2].ngspice_ps == (50.0, 50.0)
    assert report.unshipped is None
    print(f"{len(values)} items of {CELL} at {CORNER}, leakage, capacitance and another corner's left out")


def test_signoff_note_at_a_corner_the_kit_does_not_ship():
    report = read_signoff(CASES / REPORT, REDUCED)
    assert report.unshipped == "corner typ_0p90V_25C was not compared: the kit ships none of its cells at tt, 0.9 V, 25 C"
    assert [value.table for value in report.values[CELL]] == ["cell_fall"]


def test_summary_with_heldout_records():
    summary = read_summary(CASES / SUMMARY)
    first, second = summary.arcs
    assert (first.related_pin, second.related_pin) == ("A", "B")
    heldout = first.heldout
    assert (heldout.percent, heldout.picoseconds, heldout.written) == (5.0, 2.0, True)
    assert heldout.worst_ratio == pytest.approx(0.5)
    assert heldout.points == ((2.0, 0.25), (0.25, 0.05))
    assert [error.when for error in heldout.errors] == ["", "", "!B"]
    assert heldout.worst.table == "!B/rise_transition"
    assert [error.table for error in second.heldout.errors] == ["default/fall_transition"]


def test_the_case_is_read_whole():
    sheet, = read_case(CASES)
    assert sheet.cell.name == CELL
    assert (sheet.picoseconds, sheet.femtofarads) == (pytest.approx(1000.0), pytest.approx(1000.0))
    assert sheet.conditional_count() == 4
    assert [arc.related_pin for arc, _ in sheet.default_groups()] == ["A", "B"]
    assert sheet.kit_note is None


def test_the_reduced_case_is_read_without_a_kit_comparison(tmp_path):
    case = as_reduced(copied(tmp_path))
    sheet, = read_corner(KIT, REDUCED, [CELL], case / "lib", case / "signoff")
    assert sheet.kit_values == [] and sheet.kit_errors() == []
    assert sheet.kit_note.startswith("corner typ_0p90V_25C was not compared")
    assert len(sheet.signoff_values) == 3
    print(f"{REDUCED}: {sheet.kit_note}")


# Errors against a hand calculation

def test_kit_errors_against_a_hand_calculation():
    """The case's kit values are ours times 0.8, 1/0.9, 1/1.5 and 1/0.6, rounded to six digits."""
    sheet, = read_case(CASES)
    assert sheet.kit_errors() == pytest.approx([25.0, -10.0, 50.0, -40.0], abs=1e-3)
    print("kit errors", [f"{error:+.4f}" for error in sheet.kit_errors()])


def test_signoff_errors_use_the_greatest_ngspice_value():
    """The table value T against 0.9 T to 1.25 T is -20%, where the least would give +11.1%. T against
    T / 1.1 to T / 0.9 is -10%, and 51 ps against 50 ps is +2%."""
    sheet, = read_case(CASES)
    assert sheet.signoff_errors() == pytest.approx([-20.0, -10.0, 2.0])
    print("signoff errors", [f"{error:+.4f}" for error in sheet.signoff_errors()])


def test_heldout_errors_against_a_hand_calculation():
    """0.509 against 0.512 is -0.5859375%, 0.203 against 0.2 is +1.5%, 0.0975 against 0.1 is -2.5%,
    and 0.404 against 0.4 is +1%."""
    sheet, = read_case(CASES)
    assert sheet.heldout_errors() == pytest.approx([-0.5859375, 1.5, -2.5, 1.0])


def test_heldout_errors_leave_out_an_arc_that_is_not_written(tmp_path):
    """Arc B left out of the fragment and marked so in the summary drops its +1% from the histogram."""
    case = copied(tmp_path)
    library = read_library(case / FRAGMENT)
    pin = library.cells[0].pin("Y")
    pin.timings = [timing for timing in pin.timings if timing.related_pin != "B"]
    (case / FRAGMENT).write_text(library_text(library))
    edit_json(case / SUMMARY, lambda summary: summary["arcs"][1]["heldout"].update(written=False))
    with pytest.raises(DatasheetError, match=r"csv:5: .* has no timing group B to Y"):
        read_case(case)
    path = case / REFERENCE
    path.write_text("".join(line for line in path.read_text().splitlines(True) if ",B-Y," not in line))
    edit_json(case / REPORT, lambda report: report["checks"]["arcs"]["items"].pop(3))
    sheet, = read_case(case)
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
    with pytest.raises(DatasheetError, match=f"report.json: no delay or slew item of {CELL} at {CORNER}"):
        read_case(case)


@pytest.mark.parametrize("check", ["arcs", "reference"])
def test_a_report_without_a_check_fails(tmp_path, check):
    case = copied(tmp_path)
    edit_json(case / REPORT, lambda report: report["checks"].pop(check))
    with pytest.raises(DatasheetError, match=f"report.json: no checks.{check}$"):
        read_case(case)


def test_a_report_with_a_reference_item_and_a_note_for_the_corner_fails(tmp_path):
    case = copied(tmp_path)
    edit_json(case / REPORT, lambda report: report["checks"]["reference"]["notes"].append(
        f"corner {CORNER} was not compared: a second reason"))
    with pytest.raises(DatasheetError, match=f"checks.reference has 1 reference items and 1 notes for {CORNER}"):
        read_case(case)


def test_a_reduced_corner_with_a_kit_comparison_fails(tmp_path):
    """signoff empties its folder on every run, so a comparison file beside the note is from another run."""
    case = as_reduced(copied(tmp_path))
    shutil.copyfile(CASES / REFERENCE, case / "signoff" / KIT / "models" / f"reference.{REDUCED}.csv")
    with pytest.raises(DatasheetError, match=rf"reference\.{REDUCED}\.csv: a kit comparison, but .* says: corner"):
        read_corner(KIT, REDUCED, [CELL], case / "lib", case / "signoff")


def test_a_missing_kit_comparison_at_a_shipped_corner_fails(tmp_path):
    case = copied(tmp_path)
    (case / REFERENCE).unlink()
    with pytest.raises(DatasheetError, match=rf"reference\.{CORNER}\.csv: no kit comparison from signoff"):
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
    (lambda item: item.pop("ngspice_ps"), "lacks ngspice_ps"),
    (lambda item: [item.pop("ngspice_ps"), item.pop("table_ps")], "lacks table_ps and ngspice_ps"),
    (lambda item: item.update(ngspice_ps=[180.0, 120.0]), "not in ascending order"),
    (lambda item: item.update(ngspice_ps=[120.0]), "not a pair of numbers"),
    (lambda item: item.update(ngspice_ps=[0.0, 0.0]), "ngspice_ps is 0"),
    (lambda item: item.update(table_ps="100"), "table_ps '100' is not a finite number"),
    (lambda item: item.update(name=f"{CELL}/{CORNER}/delay/A-Y"), "the name is not"),
    (lambda item: item.update(name=f"{CELL}/{CORNER}/delay/A-Y@C/fall"), "has no timing group A to Y when C"),
    (lambda item: item.update(table_ps=item["table_ps"] * 1.0001), "is no entry of cell_fall of A to Y"),
])
def test_a_garbled_signoff_item_fails_with_the_file_name(tmp_path, change, message):
    case = copied(tmp_path)
    edit_json(case / REPORT, lambda report: change(report["checks"]["arcs"]["items"][2]))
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
    (lambda heldout: heldout["errors"][1].update(percent=1.6), r"error 2: percent 1.6 is not the error 1.5% of"),
    (lambda heldout: heldout["errors"][0].update(load=0.3), "error 1 lies at slew 2, load 0.3, which is none"),
    (lambda heldout: heldout["worst"].update(interpolated=0.0976, percent=2.4),
     r"worst !B/rise_transition at slew 0.25, load 0.05 is none of the errors"),
])
def test_a_garbled_heldout_record_fails_with_the_file_name(tmp_path, change, message):
    case = copied(tmp_path)
    edit_json(case / SUMMARY, lambda summary: change(held_out(summary)))
    with pytest.raises(DatasheetError, match=rf"{CELL}\.json: arc A to Y: {message}"):
        read_case(case)


def test_heldout_of_a_group_the_fragment_lacks_fails(tmp_path):
    case = copied(tmp_path)
    edit_json(case / SUMMARY, lambda summary: [record.update(table="C/rise_transition") for record in
                                               (held_out(summary)["errors"][2], held_out(summary)["worst"])])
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


def test_a_summary_without_heldout_fails(tmp_path):
    """A summary written before held-out points were simulated has no heldout record."""
    case = copied(tmp_path)
    edit_json(case / SUMMARY, lambda summary: summary["arcs"][1].pop("heldout"))
    with pytest.raises(DatasheetError, match=rf"{CELL}\.json: arc B to Y: no heldout record"):
        read_case(case)


@pytest.mark.parametrize("share, past", [(1 + 0.9e-5, False), (1 + 1.1e-5, True)])
def test_signoff_table_value_just_inside_and_past_the_tolerance(tmp_path, share, past):
    """A grid-point table_ps must be an entry of the fragment's table within 1e-5."""
    case = copied(tmp_path)
    edit_json(case / REPORT, lambda report: report["checks"]["arcs"]["items"][2].update(
        table_ps=report["checks"]["arcs"]["items"][2]["table_ps"] * share))
    if past:
        with pytest.raises(DatasheetError, match="so signoff judged another library"):
            read_case(case)
    else:
        read_case(case)
    print(f"table_ps times {share:.7f}: {'fails' if past else 'read'}")


@pytest.mark.parametrize("share, past", [(1 + 0.5e-9, False), (1 + 2e-9, True)])
def test_heldout_percent_just_inside_and_past_the_tolerance(tmp_path, share, past):
    """The written percent must be the magnitude of the error within 1e-9 of itself."""
    case = copied(tmp_path)
    edit_json(case / SUMMARY, lambda summary: held_out(summary)["errors"][1].update(
        percent=held_out(summary)["errors"][1]["percent"] * share))
    if past:
        with pytest.raises(DatasheetError, match="error 2: percent"):
            read_case(case)
    else:
        read_case(case)
