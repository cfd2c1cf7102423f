"""Spec file reader tests"""

import tomllib
from pathlib import Path

import pytest

from ivory_span.kits.table import DEFAULT_PDK_ROOT, KITS, pdk_root
from ivory_span.spec import (
    Corner,
    Kit,
    Spec,
    SpecError,
    liberty_folder,
    read_cell_list,
    read_spec,
)
from ivory_span.spec import _Locator

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = pdk_root()

SPEC = """\
[[kit]]
name = "sky130hd"
cells = "cells/sky130hd.txt"

[[kit.corner]]
name = "tt_025C_1v80"
process = "tt"
temp = 25
supply = "nominal"
header = "sky130_fd_sc_hd__tt_025C_1v80.lib"

[[kit.corner]]
name = "ss_100C_1v60"
process = "ss"
temp = 100
supply = 1.5
header = "sky130_fd_sc_hd__ss_100C_1v60.lib"

[[kit]]
name = "ihp-sg13g2"
cells = "cells/ihp-sg13g2.txt"

[[kit.corner]]
name = "typ_1p20V_25C"
process = "tt"
temp = 25
supply = "nominal"
header = "sg13g2_stdcell_typ_1p20V_25C.lib"
"""

SKY130_CELLS = "# cells\nsky130_fd_sc_hd__inv_1\n\nsky130_fd_sc_hd__nand2_1  # two inputs\n"
IHP_CELLS = "sg13g2_inv_1\nsg13g2_nand2_1\n"


def edit(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def write_project(folder, text=SPEC, sky130_cells=SKY130_CELLS):
    (folder / "spec").mkdir(exist_ok=True)
    (folder / "cells").mkdir(exist_ok=True)
    (folder / "cells" / "sky130hd.txt").write_text(sky130_cells)
    (folder / "cells" / "ihp-sg13g2.txt").write_text(IHP_CELLS)
    path = folder / "spec" / "ivory.toml"
    path.write_text(text)
    return path


def expect_error(path, line, key, pdk_root=PDK_ROOT):
    with pytest.raises(SpecError) as caught:
        read_spec(path, pdk_root)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: {key}: "), message
    return message


# Committed spec

def test_committed_spec_reads():
    spec = read_spec(ROOT / "spec" / "ivory.toml")

    assert [kit.name for kit in spec.kits] == ["sky130hd", "ihp-sg13g2"]
    assert sum(len(kit.corners) for kit in spec.kits) == 9
    for kit in spec.kits:
        assert len(kit.cells) == 7
        for corner in kit.corners:
            assert corner.header.is_absolute() and corner.header.is_file()
            assert corner.header.parent == liberty_folder(kit.name, PDK_ROOT)


@pytest.mark.parametrize("kit_name", ["sky130hd", "ihp-sg13g2"])
def test_committed_spec_matches_signoff(kit_name):
    limits_path = ROOT / "signoff" / f"{kit_name}.limits.toml"
    limits = tomllib.loads(limits_path.read_text())
    kit = read_spec(ROOT / "spec" / "ivory.toml").kit(kit_name)

    assert limits["kit"] == kit_name
    assert list(kit.cells) == limits["library"]["cells"]
    assert [corner.name for corner in kit.corners] == [corner["name"] for corner in limits["corner"]]
    for corner, locked in zip(kit.corners, limits["corner"]):
        assert corner.process == locked["process"], corner.name
        assert corner.temp == locked["temp"], corner.name
        if corner.supply != "nominal":
            assert corner.supply == pytest.approx(locked["vdd"]), corner.name


# Good specs

def test_small_spec_reads(tmp_path, monkeypatch):
    path = write_project(tmp_path)
    monkeypatch.chdir("/")

    spec = read_spec(path, PDK_ROOT)

    assert spec.path == path
    sky130 = spec.kit("sky130hd")
    assert sky130.cells == ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")
    assert sky130.corner("tt_025C_1v80") == Corner(
        name="tt_025C_1v80",
        process="tt",
        temp=25.0,
        supply="nominal",
        header=PDK_ROOT.absolute() / KITS["sky130hd"].liberty_folder / "sky130_fd_sc_hd__tt_025C_1v80.lib",
    )
    assert sky130.corner("ss_100C_1v60").supply == 1.5
    assert spec.kit("ihp-sg13g2").cells == ("sg13g2_inv_1", "sg13g2_nand2_1")


@pytest.mark.parametrize("written, volts", [("1.2", 1.2), ("1", 1.0), ("0.0000001", 1e-7)])
def test_numeric_supply_is_accepted(tmp_path, written, volts):
    path = write_project(tmp_path, edit(SPEC, "supply = 1.5", f"supply = {written}"))

    supply = read_spec(path, PDK_ROOT).kit("sky130hd").corner("ss_100C_1v60").supply

    assert isinstance(supply, float)
    assert supply == volts


def test_temp_is_float(tmp_path):
    path = write_project(tmp_path, edit(SPEC, "temp = 100", "temp = -40.5"))

    assert read_spec(path, PDK_ROOT).kit("sky130hd").corner("ss_100C_1v60").temp == -40.5


def test_absent_kit_and_corner_raise_key_error(tmp_path):
    spec = read_spec(write_project(tmp_path), PDK_ROOT)

    with pytest.raises(KeyError, match="nokit"):
        spec.kit("nokit")
    with pytest.raises(KeyError, match="ff_n40C_1v95.*sky130hd"):
        spec.kit("sky130hd").corner("ff_n40C_1v95")


def test_liberty_folder():
    assert liberty_folder("sky130hd", Path("/pdk")) == Path("/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib")
    assert liberty_folder("ihp-sg13g2", Path("/pdk")) == Path("/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
    with pytest.raises(KeyError, match="nokit"):
        liberty_folder("nokit", Path("/pdk"))


# PDK root

def test_pdk_root_from_environment(tmp_path, monkeypatch):
    path = write_project(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))

    with pytest.raises(SpecError) as caught:
        read_spec(path)

    assert str(caught.value).startswith(f"{path}:2: name: kit 'sky130hd' is not on this machine")


def test_pdk_root_argument_overrides_environment(tmp_path, monkeypatch):
    path = write_project(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))

    assert isinstance(read_spec(path, PDK_ROOT), Spec)


