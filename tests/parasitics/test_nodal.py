# Nodal matrices from SPEF nets

import math
from fractions import Fraction

import numpy as np
import pytest

from ivory_span.parasitics import nodal, partition, spef
from ivory_span.parasitics.nodal import NodalError, source
from ivory_span.parasitics.partition import PartitionFileError
from ivory_span.reduce.network import Network
from ivory_span.reduce.partition import Block
from ivory_span.reduce.series import Arithmetic
from ivory_span.reduce.suppress import reduce

from .test_spef import FEMTO, header, write


def two_nets(listed_twice: bool = True) -> str:
    """Nets a and b, each a driver, one internal node and a sink, coupled by 0.5 fF between a:1
    and b:1. The coupling capacitor is listed by net a, and by net b too if listed_twice."""
    again = "3 b:1 a:1 0.5\n" if listed_twice else ""
    return header() + f"""
*D_NET a 3.5
*CONN
*I da:Y O
*I sa:A I
*CAP
1 a:1 2
2 sa:A 1
3 a:1 b:1 0.5
*RES
1 da:Y a:1 10
2 a:1 sa:A 20
*END

*D_NET b 4.5
*CONN
*I db:Y O
*I sb:A I
*CAP
1 b:1 3
2 sb:A 1
{again}*RES
1 db:Y b:1 30
2 b:1 sb:A 40
*END
"""


def capacitance(network: Network, row: str, column: str) -> Fraction:
    return network.entry(row, column)[1]


def conductance(network: Network, row: str, column: str) -> Fraction:
    return network.entry(row, column)[0]


def every_value(network: Network) -> list:
    return [value for matrix in (network.conductance, network.capacitance)
            for row in matrix.values() for value in row.values()]


# groups

def coupled(first: str, second: str) -> str:
    """Nets n1, n2 and n3 in file order, one coupling capacitor between first and second."""
    text = header()
    for name in ("n1", "n2", "n3"):
        other = {first: second, second: first}.get(name)
        coupling = f"2 {name}:1 {other}:1 0.5\n" if name == first else ""
        total = "1.5" if other else "1"
        text += (f"\n*D_NET {name} {total}\n*CONN\n*I d{name}:Y O\n*CAP\n1 {name}:1 1\n{coupling}"
                 f"*RES\n1 d{name}:Y {name}:1 10\n*END\n")
    return text


@pytest.mark.parametrize("first, second, expected", [
    ("n1", "n3", [["n1", "n3"], ["n2"]]),
    ("n3", "n1", [["n1", "n3"], ["n2"]]),
    ("n2", "n3", [["n1"], ["n2", "n3"]]),
    ("n3", "n2", [["n1"], ["n2", "n3"]]),
])
def test_groups_follow_coupling_in_file_order(tmp_path, first, second, expected):
    found = nodal.groups(spef.read(write(tmp_path, coupled(first, second))))
    print(f"coupling listed by {first} to {second}: groups {found}")
    assert found == expected


def test_coupling_to_a_net_without_a_d_net_joins_nothing(tmp_path):
    text = coupled("n1", "n2").replace("2 n1:1 n2:1 0.5", "2 n1:1 gone:1 0.5").replace("*D_NET n2 1.5", "*D_NET n2 1")
    found = nodal.groups(spef.read(write(tmp_path, text)))
    print(f"groups {found}")
    assert found == [["n1"], ["n2"], ["n3"]]


# stamping

@pytest.mark.parametrize("listed_twice", [True, False])
def test_a_coupled_group_keeps_its_coupling_capacitor_between_the_nets(tmp_path, listed_twice):
    network = nodal.network(spef.read(write(tmp_path, two_nets(listed_twice))), ["a", "b"], {})
    print(f"listed twice {listed_twice}: nodes {network.nodes}, ports {network.ports}")
    assert network.ports == ("da:Y", "db:Y", "sa:A", "sb:A")
    assert set(network.nodes) == {"da:Y", "a:1", "sa:A", "db:Y", "b:1", "sb:A"}
    assert capacitance(network, "a:1", "b:1") == capacitance(network, "b:1", "a:1") == -FEMTO / 2
    assert capacitance(network, "a:1", "a:1") == (2 + Fraction(1, 2)) * FEMTO
    assert capacitance(network, "b:1", "b:1") == (3 + Fraction(1, 2)) * FEMTO
    assert capacitance(network, "sa:A", "sa:A") == FEMTO
    assert conductance(network, "a:1", "a:1") == Fraction(1, 10) + Fraction(1, 20)
    assert conductance(network, "a:1", "da:Y") == -Fraction(1, 10)
    assert conductance(network, "b:1", "sb:A") == -Fraction(1, 40)
    assert conductance(network, "a:1", "b:1") == 0
    assert all(isinstance(value, Fraction) for value in every_value(network))


