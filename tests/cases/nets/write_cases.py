#!/usr/bin/env python3
# Test nets for the SPEF reader and net playback

import argparse
import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np
from scipy.sparse import csc_matrix
from scipy.sparse.linalg import spsolve

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from ivory_span.reduce.partition import Block  # noqa: E402
from tests.cases.nets.shapes import (FEMTO, Group, aggressor_tree, bus, five_sink_tree, mesh,  # noqa: E402
                                     nodes_of, thirty_node_tree, three_sink_tree)

CASES = Path(__file__).resolve().parent
WRITER = "tests/cases/nets/write_cases.py"
GENERATED = f"Written by {WRITER}; edit the generator, not this file"


def generated(writer: str) -> str:
    return f"Written by {writer}; edit the generator, not this file"
CELL = "sky130_fd_sc_hd__inv_1"
LEAF_SIZE = 12
DIGITS = 12

# Slews as fractions of the case's time scale
TRAIN = (Fraction(1, 10), Fraction(1))
HELD_OUT = (Fraction(3, 100), Fraction(3, 10), Fraction(3))
SLEW_DIGITS = 2

# The broken case drops the segment c7 to c8 of the three-sink tree's longest branch
CUT = ("c7", "c8")


@dataclass
class Case:
    group: Group
    kind: str
    ohms: dict[str, int]
    held_out: tuple[str, ...]

    @property
    def name(self) -> str:
        return self.group.name

    @property
    def design(self) -> str:
        design = self.name.replace(".", "p")
        if not re.fullmatch(r"[A-Za-z_]\w*", design):
            raise ValueError(f"case {self.name} gives no usable design name")
        return design


def cases() -> list[Case]:
    return [
        Case(Group.single(three_sink_tree(), "tree"), "tree", {"drv": 420}, ("b9",)),
        Case(Group.single(thirty_node_tree(), "tree"), "tree", {"drv": 230}, ("c10",)),
        Case(Group.single(five_sink_tree(), "tree"), "tree", {"drv": 340}, ("d9", "t12")),
        Case(aggressor_tree(), "tree", {"drv": 360}, ("a7",)),
        Case(bus(3), "bus", {"drv0": 310, "drv1": 380, "drv2": 260}, ("v0_5", "w1_19", "w2_12")),
        Case(bus(5), "bus", {"drv0": 290, "drv1": 350, "drv2": 240, "drv3": 400, "drv4": 330},
             ("v0_4", "w1_13", "w2_20", "v3_3", "w4_18", "v4_6")),
        Case(Group.single(mesh(8, 8, 1), "mesh"), "mesh", {"drv": 30}, ("m4_7",)),
        Case(Group.single(mesh(16, 16, 1), "mesh"), "mesh", {"drv": 25}, ("m15_5",)),
        Case(Group.single(mesh(32, 32, 1), "mesh"), "mesh", {"drv": 28}, ("m16_31",)),
        Case(Group.single(mesh(32, 32, Fraction(1, 10)), "mesh"), "mesh", {"drv": 220}, ("m31_31",)),
    ]


# Values

def plain(value: Fraction) -> str:
    """The decimal text of a value that has one."""
    places = 0
    while (value * 10 ** places).denominator != 1:
        places += 1
    digits = str(int(value * 10 ** places)).rjust(places + 1, "0")
    return f"{digits[:-places]}.{digits[-places:]}" if places else digits


def terminates(value: Fraction) -> bool:
    denominator = value.denominator
    for factor in (2, 5):
        while denominator % factor == 0:
            denominator //= factor
    return denominator == 1


def rounded(value: Fraction, digits: int) -> Fraction:
    """value to digits significant digits."""
    if value <= 0:
        raise ValueError(f"value {value} must be positive")
    exponent = len(str(value.numerator)) - len(str(value.denominator))
    if value < Fraction(10) ** exponent:
        exponent -= 1
    step = Fraction(10) ** (exponent - digits + 1)
    return round(value / step) * step


def decimal(value) -> str:
    """Exact decimal text where the value has one, else DIGITS significant digits."""
    value = Fraction(value)
    if value <= 0:
        raise ValueError(f"value {value} must be positive")
    return plain(value if terminates(value) else rounded(value, DIGITS))


def femtofarads(farads: Fraction) -> str:
    return decimal(farads / FEMTO)


# Names

@dataclass
class Names:
    pins: dict[str, str]
    cells: list[tuple[str, str, str]]
    ports: list[tuple[str, str]]
    nodes: dict[str, str]


