"""Kit facts and readers"""

from pathlib import Path

import pytest

from ivory_span import kits
from ivory_span.kits import KitError

SKY = "sky130hd"
IHP = "ihp-sg13g2"


@pytest.fixture(scope="module")
def sky():
    return kits.kit_files(SKY)


@pytest.fixture(scope="module")
def ihp():
    return kits.kit_files(IHP)


def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        kits.kit_files("nokit")
    with pytest.raises(ValueError, match="nokit"):
        kits.supply_of("nokit", "VDD", 1.2)
    with pytest.raises(ValueError, match="nokit"):
        kits.signal_pins("nokit", "sg13g2_inv_1")


def test_pdk_root_order(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "from_env"))
    assert kits.kit_files(IHP, tmp_path / "given").pdk_root == tmp_path / "given"
    assert kits.kit_files(IHP).pdk_root == tmp_path / "from_env"

    monkeypatch.delenv("PDK_ROOT")
    files = kits.kit_files(SKY)
    assert files.pdk_root == Path("/opt/pdk")
    assert files.spice == Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def test_kit_paths_exist(sky, ihp):
    for files in (sky, ihp):
        print(f"checking the files of {files.name} under {files.pdk_root}")
        for path in (files.spice, files.lef, files.verilog):
            assert path.is_file(), path
        assert files.liberty_folder.is_dir()


def test_pg_pins_in_kit_order():
    assert list(kits.PG_PINS[SKY].items()) == [
        ("VPWR", "primary_power"),
        ("VGND", "primary_ground"),
        ("VPB", "nwell"),
        ("VNB", "pwell"),
    ]
    assert list(kits.PG_PINS[IHP].items()) == [("VDD", "primary_power"), ("VSS", "primary_ground")]


def test_supply_of():
    assert kits.supply_of(SKY, "VPWR", 1.8) == 1.8
    assert kits.supply_of(SKY, "VPB", 1.6) == 1.6
    assert kits.supply_of(SKY, "VGND", 1.8) == 0.0
    assert kits.supply_of(SKY, "VNB", 1.8) == 0.0
    assert kits.supply_of(IHP, "VDD", 1.2) == 1.2
    assert kits.supply_of(IHP, "VSS", 1.2) == 0.0
    with pytest.raises(KitError, match="VDD"):
        kits.supply_of(SKY, "VDD", 1.8)
    with pytest.raises(KitError, match="A"):
        kits.supply_of(IHP, "A", 1.2)


def test_sky130_models(sky):
    model = sky.pdk_root / "sky130A/libs.tech/combined/sky130.lib.spice"
    for process in ("tt", "ss", "ff"):
        assert sky.model_lines(process) == [f'.lib "{model}" {process}']
    assert sky.spiceinit_text() == ""
    assert sky.env() == {"PDK_ROOT": str(sky.pdk_root), "PDK": "sky130A"}


def test_ihp_models(ihp):
    ngspice = ihp.pdk_root / "ihp-sg13g2/libs.tech/ngspice"
    assert ihp.model_lines("tt") == [".lib cornerMOSlv.lib mos_tt"]
    assert ihp.model_lines("ss") == [".lib cornerMOSlv.lib mos_ss"]
    assert ihp.model_lines("ff") == [".lib cornerMOSlv.lib mos_ff"]
    assert ihp.spiceinit_text() == (ngspice / ".spiceinit").read_text()
    assert ihp.env() == {"PDK_ROOT": str(ihp.pdk_root), "PDK": "ihp-sg13g2"}


def test_unknown_process_fails(sky, ihp):
    for files in (sky, ihp):
        with pytest.raises(KitError, match="sf_corner"):
            files.model_lines("sf_corner")
        with pytest.raises(KitError, match="xx"):
            files.section("xx")


def test_missing_kit_files_fail(tmp_path):
    for kit in (SKY, IHP):
        files = kits.kit_files(kit, tmp_path)
        with pytest.raises(KitError, match="cannot read"):
            files.model_lines("tt")
        with pytest.raises(KitError, match="cannot read"):
            kits.subckt_pins(files.spice, "any_cell")
        with pytest.raises(KitError, match="cannot read"):
            kits.lef_area(files.lef, "any_cell")
        with pytest.raises(KitError, match="cannot read"):
            kits.pin_directions(files.verilog, "any_cell")
    with pytest.raises(KitError, match="cannot read"):
        kits.kit_files(IHP, tmp_path).spiceinit_text()


def test_subckt_pins(sky, ihp):
    assert kits.subckt_pins(sky.spice, "sky130_fd_sc_hd__nand2_1") == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert kits.subckt_pins(ihp.spice, "sg13g2_nand2_1") == ["Y", "A", "B", "VDD", "VSS"]

    # Follow a '+' continuation line
    assert kits.subckt_pins(sky.spice, "sky130_fd_sc_hd__sdfbbn_1")[-4:] == ["VPB", "VPWR", "Q", "Q_N"]


def test_subckt_pins_absent_cell_fails(sky, ihp):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__absent_1"):
        kits.subckt_pins(sky.spice, "sky130_fd_sc_hd__absent_1")
    with pytest.raises(KitError, match="sg13g2_absent_1"):
        kits.subckt_pins(ihp.spice, "sg13g2_absent_1")


def test_subckt_pins_small_netlist(tmp_path):
    spice = tmp_path / "small.spice"
    spice.write_text(
        "* small netlist\n"
        ".SUBCKT cell_a A B\n"
        "* a comment between continuation lines\n"
        "+ Y VDD VSS params: w=1\n"
        ".ends\n"
    )
    assert kits.subckt_pins(spice, "cell_a") == ["A", "B", "Y", "VDD", "VSS"]


