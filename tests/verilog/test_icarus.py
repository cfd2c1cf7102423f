# Icarus SDF testbench runs

import os
import re
import shutil
from pathlib import Path

import pytest

from ivory_span.liberty.reader import read_library
from ivory_span.verilog.bench import BenchError, bench_text
from ivory_span.verilog.icarus import Change, IcarusError, check_sdf, parse_changes, run

ROOT = Path(__file__).resolve().parents[2]
BUF_8 = ROOT / "lib" / "sky130hd" / "tt_025C_1v80" / "cells" / "sky130_fd_sc_hd__buf_8.lib"
PERIOD = 10.0

# Cell models whose specify delays differ from every SDF value, so that a dropped annotation shows
BUF_MODEL = """\
`timescale 1ns/1ps
module sky130_fd_sc_hd__buf_8 (A, X);
  input A;
  output X;
  buf (X, A);
  specify
    (A => X) = (0.500, 0.600);
  endspecify
endmodule
"""

XOR_MODEL = """\
`timescale 1ns/1ps
module sky130_fd_sc_hd__xor2_1 (A, B, X);
  input A;
  input B;
  output X;
  xor (X, A, B);
  specify
    (A => X) = (0.400, 0.400);
    if (B == 1'b0) (A => X) = (0.050, 0.050);
    (B => X) = (0.400, 0.400);
  endspecify
endmodule
"""

ONE_BUFFER = """\
`timescale 1ns/1ps
module top (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__buf_8 u1 (.A(a), .X(y));
endmodule
"""

# u1 drives u2 and u3, so that a delay put on the wrong sink shows
THREE_BUFFERS = """\
`timescale 1ns/1ps
module top (a, y, z);
  input a;
  output y;
  output z;
  wire n1;
  sky130_fd_sc_hd__buf_8 u1 (.A(a), .X(n1));
  sky130_fd_sc_hd__buf_8 u2 (.A(n1), .X(y));
  sky130_fd_sc_hd__buf_8 u3 (.A(n1), .X(z));
endmodule
"""

ONE_XOR = """\
`timescale 1ns/1ps
module top (a, b, y);
  input a;
  input b;
  output y;
  sky130_fd_sc_hd__xor2_1 u1 (.A(a), .B(b), .X(y));
endmodule
"""

TOGGLE = [{"a": 0}, {"a": 1}, {"a": 0}]


def triple(value: float) -> str:
    return f"({value:.3f}:{value:.3f}:{value:.3f})"


def delay(rise: float, fall: float) -> str:
    return f"{triple(rise)} {triple(fall)}"


def sdf_text(interconnects: list[str], cells: list[tuple[str, str, list[str]]], header: str = "") -> str:
    """An SDF in ns of the design top, from INTERCONNECT entries and (CELLTYPE, INSTANCE, IOPATH entries)."""
    lines = ["(DELAYFILE", '  (SDFVERSION "3.0")', '  (DESIGN "top")', header, "  (DIVIDER /)", "  (TIMESCALE 1ns)"]
    if interconnects:
        lines += ["  (CELL", '    (CELLTYPE "top")', "    (INSTANCE)", "    (DELAY", "      (ABSOLUTE"]
        lines += [f"        (INTERCONNECT {entry})" for entry in interconnects]
        lines += ["      )", "    )", "  )"]
    for celltype, instance, iopaths in cells:
        lines += ["  (CELL", f'    (CELLTYPE "{celltype}")', f"    (INSTANCE {instance})", "    (DELAY",
                  "      (ABSOLUTE"]
        lines += [f"        (IOPATH {entry})" for entry in iopaths]
        lines += ["      )", "    )", "  )"]
    lines.append(")")
    return "\n".join(line for line in lines if line) + "\n"