def names_of(case: Case) -> Names:
    """Instances, ports and SPEF node names of a case. A single net has its driver ud and sinks
    u1, u2, ..., bus bit k has ud{k} and u{k}_1, ..., and the aggressor has ua and ua1, ..."""
    pins, cells, inputs, outputs, nodes = {}, [], [], [], {}
    if case.kind != "bus" and len(case.group.extracted()) != 1:
        raise ValueError(f"{case.name}: a {case.kind} case must have exactly one extracted net")
    if len(case.group.nets) - len(case.group.extracted()) > 1:
        raise ValueError(f"{case.name}: at most one aggressor is named")

    for k, net in enumerate(case.group.nets):
        shape = net.shape
        if case.kind == "bus":
            driver, source, sink, port = f"ud{k}", f"in{k}", f"u{k}_{{}}", f"out{k}_{{}}"
        elif net.extracted:
            driver, source, sink, port = "ud", "in", "u{}", "out{}"
        else:
            driver, source, sink, port = "ua", "ina", "ua{}", "outa{}"

        # pins and cells
        pins[shape.driver] = f"{driver}:Y"
        cells.append((driver, source, net.name))
        inputs.append(source)
        for j, node in enumerate(shape.sinks, 1):
            pins[node] = f"{sink.format(j)}:A"
            cells.append((sink.format(j), net.name, port.format(j)))
            outputs.append(port.format(j))

        # number the internal nodes in segment order
        index = 0
        for node in nodes_of(shape):
            if node in pins:
                nodes[node] = pins[node]
            else:
                index += 1
                nodes[node] = f"{net.name}:{index}"
    return Names(pins, cells, [(port, "I") for port in inputs] + [(port, "O") for port in outputs], nodes)


def internal(shape) -> list[str]:
    ends = {shape.driver, *shape.sinks}
    return [node for node in nodes_of(shape) if node not in ends]


# Elmore delays

def elmore(group: Group, ohms: dict[str, int]) -> dict[str, dict[str, float]]:
    """Seconds from each driver's source to each of its own sinks while the other sources are
    held at ground, as driver -> sink -> delay."""
    network = group.network(ohms)
    missing = [net.shape.driver for net in group.extracted() if net.shape.driver not in ohms]
    if missing:
        raise ValueError(f"{group.name}: driver {', '.join(missing)} has no resistance")
    sources = {f"source({driver})" for driver in ohms}
    nodes = [node for node in network.nodes if node not in sources]
    index = {node: i for i, node in enumerate(nodes)}

    # assemble G and C over every node but the sources
    matrices = []
    for entries in (network.conductance, network.capacitance):
        rows, columns, values = [], [], []
        for row, line in entries.items():
            for column, value in line.items():
                if row in index and column in index:
                    rows.append(index[row])
                    columns.append(index[column])
                    values.append(float(value))
        matrices.append(csc_matrix((values, (rows, columns)), shape=(len(nodes), len(nodes))))
    conductance, capacitance = matrices

    # solve G d = C v0 with the victim at one volt at DC
    delays = {}
    for net in group.extracted():
        start = np.array([1.0 if group.owner[node] is net else 0.0 for node in nodes])
        found = spsolve(conductance, capacitance @ start)
        delays[net.shape.driver] = {sink: float(found[index[sink]]) for sink in net.shape.sinks}
    return delays


def total_capacitance(group: Group, net) -> Fraction:
    ground = sum(farads for _, farads in net.shape.capacitors)
    coupled = sum(farads for a, b, farads in group.couplings if net in (group.owner[a], group.owner[b]))
    return ground + coupled


def time_scale(delays: dict[str, dict[str, float]]) -> float:
    return max(delay for sinks in delays.values() for delay in sinks.values())


def slews(scale: float, factors) -> list[Fraction]:
    picoseconds = Fraction(scale) * 10 ** 12
    return [rounded(factor * picoseconds, SLEW_DIGITS) for factor in factors]


# Partition

def chain(name: str, nodes: list[str], branches: dict[str, list[tuple[str, list[str]]]]) -> Block:
    """A run of nodes as one block, or, past LEAF_SIZE, its middle node as a joint block over
    both halves. The runs that leave a node of the block are its children."""
    if len(nodes) <= LEAF_SIZE:
        own, halves = nodes, []
    else:
        middle = len(nodes) // 2
        own, halves = [nodes[middle]], [(f"{name}.1", nodes[:middle]), (f"{name}.2", nodes[middle + 1:])]
    children = [chain(part, run, branches) for part, run in halves]
    children += [chain(label, run, branches) for node in own for label, run in branches.get(node, [])]
    return Block(name, tuple(own), tuple(children))