def test_pdk_root_default(tmp_path, monkeypatch):
    path = write_project(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)

    kit = read_spec(path).kit("sky130hd")

    assert isinstance(kit, Kit)
    assert kit.corners[0].header.parent == Path(DEFAULT_PDK_ROOT) / KITS["sky130hd"].liberty_folder


def test_known_kit_missing_from_machine(tmp_path):
    path = write_project(tmp_path)
    folder = tmp_path / "pdk" / KITS["sky130hd"].liberty_folder
    folder.mkdir(parents=True)
    for header in ("sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"):
        (folder / header).write_text("")

    message = expect_error(path, 20, "name", tmp_path / "pdk")

    assert "ihp-sg13g2" in message


# Bad specs

def test_message_form(tmp_path, monkeypatch):
    write_project(tmp_path, edit(SPEC, "supply = 1.5", 'supply = "1v2"'))
    monkeypatch.chdir(tmp_path)

    with pytest.raises(SpecError) as caught:
        read_spec("spec/ivory.toml", PDK_ROOT)

    assert isinstance(caught.value, ValueError)
    assert str(caught.value) == (
        "spec/ivory.toml:16: supply: must be \"nominal\" or a positive number of volts, not '1v2'"
    )


@pytest.mark.parametrize(
    "old, new, line, key",
    [
        ('[[kit]]\nname = "sky130hd"', 'colour = "red"\n[[kit]]\nname = "sky130hd"', 1, "colour"),
        ('header = "sg13g2_stdcell_typ_1p20V_25C.lib"\n',
         'header = "sg13g2_stdcell_typ_1p20V_25C.lib"\n\n[extra]\nvalue = 1\n', 30, "extra"),
        ('cells = "cells/ihp-sg13g2.txt"', 'cells = "cells/ihp-sg13g2.txt"\nvendor = "ihp"', 22, "vendor"),
        ("supply = 1.5", "supply = 1.5\nload = 2", 17, "load"),
        ("supply = 1.5", "supply = 1.5\nwire.load = 2", 17, "wire"),
    ],
    ids=["top", "top-table", "kit", "corner", "dotted"],
)
def test_unknown_key(tmp_path, old, new, line, key):
    message = expect_error(write_project(tmp_path, edit(SPEC, old, new)), line, key)

    assert "unknown key" in message


