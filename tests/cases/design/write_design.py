#!/usr/bin/env python3
# The small mapped design and its nets

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from tests.cases.nets.shapes import Group, Shape, marked_run, nodes_of  # noqa: E402
from tests.cases.nets.write_cases import (Case, Names, netlist_text, partition_text, spef_text,  # noqa: E402
                                          write)

FOLDER = Path(__file__).resolve().parent
WRITER = "tests/cases/design/write_design.py"
GENERATED = f"Written by {WRITER}; edit the generator, not this file"
TOP = "ivory_design"

# Path cells of each kit by role, as (cell, output pin)
CELLS = {
    "sky130hd": {"buf": ("sky130_fd_sc_hd__buf_8", "X"), "nand3": ("sky130_fd_sc_hd__nand3_4", "Y"),
                 "xor": ("sky130_fd_sc_hd__xor2_1", "X"), "mux": ("sky130_fd_sc_hd__mux2i_1", "Y"),
                 "aoi": ("sky130_fd_sc_hd__a21oi_2", "Y"), "nand2": ("sky130_fd_sc_hd__nand2_1", "Y")},
    "ihp-sg13g2": {"buf": ("sg13g2_buf_8", "X"), "nand3": ("sg13g2_nand3_1", "Y"),
                   "xor": ("sg13g2_xnor2_1", "Y"), "mux": ("sg13g2_mux2_1", "X"),
                   "aoi": ("sg13g2_a21oi_1", "Y"), "nand2": ("sg13g2_nand2_1", "Y")},
}

# Instances by role with their input connections; the output net follows
INSTANCES = [
    ("u_buf", "buf", {"A": "in"}, "fan"),
    ("u_nand3", "nand3", {"A": "fan", "B": "nand_b", "C": "nand_c"}, "y_nand"),
    ("u_xor", "xor", {"A": "fan", "B": "xor_b"}, "y_xor"),
    ("u_mux", "mux", {"A0": "fan", "A1": "mux_a1", "S": "mux_s"}, "mux_out"),
    ("u_aoi", "aoi", {"A1": "y_nand", "A2": "glue", "B1": "mux_out"}, "y_aoi"),
]
INPUTS = ["in", "nand_b", "nand_c", "xor_b", "mux_a1", "mux_s", "g1", "g2"]

# The glue gate that ABC maps, under the name that Yosys's autoname gives it from its output net
GLUE = ("nand2", {"A": "g1", "B": "g2"}, "glue")


def glue_instance(kit: str) -> str:
    cell, output = CELLS[kit][GLUE[0]]
    return f"{GLUE[2]}_{cell}_{output}"
OUTPUTS = ["y_nand", "y_xor", "y_aoi"]

# Levels of the side inputs that sensitise the paths from in, for case analysis and the choice
# of conditional arcs
CONSTANTS = {"nand_b": 1, "nand_c": 1, "xor_b": 0, "mux_s": 0, "mux_a1": 0, "g1": 1, "g2": 1}

# Primary-input transitions of the SDFs, one SDF each
INPUT_TRANSITIONS_PS = [30, 250]

# Paths from the switching input through named instances to an output
PATHS = [("in", ["u_buf", "u_nand3"], "y_nand"), ("in", ["u_buf", "u_xor"], "y_xor"),
         ("in", ["u_buf", "u_mux", "u_aoi"], "y_aoi")]


def sink(shape: Shape, node: str) -> None:
    """A sink pin with no capacitance of its own, because the timer adds the pin's capacitance
    from the Liberty model."""
    shape.sinks.append(node)


def fan() -> Shape:
    """The buffer's net: a trunk of 6 and branches of 4, 9 and 13 to the three receivers."""
    shape = Shape("fan", "fd")
    marked_run(shape, "fd", "ft", 6, 1, (22, "1.4"), ("2.1", "0.1"))
    sink(shape, marked_run(shape, "ft2", "fa", 4, 2, (35, "1.8"), ("1.6", "0.2")))
    sink(shape, marked_run(shape, "ft4", "fb", 9, 3, (27, "1.1"), ("1.9", "0.1")))
    sink(shape, marked_run(shape, "ft6", "fc", 13, 4, (31, "1.3"), ("2.3", "0.1")))
    return shape


