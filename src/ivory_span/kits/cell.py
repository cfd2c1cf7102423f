# Cell facts from the kit's netlist, Verilog and LEF

from dataclasses import dataclass
from pathlib import Path

from .files import KitFiles, kit_files
from .lef import lef_area
from .netlist import subckt_pins
from .table import KitError, kit
from .verilog import pin_directions


@dataclass(frozen=True)
class CellFacts:
    kit: str
    name: str
    pins: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    area: float


def signal_pins(kit_name: str, cell: str, pdk_root: str | Path | None = None) -> tuple[list[str], list[str]]:
    files = kit_files(kit_name, pdk_root)
    pins = subckt_pins(files.spice, cell)
    directions = pin_directions(files.verilog, cell)
    pg_pins = kit(kit_name).pg_pins

    # Sort the .subckt pins by their Verilog direction
    inputs: list[str] = []
    outputs: list[str] = []
    for pin in pins:
        if pin in pg_pins:
            continue
        direction = directions.get(pin)
        if direction == "input":
            inputs.append(pin)
        elif direction == "output":
            outputs.append(pin)
        elif direction is None:
            raise KitError(f"{files.verilog}: {cell} has no signal port for .subckt pin {pin}")
        else:
            raise KitError(f"{files.verilog}: {cell} pin {pin} is {direction}, neither input nor output")

    # Reject Verilog ports that the netlist lacks
    missing = [port for port in directions if port not in pins]
    if missing:
        raise KitError(f"{files.spice}: .subckt {cell} lacks Verilog ports {', '.join(missing)}")
    return inputs, outputs


def cell_facts(files: KitFiles, cell: str) -> CellFacts:
    pins = subckt_pins(files.spice, cell)
    inputs, outputs = signal_pins(files.name, cell, files.pdk_root)
    return CellFacts(files.name, cell, tuple(pins), tuple(inputs), tuple(outputs), lef_area(files.lef, cell))