@pytest.mark.parametrize("listed_twice", [True, False])
def test_single_nets_ground_the_coupling_capacitor_at_the_far_end(tmp_path, listed_twice):
    found = spef.read(write(tmp_path, two_nets(listed_twice)))
    alone_a = nodal.network(found, ["a"], {})
    alone_b = nodal.network(found, ["b"], {})
    print(f"listed twice {listed_twice}: a alone {alone_a.nodes}, b alone {alone_b.nodes}")
    assert alone_a.nodes == ("da:Y", "a:1", "sa:A")
    assert alone_b.nodes == ("db:Y", "b:1", "sb:A")
    assert capacitance(alone_a, "a:1", "a:1") == (2 + Fraction(1, 2)) * FEMTO
    assert capacitance(alone_b, "b:1", "b:1") == (3 + Fraction(1, 2)) * FEMTO
    assert set(alone_a.capacitance["a:1"]) == {"a:1"}
    assert set(alone_b.capacitance["b:1"]) == {"b:1"}


def test_a_zero_capacitor_is_left_out(tmp_path):
    text = two_nets().replace("1 a:1 2\n", "1 a:1 0\n").replace("*D_NET a 3.5", "*D_NET a 1.5")
    network = nodal.network(spef.read(write(tmp_path, text)), ["a"], {})
    print(f"a:1 with no ground capacitance: {network.capacitance['a:1']}")
    assert capacitance(network, "a:1", "a:1") == FEMTO / 2


# driver resistance

ONE_SECTION = header() + """
*D_NET w 2
*CONN
*I d:Y O
*I s:A I
*CAP
1 s:A 2
*RES
1 d:Y s:A 100
*END
"""


def test_a_driver_resistance_feeds_the_pin_from_a_source_port(tmp_path):
    found = spef.read(write(tmp_path, ONE_SECTION))
    network = nodal.network(found, ["w"], {"d:Y": 500})
    print(f"with 500 ohm: nodes {network.nodes}, ports {network.ports}")
    assert network.ports == ("source(d:Y)", "s:A")
    assert "d:Y" in network.nodes and "d:Y" not in network.ports
    assert conductance(network, "source(d:Y)", "source(d:Y)") == Fraction(1, 500)
    assert conductance(network, "source(d:Y)", "d:Y") == -Fraction(1, 500)
    assert conductance(network, "d:Y", "d:Y") == Fraction(1, 500) + Fraction(1, 100)

    # the pin joins the root block
    roots = {"w": Block("w", ())}
    blocks = nodal.blocks(found, network, roots, ["w"], {"d:Y": 500}, tmp_path / "w.part")
    print(f"root block with the driver pin: {blocks}")
    assert blocks == [Block("w", ("d:Y",))]


def test_without_a_resistance_the_driver_pin_is_the_port(tmp_path):
    found = spef.read(write(tmp_path, ONE_SECTION.replace("*I s:A I", "*I s:A I\n*I t:A I")
                            .replace("*RES\n", "*RES\n2 d:Y w:1 5\n3 w:1 t:A 6\n")))
    network = nodal.network(found, ["w"], {})
    print(f"no resistance: ports {network.ports}")
    assert network.ports == ("d:Y", "s:A", "t:A")
    blocks = nodal.blocks(found, network, {"w": Block("w", ("w:1",))}, ["w"], {}, tmp_path / "w.part")
    assert blocks == [Block("w", ("w:1",))]


def test_one_section_reduces_to_one_pole_by_hand(tmp_path):
    """Driver 500 ohm, wire 100 ohm, sink 2 fF: H(s) = 1 / (1 + s 600 ohm 2 fF)."""
    found = spef.read(write(tmp_path, ONE_SECTION))
    roots = partition.read(write(tmp_path, "net w\nblock w nodes\n", "w.part"))
    drivers = {"d:Y": Fraction(500)}
    network = nodal.network(found, ["w"], drivers)
    blocks = nodal.blocks(found, network, roots, ["w"], drivers, tmp_path / "w.part")
    (transfer,) = reduce(network, Arithmetic(Fraction, exact=True), blocks).transfer(source("d:Y"), ["s:A"])
    print(f"H(s) = {list(transfer.numerator)} / {list(transfer.denominator)}")
    assert list(transfer.numerator) == [1]
    assert list(transfer.denominator) == [1, 600 * 2 * FEMTO]


