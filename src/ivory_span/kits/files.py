# Kit files under the PDK root

from dataclasses import dataclass
from pathlib import Path

from ..spice import models
from .table import PROCESSES, Kit, KitError, kit, pdk_root as default_root


@dataclass(frozen=True)
class KitFiles:
    name: str
    pdk_root: Path
    spice: Path
    lef: Path
    verilog: Path
    liberty_folder: Path

    @property
    def kit(self) -> Kit:
        return kit(self.name)

    def model_path(self) -> Path:
        return self.pdk_root / self.kit.model_file

    def section(self, process: str) -> str:
        if process not in PROCESSES:
            raise KitError(f"{self.name}: process {process!r} is not one of {', '.join(PROCESSES)}")
        section = self.kit.section_format.format(process=process)

        # Confirm the corner against the model file's own sections
        model = self.model_path()
        try:
            sections = models.lib_sections(str(model))
        except models.LoadError as error:
            raise KitError(f"{model}: cannot read kit file ({error})") from None
        if section.lower() not in sections:
            raise KitError(f"{model}: no .lib section {section!r} for process {process!r}")
        return section

    def model_lines(self, process: str) -> list[str]:
        section = self.section(process)
        if self.kit.spiceinit is None:
            return [f'.lib "{self.model_path()}" {section}']

        # Name the file bare so that ngspice finds it through the sourcepath of .spiceinit
        return [f".lib {self.model_path().name} {section}"]

    def spiceinit_text(self) -> str:
        if self.kit.spiceinit is None:
            return ""
        path = self.pdk_root / self.kit.spiceinit
        try:
            return path.read_text(errors="replace")
        except OSError as exc:
            raise KitError(f"{path}: cannot read kit file ({exc.strerror or exc})") from None

    def env(self) -> dict[str, str]:
        return {"PDK_ROOT": str(self.pdk_root), "PDK": self.kit.pdk}


def kit_files(name: str, root: str | Path | None = None) -> KitFiles:
    layout = kit(name)
    base = default_root(root)
    return KitFiles(name=name, pdk_root=base, spice=base / layout.spice, lef=base / layout.lef,
                    verilog=base / layout.verilog, liberty_folder=base / layout.liberty_folder)
