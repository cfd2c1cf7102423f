# Timing views of the small design

import dataclasses
import re

import pytest

from ivory_span.design import views
from ivory_span.design.case import read_case
from ivory_span.design.views import PathCheck, build, check_path_cells, sensitised
from ivory_span.design.yosys import DesignError
from ivory_span.dcalc.design import constant_levels
from ivory_span.sta.reads import edges
from ivory_span.verilog import bench, icarus
from tests.libraries import CORNERS, DESIGN, SPEC, design

NOMINAL = [(kit.name, kit.corners[0].name) for kit in SPEC.kits]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The views of each kit's first corner."""
    found = {}
    for kit, corner in NOMINAL:
        mapped = design(kit, corner)
        process = SPEC.kit(kit).corner(corner).process
        found[kit] = build(kit, corner, process, mapped.liberty, mapped.case,
                           tmp_path_factory.mktemp(f"views-{kit}"), 4)
    return found


@pytest.mark.parametrize("kit, corner", CORNERS)
def test_path_cells_survive_the_map_onto_every_library(kit, corner):
    netlist = design(kit, corner).netlist
    check_path_cells(netlist, kit)
    print(f"{kit} {corner}: {', '.join(sorted(instance.cell for instance in netlist.instances))}")


def test_a_netlist_without_the_buffer_fails():
    netlist = design(*NOMINAL[0]).netlist
    kept = dataclasses.replace(netlist, instances=[entry for entry in netlist.instances if entry.name != "u_buf"])
    with pytest.raises(DesignError, match="no sky130_fd_sc_hd__buf_8"):
        check_path_cells(kept, NOMINAL[0][0])


@pytest.mark.parametrize("kit", [kit for kit, _ in NOMINAL])
def test_every_arc_is_annotated_and_every_path_arrives_as_the_sdf_sums(built, kit):
    found = built[kit]
    assert [slew.transition_ps for slew in found.slews] == [30, 250]
    for slew in found.slews:
        assert all(count == total and total > 0 for count, total in slew.annotated.values())
        assert len(slew.paths) == 6
        for check in slew.paths:
            print(f"{kit} {slew.transition_ps:g} ps: {check.path.start} {check.edge} to {check.path.end}: "
                  f"{check.simulated_ps} ps against {check.expected_ps:.1f} ps")
            assert check.met


def test_first_iopath_differs_between_input_transitions(built):
    for kit, found in built.items():
        first = [re.search(r"\(INSTANCE u_buf\)\s+\(DELAY\s+\(ABSOLUTE\s+\(IOPATH A X (\S+) (\S+)\)",
                           slew.sdf.read_text()).groups() for slew in found.slews]
        print(f"{kit}: u_buf IOPATH {first[0]} at 30 ps, {first[1]} at 250 ps")
        assert first[0][0] != first[1][0] and first[0][1] != first[1][1]


def test_cond_value_of_the_xor_differs_from_its_default(built, tmp_path):
    for kit, found in built.items():
        mapped = design(kit, SPEC.kit(kit).corners[0].name)
        output = "X" if kit == "sky130hd" else "Y"
        arcs = edges(mapped.liberty, found.mapped, mapped.case.top, mapped.case.spef, found.slews[0].sdf,
                     tmp_path / kit, "u_xor/A", f"u_xor/{output}")
        default = {(arc.from_transition, arc.to_transition): arc.max for arc in arcs if not arc.when}
        conditional = [arc for arc in arcs if arc.when]
        assert default and conditional
        differ = [arc for arc in conditional if arc.max != default[(arc.from_transition, arc.to_transition)]]
        print(f"{kit}: {len(differ)} of {len(conditional)} conditional arcs differ from the default, e.g. "
              f"{differ[0].when} {differ[0].from_transition} to {differ[0].to_transition} {differ[0].max} ns against "
              f"{default[(differ[0].from_transition, differ[0].to_transition)]} ns")
        assert differ


def test_one_interconnect_moves_the_arrival_by_exactly_its_change(built, tmp_path):
    found = built["sky130hd"]
    slew = found.slews[0]
    text = slew.icarus_sdf.read_text()
    line = re.search(r"\(INTERCONNECT u_xor/X y_xor \((\S+?):\S+\) \((\S+?):\S+\)\)", text)
    rise, fall = (float(value) for value in line.groups())
    changed = f"(INTERCONNECT u_xor/X y_xor ({rise + 0.3:.4f}:{rise + 0.3:.4f}:{rise + 0.3:.4f}) " \
              f"({fall:.4f}:{fall:.4f}:{fall:.4f}))"
    moved = tmp_path / "moved.icarus.sdf"
    moved.write_text(text.replace(line.group(0), changed))

    mapped = design("sky130hd", SPEC.kit("sky130hd").corners[0].name)
    steps = views.icarus_steps(mapped.netlist, mapped.case)
    ports = [(port.name, port.direction) for port in mapped.netlist.ports]
    times = []
    for sdf, folder in ((slew.icarus_sdf, tmp_path / "as_written"), (moved, tmp_path / "moved")):
        changes = icarus.run(found.models + [found.mapped], sdf, bench.bench_text(
            mapped.case.top, ports, sdf.name, steps, 20.0), folder)
        times.append([change.time for change in changes if change.output == "y_xor"])
    print(f"y_xor changes {times[0]} ps as written, {times[1]} ps with 0.300 ns more on its rise")
    assert len(times[0]) == len(times[1]) == 3
    assert times[1][1] - times[0][1] == 300
    assert times[1][2] == times[0][2]


def test_path_check_limit():
    path = read_case(DESIGN, "sky130hd").paths[0]
    assert PathCheck(path, "rise", 100.0, 101, 3).met
    assert PathCheck(path, "rise", 100.0, 98, 3).met is False
    assert PathCheck(path, "rise", 100.5, 102, 3).met
    assert PathCheck(path, "rise", 100.4, 102, 3).met is False


def test_unsensitised_path_fails():
    mapped = design(*NOMINAL[0])
    levels = constant_levels(mapped.netlist, mapped.library, {**mapped.case.constants, "nand_b": 0})
    with pytest.raises(DesignError, match="u_nand3 A does not switch Y"):
        sensitised(mapped.library, mapped.netlist, mapped.case.paths[0], levels, "rise")
