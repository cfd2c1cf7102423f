# Delays of the mapped design

import copy
import re
from bisect import bisect_right

import pytest

from ivory_span.dcalc import design as dcalc_design
from ivory_span.dcalc.design import Arrival, Calculator, DelayCalcError, constant_levels
from ivory_span.dcalc.driver import Drive
from ivory_span.parasitics import partition, spef
from ivory_span.sdf.writer import sdf_text
from tests.libraries import design

KIT, CORNER = "sky130hd", "tt_025C_1v80"
BUF, XOR = "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__xor2_1"


def calculator(transition_ps: float, constants=None, kit: str = KIT, corner: str = CORNER, library=None,
               parasitics=None) -> Calculator:
    found = design(kit, corner)
    case = found.case
    return Calculator(found.netlist, library or found.library, parasitics or spef.read(case.spef),
                      partition.read(case.partition), case.partition,
                      case.constants if constants is None else constants, transition_ps * 1e-12, 4)


def annotate(calculator_: Calculator):
    return calculator_.run("ivory_design", KIT, CORNER, "tt")


def instance(annotation, name: str):
    return next(entry for entry in annotation.instances if entry.name == name)


def test_buf_iopath_is_the_table_at_its_slew_and_load_by_hand():
    calc = calculator(30)
    annotation = annotate(calc)
    iopath = instance(annotation, "u_buf").iopaths[0]
    stage = calc.stages[("u_buf", "A", "X", "", "rise", "rise")]
    table = design(KIT, CORNER).library.cell(BUF).pin("X").timings[0].tables["cell_rise"]

    # bracket the point by hand, off the grid in both axes
    slew, load = calc.arrivals[("u_buf", "A")].transition["rise"] / 1e-9, stage.drive.capacitance / 1e-12
    i = bisect_right(table.index_1, slew) - 1
    j = bisect_right(table.index_2, load) - 1
    assert table.index_1[i] < slew < table.index_1[i + 1]
    assert table.index_2[j] < load < table.index_2[j + 1]
    x = (slew - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i])
    y = (load - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j])
    corners = [[table.values[i + a][j + b] for b in (0, 1)] for a in (0, 1)]
    expected = ((1 - x) * (1 - y) * corners[0][0] + x * (1 - y) * corners[1][0]
                + (1 - x) * y * corners[0][1] + x * y * corners[1][1])
    print(f"u_buf A to X rise: {iopath.delay.rise:.6f} ns in the SDF, {expected:.6f} ns by hand at "
          f"{slew} ns and {load:.6f} pF")
    assert iopath.delay.rise == pytest.approx(expected, rel=1e-12)
    assert f"(IOPATH A X ({expected:.4f}:{expected:.4f}:{expected:.4f})" in sdf_text(annotation)


def test_effective_capacitance_is_below_the_net_and_pins():
    calc = calculator(30)
    annotate(calc)
    stage = calc.stages[("u_buf", "A", "X", "", "rise", "rise")]
    model = calc.wire("fan", "rise")
    pins = sum(calc.sink_load(end, "rise") for end in calc.netlist.nets["fan"].sinks)
    print(f"fan: Ceff {stage.drive.capacitance * 1e15:.2f} fF of {model.total * 1e15:.2f} fF, "
          f"pins {pins * 1e15:.2f} fF")
    assert pins > 0
    assert 0.5 * model.total < stage.drive.capacitance < model.total


def test_two_input_transitions_give_two_first_iopaths():
    fast = instance(annotate(calculator(30)), "u_buf").iopaths[0].delay
    slow = instance(annotate(calculator(250)), "u_buf").iopaths[0].delay
    print(f"u_buf A to X: rise {fast.rise:.4f} and {slow.rise:.4f} ns, fall {fast.fall:.4f} and {slow.fall:.4f} ns")
    assert slow.rise - fast.rise > 0.005
    assert slow.fall - fast.fall > 0.005


def test_every_arc_and_net_pin_pair_is_annotated():
    found = design(KIT, CORNER)
    annotation = annotate(calculator(30))
    for entry in found.netlist.instances:
        cell = found.library.cell(entry.cell)
        arcs = [(timing.related_pin, pin.name, timing.sdf_cond if timing.when else "")
                for pin in cell.pins for timing in pin.timings]
        written = [(iopath.input, iopath.output, iopath.cond) for iopath in instance(annotation, entry.name).iopaths]
        assert written == arcs
    pairs = set()
    for net in found.netlist.nets.values():
        driver = f"{net.driver[0]}/{net.driver[1]}" if net.driver[0] else net.driver[1]
        pairs |= {(driver, f"{sink[0]}/{sink[1]}" if sink[0] else sink[1]) for sink in net.sinks}
    assert {(entry.driver, entry.sink) for entry in annotation.interconnects} == pairs


