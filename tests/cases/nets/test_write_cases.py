# Test nets and their generator

import hashlib
import re
import subprocess
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ivory_span.reduce import partition  # noqa: E402
from ivory_span.reduce.partition import Block  # noqa: E402
from ivory_span.reduce.series import Arithmetic  # noqa: E402
from ivory_span.reduce.suppress import Reduction, moments  # noqa: E402
from tests.cases.nets import write_cases  # noqa: E402
from tests.cases.nets.shapes import mesh, thirty_node_tree, three_sink_tree  # noqa: E402

CASES = Path(__file__).resolve().parent
SCRIPT = CASES / "write_cases.py"
INDEX = CASES / "cases.toml"
SUFFIXES = {"spef": "spef", "partition": "part", "netlist": "cir", "verilog": "v"}

# Relative gap below which two Elmore delays count as equal. The mesh sinks sit 0.6% to 0.9% apart.
ELMORE_GAP = 0.005

# Float reduction against the generator's sparse solve
ELMORE_BOUND = 1e-9

# Hashes of the shapes that committed tests and moment records were made from
FIRST_SHAPES = {
    "three_sink_tree": ("6113f17650d55eae", three_sink_tree),
    "thirty_node_tree": ("d7e53f4432cbb08c", thirty_node_tree),
    "mesh_8x8_1": ("fec4219b0be0cce8", lambda: mesh(8, 8, 1)),
    "mesh_16x16_1": ("d9a4038d30c88777", lambda: mesh(16, 16, 1)),
    "mesh_32x32_1": ("6df94764cd0a4a78", lambda: mesh(32, 32, 1)),
    "mesh_32x32_0.1": ("20ffafe6fcb04d4f", lambda: mesh(32, 32, "0.1")),
}

# Shapes written before the rule of unequal segment values, kept as they are
REPEATED_SEGMENTS = {"three_sink_tree", "thirty_node_tree", "mesh_8x8_1", "mesh_16x16_1", "mesh_32x32_1",
                     "mesh_32x32_0.1"}


def index() -> dict:
    if not INDEX.is_file():
        pytest.fail(f"{INDEX.relative_to(ROOT)} is missing; run {SCRIPT.relative_to(ROOT)}")
    return tomllib.loads(INDEX.read_text())


def listed() -> list[dict]:
    return index()["case"]


def generated(name: str) -> write_cases.Case:
    found = {case.name: case for case in write_cases.cases()}
    if name not in found:
        pytest.fail(f"case {name} is in {INDEX.name} but not in the generator")
    return found[name]


NAMES = [case.name for case in write_cases.cases()]


# Generator runs

def run_script(folder: Path, cwd: Path) -> str:
    result = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(folder)], cwd=cwd, capture_output=True,
                            encoding="utf-8", timeout=300)
    assert result.returncode == 0, f"{SCRIPT.name} exited with {result.returncode}: {result.stderr[-2000:]}"
    return result.stdout


def test_a_second_run_writes_identical_files(tmp_path):
    print(f"\nrunning {SCRIPT.name} twice from {tmp_path}", flush=True)
    first = run_script(tmp_path / "first", tmp_path)
    second = run_script(tmp_path / "second", tmp_path)
    written = sorted(path.name for path in (tmp_path / "first").iterdir())
    assert written == sorted(path.name for path in (tmp_path / "second").iterdir())
    assert len(written) == 4 * len(NAMES) + 3, f"{len(written)} files written"
    for name in written:
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes(), name
        assert f"wrote {tmp_path / 'first' / name}" in first
        assert f"wrote {tmp_path / 'second' / name}" in second

    # The files in the case folder must be the generator's current output
    for name in written:
        path = CASES / name
        assert path.is_file(), f"{name} is not in {CASES.relative_to(ROOT)}; run {SCRIPT.name}"
        assert path.read_bytes() == (tmp_path / "first" / name).read_bytes(), f"{name} is out of date"
    print(f"{len(written)} files identical in both runs and in {CASES.relative_to(ROOT)}")


