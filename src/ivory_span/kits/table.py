# Kit table

import os
from dataclasses import dataclass
from pathlib import Path

DEFAULT_PDK_ROOT = "/opt/pdk"
PROCESSES = ("tt", "ss", "ff")

SUPPLIED_TYPES = ("primary_power", "nwell")
GROUNDED_TYPES = ("primary_ground", "pwell")


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    """Where a kit keeps its files under the PDK root, and its power pins."""
    name: str
    pdk: str
    spice: str
    lef: str
    verilog: str
    liberty_folder: str
    model_file: str
    section_format: str
    spiceinit: str | None
    pg_pins: dict[str, str]


KITS: dict[str, Kit] = {
    "sky130hd": Kit(
        name="sky130hd",
        pdk="sky130A",
        spice="sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        lef="sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        verilog="sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v",
        liberty_folder="sky130A/libs.ref/sky130_fd_sc_hd/lib",
        model_file="sky130A/libs.tech/combined/sky130.lib.spice",
        section_format="{process}",
        spiceinit=None,
        pg_pins={"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"},
    ),
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        pdk="ihp-sg13g2",
        spice="ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        lef="ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        verilog="ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
        liberty_folder="ihp-sg13g2/libs.ref/sg13g2_stdcell/lib",
        model_file="ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        section_format="mos_{process}",
        spiceinit="ihp-sg13g2/libs.tech/ngspice/.spiceinit",
        pg_pins={"VDD": "primary_power", "VSS": "primary_ground"},
    ),
}

NAMES = tuple(KITS)
PG_PINS: dict[str, dict[str, str]] = {name: kit.pg_pins for name, kit in KITS.items()}
ALL_PG_NAMES = frozenset(pin for kit in KITS.values() for pin in kit.pg_pins)


def kit(name: str) -> Kit:
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}, expected one of {', '.join(KITS)}")
    return KITS[name]


def pdk_root(given: str | Path | None = None) -> Path:
    """The argument, else $PDK_ROOT, else the default."""
    if given is None:
        given = os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    return Path(given).expanduser().absolute()


def supply_of(kit_name: str, pin: str, vdd: float) -> float:
    pg_type = kit(kit_name).pg_pins.get(pin)
    if pg_type in SUPPLIED_TYPES:
        return float(vdd)
    if pg_type in GROUNDED_TYPES:
        return 0.0
    raise KitError(f"{kit_name}: {pin} is not a power or ground pin")


def primary_pins(kit_name: str) -> tuple[str, str]:
    types = {pg_type: pin for pin, pg_type in kit(kit_name).pg_pins.items()}
    return types["primary_power"], types["primary_ground"]