def test_unknown_kit(tmp_path):
    path = write_project(tmp_path, edit(SPEC, 'name = "ihp-sg13g2"', 'name = "nokit"'))

    assert "unknown kit 'nokit'" in expect_error(path, 20, "name")


def test_kit_named_twice(tmp_path):
    path = write_project(tmp_path, edit(SPEC, 'name = "ihp-sg13g2"', 'name = "sky130hd"'))

    assert "named twice" in expect_error(path, 20, "name")


def test_corner_named_twice(tmp_path):
    path = write_project(tmp_path, edit(SPEC, 'name = "ss_100C_1v60"', 'name = "tt_025C_1v80"'))

    assert "named twice" in expect_error(path, 13, "name")


def test_corner_name_in_other_kit_is_allowed(tmp_path):
    path = write_project(tmp_path, edit(SPEC, 'name = "typ_1p20V_25C"', 'name = "tt_025C_1v80"'))

    assert read_spec(path, PDK_ROOT).kit("ihp-sg13g2").corners[0].name == "tt_025C_1v80"


@pytest.mark.parametrize(
    "header",
    ['"sky130_fd_sc_hd__ss_100C_9v99.lib"', '"../lib/sky130_fd_sc_hd__ss_100C_1v60.lib"', '""', "3"],
    ids=["absent", "path", "empty", "number"],
)
def test_bad_header(tmp_path, header):
    text = edit(SPEC, 'header = "sky130_fd_sc_hd__ss_100C_1v60.lib"', f"header = {header}")
    path = write_project(tmp_path, text)

    expect_error(path, 17, "header")


@pytest.mark.parametrize(
    "supply",
    [
        '"1v2"', "0", "0.0", "-1.2", "-0.0000001", "true", "nan", "inf", '"Nominal"', "[1.2]",
        pytest.param("1" + "0" * 400, id="huge"),
    ],
)
def test_bad_supply(tmp_path, supply):
    path = write_project(tmp_path, edit(SPEC, "supply = 1.5", f"supply = {supply}"))

    message = expect_error(path, 16, "supply")

    assert 'must be "nominal" or a positive number of volts' in message


@pytest.mark.parametrize("temp", ['"hot"', "true", "nan", "-inf", "[25]"])
def test_bad_temp(tmp_path, temp):
    path = write_project(tmp_path, edit(SPEC, "temp = 100", f"temp = {temp}"))

    expect_error(path, 15, "temp")


@pytest.mark.parametrize("process", ['"sf"', '"TT"', "1"])
def test_bad_process(tmp_path, process):
    path = write_project(tmp_path, edit(SPEC, 'process = "ss"', f"process = {process}"))

    expect_error(path, 14, "process")


@pytest.mark.parametrize(
    "old, line, key",
    [
        ('process = "ss"\n', 12, "process"),
        ('header = "sky130_fd_sc_hd__ss_100C_1v60.lib"\n', 12, "header"),
        ('cells = "cells/ihp-sg13g2.txt"\n', 19, "cells"),
        (SPEC[SPEC.index("[[kit.corner]]\nname = \"typ"):], 19, "corner"),
        (SPEC, 1, "kit"),
    ],
    ids=["process", "header", "cells", "corner", "kit"],
)
def test_missing_key(tmp_path, old, line, key):
    message = expect_error(write_project(tmp_path, edit(SPEC, old, "")), line, key)

    assert "missing" in message


