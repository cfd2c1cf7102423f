# Test net case index

import math
import re
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

PICO = 1e-12


class CaseError(ValueError):
    pass


@dataclass(frozen=True)
class Driver:
    pin: str
    ohms: Fraction
    train: tuple[str, ...]
    held_out: tuple[str, ...]

    @property
    def sinks(self) -> tuple[str, ...]:
        return self.train + self.held_out


@dataclass(frozen=True)
class Case:
    name: str
    kind: str                       # the case class
    spef: Path
    partition: Path
    netlist: Path
    design: str                     # the netlist's subcircuit
    time_scale: float               # the greatest Elmore delay from a source to a sink, s
    pins: tuple[str, ...]
    nets: tuple[str, ...]           # the coupled group
    drivers: tuple[Driver, ...]
    train_slews: tuple[float, ...]  # s
    held_out_slews: tuple[float, ...]

    @property
    def slews(self) -> tuple[float, ...]:
        return self.train_slews + self.held_out_slews

    def driver(self, pin: str) -> Driver:
        for driver in self.drivers:
            if driver.pin == pin:
                return driver
        raise CaseError(f"case {self.name}: no driver {pin}")


CASE_KEYS = {"name", "class", "spef", "partition", "netlist", "pins", "train_slews_ps", "held_out_slews_ps",
             "driver", "nets", "design", "time_scale_ps"}
# Written by the generator for the other tools and for you, and not read here
NOTED_KEYS = {"verilog", "nodes"}
DRIVER_KEYS = {"pin", "ohms", "train", "held_out"}


def names(where: str, value, key: str) -> tuple[str, ...]:
    if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
        raise CaseError(f"{where}: {key} must be a list of names")
    if len(set(value)) != len(value):
        raise CaseError(f"{where}: {key} names one twice")
    return tuple(value)


def slews(where: str, value, key: str) -> tuple[float, ...]:
    if not isinstance(value, list) or not value or not all(
            isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item) and item > 0
            for item in value):
        raise CaseError(f"{where}: {key} must be a list of positive numbers")
    return tuple(float(item) * PICO for item in value)


def read_driver(where: str, table, pins: tuple[str, ...]) -> Driver:
    if not isinstance(table, dict):
        raise CaseError(f"{where}: a driver must be a table")
    unknown = sorted(set(table) - DRIVER_KEYS)
    missing = sorted(DRIVER_KEYS - set(table))
    if unknown or missing:
        raise CaseError(f"{where}: unknown keys {unknown}, missing keys {missing}")
    pin = table["pin"]
    if pin not in pins:
        raise CaseError(f"{where}: driver {pin!r} is not one of the case's pins")
    ohms = table["ohms"]
    if isinstance(ohms, bool) or not isinstance(ohms, (int, float)) or not math.isfinite(ohms) or not ohms > 0:
        raise CaseError(f"{where}: ohms {ohms!r} must be a positive number")
    train = names(where, table["train"], "train")
    held_out = names(where, table["held_out"], "held_out")
    if not train and not held_out:
        raise CaseError(f"{where}: driver {pin} has no sink")
    for sink in train + held_out:
        if sink not in pins or sink == pin:
            raise CaseError(f"{where}: sink {sink} is not a sink pin of the case")
    if set(train) & set(held_out):
        raise CaseError(f"{where}: {sorted(set(train) & set(held_out))[0]} is both a training and a held-out sink")
    return Driver(pin, Fraction(str(ohms)), train, held_out)


def read_case(path: Path, index: int, table) -> Case:
    where = f"{path}: case {index + 1}"
    if isinstance(table, dict) and isinstance(table.get("name"), str) and table["name"]:
        where = f"{path}: case {table['name']}"
    if not isinstance(table, dict):
        raise CaseError(f"{where}: must be a table")
    unknown = sorted(set(table) - CASE_KEYS - NOTED_KEYS)
    missing = sorted(CASE_KEYS - set(table))
    if unknown or missing:
        raise CaseError(f"{where}: unknown keys {unknown}, missing keys {missing}")
    name = table["name"]
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_.]*", name):
        raise CaseError(f"{where}: name {name!r} must be letters, digits, _ and . after a letter")
    where = f"{path}: case {name}"
    files = {}
    for key in ("spef", "partition", "netlist"):
        file = path.parent / str(table[key])
        if not file.is_file():
            raise CaseError(f"{where}: {key} {file} does not exist")
        files[key] = file
    pins = names(where, table["pins"], "pins")
    nets = names(where, table["nets"], "nets")
    if not nets:
        raise CaseError(f"{where}: nets names no net")
    drivers = tuple(read_driver(f"{where}, driver {i + 1}", entry, pins)
                    for i, entry in enumerate(table["driver"] if isinstance(table["driver"], list) else [None]))
    if not any(driver.train for driver in drivers):
        raise CaseError(f"{where}: no driver has a training sink")
    train_slews = slews(where, table["train_slews_ps"], "train_slews_ps")
    held_out_slews = slews(where, table["held_out_slews_ps"], "held_out_slews_ps")
    if set(train_slews) & set(held_out_slews):
        raise CaseError(f"{where}: a slew is both a training and a held-out slew")
    design = table["design"]
    if not isinstance(design, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", design):
        raise CaseError(f"{where}: design {design!r} must be a plain name")
    (time_scale,) = slews(where, [table["time_scale_ps"]], "time_scale_ps")
    return Case(name, str(table["class"]), files["spef"], files["partition"], files["netlist"], design,
                time_scale, pins, nets, drivers, train_slews, held_out_slews)


def read(path: Path) -> list[Case]:
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CaseError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise CaseError(f"{path}: not UTF-8 text ({error.reason} at byte {error.start})") from None
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: {error}") from None
    unknown = sorted(set(data) - {"case", "broken"})
    if unknown:
        raise CaseError(f"{path}: unknown table {unknown[0]}")
    entries = data.get("case")
    if not isinstance(entries, list) or not entries:
        raise CaseError(f"{path}: no [[case]] table")
    found = [read_case(path, i, entry) for i, entry in enumerate(entries)]
    seen = set()
    for case in found:
        if case.name in seen:
            raise CaseError(f"{path}: case {case.name} is named twice")
        seen.add(case.name)
    return found
