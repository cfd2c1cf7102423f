# Mapped netlist

import json
import re
from dataclasses import replace
from pathlib import Path

import pytest

from ivory_span.design.netlist import Net, Port, bit_names, read_mapped
from ivory_span.design.yosys import DesignError
from tests.design.test_yosys import kit_cell, KITS, library, map_text, nominal_library, small_design

KIT = "sky130hd"
BUF = kit_cell(KIT, "buf_8")
INV = kit_cell(KIT, "inv_1")


def verilog_pins(mapped_verilog: Path) -> dict[tuple[str, str], str]:
    """(instance, pin) -> net of every instance in mapped.v."""
    pins = {}
    blocks = re.findall(r"^  \S+ (\S+) \(\n((?:    \..*\n)+)  \);$", mapped_verilog.read_text(), re.M)
    assert blocks
    for instance, body in blocks:
        for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body):
            pins[(instance, pin)] = net
    return pins


def netlist_pins(netlist) -> dict[tuple[str, str], str]:
    return {(instance.name, pin): net for instance in netlist.instances for pin, net in instance.pins.items()}


def check_against_mapped_verilog(netlist, mapped_verilog: Path) -> None:
    """Every pin on the net that mapped.v names, and every net's driver and sinks from those pins."""
    assert netlist_pins(netlist) == verilog_pins(mapped_verilog)
    for net in netlist.nets.values():
        for instance, pin in [net.driver, *net.sinks]:
            if instance:
                assert netlist.instance(instance).pins[pin] == net.name


# Mapped designs

@pytest.mark.parametrize("kit", KITS)
def test_small_design_reads_back(tmp_path, kit):
    mapped = map_text(tmp_path, small_design(kit), kit)
    netlist = read_mapped(mapped.json, "small", library(nominal_library(kit)))
    print(f"  {kit}: {len(netlist.instances)} instances, {len(netlist.nets)} nets")

    assert netlist.top == "small"
    assert netlist.ports == [Port("a", "input"), Port("b", "input"), Port("c", "input"), Port("d", "input"),
                             Port("y", "output"), Port("z", "output")]
    check_against_mapped_verilog(netlist, mapped.verilog)

    # Check the path nets
    buf, nand3, xor = (netlist.instance(name) for name in ("u_buf", "u_nand3", "u_xor"))
    out = {instance.name: [pin.name for pin in library(nominal_library(kit)).cell(instance.cell).pins
                           if pin.direction == "output"][0] for instance in (buf, nand3, xor)}
    assert netlist.nets["fan"] == Net("fan", ("u_buf", out["u_buf"]), [("u_nand3", "A")])
    assert netlist.nets["n"] == Net("n", ("u_nand3", out["u_nand3"]), [("u_xor", "A")])
    assert netlist.nets["y"] == Net("y", ("u_xor", out["u_xor"]), [("", "y")])
    assert netlist.nets["a"].driver == ("", "a") and ("u_buf", "A") in netlist.nets["a"].sinks
    assert len(netlist.nets["a"].sinks) >= 2
    assert netlist.nets["z"].sinks == [("", "z")]


EDGES = f"""module edges (a, b, c, d, y, z, w, q, r);
  input a, b;
  input [2:1] c;
  input d;
  output y, z, w;
  output [1:0] q;
  output [0:1] r;
  wire _0_;
  wire n1;
  {BUF} _1_ (.A(a), .X(_0_));
  {BUF} u_two (.A(_0_), .X(n1));
  assign y = n1;
  assign z = n1;
  assign w = d;
  assign q = {{c[1] ^ b, a & d}};
  assign r = {{~c[2], ~b}};
endmodule
"""


