# OpenSTA limit checks at the reduced supplies

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from ivory_span.characterise import limits
from ivory_span.liberty.merge import merge
from ivory_span.liberty.model import Library
from ivory_span.liberty.reader import read_library
from ivory_span.liberty.writer import GENERATED, library_text
from tests import sta

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "reduced_limits"
OLD_COMMIT = "99f5629"
OLD_LIBRARY = CASES / f"ivory_sky130hd_tt_025C_1v20_{OLD_COMMIT}.lib"

# Reduced-supply corner and chain cells (inverter, nand2) of each kit
REDUCED = {"sky130hd": "tt_025C_1v20", "ihp-sg13g2": "typ_0p90V_25C"}
CHAINS = {"sky130hd": ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"),
          "ihp-sg13g2": ("sg13g2_inv_1", "sg13g2_nand2_1")}

DIGITS = 6
SECTIONS = {"max slew": "Slew", "max capacitance": "Cap"}

# Pins that carry a limit in the chain: every cell input and the output port for max slew, every cell
# output for max capacitance
COVERED = {"max slew": {"u1/A", "u2/A", "u2/B", "y"}, "max capacitance": {"u1/Y", "u2/Y"}}

NUMBER = r"-?\d+\.\d+"
ROW = re.compile(rf"^(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
HEADER = re.compile(r"^Pin\s+Limit\s+(\S+)\s+Slack$")
MARKER = re.compile(r"^(begin|end) (violators|checks)$")


class ReportError(ValueError):
    pass


@dataclass
class Check:
    pin: str
    limit: float
    value: float
    slack: float
    violated: bool


# Report parsing

def parse_row(line: str, where: str) -> Check:
    match = ROW.match(line)
    if not match:
        raise ReportError(f"{where}: unparsed line {line!r}")
    pin, limit, value, slack, status = match.groups()
    check = Check(pin, float(limit), float(value), float(slack), status == "VIOLATED")

    # Hold the printed numbers to each other, since each is rounded to DIGITS on its own
    if abs(check.limit - check.value - check.slack) > 1.5 * 10 ** -DIGITS + 1e-12:
        raise ReportError(f"{where}: {pin}: slack {slack} is not limit {limit} less {value}")
    # OpenSTA marks a slack below zero as violated but can print one of a few tenths of a fF as zero
    if (check.slack > 0 and check.violated) or (slack.startswith("-") and not check.violated):
        raise ReportError(f"{where}: {pin}: slack {slack} is marked {status}")
    return check


def parse_checks(text: str) -> dict[str, list[Check]]:
    """The rows of each section of a report_check_types report of max slew and max capacitance.
    A section that OpenSTA leaves out has no row to report, so it is absent from the result."""
    sections: dict[str, list[Check]] = {}
    section, expected = None, None
    lines = text.rstrip().split("\n") if text.strip() else []
    for number, line in enumerate(lines, 1):
        line = line.rstrip()
        where = f"line {number}"

        # Start a section at its title
        if line in SECTIONS:
            if expected:
                raise ReportError(f"{where}: section {line} starts before the rows of {section}")
            if line in sections:
                raise ReportError(f"{where}: section {line} is given twice")
            section, expected = line, ["blank", "header", "dashes"]
            sections[section] = []
            continue

        # Read the blank line, header and dashes under the title
        if expected:
            step = expected.pop(0)
            header = HEADER.match(line)
            if step == "blank" and line == "":
                continue
            if step == "header" and header and header.group(1) == SECTIONS[section]:
                continue
            if step == "dashes" and re.fullmatch(r"-+", line):
                continue
            raise ReportError(f"{where}: {section}: unparsed line {line!r} where the {step} should be")

        # Read the rows, which OpenSTA separates by blank lines in some sections
        if line == "":
            continue
        if section is None:
            raise ReportError(f"{where}: unparsed line {line!r} outside a section")
        check = parse_row(line, f"{where}: {section}")
        if check.pin in {found.pin for found in sections[section]}:
            raise ReportError(f"{where}: {section}: {check.pin} is reported twice")
        sections[section].append(check)

    # A section that ends early was cut off
    if expected:
        raise ReportError(f"{section}: the report ends before the {expected[0]} of the section")
    for name, rows in sections.items():
        if not rows:
            raise ReportError(f"{name}: the section has no rows")
    return sections


def split_reports(output: str) -> dict[str, str]:
    """The text between each begin and end marker of the script."""
    reports: dict[str, str] = {}
    name, lines = None, []
    for line in output.split("\n"):
        marker = MARKER.match(line.rstrip())
        if marker and marker.group(1) == "begin" and name is None and marker.group(2) not in reports:
            name, lines = marker.group(2), []
        elif marker and marker.group(1) == "end" and marker.group(2) == name:
            reports[name], name = "\n".join(lines), None
        elif marker:
            raise ReportError(f"marker {line.strip()!r} out of place")
        elif name is not None:
            lines.append(line)
        elif line.strip():
            raise ReportError(f"unparsed line {line!r} outside the reports")
    if name is not None or set(reports) != {"violators", "checks"}:
        raise ReportError(f"the output holds the reports {sorted(reports)} and ends "
                          f"{'inside ' + name if name else 'outside them'}, not both whole reports")
    return reports


def covered(checks: dict[str, list[Check]]) -> None:
    """Fails unless the full report has exactly the pins of COVERED in every section."""
    for section, pins in COVERED.items():
        if section not in checks:
            raise ReportError(f"the full report has no {section} section")
        found = {check.pin for check in checks[section]}
        if found != pins:
            raise ReportError(f"{section} covers {', '.join(sorted(found))}, not {', '.join(sorted(pins))}")


# Limits of the library

@dataclass
class Limits:
    slew: float
    inverter: float
    nand: float
    wire: float


def input_transition(library: Library) -> float:
    """The max_transition that every input pin of the library carries."""
    try:
        return limits.library_end(library)
    except limits.LimitError as error:
        pytest.fail(str(error))


def max_capacitance(library: Library, cell: str, pin: str) -> float:
    found = library.cell(cell).pin(pin).max_capacitance
    if found is None:
        pytest.fail(f"{cell}/{pin} of {library.name} carries no max_capacitance")
    return found


def chain_limits(library: Library, inverter: str, nand: str) -> Limits:
    """S, both output loads and the wire of the inverter's net, which with the larger pin
    capacitance of the nand2 input that it drives makes up the inverter's max_capacitance."""
    pin = library.cell(nand).pin("A")
    if pin.rise_capacitance is None or pin.fall_capacitance is None:
        pytest.fail(f"{nand}/A of {library.name} lacks rise_capacitance or fall_capacitance")
    inverter_load = max_capacitance(library, inverter, "Y")
    wire = inverter_load - max(pin.rise_capacitance, pin.fall_capacitance)
    if wire <= 0:
        pytest.fail(f"{nand}/A alone exceeds the max_capacitance {inverter_load:g} of {inverter}/Y")
    return Limits(input_transition(library), inverter_load, max_capacitance(library, nand, "Y"), wire)


# OpenSTA

def chain_netlist(inverter: str, nand: str) -> str:
    return "\n".join(["// Inverter driving a nand2, whose other input is a second primary input",
                      "module chain (a, b, y);", "  input a;", "  input b;", "  output y;", "  wire n1;",
                      f"  {inverter} u1 (.A(a), .Y(n1));", f"  {nand} u2 (.A(n1), .B(b), .Y(y));",
                      "endmodule", ""])


def sta_checks(tmp_path: Path, liberty: Path, inverter: str, nand: str) -> tuple[dict, dict]:
    """Runs OpenSTA on the chain with every output at its max_capacitance and every primary
    input at S, and returns the parsed violator report and full report. The output port y
    is given the limit S of the input that it would drive, because otherwise nothing checks
    the nand2's own transition."""
    library = read_library(liberty)
    chain = chain_limits(library, inverter, nand)
    print(f"  S {chain.slew:g} ns, {inverter}/Y {chain.inverter:g} pF of which wire {chain.wire!r} pF, "
          f"{nand}/Y {chain.nand:g} pF", flush=True)

    # Write the netlist and script
    netlist = tmp_path / "chain.v"
    netlist.write_text(chain_netlist(inverter, nand))
    report = f"report_check_types -max_slew -max_capacitance -digits {DIGITS}"
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist}", "link_design chain",
             f"set_input_transition {chain.slew!r} [get_ports {{a b}}]",
             f"set_load {chain.wire!r} [get_nets n1]", f"set_load {chain.nand!r} [get_ports y]",
             f"set_max_transition {chain.slew!r} [get_ports y]",
             'puts "begin violators"', f"{report} -violators", 'puts "end violators"',
             'puts "begin checks"', f"{report} -max_count 100", 'puts "end checks"']
    result = sta.run(tmp_path, lines, "limits.tcl", liberty.name)
    output = result.stdout + result.stderr
    if result.returncode != 0 or result.stderr.strip() or re.search(r"^\s*(Error|Warning)", output, re.M):
        pytest.fail(f"OpenSTA exited with {result.returncode}: {output.strip()[-500:]}")
    print(output, flush=True)

    # Parse both reports and check that they agree and fit the library
    try:
        reports = split_reports(result.stdout)
        violators, checks = parse_checks(reports["violators"]), parse_checks(reports["checks"])
        covered(checks)
    except ReportError as error:
        pytest.fail(f"OpenSTA's report on {liberty.name}: {error}")
    full = {(section, check.pin): check for section, rows in checks.items() for check in rows}
    for section, rows in violators.items():
        for check in rows:
            assert check.violated, f"{section} {check.pin} is in the violator report as met"
            assert full.get((section, check.pin)) == check, f"{section} {check.pin} differs between the reports"
    wanted = {**{("max slew", pin): chain.slew for pin in COVERED["max slew"]},
              ("max capacitance", "u1/Y"): chain.inverter, ("max capacitance", "u2/Y"): chain.nand}
    for (section, pin), limit in wanted.items():
        assert full[section, pin].limit == pytest.approx(limit, abs=0.5 * 10 ** -DIGITS + 1e-12), \
            f"{section} {pin}: OpenSTA's limit {full[section, pin].limit} is not {limit:g} of the library"
    return violators, checks


