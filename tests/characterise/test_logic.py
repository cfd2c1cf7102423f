# Truth tables, functions and arcs

import pytest
from sympy import And, Not, Or, Symbol, Xor, parse_expr
from sympy.logic.inference import satisfiable

from ivory_span.characterise import logic
from ivory_span.characterise.logic import LogicError, SideState

A, B, A0, A1, A2, B1, S = (Symbol(name) for name in ("A", "B", "A0", "A1", "A2", "B1", "S"))

CELLS = {
    "nand2": (["A", "B"], lambda a, b: not (a and b), Not(And(A, B))),
    "xor2": (["A", "B"], lambda a, b: a != b, Xor(A, B)),
    "mux2": (["A0", "A1", "S"], lambda a0, a1, s: a1 if s else a0, Or(And(A1, S), And(A0, Not(S)))),
    "mux2i": (["A0", "A1", "S"], lambda a0, a1, s: not (a1 if s else a0),
              Not(Or(And(A1, S), And(A0, Not(S))))),
    "a21oi": (["A1", "A2", "B1"], lambda a1, a2, b1: not ((a1 and a2) or b1), Not(Or(And(A1, A2), B1))),
    "inv": (["A"], lambda a: not a, Not(A)),
}


def table_of(inputs, rule):
    return {vector: int(bool(rule(*vector))) for vector in logic.vectors(inputs)}


def parse_liberty_function(text, inputs):
    # Read Liberty operators as Python's, whose precedence (! over & over |) is the same
    names = {name: Symbol(name) for name in inputs}
    return parse_expr(text.replace("!", "~"), local_dict=names)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_function_matches_boolean(cell):
    inputs, rule, expected = CELLS[cell]
    text = logic.function(inputs, table_of(inputs, rule), cell)
    print(f"{cell}: {text}")
    assert "~" not in text
    assert satisfiable(Xor(parse_liberty_function(text, inputs), expected)) is False


def test_constant_functions():
    inputs = ["A", "B"]
    assert logic.function(inputs, table_of(inputs, lambda a, b: 0)) == "0"
    assert logic.function(inputs, table_of(inputs, lambda a, b: 1)) == "1"


def test_xor_is_non_unate():
    inputs, rule, _ = CELLS["xor2"]
    arcs = logic.arcs(inputs, "X", table_of(inputs, rule), "xor2")
    assert [arc.related_pin for arc in arcs] == ["A", "B"]
    for arc in arcs:
        assert arc.output == "X"
        assert arc.timing_sense == "non_unate"
        senses = sorted(state.sense for state in arc.states)
        assert senses == ["negative_unate", "positive_unate"]
    assert dict((state.levels[0][1], state.sense) for state in arcs[0].states) == {
        0: "positive_unate", 1: "negative_unate"}


def test_a21oi_arcs():
    inputs, rule, _ = CELLS["a21oi"]
    arcs = {arc.related_pin: arc for arc in logic.arcs(inputs, "Y", table_of(inputs, rule), "a21oi")}
    assert sorted(arcs) == ["A1", "A2", "B1"]
    for arc in arcs.values():
        assert arc.timing_sense == "negative_unate"

    # B1 switches Y whenever A1&A2 is low
    states = arcs["B1"].states
    assert len(states) == 3
    assert {state.levels for state in states} == {
        (("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))}
    assert all(state.sense == "negative_unate" for state in states)
    assert arcs["A1"].states == (SideState((("A2", 1), ("B1", 0)), "negative_unate"),)


def test_unate_cells():
    for cell, output, sense in (("nand2", "Y", "negative_unate"), ("inv", "Y", "negative_unate"),
                                ("mux2", "X", "positive_unate"), ("mux2i", "Y", "negative_unate")):
        inputs, rule, _ = CELLS[cell]
        arcs = {arc.related_pin: arc for arc in logic.arcs(inputs, output, table_of(inputs, rule), cell)}
        assert sorted(arcs) == sorted(inputs)
        assert all(arc.timing_sense == sense for pin, arc in arcs.items() if pin != "S")
        if "S" in arcs:
            assert arcs["S"].timing_sense == "non_unate"


def test_when_and_sdf_cond():
    state = SideState((("A1", 0), ("A2", 1)), "negative_unate")
    assert state.when == "!A1&A2"
    assert state.sdf_cond == "(A1 == 1'b0 && A2 == 1'b1)"
    assert logic.state_when(["A1", "A2", "B1"], (1, 0, 1)) == "A1&!A2&B1"


def test_missing_vector_fails():
    inputs, rule, _ = CELLS["a21oi"]
    table = table_of(inputs, rule)
    del table[(1, 0, 1)]
    with pytest.raises(LogicError, match="lacks 1 input vectors"):
        logic.function(inputs, table, "a21oi")
    with pytest.raises(LogicError, match="lacks 1 input vectors"):
        logic.arcs(inputs, "Y", table, "a21oi")


@pytest.mark.parametrize("voltage, expected", [
    (0.0, 0), (0.71, 0), (1.09, 1), (1.8, 1),
    (0.73, None), (0.9, None), (1.07, None),
])
def test_level_band(voltage, expected):
    # The band is 10% of the 1.8 V supply either side of 0.9 V, so 0.72 V to 1.08 V
    if expected is None:
        with pytest.raises(LogicError, match="no logic level"):
            logic.level(voltage, 1.8, "inv Y")
    else:
        assert logic.level(voltage, 1.8, "inv Y") == expected
