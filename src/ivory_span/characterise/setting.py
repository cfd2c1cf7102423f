# Kit, corner and supply of a characterisation

from dataclasses import dataclass

from .. import kits
from ..liberty.header import Header, read_header
from ..spec import Corner, Kit
from ..spice.cache import Job
from ..spice.deck import number


@dataclass(frozen=True)
class Setting:
    files: kits.KitFiles
    corner_name: str
    process: str
    temp: float
    vdd: float
    header: Header

    def label(self, cell: str, arc: str = "") -> str:
        return f"{self.files.name} {self.corner_name} {cell}{' ' + arc if arc else ''}"

    def job(self, deck: str, label: str, analyses: int = 1) -> Job:
        return Job(deck, self.files.spiceinit_text(), tuple(sorted(self.files.env().items())), label, analyses)


def setting_of(kit: Kit, corner: Corner) -> Setting:
    """The corner's supply is the header's nom_voltage unless the spec states one."""
    header = read_header(corner.header)
    vdd = header.nom_voltage if corner.supply == "nominal" else float(corner.supply)
    return Setting(kits.kit_files(kit.name), corner.name, corner.process, corner.temp, vdd, header)


def deck_head(setting: Setting, cell: kits.CellFacts) -> dict[str, str]:
    supplies = [f"v{pin} {pin} 0 {number(kits.supply_of(cell.kit, pin, setting.vdd))}"
                for pin in kits.PG_PINS[cell.kit]]
    return {
        "cell": cell.name,
        "corner": setting.corner_name,
        "models": "\n".join(setting.files.model_lines(setting.process)),
        "netlist": str(setting.files.spice),
        "temp": number(setting.temp),
        "vdd": number(setting.vdd),
        "supplies": "\n".join(supplies),
        "connections": " ".join(cell.pins),
    }