def violations(checks: dict[str, list[Check]]) -> list[str]:
    return [f"{section} {check.pin}: {check.value} against {check.limit}"
            for section, rows in checks.items() for check in rows if check.violated]


# Chain tests

def test_old_library_violates(tmp_path):
    lines = OLD_LIBRARY.read_text().split("\n")
    assert lines[0] == GENERATED
    assert "tests/cases/reduced_limits/write_case.py" in lines[1] and f"commit {OLD_COMMIT}" in lines[1]

    print(f"\n{OLD_LIBRARY.relative_to(ROOT)}", flush=True)
    violators, checks = sta_checks(tmp_path, OLD_LIBRARY, *CHAINS["sky130hd"])
    assert list(violators) == ["max slew"], f"violator sections {list(violators)}"
    found = {check.pin: check for check in violators["max slew"]}
    assert set(found) == {"u2/A", "y"}, f"max slew violators {', '.join(found)}"
    check = found["u2/A"]
    assert check.value > 4 * check.limit, f"slew {check.value} ns at u2/A is not above 4 times {check.limit} ns"
    assert sorted(violations(checks)) == sorted(f"max slew {pin}: {found[pin].value} against {found[pin].limit}"
                                                for pin in found)
    for pin, check in found.items():
        print(f"{pin}: slew {check.value} ns against max_transition {check.limit} ns, "
              f"{check.value / check.limit:.2f} times the limit")


