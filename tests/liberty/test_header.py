"""Shipped Liberty header reader"""

from pathlib import Path

import pytest

from ivory_span import kits
from ivory_span.liberty.header import HeaderError, TableGrid, read_grids, read_header

CASES = Path(__file__).parents[1] / "cases" / "header"


@pytest.fixture(scope="module")
def sky_lib():
    return kits.kit_files("sky130hd").liberty_folder / "sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def ihp_lib():
    return kits.kit_files("ihp-sg13g2").liberty_folder / "sg13g2_stdcell_typ_1p20V_25C.lib"


def _variant(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


def _check_nominal(header, current_unit, leakage_power_unit, nom_voltage):
    assert header.time_unit == "1ns"
    assert header.voltage_unit == "1V"
    assert header.current_unit == current_unit
    assert header.leakage_power_unit == leakage_power_unit
    assert header.pulling_resistance_unit == "1kohm"
    assert header.capacitive_load_unit == (1.0, "pf")
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"output_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20.0
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.nom_voltage == nom_voltage
    assert header.nom_temperature == 25.0
    assert header.nom_process == 1.0


def test_sky130_header(sky_lib):
    print(f"reading the header of {sky_lib.name}")
    header = read_header(sky_lib)
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    _check_nominal(header, "1mA", "1nW", 1.8)
    assert header.watts(1.0) == pytest.approx(1e-9)
    assert header.amps(1.0) == pytest.approx(1e-3)


def test_ihp_header(ihp_lib):
    print(f"reading the header of {ihp_lib.name}")
    header = read_header(ihp_lib)
    assert header.library == "sg13g2_stdcell_typ_1p20V_25C"
    _check_nominal(header, "1uA", "1pW", 1.2)
    assert header.watts(1.0) == pytest.approx(1e-12)
    assert header.amps(1.0) == pytest.approx(1e-6)


def test_header_is_cached(ihp_lib):
    assert read_header(ihp_lib) is read_header(str(ihp_lib))


def test_unit_conversions(sky_lib):
    header = read_header(sky_lib)
    assert header.seconds(0.5) == pytest.approx(0.5e-9)
    assert header.farads(0.002) == pytest.approx(2e-15)
    assert header.to_time_unit(2e-9) == pytest.approx(2.0)
    assert header.to_cap_unit(1e-15) == pytest.approx(0.001)
    assert header.to_leakage_unit(3e-9) == pytest.approx(3.0)


def test_derate_case():
    header = read_header(CASES / "derate.lib")
    assert header.slew_derate_from_library == 0.6
    assert header.library == "derate_case"
    assert header.capacitive_load_unit == (1.0, "ff")
    assert header.pulling_resistance_unit is None
    assert header.seconds(1.0) == pytest.approx(1e-12)
    assert header.farads(1.0) == pytest.approx(1e-15)
    assert header.watts(1.0) == pytest.approx(1e-12)
    assert header.slew_lower_threshold_pct_rise == 10.0
    assert header.slew_upper_threshold_pct_fall == 90.0


def test_derate_defaults_to_one(tmp_path):
    path = _variant(tmp_path, "derate.lib", "  slew_derate_from_library : 0.6;\n", "")
    assert read_header(path).slew_derate_from_library == 1.0


@pytest.mark.parametrize(
    "case, attribute",
    [
        ("no_nom_voltage.lib", "nom_voltage"),
        ("garbled_threshold.lib", "input_threshold_pct_rise"),
        ("garbled_unit.lib", "time_unit"),
    ],
)
def test_bad_header_fails(case, attribute):
    with pytest.raises(HeaderError) as failure:
        read_header(CASES / case)
    assert case in str(failure.value)
    assert failure.value.attribute == attribute
    print(f"{case}: {failure.value}")


@pytest.mark.parametrize(
    "old, new, attribute",
    [
        ('  current_unit : "1uA";\n', "", "current_unit"),
        ('current_unit : "1uA"', 'current_unit : "1uV"', "current_unit"),
        ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1xW"', "leakage_power_unit"),
        ('voltage_unit : "1mV"', "voltage_unit : 1", "voltage_unit"),
        ("capacitive_load_unit (1, ff)", "capacitive_load_unit (1, fs)", "capacitive_load_unit"),
        ("capacitive_load_unit (1, ff)", "capacitive_load_unit (one, ff)", "capacitive_load_unit"),
        ("  nom_temperature : 25;\n", "", "nom_temperature"),
        ("nom_process : 1;", "nom_process : 1.0.1;", "nom_process"),
        ("  slew_upper_threshold_pct_fall : 90;\n", "", "slew_upper_threshold_pct_fall"),
        ('time_unit : "1ps";', 'time_unit : "1ps";\n  time_unit : "1ns";', "time_unit"),
    ],
)
def test_missing_or_garbled_attribute_fails(tmp_path, old, new, attribute):
    path = _variant(tmp_path, "derate.lib", old, new)
    with pytest.raises(HeaderError) as failure:
        read_header(path)
    assert failure.value.attribute == attribute
    assert str(path) in str(failure.value)


@pytest.mark.parametrize(
    "old, new, passes",
    [
        ("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : 100;", True),
        ("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : 100.001;", False),
        ("slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : 0;", True),
        ("slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : -0.001;", False),
        ("slew_derate_from_library : 0.6;", "slew_derate_from_library : 1.0;", True),
        ("slew_derate_from_library : 0.6;", "slew_derate_from_library : 1.001;", False),
        ("slew_derate_from_library : 0.6;", "slew_derate_from_library : 0.001;", True),
        ("slew_derate_from_library : 0.6;", "slew_derate_from_library : 0;", False),
    ],
)
def test_header_limits(tmp_path, old, new, passes):
    path = _variant(tmp_path, "derate.lib", old, new)
    if passes:
        read_header(path)
    else:
        with pytest.raises(HeaderError, match="outside"):
            read_header(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(HeaderError, match="cannot read"):
        read_header(tmp_path / "absent.lib")


def test_syntax_error_fails(tmp_path):
    path = _variant(tmp_path, "derate.lib", "nom_voltage : 1.2;", "nom_voltage 1.2;")
    with pytest.raises(HeaderError, match="syntax error"):
        read_header(path)


def test_unbalanced_braces_fail(tmp_path):
    path = _variant(tmp_path, "grids.lib", "      direction : input;\n    }\n", "      direction : input;\n")
    with pytest.raises(HeaderError, match="open at end of file"):
        read_header(path)


def _check_grid(grid, size):
    assert len(grid.index_1) == size and len(grid.index_2) == size
    for index in (grid.index_1, grid.index_2):
        assert list(index) == sorted(index) and len(set(index)) == len(index)


def test_sky130_grids(sky_lib):
    grids = read_grids(sky_lib, "sky130_fd_sc_hd__inv_1")
    assert list(grids) == [("Y", "A")]
    _check_grid(grids["Y", "A"], 7)
    assert grids["Y", "A"].index_1[0] == pytest.approx(0.01)
    assert grids["Y", "A"].index_2[0] == pytest.approx(0.0005)


def test_ihp_grids(ihp_lib):
    grids = read_grids(ihp_lib, "sg13g2_xnor2_1")
    assert sorted(grids) == [("Y", "A"), ("Y", "B")]
    for grid in grids.values():
        _check_grid(grid, 7)
    assert grids["Y", "A"].index_1[0] == pytest.approx(0.0186)
    assert grids["Y", "A"].index_2[-1] == pytest.approx(0.3)


def test_absent_cell_fails(sky_lib, ihp_lib):
    with pytest.raises(HeaderError, match="sky130_fd_sc_hd__absent_1"):
        read_grids(sky_lib, "sky130_fd_sc_hd__absent_1")
    with pytest.raises(HeaderError, match="sg13g2_absent_1"):
        read_grids(ihp_lib, "sg13g2_absent_1")


def test_grids_follow_template_order():
    path = CASES / "grids.lib"

    # Transition first, indexes from the template, cell_rise ahead of an earlier cell_fall
    assert read_grids(path, "slew_first_cell") == {
        ("Y", "A"): TableGrid((0.01, 0.1, 1.0), (0.001, 0.01)),
    }

    # Load first, swapped, and the first cell_rise of an arc wins
    assert read_grids(path, "load_first_cell") == {
        ("Y", "B"): TableGrid((0.07, 0.7, 7.0), (0.004, 0.04)),
        ("Y", "A"): TableGrid((0.05, 0.5, 5.0), (0.002, 0.02)),
    }


@pytest.mark.parametrize(
    "old, new, match",
    [
        ('index_1 ("0.02, 0.2, 2.0")', 'index_1 ("0.02, zero, 2.0")', "garbled index"),
        ('index_1 ("0.02, 0.2, 2.0")', 'index_1 ("0.02, 2.0, 0.2")', "not ascending"),
        ('index_1 ("0.02, 0.2, 2.0")', 'index_1 ("0.02, 0.02, 2.0")', "not ascending"),
        ("variable_1 : input_net_transition;", "variable_1 : related_pin_transition;", "not transition and load"),
        ("cell_rise (slew_first_3x2) {\n          values", "cell_rise (absent_3x2) {\n          values", "absent_3x2"),
        ('        related_pin : "A";\n        cell_fall', "        cell_fall", "related_pin"),
    ],
)
def test_garbled_grid_fails(tmp_path, old, new, match):
    path = _variant(tmp_path, "grids.lib", old, new)
    with pytest.raises(HeaderError, match=match):
        read_grids(path, "slew_first_cell")