def runs(net_name: str, shape) -> Block:
    """Trunk, branches and bit runs, told apart by the name of their nodes less its index."""
    found: dict[str, list[str]] = {}
    for node in internal(shape):
        found.setdefault(re.sub(r"\d+$", "", node), []).append(node)
    start = {b: a for a, b, _ in shape.segments}

    # hang each run from the node it leaves
    roots, branches = [], {}
    for label, nodes in found.items():
        if start[nodes[0]] == shape.driver:
            roots.append(nodes)
        else:
            branches.setdefault(start[nodes[0]], []).append((f"{net_name}.{label.rstrip('_')}", nodes))
    if len(roots) != 1:
        raise ValueError(f"net {net_name}: {len(roots)} runs leave the driver, not one")
    return chain(net_name, roots[0], branches)


def dissect(name: str, rows: range, columns: range, inner: set[str]) -> Block:
    """Nested dissection of a grid region, cut along its middle column or row."""
    inside = [f"m{r}_{c}" for r in rows for c in columns if f"m{r}_{c}" in inner]
    if len(inside) <= LEAF_SIZE:
        return Block(name, tuple(inside))
    if len(columns) >= len(rows):
        middle = columns[len(columns) // 2]
        own = [f"m{r}_{middle}" for r in rows]
        parts = [(rows, range(columns.start, middle)), (rows, range(middle + 1, columns.stop))]
    else:
        middle = rows[len(rows) // 2]
        own = [f"m{middle}_{c}" for c in columns]
        parts = [(range(rows.start, middle), columns), (range(middle + 1, rows.stop), columns)]
    children = []
    for part_rows, part_columns in parts:
        if any(f"m{r}_{c}" in inner for r in part_rows for c in part_columns):
            children.append(dissect(f"{name}.{len(children) + 1}", part_rows, part_columns, inner))
    return Block(name, tuple(node for node in own if node in inner), tuple(children))


def partition(case: Case) -> list[Block]:
    """One block tree a net, over its internal nodes in the generator's names."""
    blocks = []
    for net in case.group.extracted():
        if case.kind == "mesh":
            inner = set(internal(net.shape))
            rows = 1 + max(int(node[1:].split("_")[0]) for node in inner)
            columns = 1 + max(int(node.split("_")[1]) for node in inner)
            blocks.append(dissect(net.name, range(rows), range(columns), inner))
        else:
            blocks.append(runs(net.name, net.shape))
    return blocks


def preorder(block: Block, parent: str | None = None):
    yield block, parent
    for child in block.children:
        yield from preorder(child, block.name)


# Files

def spef_text(case: Case, names: Names, design_name: str, dropped: tuple[str, str] | None = None,
              cells: dict[str, str] | None = None, writer: str = WRITER):
    """The SPEF text and its nodes in the order they first appear. A pin without a colon is a port
    of the design, and cells gives each instance's cell where it is not CELL."""
    group = case.group
    cells = cells or {}
    nets = []
    for net in group.extracted():
        shape = net.shape
        conn = [(names.pins[shape.driver], "O")] + [(names.pins[sink], "I") for sink in shape.sinks]
        caps = [(names.nodes[node], None, farads) for node, farads in shape.capacitors]
        for a, b, farads in group.couplings:
            if group.owner[a] is net or group.owner[b] is net:
                own, other = (a, b) if group.owner[a] is net else (b, a)
                caps.append((names.nodes[own], names.nodes[other], farads))
        resistors = [(i, names.nodes[a], names.nodes[b], ohms) for i, (a, b, ohms) in enumerate(shape.segments, 1)
                     if (a, b) != dropped]
        nets.append((net.name, total_capacitance(group, net), conn, caps, resistors))

    # map every net and instance in order of appearance
    order, mapped = [], {}
    for name, _, conn, caps, resistors in nets:
        seen = [name] + [pin for pin, _ in conn] + [node for a, b, _ in caps for node in (a, b) if node]
        seen += [node for _, a, b, _ in resistors for node in (a, b)]
        for node in seen:
            if node not in order and node != name:
                order.append(node)
            if ":" in node or node == name:
                mapped.setdefault(node.split(":")[0], None)
    code = {name: f"*{i}" for i, name in enumerate(mapped, 1)}

    def ref(node: str) -> str:
        owner, colon, pin = node.partition(":")
        return f"{code[owner]}:{pin}" if colon else node

    def connection(pin: str, direction: str) -> str:
        # A port is written with its own direction, so an output port is the net's sink
        if ":" not in pin:
            return f"*P {pin} {'O' if direction == 'I' else 'I'}"
        return f"*I {ref(pin)} {direction} *D {cells.get(pin.split(':')[0], CELL)}"

    lines = [f"// {generated(writer)}", '*SPEF "IEEE 1481-1999"', f'*DESIGN "{design_name}"', '*DATE "0"',
             '*VENDOR "ivory-span"', f'*PROGRAM "{writer}"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", "", "*NAME_MAP"]
    lines += [f"{code[name]} {name}" for name in mapped]
    lines += ["", "*PORTS"] + [f"{port} {direction}" for port, direction in names.ports]

    for name, total, conn, caps, resistors in nets:
        lines += ["", f"*D_NET {code[name]} {femtofarads(total)}", "*CONN"]
        lines += [connection(pin, direction) for pin, direction in conn]
        lines.append("*CAP")
        for i, (node, other, farads) in enumerate(caps, 1):
            ends = f"{ref(node)} {ref(other)}" if other else ref(node)
            lines.append(f"{i} {ends} {femtofarads(farads)}")
        lines.append("*RES")
        lines += [f"{i} {ref(a)} {ref(b)} {decimal(ohms)}" for i, a, b, ohms in resistors]
        lines.append("*END")
    return "\n".join(lines) + "\n", order


def netlist_text(case: Case, writer: str = WRITER) -> str:
    group = case.group
    extracted = group.extracted()
    pins = [net.shape.driver for net in extracted] + [sink for net in extracted for sink in net.shape.sinks]
    what = "net" if len(extracted) == 1 else "nets"
    lines = [f"* {case.name}: the full RC {what}, written by {writer} from the same segment list as its SPEF",
             f".subckt {case.design} {' '.join(pins)}"]
    listed = set()
    for k, net in enumerate(extracted):
        shape = net.shape
        prefix = "" if len(extracted) == 1 else f"{k}_"
        if len(extracted) > 1:
            lines.append(f"* {net.name}")
        lines += [f"r{prefix}{i} {a} {b} {decimal(ohms)}" for i, (a, b, ohms) in enumerate(shape.segments, 1)]
        lines += [f"c{prefix}{i} {node} 0 {femtofarads(farads)}f" for i, (node, farads) in enumerate(shape.capacitors, 1)]

        # couplings, each once, under the first net that lists it
        i = len(shape.capacitors)
        grounded = False
        for coupling in group.couplings:
            a, b, farads = coupling
            if net not in (group.owner[a], group.owner[b]):
                continue
            i += 1
            if coupling in listed:
                continue
            listed.add(coupling)
            own, other = (a, b) if group.owner[a] is net else (b, a)
            if not group.owner[other].extracted:
                if not grounded:
                    lines.append(f"* Couplings to the net {group.owner[other].name} are tied to ground, because "
                                 f"the SPEF has no *D_NET for that net and the reader grounds their far end")
                    grounded = True
                other = "0"
            lines.append(f"c{prefix}{i} {own} {other} {femtofarads(farads)}f")
    lines.append(f".ends {case.design}")
    return "\n".join(lines) + "\n"


def verilog_text(case: Case, names: Names, design_name: str) -> str:
    ports = [port for port, _ in names.ports]
    lines = [f"// {GENERATED}", f"module {design_name} ({', '.join(ports)});"]
    lines += [f"  {'input' if direction == 'I' else 'output'} {port};" for port, direction in names.ports]
    lines += [f"  wire {net.name};" for net in case.group.nets]
    lines.append("")
    lines += [f"  {CELL} {cell} (.A({a}), .Y({y}));" for cell, a, y in names.cells]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def partition_text(case: Case, names: Names, writer: str = WRITER) -> str:
    lines = [f"# Partition of {case.name}.spef, written by {writer}"]
    for net, root in zip(case.group.extracted(), partition(case)):
        lines.append(f"net {net.name}")
        for block, parent in preorder(root):
            above = f" parent {parent}" if parent else ""
            nodes = " ".join(names.nodes[node] for node in block.inner)
            lines.append(f"block {block.name}{above} nodes {nodes}".rstrip())
    return "\n".join(lines) + "\n"


def toml_list(values) -> str:
    return "[" + ", ".join(f'"{value}"' if isinstance(value, str) else plain(value) for value in values) + "]"


def index_entry(case: Case, names: Names) -> tuple[list[str], float]:
    group = case.group
    delays = elmore(group, case.ohms)
    scale = time_scale(delays)
    extracted = group.extracted()
    pins = [net.shape.driver for net in extracted] + [sink for net in extracted for sink in net.shape.sinks]
    unknown = sorted(set(case.held_out) - {sink for net in extracted for sink in net.shape.sinks})
    if unknown:
        raise ValueError(f"{case.name}: held-out sink {', '.join(unknown)} is not a sink")

    lines = ["", "[[case]]", f'name = "{case.name}"', f'class = "{case.kind}"', f'design = "{case.design}"']
    lines += [f'{key} = "{case.name}.{suffix}"'
              for key, suffix in (("spef", "spef"), ("partition", "part"), ("netlist", "cir"), ("verilog", "v"))]
    lines += [f"nets = {toml_list(net.name for net in extracted)}",
              f"nodes = {sum(len(internal(net.shape)) for net in extracted)}",
              f"time_scale_ps = {plain(rounded(Fraction(scale) * 10 ** 12, 3))}",
              f"pins = {toml_list(names.pins[node] for node in pins)}",
              f"train_slews_ps = {toml_list(slews(scale, TRAIN))}",
              f"held_out_slews_ps = {toml_list(slews(scale, HELD_OUT))}"]
    for net in extracted:
        shape = net.shape
        lines += ["", "[[case.driver]]", f'pin = "{names.pins[shape.driver]}"', f"ohms = {case.ohms[shape.driver]}",
                  f"train = {toml_list(names.pins[s] for s in shape.sinks if s not in case.held_out)}",
                  f"held_out = {toml_list(names.pins[s] for s in shape.sinks if s in case.held_out)}"]
        share = case.ohms[shape.driver] * total_capacitance(group, net) / Fraction(max(delays[shape.driver].values()))
        print(f"  {net.name}: driver {case.ohms[shape.driver]} ohm, {float(share):.0%} of the slowest "
              f"sink's Elmore delay", flush=True)
    return lines, scale


def lost_nodes(case: Case, names: Names, order: list[str], dropped: tuple[str, str]) -> list[str]:
    """The nodes with no resistive path to the driver once dropped is gone, in file order."""
    shape = case.group.extracted()[0].shape
    reached, frontier = {shape.driver}, [shape.driver]
    while frontier:
        node = frontier.pop()
        for a, b, _ in shape.segments:
            if (a, b) == dropped or node not in (a, b):
                continue
            other = b if node == a else a
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    lost = {names.nodes[node] for node in nodes_of(shape) if node not in reached}
    return [node for node in order if node in lost]


def write(folder: Path, name: str, text: str) -> None:
    path = folder / name
    path.write_text(text)
    print(f"wrote {path}", flush=True)


def main() -> None:
    parser = argparse.ArgumentParser(description="Write the test nets, their partitions, netlists and index.")
    parser.add_argument("--folder", type=Path, default=CASES, help="where the files go (default: this folder)")
    args = parser.parse_args()
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    index = [f"# {GENERATED}"]
    for case in cases():
        print(f"{case.name}: {len(case.group.extracted())} net(s)", flush=True)
        names = names_of(case)
        entry, scale = index_entry(case, names)
        print(f"  time scale {scale * 1e12:.4g} ps", flush=True)
        write(folder, f"{case.name}.spef", spef_text(case, names, case.design)[0])
        write(folder, f"{case.name}.part", partition_text(case, names))
        write(folder, f"{case.name}.cir", netlist_text(case))
        write(folder, f"{case.name}.v", verilog_text(case, names, case.design))
        index += entry

    # write the three-sink tree again with one resistor left out
    case = cases()[0]
    names = names_of(case)
    broken = f"{case.name}_cut"
    text, order = spef_text(case, names, broken, dropped=CUT)
    lost = lost_nodes(case, names, order, CUT)
    print(f"{broken}: segment {CUT[0]} to {CUT[1]} left out, {len(lost)} nodes cut off", flush=True)
    write(folder, f"{broken}.spef", text)
    write(folder, f"{broken}.v", verilog_text(case, names, broken))
    index += ["", "[[broken]]", f'name = "{broken}"', f'spef = "{broken}.spef"', f'verilog = "{broken}.v"',
              f'design = "{broken}"', f'net = "{case.group.extracted()[0].name}"',
              f"dropped = {toml_list(names.nodes[node] for node in CUT)}", f'node = "{lost[0]}"',
              f"lost = {toml_list(lost)}"]

    write(folder, "cases.toml", "\n".join(index) + "\n")


if __name__ == "__main__":
    main()