@pytest.mark.parametrize("kit", REDUCED, ids=lambda kit: f"{kit}-{REDUCED[kit]}")
def test_rebuilt_library_closes(kit, tmp_path):
    folder = ROOT / "lib" / kit / REDUCED[kit] / "cells"
    paths = [folder / f"{name}.lib" for name in CHAINS[kit]]
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"no fragment {', '.join(missing)}")

    # Merge the committed fragments as the merge command does
    liberty = tmp_path / f"ivory_{kit}_{REDUCED[kit]}.lib"
    liberty.write_text(library_text(merge(paths)))
    print(f"\nmerged {', '.join(path.name for path in paths)} of {folder.relative_to(ROOT)}", flush=True)

    violators, checks = sta_checks(tmp_path, liberty, *CHAINS[kit])
    found = violations(checks)
    assert not violators and not found, f"{kit} {REDUCED[kit]}: {'; '.join(found)}"
    print(f"{kit} {REDUCED[kit]}: no violation on {sum(len(rows) for rows in checks.values())} checked pins")


# Parser tests

CHECKS = """max slew

Pin                                        Limit        Slew       Slack
------------------------------------------------------------------------
u2/A                                    1.500000    6.490920   -4.990920 (VIOLATED)
u1/A                                    1.500000    1.500000    0.000000 (MET)
u2/B                                    1.500000    1.500000    0.000000 (MET)
y                                       1.500000    1.400000    0.100000 (MET)

max capacitance

Pin                                        Limit         Cap       Slack
------------------------------------------------------------------------
u1/Y                                    0.181284    0.181284    0.000000 (MET)

u2/Y                                    0.166636    0.166636    0.000000 (MET)

"""

