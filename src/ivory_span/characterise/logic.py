# Truth tables, functions and arcs

from dataclasses import dataclass
from itertools import product

from sympy import And, Not, Or, Symbol
from sympy.logic import SOPform

Vector = tuple[int, ...]


class LogicError(ValueError):
    pass


@dataclass(frozen=True)
class SideState:
    levels: tuple[tuple[str, int], ...]   # other inputs and their levels
    sense: str                            # positive_unate or negative_unate

    @property
    def when(self) -> str:
        return "&".join(name if level else f"!{name}" for name, level in self.levels)

    @property
    def sdf_cond(self) -> str:
        terms = " && ".join(f"{name} == 1'b{level}" for name, level in self.levels)
        return f"({terms})"


@dataclass(frozen=True)
class Arc:
    related_pin: str
    output: str
    timing_sense: str
    states: tuple[SideState, ...]


def vectors(inputs: list[str]) -> list[Vector]:
    return list(product((0, 1), repeat=len(inputs)))


def level(voltage: float, vdd: float, label: str) -> int:
    """Reads an output as 1 above half the supply. An output within 10% of
    half the supply has not settled to a logic level, which is an error."""
    if abs(voltage - vdd / 2) < 0.1 * vdd:
        raise LogicError(f"{label}: output at {voltage:.3f} V is no logic level at {vdd} V")
    return 1 if voltage > vdd / 2 else 0


def check_table(inputs: list[str], table: dict[Vector, int], label: str) -> None:
    missing = set(vectors(inputs)) - set(table)
    if missing:
        raise LogicError(f"{label}: truth table lacks {len(missing)} input vectors")


def liberty_expression(expression) -> str:
    if expression is True or expression == True:  # noqa: E712
        return "1"
    if expression is False or expression == False:  # noqa: E712
        return "0"
    if isinstance(expression, Symbol):
        return expression.name
    if isinstance(expression, Not):
        return f"!{liberty_expression(expression.args[0])}"
    if isinstance(expression, And):
        return "&".join(liberty_expression(term) for term in sorted(expression.args, key=str))
    if isinstance(expression, Or):
        terms = sorted(expression.args, key=str)
        return " | ".join(f"({liberty_expression(term)})" if isinstance(term, And) else liberty_expression(term)
                          for term in terms)
    raise LogicError(f"no Liberty form for {expression}")


def function(inputs: list[str], table: dict[Vector, int], label: str = "") -> str:
    check_table(inputs, table, label)
    symbols = [Symbol(name) for name in inputs]
    minterms = [list(vector) for vector in vectors(inputs) if table[vector]]
    if not minterms:
        return "0"
    if len(minterms) == 2 ** len(inputs):
        return "1"
    return liberty_expression(SOPform(symbols, minterms))


def arcs(inputs: list[str], output: str, table: dict[Vector, int], label: str = "") -> list[Arc]:
    """Finds every arc from the Boolean difference of the table. Each sensitising side
    state keeps its own sense, and a pin whose states disagree is non_unate."""
    check_table(inputs, table, label)
    found = []
    for position, pin in enumerate(inputs):
        others = [name for name in inputs if name != pin]
        states = []
        for side in product((0, 1), repeat=len(others)):
            low = list(side[:position]) + [0] + list(side[position:])
            high = list(side[:position]) + [1] + list(side[position:])
            before, after = table[tuple(low)], table[tuple(high)]
            if before == after:
                continue
            sense = "positive_unate" if after else "negative_unate"
            states.append(SideState(tuple(zip(others, side)), sense))
        if not states:
            continue
        senses = {state.sense for state in states}
        timing_sense = senses.pop() if len(senses) == 1 else "non_unate"
        found.append(Arc(pin, output, timing_sense, tuple(states)))
    return found


def state_when(inputs: list[str], vector: Vector) -> str:
    return "&".join(name if value else f"!{name}" for name, value in zip(inputs, vector))


def quiet_states(inputs: list[str], pin: str, tables: dict[str, dict[Vector, int]],
                 label: str = "") -> tuple[SideState, ...]:
    """The side states in which a transition of pin switches no output. Their sense is
    empty, because no output follows the pin there."""
    for table in tables.values():
        check_table(inputs, table, label)
    position = inputs.index(pin)
    others = [name for name in inputs if name != pin]
    found = []
    for side in product((0, 1), repeat=len(others)):
        low = tuple(side[:position]) + (0,) + tuple(side[position:])
        high = tuple(side[:position]) + (1,) + tuple(side[position:])
        if all(table[low] == table[high] for table in tables.values()):
            found.append(SideState(tuple(zip(others, side)), ""))
    return tuple(found)


def output_levels(inputs: list[str], pin: str, state: SideState,
                  tables: dict[str, dict[Vector, int]]) -> dict[str, int]:
    """The level of every output with pin low and the other inputs at the side state."""
    levels = dict(state.levels) | {pin: 0}
    vector = tuple(levels[name] for name in inputs)
    return {output: table[vector] for output, table in tables.items()}
