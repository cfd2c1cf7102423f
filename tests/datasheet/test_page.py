# Datasheet page

import json
import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from ivory_span.datasheet import read_corner, write_page
from ivory_span.datasheet.page import draw, notes

from .test_inputs import REDUCED, as_reduced, copied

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
        "against held-out ngspice points\n4 points, median |error| 1.25%, worst -2.50%"]

    lines = notes(sheet)
    assert "The 4 conditional groups (with when) are not plotted" in lines[1]
    assert ("A to Y: 2 held-out points, worst error 0.50 of the bound (5% or 2 ps) in !B/rise_transition "
            "at 250 ps and 50 fF.") in lines
    assert ("B to Y: 1 held-out point, worst error 0.20 of the bound (5% or 2 ps) in default/fall_transition "
            "at 1000 ps and 100 fF.") in lines


def test_histogram_bars_against_a_hand_count():
    """The held-out errors reach 2.5% at most, so the 40 bins run from -2.5 to +2.5% in steps of 0.125%.
    -0.5859375% lies 1.9140625% above the left edge, 15.3 steps, so bin 15 holds it, and bin 0 holds -2.5%."""
    sheet, = read_corner(KIT, CORNER, [CELL], CASES / "lib", CASES / "signoff")
    histogram = draw(sheet).axes[10]
    heights = [bar.get_height() for bar in histogram.patches]
    print("held-out bins with points:", {number: height for number, height in enumerate(heights) if height})
    assert len(heights) == 40 and sum(heights) == 4
    assert heights[0] == 1 and heights[15] == 1
    assert histogram.patches[0].get_x() == pytest.approx(-2.5)
    assert histogram.patches[0].get_width() == pytest.approx(0.125)


def test_page_at_a_corner_the_kit_does_not_ship(tmp_path):
    case = as_reduced(copied(tmp_path))
    sheet, = read_corner(KIT, REDUCED, [CELL], case / "lib", case / "signoff")
    figure = draw(sheet)
    titles = [axes.get_title() for axes in figure.axes]
    print("\n".join(titles[8:]))

    # Put a statement where the kit histogram would be
    slot = figure.axes[8]
    assert titles[8] == "against the kit's tables\nnone at this corner"
    assert not slot.patches, "no bars, not zeros"
    text = " ".join(slot.texts[0].get_text().split())
    assert text == (f"The kit ships no tables at {REDUCED}, so this page has no kit histogram. Signoff: corner "
                    f"{REDUCED} was not compared: the kit ships none of its cells at tt, 0.9 V, 25 C.")
    assert titles[9].startswith("against signoff's ngspice runs\n3 points")
    assert titles[10].startswith("against held-out ngspice points\n4 points")
    assert notes(sheet)[2].startswith(f"Kit error: none at {REDUCED}, because the kit ships no tables there.")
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
