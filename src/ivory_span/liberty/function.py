# Liberty boolean functions

import itertools
import re
from collections.abc import Mapping
from dataclasses import dataclass

# Operators bind as the Liberty Reference Manual states for the function attribute of a pin:
# inversion (! and ') first, then ^, then AND (&, * or two operands side by side), then OR (| or +),
# each left to right. Note that OpenSTA's parser differs where operands side by side meet ^ (it reads
# "A B ^ C" as (A & B) ^ C), while this one reads A & (B ^ C).

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<number>\d\w*)|(?P<operator>[!'&*|+^()]))")
AND_OPERATORS = ("&", "*")
OR_OPERATORS = ("|", "+")
FACTOR_START = ("name", "0", "1", "!", "(")


class FunctionError(ValueError):
    def __init__(self, text: str, position: int, problem: str):
        super().__init__(f"function {text!r}: {problem} at position {position}")
        self.text = text
        self.position = position


@dataclass(frozen=True)
class Expression:
    """An operator ("port", "zero", "one", "not", "and", "or", "xor") with its operands,
    or a port by name. "and", "or" and "xor" take two or more operands."""
    operator: str
    operands: tuple["Expression", ...] = ()
    port: str = ""

    @property
    def names(self) -> frozenset[str]:
        if self.operator == "port":
            return frozenset((self.port,))
        return frozenset().union(*(operand.names for operand in self.operands))

    def value(self, levels: Mapping[str, int]) -> int | None:
        """0 or 1, or None where ports missing from levels decide the result."""
        for name in self.names:
            level = levels.get(name)
            if level is not None and level not in (0, 1):
                raise ValueError(f"port {name} is at level {level!r}, not 0 or 1")
        result = self.known(levels)
        if result is not None:
            return result

        # Try every level of the missing ports, since (A & B) | (!A & B) is 1 at B=1 whatever A is
        missing = sorted(name for name in self.names if levels.get(name) is None)
        results = {self.known({**levels, **dict(zip(missing, trial))})
                   for trial in itertools.product((0, 1), repeat=len(missing))}
        return results.pop() if len(results) == 1 else None

    def known(self, levels: Mapping[str, int]) -> int | None:
        """The value by operator, where a missing port makes an operand unknown."""
        if self.operator == "port":
            level = levels.get(self.port)
            return None if level is None else int(level)
        if self.operator in ("zero", "one"):
            return int(self.operator == "one")

        values = [operand.known(levels) for operand in self.operands]
        if self.operator == "not":
            return None if values[0] is None else 1 - values[0]
        if self.operator == "and":
            return 0 if 0 in values else None if None in values else 1
        if self.operator == "or":
            return 1 if 1 in values else None if None in values else 0
        return None if None in values else sum(values) % 2


class Parser:
    def __init__(self, text: str):
        self.text = text
        self.tokens: list[tuple[str, str, int]] = []

        # Split the text into names, constants and operators
        position = 0
        while position < len(text):
            match = TOKEN.match(text, position)
            if match is None:
                if text[position:].strip() == "":
                    break
                start = len(text) - len(text[position:].lstrip())
                raise FunctionError(text, start, f"unexpected character {text[start]!r}")
            start = match.start(match.lastgroup)
            if match.lastgroup == "name":
                self.tokens.append(("name", match.group("name"), start))
            elif match.lastgroup == "number":
                if match.group("number") not in ("0", "1"):
                    raise FunctionError(text, start, f"{match.group('number')} is neither 0 nor 1")
                self.tokens.append((match.group("number"), match.group("number"), start))
            else:
                self.tokens.append((match.group("operator"), match.group("operator"), start))
            position = match.end()
        self.index = 0

    def peek(self) -> str:
        return self.tokens[self.index][0] if self.index < len(self.tokens) else "end"

    def position(self) -> int:
        return self.tokens[self.index][2] if self.index < len(self.tokens) else len(self.text)

    def take(self) -> tuple[str, str, int]:
        token = self.tokens[self.index]
        self.index += 1
        return token

    def expression(self) -> Expression:
        operands = [self.conjunction()]
        while self.peek() in OR_OPERATORS:
            self.take()
            operands.append(self.conjunction())
        return operands[0] if len(operands) == 1 else Expression("or", tuple(operands))

    def conjunction(self) -> Expression:
        operands = [self.exclusive()]
        while self.peek() in AND_OPERATORS or self.peek() in FACTOR_START:
            if self.peek() in AND_OPERATORS:
                self.take()
            operands.append(self.exclusive())
        return operands[0] if len(operands) == 1 else Expression("and", tuple(operands))

    def exclusive(self) -> Expression:
        operands = [self.factor()]
        while self.peek() == "^":
            self.take()
            operands.append(self.factor())
        return operands[0] if len(operands) == 1 else Expression("xor", tuple(operands))

    def factor(self) -> Expression:
        kind = self.peek()
        if kind == "!":
            self.take()
            return Expression("not", (self.factor(),))
        if kind == "name":
            result = Expression("port", port=self.take()[1])
        elif kind in ("0", "1"):
            self.take()
            result = Expression("one" if kind == "1" else "zero")
        elif kind == "(":
            opening = self.position()
            self.take()
            result = self.expression()
            if self.peek() != ")":
                raise FunctionError(self.text, self.position(), f"the ( at position {opening} is not closed")
            self.take()
        else:
            found = "the end" if kind == "end" else repr(kind)
            raise FunctionError(self.text, self.position(), f"expected a pin name, 0, 1, ! or ( but found {found}")

        # Apply postfix inversions
        while self.peek() == "'":
            self.take()
            result = Expression("not", (result,))
        return result


def parse(text: str) -> Expression:
    parser = Parser(text)
    if not parser.tokens:
        raise FunctionError(text, 0, "the function is empty")
    result = parser.expression()
    if parser.peek() != "end":
        raise FunctionError(text, parser.position(), f"unexpected {parser.peek()!r}")
    return result


def verilog(expression: Expression) -> str:
    """A Verilog expression in which every operator group is in parentheses."""
    if expression.operator == "port":
        return expression.port
    if expression.operator in ("zero", "one"):
        return "1'b1" if expression.operator == "one" else "1'b0"
    if expression.operator == "not":
        operand = expression.operands[0]
        text = verilog(operand)
        return f"~({text})" if operand.operator == "not" else f"~{text}"
    symbol = {"and": " & ", "or": " | ", "xor": " ^ "}[expression.operator]
    return "(" + symbol.join(verilog(operand) for operand in expression.operands) + ")"