# design review R7

BUS = header() + """
*NAME_MAP
*1 bus[0]
*2 bus[1]
*9 aggressor

*D_NET *1 7
*CONN
*I u0:Y O
*I s0:A I
*CAP
1 *1:1 1
2 *1:2 1.5
3 *1:3 2
4 s0:A 1
5 *1:1 *2:1 0.25
6 *1:2 *2:2 0.5
7 *1:3 *2:3 0.75
*RES
1 u0:Y *1:1 10
2 *1:1 *1:2 11
3 *1:2 *1:3 12
4 *1:3 s0:A 13
*END

*D_NET *2 8.2
*CONN
*I u1:Y O
*I s1:A I
*CAP
1 *2:1 1.2
2 *2:2 1.4
3 *2:3 1.6
4 s1:A 2
5 *2:1 *1:1 0.25
6 *2:2 *1:2 0.5
7 *2:3 *1:3 0.75
8 *2:2 *9:4 0.3
9 *2:3 u9:A 0.2
*RES
1 u1:Y *2:1 20
2 *2:1 *2:2 21
3 *2:2 *2:3 22
4 *2:3 s1:A 23
*END
"""

BUS_PARTITION = """# the two bits of BUS
net bus[0]
block b0 nodes bus[0]:2
block b0.0 parent b0 nodes bus[0]:1
block b0.1 parent b0 nodes bus[0]:3
net bus[1]
block b1 nodes bus[1]:2
block b1.0 parent b1 nodes bus[1]:1
block b1.1 parent b1 nodes bus[1]:3
"""

BUS_DRIVERS = {"u0:Y": 500, "u1:Y": Fraction(400)}


def test_r7_a_coupling_to_a_net_without_a_d_net_is_grounded_there(tmp_path):
    found = spef.read(write(tmp_path, BUS))
    part = write(tmp_path, BUS_PARTITION, "bus.part")
    (group,) = nodal.groups(found)
    assert group == ["bus[0]", "bus[1]"]
    network = nodal.network(found, group, BUS_DRIVERS)
    print(f"bus nodes {network.nodes}")
    assert not {"aggressor:4", "u9:A"} & set(network.nodes)
    assert capacitance(network, "bus[1]:2", "bus[1]:2") == Fraction("2.2") * FEMTO
    assert capacitance(network, "bus[1]:3", "bus[1]:3") == Fraction("2.55") * FEMTO
    assert capacitance(network, "bus[1]:2", "bus[0]:2") == -FEMTO / 2
    blocks = nodal.blocks(found, network, partition.read(part), group, BUS_DRIVERS, part)

    # each bit switching, the other held through its own driver resistance
    sinks = ["s0:A", "s1:A"]
    exact = reduce(network, Arithmetic(Fraction, exact=True), blocks)
    for driver, own in (("u0:Y", "s0:A"), ("u1:Y", "s1:A")):
        for transfer in exact.transfer(source(driver), sinks):
            dc = transfer.numerator[0] / transfer.denominator[0]
            print(f"{driver} to {transfer.sink}: exact H(0) = {dc}, {len(transfer.denominator) - 1} poles")
            assert dc == (1 if transfer.sink == own else 0)

        # the float path on the network scaled by the Elmore delay
        scaled = network.scaled(*network.elmore_scale(source(driver))).converted(float)
        for transfer in reduce(scaled, Arithmetic(float), blocks).transfer(source(driver), sinks):
            assert np.all(np.isfinite(transfer.numerator)) and np.all(np.isfinite(transfer.denominator))
            dc = transfer.numerator[0] / transfer.denominator[0]
            print(f"{driver} to {transfer.sink}: float H(0) = {dc!r}")
            assert math.isclose(dc, 1 if transfer.sink == own else 0, rel_tol=1e-12, abs_tol=1e-12)


def test_the_group_diagonal_adds_up_to_the_totals(tmp_path):
    found = spef.read(write(tmp_path, BUS))
    network = nodal.network(found, ["bus[0]", "bus[1]"], BUS_DRIVERS)
    diagonal = sum(capacitance(network, node, node) for node in network.nodes)
    print(f"sum of the diagonal of C: {float(diagonal / FEMTO):g} fF, totals 7 fF and 8.2 fF")
    assert diagonal == sum(net.total for net in found.nets.values()) == Fraction("15.2") * FEMTO


