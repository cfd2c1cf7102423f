# Corner reports

import json
import subprocess
from pathlib import Path

import pytest

from ivory_span import report
from ivory_span.characterise.arc import MAX_POINTS
from ivory_span.report import ReportError

CORNER = "typ_1p20V_25C"


def arc(related_pin, capped=(), error=0.00123, percent=47.92, table="/cell_fall", written=True,
        power_share=0.004, between=0.62):
    worst = {"table": "default/cell_rise", "slew": 0.7, "load": 0.1, "simulated": 0.2,
             "interpolated": 0.2031, "percent": 1.55, "ratio": 0.31}
    return {"output": "Y", "related_pin": related_pin, "timing_sense": "negative_unate", "side_states": [""],
            "grid": [13 if capped else 9, 10], "rounds": 3, "capped": list(capped),
            "worst_midpoint": {"table": table, "slew": 0.5, "load": 0.01, "error": error, "percent": percent,
                               "simulated": 0.00257, "ratio": between},
            "heldout": {"percent": 5.0, "picoseconds": 2.0, "points": [[0.7, 0.1]], "errors": [worst],
                        "worst": worst, "written": written},
            "power": {"supply_share": power_share, "bound": 0.01, "written": power_share <= 0.01}}


def write_case(tmp_path: Path, arcs: list[dict], time_unit: str = "1ns", inputs: list[dict] = ()) -> tuple[Path, Path]:
    fragments = tmp_path / "cells"
    fragments.mkdir()
    summary = {"cell": "sg13g2_nand2_1", "time_unit": time_unit, "capacitive_load_unit": [1, "pf"],
               "functions": {"Y": "!A | !B"}, "arcs": arcs, "input_power": list(inputs)}
    (fragments / "sg13g2_nand2_1.json").write_text(json.dumps(summary))
    signoff = tmp_path / "report.json"
    signoff.write_text(json.dumps({"verdict": "OPEN", "checks": {"reference": {"items": [
        {"name": f"{CORNER}/median", "text": "2.5 % (at most 25)", "status": "pass"}], "notes": [
        "corner typ_0p90V_25C was not compared: the kit ships none of its cells at tt, 0.9 V, 25 C"]}}}))
    return fragments, signoff


def test_rule_and_error_in_picoseconds(tmp_path):
    text = report.corner_report("ihp-sg13g2", CORNER, *write_case(tmp_path, [arc("A"), arc("B")]))
    print(text)
    assert "by more than 2.5% and by more than 1 ps" in text
    assert f"up to {MAX_POINTS} points an axis" in text
    assert f"No arc reached the {MAX_POINTS}-point limit." in text
    assert "the centre of every grid cell" in text
    assert ("| sg13g2_nand2_1 | A to Y | negative_unate | 1 | 9 x 10 | 3 | 47.92% (1.23 ps) | /cell_fall | "
            "1.55% (3.10 ps) in default/cell_rise |") in text
    assert "Every arc is within the bound" in text
    assert "Every arc and input state settled" in text
    assert "Signoff's reference check gives 2.5 % (at most 25) (pass)." in text
    assert "`make reports`" in text


def test_error_follows_the_time_unit(tmp_path):
    """A table in ps holds 1.23 for 1.23 ps, where a ns table holds 0.00123."""
    text = report.corner_report("ihp-sg13g2", CORNER, *write_case(tmp_path, [arc("A", error=1.23)], "1ps"))
    assert "47.92% (1.23 ps)" in text


def test_every_capped_arc_has_a_sentence(tmp_path):
    arcs = [arc("A", capped=["index_1"]), arc("B"), arc("C", capped=["index_1", "index_2"], percent=3.1)]
    text = report.corner_report("ihp-sg13g2", CORNER, *write_case(tmp_path, arcs))
    assert (f"sg13g2_nand2_1 A to Y reached the {MAX_POINTS}-point limit on index_1 with a point between grid "
            "points still off by 47.92% (1.23 ps) in /cell_fall, within the held-out bound, so its tables are "
            "coarser than the rule asks.") in text
    assert f"sg13g2_nand2_1 C to Y reached the {MAX_POINTS}-point limit on index_1 and index_2" in text
    assert "B to Y reached" not in text
    assert "13 x 10 (capped)" in text