def test_constants_choose_the_conditional_arc():
    calc = calculator(30)
    cell = calc.cells["u_xor"]
    xor = calc.netlist.instance("u_xor")
    chosen = calc.active(xor, cell, cell.pin("X"))
    assert [(timing.related_pin, timing.when) for timing in chosen] == [("A", "!B")]

    calc = calculator(30, {**design(KIT, CORNER).case.constants, "xor_b": 1})
    assert [(timing.related_pin, timing.when) for timing in calc.active(xor, cell, cell.pin("X"))] == [("A", "B")]

    unconstrained = {name: level for name, level in design(KIT, CORNER).case.constants.items() if name != "xor_b"}
    calc = calculator(30, unconstrained)
    assert [(timing.related_pin, timing.when) for timing in calc.active(xor, cell, cell.pin("X"))] == [("A", ""), ("B", "")]


def test_constants_pass_through_the_glue():
    found = design(KIT, CORNER)
    levels = constant_levels(found.netlist, found.library, found.case.constants)
    assert levels["glue"] == 0
    assert "fan" not in levels and "y_aoi" not in levels


def test_arrival_keeps_the_greater_transition_in_both_orders():
    for first, second in ((10e-12, 30e-12), (30e-12, 10e-12)):
        arrival = Arrival()
        arrival.merge("rise", first)
        arrival.merge("rise", second)
        assert arrival.transition == {"rise": 30e-12}


def test_wire_delays_keep_the_greater_drive_in_both_orders():
    found = []
    for order in ((20e-12, 200e-12), (200e-12, 20e-12)):
        calc = calculator(30)
        delays: dict[str, float] = {}
        for transition in order:
            calc.arrive("fan", "rise", Drive(0.0, transition, 0), delays)
        found.append((delays, calc.arrivals[("u_mux", "A0")].transition["rise"]))
    assert found[0] == found[1]
    single = calculator(30)
    slow: dict[str, float] = {}
    single.arrive("fan", "rise", Drive(0.0, 200e-12, 0), slow)
    fast: dict[str, float] = {}
    single.arrive("fan", "rise", Drive(0.0, 20e-12, 0), fast)
    assert slow["u_mux/A0"] != fast["u_mux/A0"]
    assert found[0][0]["u_mux/A0"] == max(slow["u_mux/A0"], fast["u_mux/A0"])


def test_spef_net_missing_from_the_design_fails(tmp_path):
    text = re.sub(r"(?m)^(\*\d+) fan$", r"\1 fanout", design(KIT, CORNER).case.spef.read_text())
    path = tmp_path / "renamed.spef"
    path.write_text(text)
    with pytest.raises(DelayCalcError, match=r"net fanout \(line \d+\) is not a net of design ivory_design"):
        calculator(30, parasitics=spef.read(path))


def test_spef_pins_that_differ_from_the_design_fail(tmp_path):
    text = design(KIT, CORNER).case.spef.read_text()
    code = re.search(r"(?m)^(\*\d+) u_xor$", text).group(1)
    text = text.replace(f"{code}:A ", f"{code}:C ")
    path = tmp_path / "moved.spef"
    path.write_text(text)
    with pytest.raises(DelayCalcError, match="missing u_xor:A, not in the design u_xor:C"):
        calculator(30, parasitics=spef.read(path))


def test_a_cell_the_library_lacks_fails():
    library = copy.deepcopy(design(KIT, CORNER).library)
    library.cells = [cell for cell in library.cells if cell.name != XOR]
    with pytest.raises(DelayCalcError, match=f"instance u_xor: library .* has no cell {XOR}"):
        calculator(30, library=library)


def test_bad_constants_fail():
    with pytest.raises(DelayCalcError, match="constant nokit_pin: not a primary input"):
        calculator(30, {"nokit_pin": 1})
    with pytest.raises(DelayCalcError, match="must be 0 or 1"):
        calculator(30, {"xor_b": 2})