VIOLATORS = """max slew

Pin                                        Limit        Slew       Slack
------------------------------------------------------------------------
u2/A                                    1.500000    6.490920   -4.990920 (VIOLATED)

"""

CLOSED = CHECKS.replace("6.490920   -4.990920 (VIOLATED)", "1.499999    0.000001 (MET)")


def test_parse_checks_reads_a_violation():
    checks = parse_checks(CHECKS)
    covered(checks)
    assert checks["max slew"][0] == Check("u2/A", 1.5, 6.49092, -4.99092, True)
    assert checks["max capacitance"][1] == Check("u2/Y", 0.166636, 0.166636, 0.0, False)
    assert violations(checks) == ["max slew u2/A: 6.49092 against 1.5"]
    assert parse_checks(VIOLATORS) == {"max slew": [Check("u2/A", 1.5, 6.49092, -4.99092, True)]}


def test_parse_checks_reads_no_violation():
    checks = parse_checks(CLOSED)
    covered(checks)
    assert violations(checks) == []
    assert parse_checks("") == {}
    assert parse_checks("\n\n") == {}


def test_parse_checks_reads_a_slack_just_below_zero():
    line = "u2/Y                                    0.166636    0.166637   -0.000001 (VIOLATED)"
    assert parse_row(line, "case").violated
    line = "u2/Y                                    0.166636    0.166636   -0.000000 (VIOLATED)"
    assert parse_row(line, "case").violated
    line = "u2/Y                                    0.166636    0.166636    0.000000 (VIOLATED)"
    assert parse_row(line, "case").violated
    line = "u2/Y                                    0.166636    0.166636    0.000000 (MET)"
    assert not parse_row(line, "case").violated


