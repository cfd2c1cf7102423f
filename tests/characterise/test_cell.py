# Liberty cell groups of characterisation results

import pytest
from liberty.parser import parse_liberty

from ivory_span import kits
from ivory_span.characterise import logic
from ivory_span.characterise.arc import ArcResult, ArcTables
from ivory_span.characterise.cell import CellResult, between_ratio, cell_group, summary, templates
from ivory_span.characterise.grid import MidpointError
from ivory_span.characterise.heldout import HeldOut
from ivory_span.characterise.input_power import InputPower
from ivory_span.characterise.library import library_group
from ivory_span.characterise.run import quiet_requests
from ivory_span.liberty import writer
from ivory_span.liberty.header import read_header
from ivory_span.liberty.merge import merge
from ivory_span.liberty.model import POWER_TABLES, TIMING_TABLES
from ivory_span.liberty.reader import read_library

CORNER, TEMP, VDD = "typ", 25.0, 1.2


@pytest.fixture(scope="module")
def header():
    path = kits.kit_files("ihp-sg13g2").liberty_folder / "sg13g2_stdcell_typ_1p20V_25C.lib"
    return read_header(path)


def tables(offset):
    values = {name: [[offset + 0.01 * n, offset + 0.02 * n], [offset + 0.03 * n, offset + 0.05 * n]]
              for n, name in enumerate(TIMING_TABLES + POWER_TABLES, start=1)}
    return ArcTables([0.0186, 0.0966], [0.001, 0.0065], values)


def cell_result(name, inputs, rule, area):
    facts = kits.CellFacts("ihp-sg13g2", name, tuple(inputs) + ("Y", "VDD", "VSS"), tuple(inputs), ("Y",), area)
    table = {vector: int(bool(rule(*vector))) for vector in logic.vectors(inputs)}
    leakage = {vector: 1e-11 * (n + 1) for n, vector in enumerate(logic.vectors(inputs))}
    result = CellResult(facts, {"Y": logic.function(inputs, table, name)}, leakage)
    for n, arc in enumerate(logic.arcs(inputs, "Y", table, name)):
        found = ArcResult(arc, tables(0.02 * n), [], 0.0021, 0.0019, 1, None, [])
        found.heldout = [HeldOut("default/cell_rise", (0.05, 0.003), 0.1, 0.1001)]
        result.arcs[("Y", arc.related_pin)] = found
    for n, pin in enumerate(inputs):
        for state in logic.quiet_states(inputs, pin, {"Y": table}):
            result.input_powers.append(InputPower(pin, state, [0.0186, 0.0966, 0.174],
                                                  {"rise_power": [-0.003 - n, -0.002, -0.001],
                                                   "fall_power": [0.004 + n, 0.0035, 0.003]}))
    return result


INVERTER = ("sg13g2_inv_1", ["A"], lambda a: not a, 5.4432)
NAND2 = ("sg13g2_nand2_1", ["A", "B"], lambda a, b: not (a and b), 7.2576)


def write_fragment(folder, cell, header, temp=TEMP, name=None):
    result = cell_result(*cell)
    library = library_group(header, "ihp-sg13g2", CORNER, temp, VDD)
    library.templates = templates(result)
    library.cells = [cell_group(result, header)]
    text = writer.library_text(library)
    path = folder / f"{name or cell[0]}.lib"
    path.write_text(text)
    return path


@pytest.fixture
def fragments(tmp_path, header):
    return [write_fragment(tmp_path, cell, header) for cell in (NAND2, INVERTER)]


def test_merged_text_is_liberty(fragments):
    merged = writer.library_text(merge(fragments))
    assert merged.count(writer.GENERATED) == 1
    assert merged.count("lu_table_template (delay_template_2x2)") == 1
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

    # Read the power groups back, an arc's on the output and a quiet state's on the input
    powers = output.get_groups("internal_power")
    assert [str(power["related_pin"]).strip('"') for power in powers] == ["A", "B"]
    assert powers[0].get_groups("fall_power")[0].get_array("values").tolist() == [[0.06, 0.12], [0.18, 0.3]]
    assert "power_lut_template (power_template_2x2)" in merged
    assert "power_lut_template (power_template_3)" in merged
    inputs = {str(pin.args[0]): pin for pin in cells["sg13g2_nand2_1"].get_groups("pin")}
    quiet = inputs["A"].get_groups("internal_power")
    assert len(quiet) == 1 and str(quiet[0]["when"]).strip('"') == "!B"
    assert quiet[0].get_groups("rise_power")[0].get_array("values").tolist() == [[-0.003, -0.002, -0.001]]