def chain(stubs: str) -> str:
    """Net n: driver, n:1, n:2 and the sink in a row, with stubs n:3 on n:1 and n:4 on n:2. stubs
    gives their *CAP lines in the order wanted."""
    return header() + f"""
*D_NET n 5
*CONN
*I d:Y O
*I s:A I
*CAP
1 n:1 1
2 n:2 1
{stubs}5 s:A 1
*RES
1 d:Y n:1 10
2 n:1 n:2 11
3 n:2 s:A 12
4 n:1 n:3 13
5 n:2 n:4 14
*END
"""


STUBS = "3 n:3 1\n4 n:4 1\n"


@pytest.mark.parametrize("dropped, node, marker", [
    ("4 n:1 n:3 13\n", "n:3", "3 n:3 1"),
    ("5 n:2 n:4 14\n", "n:4", "4 n:4 1"),
    ("3 n:2 s:A 12\n", "s:A", "*I s:A I"),
    ("2 n:1 n:2 11\n", "s:A", "*I s:A I"),
])
def test_r7_b_a_dropped_resistor_names_file_net_and_node(tmp_path, dropped, node, marker):
    text = chain(STUBS)
    assert dropped in text
    text = text.replace(dropped, "")
    path = write(tmp_path, text)
    with pytest.raises(NodalError, match=rf"net n: node {node} has no resistive path to the driver d:Y") as failure:
        nodal.network(spef.read(path), ["n"], {"d:Y": 500})
    print(f"without {dropped.strip()!r}: {failure.value}")
    line = text[:text.index(marker)].count("\n") + 1
    assert str(failure.value).startswith(f"{path}:{line}: ")


@pytest.mark.parametrize("stubs, node", [(STUBS, "n:3"), ("4 n:4 1\n3 n:3 1\n", "n:4")])
def test_r7_b_names_the_first_floating_node_in_file_order(tmp_path, stubs, node):
    text = chain(stubs).replace("4 n:1 n:3 13\n", "").replace("5 n:2 n:4 14\n", "")
    with pytest.raises(NodalError, match=rf"node {node} has no resistive path") as failure:
        nodal.network(spef.read(write(tmp_path, text)), ["n"], {})
    print(failure.value)


def test_r7_b_in_a_coupled_group_names_the_net(tmp_path):
    text = BUS.replace("3 *2:2 *2:3 22\n", "")
    with pytest.raises(NodalError, match=r"net bus\[1\]: node bus\[1\]:3 has no resistive path to the driver u1:Y"):
        nodal.network(spef.read(write(tmp_path, text)), ["bus[0]", "bus[1]"], BUS_DRIVERS)
    print("a floating node of the second bit is named with its net")


def test_a_node_of_a_group_net_named_only_by_coupling_floats(tmp_path):
    text = BUS.replace("7 *1:3 *2:3 0.75", "7 *1:3 *2:9 0.75").replace("7 *2:3 *1:3 0.75", "7 *2:9 *1:3 0.75")
    found = spef.read(write(tmp_path, text))
    with pytest.raises(NodalError, match=r"net bus\[1\]: node bus\[1\]:9 has no resistive path") as failure:
        nodal.network(found, ["bus[0]", "bus[1]"], BUS_DRIVERS)
    print(failure.value)
    alone = nodal.network(found, ["bus[0]"], {"u0:Y": 500})
    assert "bus[1]:9" not in alone.nodes


# partition against the network

def test_a_partition_naming_an_unknown_node_fails(tmp_path):
    found = spef.read(write(tmp_path, BUS))
    part = write(tmp_path, BUS_PARTITION.replace("nodes bus[0]:3", "nodes bus[0]:3 bus[0]:7"), "bus.part")
    network = nodal.network(found, ["bus[0]", "bus[1]"], BUS_DRIVERS)
    with pytest.raises(PartitionFileError, match=r"node bus\[0\]:7 of block b0.1 is not in the network") as failure:
        nodal.blocks(found, network, partition.read(part), ["bus[0]", "bus[1]"], BUS_DRIVERS, part)
    print(failure.value)
    assert str(failure.value).startswith(f"{part}: ")


