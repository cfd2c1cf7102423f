# Delays of a mapped design

from collections.abc import Mapping
from dataclasses import dataclass, field
from pathlib import Path

import networkx

from ..characterise.grid import bilinear
from ..liberty import function
from ..liberty.model import Cell, Library, Pin, Timing
from ..parasitics.spef import Spef
from ..sdf.model import Annotation, Delay, Instance, Interconnect, Iopath
from .driver import Drive, WireModel, effective_capacitance, sink_timing, wire_model
from .response import HIGH, LOW, MIDDLE

EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}
NANOSECOND = 1e-9

# Liberty units that the delay calculation reads
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12, "100ps": 1e-10, "10ps": 1e-11}
CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15}


class DelayCalcError(ValueError):
    pass


@dataclass(frozen=True)
class Units:
    time: float                      # s per library time unit
    capacitance: float               # F per library capacitance unit


def units(library: Library) -> Units:
    """The library's time and capacitance units in seconds and farads, and a check that its
    thresholds are those of the sink response (50% delay, 20% to 80% transition, no derate)."""
    if library.time_unit not in TIME_UNITS:
        raise DelayCalcError(f"library {library.name}: time_unit {library.time_unit!r} is not one of "
                             f"{', '.join(TIME_UNITS)}")
    scale, unit = library.capacitive_load_unit
    if unit.lower() not in CAPACITANCE_UNITS:
        raise DelayCalcError(f"library {library.name}: capacitive_load_unit {unit!r} is not pf or ff")
    expected = {"input_threshold_pct": MIDDLE, "output_threshold_pct": MIDDLE,
                "slew_lower_threshold_pct": LOW, "slew_upper_threshold_pct": HIGH}
    for name, level in expected.items():
        for edge in EDGES:
            found = library.thresholds.get(f"{name}_{edge}")
            if found is None or abs(found - 100 * level) > 1e-9:
                raise DelayCalcError(f"library {library.name}: {name}_{edge} is {found}, but the delay "
                                     f"calculation measures at {100 * level:g}%")
    if library.slew_derate_from_library != 1:
        raise DelayCalcError(f"library {library.name}: slew_derate_from_library "
                             f"{library.slew_derate_from_library} is not 1")
    return Units(TIME_UNITS[library.time_unit], scale * CAPACITANCE_UNITS[unit.lower()])


def input_edges(timing_sense: str, output_edge: str) -> tuple[str, ...]:
    """The input edges that make the output edge through an arc of this sense."""
    if timing_sense == "positive_unate":
        return (output_edge,)
    if timing_sense == "negative_unate":
        return (OTHER[output_edge],)
    if timing_sense == "non_unate":
        return EDGES
    raise DelayCalcError(f"timing_sense {timing_sense!r} is not positive_unate, negative_unate or non_unate")


def pin_capacitance(pin: Pin, edge: str) -> float:
    """The pin's capacitance for a rising or falling input, in library units."""
    value = pin.rise_capacitance if edge == "rise" else pin.fall_capacitance
    value = pin.capacitance if value is None else value
    if value is None:
        raise DelayCalcError(f"pin {pin.name} has no capacitance")
    return value


def table(timing: Timing, name: str, cell: Cell, output: str):
    found = timing.tables.get(name)
    if found is None:
        raise DelayCalcError(f"cell {cell.name} {timing.related_pin} to {output}"
                             f"{' when ' + timing.when if timing.when else ''}: no {name} table")
    return found


def lookup(found, transition: float, load: float) -> float:
    return bilinear(found.index_1, found.index_2, found.values, transition, load)


def port_net(netlist, port: str) -> str:
    for net in netlist.nets.values():
        if net.driver == ("", port) or ("", port) in net.sinks:
            return net.name
    raise DelayCalcError(f"design {netlist.top}: port {port} is on no net")