def test_kit_as_plain_table(tmp_path):
    path = write_project(tmp_path, "[kit]\nname = \"sky130hd\"\n")

    expect_error(path, 1, "kit")


@pytest.mark.parametrize(
    "old, new, line",
    [
        ("temp = 100", "temp = 100 C", 15),
        ('name = "typ_1p20V_25C"', 'name = "typ_1p20V_25C', 24),
        ("[[kit.corner]]\nname = \"ss", "[[kit.corner]\nname = \"ss", 12),
    ],
    ids=["value", "string", "header"],
)
def test_toml_syntax_error(tmp_path, old, new, line):
    expect_error(write_project(tmp_path, edit(SPEC, old, new)), line, "toml")


def test_unreadable_spec(tmp_path):
    with pytest.raises(SpecError, match="cannot read the spec"):
        read_spec(tmp_path / "spec" / "absent.toml", PDK_ROOT)

    path = write_project(tmp_path)
    path.write_bytes(b"\xff\xfe[[kit]]\n")
    with pytest.raises(SpecError, match="cannot read the spec"):
        read_spec(path, PDK_ROOT)


def test_multiline_string_hides_its_lines(tmp_path):
    text = edit(SPEC, 'name = "ss_100C_1v60"', 'name = """ss_100C_1v60\n[[kit]]\nsupply = 1"""')
    text = edit(text, "supply = 1.5", 'supply = "1v2"')

    expect_error(write_project(tmp_path, text), 18, "supply")


def test_multiline_array_hides_its_lines():
    text = edit(SPEC, "supply = 1.5", 'supply = [\n  "header = 1",\n  [1.2],\n  { load = 2 },\n]')
    locator = _Locator(text)

    assert locator.line("supply", 0, 1) == 16
    assert locator.line("header", 0, 1) == 21
    assert locator.line("name", 1) == 24


# Cell lists

def test_missing_cell_list(tmp_path):
    path = write_project(tmp_path, edit(SPEC, "cells/ihp-sg13g2.txt", "cells/none.txt"))

    assert "none.txt" in expect_error(path, 21, "cells")


def test_cell_listed_twice(tmp_path):
    cells = "sky130_fd_sc_hd__inv_1\n# spare\nsky130_fd_sc_hd__nand2_1\nsky130_fd_sc_hd__inv_1 # again\n"
    path = write_project(tmp_path, sky130_cells=cells)
    list_path = tmp_path / "cells" / "sky130hd.txt"

    with pytest.raises(SpecError) as caught:
        read_spec(path, PDK_ROOT)

    assert str(caught.value) == f"{list_path}:4: sky130_fd_sc_hd__inv_1: listed twice, first on line 1"


@pytest.mark.parametrize(
    "text", ["", "\n\n", "# none yet\n  # still none\n"], ids=["empty", "blank", "comments"]
)
def test_empty_cell_list(tmp_path, text):
    path = tmp_path / "cells.txt"
    path.write_text(text)

    with pytest.raises(SpecError, match=f"{path}:1: cells: the list holds no cell name"):
        read_cell_list(path)


def test_garbled_cell_line(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("sg13g2_inv_1\nsg13g2_buf_8 sg13g2_nand2_1\n")

    with pytest.raises(SpecError, match=f"{path}:2: sg13g2_buf_8 sg13g2_nand2_1: not a single cell name"):
        read_cell_list(path)


def test_unreadable_cell_list(tmp_path):
    with pytest.raises(SpecError, match="cannot read the cell list"):
        read_cell_list(tmp_path / "absent.txt")


def test_cell_list_reads_in_order(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("  sg13g2_nand2_1  \n\n# inverters\nsg13g2_inv_1#smallest\n")

    assert read_cell_list(path) == ("sg13g2_nand2_1", "sg13g2_inv_1")
