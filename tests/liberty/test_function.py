# Liberty boolean functions

import itertools
import subprocess
from pathlib import Path

import pytest

from ivory_span.liberty.function import FunctionError, parse, verilog
from ivory_span.liberty.reader import read_library

ROOT = Path(__file__).resolve().parents[2]
FRAGMENTS = sorted(ROOT.glob("lib/*/*/cells/*.lib"))


def table(text: str, names: str) -> list[int | None]:
    expression = parse(text)
    return [expression.value(dict(zip(names, levels))) for levels in itertools.product((0, 1), repeat=len(names))]


def simulate(folder: Path, cases: list[tuple[str, list[str]]]) -> list[list[tuple[dict[str, int], str]]]:
    """Levels and the printed bit of every Verilog expression of cases at every input vector, from Icarus."""
    names = sorted({name for _, inputs in cases for name in inputs})
    lines = ["module evaluate;", f"  reg {', '.join(names)};" if names else "", "  initial begin"]
    vectors = []
    for number, (text, inputs) in enumerate(cases):
        vectors.append([])
        for levels in itertools.product((0, 1), repeat=len(inputs)):
            vectors[-1].append(dict(zip(inputs, levels)))
            assignments = " ".join(f"{name} = 1'b{level};" for name, level in zip(inputs, levels))
            lines.append(f"    {assignments} #1 $display(\"{number} {len(vectors[-1]) - 1} %b\", {text});")
    lines += ["  end", "endmodule", ""]
    source = folder / "evaluate.v"
    source.write_text("\n".join(lines))

    # Compile and run, where any message fails
    compiled = subprocess.run(["iverilog", "-o", str(folder / "evaluate.vvp"), str(source)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0 and not compiled.stdout and not compiled.stderr, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "evaluate.vvp")], capture_output=True, text=True)
    assert run.returncode == 0 and not run.stderr, run.stderr

    # Pair every printed bit with its vector
    results = [[(levels, "") for levels in case] for case in vectors]
    for line in run.stdout.splitlines():
        number, vector, bit = line.split()
        results[int(number)][int(vector)] = (vectors[int(number)][int(vector)], bit)
    missing = [(number, vector) for number, case in enumerate(results) for vector, (_, bit) in enumerate(case)
               if not bit]
    assert not missing, f"Icarus printed nothing for {missing[:5]}"
    return results


def test_each_operator():
    assert table("!A", "A") == [1, 0]
    assert table("A'", "A") == [1, 0]
    assert table("A''", "A") == [0, 1]
    assert table("!!A", "A") == [0, 1]
    for text in ("A & B", "A&B", "A * B", "A B", "A(B)", "(A)(B)"):
        assert table(text, "AB") == [0, 0, 0, 1], text
    for text in ("A | B", "A|B", "A + B"):
        assert table(text, "AB") == [0, 1, 1, 1], text
    assert table("A ^ B", "AB") == [0, 1, 1, 0]
    assert table("0", "") == [0]
    assert table("1", "") == [1]
    assert table("(A | B)'", "AB") == [1, 0, 0, 0]
    assert table("!(A & B)", "AB") == [1, 1, 1, 0]
    assert table("A !B", "AB") == [0, 0, 1, 0]
    assert table("A'B", "AB") == [0, 1, 0, 0]
    assert table("A & 1", "A") == [0, 1]
    assert table("A | 0", "A") == [0, 1]
    print("!, ', &, *, space, |, +, ^, 0, 1 and parentheses give their truth tables")


# Each case reads as the first grouping and not as the second
PRECEDENCE = [
    ("!A & B", lambda a, b, c: (1 - a) & b, lambda a, b, c: 1 - (a & b)),
    ("A' & B", lambda a, b, c: (1 - a) & b, lambda a, b, c: 1 - (a & b)),
    ("!A ^ B & C", lambda a, b, c: ((1 - a) ^ b) & c, lambda a, b, c: 1 - ((a ^ b) & c)),
    ("A ^ B & C", lambda a, b, c: (a ^ b) & c, lambda a, b, c: a ^ (b & c)),
    ("A & B ^ C", lambda a, b, c: a & (b ^ c), lambda a, b, c: (a & b) ^ c),
    ("A ^ B * C", lambda a, b, c: (a ^ b) & c, lambda a, b, c: a ^ (b & c)),
    ("A B ^ C", lambda a, b, c: a & (b ^ c), lambda a, b, c: (a & b) ^ c),
    ("A ^ B | C", lambda a, b, c: (a ^ b) | c, lambda a, b, c: a ^ (b | c)),
    ("A | B ^ C", lambda a, b, c: a | (b ^ c), lambda a, b, c: (a | b) ^ c),
    ("A | B & C", lambda a, b, c: a | (b & c), lambda a, b, c: (a | b) & c),
    ("A & B | C", lambda a, b, c: (a & b) | c, lambda a, b, c: a & (b | c)),
    ("A + B C", lambda a, b, c: a | (b & c), lambda a, b, c: (a | b) & c),
    ("!A | B", lambda a, b, c: (1 - a) | b, lambda a, b, c: 1 - (a | b)),
    ("(A | B) & C", lambda a, b, c: (a | b) & c, lambda a, b, c: a | (b & c)),
]


@pytest.mark.parametrize("text, meant, other", PRECEDENCE, ids=[case[0] for case in PRECEDENCE])
def test_precedence_follows_liberty(text, meant, other):
    vectors = list(itertools.product((0, 1), repeat=3))
    found = table(text, "ABC")
    assert found == [meant(*vector) for vector in vectors]
    assert found != [other(*vector) for vector in vectors], "the case does not tell the two groupings apart"
    print(f"{text}: {verilog(parse(text))}")


