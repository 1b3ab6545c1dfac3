"""Logic functions of the row cells, in Liberty's notation, and their arcs."""

import itertools
import re
from dataclasses import dataclass

# cell: (inputs, {output: function}); a cell with no entry has no logic
FUNCTIONS = {
    "hvinv_x1": (["A"], {"Y": "!A"}),
    "hvaoi21_x1": (["A1", "A2", "B1"], {"Y": "!((A1&A2)|B1)"}),
}

# cells without logic and what Liberty marks them as
NO_LOGIC = {
    "hvtap": "is_tap_cell",
    "hvfill": "is_filler_cell",
}

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    position = 0
    out = []
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        position = match.end()
        name, constant, symbol = match.groups()
        if name:
            out.append(("name", name))
        elif constant:
            out.append(("const", constant == "1"))
        elif symbol and not symbol.isspace():
            out.append(("op", symbol))
    return out


def evaluate(text, values):
    """Value of a Liberty function for a dict of input values."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        value = both()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            value = both() or value
        return value

    def both():
        value = differ()
        while peek() in (("op", "&"), ("op", "*")):
            take()
            value = differ() and value
        return value

    def differ():
        value = unary()
        while peek() == ("op", "^"):
            take()
            value = unary() != value
        return value

    def unary():
        kind, item = peek()
        if (kind, item) == ("op", "!"):
            take()
            return not unary()
        if (kind, item) == ("op", "("):
            take()
            value = either()
            if take() != ("op", ")"):
                raise FunctionError(f"{text!r}: unbalanced parenthesis")
            return value
        if kind == "name":
            take()
            if item not in values:
                raise FunctionError(f"{text!r}: {item} is not an input")
            return bool(values[item])
        if kind == "const":
            take()
            return item
        raise FunctionError(f"{text!r}: unexpected {item!r}")

    try:
        value = either()
    except IndexError:
        raise FunctionError(f"{text!r}: ends early") from None
    if position != len(tokens):
        raise FunctionError(f"{text!r}: unexpected {tokens[position][1]!r}")
    return value


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    side: tuple
    positive: bool

    @property
    def when(self):
        """Liberty condition of the side state, e.g. A1&!A2; empty with no side input."""
        return "&".join(name if value else f"!{name}" for name, value in self.side)

    @property
    def side_values(self):
        return dict(self.side)


def arcs(cell):
    """Every (pin, output, side state) where a change of the pin changes the output."""
    inputs, outputs = FUNCTIONS[cell]
    found = []
    for output, function in outputs.items():
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            for state in itertools.product((False, True), repeat=len(others)):
                side = tuple(zip(others, state))
                low = evaluate(function, {**dict(side), pin: False})
                high = evaluate(function, {**dict(side), pin: True})
                if low != high:
                    found.append(Arc(cell, pin, output, side, positive=high))
    return found


def sense(cell, pin, output):
    """Liberty timing_sense of a pin over all its arcs."""
    senses = {arc.positive for arc in arcs(cell) if arc.pin == pin and arc.output == output}
    if not senses:
        raise FunctionError(f"{cell}: {pin} never changes {output}")
    if senses == {True}:
        return "positive_unate"
    if senses == {False}:
        return "negative_unate"
    return "non_unate"


def states(cell):
    """Every input vector of a cell, as dicts, in binary order of its inputs."""
    inputs, _ = FUNCTIONS[cell]
    return [dict(zip(inputs, values))
            for values in itertools.product((False, True), repeat=len(inputs))]
