# Held-out records of the cell summaries against the pending list

import json
from pathlib import Path

import pytest

from ivory_span import pending
from ivory_span.pending import PendingError

from .test_cli import ROOT, ivory

KEY = "ihp-sg13g2/typ_0p90V_25C/sg13g2_nand2_1/B->Y"
SPEC = ROOT / "spec" / "ivory.toml"
LOWERED = {("ihp-sg13g2", "typ_0p90V_25C")}
CELL_ROW = "ihp-sg13g2:liberty:sg13g2_nand2_1/typ_0p90V_25C/present"


SETTLED = {"supply_share": 0.002, "bound": 0.01, "written": True}


CLOSED = {"slew_end": 5.2, "written": True, "closure": {"greatest": {"value": 5.19, "pin": "Y", "related_pin": "B",
                                                                     "group": "default", "table": "fall_transition",
                                                                     "slew": 5.2, "load": 0.21}}}


def write_summary(root: Path, arcs: dict[str, tuple | None], power: dict[str, dict] | None = None,
                  inputs: list[dict] = (), limits: dict | None = CLOSED) -> Path:
    """A cell summary of nand2 at the reduced supply, an arc a related pin, each with
    its worst held-out ratio, whether it is written and, where a third value is given,
    its worst ratio between grid points (None: no held-out record), its power record
    (settled unless power names the pin), the input pins' records and its limits record
    (none where limits is None), beside the corner's limits.json."""
    folder = root / "ihp-sg13g2" / "typ_0p90V_25C" / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    (folder.parent / "limits.json").write_text("{}\n")
    records = []
    for pin, held in arcs.items():
        record = {"output": "Y", "related_pin": pin, "power": (power or {}).get(pin, SETTLED),
                  "capped": [], "worst_midpoint": None}
        if held is not None:
            record["heldout"] = {"worst": {"ratio": held[0]}, "written": held[1]}
            if len(held) > 2:
                record["worst_midpoint"] = {"ratio": held[2]}
        records.append(record)
    summary = {"cell": "sg13g2_nand2_1", "arcs": records, "input_power": list(inputs)}
    if limits is not None:
        summary["limits"] = limits
    (folder / "sg13g2_nand2_1.json").write_text(json.dumps(summary))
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
    assert findings == [f"{KEY} is left out of the library but does not stand on the pending list as ivory-span:arc"]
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


def test_a_written_arc_just_past_the_bound_between_grid_points_fails(tmp_path):
    write_summary(tmp_path / "lib", {"A": (0.2, True, 1.0), "B": (0.3, True, 1.001)})
    count, findings = pending.heldout_findings(rows(tmp_path), [tmp_path / "lib"])
    print(findings)
    assert count == 2 and len(findings) == 1 and KEY in findings[0] and "between grid points 1 times" in findings[0]


@pytest.mark.parametrize("ratios", [(0.3, 1.2), (1.2, 0.3)])
def test_an_arc_left_out_past_either_bound_must_stand_on_the_list(tmp_path, ratios):
    write_summary(tmp_path / "lib", {"B": (ratios[0], False, ratios[1])})
    _, findings = pending.heldout_findings(rows(tmp_path), [tmp_path / "lib"])
    assert findings == [f"{KEY} is left out of the library but does not stand on the pending list as ivory-span:arc"]
    listed = rows(tmp_path, f"ivory-span:arc:{KEY}  left out")
    assert pending.heldout_findings(listed, [tmp_path / "lib"]) == (1, [])


def test_an_arc_left_out_within_both_bounds_is_a_finding(tmp_path):
    write_summary(tmp_path / "lib", {"B": (0.9, False, 1.0)})
    listed = rows(tmp_path, f"ivory-span:arc:{KEY}  left out")
    _, findings = pending.heldout_findings(listed, [tmp_path / "lib"])
    assert len(findings) == 1 and "within the bound" in findings[0]


def test_an_arc_without_heldout_points_is_a_finding(tmp_path):
    write_summary(tmp_path / "lib", {"A": None})
    _, findings = pending.heldout_findings(rows(tmp_path), [tmp_path / "lib"])
    assert findings == [f"{tmp_path / 'lib' / 'ihp-sg13g2' / 'typ_0p90V_25C' / 'cells' / 'sg13g2_nand2_1.json'}: "
                        f"{KEY.replace('B->Y', 'A->Y')} has no held-out points"]


@pytest.mark.parametrize("damage", ["truncated", "no ratio", "no ratio between grid points", "no midpoint record",
                                    "written not a truth value"])