@pytest.mark.parametrize("text, message", [
    (CHECKS.replace("(VIOLATED)", "(FAILED)"), "unparsed line"),
    (CHECKS.replace("-4.990920 (VIOLATED)", "4.990920 (VIOLATED)"), "is not limit"),
    (CHECKS.replace("0.181284    0.000000 (MET)", "0.181285   -0.000001 (MET)"), "is marked MET"),
    (CHECKS.replace("0.181284    0.000000 (MET)", "0.181283    0.000001 (VIOLATED)"), "is marked VIOLATED"),
    (CHECKS.replace("0.166636    0.166636", "0.166636    0.166640"), "is not limit"),
    (CHECKS.replace("6.490920", "6.49e+00"), "unparsed line"),
    (CHECKS.replace("         Cap       Slack", "   Slew  Slack"), "where the header should be"),
    (CHECKS.replace("max capacitance\n\n", "max capacitance\n"), "where the blank should be"),
    (CHECKS.replace("-" * 72 + "\nu1/Y", "u1/Y"), "where the dashes should be"),
    (CHECKS.replace("u1/A ", "u2/A "), "reported twice"),
    (CHECKS + VIOLATORS, "given twice"),
    ("u2/A                                    1.500000    6.490920   -4.990920 (VIOLATED)\n", "outside a section"),
    (CHECKS[:CHECKS.index("u1/Y")], "max capacitance: the section has no rows"),
    (CHECKS[:CHECKS.index("Pin  ", CHECKS.index("max capacitance"))], "max capacitance: the report ends before the"),
    (CHECKS[:CHECKS.index("0.000000 (MET)\n\nu2/Y")], "unparsed line"),
    (CHECKS.replace("max capacitance\n", "max capacitance\nmax slew\n"), "starts before the rows"),
    ("Error: no design linked\n", "outside a section"),
])
def test_parse_checks_rejects_a_broken_report(text, message):
    with pytest.raises(ReportError, match=message):
        parse_checks(text)


def test_covered_fails_on_a_report_that_covers_too_little():
    with pytest.raises(ReportError, match="no max slew section"):
        covered(parse_checks(""))
    with pytest.raises(ReportError, match="max capacitance covers u1/Y, not u1/Y, u2/Y"):
        covered(parse_checks(CHECKS[:CHECKS.index("u2/Y")]))
    with pytest.raises(ReportError, match="max slew covers u2/A, not"):
        covered(parse_checks(VIOLATORS + CHECKS[CHECKS.index("max capacitance"):]))


def test_split_reports_takes_both_whole_reports():
    output = f"begin violators\n{VIOLATORS}end violators\nbegin checks\n{CHECKS}end checks\n"
    assert split_reports(output) == {"violators": VIOLATORS[:-1], "checks": CHECKS[:-1]}
    for broken, message in ((output[:output.index("end checks")], "ends inside checks"),
                            (output.replace("begin checks\n", ""), "'max slew' outside the reports"),
                            (output.replace("end violators\n", ""), "'begin checks' out of place"),
                            ("Warning: late\n" + output, "outside the reports"),
                            (output.replace("begin violators", "begin checks"), "out of place")):
        with pytest.raises(ReportError, match=message):
            split_reports(broken)


# Library limit tests

def test_input_transition_needs_one_value_on_every_input():
    library = read_library(OLD_LIBRARY)
    assert input_transition(library) == 1.5

    # Set one input apart, above and below the others
    pin = library.cell(CHAINS["sky130hd"][1]).pin("B")
    for value in (1.5000001, 1.4999999):
        pin.max_transition = value
        with pytest.raises(pytest.fail.Exception, match="max_transition differ"):
            input_transition(library)
    pin.max_transition = None
    with pytest.raises(pytest.fail.Exception, match="sky130_fd_sc_hd__nand2_1 input B has no max_transition"):
        input_transition(library)


def test_chain_limits_take_the_larger_pin_capacitance():
    library = read_library(OLD_LIBRARY)
    inverter, nand = CHAINS["sky130hd"]
    pin = library.cell(nand).pin("A")
    assert (pin.rise_capacitance, pin.fall_capacitance) == (0.00181423, 0.00181452)
    assert chain_limits(library, inverter, nand).wire == pytest.approx(0.181284 - 0.00181452, abs=1e-15)

    # Swap rise and fall
    pin.rise_capacitance, pin.fall_capacitance = pin.fall_capacitance, pin.rise_capacitance
    assert chain_limits(library, inverter, nand).wire == pytest.approx(0.181284 - 0.00181452, abs=1e-15)

    library.cell(inverter).pin("Y").max_capacitance = None
    with pytest.raises(pytest.fail.Exception, match="carries no max_capacitance"):
        chain_limits(library, inverter, nand)
