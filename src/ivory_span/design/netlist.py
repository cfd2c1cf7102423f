# Mapped netlist

import json
from dataclasses import dataclass, field
from pathlib import Path

from ..liberty import model as liberty
from .yosys import DesignError

PORT = ""                               # the instance field of a top port's pin


@dataclass(frozen=True)
class Port:
    name: str                           # a bit of a bus is named "bus[3]"
    direction: str                      # input or output


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]                # pin -> net name


@dataclass
class Net:
    name: str
    driver: tuple[str, str]             # ("", PORT) for an input port, (INSTANCE, PIN) for a cell output
    sinks: list[tuple[str, str]] = field(default_factory=list)


@dataclass
class Netlist:
    top: str
    ports: list[Port]
    instances: list[Instance]
    nets: dict[str, Net]

    def instance(self, name: str) -> Instance:
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise KeyError(f"netlist {self.top} has no instance {name}")


def bit_names(name: str, entry: dict) -> list[str]:
    """The Verilog name of every bit of a JSON netname or port, in the order of its bits."""
    width = len(entry["bits"])
    if width == 1:
        return [name]
    offset = entry.get("offset", 0)
    if entry.get("upto", 0):
        return [f"{name}[{offset + width - 1 - index}]" for index in range(width)]
    return [f"{name}[{offset + index}]" for index in range(width)]


def preference(name: str, inputs: set[str], outputs: set[str]) -> tuple:
    """Lowest first: an input port, an output port, a plain name, a name with a leading _ or $."""
    if name in inputs:
        rank = 0
    elif name in outputs:
        rank = 1
    elif not name.startswith(("_", "$")):
        rank = 2
    elif name.startswith("_"):
        rank = 3
    else:
        rank = 4
    return rank, name


def read_json(json_path: Path, top: str) -> dict:
    try:
        document = json.loads(Path(json_path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DesignError(f"{json_path}: cannot read the Yosys JSON ({error})") from None
    modules = document.get("modules") if isinstance(document, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise DesignError(f"{json_path}: holds no module {top}")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise DesignError(f"{json_path}: module {top} has no {key}")
    return module


def read_mapped(json_path: Path, top: str, library: liberty.Library) -> Netlist:
    """Reads the top module of a Yosys JSON netlist mapped onto library, naming every net as
    write_verilog names it in mapped.v."""
    module = read_json(json_path, top)

    try:
        # Read the top ports bit by bit
        ports: list[Port] = []
        port_bits: dict[str, int | str] = {}
        for name, entry in module["ports"].items():
            direction = entry["direction"]
            if direction not in ("input", "output"):
                raise DesignError(f"{json_path}: port {name} is {direction}, and only input and output ports are read")
            for bit_name, bit in zip(bit_names(name, entry), entry["bits"]):
                ports.append(Port(bit_name, direction))
                port_bits[bit_name] = bit
        inputs = {port.name for port in ports if port.direction == "input"}
        outputs = {port.name for port in ports if port.direction == "output"}

        # Name every bit as mapped.v does, ports first
        names: dict[int, str] = {}
        for name, entry in module["netnames"].items():
            for bit_name, bit in zip(bit_names(name, entry), entry["bits"]):
                if isinstance(bit, int) and (bit not in names or preference(bit_name, inputs, outputs)
                                             < preference(names[bit], inputs, outputs)):
                    names[bit] = bit_name

        # Collect the drivers and sinks of every bit
        drivers: dict[int, list[tuple[str, str]]] = {}
        sinks: dict[int, list[tuple[str, str]]] = {}
        for port in ports:
            bit = port_bits[port.name]
            if not isinstance(bit, int):
                raise DesignError(f"{json_path}: port {port.name} is tied to the constant {bit}")
            if port.direction == "input":
                drivers.setdefault(bit, []).append((PORT, port.name))

        instances: list[Instance] = []
        pin_bits: list[tuple[Instance, str, int]] = []
        for name, entry in module["cells"].items():
            where = f"instance {name}"
            if name.startswith("$") or entry.get("hide_name", 0):
                raise DesignError(f"{json_path}: {where} has a private name, which mapped.v would not keep")
            try:
                cell = library.cell(entry["type"])
            except KeyError:
                raise DesignError(f"{json_path}: {where} is of cell {entry['type']}, which library "
                                  f"{library.name} lacks") from None
            instance = Instance(name, cell.name, {})
            for pin_name, bits in entry["connections"].items():
                try:
                    pin = cell.pin(pin_name)
                except KeyError:
                    raise DesignError(f"{json_path}: {where} connects pin {pin_name}, which cell {cell.name} "
                                      "lacks") from None
                if len(bits) != 1:
                    raise DesignError(f"{json_path}: {where} pin {pin_name} carries {len(bits)} bits, not one")
                bit = bits[0]
                if not isinstance(bit, int):
                    raise DesignError(f"{json_path}: {where} pin {pin_name} is tied to the constant {bit}")
                if pin.direction == "output":
                    drivers.setdefault(bit, []).append((name, pin_name))
                elif pin.direction == "input":
                    sinks.setdefault(bit, []).append((name, pin_name))
                else:
                    raise DesignError(f"{json_path}: {where} pin {pin_name} is {pin.direction}, and only input "
                                      "and output pins are read")
                pin_bits.append((instance, pin_name, bit))

            # Fail on a floating input, which yosys leaves alone on a library cell
            for pin in cell.pins:
                if pin.direction == "input" and pin.name not in entry["connections"]:
                    raise DesignError(f"{json_path}: {where} leaves input pin {pin.name} unconnected")
            instances.append(instance)
    except (KeyError, TypeError, AttributeError) as error:
        raise DesignError(f"{json_path}: module {top} is not a Yosys netlist ({error!r})") from None

    # Add the output ports after the instance pins
    for port in ports:
        if port.direction == "output":
            sinks.setdefault(port_bits[port.name], []).append((PORT, port.name))

    # Give every bit exactly one driver and its write_verilog name
    nets: dict[str, Net] = {}
    for bit in sorted(set(drivers) | set(sinks)):
        name = names.get(bit)
        if name is None or name.startswith("$"):
            pins = ", ".join("/".join(filter(None, pin)) for pin in drivers.get(bit, []) + sinks.get(bit, []))
            raise DesignError(f"{json_path}: the net on {pins} has no name that mapped.v would keep")
        found = drivers.get(bit, [])
        if not found:
            raise DesignError(f"{json_path}: net {name} has no driver")
        if len(found) > 1:
            shown = " and ".join("/".join(filter(None, pin)) for pin in found)
            raise DesignError(f"{json_path}: net {name} has {len(found)} drivers, {shown}")
        nets[name] = Net(name, found[0], sinks.get(bit, []))
    for instance, pin_name, bit in pin_bits:
        instance.pins[pin_name] = names[bit]

    return Netlist(top, ports, instances, nets)
