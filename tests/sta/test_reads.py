# OpenSTA read check

import re
from pathlib import Path

import pytest

from ivory_span.liberty.merge import merge
from ivory_span.liberty.writer import library_text
from ivory_span.sta import reads
from ivory_span.sta.reads import Row, StaError

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "lib" / "sky130hd" / "tt_025C_1v80" / "cells"
FRAGMENTS = [CELLS / "sky130_fd_sc_hd__buf_8.lib", CELLS / "sky130_fd_sc_hd__xor2_1.lib"]

VERILOG = """\
module top (a, b, y);
  input a;
  input b;
  output y;
  wire n1;
  sky130_fd_sc_hd__buf_8 u1 (.A(a), .X(n1));
  sky130_fd_sc_hd__xor2_1 u2 (.A(n1), .B(b), .X(y));
endmodule
"""

SPEF = """\
*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE "unset"
*VENDOR "ivory-span"
*PROGRAM "tests"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
a I
b I
y O

*D_NET a 0.001
*CONN
*P a I
*I u1:A I
*CAP
1 a 0.0005
2 u1:A 0.0005
*RES
1 a u1:A 10
*END

*D_NET n1 0.01
*CONN
*I u1:X O
*I u2:A I
*CAP
1 u1:X 0.005
2 u2:A 0.005
*RES
1 u1:X u2:A 100
*END

*D_NET b 0.001
*CONN
*P b I
*I u2:B I
*CAP
1 b 0.0005
2 u2:B 0.0005
*RES
1 b u2:B 10
*END

*D_NET y 0.001
*CONN
*I u2:X O
*P y O
*CAP
1 u2:X 0.0005
2 y 0.0005
*RES
1 u2:X y 10
*END
"""

# Every value differs, rise from fall too, so that a swapped edge or arc shows
SDF = """\
// SDF of the two-cell test design
(DELAYFILE
  (SDFVERSION "3.0")
  // header comment
  (DESIGN "top")
  (VENDOR "ivory-span")
  (PROGRAM "tests")
  (VERSION "1")
  (DIVIDER /)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "top")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT a u1/A (0.010:0.010:0.010) (0.011:0.011:0.011))
        (INTERCONNECT u1/X u2/A (0.020:0.020:0.020) (0.021:0.021:0.021))
        (INTERCONNECT b u2/B (0.030:0.030:0.030) (0.031:0.031:0.031))
        (INTERCONNECT u2/X y (0.040:0.040:0.040) (0.041:0.041:0.041))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__buf_8")
    (INSTANCE u1)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.100:0.100:0.100) (0.110:0.110:0.110))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__xor2_1")
    (INSTANCE u2)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.200:0.200:0.200) (0.210:0.210:0.210))
        (IOPATH B X (0.300:0.300:0.300) (0.310:0.310:0.310))
        (COND (B == 1'b0) (IOPATH A X (0.220:0.220:0.220) (0.230:0.230:0.230)))
      )
    )
  )
)
"""

CLEAN_ROWS = [Row("cell arcs", 7, 7), Row("internal net arcs", 1, 1),
              Row("net arcs from primary inputs", 2, 2), Row("net arcs to primary outputs", 1, 1)]


@pytest.fixture(scope="module")
def liberty(tmp_path_factory) -> Path:
    """The buf_8 and xor2_1 fragments of tt_025C_1v80 merged into one library."""
    path = tmp_path_factory.mktemp("liberty") / "two_cells.lib"
    path.write_text(library_text(merge(FRAGMENTS)))
    return path


def design(folder: Path, sdf: str = SDF, spef: str = SPEF) -> tuple[Path, str, Path, Path]:
    """The Verilog, SPEF and SDF written into folder, as the arguments of check_reads after liberty."""
    folder.mkdir(parents=True, exist_ok=True)
    files = {"top.v": VERILOG, "top.spef": spef, "top.sdf": sdf}
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder / "top.v", "top", folder / "top.spef", folder / "top.sdf"