def test_power_groups_survive_the_merge(fragments, tmp_path):
    merged_path = tmp_path / "merged.lib"
    merged_path.write_text(writer.library_text(merge(fragments)))
    merged = read_library(merged_path)
    for path in fragments:
        fragment = read_library(path)
        for cell in fragment.cells:
            for pin in cell.pins:
                print(f"{cell.name} {pin.name}: {len(pin.internal_powers)} internal_power groups")
                assert merged.cell(cell.name).pin(pin.name).internal_powers == pin.internal_powers

    # The inverter's input switches its output in every state, so it has no group of its own
    assert merged.cell("sg13g2_inv_1").pin("A").internal_powers == []
    assert len(merged.cell("sg13g2_nand2_1").pin("Y").internal_powers) == 2


def test_header_carries_the_power_units(header, tmp_path):
    # Internal power is in capacitive_load_unit * voltage_unit^2, 1 pF * (1 V)^2 = 1 pJ here
    path = write_fragment(tmp_path, NAND2, header)
    text = path.read_text()
    assert 'leakage_power_unit : "1pW";' in text
    assert "capacitive_load_unit (1, pf);" in text
    assert 'voltage_unit : "1V";' in text
    assert header.energy_scale == pytest.approx(1e-12)
    assert header.to_energy_unit(3.2e-15) == pytest.approx(0.0032)


def test_inputs_take_the_largest_capacitance(header):
    result = cell_result(*NAND2)
    first, second = result.arcs.values()
    first.rise_capacitance, second.rise_capacitance = 0.0030, 0.0020
    first.fall_capacitance, second.fall_capacitance = 0.0010, 0.0040
    cell = cell_group(result, header)
    for name in ("A", "B"):
        pin = cell.pin(name)
        print(f"{name}: rise {pin.rise_capacitance} fall {pin.fall_capacitance} capacitance {pin.capacitance}")
    assert (cell.pin("A").rise_capacitance, cell.pin("A").fall_capacitance) == (0.0030, 0.0010)
    assert (cell.pin("B").rise_capacitance, cell.pin("B").fall_capacitance) == (0.0020, 0.0040)
    assert cell.pin("B").capacitance == pytest.approx(0.0030)
    assert cell.pin("Y").max_capacitance == 0.0065
    assert cell.cell_leakage_power == pytest.approx(header.to_leakage_unit(2.5e-11))


@pytest.mark.parametrize("interpolated, kept", [(0.1049, True), (0.1051, False)])
def test_an_arc_past_the_heldout_bound_is_left_out(header, interpolated, kept):
    result = cell_result(*NAND2)
    missed = result.arcs[("Y", "B")]
    missed.heldout = [HeldOut("default/cell_rise", (0.05, 0.003), 0.1, 0.1001),
                      HeldOut("default/cell_fall", (0.07, 0.004), 0.1, interpolated)]
    cell = cell_group(result, header)
    related = [timing.related_pin for timing in cell.pin("Y").timings]
    print(f"interpolated {interpolated}: timing groups of {related}")
    assert related == (["A", "B"] if kept else ["A"])
    assert cell.pin("B").rise_capacitance == 0.0021

    # The summary keeps the miss with its figures
    arcs = {arc["related_pin"]: arc["heldout"] for arc in summary(result, header)["arcs"]}
    assert arcs["A"]["written"] is True
    assert arcs["B"]["written"] is kept
    assert arcs["B"]["worst"]["table"] == "default/cell_fall"
    assert arcs["B"]["worst"]["percent"] == pytest.approx(100 * abs(interpolated - 0.1) / 0.1)
    assert arcs["B"]["points"] == [[0.05, 0.003], [0.07, 0.004]]


