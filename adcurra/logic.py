# -----------------------------------------------------------------------------
# logic.py    Cell functions, truth tables and timing arcs
# -----------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass, field


class LogicError(Exception):
    pass


# Functions of the first-release cell kinds, in Liberty's syntax
FUNCTIONS = {
    "INVx2":    "!A",
    "NAND2xp5": "!(A & B)",
    "NOR2x1":   "!(A | B)",
    "AOI21xp5": "!((A1 & A2) | B)",
    "OAI22xp5": "!((A1 | A2) & (B1 | B2))",
    "BUFx4":    "A",
}

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<op>[!&|*+()']))")


def evaluate(function, values):
    """Value of a Liberty function for a dict of pin values."""
    tokens = []
    position = 0
    text = function.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise LogicError(f"cannot read function {function!r} at {text[position:]!r}")
        tokens.append(match["name"] or match["op"])
        position = match.end()

    def expression(i):
        value, i = term(i)
        while i < len(tokens) and tokens[i] in ("|", "+"):
            right, i = term(i + 1)
            value = value or right
        return value, i

    def term(i):
        value, i = factor(i)
        while i < len(tokens) and (tokens[i] in ("&", "*") or tokens[i] == "(" or tokens[i] == "!"
                                   or re.match(r"\w", tokens[i])):
            if tokens[i] in ("&", "*"):
                i += 1
            right, i = factor(i)
            value = value and right
        return value, i

    def factor(i):
        if i >= len(tokens):
            raise LogicError(f"function {function!r} ends early")
        token = tokens[i]
        if token == "!":
            value, i = factor(i + 1)
            return not value, i
        if token == "(":
            value, i = expression(i + 1)
            if i >= len(tokens) or tokens[i] != ")":
                raise LogicError(f"function {function!r} has an open bracket")
            i += 1
        elif re.match(r"\w", token):
            if token not in values:
                raise LogicError(f"function {function!r} names unknown pin {token}")
            value = bool(values[token])
            i += 1
        else:
            raise LogicError(f"function {function!r} has {token!r} out of place")
        while i < len(tokens) and tokens[i] == "'":
            value = not value
            i += 1
        return value, i

    value, end = expression(0)
    if end != len(tokens):
        raise LogicError(f"function {function!r} has trailing {tokens[end:]}")
    return value


def vectors(inputs):
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def truth_table(function, inputs):
    return [(vector, int(evaluate(function, vector))) for vector in vectors(inputs)]


def level(voltage, vdd):
    if voltage >= 0.9 * vdd:
        return 1
    if voltage <= 0.1 * vdd:
        return 0
    raise LogicError(f"output settles at {voltage:.3f} V, within 10 % of neither rail")


def check_truth(measured, function, inputs, vdd, cell="cell"):
    """Measured output voltages, one per vector, against the function."""
    expected = truth_table(function, inputs)
    if len(measured) != len(expected):
        raise LogicError(f"{cell}: {len(measured)} measured vectors, {len(expected)} expected")
    for (vector, value), voltage in zip(expected, measured):
        got = level(voltage, vdd)
        if got != value:
            text = " ".join(f"{k}={v}" for k, v in vector.items())
            raise LogicError(f"{cell}: {text} gives {got}, function {function!r} says {value}")


# arcs
@dataclass(frozen=True)
class Arc:
    cell:  str
    pin:   str
    out:   str
    side:  tuple = field(default_factory=tuple)    # ((pin, 0 or 1), ...)
    sense: str = "negative_unate"

    @property
    def inverting(self):
        return self.sense == "negative_unate"

    @property
    def when(self):
        return " & ".join(p if v else f"!{p}" for p, v in self.side)

    @property
    def label(self):
        text = f"{self.cell}/{self.pin}->{self.out}"
        if self.side:
            text += "/" + ",".join(f"{p}{v}" for p, v in self.side)
        return text


def arcs(cell, function, inputs, out):
    found = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            low = evaluate(function, {**side, pin: 0})
            high = evaluate(function, {**side, pin: 1})
            if low == high:
                continue
            sense = "positive_unate" if high else "negative_unate"
            found.append(Arc(cell, pin, out, tuple(side.items()), sense))
    return found
