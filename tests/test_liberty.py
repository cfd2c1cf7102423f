# Liberty fragments and their merge

import pytest
from liberty.parser import parse_liberty

from ivory_span import kits, liberty, logic
from ivory_span.cell import TABLES, ArcTables, CellResult, PinResult
from ivory_span.header import read_header
from ivory_span.liberty import GENERATED, MergeError
from ivory_span.nldm import CellFacts

CORNER, TEMP, VDD = "typ", 25.0, 1.2


@pytest.fixture(scope="module")
def header():
    path = kits.kit_files("ihp-sg13g2").liberty_folder / "sg13g2_stdcell_typ_1p20V_25C.lib"
    return read_header(path)


def tables(offset):
    values = {name: [[offset + 0.01 * n, offset + 0.02 * n], [offset + 0.03 * n, offset + 0.05 * n]]
              for n, name in enumerate(TABLES, start=1)}
    return ArcTables([0.0186, 0.0966], [0.001, 0.0065], values)


def cell_result(name, inputs, rule, area):
    facts = CellFacts("ihp-sg13g2", name, tuple(inputs) + ("Y", "VDD", "VSS"), tuple(inputs), ("Y",), area)
    table = {vector: int(bool(rule(*vector))) for vector in logic.vectors(inputs)}
    leakage = {vector: 1e-11 * (n + 1) for n, vector in enumerate(logic.vectors(inputs))}
    result = CellResult(facts, {"Y": logic.function(inputs, table, name)}, leakage)
    for n, arc in enumerate(logic.arcs(inputs, "Y", table, name)):
        result.pins[("Y", arc.pin)] = PinResult(arc, tables(0.02 * n), [], 0.0021, 0.0019, 1, None, [])
    return result


INVERTER = ("sg13g2_inv_1", ["A"], lambda a: not a, 5.4432)
NAND2 = ("sg13g2_nand2_1", ["A", "B"], lambda a, b: not (a and b), 7.2576)


def write_fragment(folder, cell, header, temp=TEMP, name=None):
    text = liberty.fragment(cell_result(*cell), header, CORNER, header.nom_process, temp, VDD)
    path = folder / f"{name or cell[0]}.lib"
    path.write_text(text)
    return path


@pytest.fixture
def fragments(tmp_path, header):
    return [write_fragment(tmp_path, cell, header) for cell in (NAND2, INVERTER)]


def test_merge_holds_each_cell_once(fragments):
    merged = liberty.merge(fragments)
    assert merged.count(GENERATED) == 1
    assert merged.count("library (") == 1
    assert merged.count("operating_conditions (typ)") == 1
    assert merged.count("lu_table_template (delay_template_2x2)") == 1
    assert merged.count("cell (sg13g2_inv_1)") == 1
    assert merged.count("cell (sg13g2_nand2_1)") == 1
    assert liberty.merge(fragments[::-1]) == merged


def test_merged_text_is_liberty(fragments):
    merged = liberty.merge(fragments)
    library = parse_liberty(merged)
    cells = {str(group.args[0]): group for group in library.get_groups("cell")}
    print(f"parsed {library.args[0]} with cells {sorted(cells)}")
    assert str(library.args[0]) == "ivory_ihp_sg13g2_typ"
    assert sorted(cells) == ["sg13g2_inv_1", "sg13g2_nand2_1"]
    assert float(library["nom_voltage"]) == VDD

    # Read one table back
    output = [pin for pin in cells["sg13g2_nand2_1"].get_groups("pin") if str(pin.args[0]) == "Y"][0]
    timings = output.get_groups("timing")
    assert len(timings) == 2
    rise = timings[0].get_groups("cell_rise")[0]
    assert rise.get_array("values").tolist() == [[0.01, 0.02], [0.03, 0.05]]
    assert rise.get_array("index_1").tolist() == [[0.0186, 0.0966]]


def test_merge_needs_fragments():
    with pytest.raises(MergeError, match="no fragments"):
        liberty.merge([])


def test_merge_different_headers_fails(tmp_path, header):
    first = write_fragment(tmp_path, NAND2, header)
    second = write_fragment(tmp_path, INVERTER, header, temp=30.0)
    with pytest.raises(MergeError, match="header differs"):
        liberty.merge([first, second])


def test_merge_foreign_text_fails(tmp_path, fragments):
    foreign = tmp_path / "foreign.lib"
    foreign.write_text("library (foreign) {\n  time_unit : \"1ns\";\n}\n")
    with pytest.raises(MergeError, match="not a fragment written by ivory-span"):
        liberty.merge([fragments[0], foreign])


def test_merge_same_cell_twice_fails(tmp_path, header, fragments):
    again = write_fragment(tmp_path, NAND2, header, name="sg13g2_nand2_1_again")
    with pytest.raises(MergeError, match="cell sg13g2_nand2_1 is in two fragments"):
        liberty.merge([fragments[0], again])


def test_merge_truncated_fragment_fails(tmp_path, fragments):
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(fragments[1].read_text().rstrip()[:-1])
    with pytest.raises(MergeError, match="not closed"):
        liberty.merge([fragments[0], truncated])
