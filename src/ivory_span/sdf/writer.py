# SDF writer

import math
import re
from importlib import metadata

from .model import Annotation, Delay, Instance, Iopath

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?")


class SdfError(ValueError):
    pass


def delay_value(value: float, where: str) -> str:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise SdfError(f"{where}: {value!r} is not a delay (a finite number of ns, at least 0)")
    return f"{value:.4f}"


def triple(value: float, where: str) -> str:
    text = delay_value(value, where)
    return f"({text}:{text}:{text})"


def delays(delay: Delay, where: str) -> str:
    if not isinstance(delay, Delay):
        raise SdfError(f"{where}: {delay!r} is not a Delay")
    return f"{triple(delay.rise, where + ' rise')} {triple(delay.fall, where + ' fall')}"


def condition_triple(value: float, where: str) -> str:
    """A voltage or temperature, which may be negative."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SdfError(f"{where}: {value!r} is not a number")

    # Keep the decimal point, because Icarus 13 reads a negative whole number (-40) as 1.8e19
    text = f"{value:.4f}"
    return f"{text}:{text}:{text}"


def name(text: str, where: str) -> str:
    if not isinstance(text, str) or not NAME.fullmatch(text):
        raise SdfError(f"{where}: {text!r} is not a plain SDF name (letters, digits, _ and a bit index)")
    return text


def string(text: str, where: str) -> str:
    if not isinstance(text, str) or not text or any(character in text for character in '"\\\n\r'):
        raise SdfError(f"{where}: {text!r} is empty or holds a quote, backslash or line break")
    return text


def pin_path(text: str, where: str) -> str:
    """An INTERCONNECT end, INSTANCE/PIN or a top port."""
    parts = text.split("/") if isinstance(text, str) else [text]
    if len(parts) > 2:
        raise SdfError(f"{where}: {text!r} is neither INSTANCE/PIN nor a port")
    for part in parts:
        name(part, where)
    return text


def enclosed(condition: str) -> bool:
    """True when the outer parentheses hold the whole expression."""
    if not condition.startswith("("):
        return False
    depth = 0
    for position, character in enumerate(condition):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0:
            return position == len(condition) - 1
    return False


def condition_text(condition: str, where: str) -> str:
    condition = string(condition, where).strip()
    depth = 0
    for character in condition:
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth < 0:
            break
    if depth != 0:
        raise SdfError(f"{where}: COND {condition!r} has unbalanced parentheses")
    return condition if enclosed(condition) else f"({condition})"


def ordered_iopaths(instance: Instance, where: str) -> list[Iopath]:
    """The default IOPATH of every input and output pair, then its COND entries, pairs in order of
    first appearance."""
    pairs: dict[tuple[str, str], dict[str, Iopath]] = {}
    for iopath in instance.iopaths:
        pair = (name(iopath.input, f"{where} IOPATH input"), name(iopath.output, f"{where} IOPATH output"))
        label = f"{where} IOPATH {pair[0]} {pair[1]}"
        if not isinstance(iopath.cond, str):
            raise SdfError(f"{label}: COND {iopath.cond!r} is not a string")
        entries = pairs.setdefault(pair, {})
        if iopath.cond in entries:
            kind = f"COND {iopath.cond}" if iopath.cond else "default"
            raise SdfError(f"{label}: the {kind} entry is given twice")
        if iopath.cond:
            condition_text(iopath.cond, label)
        delays(iopath.delay, f"{label} {iopath.cond}".rstrip())
        entries[iopath.cond] = iopath

    # Require a default entry for every pair, because the file without COND keeps only the
    # defaults, and OpenSTA leaves the Liberty default arc unannotated without one.
    ordered = []
    for (start, end), entries in pairs.items():
        if "" not in entries:
            raise SdfError(f"{where} IOPATH {start} {end}: COND entries come without a default entry")
        ordered.append(entries.pop(""))
        ordered.extend(entries.values())
    return ordered


def iopath_line(iopath: Iopath, where: str) -> str:
    line = f"(IOPATH {iopath.input} {iopath.output} {delays(iopath.delay, where)})"
    if iopath.cond:
        line = f"(COND {condition_text(iopath.cond, where)} {line})"
    return line


def delay_block(lines: list[str], indent: str) -> list[str]:
    return ([f"{indent}(DELAY", f"{indent}  (ABSOLUTE"] + [f"{indent}    {line}" for line in lines]
            + [f"{indent}  )", f"{indent})"])


def cell_block(celltype: str, instance: str, lines: list[str]) -> list[str]:
    return (["  (CELL", f'    (CELLTYPE "{celltype}")', f"    (INSTANCE {instance})"]
            + delay_block(lines, "    ") + ["  )"])


def sdf_text(annotation: Annotation, cond: bool = True, generator: str = "ivory-span sdf") -> str:
    """SDF 3.0 of one design at one kit, corner and primary-input transition, in ns. With cond
    False every COND entry is left out, for simulators that drop them."""
    design = name(annotation.design, "design")
    generator = string(generator, "generator")
    kit = string(annotation.kit, "kit")
    corner = string(annotation.corner, "corner")
    library = string(annotation.library, "library")
    process = string(annotation.process, "process")
    transition = delay_value(annotation.input_transition, "primary-input transition")

    # Name the kit, corner and input slew in comment lines, which OpenSTA 3.1.0 and Icarus 13 both skip
    lines = [f"// Generated by {generator}. Do not edit.",
             f"// Kit {kit}, corner {corner}, library {library}, primary-input transition {transition} ns.",
             "(DELAYFILE",
             '  (SDFVERSION "3.0")',
             f'  (DESIGN "{design}")',
             '  (VENDOR "ivory-span")',
             f'  (PROGRAM "{generator}")',
             f'  (VERSION "{metadata.version("ivory-span")}")',
             "  (DIVIDER /)",
             f"  (VOLTAGE {condition_triple(annotation.voltage, 'voltage')})",
             f'  (PROCESS "{process}")',
             f"  (TEMPERATURE {condition_triple(annotation.temperature, 'temperature')})",
             "  (TIMESCALE 1ns)"]

    # Write every wire delay under the design's own cell
    seen = set()
    wires = []
    for interconnect in annotation.interconnects:
        where = f"INTERCONNECT {interconnect.driver} {interconnect.sink}"
        ends = (pin_path(interconnect.driver, where), pin_path(interconnect.sink, where))
        if ends in seen:
            raise SdfError(f"{where}: given twice")
        seen.add(ends)
        wires.append(f"(INTERCONNECT {ends[0]} {ends[1]} {delays(interconnect.delay, where)})")
    if wires:
        lines += cell_block(design, "", wires)

    # Write the cell delays of every instance
    names = set()
    for instance in annotation.instances:
        if not instance.name:
            raise SdfError(f"instance of cell {instance.cell!r}: the instance name is empty")
        where = f"instance {name(instance.name, 'instance')}"
        if instance.name in names:
            raise SdfError(f"{where}: given twice")
        names.add(instance.name)
        celltype = name(instance.cell, f"{where} cell")
        iopaths = ordered_iopaths(instance, where)
        if not iopaths:
            raise SdfError(f"{where}: holds no IOPATH")
        kept = [iopath for iopath in iopaths if cond or not iopath.cond]
        lines += cell_block(celltype, instance.name, [iopath_line(iopath, where) for iopath in kept])

    lines.append(")")
    return "\n".join(lines) + "\n"