def test_lef_area(sky, ihp):
    assert kits.lef_area(sky.lef, "sky130_fd_sc_hd__inv_1") == pytest.approx(1.38 * 2.72, abs=1e-9)
    assert kits.lef_area(sky.lef, "sky130_fd_sc_hd__inv_1") == pytest.approx(3.7536, abs=1e-9)
    assert kits.lef_area(ihp.lef, "sg13g2_inv_1") == pytest.approx(1.44 * 3.78, abs=1e-9)
    with pytest.raises(KitError, match="sky130_fd_sc_hd__absent_1"):
        kits.lef_area(sky.lef, "sky130_fd_sc_hd__absent_1")
    with pytest.raises(KitError, match="sg13g2_absent_1"):
        kits.lef_area(ihp.lef, "sg13g2_absent_1")


@pytest.mark.parametrize(
    "size, area",
    [
        ("SIZE 0.001 BY 2.72 ;", 0.001 * 2.72),
        ("SIZE 0 BY 2.72 ;", None),
        ("SIZE 1.38 BY -0.001 ;", None),
        ("SIZE 1.3x8 BY 2.72 ;", None),
        ("", None),
    ],
)
def test_lef_area_limits(tmp_path, size, area):
    lef = tmp_path / "small.lef"
    lef.write_text(f"MACRO cell_a\n  CLASS CORE ;\n  {size}\nEND cell_a\nEND LIBRARY\n")
    if area is None:
        with pytest.raises(KitError, match="cell_a"):
            kits.lef_area(lef, "cell_a")
    else:
        assert kits.lef_area(lef, "cell_a") == pytest.approx(area, abs=1e-12)


def test_pin_directions_skip_power_pins(sky, ihp):
    expected = {"Y": "output", "A": "input", "B": "input"}
    assert kits.pin_directions(sky.verilog, "sky130_fd_sc_hd__nand2_1") == expected
    assert kits.pin_directions(ihp.verilog, "sg13g2_nand2_1") == expected
    with pytest.raises(KitError, match="sky130_fd_sc_hd__absent_1"):
        kits.pin_directions(sky.verilog, "sky130_fd_sc_hd__absent_1")
    with pytest.raises(KitError, match="sg13g2_absent_1"):
        kits.pin_directions(ihp.verilog, "sg13g2_absent_1")


def test_pin_directions_small_verilog(tmp_path):
    verilog = tmp_path / "small.v"
    verilog.write_text(
        "`ifdef USE_POWER_PINS\n"
        "module cell_a (input A, output Y, inout VDD);\nendmodule\n"
        "`else\n"
        "module cell_a (\n"
        "    input wire A, // first input\n"
        "    input B,\n"
        "    output Y\n"
        "`ifdef USE_POWER_PINS\n"
        "    , inout VDD, inout VSS\n"
        "`endif\n"
        ");\nendmodule\n"
        "`endif\n"
        "module cell_b (Z, C, D);\n  output Z;\n  input C,\n   D;\n  inout [1:0] E;\nendmodule\n"
        "module cell_c (Z, C);\n  output Z;\nendmodule\n"
    )
    assert kits.pin_directions(verilog, "cell_a") == {"A": "input", "B": "input", "Y": "output"}
    assert kits.pin_directions(verilog, "cell_b") == {"Z": "output", "C": "input", "D": "input"}
    with pytest.raises(KitError, match="port C"):
        kits.pin_directions(verilog, "cell_c")


def test_pin_directions_unbalanced_ifdef_fails(tmp_path):
    verilog = tmp_path / "unbalanced.v"
    verilog.write_text("`ifdef USE_POWER_PINS\nmodule cell_a (A);\n  input A;\nendmodule\n")
    with pytest.raises(KitError, match="ifdef"):
        kits.pin_directions(verilog, "cell_a")


@pytest.mark.parametrize(
    "kit, cell, inputs, outputs",
    [
        (SKY, "sky130_fd_sc_hd__xor2_1", ["A", "B"], ["X"]),
        (SKY, "sky130_fd_sc_hd__xnor2_1", ["A", "B"], ["Y"]),
        (SKY, "sky130_fd_sc_hd__mux2_1", ["A0", "A1", "S"], ["X"]),
        (SKY, "sky130_fd_sc_hd__mux4_1", ["A0", "A1", "A2", "A3", "S0", "S1"], ["X"]),
        (IHP, "sg13g2_xor2_1", ["A", "B"], ["X"]),
        (IHP, "sg13g2_xnor2_1", ["A", "B"], ["Y"]),
        (IHP, "sg13g2_mux2_1", ["A0", "A1", "S"], ["X"]),
        (IHP, "sg13g2_mux4_1", ["A0", "A1", "A2", "A3", "S0", "S1"], ["X"]),
    ],
)
def test_signal_pins(kit, cell, inputs, outputs):
    print(f"signal pins of {cell}")
    assert kits.signal_pins(kit, cell) == (inputs, outputs)


def test_signal_pins_refuse_unclear_pins():
    with pytest.raises(KitError, match="SH is inout"):
        kits.signal_pins(IHP, "sg13g2_sighold")
    with pytest.raises(KitError, match="KAPWR"):
        kits.signal_pins(SKY, "sky130_fd_sc_hd__lpflow_clkbufkapwr_1")
    with pytest.raises(KitError, match="sky130_fd_sc_hd__absent_1"):
        kits.signal_pins(SKY, "sky130_fd_sc_hd__absent_1")


def test_readers_are_cached(sky):
    kits.subckt_pins(sky.spice, "sky130_fd_sc_hd__inv_1")
    hits = kits.netlist.subckt_table.cache_info().hits
    kits.subckt_pins(sky.spice, "sky130_fd_sc_hd__inv_2")
    assert kits.netlist.subckt_table.cache_info().hits == hits + 1
