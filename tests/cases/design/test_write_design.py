# The small design's generator and its files

import subprocess
import sys
from pathlib import Path

import pytest

from ivory_span.design.case import read_case
from ivory_span.design.yosys import DesignError
from ivory_span.parasitics import nodal, partition, spef

DESIGN = Path(__file__).resolve().parent
ROOT = DESIGN.parents[2]
SCRIPT = DESIGN / "write_design.py"
KITS = ("sky130hd", "ihp-sg13g2")
FILES = [f"{kit}/ivory_design.{suffix}" for kit in KITS for suffix in ("v", "spef", "part", "cir")] + ["design.toml"]


def test_the_committed_files_are_the_generators_output(tmp_path):
    print(f"\nrunning {SCRIPT.name} into {tmp_path}", flush=True)
    result = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(tmp_path)], capture_output=True,
                            text=True, cwd=ROOT, timeout=120)
    assert result.returncode == 0, result.stderr[-2000:]
    written = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*") if path.is_file())
    assert written == sorted(FILES)
    for name in FILES:
        assert (DESIGN / name).read_bytes() == (tmp_path / name).read_bytes(), f"{name} is out of date"
        first = (DESIGN / name).read_text().split("\n", 1)[0]
        assert "written by tests/cases/design/write_design.py" in first.lower(), f"{name}: {first}"


@pytest.mark.parametrize("kit", KITS)
def test_every_net_reaches_its_driver_and_the_partition_fits(kit):
    case = read_case(DESIGN / "design.toml", kit)
    parasitics = spef.read(case.spef)
    roots = partition.read(case.partition)
    assert len(parasitics.nets) == 14
    for net in parasitics.nets:
        network = nodal.network(parasitics, [net], {})
        nodal.blocks(parasitics, network, roots, [net], {}, case.partition)
    assert [group for group in nodal.groups(parasitics) if len(group) > 1] == [["y_xor", "mux_out"]]


def test_netlist_ports_are_the_subcircuit_ports():
    for kit in KITS:
        case = read_case(DESIGN / "design.toml", kit)
        header = next(line for line in case.netlist.read_text().splitlines() if line.startswith(".subckt"))
        assert len(header.split()) - 2 == len(case.netlist_ports)


def test_bad_design_files_fail(tmp_path):
    text = (DESIGN / "design.toml").read_text()
    cases = {
        "unknown key": text.replace('top = "ivory_design"', 'top = "ivory_design"\nextra = 1'),
        "missing key": text.replace('top = "ivory_design"\n', ""),
        "no KIT in a path": text.replace('spef = "KIT/ivory_design.spef"', 'spef = "ivory_design.spef"'),
        "a missing file": text.replace('spef = "KIT/ivory_design.spef"', 'spef = "KIT/none.spef"'),
        "a transition that is not positive": text.replace("input_transitions_ps = [30, 250]",
                                                          "input_transitions_ps = [0, 250]"),
        "a transition named twice": text.replace("input_transitions_ps = [30, 250]",
                                                 "input_transitions_ps = [30, 30]"),
        "a constant of 2": text.replace("nand_b = 1", "nand_b = 2"),
        "a constant of true": text.replace("nand_b = 1", "nand_b = true"),
        "a path without its end": text.replace('to = "y_nand"\n', "", 1),
        "garbled TOML": text.replace("[constants]", "[constants"),
        "a kit without ports": text.replace('"sky130hd" = [', '"nokit" = [', 1),
    }
    for problem, garbled in cases.items():
        path = tmp_path / "design.toml"
        path.write_text(garbled)
        for kit in ("sky130hd",):
            (tmp_path / kit).mkdir(exist_ok=True)
            for suffix in ("v", "spef", "part", "cir"):
                target = tmp_path / kit / f"ivory_design.{suffix}"
                if not target.exists():
                    target.symlink_to(DESIGN / kit / f"ivory_design.{suffix}")
        with pytest.raises(DesignError, match=str(path)):
            read_case(path, "sky130hd")
        print(f"{problem}: refused")
    with pytest.raises(DesignError, match="cannot read"):
        read_case(tmp_path / "none.toml", "sky130hd")