# A midpoint or centre of the settled grid, in ns: 5% of 0.1 ns is 5 ps, and the 2 ps floor holds below 40 ps
@pytest.mark.parametrize("error, reference, ratio, kept", [
    (0.0050, 0.1, 1.0, True),
    (0.00501, 0.1, 1.002, False),
    (0.0020, 0.01, 1.0, True),          # 5% of 10 ps is 0.5 ps, so the bound is 2 ps
    (0.00201, 0.01, 1.005, False),
])
def test_an_arc_past_the_bound_between_grid_points_is_left_out(header, error, reference, ratio, kept):
    result = cell_result(*NAND2)
    capped = result.arcs[("Y", "B")]
    capped.worst = MidpointError((4.19, 0.0024), "default/cell_fall", error, reference)
    capped.capped = ["index_1"]
    print(f"error {error * 1e3:g} ps at {reference * 1e3:g} ps: {between_ratio(capped, header):.4f} of the bound")
    assert between_ratio(capped, header) == pytest.approx(ratio)
    cell = cell_group(result, header)
    assert [timing.related_pin for timing in cell.pin("Y").timings] == (["A", "B"] if kept else ["A"])

    # The summary keeps the point with its share of the bound, and the verdict
    arcs = {arc["related_pin"]: arc for arc in summary(result, header)["arcs"]}
    assert arcs["B"]["worst_midpoint"]["ratio"] == pytest.approx(ratio)
    assert arcs["B"]["worst_midpoint"]["simulated"] == reference
    assert arcs["B"]["heldout"]["written"] is kept
    assert arcs["A"]["worst_midpoint"] is None and arcs["A"]["heldout"]["written"] is True


def test_an_arc_without_heldout_points_cannot_be_written(header):
    result = cell_result(*NAND2)
    result.arcs[("Y", "A")].heldout = []
    with pytest.raises(ValueError, match="no held-out error"):
        cell_group(result, header)



def test_quiet_requests_take_the_pin_slews_and_the_least_load(header):
    # Give B's arc a slew of its own and a lighter first load than A's
    result = cell_result(*NAND2)
    result.arcs[("Y", "B")].default = ArcTables([0.0186, 0.05, 0.0966], [0.0005, 0.0065],
                                                result.arcs[("Y", "B")].default.tables)
    table = {vector: int(not (vector[0] and vector[1])) for vector in logic.vectors(["A", "B"])}
    requests = quiet_requests(result, {"Y": table}, header)
    for request in requests:
        print(f"{request.pin} with {request.state.when}: slews {request.index_1}, outputs {request.outputs}")
    assert [(request.pin, request.state.when) for request in requests] == [("A", "!B"), ("B", "!A")]
    assert requests[0].index_1 == (0.0186, 0.0966)
    assert requests[1].index_1 == (0.0186, 0.05, 0.0966)
    assert requests[0].outputs == (("Y", 1, pytest.approx(0.5e-15)),)

    # An inverter's input has no side state where its output holds
    inverter = cell_result(*INVERTER)
    assert quiet_requests(inverter, {"Y": {(0,): 1, (1,): 0}}, header) == []


@pytest.mark.parametrize("share, kept", [(0.0099, True), (0.0101, False)])
def test_power_off_leakage_is_left_out_and_timing_kept(header, share, kept):
    result = cell_result(*NAND2)
    arc_a = result.arcs[("Y", "A")]
    arc_a.supply_share = share
    quiet_a = next(found for found in result.input_powers if found.pin == "A")
    quiet_a.supply_share = share
    cell = cell_group(result, header)
    output = next(pin for pin in cell.pins if pin.name == "Y")
    assert {group.related_pin for group in output.timings} == {"A", "B"}
    assert {group.related_pin for group in output.internal_powers} == ({"A", "B"} if kept else {"B"})
    input_a = next(pin for pin in cell.pins if pin.name == "A")
    assert len(input_a.internal_powers) == (1 if kept else 0)

    # The summary keeps the share, its bound and the verdict
    record = summary(result, header)
    power = {arc["related_pin"]: arc["power"] for arc in record["arcs"]}
    assert power["A"] == {"supply_share": share, "bound": 0.01, "written": kept}
    assert power["B"]["written"]
    inputs = {(item["pin"], item["when"]): item for item in record["input_power"]}
    assert inputs[("A", quiet_a.state.when)]["written"] == kept
