# SPEF reader

from fractions import Fraction

import pytest

from ivory_span.parasitics import spef
from ivory_span.parasitics.spef import SpefError

FEMTO = Fraction(1, 10**15)
PICO = Fraction(1, 10**12)


def header(time="1 PS", capacitance="1 FF", resistance="1 OHM", inductance="1 HENRY") -> str:
    return f"""*SPEF "IEEE 1481-1999"
*DESIGN "small"
*DATE "0"
*VENDOR "ivory-span"
*PROGRAM "tests/parasitics"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT {time}
*C_UNIT {capacitance}
*R_UNIT {resistance}
*L_UNIT {inductance}
"""


def write(tmp_path, text: str, name: str = "small.spef"):
    path = tmp_path / name
    path.write_text(text)
    return path


# The shared format's example, with the aggressor net *9 in the name map
EXAMPLE = header() + """
*NAME_MAP
*1 tree
*2 ud
*3 u1
*9 aggr

*PORTS
in I
out1 O

// one driver, one sink and a coupling capacitor to a net that has no *D_NET here
*D_NET *1 3.5
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *1:1 2
2 *3:A 1   // sink pin
3 *1:4 *9:2 0.5
*RES
1 *2:Y *1:1 20
2 *1:1 *1:2 21
3 *1:2 *1:4 22
4 *1:4 *3:A 2.5e1
*END

*D_NET in 1.5
*CONN
*P in I *C 1.5 -2 *L 0.25 *S 3 4
*I *3:B I
*CAP
1 in 0.5
2 *3:B 1
*RES
1 in *3:B 10
*END
"""


def line_of(text: str, marker: str) -> int:
    numbers = [number for number, line in enumerate(text.splitlines(), 1) if marker in line]
    assert len(numbers) == 1, f"{marker!r} is on lines {numbers}"
    return numbers[0]


def test_reads_the_shared_example(tmp_path):
    path = write(tmp_path, EXAMPLE)
    print(f"reading {path.name}")
    found = spef.read(path)
    assert found.design == "small"
    assert found.header["DESIGN_FLOW"] == "NETLIST_TYPE_VERILOG"
    assert found.header["BUS_DELIMITER"] == "[ ]"
    assert found.units == spef.Units(PICO, FEMTO, Fraction(1), Fraction(1))
    assert found.name_map == {1: "tree", 2: "ud", 3: "u1", 9: "aggr"}
    assert list(found.ports) == ["in", "out1"]
    assert found.ports["in"].direction == "I" and found.ports["out1"].direction == "O"
    assert list(found.nets) == ["tree", "in"]
    assert found.pins == {"ud:Y": "tree", "u1:A": "tree", "in": "in", "u1:B": "in"}

    # the tree net
    tree = found.nets["tree"]
    assert tree.total == Fraction("3.5") * FEMTO
    assert tree.line == line_of(EXAMPLE, "*D_NET *1")
    assert list(tree.connections) == ["ud:Y", "u1:A"]
    driver = tree.connections["ud:Y"]
    assert (driver.kind, driver.direction, driver.cell) == ("I", "O", "sky130_fd_sc_hd__inv_1")
    assert driver.drives and not tree.connections["u1:A"].drives
    assert [pin.pin for pin in tree.drivers] == ["ud:Y"]
    assert [pin.pin for pin in tree.sinks] == ["u1:A"]
    assert tree.ground_capacitors == [
        spef.Capacitor(1, "tree:1", None, 2 * FEMTO, line_of(EXAMPLE, "1 *1:1 2")),
        spef.Capacitor(2, "u1:A", None, FEMTO, line_of(EXAMPLE, "2 *3:A 1"))]
    assert tree.coupling_capacitors == [
        spef.Capacitor(3, "tree:4", "aggr:2", FEMTO / 2, line_of(EXAMPLE, "*9:2"))]
    assert [(r.node, r.other, r.value) for r in tree.resistors] == [
        ("ud:Y", "tree:1", 20), ("tree:1", "tree:2", 21), ("tree:2", "tree:4", 22), ("tree:4", "u1:A", 25)]
    assert tree.resistors[3].line == line_of(EXAMPLE, "2.5e1")

    # the port net and its connection attributes
    port = found.nets["in"].connections["in"]
    assert (port.kind, port.drives) == ("P", True)
    assert port.coordinates == (Fraction(3, 2), Fraction(-2))
    assert port.load == FEMTO / 4
    assert port.slews == (3 * PICO, 4 * PICO)
    assert found.owner("tree:4") == "tree"
    assert found.owner("aggr:2") is None
    assert found.owner("u1:B") == "in"
    assert found.owner("tree:0") is None