def test_other_thresholds_fail():
    library = copy.deepcopy(design(KIT, CORNER).library)
    library.thresholds["slew_lower_threshold_pct_rise"] = 10.0
    with pytest.raises(DelayCalcError, match="slew_lower_threshold_pct_rise is 10.0"):
        calculator(30, library=library)


def test_nonpositive_input_transition_fails():
    with pytest.raises(DelayCalcError, match="must be positive"):
        calculator(0)


def test_input_edges_follow_the_sense():
    assert dcalc_design.input_edges("positive_unate", "rise") == ("rise",)
    assert dcalc_design.input_edges("negative_unate", "rise") == ("fall",)
    assert dcalc_design.input_edges("non_unate", "fall") == ("rise", "fall")
    with pytest.raises(DelayCalcError, match="timing_sense"):
        dcalc_design.input_edges("unate", "rise")


# (net, driver pin, sink pin, the arc behind the INTERCONNECT, edge): a branch of the buffer's tree,
# and the XOR's bit of the coupled bus with the other bit's driver held at 0 V in ngspice
WIRES = [("fan", "u_buf:X", "u_mux:A0", ("u_buf", "A", "X", ""), "rise"),
         ("y_xor", "u_xor:X", "y_xor", ("u_xor", "A", "X", "!B"), "rise")]


@pytest.mark.ngspice
@pytest.mark.parametrize("net, driver, sink, arc, edge", WIRES, ids=[wire[0] for wire in WIRES])
def test_interconnect_delay_against_ngspice_on_the_full_net_and_the_playback(tmp_path, net, driver, sink, arc, edge):
    from ivory_span.dcalc import playback
    from ivory_span.dcalc.order import CHOICE

    calc = calculator(30)
    annotation = annotate(calc)
    case = design(KIT, CORNER).case
    wire = next(entry for entry in annotation.interconnects
                if (entry.driver, entry.sink) == (driver.replace(":", "/"), sink.replace(":", "/")))
    stages = [stage for key, stage in calc.stages.items() if key[:4] == arc and key[4] == edge]
    drive = max((stage.drive for stage in stages), key=lambda found: found.transition)
    model = calc.wire(net, edge)

    # the full RC nets from the case generator, every sink pin loaded as the calculator loads them
    nodes = {pin: f"n{i}" for i, pin in enumerate(case.netlist_ports)}
    lines = [f'.include "{case.netlist.resolve()}"', f"xnet {' '.join(nodes.values())} {case.top}"]
    ends = [end for found in calc.netlist.nets.values() for end in found.sinks]
    for i, end in enumerate(ends):
        pin = f"{end[0]}:{end[1]}" if end[0] else end[1]
        lines.append(f"cpin{i} {nodes[pin]} 0 {calc.sink_load(end, edge):.12g}")
    drivers = [f"{found.driver[0]}:{found.driver[1]}" if found.driver[0] else found.driver[1]
               for found in calc.netlist.nets.values()]
    quiet = tuple(nodes[pin] for pin in drivers if pin != driver)
    switching = playback.Drive(nodes[driver], quiet, (nodes[sink],))
    points = [playback.Point(drive.transition, drive.transition / 0.6 + 2e-9)]
    full_deck = playback.deck("full net", case.top, driver, "\n".join(lines), switching, points)
    full, _ = playback.run(full_deck, f"design {net} full net", 1, switching, points, tmp_path / "cache",
                           tmp_path / "runs")

    # the order-4 model of the same sink played back
    modal = playback.Drive(nodes[driver], (), (nodes[sink],))
    circuit = playback.modal_circuit(modal.source, {nodes[sink]: model.sinks[sink]})
    modal_deck = playback.deck("order 4 playback", case.top, driver, circuit, modal, points)
    played, _ = playback.run(modal_deck, f"design {net} playback", 1, modal, points, tmp_path / "cache",
                             tmp_path / "runs")

    sdf = getattr(wire.delay, edge) * 1e-9
    for label, reference in (("full net", full[0][0].delay), ("playback", played[0][0].delay)):
        print(f"{driver} to {sink} {edge} at a {drive.transition * 1e12:.2f} ps ramp: SDF {sdf * 1e12:.3f} ps, "
              f"ngspice {label} {reference * 1e12:.3f} ps")
        assert abs(sdf - reference) <= CHOICE.allowed(reference)
    assert sdf > 2e-12
