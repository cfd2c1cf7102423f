# Liberty fragment merge

from pathlib import Path

import pytest

from ivory_span.liberty.merge import MergeError, merge
from ivory_span.liberty.reader import LibertyError, read_library
from ivory_span.liberty.writer import library_text

ROOT = Path(__file__).resolve().parents[2]
CORNERS = sorted(ROOT.glob("lib/*/*/cells"))
CELLS = ROOT / "lib/ihp-sg13g2/typ_1p20V_25C/cells"
INVERTER = CELLS / "sg13g2_inv_1.lib"
XNOR = CELLS / "sg13g2_xnor2_1.lib"
SIZE = read_library(INVERTER).templates[0].name.removeprefix("delay_template_")


def copy(tmp_path: Path, source: Path, name: str, edits: dict[str, str] | None = None) -> Path:
    text = source.read_text()
    for old, new in (edits or {}).items():
        assert old in text, f"{source.name} no longer holds {old!r}"
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def cell_text(fragment: str) -> str:
    return fragment[fragment.index("  cell ("):-len("}\n")]


def test_both_kits_have_fragments():
    print(f"found {len(CORNERS)} corners under lib/")
    assert len(CORNERS) >= 2


@pytest.mark.parametrize("folder", CORNERS, ids=lambda folder: folder.parent.parent.name)
def test_merged_library_round_trips(folder, tmp_path):
    paths = sorted(folder.glob("*.lib"))
    text = library_text(merge(paths))

    # Read the merged library back
    path = tmp_path / "merged.lib"
    path.write_text(text)
    assert library_text(read_library(path)) == text

    # Check that the header and every cell group are carried over as written
    first = paths[0].read_text()
    assert text.startswith(first[:first.index("  lu_table_template (")])
    for fragment in paths:
        assert cell_text(fragment.read_text()) in text, fragment.name
    print(f"{folder.relative_to(ROOT)}: {len(paths)} fragments merged and written back byte for byte")


def test_two_cells_merge_in_name_order():
    texts = []
    for paths in ([INVERTER, XNOR], [XNOR, INVERTER]):
        merged = merge(paths)
        assert [cell.name for cell in merged.cells] == ["sg13g2_inv_1", "sg13g2_xnor2_1"]
        names = {template.name for path in paths for template in read_library(path).templates}
        assert [template.name for template in merged.templates] == sorted(names)
        texts.append(library_text(merged))
        print(f"{' + '.join(path.stem for path in paths)}: cells {[cell.name for cell in merged.cells]}")
    assert texts[0] == texts[1]


def test_same_template_in_two_fragments_is_kept_once(tmp_path):
    other = copy(tmp_path, INVERTER, "other.lib", {"cell (sg13g2_inv_1)": "cell (sg13g2_inv_2)"})
    merged = merge([INVERTER, other])
    assert [cell.name for cell in merged.cells] == ["sg13g2_inv_1", "sg13g2_inv_2"]
    assert [template.name for template in merged.templates] == [f"delay_template_{SIZE}", f"power_template_{SIZE}"]


@pytest.mark.parametrize("reverse", [False, True], ids=["first", "second"])
def test_header_that_differs_fails(tmp_path, reverse):
    warmer = copy(tmp_path, XNOR, "warmer.lib", {"nom_temperature : 25;": "nom_temperature : 26;"})
    paths = [warmer, INVERTER] if reverse else [INVERTER, warmer]
    with pytest.raises(MergeError) as caught:
        merge(paths)
    message = str(caught.value)
    print(message.replace(str(tmp_path) + "/", "").replace(str(ROOT) + "/", ""))
    assert message.startswith(f"{paths[1]}: its header differs from that of {paths[0]} in nom_temperature")


def test_template_that_differs_fails(tmp_path):
    columns = int(SIZE.split("x")[1])
    index = f'"{", ".join(str(number) for number in range(1, columns + 1))}"'
    other = copy(tmp_path, INVERTER, "other.lib", {"cell (sg13g2_inv_1)": "cell (sg13g2_inv_2)",
                                                   index: index.replace(f"{columns}\"", f"{columns + 1}\"")})
    with pytest.raises(MergeError) as caught:
        merge([INVERTER, other])
    assert str(caught.value).startswith(f"{other}: template delay_template_{SIZE} differs from the one in {INVERTER}")


def test_cell_in_two_fragments_fails(tmp_path):
    again = copy(tmp_path, INVERTER, "again.lib")
    with pytest.raises(MergeError) as caught:
        merge([INVERTER, XNOR, again])
    assert str(caught.value).startswith(f"{again}: cell sg13g2_inv_1 is also in {INVERTER}")


def test_no_fragments_fails():
    with pytest.raises(MergeError, match="no fragments to merge"):
        merge([])


def test_fragment_without_a_cell_fails(tmp_path):
    text = INVERTER.read_text()
    empty = tmp_path / "empty.lib"
    empty.write_text(text[:text.index("  cell (")] + "}\n")
    with pytest.raises(MergeError) as caught:
        merge([XNOR, empty])
    assert str(caught.value) == f"{empty}: holds no cell"


def test_fragment_cut_off_fails(tmp_path):
    text = XNOR.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(LibertyError) as caught:
        merge([INVERTER, cut])
    message = str(caught.value)
    print(message.replace(str(tmp_path) + "/", ""))
    assert message.startswith(f"{cut}: cell sg13g2_xnor2_1 pin Y timing ")
    assert "Liberty syntax error" in message