def without(text: str, *keys: str) -> str:
    """The text less the one line that holds each key."""
    lines = text.split("\n")
    for key in keys:
        found = [line for line in lines if key in line]
        assert len(found) == 1, f"{key!r} is on {len(found)} lines"
        lines.remove(found[0])
    return "\n".join(lines)


def check(liberty: Path, folder: Path, **texts) -> reads.Reads:
    verilog, top, spef, sdf = design(folder / "inputs", **texts)
    print(f"  reading the two-cell design in {folder}", flush=True)
    return reads.check_reads(liberty, verilog, top, spef, sdf, folder / "run")


# Clean reads

def test_clean_reads_annotate_every_arc(liberty, tmp_path):
    found = check(liberty, tmp_path)
    assert found.rows == CLEAN_ROWS
    assert found.log == tmp_path / "run" / "sta.log"
    assert "Unannotated Arcs" in found.log.read_text()


# One arc short of full annotation

@pytest.mark.parametrize("key, delay_type, item", [
    ("INTERCONNECT a u1/A", "net arcs from primary inputs", "primary input net a -> u1/A"),
    ("INTERCONNECT u1/X u2/A", "internal net arcs", "internal net u1/X -> u2/A"),
    ("INTERCONNECT u2/X y", "net arcs to primary outputs", "primary output net u2/X -> y"),
    ("IOPATH A X (0.100", "cell arcs", "delay u1/A -> u1/X"),
])
def test_one_unannotated_arc_fails(liberty, tmp_path, key, delay_type, item):
    total = {row.delay_type: row.total for row in CLEAN_ROWS}[delay_type]
    with pytest.raises(StaError, match=re.escape(f"{delay_type}: {total - 1} of {total} annotated, first '{item}'")):
        check(liberty, tmp_path, sdf=without(SDF, key))


def test_first_unannotated_item_of_the_first_short_row_is_named(liberty, tmp_path):
    # Two rows short, and the list sorts b before u1/X
    sdf = without(SDF, "INTERCONNECT u1/X u2/A", "INTERCONNECT b u2/B", "INTERCONNECT a u1/A")
    with pytest.raises(StaError, match=re.escape("internal net arcs: 0 of 1 annotated, "
                                                 "first 'internal net u1/X -> u2/A'")):
        check(liberty, tmp_path, sdf=sdf)
    sdf = without(SDF, "INTERCONNECT b u2/B", "INTERCONNECT a u1/A")
    with pytest.raises(StaError, match=re.escape("from primary inputs: 0 of 2 annotated, "
                                                 "first 'primary input net a -> u1/A'")):
        check(liberty, tmp_path, sdf=sdf)


# Messages, exits and inputs

def test_warning_line_fails(liberty, tmp_path):
    sdf = SDF.replace("        (INTERCONNECT b u2/B", "        (INTERCONNECT b u3/A (0.030:0.030:0.030))\n"
                      "        (INTERCONNECT b u2/B")
    with pytest.raises(StaError, match=r"sta\.log:1: Warning 186: .* pin u3/A not found"):
        check(liberty, tmp_path, sdf=sdf)


def test_condition_without_parentheses_warns_and_fails(liberty, tmp_path):
    # OpenSTA matches COND against the Liberty sdf_cond "(B == 1'b0)" ignoring only blanks
    sdf = SDF.replace("(COND (B == 1'b0)", "(COND B == 1'b0")
    with pytest.raises(StaError, match=r"sta\.log:1: Warning 191: .*IOPATH A -> X not found"):
        check(liberty, tmp_path, sdf=sdf)


