# Liberty functions

from __future__ import annotations

import itertools
import re

from opvar.model import NldmError

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!'&*|+^()]))")


def parse_function(text: str):
    """Return an evaluator for a Liberty function string and the pins it reads."""
    tokens = []
    position = 0
    text = text.strip().strip('"')
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            raise NldmError(f"function {text!r}: cannot read from position {position}")
        position = match.end()
        if match.group(1):
            tokens.append(("pin", match.group(1)))
        elif match.group(2):
            tokens.append(("const", int(match.group(2))))
        elif match.group(3):
            tokens.append(("op", match.group(3)))
    if not tokens:
        raise NldmError("function is empty")

    pins = []
    index = 0

    def peek():
        return tokens[index] if index < len(tokens) else (None, None)

    def take():
        nonlocal index
        if index >= len(tokens):
            raise NldmError(f"function {text!r}: ends early")
        index += 1
        return tokens[index - 1]

    def expr_or():
        node = expr_and()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            left, right = node, expr_and()
            node = lambda v, a=left, b=right: a(v) | b(v)
        return node

    def expr_and():
        node = expr_xor()
        while True:
            kind, value = peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                take()
            elif not (kind in ("pin", "const") or (kind, value) in (("op", "("), ("op", "!"))):
                return node
            left, right = node, expr_xor()
            node = lambda v, a=left, b=right: a(v) & b(v)

    def expr_xor():
        node = unary()
        while peek() == ("op", "^"):
            take()
            left, right = node, unary()
            node = lambda v, a=left, b=right: a(v) ^ b(v)
        return node

    def unary():
        if peek() == ("op", "!"):
            take()
            inner = unary()
            return lambda v, a=inner: 1 - a(v)
        node = primary()
        while peek() == ("op", "'"):
            take()
            node = lambda v, a=node: 1 - a(v)
        return node

    def primary():
        kind, value = peek()
        if kind == "pin":
            take()
            if value not in pins:
                pins.append(value)
            return lambda v, name=value: v[name]
        if kind == "const":
            take()
            return lambda v, c=value: c
        if (kind, value) == ("op", "("):
            take()
            node = expr_or()
            if take() != ("op", ")"):
                raise NldmError(f"function {text!r}: unbalanced parentheses")
            return node
        raise NldmError(f"function {text!r}: unexpected {value!r}")

    tree = expr_or()
    if index != len(tokens):
        raise NldmError(f"function {text!r}: unexpected {tokens[index][1]!r}")

    def evaluate(values: dict[str, int]) -> int:
        missing = [pin for pin in pins if pin not in values]
        if missing:
            raise NldmError(f"function {text!r}: no value for {', '.join(missing)}")
        return tree(values)

    return evaluate, pins


def side_states(function: str, inputs: list[str], pin: str) -> list[tuple[dict[str, int], str]]:
    """Side-input states under which the output follows pin, with the sense of each."""
    evaluate, used = parse_function(function)
    unknown = [name for name in used if name not in inputs]
    if unknown:
        raise NldmError(f"function {function!r} reads {', '.join(unknown)}, which are not inputs")
    if pin not in inputs:
        raise NldmError(f"{pin} is not an input ({', '.join(inputs)})")

    others = [name for name in inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low = evaluate({**side, pin: 0})
        high = evaluate({**side, pin: 1})
        if low != high:
            states.append((side, "positive_unate" if high else "negative_unate"))
    if not states:
        raise NldmError(f"function {function!r} does not depend on {pin}")
    return states


def when_string(side: dict[str, int]) -> str:
    return "&".join(name if level else f"!{name}" for name, level in side.items())