def test_a_capped_arc_past_the_bound_is_left_out(tmp_path):
    arcs = [arc("A", capped=["index_1"], between=1.01, written=False), arc("B", between=0.99)]
    text = report.corner_report("ihp-sg13g2", CORNER, *write_case(tmp_path, arcs))
    print(text)
    assert ("still off by 47.92% (1.23 ps) in /cell_fall, past the held-out bound, so the arc is left out of "
            "the library.") in text
    assert ("sg13g2_nand2_1 A to Y missed by 47.92% (1.23 ps) between grid points in /cell_fall, so it is left "
            "out of the library.") in text
    assert "B to Y missed" not in text


@pytest.mark.parametrize("damage", ["no time_unit", "garbled", "bad unit"])
def test_a_damaged_summary_fails(tmp_path, damage):
    fragments, signoff = write_case(tmp_path, [arc("A")], "1furlong" if damage == "bad unit" else "1ns")
    path = fragments / "sg13g2_nand2_1.json"
    if damage == "no time_unit":
        summary = json.loads(path.read_text())
        del summary["time_unit"]
        path.write_text(json.dumps(summary))
    elif damage == "garbled":
        path.write_text(path.read_text()[:40])
    with pytest.raises(ReportError, match="sg13g2_nand2_1.json"):
        report.corner_report("ihp-sg13g2", CORNER, fragments, signoff)


def test_no_summaries_or_signoff_report_fails(tmp_path):
    fragments, signoff = write_case(tmp_path, [arc("A")])
    with pytest.raises(ReportError, match="no cell summaries"):
        report.corner_report("ihp-sg13g2", CORNER, tmp_path / "absent", signoff)
    with pytest.raises(ReportError, match="no signoff report"):
        report.corner_report("ihp-sg13g2", CORNER, fragments, tmp_path / "absent.json")
    with pytest.raises(ReportError, match="0 reference items and 0 notes"):
        report.corner_report("ihp-sg13g2", "nocorner", fragments, signoff)


def git(folder: Path, *arguments: str) -> None:
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid", *arguments],
                   cwd=folder, check=True, capture_output=True)


