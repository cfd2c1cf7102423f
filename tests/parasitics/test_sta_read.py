# OpenSTA reads the test nets

import re
import tomllib
from pathlib import Path

import pytest

from tests import sta

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
INDEX = CASES / "nets" / "cases.toml"
LIBERTY = ROOT / "lib" / "sky130hd" / "tt_025C_1v80" / "cells" / "sky130_fd_sc_hd__inv_1.lib"
MARKER = "spef read"

PROBLEM = re.compile(r"\b(Warning|Error)\b")
FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
MODULE = re.compile(r"^module (\w+) \(")
INSTANCE = re.compile(r"^\s*\w+ (\w+) \(\.A\((\w+)\), \.Y\((\w+)\)\);$")
INPUT = re.compile(r"^\s*input (\w+);$")


class AnnotationError(ValueError):
    pass


def spef_files() -> list[Path]:
    """The test nets' SPEF. The small design's SPEF goes with its mapped netlist, which Yosys writes,
    and OpenSTA reads it there (tests/design/test_views.py and make views)."""
    return sorted((CASES / "nets").rglob("*.spef"))


# OpenSTA

def run_sta(tmp_path: Path, spef: Path, verilog: Path, design: str) -> str:
    lines = [f"read_liberty {LIBERTY}", f"read_verilog {verilog}", f"link_design {design}", f"read_spef {spef}",
             f'puts "{MARKER}"', "report_parasitic_annotation -report_unannotated"]
    result = sta.run(tmp_path, lines, "read.tcl", spef.name)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        output += f"\nexit status {result.returncode}"
    return output


def problems(output: str) -> list[str]:
    """Every line with a warning or error, the exit status, and a missing marker."""
    found = [line for line in output.split("\n") if PROBLEM.search(line) or line.startswith("exit status")]
    if MARKER not in output.split("\n"):
        found.append(f"no line {MARKER!r} after read_spef")
    return found


def annotation(output: str) -> tuple[list[str], dict[str, list[str]]]:
    """The unannotated drivers and the partially unannotated drivers with their loads, from the
    lines after the marker."""
    lines = output.rstrip("\n").split("\n")
    if MARKER not in lines:
        raise AnnotationError(f"no line {MARKER!r}")
    lines = lines[lines.index(MARKER) + 1:]
    sections = {}
    while lines:
        line = lines.pop(0)
        title = FOUND.match(line)
        if not title or title.group(2) in sections:
            raise AnnotationError(f"unparsed line {line!r}")
        count, kind = int(title.group(1)), title.group(2)
        drivers: dict[str, list[str]] = {}
        while lines and not FOUND.match(lines[0]):
            line = lines.pop(0)
            if re.fullmatch(r" \S+", line):
                drivers[line.strip()] = []
            elif re.fullmatch(r"  \S+", line) and kind == "partially unannotated" and drivers:
                drivers[list(drivers)[-1]].append(line.strip())
            else:
                raise AnnotationError(f"{kind}: unparsed line {line!r}")
        if len(drivers) != count:
            raise AnnotationError(f"{kind}: {count} drivers announced, {len(drivers)} listed")
        sections[kind] = drivers
    if set(sections) != {"unannotated", "partially unannotated"}:
        raise AnnotationError(f"the report holds {', '.join(sorted(sections)) or 'nothing'}, not both sections")
    return sorted(sections["unannotated"]), sections["partially unannotated"]


# Expected annotation

def design_of(verilog: Path) -> tuple[str, list[str]]:
    """The module's name and every driver in it: its input ports and every instance output."""
    name, drivers = None, []
    for line in verilog.read_text().split("\n"):
        if match := MODULE.match(line):
            name = match.group(1)
        elif match := INPUT.match(line):
            drivers.append(match.group(1))
        elif match := INSTANCE.match(line):
            drivers.append(f"{match.group(1)}/Y")
    if name is None:
        pytest.fail(f"{verilog.name} has no module line")
    return name, drivers


def extracted_drivers(spef: Path) -> list[str]:
    """The output pin of every *D_NET's *CONN, name map resolved, as OpenSTA prints pins."""
    text = spef.read_text()
    name_map = dict(re.findall(r"^(\*\d+) (\S+)$", text, re.M))
    found = []
    for instance, pin in re.findall(r"^\*I (\*?\w+):(\w+) O\b", text, re.M):
        found.append(f"{name_map.get(instance, instance)}/{pin}")
    return found