def test_garbled_sdf_fails(liberty, tmp_path):
    with pytest.raises(StaError, match=r"sta\.log:\d+: Error: \d+ .*top\.sdf line \d+, syntax error"):
        check(liberty, tmp_path, sdf=SDF[:len(SDF) // 2])


def test_garbled_spef_fails(liberty, tmp_path):
    with pytest.raises(StaError, match=r"sta\.log:\d+: Error: \d+ .*top\.spef line \d+, syntax error"):
        check(liberty, tmp_path, spef=SPEF[:len(SPEF) // 2])


def test_missing_sdf_fails(liberty, tmp_path):
    verilog, top, spef, sdf = design(tmp_path / "inputs")
    sdf.unlink()
    with pytest.raises(StaError, match=r"sta\.log:1: Error: cannot read file .*top\.sdf"):
        reads.check_reads(liberty, verilog, top, spef, sdf, tmp_path / "run")


def test_missing_tool_fails(liberty, tmp_path, monkeypatch):
    verilog, top, spef, sdf = design(tmp_path / "inputs")
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(StaError, match=r"OpenSTA \(sta\) is not on the PATH"):
        reads.check_reads(liberty, verilog, top, spef, sdf, tmp_path / "run")


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(StaError, match=r"exit\.log:0: sta exited with 3, printing nothing"):
        reads.run(tmp_path, "exit", ["exit 3"])


def test_unquotable_path_fails(liberty, tmp_path):
    verilog, top, spef, sdf = design(tmp_path / "inputs")
    with pytest.raises(StaError, match="one Tcl word"):
        reads.check_reads(liberty, verilog, "top}", spef, sdf, tmp_path / "run")


# Report parsing

@pytest.fixture(scope="module")
def clean_lines(liberty, tmp_path_factory) -> list[str]:
    folder = tmp_path_factory.mktemp("clean")
    return check(liberty, folder).log.read_text().splitlines()


def edited(lines: list[str], *changes: tuple[str, str | None]) -> list[str]:
    """The lines with the first line that starts with each old text replaced, or dropped where new is None."""
    result = list(lines)
    for old, new in changes:
        found = [number for number, line in enumerate(result) if line.startswith(old)]
        assert found, f"no line starts with {old!r}"
        if new is None:
            del result[found[0]]
        else:
            result[found[0]] = new
    return result


def test_parse_clean_log(clean_lines):
    assert reads.parse_reads(Path("sta.log"), clean_lines).rows == CLEAN_ROWS


SUMS = "                                     11"


@pytest.mark.parametrize("changes, message", [
    ([("cell arcs", "cell arcs                             7           seven       0")], "unparsed line"),
    ([("cell arcs", "cell arc                              7           7           0")], "expected the row cell arcs"),
    ([("cell arcs", "cell arcs                             7           7           1")], "do not add up to 7"),
    ([("cell arcs", "cell arcs                             8           7           1"),
      (SUMS, "                                     12          11           1")], "cell arcs: 7 of 8 annotated"),
    ([(SUMS, "                                     12          11           1")], "do not match the rows"),
    ([(SUMS, "                                     11          11           1")], "do not match the rows"),
    ([("Unannotated Arcs", "Annotated Arcs")], "expected Unannotated Arcs"),
    ([("Delay type", "Delay kind                        Total    Annotated   Annotated")], "table title"),
    ([("----", "---------------------------------------------------------------")], "expected a rule"),
    ([("net arcs to primary outputs", None)], "expected the row net arcs to primary outputs"),
    ([("Unannotated Arcs", None)], "ends before its list title"),
    ([("end report_annotated_delay", None)], "missing or cut short"),
    ([("begin report_annotated_delay", None)], "unparsed line"),
])
def test_parse_fails_just_past_each_rule(clean_lines, changes, message):
    with pytest.raises(StaError, match=re.escape(message)):
        reads.parse_reads(Path("sta.log"), edited(clean_lines, *changes))


def test_parse_fails_on_an_empty_table(clean_lines):
    end = clean_lines.index("end report_annotated_delay")
    lines = ["begin report_annotated_delay"] + clean_lines[end:]
    with pytest.raises(StaError, match="table is missing"):
        reads.parse_reads(Path("sta.log"), lines)


def test_parse_fails_on_a_design_without_arcs(clean_lines):
    lines = [re.sub(r"\d+", "0", line) if re.search(r"\d+ +\d+ +\d+$", line) else line for line in clean_lines]
    with pytest.raises(StaError, match="no arc to annotate"):
        reads.parse_reads(Path("sta.log"), lines)


def inserted(lines: list[str], before: str, *new: str) -> list[str]:
    at = lines.index(before)
    return lines[:at] + list(new) + lines[at:]


def test_parse_fails_on_a_listed_item_or_a_stray_line(clean_lines):
    listed = inserted(clean_lines, "end report_annotated_delay", " internal net       u1/X -> u2/A ")
    with pytest.raises(StaError, match="'internal net u1/X -> u2/A' is listed as unannotated"):
        reads.parse_reads(Path("sta.log"), listed)
    stray = inserted(clean_lines, "end report_annotated_delay", " something else")
    with pytest.raises(StaError, match="unparsed line ' something else' in the list"):
        reads.parse_reads(Path("sta.log"), stray)
    after = clean_lines + ["Done"]
    with pytest.raises(StaError, match="unparsed line 'Done'"):
        reads.parse_reads(Path("sta.log"), after)


# Parasitic annotation

def spef_without(text: str, start: str, end: str) -> str:
    """The SPEF text less the lines from the one that starts with start to the next that starts with end."""
    lines = text.split("\n")
    first = lines.index(start)
    last = next(k for k in range(first, len(lines)) if lines[k].startswith(end))
    return "\n".join(lines[:first] + lines[last + 1:])


def test_net_missing_from_the_spef_fails(liberty, tmp_path):
    spef = spef_without(SPEF, "*D_NET n1 0.01", "*END")
    with pytest.raises(StaError, match="the SPEF leaves 1 of the drivers unannotated, first u1/X"):
        check(liberty, tmp_path, spef=spef)


def test_load_missing_from_the_spef_fails(liberty, tmp_path):
    spef = SPEF.replace("1 u1:X u2:A 100\n", "")
    with pytest.raises(StaError, match="the SPEF leaves 1 of the drivers partially unannotated, first u1/X"):
        check(liberty, tmp_path, spef=spef)


@pytest.mark.parametrize("changes, message", [
    ([("Found 0 unannotated drivers.", "Found 0 unannotated driver.")], "unparsed line"),
    ([("Found 0 unannotated drivers.", None)], "unparsed line"),
    ([("Found 0 partially unannotated drivers.", None)], "has 1 of its 2 counts"),
    ([("Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers.")],
     "leaves 1 of the drivers partially unannotated"),
])
def test_parasitic_parse_fails_just_past_each_rule(clean_lines, changes, message):
    with pytest.raises(StaError, match=re.escape(message)):
        reads.parse_reads(Path("sta.log"), edited(clean_lines, *changes))


# Edges

def arc_edges(liberty: Path, folder: Path, from_pin: str, to_pin: str, sdf: str = SDF) -> list[reads.Arc]:
    verilog, top, spef, sdf_path = design(folder / "inputs", sdf=sdf)
    print(f"  reporting the edges from {from_pin} to {to_pin} in {folder}", flush=True)
    return reads.edges(liberty, verilog, top, spef, sdf_path, folder / "run", from_pin, to_pin)


def delays(arcs: list[reads.Arc]) -> dict[tuple[str, str, str], tuple[float, float]]:
    return {(arc.when, arc.from_transition, arc.to_transition): (arc.min, arc.max) for arc in arcs}


def test_condition_value_differs_from_the_default(liberty, tmp_path):
    arcs = arc_edges(liberty, tmp_path, "u2/A", "u2/X")
    assert len(arcs) == 8
    assert {arc.role for arc in arcs} == {"combinational"}
    assert delays(arcs) == {
        ("!B", "rise", "rise"): (0.22, 0.22), ("!B", "fall", "fall"): (0.23, 0.23),
        ("B", "fall", "rise"): (0.2, 0.2), ("B", "rise", "fall"): (0.21, 0.21),
        ("", "fall", "rise"): (0.2, 0.2), ("", "rise", "fall"): (0.21, 0.21),
        ("", "rise", "rise"): (0.2, 0.2), ("", "fall", "fall"): (0.21, 0.21)}
    assert (tmp_path / "run" / "edges.log").is_file()


def test_default_after_condition_overwrites_it(liberty, tmp_path):
    # OpenSTA lets an IOPATH without COND annotate every arc of its path, so a later one wins
    line = "        (COND (B == 1'b0) (IOPATH A X (0.220:0.220:0.220) (0.230:0.230:0.230)))"
    sdf = without(SDF, "(COND (B == 1'b0)").replace("        (IOPATH A X (0.200", line + "\n        (IOPATH A X (0.200")
    arcs = delays(arc_edges(liberty, tmp_path, "u2/A", "u2/X", sdf))
    assert arcs[("!B", "rise", "rise")] == (0.2, 0.2)
    assert arcs[("!B", "fall", "fall")] == (0.21, 0.21)


def test_wire_edges_keep_rise_and_fall(liberty, tmp_path):
    arcs = arc_edges(liberty, tmp_path, "a", "u1/A")
    assert [arc.role for arc in arcs] == ["wire", "wire"]
    assert delays(arcs) == {("", "rise", "rise"): (0.01, 0.01), ("", "fall", "fall"): (0.011, 0.011)}


def test_edges_of_a_design_with_an_unannotated_arc_fail(liberty, tmp_path):
    # report_edges would print the delay calculator's value for the dropped wire
    with pytest.raises(StaError, match=re.escape("internal net arcs: 0 of 1 annotated")):
        arc_edges(liberty, tmp_path, "u1/X", "u2/A", without(SDF, "INTERCONNECT u1/X u2/A"))


def test_edges_of_a_missing_pin_fail(liberty, tmp_path):
    with pytest.raises(StaError, match=r"edges\.log:\d+: Error \d+: .*pin u9/A not found"):
        arc_edges(liberty, tmp_path, "u9/A", "u2/X")


def test_edges_between_unconnected_pins_fail(liberty, tmp_path):
    with pytest.raises(StaError, match="lists no arc from u1/A to u2/X"):
        arc_edges(liberty, tmp_path, "u1/A", "u2/X")


@pytest.mark.parametrize("line, message", [
    ("  ^ -> ^ 0.100000", "unparsed line"),
    ("  ^ -> ^ 0.100000:0.100000 disabled", "unparsed line"),
    ("  Disabled by constant", "unparsed line"),
    ("B -> X combinational", "does not run from A to X"),
])
def test_edge_parse_fails_just_past_each_rule(clean_lines, line, message):
    report = ["begin report_edges", "A -> X combinational", "  ^ -> ^ 0.100000:0.100000"]
    assert len(reads.parse_edges(Path("edges.log"), clean_lines + report + ["end report_edges"], "A", "X")) == 1
    with pytest.raises(StaError, match=message):
        reads.parse_edges(Path("edges.log"), clean_lines + report + [line, "end report_edges"], "A", "X")


def test_edge_parse_needs_every_report(clean_lines):
    with pytest.raises(StaError, match="report_edges report is missing"):
        reads.parse_edges(Path("edges.log"), clean_lines, "A", "X")
    report = ["begin report_edges", "A -> X combinational", "  ^ -> ^ 0.100000:0.100000", "end report_edges"]
    with pytest.raises(StaError, match="report_annotated_delay report is missing"):
        reads.parse_edges(Path("edges.log"), report, "A", "X")
