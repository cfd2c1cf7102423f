# Liberty library of one kit and corner

from .. import kits
from ..liberty import model
from ..liberty.header import Header


def library_name(kit: str, corner: str) -> str:
    return f"ivory_{kit.replace('-', '_')}_{corner}"


def library_group(header: Header, kit: str, corner: str, temp: float, vdd: float) -> model.Library:
    """The header of the kit's shipped Liberty, at the corner's temperature and supply."""
    process = header.nom_process
    return model.Library(
        name=library_name(kit, corner),
        time_unit=header.time_unit,
        voltage_unit=header.voltage_unit,
        current_unit=header.current_unit,
        leakage_power_unit=header.leakage_power_unit,
        pulling_resistance_unit=header.pulling_resistance_unit,
        capacitive_load_unit=header.capacitive_load_unit,
        thresholds={name: getattr(header, name) for name in model.THRESHOLDS},
        slew_derate_from_library=header.slew_derate_from_library,
        nom_process=process,
        nom_temperature=temp,
        nom_voltage=vdd,
        operating_conditions=model.OperatingConditions(corner, process, temp, vdd),
        voltage_map=[(pin, kits.supply_of(kit, pin, vdd)) for pin in kits.PG_PINS[kit]])