def instance_order(netlist) -> list:
    """Instances with every driver before its sinks."""
    graph = networkx.DiGraph()
    by_name = {instance.name: instance for instance in netlist.instances}
    graph.add_nodes_from(by_name)
    for net in netlist.nets.values():
        source = net.driver[0]
        for instance, _ in net.sinks:
            if source and instance:
                graph.add_edge(source, instance)
    try:
        ordered = list(networkx.lexicographical_topological_sort(graph))
    except networkx.NetworkXUnfeasible:
        cycle = networkx.find_cycle(graph)
        raise DelayCalcError(f"design {netlist.top} has a combinational loop through "
                             f"{', '.join(edge[0] for edge in cycle)}") from None
    return [by_name[name] for name in ordered]


def instance_cells(netlist, library: Library) -> dict[str, Cell]:
    """The library cell of every instance."""
    cells = {}
    for instance in netlist.instances:
        try:
            cells[instance.name] = library.cell(instance.cell)
        except KeyError:
            raise DelayCalcError(f"instance {instance.name}: library {library.name} has no cell "
                                 f"{instance.cell}") from None
    return cells


def constant_levels(netlist, library: Library, constants: Mapping[str, int]) -> dict[str, int]:
    """Levels of the nets that the constant primary inputs decide, through the cells' functions."""
    inputs = {port.name for port in netlist.ports if port.direction == "input"}
    levels = {}
    for port, level in constants.items():
        if port not in inputs:
            raise DelayCalcError(f"constant {port}: not a primary input of design {netlist.top}")
        if level not in (0, 1) or isinstance(level, bool):
            raise DelayCalcError(f"constant {port} = {level!r}: must be 0 or 1")
        levels[port_net(netlist, port)] = level
    cells = instance_cells(netlist, library)
    for instance in instance_order(netlist):
        cell = cells[instance.name]
        known = {pin: levels[net] for pin, net in instance.pins.items() if net in levels}
        for pin in cell.pins:
            if pin.direction != "output" or pin.name not in instance.pins:
                continue
            if pin.function is None:
                raise DelayCalcError(f"cell {cell.name} output {pin.name} has no function")
            value = function.parse(pin.function).value(known)
            if value is not None:
                levels[instance.pins[pin.name]] = value
    return levels


@dataclass
class Arrival:
    """The greatest transition seen at a pin for each edge, s."""

    transition: dict[str, float] = field(default_factory=dict)

    def merge(self, edge: str, value: float) -> None:
        self.transition[edge] = max(value, self.transition.get(edge, value))


@dataclass
class Stage:
    """One arc's output edge from one input edge, at the effective capacitance. The calculator
    keeps each by (instance, related pin, output, when, output edge, input edge)."""

    delay: float                     # s
    drive: Drive