def cut_off(spef: Path) -> dict[str, list[str]]:
    """The loads OpenSTA must find cut off in a listed broken case, by driver."""
    broken = {entry["spef"]: entry for entry in tomllib.loads(INDEX.read_text()).get("broken", [])}
    entry = broken.get(spef.name) if spef.parent == INDEX.parent else None
    if entry is None:
        return {}
    loads = [node.replace(":", "/") for node in entry["lost"] if not node.startswith(f"{entry['net']}:")]
    return {driver: loads for driver in extracted_drivers(spef)}


# Cases

def test_every_listed_case_has_a_spef():
    index = tomllib.loads(INDEX.read_text())
    listed = {CASES / "nets" / entry["spef"] for entry in index["case"] + index.get("broken", [])}
    found = set(spef_files())
    missing = sorted(str(path.relative_to(ROOT)) for path in listed - found)
    assert not missing, f"no file {', '.join(missing)}; run tests/cases/nets/write_cases.py"
    assert len(found) >= 11
    print(f"\n{len(found)} SPEF files under {CASES.relative_to(ROOT)}")


@pytest.mark.parametrize("spef", spef_files(), ids=lambda path: str(path.relative_to(CASES)))
def test_opensta_reads_the_spef_without_a_warning(spef, tmp_path):
    verilog = spef.with_suffix(".v")
    if not verilog.is_file():
        pytest.fail(f"{spef.name} has no netlist {verilog.name}")
    design, drivers = design_of(verilog)
    print(f"\n{spef.relative_to(ROOT)} on {verilog.name}, design {design}", flush=True)
    output = run_sta(tmp_path, spef, verilog, design)
    print(output, flush=True)
    found = problems(output)
    assert not found, "OpenSTA: " + "; ".join(found)

    # Every net with a *D_NET is annotated and no other is
    try:
        unannotated, partial = annotation(output)
    except AnnotationError as error:
        pytest.fail(f"OpenSTA's annotation report on {spef.name}: {error}")
    extracted = extracted_drivers(spef)
    assert extracted and set(extracted) <= set(drivers), f"{extracted} against the netlist's {drivers}"
    assert unannotated == sorted(set(drivers) - set(extracted))
    assert partial == cut_off(spef)


def test_opensta_fails_on_a_garbled_resistor(tmp_path):
    source = CASES / "nets" / "three_sink_tree.spef"
    if not source.is_file():
        pytest.fail(f"no file {source.relative_to(ROOT)}")
    text = source.read_text()
    line = re.search(r"^(\d+ \S+ \S+ )(\d[\d.]*)$", text.split("*RES", 1)[1], re.M)
    garbled = tmp_path / "garbled.spef"
    garbled.write_text(text.replace(line.group(0), line.group(1) + "twenty", 1))
    assert garbled.read_text() != text
    design, _ = design_of(source.with_suffix(".v"))

    output = run_sta(tmp_path, garbled, source.with_suffix(".v"), design)
    print(f"\n{output}")
    found = problems(output)
    assert any(line.startswith("Error") for line in found), found
    assert f"no line {MARKER!r} after read_spef" in found


# Report parser

CLEAN = f"""{MARKER}
Found 2 unannotated drivers.
 in
 u1/Y
Found 0 partially unannotated drivers.
"""

PARTIAL = f"""{MARKER}
Found 1 unannotated drivers.
 in
Found 1 partially unannotated drivers.
 ud/Y
  u3/A
  u2/A
"""


def test_annotation_reads_both_sections():
    assert annotation(CLEAN) == (["in", "u1/Y"], {})
    assert annotation(PARTIAL) == (["in"], {"ud/Y": ["u3/A", "u2/A"]})
    assert problems(CLEAN) == []


@pytest.mark.parametrize("text, message", [
    (CLEAN.replace("Found 2", "Found 3"), "3 drivers announced, 2 listed"),
    (CLEAN.replace(" u1/Y\n", "u1/Y\n"), "unparsed line"),
    (CLEAN.replace(" in\n", "  in\n"), "unparsed line"),
    (CLEAN[:CLEAN.index("Found 0")], "not both sections"),
    (CLEAN + "Found 0 unannotated drivers.\n", "unparsed line"),
    (CLEAN.replace(MARKER, "read"), "no line"),
    (CLEAN + "Warning: late\n", "unparsed line"),
])
def test_annotation_rejects_a_broken_report(text, message):
    with pytest.raises(AnnotationError, match=message):
        annotation(text)


def test_problems_finds_warnings_errors_and_a_missing_marker():
    assert problems("Warning: 1651 x.spef line 3, pin u9/A not found.\n" + CLEAN) == \
        ["Warning: 1651 x.spef line 3, pin u9/A not found."]
    assert problems(CLEAN.replace(MARKER, "")) == [f"no line {MARKER!r} after read_spef"]
    assert problems(CLEAN + "\nexit status 1") == ["exit status 1"]
