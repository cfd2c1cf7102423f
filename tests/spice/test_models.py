# Model files, .lib sections and .spiceinit

from pathlib import Path

import pytest

from ivory_span import kits
from ivory_span.spice import models, ngspice
from ivory_span.spice.models import LoadError


def test_variables_must_be_known(tmp_path):
    with pytest.raises(LoadError, match="OTHER"):
        models.expand("$OTHER/psp103.osdi", {"PDK_ROOT": "/opt/pdk"}, str(tmp_path / ".spiceinit"))
    assert models.expand("'${PDK_ROOT}/$PDK/x'", {"PDK_ROOT": "/r", "PDK": "k"}, "deck") == "/r/k/x"


def test_ihp_loads_the_corner_file_and_every_osdi_library():
    files = kits.kit_files("ihp-sg13g2")
    ngspice_folder = files.pdk_root / "ihp-sg13g2/libs.tech/ngspice"
    deck = "\n".join(files.model_lines("tt"))
    loaded = models.loaded_files(deck, files.spiceinit_text(), ngspice.environment(files.env()), Path("/"))
    print(f"ihp-sg13g2 at tt loads {len(loaded)} files")
    assert ngspice_folder / "models" / "cornerMOSlv.lib" in loaded
    osdi = sorted(path.name for path in loaded if path.suffix == ".osdi")
    assert osdi == ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
    assert all(path.is_absolute() and path.is_file() for path in loaded)


def test_sky130_loads_only_the_section_asked_for():
    files = kits.kit_files("sky130hd")
    variables = ngspice.environment(files.env())
    typical = models.loaded_files("\n".join(files.model_lines("tt")), "", variables, Path("/"))
    slow = models.loaded_files("\n".join(files.model_lines("ss")), "", variables, Path("/"))
    print(f"sky130 loads {len(typical)} files at tt and {len(slow)} at ss")
    assert files.model_path() in typical and files.model_path() in slow
    assert set(typical) != set(slow)


def test_a_missing_osdi_library_fails(tmp_path):
    spiceinit = "osdi '$PDK_ROOT/absent.osdi'\n"
    with pytest.raises(LoadError, match="absent.osdi"):
        models.loaded_files("* empty deck\n", spiceinit, {"PDK_ROOT": str(tmp_path)}, tmp_path)


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(LoadError, match="deck loads absent.sp"):
        models.loaded_files('.include "absent.sp"\n', "", {}, tmp_path)


def test_sections_are_read_from_the_file(tmp_path):
    path = tmp_path / "corners.lib"
    path.write_text(".lib tt\n.include typical.sp\n.endl\n.LIB SS\n.include slow.sp\n.endl SS\n")
    (tmp_path / "typical.sp").write_text("* typical\n")
    (tmp_path / "slow.sp").write_text("* slow\n")
    assert models.lib_sections(str(path)) == {"tt", "ss"}
    loaded = models.loaded_files(f".lib {path} ss\n", "", {}, tmp_path)
    assert loaded == [path.resolve(), (tmp_path / "slow.sp").resolve()]