def simulate(folder: Path, design: str, models: list[str], sdf: str, ports: list[tuple[str, str]],
             steps: list[dict[str, int]], bench: str | None = None) -> list[Change]:
    """Writes the design, models and SDF into folder/inputs and runs the bench in folder/run."""
    inputs = folder / "inputs"
    inputs.mkdir(parents=True, exist_ok=True)
    files = [inputs / "top.v"]
    files[0].write_text(design)
    for k, model in enumerate(models):
        files.append(inputs / f"model{k}.v")
        files[-1].write_text(model)
    (inputs / "top.sdf").write_text(sdf)
    if bench is None:
        bench = bench_text("top", ports, "top.sdf", steps, PERIOD)
    print(f"  simulating {len(files)} files with top.sdf in {folder}", flush=True)
    return run(files, inputs / "top.sdf", bench, folder / "run")


def arrivals(changes: list[Change], output: str) -> list[tuple[str, int]]:
    """Value and time after the step of each change of output past the first step, in ps."""
    period = round(PERIOD * 1000)
    return [(change.value, change.time % period) for change in changes
            if change.output == output and change.time >= period]


def buffer_delays() -> tuple[float, float]:
    """cell_rise and cell_fall of buf_8 A to X at the second index point of both axes, in ns to 1 ps."""
    timing = read_library(BUF_8).cell("sky130_fd_sc_hd__buf_8").pin("X").timings[0]
    assert timing.related_pin == "A" and not timing.when
    return tuple(round(timing.tables[name].values[1][1], 3) for name in ("cell_rise", "cell_fall"))


# Cell delays

def test_buffer_delay_is_the_sdf_value_in_ns(tmp_path):
    rise, fall = buffer_delays()
    assert rise != fall
    sdf = sdf_text([], [("sky130_fd_sc_hd__buf_8", "u1", [f"A X {delay(rise, fall)}"])])
    changes = simulate(tmp_path, ONE_BUFFER, [BUF_MODEL], sdf, [("a", "input"), ("y", "output")], TOGGLE)

    # Exact to the ps, where a value read in ps or from the specify block would be far off
    assert [(change.value, change.time) for change in changes if change.time >= 10000] == [
        ("1", 10000 + round(rise * 1000)), ("0", 20000 + round(fall * 1000))]
    assert (tmp_path / "run" / "iverilog.log").read_text() == ""
    assert (tmp_path / "run" / "vvp.log").is_file()


def test_comment_lines_in_the_sdf_are_read(tmp_path):
    sdf = sdf_text([], [("sky130_fd_sc_hd__buf_8", "u1", [f"A X {delay(0.120, 0.150)}"])],
                   header="  // header comment\n  // a second one")
    sdf = "// Written by the tests of the Icarus runner\n" + sdf
    changes = simulate(tmp_path, ONE_BUFFER, [BUF_MODEL], sdf, [("a", "input"), ("y", "output")], TOGGLE)
    assert arrivals(changes, "y") == [("1", 120), ("0", 150)]


def test_unconditional_iopath_sets_the_conditional_path(tmp_path):
    # The specify block's conditional path (B low) is faster than the SDF value and the
    # other path slower, so only an annotated conditional path gives the SDF value with B low
    iopaths = [f"A X {delay(0.300, 0.310)}", f"B X {delay(0.200, 0.210)}"]
    sdf = sdf_text([], [("sky130_fd_sc_hd__xor2_1", "u1", iopaths)])
    steps = [{"a": 0, "b": 0}, {"a": 1}, {"a": 0}, {"b": 1}, {"a": 1}, {"a": 0}]
    changes = simulate(tmp_path, ONE_XOR, [XOR_MODEL], sdf, [("a", "input"), ("b", "input"), ("y", "output")], steps)
    assert arrivals(changes, "y") == [("1", 300), ("0", 310), ("1", 200), ("0", 310), ("1", 300)]


# Wire delays