class Calculator:
    """Cell delays at each instance's input transitions and effective capacitance, and wire delays
    from the reduced nets, taken in topological order from the primary inputs."""

    def __init__(self, netlist, library: Library, spef: Spef | None, roots, partition: Path | None,
                 constants: Mapping[str, int], input_transition: float, order: int):
        if not input_transition > 0:
            raise DelayCalcError(f"primary-input transition {input_transition!r} s: must be positive")
        self.netlist = netlist
        self.library = library
        self.spef = spef
        self.roots = roots
        self.partition = partition
        self.input_transition = input_transition
        self.order = order
        self.units = units(library)
        self.cells = instance_cells(netlist, library)
        self.check_parasitics()
        self.levels = constant_levels(netlist, library, constants)
        self.models: dict[tuple[str, str], WireModel] = {}
        self.arrivals: dict[tuple[str, str], Arrival] = {}
        self.stages: dict[tuple[str, str, str, str, str, str], Stage] = {}

    # netlist and parasitics

    def pin_name(self, end: tuple[str, str], divider: str) -> str:
        instance, pin = end
        return f"{instance}{divider}{pin}" if instance else pin

    def check_parasitics(self) -> None:
        """Every net of the SPEF must be a net of the design with the same driver and sinks."""
        if self.spef is None:
            return
        nets = self.netlist.nets
        for name, net in self.spef.nets.items():
            if name not in nets:
                raise DelayCalcError(f"{self.spef.path}: net {name} (line {net.line}) is not a net of design "
                                     f"{self.netlist.top}")
            design = nets[name]
            expected = {self.pin_name(design.driver, ":")} | {self.pin_name(end, ":") for end in design.sinks}
            found = set(net.connections)
            if found != expected:
                missing = ", ".join(sorted(expected - found)) or "none"
                extra = ", ".join(sorted(found - expected)) or "none"
                raise DelayCalcError(f"{self.spef.path}: net {name} (line {net.line}) does not connect the pins of "
                                     f"the design (missing {missing}, not in the design {extra})")

    def order_of_instances(self):
        return instance_order(self.netlist)

    # nets

    def sink_load(self, end: tuple[str, str], edge: str) -> float:
        """A sink pin's capacitance in farads; an output port has none."""
        instance, pin = end
        if not instance:
            return 0.0
        return pin_capacitance(self.cells[instance].pin(pin), edge) * self.units.capacitance

    def wire(self, net_name: str, edge: str) -> WireModel | None:
        if self.spef is None or net_name not in self.spef.nets:
            return None
        key = (net_name, edge)
        if key not in self.models:
            net = self.netlist.nets[net_name]
            loads = {self.pin_name(end, ":"): self.sink_load(end, edge) for end in net.sinks}
            self.models[key] = wire_model(self.spef, net_name, self.roots, self.partition, loads, self.order)
        return self.models[key]

    def lumped(self, net_name: str, edge: str) -> float:
        return sum(self.sink_load(end, edge) for end in self.netlist.nets[net_name].sinks)

    def arrive(self, net_name: str, edge: str, drive: Drive, delays: dict[str, float]) -> None:
        """Carry a driver's ramp to every sink of the net, keeping the greatest wire delay and
        transition of each sink."""
        net = self.netlist.nets[net_name]
        model = self.wire(net_name, edge)
        for end in net.sinks:
            if model is None:
                wire, transition = 0.0, drive.transition
            else:
                found = sink_timing(model, self.pin_name(end, ":"), drive)
                wire, transition = found.delay, found.slew
            sink = self.pin_name(end, "/")
            delays[sink] = max(wire, delays.get(sink, wire))
            self.arrivals.setdefault(end, Arrival()).merge(edge, transition)

    # cells

    def stage(self, instance, cell: Cell, output: str, timing: Timing, output_edge: str,
              input_edge: str) -> Stage:
        """The arc's delay and driver ramp for one input edge at the effective capacitance."""
        arrival = self.arrivals.get((instance.name, timing.related_pin))
        if arrival is None or input_edge not in arrival.transition:
            raise DelayCalcError(f"instance {instance.name} pin {timing.related_pin}: no transition arrives")
        slew = arrival.transition[input_edge] / self.units.time
        delay_table = table(timing, f"cell_{output_edge}", cell, output)
        transition_table = table(timing, f"{output_edge}_transition", cell, output)
        net_name = instance.pins[output]
        model = self.wire(net_name, output_edge)

        def transition(farads: float) -> float:
            return lookup(transition_table, slew, farads / self.units.capacitance) * self.units.time

        if model is None:
            load = self.lumped(net_name, output_edge)
            drive = Drive(load, transition(load), 0)
        else:
            drive = effective_capacitance(model, transition)
        delay = lookup(delay_table, slew, drive.capacitance / self.units.capacitance) * self.units.time
        found = Stage(delay, drive)
        self.stages[(instance.name, timing.related_pin, output, timing.when, output_edge, input_edge)] = found
        return found

    def active(self, instance, cell: Cell, output: Pin) -> list[Timing]:
        """The arcs that carry a transition to the output: for each input that is not constant, its
        conditional arc whose when holds under the constants, else its default arc. With every
        input constant, every default arc."""
        levels = {pin: self.levels[net] for pin, net in instance.pins.items() if net in self.levels}
        by_pin: dict[str, list[Timing]] = {}
        for timing in output.timings:
            by_pin.setdefault(timing.related_pin, []).append(timing)
        chosen = []
        for pin, timings in by_pin.items():
            if pin in levels:
                continue
            holding = [timing for timing in timings if timing.when and function.parse(timing.when).value(levels) == 1]
            defaults = [timing for timing in timings if not timing.when]
            if len(holding) > 1:
                raise DelayCalcError(f"cell {cell.name} {pin} to {output.name}: conditions "
                                     f"{', '.join(timing.when for timing in holding)} hold at once")
            if not holding and not defaults:
                raise DelayCalcError(f"cell {cell.name} {pin} to {output.name}: no default arc")
            chosen.append(holding[0] if holding else defaults[0])
        if not chosen:
            chosen = [timing for timing in output.timings if not timing.when]
        return chosen

    def instance_delays(self, instance, interconnects: dict[tuple[str, str], dict[str, float]]) -> Instance:
        cell = self.cells[instance.name]
        entry = Instance(instance.name, cell.name)
        for output in cell.pins:
            if output.direction != "output":
                continue
            if output.name not in instance.pins:
                raise DelayCalcError(f"instance {instance.name}: output {output.name} is not connected")
            if not output.timings:
                raise DelayCalcError(f"cell {cell.name} output {output.name} has no timing arc")

            # every arc of the output, for the SDF
            stages: dict[int, dict[str, list[Stage]]] = {}
            for index, timing in enumerate(output.timings):
                stages[index] = {edge: [self.stage(instance, cell, output.name, timing, edge, input_edge)
                                        for input_edge in input_edges(timing.timing_sense, edge)]
                                 for edge in EDGES}
                worst = {edge: max(stage.delay for stage in stages[index][edge]) / NANOSECOND for edge in EDGES}
                entry.iopaths.append(Iopath(timing.related_pin, output.name, Delay(worst["rise"], worst["fall"]),
                                            timing.sdf_cond if timing.when else ""))
                if timing.when and not timing.sdf_cond:
                    raise DelayCalcError(f"cell {cell.name} {timing.related_pin} to {output.name} when "
                                         f"{timing.when}: no sdf_cond")

            # the arcs that switch the output carry their ramps onto the net
            net_name = instance.pins[output.name]
            delays = interconnects.setdefault((self.pin_name((instance.name, output.name), "/"), net_name), {})
            for timing in self.active(instance, cell, output):
                index = output.timings.index(timing)
                for edge in EDGES:
                    wire: dict[str, float] = {}
                    for stage in stages[index][edge]:
                        self.arrive(net_name, edge, stage.drive, wire)
                    for sink, value in wire.items():
                        delays.setdefault(sink, {})
                        delays[sink][edge] = max(value, delays[sink].get(edge, value))
        return entry

    # design

    def run(self, design: str, kit: str, corner: str, process: str) -> Annotation:
        conditions = self.library.operating_conditions
        annotation = Annotation(design, kit, corner, self.library.name, process, conditions.temperature,
                                conditions.voltage, self.input_transition / NANOSECOND)
        interconnects: dict = {}

        # primary inputs drive their nets with an ideal ramp
        for port in self.netlist.ports:
            if port.direction != "input":
                continue
            net_name = port_net(self.netlist, port.name)
            delays = interconnects.setdefault((port.name, net_name), {})
            for edge in EDGES:
                wire: dict[str, float] = {}
                self.arrive(net_name, edge, Drive(0.0, self.input_transition, 0), wire)
                for sink, value in wire.items():
                    delays.setdefault(sink, {})[edge] = value

        for instance in self.order_of_instances():
            annotation.instances.append(self.instance_delays(instance, interconnects))

        # every driver pin to every sink pin
        for (driver, _), sinks in interconnects.items():
            for sink, delays in sinks.items():
                annotation.interconnects.append(Interconnect(driver, sink, Delay(delays["rise"] / NANOSECOND,
                                                                                 delays["fall"] / NANOSECOND)))
        return annotation
