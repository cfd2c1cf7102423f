# Held-out records of the cell summaries against the pending list

import json
from pathlib import Path

import pytest

from ivory_span import pending
from ivory_span.pending import PendingError

from .test_cli import ivory

KEY = "ihp-sg13g2/typ_0p90V_25C/sg13g2_nand2_1/B->Y"


def write_summary(root: Path, arcs: dict[str, tuple[float, bool] | None]) -> Path:
    """A cell summary of nand2 at the reduced supply, an arc a related pin, each with
    its worst held-out ratio and whether it is written (None: no held-out record)."""
    folder = root / "ihp-sg13g2" / "typ_0p90V_25C" / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    records = []
    for pin, held in arcs.items():
        record = {"output": "Y", "related_pin": pin}
        if held is not None:
            record["heldout"] = {"worst": {"ratio": held[0]}, "written": held[1]}
        records.append(record)
    (folder / "sg13g2_nand2_1.json").write_text(json.dumps({"cell": "sg13g2_nand2_1", "arcs": records}))
    return folder / "sg13g2_nand2_1.json"


def rows(tmp_path: Path, *lines: str) -> list[pending.Row]:
    path = tmp_path / "pending"
    path.write_text("".join(f"{line}\n" for line in lines))
    return pending.read_pending(path)


def test_written_arcs_within_the_bound_pass(tmp_path):
    write_summary(tmp_path / "lib", {"A": (0.2, True), "B": (1.0, True)})
    assert pending.heldout_findings(rows(tmp_path), [tmp_path / "lib"]) == (2, [])


def test_a_written_arc_just_past_the_bound_fails(tmp_path):
    write_summary(tmp_path / "lib", {"A": (0.2, True), "B": (1.001, True)})
    count, findings = pending.heldout_findings(rows(tmp_path), [tmp_path / "lib"])
    print(findings)
    assert count == 2 and len(findings) == 1 and KEY in findings[0] and "1 times the bound" in findings[0]


def test_an_arc_left_out_must_stand_on_the_list(tmp_path):
    write_summary(tmp_path / "lib", {"A": (0.2, True), "B": (1.4, False)})
    _, findings = pending.heldout_findings(rows(tmp_path), [tmp_path / "lib"])
    assert findings == [f"{KEY} is left out of the library but does not stand on the pending list"]
    listed = rows(tmp_path, f"ivory-span:arc:{KEY}  left out: held-out error 7% in default/cell_rise")
    assert pending.heldout_findings(listed, [tmp_path / "lib"]) == (2, [])


def test_a_row_must_name_an_arc_that_is_left_out(tmp_path):
    write_summary(tmp_path / "lib", {"A": (0.2, True), "B": (0.4, True)})
    listed = rows(tmp_path, f"ivory-span:arc:{KEY}  left out: held-out error 7% in default/cell_rise")
    _, findings = pending.heldout_findings(listed, [tmp_path / "lib"])
    assert findings == [f"pending row 1 names {KEY}, which is not left out"]


def test_an_arc_left_out_within_the_bound_is_a_finding(tmp_path):
    write_summary(tmp_path / "lib", {"B": (0.9, False)})
    listed = rows(tmp_path, f"ivory-span:arc:{KEY}  left out")
    _, findings = pending.heldout_findings(listed, [tmp_path / "lib"])
    assert len(findings) == 1 and "within the bound" in findings[0]


def test_an_arc_without_heldout_points_is_a_finding(tmp_path):
    write_summary(tmp_path / "lib", {"A": None})
    _, findings = pending.heldout_findings(rows(tmp_path), [tmp_path / "lib"])
    assert findings == [f"{tmp_path / 'lib' / 'ihp-sg13g2' / 'typ_0p90V_25C' / 'cells' / 'sg13g2_nand2_1.json'}: "
                        f"{KEY.replace('B->Y', 'A->Y')} has no held-out points"]


@pytest.mark.parametrize("damage", ["truncated", "no ratio"])
def test_a_garbled_summary_fails(tmp_path, damage):
    path = write_summary(tmp_path / "lib", {"A": (0.2, True)})
    if damage == "truncated":
        path.write_text(path.read_text()[:30])
    else:
        path.write_text(path.read_text().replace('"ratio"', '"rate"'))
    with pytest.raises(PendingError, match="sg13g2_nand2_1.json: garbled"):
        pending.heldout_findings(rows(tmp_path), [tmp_path / "lib"])


def test_gates_fail_on_nothing_to_judge_and_on_a_missing_folder(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("ivory-span:build:reduce  not built yet\n")
    (tmp_path / "empty").mkdir()
    result = ivory(tmp_path, "gates", "--pending", str(listed), "--fragments", "empty")
    print(result.stdout)
    assert result.returncode == 1 and "cannot pass on nothing" in result.stdout
    result = ivory(tmp_path, "gates", "--pending", str(listed), "--fragments", "absent")
    assert result.returncode == 2 and "no folder absent" in result.stderr

    # One arc in the bound passes
    write_summary(tmp_path / "lib", {"A": (0.5, True)})
    result = ivory(tmp_path, "gates", "--pending", str(listed), "--fragments", "lib")
    assert result.returncode == 0, result.stdout