def three_buffer_sdf(internal: float) -> str:
    interconnects = [f"a u1/A {delay(0.050, 0.060)}", f"u1/X u2/A {delay(internal, internal + 0.005)}",
                     f"u1/X u3/A {delay(0.070, 0.080)}", f"u2/X y {delay(0.007, 0.008)}",
                     f"u3/X z {delay(0.009, 0.011)}"]
    cells = [("sky130_fd_sc_hd__buf_8", name, [f"A X {delay(rise, fall)}"])
             for name, rise, fall in (("u1", 0.100, 0.110), ("u2", 0.120, 0.130), ("u3", 0.140, 0.150))]
    return sdf_text(interconnects, cells)


def test_interconnect_delays_add_up_to_the_arrival(tmp_path):
    changes = simulate(tmp_path, THREE_BUFFERS, [BUF_MODEL], three_buffer_sdf(0.100),
                       [("a", "input"), ("y", "output"), ("z", "output")], TOGGLE)

    # Sum of the SDF values along each path, with the port wires at both ends
    assert arrivals(changes, "y") == [("1", 50 + 100 + 100 + 120 + 7), ("0", 60 + 110 + 105 + 130 + 8)]
    assert arrivals(changes, "z") == [("1", 50 + 100 + 70 + 140 + 9), ("0", 60 + 110 + 80 + 150 + 11)]


def test_interconnect_change_moves_only_its_sink(tmp_path):
    ports = [("a", "input"), ("y", "output"), ("z", "output")]
    before = simulate(tmp_path / "before", THREE_BUFFERS, [BUF_MODEL], three_buffer_sdf(0.100), ports, TOGGLE)
    after = simulate(tmp_path / "after", THREE_BUFFERS, [BUF_MODEL], three_buffer_sdf(0.400), ports, TOGGLE)
    assert [time for _, time in arrivals(after, "y")] == [time + 300 for _, time in arrivals(before, "y")]
    assert arrivals(after, "z") == arrivals(before, "z")


# Failures of the run

def buffer_run(folder: Path, sdf: str | None = None, bench: str | None = None, design: str = ONE_BUFFER):
    if sdf is None:
        sdf = sdf_text([], [("sky130_fd_sc_hd__buf_8", "u1", [f"A X {delay(0.120, 0.150)}"])])
    return simulate(folder, design, [BUF_MODEL], sdf, [("a", "input"), ("y", "output")], TOGGLE, bench)


def buffer_bench(*extra: str, finish: bool = True) -> str:
    """The bench of the buffer runs with extra lines before its $finish, or without it."""
    text = bench_text("top", [("a", "input"), ("y", "output")], "top.sdf", TOGGLE, PERIOD)
    finish = "    #10.000 $finish;\n" if finish else "    #10.000;\n"
    return text.replace("    #10.000 $finish;\n", "".join(f"    {line}\n" for line in extra) + finish)