def test_names_follow_mapped_verilog(tmp_path):
    """A feedthrough, two outputs on one net, buses of both orders and user names like Yosys's own."""
    mapped = map_text(tmp_path, EDGES, KIT, top="edges")
    netlist = read_mapped(mapped.json, "edges", library(nominal_library(KIT)))
    print(mapped.verilog.read_text())

    assert [port.name for port in netlist.ports] == ["a", "b", "c[1]", "c[2]", "d", "y", "z", "w", "q[0]", "q[1]",
                                                    "r[1]", "r[0]"]
    check_against_mapped_verilog(netlist, mapped.verilog)
    assert netlist.nets["_0_"] == Net("_0_", ("_1_", "X"), [("u_two", "A")])
    assert netlist.nets["y"] == Net("y", ("u_two", "X"), [("", "y"), ("", "z")])
    assert netlist.nets["d"].driver == ("", "d") and ("", "w") in netlist.nets["d"].sinks
    assert {"z", "w"}.isdisjoint(netlist.nets)
    assert {"q[0]", "q[1]", "r[0]", "r[1]"} <= set(netlist.nets)


def test_bit_names():
    assert bit_names("n", {"bits": [7]}) == ["n"]
    assert bit_names("n", {"bits": [7], "offset": 3}) == ["n"]
    assert bit_names("q", {"bits": [5, 6], "offset": 2}) == ["q[2]", "q[3]"]
    assert bit_names("q", {"bits": [5, 6], "offset": 2, "upto": 1}) == ["q[3]", "q[2]"]


# Net names, in both orders

def chain(netnames: list[tuple[str, list]], output_bits: list | None = None) -> dict:
    """a, buf_8 u1, bit 4, inv_1 u2, y, with the names of bit 4 given in order."""
    names = {"a": {"hide_name": 0, "bits": [2]}, "y": {"hide_name": 0, "bits": output_bits or [3]}}
    for name, bits in netnames:
        names[name] = {"hide_name": int(name.startswith("$")), "bits": bits}
    return {"modules": {"chain": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": output_bits or [3]}},
        "cells": {"u1": {"hide_name": 0, "type": BUF, "connections": {"A": [2], "X": [4]}},
                  "u2": {"hide_name": 0, "type": INV, "connections": {"A": [4], "Y": [3]}}},
        "netnames": names}}}


def read_chain(tmp_path: Path, document: dict, top: str = "chain", chosen_library=None):
    path = tmp_path / "chain.json"
    path.write_text(json.dumps(document))
    return read_mapped(path, top, chosen_library or library(nominal_library(KIT)))


@pytest.mark.parametrize("names, chosen", [
    (["_5_", "n5"], "n5"), (["n5", "_5_"], "n5"),
    (["$abc$7$n5", "_5_"], "_5_"), (["_5_", "$abc$7$n5"], "_5_"),
    (["n6", "n5"], "n5"), (["n5", "n6"], "n5")])
def test_net_name_choice(tmp_path, names, chosen):
    netlist = read_chain(tmp_path, chain([(name, [4]) for name in names]))

    assert netlist.instance("u1").pins["X"] == chosen
    assert netlist.nets[chosen] == Net(chosen, ("u1", "X"), [("u2", "A")])


@pytest.mark.parametrize("order", [1, -1])
def test_port_names_come_first(tmp_path, order):
    """Bit 2 is the input port a and the output port B, and bit 3 is the output port y and the wire n3,
    each pair with the chosen name sorting last."""
    document = chain([("n5", [4]), ("n3", [3])])
    module = document["modules"]["chain"]
    module["ports"]["B"] = {"direction": "output", "bits": [2]}
    module["netnames"]["B"] = {"hide_name": 0, "bits": [2]}
    module["netnames"] = dict(list(module["netnames"].items())[::order])
    netlist = read_chain(tmp_path, document)

    assert netlist.nets["a"] == Net("a", ("", "a"), [("u1", "A"), ("", "B")])
    assert {"B", "n3"}.isdisjoint(netlist.nets)
    assert netlist.nets["y"] == Net("y", ("u2", "Y"), [("", "y")])


def test_only_private_name_fails(tmp_path):
    with pytest.raises(DesignError, match=r"chain\.json: the net on u1/X, u2/A has no name that mapped.v would keep"):
        read_chain(tmp_path, chain([("$abc$7$n5", [4])]))


# Errors