def net_text(resistance: str, capacitance: str, slews: str, load: str) -> str:
    return f"""
*D_NET n {capacitance}
*CONN
*I d:Y O *S {slews} *L {load}
*I s:A I
*CAP
1 s:A {capacitance}
*RES
1 d:Y s:A {resistance}
*END
"""


def test_units_scale_the_values_by_hand(tmp_path):
    print("1 KOHM is 1000 OHM, 1 PF is 1000 FF, 1 NS is 1000 PS")
    large = spef.read(write(tmp_path, header("1 NS", "1 PF", "1 KOHM", "1 MH")
                            + net_text("2", "0.5", "0.1 0.25", "0.003"), "large.spef"))
    small = spef.read(write(tmp_path, header("1 PS", "1 FF", "1 OHM", "1 UH")
                            + net_text("2000", "500", "100 250", "3"), "small.spef"))
    assert large.units.resistance == 1000 * small.units.resistance == 1000
    assert large.units.capacitance == 1000 * small.units.capacitance == PICO
    assert large.units.time == 1000 * small.units.time == Fraction(1, 10**9)
    assert large.units.inductance == 1000 * small.units.inductance == Fraction(1, 1000)
    for found in (large, small):
        net = found.nets["n"]
        assert net.resistors[0].value == 2000
        assert net.ground_capacitors[0].value == 500 * FEMTO
        assert net.total == 500 * FEMTO
        assert net.connections["d:Y"].slews == (100 * PICO, 250 * PICO)
        assert net.connections["d:Y"].load == 3 * FEMTO


def test_a_unit_of_several_steps_multiplies(tmp_path):
    print("*C_UNIT 10 FF and *R_UNIT 0.5 KOHM")
    found = spef.read(write(tmp_path, header(capacitance="10 FF", resistance="0.5 KOHM")
                            + net_text("3", "2", "1 1", "1")))
    assert found.nets["n"].resistors[0].value == 1500
    assert found.nets["n"].ground_capacitors[0].value == 20 * FEMTO


def test_the_name_map_resolves_nets_pins_and_internal_nodes(tmp_path):
    text = header() + """
*NAME_MAP
*1 bus[0]
*2 u_drv
*3 u_load/u4
*4 top_in

*PORTS
*4 I

*D_NET *1 3
*CONN
*P *4 I
*I *2:Y O
*I *3:A I
*CAP
1 *1:7 1
2 *3:A 2
*RES
1 *2:Y *1:7 5
2 *1:7 *3:A 6
3 *4 *2:Y 1
*END
"""
    found = spef.read(write(tmp_path, text))
    print(f"name map {found.name_map}")
    net = found.nets["bus[0]"]
    assert list(found.ports) == ["top_in"]
    assert list(net.connections) == ["top_in", "u_drv:Y", "u_load/u4:A"]
    assert [(r.node, r.other) for r in net.resistors] == [
        ("u_drv:Y", "bus[0]:7"), ("bus[0]:7", "u_load/u4:A"), ("top_in", "u_drv:Y")]
    assert net.ground_capacitors[0].node == "bus[0]:7"


def test_values_are_kept_exact(tmp_path):
    found = spef.read(write(tmp_path, header() + net_text("1.0E-1", "0.1", "1e0 .5", "3.")))
    net = found.nets["n"]
    print(f"0.1 ohm read as {net.resistors[0].value}, 0.1 fF as {net.ground_capacitors[0].value}")
    assert net.resistors[0].value == Fraction(1, 10)
    assert net.ground_capacitors[0].value == Fraction(1, 10) * FEMTO
    assert net.connections["d:Y"].slews == (PICO, PICO / 2)


