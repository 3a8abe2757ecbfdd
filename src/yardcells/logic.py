"""Liberty Boolean expressions: parsing, evaluation and the arcs they imply."""

import itertools
import re
from dataclasses import dataclass

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()'])")


class ExpressionError(ValueError):
    pass


def _tokens(text):
    position = 0
    tokens = []
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = _TOKEN.match(text, position)
        if not match:
            raise ExpressionError(f"cannot read '{text}' at '{text[position:]}'")
        tokens.append(match.group(1))
        position = match.end()
    return tokens


def compile_expression(text):
    """A function of a dict of pin values; precedence ! ^ & | as in Liberty."""
    tokens = _tokens(text)
    index = 0

    def peek():
        return tokens[index] if index < len(tokens) else None

    def take():
        nonlocal index
        index += 1
        return tokens[index - 1]

    def primary():
        token = peek()
        if token is None:
            raise ExpressionError(f"'{text}' ends too early")
        take()
        if token == "!":
            inner = primary()
            node = lambda values: 1 - inner(values)
        elif token == "(":
            node = either()
            if peek() != ")":
                raise ExpressionError(f"'{text}' misses a ')'")
            take()
        elif token in ("0", "1"):
            node = lambda values, constant=int(token): constant
        elif token[0].isalpha() or token[0] == "_":
            node = lambda values, name=token: values[name]
        else:
            raise ExpressionError(f"'{text}': unexpected '{token}'")
        while peek() == "'":
            take()
            node = lambda values, inner=node: 1 - inner(values)
        return node

    def exclusive():
        node = primary()
        while peek() == "^":
            take()
            right = primary()
            node = lambda values, left=node, right=right: left(values) ^ right(values)
        return node

    def both():
        node = exclusive()
        while peek() == "&" or (peek() not in (None, "|", ")", "^", "'")):
            if peek() == "&":
                take()
            right = exclusive()
            node = lambda values, left=node, right=right: left(values) & right(values)
        return node

    def either():
        node = both()
        while peek() == "|":
            take()
            right = both()
            node = lambda values, left=node, right=right: left(values) | right(values)
        return node

    result = either()
    if index != len(tokens):
        raise ExpressionError(f"'{text}': unexpected '{tokens[index]}'")
    return result


def names(text):
    return sorted({t for t in _tokens(text) if t[0].isalpha() or t[0] == "_"})


class Output:
    """An output pin's value ('0', '1' or 'z') for a vector of inputs."""

    def __init__(self, function, three_state=None):
        self.function = compile_expression(function)
        self.off = compile_expression(three_state) if three_state else None

    def __call__(self, values):
        if self.off is not None and self.off(values):
            return "z"
        return str(self.function(values))


@dataclass(frozen=True)
class Arc:
    kind: str          # combinational, enable, disable
    pin: str
    output: str
    edge: str          # the input's edge: rise or fall
    before: str        # the output's value before: 0, 1 or z
    after: str
    sides: tuple       # side states (tuples of (pin, value)) that show this arc

    @property
    def out_edge(self):
        if self.kind == "disable":
            return "rise" if self.before == "0" else "fall"
        return "rise" if self.after == "1" else "fall"

    @property
    def key(self):
        return f"{self.pin}_{self.edge}_{self.output}_{self.before}{self.after}"


def kind_of(before, after):
    if before == after:
        return None
    if before == "z":
        return "enable"
    if after == "z":
        return "disable"
    return "combinational"


def arcs(inputs, outputs):
    """Every arc of a combinational cell, with the side states that show it.

    OUTPUTS maps an output pin to an Output. Side states are listed in the
    order of the binary count of the other inputs, so the list is stable."""
    found = {}
    for output, evaluate in outputs.items():
        for pin in inputs:
            others = [p for p in inputs if p != pin]
            for values in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, values))
                for edge, start, end in (("rise", 0, 1), ("fall", 1, 0)):
                    before = evaluate(dict(side, **{pin: start}))
                    after = evaluate(dict(side, **{pin: end}))
                    kind = kind_of(before, after)
                    if kind is None:
                        continue
                    key = (kind, pin, output, edge, before, after)
                    found.setdefault(key, []).append(side)
    return [Arc(kind, pin, output, edge, before, after, tuple(sides))
            for (kind, pin, output, edge, before, after), sides in found.items()]


def quiet_events(inputs, outputs):
    """Input edges that change no output: (pin, edge, side state)."""
    events = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, values))
            for edge, start, end in (("rise", 0, 1), ("fall", 1, 0)):
                changes = [kind_of(evaluate(dict(side, **{pin: start})), evaluate(dict(side, **{pin: end})))
                           for evaluate in outputs.values()]
                if all(change in (None, "disable") for change in changes):
                    events.append((pin, edge, side))
    return events


def condition(side):
    """A Liberty when string for a side state."""
    return " & ".join(name if value else f"!{name}" for name, value in side) or "1"