def test_a_partition_missing_a_node_or_a_net_fails(tmp_path):
    found = spef.read(write(tmp_path, BUS))
    part = write(tmp_path, BUS_PARTITION.replace("block b0.1 parent b0 nodes bus[0]:3\n", ""), "bus.part")
    network = nodal.network(found, ["bus[0]", "bus[1]"], BUS_DRIVERS)
    with pytest.raises(PartitionFileError, match=r"node bus\[0\]:3 is inner in no block") as failure:
        nodal.blocks(found, network, partition.read(part), ["bus[0]", "bus[1]"], BUS_DRIVERS, part)
    print(failure.value)
    roots = partition.read(write(tmp_path, BUS_PARTITION, "bus.part"))
    del roots["bus[1]"]
    with pytest.raises(PartitionFileError, match=r"net bus\[1\] has no block tree") as failure:
        nodal.blocks(found, network, roots, ["bus[0]", "bus[1]"], BUS_DRIVERS, part)
    print(failure.value)


# bad requests

def test_a_net_without_a_driver_fails(tmp_path):
    text = ONE_SECTION.replace("*I d:Y O", "*I d:Y I")
    path = write(tmp_path, text)
    with pytest.raises(NodalError, match=r"net w has no driver connection") as failure:
        nodal.network(spef.read(path), ["w"], {})
    print(failure.value)
    assert str(failure.value).startswith(f"{path}:{text[:text.index('*D_NET')].count(chr(10)) + 1}: ")


def test_a_port_driver_and_a_port_sink_are_read_by_direction(tmp_path):
    text = header() + ("\n*PORTS\nin I\nout O\n\n*D_NET p 1\n*CONN\n*P in I\n*P out O\n"
                       "*CAP\n1 out 1\n*RES\n1 in out 5\n*END\n")
    network = nodal.network(spef.read(write(tmp_path, text)), ["p"], {"in": 50})
    print(f"ports {network.ports}")
    assert network.ports == ("source(in)", "out")


@pytest.mark.parametrize("drivers, message", [
    ({"s:A": 500}, r"s:A is not a driver pin of net w"),
    ({"db:Y": 500}, r"db:Y is not a driver pin of net w"),
    ({"x:Y": 500}, r"x:Y is not a driver pin of net w"),
    ({"d:Y": 0}, r"driver resistance 0 of d:Y must be positive"),
    ({"d:Y": -5}, r"driver resistance -5 of d:Y must be positive"),
    ({"d:Y": float("nan")}, r"driver resistance nan of d:Y is not a number"),
    ({"d:Y": True}, r"driver resistance True of d:Y is not a number"),
    ({"d:Y": "500 ohm"}, r"driver resistance '500 ohm' of d:Y is not a number"),
])
def test_a_bad_driver_resistance_fails(tmp_path, drivers, message):
    text = ONE_SECTION + two_nets().split("*L_UNIT 1 HENRY\n", 1)[1]
    found = spef.read(write(tmp_path, text))
    with pytest.raises(NodalError, match=message) as failure:
        nodal.network(found, ["w"], drivers)
    print(failure.value)
    with pytest.raises(NodalError, match=message):
        nodal.blocks(found, Network((), (), {}, {}), {}, ["w"], drivers, tmp_path / "w.part")


def test_a_tiny_driver_resistance_is_taken(tmp_path):
    network = nodal.network(spef.read(write(tmp_path, ONE_SECTION)), ["w"], {"d:Y": Fraction(1, 10**9)})
    print(f"1 nohm driver: {conductance(network, 'source(d:Y)', 'd:Y')}")
    assert conductance(network, "source(d:Y)", "d:Y") == -10**9


@pytest.mark.parametrize("nets, message", [
    (["x"], r"net x has no \*D_NET in the file"),
    ([], r"no net is given"),
    (["w", "w"], r"a net is named twice in w, w"),
    ("w", r"the nets must be a list of net names"),
])
def test_a_bad_net_list_fails(tmp_path, nets, message):
    path = write(tmp_path, ONE_SECTION)
    with pytest.raises(NodalError, match=message) as failure:
        nodal.network(spef.read(path), nets, {})
    print(failure.value)
    assert str(failure.value).startswith(f"{path}: ")


def test_a_port_named_like_ground_fails(tmp_path):
    text = header() + "\n*PORTS\n0 I\n\n*D_NET p 1\n*CONN\n*P 0 I\n*I s:A I\n*CAP\n1 s:A 1\n*RES\n1 0 s:A 5\n*END\n"
    with pytest.raises(NodalError, match=r"node 0 clashes with a name") as failure:
        nodal.network(spef.read(write(tmp_path, text)), ["p"], {})
    print(failure.value)