def test_every_file_names_its_generator():
    for case in listed() + index()["broken"]:
        for key in SUFFIXES:
            if key in case:
                first = (CASES / case[key]).read_text().split("\n", 1)[0]
                assert "written by tests/cases/nets/write_cases.py" in first.lower(), f"{case[key]}: {first}"
    assert "write_cases.py" in INDEX.read_text().split("\n", 1)[0]


@pytest.mark.parametrize("name", FIRST_SHAPES)
def test_the_first_shapes_are_unchanged(name):
    digest, make = FIRST_SHAPES[name]
    shape = make()
    text = repr((shape.name, shape.driver, shape.segments, shape.capacitors, shape.sinks))
    assert shape.name == name
    assert hashlib.sha256(text.encode()).hexdigest()[:16] == digest


# Values

@pytest.mark.parametrize("value, text", [
    (Fraction(20), "20"), (Fraction(1, 8), "0.125"), (Fraction(3, 2), "1.5"), (Fraction("0.0015"), "0.0015"),
    (Fraction(1, 3), "0.333333333333"), (Fraction(2, 3), "0.666666666667"), (Fraction(200, 3), "66.6666666667"),
    (Fraction(1, 7 * 10 ** 6), "0.000000142857142857"), (1 - Fraction(1, 3 * 10 ** 13), "1"),
])
def test_decimal_text(value, text):
    assert write_cases.decimal(value) == text
    if write_cases.terminates(value):
        assert Fraction(text) == value


@pytest.mark.parametrize("value", [Fraction(0), Fraction(-1, 2)])
def test_decimal_text_refuses_a_value_that_is_not_positive(value):
    with pytest.raises(ValueError, match="must be positive"):
        write_cases.decimal(value)


@pytest.mark.parametrize("value, digits, result", [
    (Fraction("83.41"), 2, Fraction(83)), (Fraction("8.341"), 2, Fraction("8.3")),
    (Fraction("0.996"), 2, Fraction(1)), (Fraction("99.6"), 2, Fraction(100)), (Fraction("0.1149"), 2, Fraction("0.11")),
    (Fraction("1406"), 2, Fraction(1400)),
])
def test_rounded_keeps_significant_digits(value, digits, result):
    assert write_cases.rounded(value, digits) == result


# Simple readers of the written files

