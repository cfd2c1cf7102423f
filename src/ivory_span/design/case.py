# Design case file

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .yosys import DesignError

KEYS = {"top", "verilog", "spef", "partition", "netlist", "input_transitions_ps", "constants", "netlist_ports", "path"}
PATH_KEYS = {"from", "through", "to"}
FILES = ("verilog", "spef", "partition", "netlist")


@dataclass(frozen=True)
class TimedPath:
    start: str                       # primary input
    through: tuple[str, ...]         # instances in order
    end: str                         # primary output


@dataclass(frozen=True)
class DesignCase:
    top: str
    kit: str
    verilog: Path
    spef: Path
    partition: Path
    netlist: Path
    input_transitions: tuple[float, ...]     # s
    constants: dict[str, int]
    netlist_ports: tuple[str, ...]           # design pin on each port of the netlist's subcircuit
    paths: tuple[TimedPath, ...]


def text_list(path: Path, value, key: str) -> tuple[str, ...]:
    if not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value):
        raise DesignError(f"{path}: {key} must be a list of names, not {value!r}")
    return tuple(value)


def read_case(path: str | Path, kit: str) -> DesignCase:
    """The design of one kit: the files named with KIT in their path are that kit's."""
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except OSError as error:
        raise DesignError(f"{path}: cannot read the design file ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    unknown = sorted(set(document) - KEYS)
    if unknown:
        raise DesignError(f"{path}: unknown key {', '.join(unknown)}")
    missing = sorted(KEYS - {"path"} - set(document))
    if missing:
        raise DesignError(f"{path}: missing key {', '.join(missing)}")

    # files of the kit
    files = {}
    for key in FILES:
        value = document[key]
        if not isinstance(value, str) or "KIT" not in value:
            raise DesignError(f"{path}: {key} must be a path with KIT in it, not {value!r}")
        found = path.parent / value.replace("KIT", kit)
        if not found.is_file():
            raise DesignError(f"{path}: {key} of kit {kit}: no file {found}")
        files[key] = found

    # primary-input transitions and constants
    transitions = document["input_transitions_ps"]
    if (not isinstance(transitions, list) or not transitions
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                       for value in transitions)):
        raise DesignError(f"{path}: input_transitions_ps must be a list of positive numbers, not {transitions!r}")
    if len(set(transitions)) != len(transitions):
        raise DesignError(f"{path}: input_transitions_ps names a transition twice")
    constants = document["constants"]
    if not isinstance(constants, dict) or not all(type(value) is int and value in (0, 1)
                                                  for value in constants.values()):
        raise DesignError(f"{path}: constants must map a primary input to 0 or 1, not {constants!r}")

    # the netlist's ports
    ports = document["netlist_ports"]
    if not isinstance(ports, dict) or kit not in ports:
        raise DesignError(f"{path}: netlist_ports must name the pins of kit {kit}")
    netlist_ports = text_list(path, ports[kit], f"netlist_ports of {kit}")

    # paths
    paths = []
    for index, entry in enumerate(document.get("path", []), 1):
        where = f"{path}: path {index}"
        if not isinstance(entry, dict) or set(entry) != PATH_KEYS:
            raise DesignError(f"{where}: needs exactly the keys {', '.join(sorted(PATH_KEYS))}")
        for key in ("from", "to"):
            if not isinstance(entry[key], str) or not entry[key]:
                raise DesignError(f"{where}: {key} must be a port name, not {entry[key]!r}")
        paths.append(TimedPath(entry["from"], text_list(path, entry["through"], f"path {index} through"), entry["to"]))

    top = document["top"]
    if not isinstance(top, str) or not top:
        raise DesignError(f"{path}: top must be a module name, not {top!r}")
    return DesignCase(top, kit, files["verilog"], files["spef"], files["partition"], files["netlist"],
                      tuple(value * 1e-12 for value in transitions), dict(constants), netlist_ports, tuple(paths))
