# Datasheet page

import json
import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

from ivory_span.datasheet import read_corner, write_page
from ivory_span.datasheet.page import draw, notes

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "datasheet"
KIT, CORNER, CELL = "ihp-sg13g2", "typ_1p20V_25C", "sg13g2_xnor2_1"
SUMMARY = Path("lib") / KIT / CORNER / "cells" / f"{CELL}.json"


def png_chunks(path: Path) -> list[bytes]:
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    chunks, position = [], 8
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        chunks.append(kind)
        position += 12 + length
    return chunks


def test_page_from_the_case(tmp_path):
    sheet, = read_corner(KIT, CORNER, [CELL], CASES / "lib", CASES / "signoff")
    first, second = tmp_path / "first.png", tmp_path / "second" / "page.png"
    write_page(sheet, first)
    write_page(sheet, second)
    print(f"wrote {first}, {first.stat().st_size} bytes")

    # Same bytes each time, with no date or software entry
    assert first.read_bytes() == second.read_bytes()
    assert set(png_chunks(first)) == {b"IHDR", b"pHYs", b"IDAT", b"IEND"}
    width, height = struct.unpack(">II", first.read_bytes()[16:24])
    assert width == 1300 and height > 800


def test_page_titles_and_notes():
    sheet, = read_corner(KIT, CORNER, [CELL], CASES / "lib", CASES / "signoff")
    titles = [axes.get_title() for axes in draw(sheet).axes]
    print("\n".join(titles))

    # Two arcs of four plots, then the histograms
    assert titles[:5] == ["A to Y, cell_rise", "A to Y, cell_fall", "A to Y, rise_transition",
                          "A to Y, fall_transition", "B to Y, cell_rise"]
    assert titles[8:11] == [
        "against the kit's tables\n4 points, median |error| 32.50%, worst +50.00%",
        "against signoff's ngspice runs\n3 points, median |error| 10.00%, worst -20.00%",
        "against held-out ngspice points\n3 points, median |error| 1.50%, worst -2.50%"]

    lines = notes(sheet)
    assert "The 4 conditional groups (with when) are not plotted" in lines[1]
    assert ("A to Y: 2 held-out points, worst error 0.50 of the bound (5% or 2 ps) in !B/rise_transition "
            "at 250 ps and 50 fF.") in lines
    assert "B to Y: the cell summary gives no held-out points for this arc." in lines


def test_page_of_a_summary_without_heldout(tmp_path):
    shutil.copytree(CASES, tmp_path / "case")
    path = tmp_path / "case" / SUMMARY
    summary = json.loads(path.read_text())
    for arc in summary["arcs"]:
        arc.pop("heldout", None)
    path.write_text(json.dumps(summary))

    sheet, = read_corner(KIT, CORNER, [CELL], tmp_path / "case" / "lib", tmp_path / "case" / "signoff")
    figure = draw(sheet)
    histogram = figure.axes[10]
    assert histogram.get_title() == "against held-out ngspice points\nno points"
    assert [text.get_text() for text in histogram.texts] == [f"no held-out points in {CELL}.json"]
    assert not histogram.patches, "no bars, not zeros"
    assert sum("gives no held-out points" in line for line in notes(sheet)) == 2
    write_page(sheet, tmp_path / "page.png")


def ivory(tmp_path: Path, *arguments: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), MPLCONFIGDIR=str(tmp_path / "matplotlib"))
    result = subprocess.run([sys.executable, "-m", "ivory_span", "datasheet", "--spec", str(ROOT / "spec" / "ivory.toml"),
                             "--kit", KIT, "--corner", CORNER, "--pending", str(ROOT / "signoff" / "pending"), *arguments],
                            cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    print(f"exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def test_command_writes_a_page(tmp_path):
    result = ivory(tmp_path, "--cells", CELL, "--fragments", str(CASES / "lib"), "--signoff", str(CASES / "signoff"),
                   "--out", "out")
    assert result.returncode == 0
    assert (tmp_path / "out" / KIT / CORNER / f"{CELL}.png").is_file()
    assert result.stdout.strip() == f"wrote out/{KIT}/{CORNER}/{CELL}.png"


def test_command_on_a_missing_report_ends_with_one_line(tmp_path):
    shutil.copytree(CASES, tmp_path / "case")
    (tmp_path / "case" / "signoff" / KIT / "report.json").unlink()
    result = ivory(tmp_path, "--cells", CELL, "--fragments", "case/lib", "--signoff", "case/signoff", "--out", "out")
    assert result.returncode == 2
    assert result.stderr.splitlines() == [f"ivory-span datasheet: case/signoff/{KIT}/report.json: no signoff report"]
    assert not (tmp_path / "out").exists()


def test_command_on_a_cell_outside_the_list(tmp_path):
    result = ivory(tmp_path, "--cells", "sg13g2_nokit_1", "--fragments", str(CASES / "lib"), "--out", "out")
    assert result.returncode == 2
    assert result.stderr.splitlines() == [f"ivory-span datasheet: --cells: sg13g2_nokit_1 not in the cell list of {KIT}"]