def test_three_valued():
    conjunction = parse("A & B")
    assert conjunction.value({"B": 0}) == 0
    assert conjunction.value({"A": 0}) == 0
    assert conjunction.value({"B": 1}) is None
    assert conjunction.value({}) is None
    disjunction = parse("A | B")
    assert disjunction.value({"B": 1}) == 1
    assert disjunction.value({"B": 0}) is None
    assert parse("A ^ B").value({"B": 0}) is None
    assert parse("A ^ B").value({"A": 1, "B": 1}) == 0
    assert parse("!A").value({}) is None
    assert parse("!A").value({"A": 0}) == 1
    assert parse("1").value({}) == 1
    assert parse("0").value({}) == 0

    # Decide by every level of the missing pins where no single operand decides
    mux = parse("(A0&!S) | (A1&S)")
    assert mux.value({"A0": 1, "A1": 1}) == 1
    assert mux.value({"A0": 0, "A1": 0}) == 0
    assert mux.value({"A0": 1, "A1": 0}) is None
    assert parse("A & !A").value({}) == 0
    assert parse("A ^ A").value({}) == 0
    assert parse("(A ^ B) ^ B").value({"A": 1}) == 1

    # Ignore pins that the expression does not name
    assert conjunction.value({"A": 1, "B": 1, "C": 0}) == 1
    print("A & B is 0 at B=0 without A, and a mux with equal data is decided without S")


def test_level_other_than_0_or_1_fails():
    with pytest.raises(ValueError, match="port A is at level 2"):
        parse("A & B").value({"A": 2, "B": 0})


def test_names():
    assert parse("(S&!A1) | (!A0&!S)").names == frozenset({"S", "A0", "A1"})
    assert parse("1").names == frozenset()
    assert parse("A & A").names == frozenset({"A"})


def test_verilog_text():
    assert verilog(parse("!A | !B")) == "(~A | ~B)"
    assert verilog(parse("(A&!B) | (B&!A)")) == "((A & ~B) | (B & ~A))"
    assert verilog(parse("A ^ B & C")) == "((A ^ B) & C)"
    assert verilog(parse("!(A | B)")) == "~(A | B)"
    assert verilog(parse("!!A")) == "~(~A)"
    assert verilog(parse("A & 0 | 1")) == "((A & 1'b0) | 1'b1)"
    assert verilog(parse("A")) == "A"


@pytest.mark.parametrize("text, position, problem", [
    ("A &", 3, "found the end"),
    ("(A", 2, "( at position 0 is not closed"),
    ("A $ B", 2, "unexpected character '$'"),
    ("", 0, "empty"),
    ("   ", 0, "empty"),
    ("A)", 1, "unexpected ')'"),
    ("| A", 0, "found '|'"),
    ("A & | B", 4, "found '|'"),
    ("A ^", 3, "found the end"),
    ("!", 1, "found the end"),
    ("()", 1, "found ')'"),
    ("2", 0, "2 is neither 0 nor 1"),
    ("1A", 0, "1A is neither 0 nor 1"),
], ids=lambda item: repr(item) if isinstance(item, str) else None)
def test_garbled_text_fails(text, position, problem):
    with pytest.raises(FunctionError) as caught:
        parse(text)
    assert caught.value.text == text
    assert caught.value.position == position
    assert problem in str(caught.value) and repr(text) in str(caught.value)
    print(f"{text!r}: {caught.value}")


def committed_texts() -> dict[str, set[str]]:
    """Every function and when of the committed fragments, with the input pins of its cell."""
    texts: dict[str, set[str]] = {}
    for path in FRAGMENTS:
        for cell in read_library(path).cells:
            inputs = {pin.name for pin in cell.pins if pin.direction == "input"}
            found = [leakage.when for leakage in cell.leakage_power]
            for pin in cell.pins:
                found += [pin.function] if pin.function else []
                found += [timing.when for timing in pin.timings if timing.when]
                found += [power.when for power in pin.internal_powers if power.when]
            for text in found:
                texts.setdefault(text, set()).update(inputs)
    return texts


def test_committed_functions_and_whens_agree_with_icarus(tmp_path):
    assert FRAGMENTS, "no committed fragment under lib/"
    texts = committed_texts()
    print(f"{len(texts)} distinct functions and whens in {len(FRAGMENTS)} fragments")

    # Parse every text, which must name only inputs of its cells
    cases = []
    expressions = []
    for text, inputs in sorted(texts.items()):
        expression = parse(text)
        assert expression.names <= inputs, f"{text} names {sorted(expression.names - inputs)}"
        expressions.append(expression)
        cases.append((verilog(expression), sorted(expression.names)))

    # Compare every vector with Icarus
    compared = 0
    for text, expression, results in zip(sorted(texts), expressions, simulate(tmp_path, cases)):
        for levels, bit in results:
            assert bit == str(expression.value(levels)), f"{text} at {levels}: Icarus {bit}"
            compared += 1
    print(f"{compared} vectors agree between value() and Icarus on the verilog() text")


def test_icarus_evaluation_tells_a_wrong_text_apart(tmp_path):
    results = simulate(tmp_path, [("(A & ~B)", ["A", "B"]), ("(A | B)", ["A", "B"])])
    expression = parse("A & !B")
    assert all(bit == str(expression.value(levels)) for levels, bit in results[0])
    assert not all(bit == str(expression.value(levels)) for levels, bit in results[1])