def nand_out() -> Shape:
    """The NAND's net: a trunk of 4, a branch of 5 to the AOI and one of 8 to the output."""
    shape = Shape("y_nand", "nd")
    marked_run(shape, "nd", "nt", 4, 5, (26, "1.6"), ("1.8", "0.1"))
    sink(shape, marked_run(shape, "nt2", "na", 5, 6, (33, "1.2"), ("1.4", "0.2")))
    sink(shape, marked_run(shape, "nt4", "nb", 8, 7, (24, "2.2"), ("2.0", "0.1")))
    return shape


def aoi_out() -> Shape:
    """The AOI's net to its output: a run of 5."""
    shape = Shape("y_aoi", "od")
    sink(shape, marked_run(shape, "od", "ot", 5, 8, (29, "1.7"), ("1.7", "0.1")))
    return shape


def bus_bit(name: str, driver: str, prefix: str, count: int, mark: int, ohms, femtofarads) -> Shape:
    shape = Shape(name, driver)
    sink(shape, marked_run(shape, driver, prefix, count, mark, ohms, femtofarads))
    return shape


def input_net(name: str, prefix: str, count: int, mark: int, ohms, femtofarads) -> Shape:
    """A primary input's wire: a run from the port to its one sink."""
    shape = Shape(name, f"{prefix}p")
    sink(shape, marked_run(shape, f"{prefix}p", prefix, count, mark, ohms, femtofarads))
    return shape


# Primary inputs' wires as (net, node prefix, segments, mark, ohms, femtofarads)
INPUT_WIRES = [("in", "ia", 3, 1, (41, "2.3"), ("1.2", "0.2")), ("nand_b", "ib", 2, 2, (57, "3.1"), ("0.9", "0.1")),
               ("nand_c", "ic", 2, 3, (48, "2.7"), ("1.1", "0.2")), ("xor_b", "ix", 2, 4, (62, "1.9"), ("0.8", "0.3")),
               ("mux_a1", "im", 2, 5, (53, "2.2"), ("1.0", "0.1")), ("mux_s", "is", 3, 6, (44, "1.6"), ("0.7", "0.2")),
               ("g1", "ga", 2, 7, (66, "2.9"), ("1.3", "0.1")), ("g2", "gb", 2, 8, (39, "3.3"), ("1.4", "0.2"))]


def group() -> Group:
    """Every net of the design, the XOR and MUX outputs as a coupled bus of 10 and 12 segments
    whose couplings step along the shared length."""
    design = Group(TOP)
    for name, prefix, count, mark, ohms, femtofarads in INPUT_WIRES:
        design.add(name, input_net(name, prefix, count, mark, ohms, femtofarads))
    design.add("glue", input_net("glue", "gl", 3, 9, (34, "2.1"), ("1.6", "0.1")))
    design.add("fan", fan())
    design.add("y_nand", nand_out())
    design.add("y_xor", bus_bit("y_xor", "xd", "xw", 10, 9, (19, "0.8"), ("1.3", "0.1")))
    design.add("mux_out", bus_bit("mux_out", "md", "mw", 12, 1, (23, "0.6"), ("1.5", "0.1")))
    design.add("y_aoi", aoi_out())
    for i in range(10):
        design.couple(f"xw{i + 1}", f"mw{i + 1}", f"{0.35 + 0.03 * i:.2f}")
    return design


