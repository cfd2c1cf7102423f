# Test net case index

import copy
import json
import math
import os
import tomllib
from pathlib import Path

import pytest

from ivory_span.dcalc.cases import CaseError, read

NETS = Path(__file__).resolve().parents[1] / "cases" / "nets"
INDEX = NETS / "cases.toml"
BROKEN = "five_sink_tree"
POSITION = 3


def value(item) -> str:
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, float) and math.isinf(item):
        return "inf" if item > 0 else "-inf"
    return json.dumps(item)


def dump(data: dict) -> str:
    lines = []
    for table, entries in data.items():
        for entry in entries:
            lines += ["", f"[[{table}]]"]
            lines += [f"{key} = {value(item)}" for key, item in entry.items() if key != "driver"]
            for driver in entry.get("driver", []):
                lines += ["", f"[[{table}.driver]]"] + [f"{key} = {value(item)}" for key, item in driver.items()]
    return "\n".join(lines) + "\n"


def committed(folder: Path) -> dict:
    """The committed index, with its files named relative to folder."""
    data = tomllib.loads(INDEX.read_text())
    for case in data["case"]:
        for key in ("spef", "partition", "netlist"):
            case[key] = os.path.relpath(NETS / case[key], folder)
    return data


def broken_case(data: dict) -> dict:
    return next(case for case in data["case"] if case["name"] == BROKEN)


def write(folder: Path, data: dict) -> Path:
    path = folder / "cases.toml"
    path.write_text(dump(data))
    return path


def test_the_committed_index_reads():
    found = read(INDEX)
    print(", ".join(f"{case.name} ({case.kind})" for case in found))
    assert len(found) == 10
    assert {case.kind for case in found} == {"tree", "bus", "mesh"}
    three = found[0]
    assert three.train_slews == (8.3e-12, 83e-12)
    assert three.driver("ud:Y").held_out == ("u2:A",)


def test_the_rewritten_index_reads_like_the_committed_one(tmp_path):
    assert [case.name for case in read(write(tmp_path, committed(tmp_path)))] == [case.name for case in read(INDEX)]


# one fault of the five-sink tree

def drop_pins(case):
    del case["pins"]


def add_colour(case):
    case["colour"] = "red"


def foreign_driver(case):
    case["driver"][0]["pin"] = "ux:Y"


def sink_twice(case):
    case["driver"][0]["train"].append(case["driver"][0]["held_out"][0])


def no_sink(case):
    case["driver"][0]["train"] = []
    case["driver"][0]["held_out"] = []


def no_training_sink(case):
    driver = case["driver"][0]
    driver["held_out"] += driver["train"]
    driver["train"] = []


def slew_twice(case):
    case["held_out_slews_ps"].append(case["train_slews_ps"][0])


def zero_slew(case):
    case["train_slews_ps"][0] = 0


def negative_slew(case):
    case["held_out_slews_ps"][-1] = -290


def missing_spef(case):
    case["spef"] = "gone.spef"


# The key checks run before the name is read, so they name the case by its place in the index
@pytest.mark.parametrize("fault, where, says", [
    (drop_pins, f"case {BROKEN}: ", "missing keys ['pins']"),
    (add_colour, f"case {BROKEN}: ", "unknown keys ['colour']"),
    (foreign_driver, f"case {BROKEN}, driver 1: ", "driver 'ux:Y' is not one of the case's pins"),
    (sink_twice, f"case {BROKEN}, driver 1: ", "u1:A is both a training and a held-out sink"),
    (no_sink, f"case {BROKEN}, driver 1: ", "driver ud:Y has no sink"),
    (no_training_sink, f"case {BROKEN}: ", "no driver has a training sink"),
    (slew_twice, f"case {BROKEN}: ", "a slew is both a training and a held-out slew"),
    (zero_slew, f"case {BROKEN}: ", "train_slews_ps must be a list of positive numbers"),
    (negative_slew, f"case {BROKEN}: ", "held_out_slews_ps must be a list of positive numbers"),
    (missing_spef, f"case {BROKEN}: ", "gone.spef does not exist"),
])
def test_a_bad_case_names_the_file_and_the_case(tmp_path, fault, where, says):
    data = committed(tmp_path)
    fault(broken_case(data))
    path = write(tmp_path, data)
    with pytest.raises(CaseError) as caught:
        read(path)
    message = str(caught.value)
    print(message)
    assert message.startswith(f"{path}: {where}")
    assert says in message


def test_an_unknown_top_level_table_fails(tmp_path):
    data = committed(tmp_path)
    data["nets"] = [{"name": "tree"}]
    path = write(tmp_path, data)
    with pytest.raises(CaseError, match="unknown table nets") as caught:
        read(path)
    assert str(path) in str(caught.value)


def test_a_case_named_twice_fails(tmp_path):
    data = committed(tmp_path)
    data["case"].append(copy.deepcopy(broken_case(data)))
    path = write(tmp_path, data)
    with pytest.raises(CaseError) as caught:
        read(path)
    assert str(caught.value) == f"{path}: case {BROKEN} is named twice"


def test_a_garbled_index_fails(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text(INDEX.read_text().replace('name = "bus_3"', 'name = "bus_3'))
    with pytest.raises(CaseError) as caught:
        read(path)
    print(caught.value)
    assert str(caught.value).startswith(f"{path}: ")


def test_a_missing_index_fails(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(CaseError, match="cannot be read") as caught:
        read(path)
    assert str(path) in str(caught.value)


# limits the reader does not yet hold

def test_an_infinite_slew_fails(tmp_path):
    data = committed(tmp_path)
    broken_case(data)["train_slews_ps"][1] = math.inf
    with pytest.raises(CaseError, match=f"case {BROKEN}"):
        read(write(tmp_path, data))


def test_an_infinite_driver_resistance_fails(tmp_path):
    data = committed(tmp_path)
    broken_case(data)["driver"][0]["ohms"] = math.inf
    with pytest.raises(CaseError, match=f"case {BROKEN}"):
        read(write(tmp_path, data))


def test_an_index_that_is_not_utf8_fails(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_bytes(b"\xff\xfe" + INDEX.read_bytes())
    with pytest.raises(CaseError, match=str(path)):
        read(path)


def test_a_case_without_a_name_is_named_by_its_position(tmp_path):
    data = committed(tmp_path)
    del broken_case(data)["name"]
    path = write(tmp_path, data)
    with pytest.raises(CaseError) as caught:
        read(path)
    print(caught.value)
    assert str(caught.value) == f"{path}: case {POSITION}: unknown keys [], missing keys ['name']"
