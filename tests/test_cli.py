# Command-line errors

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "ivory.toml"
SKY130 = ["--kit", "sky130hd", "--corner", "tt_025C_1v80"]
IHP = ["--kit", "ihp-sg13g2", "--corner", "typ_1p20V_25C"]


def ivory(tmp_path: Path, *arguments: str, path: str | None = None) -> subprocess.CompletedProcess:
    env = dict(os.environ, IVORY_CACHE=str(tmp_path / "cache"), IVORY_RUNS=str(tmp_path / "runs"),
               PYTHONPATH=str(ROOT / "src"))
    if path is not None:
        env["PATH"] = path
    result = subprocess.run([sys.executable, "-m", "ivory_span", *arguments], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    print(f"exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def write_spec(tmp_path: Path, sky130_cells: str = "sky130_fd_sc_hd__inv_1\n", garble: bool = False) -> Path:
    """A copy of the project's spec with cell lists of its own, and optionally one garbled line."""
    (tmp_path / "spec").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "sky130hd.txt").write_text(sky130_cells)
    (tmp_path / "cells" / "ihp-sg13g2.txt").write_text("sg13g2_inv_1\n")
    text = SPEC.read_text()
    if garble:
        text = text.replace("temp = 25", "temp = = 25", 1)
    path = tmp_path / "spec" / "ivory.toml"
    path.write_text(text)
    return path


def assert_one_line(result: subprocess.CompletedProcess, status: int, *fragments: str) -> None:
    lines = result.stderr.splitlines()
    assert result.returncode == status
    assert len(lines) == 1, "expected one line, not a traceback"
    assert lines[0].startswith("ivory-span char: ")
    for fragment in fragments:
        assert fragment in lines[0]


def assert_nothing_made(tmp_path: Path, *kept: str) -> None:
    made = sorted(path.name for path in tmp_path.iterdir() if path.name not in kept)
    assert made == [], f"left behind: {made}"


def test_unknown_kit(tmp_path):
    result = ivory(tmp_path, "char", "--spec", str(SPEC), "--kit", "nokit", "--corner", "tt_025C_1v80",
                   "--out", "out")
    assert_one_line(result, 2, "--kit nokit", str(SPEC))
    assert_nothing_made(tmp_path)


def test_unknown_corner(tmp_path):
    result = ivory(tmp_path, "char", "--spec", str(SPEC), "--kit", "sky130hd", "--corner", "typ_1p20V_25C",
                   "--out", "out")
    assert_one_line(result, 2, "--corner typ_1p20V_25C", "sky130hd")
    assert_nothing_made(tmp_path)


def test_cell_not_in_the_cell_list(tmp_path):
    result = ivory(tmp_path, "char", "--spec", str(SPEC), *SKY130, "--cells", "sky130_fd_sc_hd__inv_1,nokit_inv",
                   "--out", "out")
    assert_one_line(result, 2, "--cells: nokit_inv")
    assert_nothing_made(tmp_path)


def test_cell_that_the_kit_lacks(tmp_path):
    spec = write_spec(tmp_path, "sky130_fd_sc_hd__inv_1\nsky130_fd_sc_hd__nokit_1\n")
    result = ivory(tmp_path, "char", "--spec", str(spec), *SKY130, "--out", "out")
    assert_one_line(result, 2, "sky130_fd_sc_hd__nokit_1", "sky130_fd_sc_hd.spice")
    assert_nothing_made(tmp_path, "spec", "cells")


def test_garbled_spec_line(tmp_path):
    spec = write_spec(tmp_path, garble=True)
    line = spec.read_text().splitlines().index("temp = = 25") + 1
    result = ivory(tmp_path, "char", "--spec", str(spec), *SKY130, "--out", "out")
    assert_one_line(result, 2, f"{spec}:{line}:")
    assert_nothing_made(tmp_path, "spec", "cells")


def test_debug_shows_the_traceback(tmp_path):
    result = ivory(tmp_path, "char", "--debug", "--spec", str(SPEC), "--kit", "nokit",
                   "--corner", "tt_025C_1v80", "--out", "out")
    assert result.returncode != 0
    assert "Traceback" in result.stderr and "UsageError" in result.stderr


def test_failed_run_names_cell_and_corner(tmp_path):
    """A stand-in ngspice that fails every deck, called from a pool worker."""
    share = tmp_path / "standin" / "share" / "ngspice" / "scripts"
    share.mkdir(parents=True)
    (share / "spinit").write_text("* stand-in spinit\n")
    binary = tmp_path / "standin" / "bin" / "ngspice"
    binary.parent.mkdir()
    binary.write_text('#!/bin/sh\nif [ "$1" = --version ]; then echo "** ngspice-45 : stand-in"; exit 0; fi\n'
                      'echo "Error: stand-in ngspice fails every deck"\nexit 1\n')
    binary.chmod(0o755)
    result = ivory(tmp_path, "char", "--spec", str(SPEC), *IHP, "--cells", "sg13g2_inv_1", "--out", "out",
                   "--workers", "2", path=f"{binary.parent}{os.pathsep}{os.environ['PATH']}")
    assert_one_line(result, 1, "ihp-sg13g2 typ_1p20V_25C sg13g2_inv_1 states", "stand-in ngspice fails")
    assert not (tmp_path / "out").exists()
    assert not list((tmp_path / "cache").rglob("*.out")), "a failed run was cached"


def test_merge_without_a_fragment(tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text("sg13g2_inv_1\n")
    result = ivory(tmp_path, "merge", *IHP, "--cells-file", str(cells), "--fresh", "fresh",
                   "--committed", "committed", "--out", "out/lib.lib", "--pending", str(ROOT / "signoff" / "pending"))
    assert result.returncode == 2
    assert result.stderr.splitlines() == [f"ivory-span merge: {cells}: no fragment of sg13g2_inv_1 in fresh "
                                          f"or committed"]
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text", [None, "ivory-span:build garbled row with no reason\nnot a row\n"])
def test_gates_on_a_missing_or_garbled_list(tmp_path, text):
    pending = tmp_path / "pending"
    if text is not None:
        pending.write_text(text)
    result = ivory(tmp_path, "gates", "--pending", str(pending))
    assert result.returncode == 2
    assert len(result.stderr.splitlines()) == 1 and str(pending) in result.stderr


def test_report_without_a_signoff_report(tmp_path):
    result = ivory(tmp_path, "report", *IHP, "--fragments", str(ROOT / "lib"), "--signoff-report", "absent.json",
                   "--out", "reports")
    assert result.returncode == 2
    assert result.stderr.splitlines() == ["ivory-span report: absent.json: no signoff report"]
    assert not (tmp_path / "reports").exists()


def test_missing_file_inside_a_run_is_no_input_error(tmp_path):
    """Only the project's own input errors are cut to one line; a stray missing file keeps its traceback."""
    probe = ("import sys\nfrom ivory_span import cli\n"
             "def fail(args):\n    open('absent/ngspice.log')\n"
             "cli.merge = fail\n"
             "sys.exit(cli.main(['merge', '--kit', 'k', '--corner', 'c', '--cells-file', 'x', '--fresh', 'f', "
             "'--committed', 'c', '--out', 'o']))\n")
    result = subprocess.run([sys.executable, "-c", probe], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    print(result.stderr)
    assert result.returncode == 1
    assert "Traceback" in result.stderr and "FileNotFoundError" in result.stderr


def write_pending(tmp_path: Path, *rows: str) -> Path:
    path = tmp_path / "pending"
    path.write_text("".join(f"{row}\n" for row in rows))
    return path


def test_built_lists_the_corners_that_no_row_leaves_out(tmp_path):
    left_out = [f"sky130hd:liberty:{corner}/present  not built yet" for corner in
                ("ss_100C_1v60", "ff_n40C_1v95", "ss_n40C_1v28", "tt_025C_1v20")]
    pending = write_pending(tmp_path, *left_out, "ihp-sg13g2:liberty:typ_0p90V_25C/present  not built yet")
    result = ivory(tmp_path, "built", "--spec", str(SPEC), "--pending", str(pending))
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["sky130hd tt_025C_1v80", "ihp-sg13g2 typ_1p20V_25C",
                                          "ihp-sg13g2 slow_1p08V_125C", "ihp-sg13g2 fast_1p32V_m40C"]
    result = ivory(tmp_path, "built", "--spec", str(SPEC), "--pending", str(pending), "--kits")
    assert result.stdout.splitlines() == ["sky130hd", "ihp-sg13g2"]


def test_built_leaves_out_a_kit_with_every_corner_pending(tmp_path):
    corners = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C", "typ_0p90V_25C")
    pending = write_pending(tmp_path, *(f"ihp-sg13g2:liberty:{corner}/present  not built yet" for corner in corners))
    result = ivory(tmp_path, "built", "--spec", str(SPEC), "--pending", str(pending), "--kits")
    assert result.stdout.splitlines() == ["sky130hd"]


def test_built_on_a_garbled_pending_list_fails(tmp_path):
    pending = write_pending(tmp_path, "not a row")
    result = ivory(tmp_path, "built", "--spec", str(SPEC), "--pending", str(pending))
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr.splitlines() == [f"ivory-span built: {pending}:1: unparsed row 'not a row'"]


@pytest.mark.parametrize("arguments, message", [
    (["--cell", "sg13g2_nand2_1", "--repeats", "0"], "--repeats 0: must be at least 1"),
    (["--cell", "nokit_inv_1"], "--cell nokit_inv_1: not in the cell list of ihp-sg13g2"),
])
def test_speed_usage(tmp_path, arguments, message):
    result = ivory(tmp_path, "speed", "--spec", str(SPEC), *IHP, *arguments, "--runs", "runs")
    assert result.returncode == 2
    assert result.stderr.splitlines() == [f"ivory-span speed: {message}"]
    assert_nothing_made(tmp_path)


@pytest.mark.parametrize("arguments, message", [
    (["--cells", "sg13g2_inv_1,nokit_inv_1"], "--cells: nokit_inv_1 not in the cell list of ihp-sg13g2"),
    (["--cells", "sg13g2_inv_1", "--workers", "0"], "--workers 0: must be at least 1"),
    (["--cells", "sg13g2_inv_1", "--workers", "-1"], "--workers -1: must be at least 1"),
])
def test_batching_usage(tmp_path, arguments, message):
    result = ivory(tmp_path, "batching", "--spec", str(SPEC), *IHP, *arguments)
    assert result.returncode == 2
    assert result.stderr.splitlines() == [f"ivory-span batching: {message}"]
    assert_nothing_made(tmp_path)


def test_batching_on_an_unknown_kit(tmp_path):
    result = ivory(tmp_path, "batching", "--spec", str(SPEC), "--kit", "nokit", "--corner", "tt_025C_1v80",
                   "--cells", "sg13g2_inv_1", "--workers", "2")
    assert result.returncode == 2
    assert len(result.stderr.splitlines()) == 1 and "--kit nokit" in result.stderr
    assert_nothing_made(tmp_path)


NETS = ROOT / "tests" / "cases" / "nets" / "cases.toml"
PENDING = ROOT / "signoff" / "pending"


@pytest.mark.parametrize("arguments, message", [
    (["--requested", "tree"], "--requested tree: must be CLASS=ORDER, each class once"),
    (["--requested", "tree=3", "--requested", "tree=4"], "--requested tree=4: must be CLASS=ORDER, each class once"),
    (["--requested", "nokit=3"], "requested order 3 for class nokit, which has no case"),
    (["--requested", "tree=16"], "requested order 16 for class tree: must be 1 to 15"),
    (["--workers", "0"], "--workers 0: must be at least 1"),
    (["--speed", "no_such_case"], f"--speed no_such_case: not a case of {NETS}"),
])
def test_nets_usage(tmp_path, arguments, message):
    result = ivory(tmp_path, "nets", "--cases", str(NETS), "--pending", str(PENDING), *arguments,
                   "--out", str(tmp_path / "nets.md"))
    assert result.returncode == 2
    assert result.stderr.splitlines() == [f"ivory-span nets: {message}"]
    assert_nothing_made(tmp_path)


@pytest.mark.parametrize("arguments, message", [
    (["--case", "no_such_case", "--slew-ps", "25", "--order", "3"], "--case no_such_case: not a case of"),
    (["--case", "three_sink_tree", "--slew-ps", "0", "--order", "3"], "--slew-ps 0: must be positive"),
    (["--case", "three_sink_tree", "--slew-ps", "25", "--order", "16"], "order 16: must be 1 to 15"),
])
def test_net_check_usage(tmp_path, arguments, message):
    result = ivory(tmp_path, "net-check", "--cases", str(NETS), *arguments)
    assert result.returncode == 2
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"ivory-span net-check: {message}")
    assert_nothing_made(tmp_path)


def test_net_check_on_a_garbled_index(tmp_path):
    index = tmp_path / "cases.toml"
    index.write_text(NETS.read_text().replace("[[case]]", "[[case]", 1))
    result = ivory(tmp_path, "net-check", "--cases", str(index), "--case", "three_sink_tree", "--slew-ps", "25",
                   "--order", "3")
    assert result.returncode == 2
    assert result.stderr.startswith(f"ivory-span net-check: {index}: ")