def names(kit: str, design: Group) -> tuple[Names, dict[str, str]]:
    """SPEF names of every node, and the cell of every instance."""
    instances = INSTANCES + [(glue_instance(kit), *GLUE)]
    cells = {instance: CELLS[kit][role][0] for instance, role, _, _ in instances}
    drivers = {net: f"{instance}:{CELLS[kit][role][1]}" for instance, role, _, net in instances}
    drivers.update({port: port for port in INPUTS})
    sinks: dict[str, list[str]] = {}
    for instance, _, inputs, _ in instances:
        for pin, net in inputs.items():
            sinks.setdefault(net, []).append(f"{instance}:{pin}")
    for port in OUTPUTS:
        sinks.setdefault(port, []).append(port)

    # pins at the ends of each net, internal nodes numbered in segment order
    pins, nodes = {}, {}
    for net in design.nets:
        shape = net.shape
        if len(shape.sinks) != len(sinks[net.name]):
            raise ValueError(f"net {net.name}: {len(shape.sinks)} sink nodes for {len(sinks[net.name])} pins")
        pins[shape.driver] = drivers[net.name]
        pins.update(zip(shape.sinks, sinks[net.name]))
        index = 0
        for node in nodes_of(shape):
            if node in pins:
                nodes[node] = pins[node]
            else:
                index += 1
                nodes[node] = f"{net.name}:{index}"
    ports = [(port, "I") for port in INPUTS] + [(port, "O") for port in OUTPUTS]
    return Names(pins, [], ports, nodes), cells


def verilog_text(kit: str) -> str:
    """The design with its path cells by name and its glue as logic for ABC."""
    ports = INPUTS + OUTPUTS
    lines = [f"// {GENERATED}", f"module {TOP} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in INPUTS] + [f"  output {port};" for port in OUTPUTS]
    lines += ["  wire fan;", "  wire mux_out;", "  wire glue;", "", "  assign glue = ~(g1 & g2);", ""]
    for instance, role, inputs, net in INSTANCES:
        cell, output = CELLS[kit][role]
        pins = ", ".join(f".{pin}({wire})" for pin, wire in list(inputs.items()) + [(output, net)])
        lines.append(f"  {cell} {instance} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def netlist_ports(kit: str, design: Group) -> list[str]:
    """The design pin on each port of the netlist's subcircuit, drivers first as netlist_text
    writes them."""
    spef_names, _ = names(kit, design)
    nets = design.extracted()
    nodes = [net.shape.driver for net in nets] + [sink for net in nets for sink in net.shape.sinks]
    return [spef_names.pins[node] for node in nodes]


def index_text(design: Group) -> str:
    lines = [f"# {GENERATED}", "", f'top = "{TOP}"', 'verilog = "KIT/ivory_design.v"',
             'spef = "KIT/ivory_design.spef"', 'partition = "KIT/ivory_design.part"',
             'netlist = "KIT/ivory_design.cir"',
             f"input_transitions_ps = [{', '.join(str(value) for value in INPUT_TRANSITIONS_PS)}]",
             "", "[constants]"]
    lines += [f"{port} = {level}" for port, level in CONSTANTS.items()]
    lines += ["", "# The design pin on each port of the netlist's subcircuit", "[netlist_ports]"]
    for kit in CELLS:
        pins = ", ".join(f'"{pin}"' for pin in netlist_ports(kit, design))
        lines.append(f'"{kit}" = [{pins}]')
    for start, through, end in PATHS:
        names = ", ".join(f'"{name}"' for name in through)
        lines += ["", "[[path]]", f'from = "{start}"', f"through = [{names}]", f'to = "{end}"']
    return "\n".join(lines) + "\n"


def main() -> None:
    parser = argparse.ArgumentParser(description="Write the small design, its SPEF, partition and netlist a kit.")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="where the files go (default: this folder)")
    args = parser.parse_args()
    folder = args.folder.resolve()

    design = group()
    case = Case(design, "design", {}, ())
    for kit in CELLS:
        print(f"{kit}: {len(design.nets)} nets", flush=True)
        spef_names, cells = names(kit, design)
        (folder / kit).mkdir(parents=True, exist_ok=True)
        write(folder / kit, f"{TOP}.v", verilog_text(kit))
        write(folder / kit, f"{TOP}.spef", spef_text(case, spef_names, TOP, cells=cells, writer=WRITER)[0])
        write(folder / kit, f"{TOP}.part", partition_text(case, spef_names, writer=WRITER))
        write(folder / kit, f"{TOP}.cir", netlist_text(case, writer=WRITER))
    write(folder, "design.toml", index_text(design))


if __name__ == "__main__":
    main()