def test_a_zero_capacitance_is_read_and_a_tiny_resistance_too(tmp_path):
    text = header() + net_text("1e-9", "0", "0 0", "0")
    net = spef.read(write(tmp_path, text)).nets["n"]
    print("a capacitance of 0 and a resistance of 1e-9 are read")
    assert net.ground_capacitors[0].value == 0
    assert net.resistors[0].value == Fraction(1, 10**9)


@pytest.mark.parametrize("total, listed, passes", [
    ("1.3", "1.25", True),
    ("1.2", "1.25", True),
    ("1.3", "1.249", False),
    ("1.2", "1.251", False),
    ("12.5e-1", "1.25", True),
    ("12.5e-1", "1.2501", True),
    ("12.5e-1", "1.3", False),
])
def test_the_total_agrees_to_half_a_unit_in_its_last_digit(tmp_path, total, listed, passes):
    text = header() + net_text("5", listed, "1 1", "1").replace(f"*D_NET n {listed}", f"*D_NET n {total}")
    path = write(tmp_path, text)
    if passes:
        print(f"total {total} with {listed} listed is read")
        spef.read(path)
        return
    message = rf"\*D_NET n: total capacitance {total} differs from the {listed} that"
    with pytest.raises(SpefError, match=message) as failure:
        spef.read(path)
    print(failure.value)
    assert str(failure.value).startswith(f"{path}:{line_of(text, '*D_NET')}: ")


@pytest.mark.parametrize("listed_twice", [True, False])
def test_the_total_counts_a_coupling_capacitor_once_whichever_net_lists_it(tmp_path, listed_twice):
    text = header() + """
*D_NET a 3
*CONN
*I da:Y O
*CAP
1 a:1 1
2 a:1 b:1 2
*RES
1 da:Y a:1 5
*END

*D_NET b 3
*CONN
*I db:Y O
*CAP
1 b:1 1
2 b:1 a:1 2
*RES
1 db:Y b:1 5
*END
"""
    if not listed_twice:
        text = text.replace("2 b:1 a:1 2\n", "")
    print(f"coupling listed {'by both nets' if listed_twice else 'by net a only'}, both totals 3 fF")
    found = spef.read(write(tmp_path, text))
    assert [capacitor.other for capacitor in found.nets["a"].coupling_capacitors] == ["b:1"]
    assert [capacitor.other for capacitor in found.nets["b"].coupling_capacitors] == (["a:1"] if listed_twice else [])
    with pytest.raises(SpefError, match=r"\*D_NET b: total capacitance 1 differs from the 3"):
        spef.read(write(tmp_path, text.replace("*D_NET b 3", "*D_NET b 1")))