def test_a_garbled_summary_fails(tmp_path, damage):
    path = write_summary(tmp_path / "lib", {"A": (0.2, True, 0.4)})
    text = path.read_text()
    if damage == "truncated":
        path.write_text(text[:30])
    elif damage == "no ratio":
        path.write_text(text.replace('{"ratio": 0.2}', '{"rate": 0.2}'))
    elif damage == "no ratio between grid points":
        path.write_text(text.replace('{"ratio": 0.4}', '{"rate": 0.4}'))
    elif damage == "no midpoint record":
        path.write_text(text.replace('"worst_midpoint"', '"worst_point"'))
    else:
        path.write_text(text.replace('"written": true', '"written": "yes"'))
    with pytest.raises(PendingError, match="sg13g2_nand2_1.json: garbled"):
        pending.heldout_findings(rows(tmp_path), [tmp_path / "lib"])


def test_gates_fail_on_nothing_to_judge_and_on_a_missing_folder(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("ivory-span:build:reduce  not built yet\n")
    (tmp_path / "empty").mkdir()
    result = ivory(tmp_path, "gates", "--pending", str(listed), "--fragments", "empty", "--spec", str(SPEC))
    print(result.stdout)
    assert result.returncode == 1 and "cannot pass on nothing" in result.stdout
    result = ivory(tmp_path, "gates", "--pending", str(listed), "--fragments", "absent", "--spec", str(SPEC))
    assert result.returncode == 2 and "no folder absent" in result.stderr

    # One arc in the bound passes
    write_summary(tmp_path / "lib", {"A": (0.5, True)})
    result = ivory(tmp_path, "gates", "--pending", str(listed), "--fragments", "lib", "--spec", str(SPEC))
    assert result.returncode == 0, result.stdout

    # A transition past S in a written cell fails
    write_summary(tmp_path / "lib", {"A": (0.5, True)}, limits=closure(5.2001, True))
    result = ivory(tmp_path, "gates", "--pending", str(listed), "--fragments", "lib", "--spec", str(SPEC))
    assert result.returncode == 1 and "1 closure findings" in result.stdout


# Power records

INPUT_KEY = "ihp-sg13g2/typ_0p90V_25C/sg13g2_nand2_1/A(!B)"


def power_record(share: float, written: bool) -> dict:
    return {"supply_share": share, "bound": 0.01, "written": written}


def test_settled_power_passes(tmp_path):
    write_summary(tmp_path / "lib", {"A": (0.2, True), "B": (0.3, True)},
                  inputs=[{"pin": "A", "when": "!B"} | power_record(0.0099, True)])
    assert pending.power_findings(rows(tmp_path), [tmp_path / "lib"]) == (3, [])


@pytest.mark.parametrize("order", [1, -1])
def test_written_power_just_past_its_bound_fails(tmp_path, order):
    shares = [0.0101, 0.002][::order]
    write_summary(tmp_path / "lib", {"A": (0.2, True), "B": (0.3, True)},
                  power={"A": power_record(shares[0], True), "B": power_record(shares[1], True)})
    _, findings = pending.power_findings(rows(tmp_path), [tmp_path / "lib"])
    pin = "A" if order == 1 else "B"
    assert len(findings) == 1 and f"/{pin}->Y has power groups" in findings[0] and "1.01% off leakage" in findings[0]


def test_power_left_out_must_stand_on_the_list(tmp_path):
    write_summary(tmp_path / "lib", {"A": (0.2, True)}, power={"A": power_record(0.015, False)},
                  inputs=[{"pin": "A", "when": "!B"} | power_record(0.03, False)])
    _, findings = pending.power_findings(rows(tmp_path), [tmp_path / "lib"])
    arc_key = KEY.replace("B->Y", "A->Y")
    assert findings == [f"{INPUT_KEY} is left out of the library but does not stand on the pending list as ivory-span:power",
                        f"{arc_key} is left out of the library but does not stand on the pending list as ivory-span:power"]
    listed = rows(tmp_path, f"ivory-span:power:{arc_key}  left out: supply current 1.5% off leakage",
                  f"ivory-span:power:{INPUT_KEY}  left out: supply current 3% off leakage")
    assert pending.power_findings(listed, [tmp_path / "lib"]) == (2, [])

    # A row must name power that is left out
    write_summary(tmp_path / "lib", {"A": (0.2, True)})
    _, findings = pending.power_findings(listed, [tmp_path / "lib"])
    assert findings == [f"pending row 2 names {INPUT_KEY}, which is not left out",
                        f"pending row 1 names {arc_key}, which is not left out"]


def test_power_left_out_within_its_bound_is_a_finding(tmp_path):
    write_summary(tmp_path / "lib", {"A": (0.2, True)}, power={"A": power_record(0.0099, False)})
    listed = rows(tmp_path, f"ivory-span:power:{KEY.replace('B->Y', 'A->Y')}  left out")
    _, findings = pending.power_findings(listed, [tmp_path / "lib"])
    assert len(findings) == 1 and "within 1%" in findings[0]


@pytest.mark.parametrize("damage", ["no power", "no input list", "written as text", "no share"])
def test_a_garbled_power_record_fails(tmp_path, damage):
    path = write_summary(tmp_path / "lib", {"A": (0.2, True)})
    summary = json.loads(path.read_text())
    if damage == "no power":
        del summary["arcs"][0]["power"]
    elif damage == "no input list":
        del summary["input_power"]
    elif damage == "written as text":
        summary["arcs"][0]["power"]["written"] = "yes"
    else:
        del summary["arcs"][0]["power"]["supply_share"]
    path.write_text(json.dumps(summary))
    if damage == "no power":
        _, findings = pending.power_findings(rows(tmp_path), [tmp_path / "lib"])
        assert findings == [f"{path}: {KEY.replace('B->Y', 'A->Y')} has no power record"]
        return
    with pytest.raises(PendingError, match="sg13g2_nand2_1.json: garbled"):
        pending.power_findings(rows(tmp_path), [tmp_path / "lib"])


def test_left_out_rows_name_each_part_with_its_figure(tmp_path):
    path = write_summary(tmp_path / "lib", {"A": (0.2, True), "B": (1.4, False)},
                         power={"A": power_record(0.0158, False)},
                         inputs=[{"pin": "A", "when": "!B"} | power_record(0.0494, False),
                                 {"pin": "B", "when": "!A"} | power_record(0.002, True)])
    summary = json.loads(path.read_text())
    summary["arcs"][1]["heldout"] = {"percent": 5.0, "picoseconds": 2.0, "written": False,
                                     "worst": {"ratio": 1.4, "percent": 7.0, "table": "default/cell_rise",
                                               "slew": 0.5, "load": 0.02}}
    summary["arcs"][1]["worst_midpoint"] = {"ratio": 0.5, "percent": 2.5, "table": "default/cell_fall",
                                            "slew": 0.25, "load": 0.01}
    path.write_text(json.dumps(summary))
    found = pending.left_out_rows([tmp_path / "lib"], "make lib at abc1234")
    for row in found:
        print(row)
    arc_a = KEY.replace("B->Y", "A->Y")
    assert found == [
        f"ivory-span:power:{arc_a}  left out: the supply current was still 1.580% of the internal energies "
        "off leakage after the last window, against 1% (make lib at abc1234)",
        f"ivory-span:arc:{KEY}  left out: held-out error 7.00% (1.40 of the bound) in default/cell_rise at slew 0.5 "
        "and load 0.02, against 5% or 2 ps (make lib at abc1234)",
        f"ivory-span:power:{INPUT_KEY}  left out: the supply current was still 4.940% of the internal energies "
        "off leakage after the last window, against 1% (make lib at abc1234)"]

    # The rows it prints satisfy the gates
    listed = rows(tmp_path, *found)
    assert pending.power_findings(listed, [tmp_path / "lib"])[1] == []
    assert pending.heldout_findings(listed, [tmp_path / "lib"])[1] == []


@pytest.mark.parametrize("heldout_ratio, between, named", [
    (1.1, 1.3, "error between grid points 6.50% (1.30 of the bound) in default/cell_fall at slew 4.5 and load "
               "0.003, with index_1 and index_2 at the point limit"),
    (1.3, 1.1, "held-out error 6.50% (1.30 of the bound) in default/cell_rise at slew 4.2 and load 0.002"),
])
def test_the_row_of_an_arc_left_out_names_the_greater_error(tmp_path, heldout_ratio, between, named):
    path = write_summary(tmp_path / "lib", {"B": (heldout_ratio, False, between)})
    summary = json.loads(path.read_text())
    arc = summary["arcs"][0]
    arc["capped"] = ["index_1", "index_2"]
    arc["heldout"] |= {"percent": 5.0, "picoseconds": 2.0}
    arc["heldout"]["worst"] |= {"percent": 5 * heldout_ratio, "table": "default/cell_rise", "slew": 4.2, "load": 0.002}
    arc["worst_midpoint"] |= {"percent": 5 * between, "table": "default/cell_fall", "slew": 4.5, "load": 0.003}
    path.write_text(json.dumps(summary))
    assert pending.left_out_rows([tmp_path / "lib"], "make lib at abc1234") == [
        f"ivory-span:arc:{KEY}  left out: {named}, against 5% or 2 ps (make lib at abc1234)"]


def test_left_out_command(tmp_path):
    write_summary(tmp_path / "lib", {"A": (0.2, True)}, power={"A": power_record(0.0158, False)})
    result = ivory(tmp_path, "left-out", "--fragments", "lib", "--run", "make lib at abc1234")
    assert result.returncode == 0 and result.stdout.count("ivory-span:power:") == 1
    result = ivory(tmp_path, "left-out", "--fragments", "absent", "--run", "x")
    assert result.returncode == 2 and "no folder absent" in result.stderr


# Closure records of reduced-supply cells

def closure(greatest: float, written: bool) -> dict:
    record = json.loads(json.dumps(CLOSED))
    record["closure"]["greatest"]["value"] = greatest
    record["written"] = written
    return record


def test_a_closed_cell_passes(tmp_path):
    write_summary(tmp_path / "lib", {"A": (0.2, True)}, limits=closure(5.2, True))
    assert pending.closure_findings(rows(tmp_path), [tmp_path / "lib"], LOWERED) == (1, [])


def test_a_written_cell_just_past_s_fails(tmp_path):
    write_summary(tmp_path / "lib", {"A": (0.2, True)}, limits=closure(5.2001, True))
    count, findings = pending.closure_findings(rows(tmp_path), [tmp_path / "lib"], LOWERED)
    print(findings)
    assert count == 1 and len(findings) == 1 and "5.2001 past S = 5.2" in findings[0]


def test_a_cell_left_out_must_stand_on_the_list(tmp_path):
    write_summary(tmp_path / "lib", {"A": (0.2, True)}, limits=closure(6.1, False))
    _, findings = pending.closure_findings(rows(tmp_path), [tmp_path / "lib"], LOWERED)
    assert findings == [f"{CELL_ROW} is left out for a transition past S but does not stand on the pending list"]
    listed = rows(tmp_path, f"{CELL_ROW}  left out: its greatest transition is 6.1")
    assert pending.closure_findings(listed, [tmp_path / "lib"], LOWERED) == (1, [])


def test_a_cell_left_out_within_s_is_a_finding(tmp_path):
    write_summary(tmp_path / "lib", {"A": (0.2, True)}, limits=closure(5.2, False))
    listed = rows(tmp_path, f"{CELL_ROW}  left out")
    _, findings = pending.closure_findings(listed, [tmp_path / "lib"], LOWERED)
    assert len(findings) == 1 and "left out with every transition within S = 5.2" in findings[0]


def test_a_nominal_corner_has_no_closure_record(tmp_path):
    write_summary(tmp_path / "lib", {"A": (0.2, True)}, limits=None)
    assert pending.closure_findings(rows(tmp_path), [tmp_path / "lib"], set()) == (0, [])


@pytest.mark.parametrize("damage", ["no record", "no limits.json"])
def test_a_reduced_corner_without_its_records_is_a_finding(tmp_path, damage):
    path = write_summary(tmp_path / "lib", {"A": (0.2, True)}, limits=None if damage == "no record" else CLOSED)
    if damage == "no limits.json":
        (path.parent.parent / "limits.json").unlink()
    _, findings = pending.closure_findings(rows(tmp_path), [tmp_path / "lib"], LOWERED)
    assert len(findings) == 1
    assert ("no limits record" if damage == "no record" else "without limits.json") in findings[0]


@pytest.mark.parametrize("damage", ["written as text", "no greatest", "no end"])
def test_a_garbled_closure_record_fails(tmp_path, damage):
    record = closure(5.0, True)
    if damage == "written as text":
        record["written"] = "yes"
    elif damage == "no greatest":
        del record["closure"]["greatest"]
    else:
        del record["slew_end"]
    write_summary(tmp_path / "lib", {"A": (0.2, True)}, limits=record)
    with pytest.raises(PendingError, match="sg13g2_nand2_1.json: garbled"):
        pending.closure_findings(rows(tmp_path), [tmp_path / "lib"], LOWERED)


def test_left_out_rows_name_a_cell_past_s(tmp_path):
    write_summary(tmp_path / "lib", {"A": (0.2, True)}, limits=closure(6.1, False))
    found = pending.left_out_rows([tmp_path / "lib"], "make lib at abc1234")
    assert found == [f"{CELL_ROW}  left out: its greatest transition is 6.1 in B->Y default/fall_transition at "
                     "slew 5.2 and load 0.21, past S = 5.2 (make lib at abc1234)"]
    assert pending.closure_findings(rows(tmp_path, *found), [tmp_path / "lib"], LOWERED)[1] == []