@pytest.fixture(scope="module")
def mapped_small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    mapped = map_text(folder, small_design(KIT), KIT)
    return json.loads(mapped.json.read_text())


def read_changed(tmp_path: Path, document: dict, change, chosen_library=None):
    document = json.loads(json.dumps(document))
    change(document["modules"]["small"])
    path = tmp_path / "changed.json"
    path.write_text(json.dumps(document))
    return read_mapped(path, "small", chosen_library or library(nominal_library(KIT)))


def test_unchanged_copy_reads(tmp_path, mapped_small):
    netlist = read_changed(tmp_path, mapped_small, lambda module: None)
    assert netlist.instance("u_buf").cell == BUF


def test_cell_the_library_lacks_fails(tmp_path, mapped_small):
    full = library(nominal_library(KIT))
    without = replace(full, cells=[cell for cell in full.cells if cell.name != BUF])
    with pytest.raises(DesignError, match=rf"changed\.json: instance u_buf is of cell {BUF}, which library "
                                          rf"{full.name} lacks"):
        read_changed(tmp_path, mapped_small, lambda module: None, without)


def set_pin(instance: str, pin: str, bits: list):
    def change(module):
        module["cells"][instance]["connections"][pin] = bits
    return change


def rename_pin(module):
    connections = module["cells"]["u_buf"]["connections"]
    connections["Z"] = connections.pop("X")


def drop_pin(module):
    del module["cells"]["u_nand3"]["connections"]["C"]


def private_instance(module):
    module["cells"]["$abc$7$u"] = dict(module["cells"].pop("u_buf"), hide_name=1)


def floating(module):
    module["netnames"]["floating"] = {"hide_name": 0, "bits": [9999]}
    module["cells"]["u_xor"]["connections"]["B"] = [9999]


def tied_output(module):
    module["ports"]["y"]["bits"] = ["0"]


def inout_port(module):
    module["ports"]["a"]["direction"] = "inout"


def second_buf(module):
    module["cells"]["u_extra"] = json.loads(json.dumps(module["cells"]["u_buf"]))


@pytest.mark.parametrize("change, message", [
    (rename_pin, f"instance u_buf connects pin Z, which cell {BUF} lacks"),
    (set_pin("u_nand3", "B", ["1"]), "instance u_nand3 pin B is tied to the constant 1"),
    (set_pin("u_nand3", "C", ["x"]), "instance u_nand3 pin C is tied to the constant x"),
    (tied_output, "port y is tied to the constant 0"),
    (floating, "net floating has no driver"),
    (second_buf, "net fan has 2 drivers, u_buf/X and u_extra/X"),
    (lambda module: set_pin("u_buf", "X", module["ports"]["a"]["bits"])(module), "net a has 2 drivers, a and u_buf/X"),
    (drop_pin, "instance u_nand3 leaves input pin C unconnected"),
    (set_pin("u_nand3", "B", [2, 3]), "instance u_nand3 pin B carries 2 bits, not one"),
    (private_instance, r"instance \$abc\$7\$u has a private name"),
    (inout_port, "port a is inout"),
    (lambda module: module.pop("cells"), "module small has no cells")])
def test_bad_netlist_fails(tmp_path, mapped_small, change, message):
    with pytest.raises(DesignError, match=rf"changed\.json: {message}"):
        read_changed(tmp_path, mapped_small, change)


def test_garbled_json_fails(tmp_path, mapped_small):
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(mapped_small)[:500])
    with pytest.raises(DesignError, match=r"garbled\.json: cannot read the Yosys JSON"):
        read_mapped(path, "small", library(nominal_library(KIT)))


def test_missing_json_or_top_fails(tmp_path, mapped_small):
    with pytest.raises(DesignError, match=r"none\.json: cannot read the Yosys JSON"):
        read_mapped(tmp_path / "none.json", "small", library(nominal_library(KIT)))
    path = tmp_path / "small.json"
    path.write_text(json.dumps(mapped_small))
    with pytest.raises(DesignError, match=r"small\.json: holds no module other"):
        read_mapped(path, "other", library(nominal_library(KIT)))