def test_garbled_sdf_fails(tmp_path):
    sdf = sdf_text([], [("sky130_fd_sc_hd__buf_8", "u1", [f"A X {delay(0.120, 0.150)}"])])
    with pytest.raises(IcarusError, match=r"vvp\.log:\d+: SDF ERROR: .*syntax error"):
        buffer_run(tmp_path, sdf=sdf[:len(sdf) // 2])


def test_cond_entry_fails(tmp_path):
    # vvp drops COND entries and says so only under -sdf-warn, so Icarus gets the SDF without them
    iopaths = [f"A X {delay(0.300, 0.310)}", f"B X {delay(0.200, 0.210)}"]
    sdf = sdf_text([], [("sky130_fd_sc_hd__xor2_1", "u1", iopaths)])
    sdf = sdf.replace("        (IOPATH B X", f"        (COND (B == 1'b0) (IOPATH A X {delay(0.220, 0.230)}))\n"
                      "        (IOPATH B X")
    with pytest.raises(IcarusError, match=r"vvp\.log:\d+: SDF WARNING: .*COND not supported"):
        simulate(tmp_path, ONE_XOR, [XOR_MODEL], sdf, [("a", "input"), ("b", "input"), ("y", "output")],
                 [{"a": 0, "b": 0}, {"a": 1}])


def test_missing_pin_in_the_sdf_fails(tmp_path):
    sdf = sdf_text([f"u1/X u9/A {delay(0.1, 0.1)}"], [("sky130_fd_sc_hd__buf_8", "u1", [f"A X {delay(0.1, 0.1)}"])])
    with pytest.raises(IcarusError, match=r"vvp\.log:\d+: SDF ERROR: .*u9"):
        buffer_run(tmp_path, sdf=sdf)


def test_sdf_that_the_bench_cannot_open_fails(tmp_path):
    bench = buffer_bench().replace('"top.sdf"', '"other.sdf"')
    with pytest.raises(IcarusError, match=r"vvp\.log:\d+: SDF WARNING: .*Unable to open SDF file \"other\.sdf\""):
        buffer_run(tmp_path, bench=bench)


def test_missing_sdf_file_fails(tmp_path):
    with pytest.raises(IcarusError, match="the SDF file is missing"):
        run([tmp_path / "top.v"], tmp_path / "top.sdf", buffer_bench(), tmp_path / "run")


@pytest.mark.parametrize("value", ["(0.120::0.120)", "(::0.120)", "(0.120:0.120)", "()", "(0.1:0.1:0.1:0.1)"])
def test_value_without_a_typical_field_fails(tmp_path, value):
    sdf = sdf_text([], [("sky130_fd_sc_hd__buf_8", "u1", [f"A X {value} {triple(0.150)}"])])
    with pytest.raises(IcarusError, match=r"top\.sdf:\d+: delay value .* annotate nothing"):
        buffer_run(tmp_path, sdf=sdf)


@pytest.mark.parametrize("timescale", ["(TIMESCALE 1ps)", "(TIMESCALE 10ns)", None])
def test_timescale_other_than_1ns_fails(tmp_path, timescale):
    sdf = sdf_text([], [("sky130_fd_sc_hd__buf_8", "u1", [f"A X {delay(0.120, 0.150)}"])])
    sdf = sdf.replace("  (TIMESCALE 1ns)\n", f"  {timescale}\n" if timescale else "")
    with pytest.raises(IcarusError, match="not one TIMESCALE of 1ns"):
        buffer_run(tmp_path, sdf=sdf)


def test_check_sdf_passes_full_triples_and_single_values(tmp_path):
    sdf = sdf_text([], [("sky130_fd_sc_hd__buf_8", "u1", ["A X (0.1:0.2:0.3) (0.25)"])])
    sdf = sdf.replace("(TIMESCALE 1ns)", "(TIMESCALE 1.0 ns)") + "// (0.1::0.3) in a comment\n"
    (tmp_path / "top.sdf").write_text(sdf)
    check_sdf(tmp_path / "top.sdf")


@pytest.mark.parametrize("line, pattern", [
    ('$display("Warning: from the bench");', r"vvp\.log:\d+: Warning: from the bench"),
    ('$display("Error: from the bench");', r"vvp\.log:\d+: Error: from the bench"),
    ('$display("SDF WARNING: from the bench");', r"vvp\.log:\d+: SDF WARNING: from the bench"),
    ('$display("change y 1");', r"vvp\.log:\d+: unparsed line 'change y 1'"),
    ('$display("done");', r"vvp\.log:\d+: unparsed line 'done'"),
])
def test_bench_line_fails(tmp_path, line, pattern):
    with pytest.raises(IcarusError, match=pattern):
        buffer_run(tmp_path, bench=buffer_bench(line))


def test_nonzero_vvp_exit_fails(tmp_path):
    bench = buffer_bench().replace("$finish;", '$fatal(1, "stopped by the bench");')
    with pytest.raises(IcarusError, match=r"vvp\.log:\d+: vvp exited with 1"):
        buffer_run(tmp_path, bench=bench)


def test_bench_without_finish_fails(tmp_path):
    with pytest.raises(IcarusError, match=r"vvp\.log: the simulation did not end at the bench's own \$finish"):
        buffer_run(tmp_path, bench=buffer_bench(finish=False))


def test_compile_error_fails(tmp_path):
    with pytest.raises(IcarusError, match=r"iverilog\.log:\d+: iverilog exited with"):
        buffer_run(tmp_path, design=ONE_BUFFER.replace("endmodule", "endmodul"))


def test_compile_warning_fails(tmp_path):
    design = ONE_BUFFER.replace(".A(a)", ".A({a, a})")
    with pytest.raises(IcarusError, match=r"iverilog\.log:1: unparsed line .*warning: Port"):
        buffer_run(tmp_path, design=design)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(IcarusError, match="iverilog is not on the PATH"):
        buffer_run(tmp_path)


def test_missing_vvp_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    os.symlink(shutil.which("iverilog"), tmp_path / "bin" / "iverilog")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(IcarusError, match="vvp is not on the PATH"):
        buffer_run(tmp_path)


def test_parse_changes():
    lines = ["change y 0 620", "change z x 0", "bench.v:14: $finish called at 30000 (1ps)"]
    assert parse_changes(Path("vvp.log"), lines) == [Change("y", "0", 620), Change("z", "x", 0)]
    with pytest.raises(IcarusError, match="unparsed line 'change y 2 620'"):
        parse_changes(Path("vvp.log"), ["change y 2 620", lines[-1]])
    with pytest.raises(IcarusError, match="did not end"):
        parse_changes(Path("vvp.log"), lines + [lines[-1]])


# Bench text

def test_bench_text():
    text = bench_text("top", [("a", "input"), ("b", "input"), ("y", "output")], "top.sdf",
                      [{"a": 0, "b": 1}, {"a": 1}, {}], 2.5)
    assert text.startswith("`timescale 1ns/1ps\n")
    assert "module bench;" in text
    assert "  top dut (.a(a), .b(b), .y(y));" in text
    assert '$sdf_annotate("top.sdf", dut);' in text
    assert '$timeformat(-12, 0, "", 0);' in text
    assert text.index("$sdf_annotate") < text.index("a = 1'b0;")
    assert re.findall(r"#2\.500", text) == ["#2.500"] * 3
    assert "#2.500 $finish;" in text
    assert '  always @(y) $display("change y %b %0t", y, $realtime);' in text


@pytest.mark.parametrize("ports, steps, period, message", [
    ([("a", "input"), ("y", "output")], [{"a": 0, "c": 1}], 10.0, "not an input"),
    ([("a", "input"), ("y", "output")], [{"a": 0}, {"y": 1}], 10.0, "not an input"),
    ([("a", "input"), ("y", "output")], [{"a": 2}], 10.0, "not 0 or 1"),
    ([("a", "input"), ("b", "input"), ("y", "output")], [{"a": 0}], 10.0, "leaves b unset"),
    ([("a", "input"), ("y", "output")], [], 10.0, "no step"),
    ([("a", "input"), ("y", "output")], [{"a": 0}], 0.0005, "whole number of ps"),
    ([("a", "input"), ("y", "output")], [{"a": 0}], 10.0001, "whole number of ps"),
    ([("a", "inout"), ("y", "output")], [{"a": 0}], 10.0, "not input or output"),
    ([("a", "input")], [{"a": 0}], 10.0, "no output"),
    ([("a[0]", "input"), ("y", "output")], [{"a[0]": 0}], 10.0, "plain Verilog identifier"),
    ([("a", "input"), ("a", "output")], [{"a": 0}], 10.0, "repeat a name"),
])
def test_bench_text_fails_on_bad_input(ports, steps, period, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        bench_text("top", ports, "top.sdf", steps, period)