def spef_entries(path: Path) -> tuple[dict, dict]:
    """Per *D_NET: its CONN pins, CAP and RES lines by ID, names resolved, values as text."""
    name_map, nets, net, section = {}, {}, None, None
    for number, line in enumerate(path.read_text().split("\n"), 1):
        line = line.split("//")[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES"):
            section = words[0]
            continue
        if words[0] == "*D_NET":
            net = name_map[words[1]]
            nets[net] = {"total": words[2], "conn": [], "cap": {}, "res": {}}
            continue
        if words[0] == "*END":
            net, section = None, None
            continue
        if section == "*NAME_MAP":
            name_map[words[0]] = words[1]
            continue

        def resolve(node: str) -> str:
            owner, _, pin = node.partition(":")
            return f"{name_map.get(owner, owner)}:{pin}"

        if section == "*CONN":
            nets[net]["conn"].append((resolve(words[1]), words[2]))
        elif section == "*CAP" and len(words) == 3:
            nets[net]["cap"][int(words[0])] = (resolve(words[1]), None, words[2])
        elif section == "*CAP" and len(words) == 4:
            nets[net]["cap"][int(words[0])] = (resolve(words[1]), resolve(words[2]), words[3])
        elif section == "*RES" and len(words) == 4:
            nets[net]["res"][int(words[0])] = (resolve(words[1]), resolve(words[2]), words[3])
        elif not words[0].startswith("*") and section != "*PORTS":
            raise AssertionError(f"{path.name} line {number}: unparsed {line!r}")
    return name_map, nets


def owner(nets: dict, node: str) -> str | None:
    """The *D_NET that holds node as an internal node or a *CONN pin, if any."""
    if node.split(":")[0] in nets:
        return node.split(":")[0]
    return next((net for net, entries in nets.items() if node in {pin for pin, _ in entries["conn"]}), None)


def netlist_entries(path: Path) -> tuple[str, list[str], dict]:
    elements, pins, name = {}, None, None
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            name, pins = words[1], words[2:]
        elif words[0] == ".ends":
            assert words[1:] == [name], f"{path.name} line {number}: {line}"
        elif words[0][0] in "rc" and len(words) == 4:
            elements[words[0]] = (words[1], words[2], words[3])
        else:
            raise AssertionError(f"{path.name} line {number}: unparsed {line!r}")
    return name, pins, elements


def partition_blocks(path: Path) -> dict[str, list[tuple[str, str | None, list[str]]]]:
    nets, net = {}, None
    lines = path.read_text().split("\n")
    assert lines[0].startswith("# Partition of "), lines[0]
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "net" and len(words) == 2:
            net = words[1]
            assert net not in nets, f"{path.name} line {number}: net {net} again"
            nets[net] = []
        elif words[0] == "block" and net and "nodes" in words:
            split = words.index("nodes")
            head = words[1:split]
            if len(head) == 3 and head[1] == "parent":
                parent = head[2]
            else:
                assert len(head) == 1, f"{path.name} line {number}: {line}"
                parent = None
            nets[net].append((head[0], parent, words[split + 1:]))
        else:
            raise AssertionError(f"{path.name} line {number}: unparsed {line!r}")
    return nets


# Index

def test_the_index_lists_every_case():
    cases = listed()
    assert [case["name"] for case in cases] == NAMES
    classes = {case["name"]: case["class"] for case in cases}
    assert sorted(set(classes.values())) == ["bus", "mesh", "tree"]
    for case in cases:
        for key, suffix in SUFFIXES.items():
            assert case[key] == f"{case['name']}.{suffix}"
            assert (CASES / case[key]).is_file(), case[key]
    assert [case["name"] for case in cases if case["class"] == "bus"] == ["bus_3", "bus_5"]
    assert [len(case["nets"]) for case in cases if case["class"] == "bus"] == [3, 5]


def test_driver_resistances_differ_between_cases_and_bits():
    values = [driver["ohms"] for case in listed() for driver in case["driver"]]
    assert len(values) == len(set(values)), sorted(values)
    for case in listed():
        for driver in case["driver"]:
            if case["class"] in ("tree", "bus"):
                assert 200 <= driver["ohms"] < 1000, f"{case['name']} {driver['pin']}: {driver['ohms']} ohm"


@pytest.mark.parametrize("name", NAMES)
def test_sinks_are_split_between_training_and_held_out(name):
    case = next(case for case in listed() if case["name"] == name)
    drivers = case["driver"]
    assert case["pins"][:len(drivers)] == [driver["pin"] for driver in drivers]
    sinks = [pin for driver in drivers for pin in driver["train"] + driver["held_out"]]
    assert sorted(sinks) == sorted(case["pins"][len(drivers):]), "every sink in exactly one list"
    for driver in drivers:
        assert driver["held_out"], f"{driver['pin']} holds out no sink"
        if len(driver["train"] + driver["held_out"]) == 3:
            assert (len(driver["train"]), len(driver["held_out"])) == (2, 1)
    if case["class"] == "bus":
        assert any(not driver["train"] for driver in drivers), "no whole bit is held out"
        assert any(driver["train"] and driver["held_out"] for driver in drivers), "no training bit holds out a sink"
        assert sum(bool(driver["train"]) for driver in drivers) >= 2


# Asymmetry

@pytest.mark.parametrize("name", NAMES)
def test_no_two_sinks_share_an_elmore_delay(name):
    case = generated(name)
    delays = sorted(delay for sinks in write_cases.elmore(case.group, case.ohms).values() for delay in sinks.values())
    gaps = [(later - earlier) / later for earlier, later in zip(delays, delays[1:])]
    print(f"\n{name}: Elmore delays {', '.join(f'{delay * 1e12:.3f}' for delay in delays)} ps, "
          f"closest pair {min(gaps):.1%} apart")
    assert min(gaps) >= ELMORE_GAP


@pytest.mark.parametrize("name", NAMES)
def test_no_two_coupling_or_sink_values_are_equal(name):
    group = generated(name).group
    couplings = [farads for _, _, farads in group.couplings]
    assert len(couplings) == len(set(couplings))
    if name.startswith("bus") or name == "aggressor_tree":
        assert couplings, f"{name} has no coupling"

    # The sink's own pin capacitance is its last capacitor
    pins = []
    for net in group.nets:
        for sink in net.shape.sinks:
            pins.append([farads for node, farads in net.shape.capacitors if node == sink][-1])
    assert len(pins) == len(set(pins)), sorted(pins)


@pytest.mark.parametrize("name", [name for name in NAMES if name not in REPEATED_SEGMENTS])
def test_no_two_segments_are_equal(name):
    group = generated(name).group
    ohms = [value for net in group.nets for _, _, value in net.shape.segments]
    assert len(ohms) == len(set(ohms))
    runs = {}
    for net in group.nets:
        for _, b, _ in net.shape.segments:
            runs.setdefault((net.name, re.sub(r"\d+$", "", b)), 0)
            runs[net.name, re.sub(r"\d+$", "", b)] += 1
    lengths = {}
    for (net, _), length in runs.items():
        lengths.setdefault(net, []).append(length)
    for net, found in lengths.items():
        assert len(found) == len(set(found)), f"{name} {net}: runs of {found} segments"


def test_the_bus_bits_are_unequal():
    for name in ("bus_3", "bus_5"):
        group = generated(name).group
        lengths = [sum(1 for _, b, _ in net.shape.segments if b.startswith("w")) for net in group.nets]
        assert len(lengths) == len(set(lengths)) and min(lengths) >= 12 and max(lengths) <= 20, lengths
        assert {len(net.shape.sinks) for net in group.nets} == {1, 2}


# Netlist against SPEF

@pytest.mark.parametrize("name", NAMES)
def test_netlist_and_spef_hold_the_same_elements(name):
    case = next(case for case in listed() if case["name"] == name)
    _, nets = spef_entries(CASES / case["spef"])
    subckt, pins, elements = netlist_entries(CASES / case["netlist"])
    assert subckt == case["design"]
    assert list(nets) == case["nets"]
    assert len(pins) == len(case["pins"])

    # Anchor the node map at the pins, then grow it element by element
    nodes = dict(zip(pins, case["pins"]))

    def same(own: str, spef: str, element: str) -> None:
        if own in nodes:
            assert nodes[own] == spef, f"{element}: {own} is {nodes[own]} elsewhere, {spef} here"
        else:
            assert spef not in nodes.values(), f"{element}: {spef} is named twice"
            nodes[own] = spef

    matched = set()
    for element, (a, b, value) in elements.items():
        label = element[1:]
        k, number = label.split("_") if "_" in label else ("0", label)
        net = case["nets"][int(k)]
        table = nets[net]["res" if element[0] == "r" else "cap"]
        assert int(number) in table, f"{element}: no entry {number} in the SPEF net {net}"
        spef_a, spef_b, text = table[int(number)]
        matched.add((net, element[0], int(number)))
        if element[0] == "c":
            assert value == f"{text}f", f"{element}: {value} against {text} in the SPEF"
        else:
            assert value == text, f"{element}: {value} against {text} in the SPEF"
        same(a, spef_a, element)
        if b == "0" and spef_b is not None:
            assert owner(nets, spef_b) is None, f"{element}: grounded, but {spef_b} is on a net with a *D_NET"
        elif b == "0":
            assert spef_b is None, f"{element}: grounded, but the SPEF couples it to {spef_b}"
        else:
            assert spef_b is not None, f"{element}: {b} against ground in the SPEF"
            same(b, spef_b, element)

    # Everything left in the SPEF is the second listing of a coupling between two of its nets
    for net, entries in nets.items():
        for kind in ("res", "cap"):
            for number, (a, b, text) in entries[kind].items():
                if (net, kind[0], number) in matched:
                    continue
                other = owner(nets, b) if b else None
                assert kind == "cap" and other in nets and other != net, \
                    f"{net} {kind} {number} has no element in the netlist"
                assert sum(1 for x, y, value in nets[other]["cap"].values() if (x, y, value) == (b, a, text)) == 1

    # Each net's total is the sum of its own lines
    for net, entries in nets.items():
        assert Fraction(entries["total"]) == sum(Fraction(text) for _, _, text in entries["cap"].values())
    print(f"\n{name}: {len(elements)} elements matched over {len(nodes)} nodes")


# Partition

@pytest.mark.parametrize("name", NAMES)
def test_the_partition_covers_every_internal_node_once(name):
    case = next(case for case in listed() if case["name"] == name)
    _, nets = spef_entries(CASES / case["spef"])
    blocks = partition_blocks(CASES / case["partition"])
    assert list(blocks) == case["nets"]
    names = [block for rows in blocks.values() for block, _, _ in rows]
    assert len(names) == len(set(names)), "a block name is used twice"

    for net, rows in blocks.items():
        internal = {node for entries in nets[net].values() if isinstance(entries, dict)
                    for line in entries.values() for node in line[:2]
                    if node and node.split(":")[0] == net}
        seen, parents = [], set()
        assert sum(parent is None for _, parent, _ in rows) == 1 and rows[0][1] is None
        for block, parent, nodes in rows:
            assert parent is None or parent in parents, f"{block}: parent {parent} is not listed before it"
            parents.add(block)
            assert all(re.fullmatch(rf"{net}:[1-9]\d*", node) for node in nodes), f"{block}: {nodes}"
            seen += nodes
        assert len(seen) == len(set(seen)) and set(seen) == internal

        # leaves of at most LEAF_SIZE nodes
        for block, _, nodes in rows:
            if block not in {parent for _, parent, _ in rows}:
                assert len(nodes) <= write_cases.LEAF_SIZE, f"{block}: {len(nodes)} nodes"
            if case["class"] != "mesh":
                assert len(nodes) <= write_cases.LEAF_SIZE, f"{block}: {len(nodes)} nodes"


def with_drivers(case: write_cases.Case) -> list[Block]:
    """The generator's blocks with each driver pin joined to the root of its net."""
    roots = write_cases.partition(case)
    return [Block(root.name, root.inner + (net.shape.driver,), root.children)
            for root, net in zip(roots, case.group.extracted())]


@pytest.mark.parametrize("name", NAMES)
def test_reducing_by_the_partition_gives_the_generator_elmore_delays(name):
    case = generated(name)
    group = case.group
    network = group.network(case.ohms)
    blocks = with_drivers(case)
    partition.check(blocks, network.nodes, network.ports)

    # Reduce on float in the variable s times the Elmore scale of the first driver
    first = f"source({group.extracted()[0].shape.driver})"
    g0, tau = network.elmore_scale(first)
    numbers = Arithmetic(float)
    reduction = Reduction(network.scaled(g0, tau).converted(float), numbers).run(blocks)
    sinks = [sink for net in group.extracted() for sink in net.shape.sinks]
    expected = write_cases.elmore(group, case.ohms)
    worst = 0.0
    for net in group.extracted():
        driver = net.shape.driver
        for transfer in reduction.transfer(f"source({driver})", sinks):
            if transfer.sink in net.shape.sinks:
                found = -moments(numbers, transfer, 2)[1] * float(tau)
                worst = max(worst, abs(found / expected[driver][transfer.sink] - 1))

    # The slews follow from the largest delay
    listed_case = next(entry for entry in listed() if entry["name"] == name)
    scale = write_cases.time_scale(expected)
    assert listed_case["train_slews_ps"] == [float(v) for v in write_cases.slews(scale, write_cases.TRAIN)]
    assert listed_case["held_out_slews_ps"] == [float(v) for v in write_cases.slews(scale, write_cases.HELD_OUT)]
    print(f"\n{name}: {len(partition.post_order(blocks))} blocks, Elmore delays within {worst:.1e} of the "
          f"sparse solve, time scale {scale * 1e12:.4g} ps")
    assert worst <= ELMORE_BOUND


def test_partition_of_a_long_run_uses_a_joint():
    nodes = [f"x{i}" for i in range(1, 14)]
    block = write_cases.chain("net", nodes, {"x2": [("net.y", ["y1", "y2"])]})
    assert block.inner == ("x7",)
    assert [child.name for child in block.children] == ["net.1", "net.2"]
    assert block.children[0].inner == tuple(nodes[:6]) and block.children[1].inner == tuple(nodes[7:])
    assert [child.name for child in block.children[0].children] == ["net.y"]
    assert write_cases.chain("net", nodes[:12], {}).inner == tuple(nodes[:12])


def test_mesh_dissection_leaves_are_small_and_separated():
    inner = {f"m{r}_{c}" for r in range(5) for c in range(7)} - {"m4_6"}
    root = write_cases.dissect("mesh", range(5), range(7), inner)
    assert root.inner == tuple(f"m{r}_3" for r in range(5))
    leaves = [block for block in partition.post_order([root]) if not block.children]
    assert all(len(block.inner) <= write_cases.LEAF_SIZE for block in leaves)
    assert sorted(node for block in partition.post_order([root]) for node in block.inner) == sorted(inner)


# The broken case

def test_the_cut_tree_drops_one_resistor_and_names_the_first_node_cut_off():
    broken = index()["broken"]
    assert len(broken) == 1
    entry = broken[0]
    whole = (CASES / "three_sink_tree.spef").read_text().split("\n")
    cut = (CASES / entry["spef"]).read_text().split("\n")
    assert (CASES / entry["verilog"]).is_file()
    assert f"module {entry['design']} (" in (CASES / entry["verilog"]).read_text()

    # One *RES line less, and the design's name
    missing = [line for line in whole if line not in cut]
    assert [line for line in missing if not line.startswith("*DESIGN ")] == [missing[-1]]
    assert len(whole) == len(cut) + 1

    # Walk the resistors from the driver in the broken file
    _, nets = spef_entries(CASES / entry["spef"])
    net = nets[entry["net"]]
    driver = next(pin for pin, direction in net["conn"] if direction == "O")
    dropped = [(a, b) for a, b, _ in spef_entries(CASES / "three_sink_tree.spef")[1]["tree"]["res"].values()
               if (a, b) not in {(x, y) for x, y, _ in net["res"].values()}]
    assert dropped == [tuple(entry["dropped"])]
    reached, frontier = {driver}, [driver]
    while frontier:
        node = frontier.pop()
        for a, b, _ in net["res"].values():
            for here, there in ((a, b), (b, a)):
                if here == node and there not in reached:
                    reached.add(there)
                    frontier.append(there)

    # File order: the *CONN pins, then each *CAP and *RES line
    order = [pin for pin, _ in net["conn"]]
    order += [node for key in ("cap", "res") for line in net[key].values() for node in line[:2] if node]
    order = list(dict.fromkeys(order))
    lost = [node for node in order if node not in reached]
    assert lost == entry["lost"] and lost[0] == entry["node"]
    assert entry["dropped"][1] in lost and entry["dropped"][0] not in lost
    print(f"\n{entry['spef']}: {', '.join(lost)} cut off from {driver}")