def test_commit_leaves_out_the_reports_being_written(tmp_path, monkeypatch):
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "a.md").write_text("old\n")
    (tmp_path / "lib.txt").write_text("old\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    monkeypatch.chdir(tmp_path)
    assert "uncommitted" not in report.commit(Path("reports"))

    # A report written earlier in the same run
    (tmp_path / "reports" / "a.md").write_text("new\n")
    assert "uncommitted" not in report.commit(Path("reports"))
    assert report.commit().endswith(" with uncommitted changes")

    # A changed input
    (tmp_path / "lib.txt").write_text("new\n")
    assert report.commit(Path("reports")).endswith(" with uncommitted changes")


def test_commit_outside_a_repository_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    with pytest.raises(ReportError, match="git rev-parse failed"):
        report.commit(Path("reports"))


def test_an_arc_left_out_is_named_with_its_error(tmp_path):
    text = report.corner_report("ihp-sg13g2", CORNER, *write_case(tmp_path, [arc("A"), arc("B", written=False, between=0.1)]))
    assert ("sg13g2_nand2_1 B to Y missed by 1.55% (3.10 ps) in default/cell_rise, so it is left out of the "
            "library.") in text
    assert "A to Y missed" not in text
    assert "Every arc is within the bound" not in text


def test_a_corner_without_kit_tables_gives_signoff_note(tmp_path):
    text = report.corner_report("ihp-sg13g2", "typ_0p90V_25C", *write_case(tmp_path, [arc("A")]))
    assert ("Signoff's reference check has no figure here: corner typ_0p90V_25C was not compared: the kit "
            "ships none of its cells at tt, 0.9 V, 25 C.") in text


@pytest.mark.parametrize("damage", ["no heldout", "no worst"])
def test_a_summary_without_heldout_points_fails(tmp_path, damage):
    record = arc("A")
    if damage == "no heldout":
        del record["heldout"]
    else:
        del record["heldout"]["worst"]
    with pytest.raises(ReportError, match="sg13g2_nand2_1.json"):
        report.corner_report("ihp-sg13g2", CORNER, *write_case(tmp_path, [record]))


def test_power_left_out_is_listed_with_its_share(tmp_path):
    inputs = [{"pin": "A", "when": "!B", "supply_share": 0.0147, "bound": 0.01, "written": False},
              {"pin": "B", "when": "!A", "supply_share": 0.002, "bound": 0.01, "written": True}]
    arcs = [arc("A", power_share=0.0101), arc("B")]
    text = report.corner_report("ihp-sg13g2", CORNER, *write_case(tmp_path, arcs, inputs=inputs))
    print(text)
    assert "within 1% of the edges' internal energies" in text
    assert "| sg13g2_nand2_1 | A to Y | 1.010% |" in text
    assert "| sg13g2_nand2_1 | A with !B | 1.470% |" in text
    assert "B to Y |" not in text.split("## Internal power")[1].split("## Arcs")[0]
    assert "B with !A" not in text
    assert "Every arc and input state settled" not in text


def test_a_summary_without_power_records_fails(tmp_path):
    fragments, signoff = write_case(tmp_path, [arc("A")])
    path = fragments / "sg13g2_nand2_1.json"
    summary = json.loads(path.read_text())
    del summary["input_power"]
    path.write_text(json.dumps(summary))
    with pytest.raises(ReportError, match="lacks input_power"):
        report.corner_report("ihp-sg13g2", CORNER, fragments, signoff)


# Reduced-supply limits

LIMITS = {"nominal_corner": "typ_1p20V_25C", "nominal_vdd": 1.2, "vdd": 0.9, "time_unit": "1ns",
          "default_max_transition": 2.5074, "ratio": 2.0, "slew_end": 5.0148,
          "set_by": {"cell": "sg13g2_nand2_1", "related_pin": "B", "output": "Y", "table": "fall_transition",
                     "nominal": 1.5, "reduced": 3.0, "ratio": 2.0},
          "slowdowns": [{"cell": "sg13g2_nand2_1", "related_pin": "A", "output": "Y", "table": "rise_transition",
                         "nominal": 1.0, "reduced": 1.5, "ratio": 1.5},
                        {"cell": "sg13g2_nand2_1", "related_pin": "B", "output": "Y", "table": "fall_transition",
                         "nominal": 1.5, "reduced": 3.0, "ratio": 2.0},
                        {"cell": "sg13g2_inv_1", "related_pin": "A", "output": "Y", "table": "rise_transition",
                         "nominal": 1.0, "reduced": 1.8, "ratio": 1.8}]}
CELL_LIMITS = {"slew_end": 5.0148, "written": True,
               "pins": {"Y": {"max_capacitance": 0.21, "nominal": 0.3, "trials": [[0.21, 5.0]], "rounds": 2}},
               "closure": {"excesses": 0, "first": [],
                           "greatest": {"value": 4.998, "pin": "Y", "related_pin": "B", "group": "default",
                                        "table": "fall_transition", "slew": 5.0148, "load": 0.21}}}


def limits_case(tmp_path: Path, record: dict | None = LIMITS) -> tuple[Path, Path]:
    fragments, signoff = write_case(tmp_path, [arc("A"), arc("B")])
    path = fragments / "sg13g2_nand2_1.json"
    summary = json.loads(path.read_text())
    summary["limits"] = CELL_LIMITS
    path.write_text(json.dumps(summary))
    if record is not None:
        (tmp_path / "limits.json").write_text(json.dumps(record))
    return fragments, signoff


def test_reduced_corner_states_its_limits(tmp_path):
    text = report.corner_report("ihp-sg13g2", CORNER, *limits_case(tmp_path))
    print(text)
    assert "ends at S = 5.0148 (time unit 1ns)" in text
    assert "default_max_transition of 2.5074 times 2.0000" in text
    assert "sg13g2_nand2_1 B to Y fall_transition sets it, at 3 against 1.5." in text
    assert "| sg13g2_nand2_1 | 2.0000 | B to Y fall_transition |" in text
    assert "| sg13g2_inv_1 | 1.8000 | A to Y rise_transition |" in text
    assert ("| sg13g2_nand2_1 | Y | 0.21 | 0.3 | 2 | 4.998 in B to Y default/fall_transition | yes |") in text
    assert "stretched on a log scale" in text


def test_nominal_corner_has_no_limits_section(tmp_path):
    text = report.corner_report("ihp-sg13g2", CORNER, *limits_case(tmp_path, None))
    assert "## Slew and load limits" not in text and "stretched" not in text


@pytest.mark.parametrize("damage", ["truncated", "no set_by"])
def test_a_garbled_limits_record_fails(tmp_path, damage):
    record = dict(LIMITS)
    del record["set_by"]
    fragments, signoff = limits_case(tmp_path, record)
    if damage == "truncated":
        (tmp_path / "limits.json").write_text(json.dumps(LIMITS)[:40])
    with pytest.raises(ReportError, match="limits.json: garbled limits record"):
        report.corner_report("ihp-sg13g2", CORNER, fragments, signoff)
