"""Cell functions and timing arcs"""

from __future__ import annotations

import dataclasses
import itertools
import re

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!()&|^*+'])")


class FunctionError(ValueError):
    """A Liberty function that can't be read."""


def _tokens(function: str) -> list[str]:
    position, found = 0, []
    text = function.strip()
    if not text:
        raise FunctionError("the function is empty")
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise FunctionError(f"can't read {function!r} at {text[position:]!r}")
        found.append(match.group(1))
        position = match.end()
    return found


def _parse(function: str):
    """A function of a state, for a Liberty function.

    Liberty inverts first, then takes XOR, then AND (& * or a space), then OR (| +).
    """
    tokens = _tokens(function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = peek()
        if token is None:
            raise FunctionError(f"{function!r} ends too soon")
        take()
        if token == "(":
            inner = either()
            if take_if(")") is None:
                raise FunctionError(f"{function!r} has an unclosed parenthesis")
            node = inner
        elif token in ("0", "1"):
            node = lambda state, value=int(token): value
        elif token[0].isalpha() or token[0] == "_":
            node = lambda state, name=token: state[name]
        else:
            raise FunctionError(f"{function!r} has {token!r} where a pin belongs")
        while take_if("'") is not None:
            node = lambda state, inner=node: 1 - inner(state)
        return node

    def take_if(token):
        if peek() == token:
            return take()
        return None

    def unary():
        if take_if("!") is not None:
            inner = unary()
            return lambda state: 1 - inner(state)
        return primary()

    def xor():
        node = unary()
        while take_if("^") is not None:
            left, right = node, unary()
            node = lambda state, left=left, right=right: left(state) ^ right(state)
        return node

    def both():
        node = xor()
        while peek() is not None and (peek() in ("&", "*", "(", "!") or peek()[0].isalnum() or peek()[0] == "_"):
            take_if("&") or take_if("*")
            left, right = node, xor()
            node = lambda state, left=left, right=right: left(state) & right(state)
        return node

    def either():
        node = both()
        while peek() in ("|", "+"):
            take()
            left, right = node, both()
            node = lambda state, left=left, right=right: left(state) | right(state)
        return node

    node = either()
    if position != len(tokens):
        raise FunctionError(f"{function!r} has {tokens[position]!r} left over")
    return node


def inputs_of(function: str) -> list[str]:
    """The pin names that a function reads, in order of first use."""
    names = re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function)
    return list(dict.fromkeys(names))


def evaluate(function: str, state: dict[str, int]) -> int:
    """The function's value (0 or 1) for one state of its inputs."""
    node = _parse(function)
    missing = [name for name in inputs_of(function) if name not in state]
    if missing:
        raise FunctionError(f"{function!r} needs a value for {', '.join(missing)}")
    return node({name: int(bool(value)) for name, value in state.items()}) & 1


def states(pins: list[str]):
    """Every state of the pins, counting up with the last pin fastest."""
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


def when(state: dict[str, int]) -> str:
    """A Liberty when condition for a state ("A&!B")."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())


@dataclasses.dataclass(frozen=True)
class Arc:
    """An input that moves an output, with every side state in which it does."""

    pin: str
    output: str
    sense: str  # positive_unate, negative_unate or non_unate
    sides: tuple  # tuples of (pin, value) for the other inputs


def arcs(functions: dict[str, str], inputs: list[str]) -> list[Arc]:
    """The timing arcs of a cell: each input to each output that it can move."""
    found = []
    for output, function in functions.items():
        unknown = [name for name in inputs_of(function) if name not in inputs]
        if unknown:
            raise FunctionError(f"{output} = {function!r} reads {', '.join(unknown)}, which is not an input")
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            sides, senses = [], set()
            for side in states(others):
                low = evaluate(function, {**side, pin: 0})
                high = evaluate(function, {**side, pin: 1})
                if low != high:
                    sides.append(tuple(side.items()))
                    senses.add("positive_unate" if high else "negative_unate")
            if sides:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                found.append(Arc(pin, output, sense, tuple(sides)))
    return found
