# Verilog cell models with specify blocks

from pathlib import Path

from ..characterise.library import library_name
from ..liberty import model
from ..liberty.function import FunctionError, parse, verilog
from ..liberty.reader import read_library

POLARITY = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
LOAD_UNITS = {"pf": "pF", "ff": "fF", "nf": "nF"}


class ModelError(ValueError):
    pass


def entry(cell: model.Cell, pin: model.Pin, timing: model.Timing, name: str) -> tuple[float, float, float]:
    """The stated entry of one table: its value, input transition and load."""
    table = timing.tables.get(name)
    where = f"cell {cell.name} pin {pin.name} timing from {timing.related_pin}"
    if timing.when:
        where += f" when {timing.when}"
    if table is None:
        raise ModelError(f"{where}: {name} is missing")
    if len(table.index_1) < 2 or len(table.index_2) < 2:
        raise ModelError(f"{where}: {name} has {len(table.index_1)} by {len(table.index_2)} points, "
                         "so it has no second point in both axes")
    value = table.values[1][1]
    if value < 0:
        raise ModelError(f"{where}: {name} at the second point is {value!r}, and a path delay cannot be negative")
    return value, table.index_1[1], table.index_2[1]


def path_line(cell: model.Cell, inputs: list[str], pin: model.Pin,
              timing: model.Timing) -> tuple[str, tuple[float, float]]:
    """One specify path and the input transition and load of its entries."""
    where = f"cell {cell.name} pin {pin.name} timing from {timing.related_pin}"
    if timing.timing_type != "combinational":
        raise ModelError(f"{where}: timing_type {timing.timing_type} has no specify path here")
    if timing.related_pin not in inputs:
        raise ModelError(f"{where}: related_pin {timing.related_pin} is not an input of the cell")
    if timing.timing_sense not in POLARITY:
        raise ModelError(f"{where}: timing_sense {timing.timing_sense} has no path polarity")

    # Take cell_rise and cell_fall at the same second point
    rise, rise_transition, rise_load = entry(cell, pin, timing, "cell_rise")
    fall, fall_transition, fall_load = entry(cell, pin, timing, "cell_fall")
    if (rise_transition, rise_load) != (fall_transition, fall_load):
        raise ModelError(f"{where}: cell_rise is taken at {rise_transition!r} and {rise_load!r}, cell_fall at "
                         f"{fall_transition!r} and {fall_load!r}")

    path = f"({timing.related_pin} {POLARITY[timing.timing_sense]} {pin.name}) = ({rise!r}, {fall!r});"
    if timing.when:
        if not timing.sdf_cond:
            raise ModelError(f"{where} when {timing.when}: sdf_cond is missing")
        path = f"if ({timing.sdf_cond}) {path}"
    elif timing.sdf_cond:
        raise ModelError(f"{where}: sdf_cond {timing.sdf_cond} is given without when")
    return path, (rise_transition, rise_load)


def model_text(library: model.Library, cell_name: str, kit: str, corner: str, generator: str) -> str:
    """The Verilog model of one cell, with a specify path for every timing group of its outputs."""
    if library.name != library_name(kit, corner):
        raise ModelError(f"library {library.name} is not the library of kit {kit} at corner {corner}")
    if library.time_unit != "1ns":
        raise ModelError(f"library {library.name}: time_unit is {library.time_unit}, and delays are written "
                         "in ns as they stand, so only 1ns is taken")
    try:
        cell = library.cell(cell_name)
    except KeyError as error:
        raise ModelError(error.args[0]) from None

    # Sort the signal pins into inputs and outputs
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    outputs = [pin for pin in cell.pins if pin.direction == "output"]
    for pin in cell.pins:
        if pin.direction not in ("input", "output"):
            raise ModelError(f"cell {cell.name} pin {pin.name}: direction {pin.direction} is not modelled")
    if not outputs:
        raise ModelError(f"cell {cell.name} has no output pin")

    # Write one assign for each output
    assigns = []
    for pin in outputs:
        if not pin.function:
            raise ModelError(f"cell {cell.name} pin {pin.name} has no function")
        try:
            function = parse(pin.function)
        except FunctionError as error:
            raise ModelError(f"cell {cell.name} pin {pin.name}: {error}") from None
        unknown = sorted(function.names - set(inputs))
        if unknown:
            raise ModelError(f"cell {cell.name} pin {pin.name}: function {pin.function} names {', '.join(unknown)}, "
                             "which are not inputs of the cell")
        assigns.append(f"  assign {pin.name} = {verilog(function)};")

    # Write one path for each timing group
    paths = []
    for pin in outputs:
        seen = set()
        for timing in pin.timings:
            paths.append(path_line(cell, inputs, pin, timing))
            key = (timing.related_pin, timing.when)
            if key in seen:
                condition = f" when {timing.when}" if timing.when else " without when"
                raise ModelError(f"cell {cell.name} pin {pin.name}: two timing groups from {timing.related_pin}"
                                 f"{condition}")
            seen.add(key)
    if not paths:
        raise ModelError(f"cell {cell.name} has no timing group")

    # State the entry once where every table shares it, else beside each path
    scale, unit = library.capacitive_load_unit
    unit = LOAD_UNITS.get(unit.lower(), unit) if scale == 1 else f"x {scale!r} {unit}"
    points = {point for _, point in paths}
    if len(points) == 1:
        transition, load = points.pop()
        entry_line = (f"// Delays in ns are cell_rise and cell_fall at input transition {transition!r} ns and load "
                      f"{load!r} {unit}, the second index_1 and index_2 point of every table")
        specify = [f"    {path}" for path, _ in paths]
    else:
        entry_line = ("// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each "
                      "table, whose input transition and load follow each path")
        specify = [f"    {path}  // {transition!r} ns, {load!r} {unit}" for path, (transition, load) in paths]

    lines = [f"// Written by {generator} from {library.name}; edit the generator, not this file",
             f"// Kit {kit}, corner {corner}",
             entry_line,
             "`timescale 1ns/1ps",
             "",
             f"module {cell.name} ({', '.join(inputs + [pin.name for pin in outputs])});",
             *(f"  input {name};" for name in inputs),
             *(f"  output {pin.name};" for pin in outputs),
             "",
             *assigns,
             "",
             "  specify",
             *specify,
             "  endspecify",
             "endmodule",
             ""]
    return "\n".join(lines)


def write_models(library_path: str | Path, kit: str, corner: str, out_folder: str | Path,
                 generator: str) -> list[Path]:
    """Writes out_folder/CELL.v for every cell of the library, after every model has been made."""
    library = read_library(library_path)
    texts = {cell.name: model_text(library, cell.name, kit, corner, generator) for cell in library.cells}

    folder = Path(out_folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = folder / f"{name}.v"
        path.write_text(text, encoding="utf-8")
        written.append(path)
    return written