# Each error case edits the example: (old text, new text, message, text on the line named)
ERRORS = {
    "cap_field_count": ("1 *1:1 2", "1 *1:1", r"a \*CAP entry is ID NODE \[OTHER\] VALUE, not 2 fields", "1 *1:1"),
    "res_field_count": ("2 *1:1 *1:2 21", "2 *1:1 21", r"a \*RES entry is ID NODE OTHER VALUE, not 3 fields",
                        "2 *1:1 21"),
    "cap_value_not_a_number": ("1 *1:1 2", "1 *1:1 2x", r"\*CAP 1 value: 2x is not a number", "2x"),
    "res_value_not_a_number": ("2 *1:1 *1:2 21", "2 *1:1 *1:2 1/3", r"\*RES 2 value: 1/3 is not a number", "1/3"),
    "triplet_value": ("2 *1:1 *1:2 21", "2 *1:1 *1:2 20:21:22", r"20:21:22 is not a number", "20:21:22"),
    "total_not_a_number": ("*D_NET *1 3.5", "*D_NET *1 nan", r"total capacitance: nan is not a number", "*D_NET *1"),
    "zero_resistance": ("2 *1:1 *1:2 21", "2 *1:1 *1:2 0", r"\*RES 2: resistance 0 must be positive", "*1:2 0"),
    "negative_resistance": ("2 *1:1 *1:2 21", "2 *1:1 *1:2 -21", r"\*RES 2: resistance -21 must be positive", "-21"),
    "negative_capacitance": ("1 *1:1 2", "1 *1:1 -1e-9", r"\*CAP 1: negative capacitance -1e-9", "-1e-9"),
    "negative_coupling": ("*9:2 0.5", "*9:2 -0.5", r"\*CAP 3: negative capacitance -0.5", "-0.5"),
    "negative_total": ("*D_NET *1 3.5", "*D_NET *1 -1", r"negative total capacitance -1", "*D_NET *1"),
    "bad_id": ("1 *1:1 2", "x *1:1 2", r"\*CAP ID x is not a positive whole number", "x *1:1"),
    "id_twice": ("2 *3:A 1", "1 *3:A 1", r"\*CAP 1 is listed twice in net tree \(lines 32 and 33\)", "1 *3:A 1"),
    "entry_before_conn": ("*D_NET *1 3.5\n*CONN", "*D_NET *1 3.5\n1 *1:1 2\n*CONN",
                          r"entry outside a section: 1 \*1:1 2", "1 *1:1 2\n"),
    "entry_after_end": ("*END\n\n*D_NET in", "*END\n3 *1:1 *1:2 4\n*D_NET in",
                        r"entry outside a section: 3 \*1:1 \*1:2 4", "3 *1:1 *1:2 4"),
    "entry_in_header": ("*DIVIDER /", "*DIVIDER /\n1 a:1 2", r"entry outside a section: 1 a:1 2", "1 a:1 2"),
    "unknown_unit": ("*C_UNIT 1 FF", "*C_UNIT 1 UF", r"unknown unit UF for \*C_UNIT \(known: PF, FF\)", "*C_UNIT"),
    "unknown_time_unit": ("*T_UNIT 1 PS", "*T_UNIT 1 US", r"unknown unit US for \*T_UNIT", "*T_UNIT"),
    "unknown_unit_keyword": ("*L_UNIT 1 HENRY", "*L_UNIT 1 HENRY\n*V_UNIT 1 V", r"unknown unit keyword \*V_UNIT",
                             "*V_UNIT"),
    "zero_unit": ("*R_UNIT 1 OHM", "*R_UNIT 0 OHM", r"\*R_UNIT 0: the unit must be positive", "*R_UNIT"),
    "unit_field_count": ("*R_UNIT 1 OHM", "*R_UNIT OHM", r"\*R_UNIT must be followed by a number and a unit",
                         "*R_UNIT"),
    "missing_unit": ("*C_UNIT 1 FF\n", "", r"the header has no \*C_UNIT", "*NAME_MAP"),
    "header_twice": ("*R_UNIT 1 OHM", "*R_UNIT 1 OHM\n*R_UNIT 1 KOHM", r"\*R_UNIT is given twice \(lines 13 and 14\)",
                     "KOHM"),
    "header_after_nets": ("*END\n\n*D_NET in", "*END\n*T_UNIT 1 NS\n*D_NET in",
                          r"header keyword \*T_UNIT after the header", "1 NS"),
    "unquoted_design": ('*DESIGN "small"', "*DESIGN small", r"\*DESIGN must be followed by a quoted string",
                        "*DESIGN small"),
    "other_delimiter": ("*DELIMITER :", "*DELIMITER .", r"\*DELIMITER \.: only : is supported", "*DELIMITER"),
    "unbalanced_quote": ('*VENDOR "ivory-span"', '*VENDOR "ivory-span', r"unbalanced quote", "*VENDOR"),
    "unknown_name_map_index": ("1 *1:1 2", "1 *7:1 2", r"unknown \*NAME_MAP index \*7 in \*7:1", "*7:1"),
    "unknown_name_map_net": ("*D_NET *1 3.5", "*D_NET *8 3.5", r"unknown \*NAME_MAP index \*8", "*D_NET *8"),
    "name_map_index_twice": ("*3 u1", "*3 u1\n*3 u2", r"name-map index \*3 is given twice", "*3 u2"),
    "name_map_field_count": ("*3 u1", "*3 u1 u2", r"a \*NAME_MAP entry is an index and a name, not 3 fields", "*3 u1"),
    "net_named_twice": ("*D_NET in 1.5", "*D_NET *1 1.5",
                        r"net tree is named twice, by \*D_NET on lines 27 and 42", "*D_NET *1 1.5"),
    "no_end_before_next_net": ("4 *1:4 *3:A 2.5e1\n*END", "4 *1:4 *3:A 2.5e1",
                               r"\*D_NET tree has no \*END", "*D_NET *1"),
    "no_end_at_file_end": ("1 in *3:B 10\n*END", "1 in *3:B 10", r"\*D_NET in has no \*END", "*D_NET in"),
    "cap_pin_not_in_conn": ("2 *3:A 1", "2 *3:Z 1",
                            r"\*CAP 2: pin u1:Z is not in the \*CONN of net tree, nor an internal node tree:INDEX",
                            "*3:Z"),
    "res_pin_not_in_conn": ("1 *2:Y *1:1 20", "1 *2:Z *1:1 20", r"\*RES 1: pin ud:Z is not in the \*CONN of net tree",
                            "*2:Z"),
    "res_end_in_other_net": ("2 *1:1 *1:2 21", "2 *1:1 *9:2 21",
                             r"\*RES 2: pin aggr:2 is not in the \*CONN of net tree, nor an internal node", "*9:2 21"),
    "res_port_not_in_conn": ("1 in *3:B 10", "1 out1 *3:B 10", r"\*RES 1: port out1 is not in the \*CONN of net in",
                             "out1 *3:B"),
    "coupling_with_no_end_here": ("3 *1:4 *9:2 0.5", "3 *9:4 *9:2 0.5",
                                  r"\*CAP 3: neither aggr:4 nor aggr:2 is a node of net tree", "*9:4"),
    "index_zero": ("1 *1:1 2", "1 *1:0 2", r"\*CAP 1: internal node tree:0 needs a positive index", "*1:0"),
    "index_leading_zero": ("1 *1:1 2", "1 *1:01 2", r"internal node tree:01 needs a positive index", "*1:01"),
    "resistor_to_itself": ("2 *1:1 *1:2 21", "2 *1:1 *1:1 21", r"\*RES 2 joins tree:1 to itself", "*1:1 *1:1"),
    "r_net": ("*D_NET in 1.5", "*R_NET in 1.5", r"unsupported keyword \*R_NET", "*R_NET"),
    "induc": ("*END\n\n*D_NET in", "*INDUC\n*END\n\n*D_NET in", r"unsupported keyword \*INDUC", "*INDUC"),
    "unknown_keyword": ("*PORTS", "*POWER_NETS VDD\n*PORTS", r"unsupported keyword \*POWER_NETS", "*POWER_NETS"),
    "unknown_keyword_in_net": ("*CAP\n1 *1:1", "*V 4\n*CAP\n1 *1:1", r"unsupported keyword \*V", "*V 4"),
    "section_order": ("*END\n\n*D_NET in", "*CAP\n*END\n\n*D_NET in", r"\*CAP after \*RES in \*D_NET tree",
                      "*CAP\n*END"),
    "section_outside_net": ("*PORTS", "*CAP\n*PORTS", r"\*CAP outside a \*D_NET", "*CAP\n*PORTS"),
    "ports_after_nets": ("*END\n\n*D_NET in", "*END\n*PORTS\n*D_NET in", r"\*PORTS after the nets", "*PORTS\n*D_NET"),
    "name_map_after_ports": ("in I\nout1 O", "in I\nout1 O\n*NAME_MAP // again", r"\*NAME_MAP after \*PORTS",
                             "// again"),
    "conn_bad_kind": ("*I *3:A I *D", "*3:A I *D", r"a \*CONN entry begins with \*P or \*I, not \*3:A", "*3:A I *D"),
    "conn_field_count": ("*I *3:A I *D sky130_fd_sc_hd__inv_1", "*I *3:A", r"\*I needs a pin and its direction",
                         "*I *3:A\n"),
    "conn_bad_direction": ("*I *3:A I *D", "*I *3:A X *D", r"direction X of u1:A is not I, O or B", "*3:A X"),
    "conn_unknown_attribute": ("*I *3:A I *D", "*I *3:A I *Q 1 *D", r"unknown connection attribute \*Q of u1:A", "*Q"),
    "conn_attribute_count": ("*P in I *C 1.5 -2", "*P in I *C 1.5", r"\*C of in takes 2 values", "*P in"),
    "conn_negative_load": ("*L 0.25", "*L -0.25", r"\*L of in is negative", "*P in"),
    "conn_pin_twice": ("*I *3:A I *D sky130_fd_sc_hd__inv_1", "*I *2:Y I",
                       r"pin ud:Y is listed twice in the \*CONN of net tree",
                       "*I *2:Y I"),
    "conn_pin_in_two_nets": ("*I *3:B I", "*I *3:A I",
                             r"pin u1:A is in the \*CONN of both net tree \(line 30\) and net in", "*I *3:A I\n"),
    "conn_pin_without_instance": ("*I *3:B I", "*I B I", r"\*I B is not written INSTANCE:PIN", "*I B I"),
    "conn_port_not_in_ports": ("*PORTS\nin I\n", "*PORTS\n", r"\*P in is not listed under \*PORTS", "*P in"),
    "conn_port_direction": ("*PORTS\nin I", "*PORTS\nin O",
                            r"port in is direction O under \*PORTS \(line 23\) but I here",
                            "*P in"),
    "port_without_direction": ("out1 O", "out1", r"a \*PORTS entry needs a port and its direction", "out1\n"),
    "port_twice": ("out1 O", "out1 O\nin B", r"port in is listed twice \(lines 23 and 25\)", "in B"),
    "dropped_cap": ("2 *3:A 1   // sink pin\n", "",
                    r"\*D_NET tree: total capacitance 3.5 differs from the 2.5 that its capacitors add up to",
                    "*D_NET *1"),
    "coupling_values_disagree": ("1 in *3:B 10\n*END", "1 in *3:B 10\n*END\n*D_NET *9 1\n*CONN\n*I u9:Y O\n*CAP\n"
                                 "1 *9:2 *1:4 0.25\n*RES\n1 u9:Y *9:2 1\n*END",
                                 r"coupling capacitance between aggr:2 and tree:4 is 0.5 in net tree \(line 34\) "
                                 r"but 0.25 in net aggr", "1 *9:2 *1:4 0.25"),
}


@pytest.mark.parametrize("case", list(ERRORS))
def test_a_bad_file_names_file_and_line(tmp_path, case):
    old, new, message, marker = ERRORS[case]
    assert old in EXAMPLE
    text = EXAMPLE.replace(old, new, 1)
    path = write(tmp_path, text)
    with pytest.raises(SpefError, match=message) as failure:
        spef.read(path)
    print(f"{case}: {failure.value}")
    line = line_of(text, marker) if "\n" not in marker else text[:text.index(marker)].count("\n") + 1
    assert str(failure.value).startswith(f"{path}:{line}: ")
    assert failure.value.line == line


def test_the_example_reads_before_any_edit(tmp_path):
    print("the unedited example reads, so every error above comes from its edit")
    spef.read(write(tmp_path, EXAMPLE))


def test_a_missing_file_cannot_be_read(tmp_path):
    path = tmp_path / "missing.spef"
    with pytest.raises(SpefError, match=r"cannot be read \(No such file or directory\)") as failure:
        spef.read(path)
    print(failure.value)
    assert str(failure.value).startswith(f"{path}: ")


def test_a_folder_or_binary_file_cannot_be_read(tmp_path):
    binary = tmp_path / "binary.spef"
    binary.write_bytes(b"*SPEF \xff\xfe\n")
    for path in (tmp_path, binary):
        with pytest.raises(SpefError, match="cannot be read") as failure:
            spef.read(path)
        print(failure.value)


def test_an_empty_file_lacks_its_header(tmp_path):
    path = write(tmp_path, "// nothing here\n")
    with pytest.raises(SpefError, match=r"the header has no \*SPEF, \*DESIGN") as failure:
        spef.read(path)
    print(failure.value)
    assert str(failure.value).startswith(f"{path}:1: ")
