"""Cell functions from cells/functions.toml: evaluation, unateness, side states and their Liberty and Verilog forms."""

import re
import tomllib
from dataclasses import dataclass
from itertools import product
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "cells" / "functions.toml"

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


class FunctionError(ValueError):
    pass


# parser: | below ^ below & below !, as in Liberty

def _tokens(text):
    found, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"can't read '{text[position:]}' in '{text}'")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    return found


def parse(text, inputs):
    tokens = _tokens(text)
    if not tokens:
        raise FunctionError("empty function")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise FunctionError(f"'{text}': expected {expected or 'more'}, found {token or 'the end'}")
        position += 1
        return token

    def binary(operator, lower):
        def rule():
            node = lower()
            while peek() == operator:
                take()
                node = (operator, node, lower())
            return node
        return rule

    def unary():
        token = take()
        if token == "!":
            return ("!", unary())
        if token == "(":
            node = either()
            take(")")
            return node
        if token in inputs:
            return ("pin", token)
        raise FunctionError(f"'{text}': '{token}' is not an input ({', '.join(inputs)})")

    both = binary("&", unary)
    exclusive = binary("^", both)
    either = binary("|", exclusive)
    tree = either()
    if position != len(tokens):
        raise FunctionError(f"'{text}': '{tokens[position]}' after the end")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "!":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def verilog(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "!":
        return f"~{verilog(tree[1])}"
    return f"({verilog(tree[1])} {kind} {verilog(tree[2])})"


# one cell

@dataclass
class Function:
    cell: str
    inputs: list
    outputs: dict  # output pin -> function text as written
    trees: dict

    def value(self, output, values):
        return evaluate(self.trees[output], values)

    def states(self):
        """Every input vector, as {pin: 0 or 1}, first input most significant."""
        return [dict(zip(self.inputs, bits)) for bits in product((0, 1), repeat=len(self.inputs))]

    def side_states(self, pin, output):
        """Vectors of the other inputs under which a change on pin changes output."""
        others = [other for other in self.inputs if other != pin]
        found = []
        for bits in product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            if self.value(output, {**side, pin: 0}) != self.value(output, {**side, pin: 1}):
                found.append(side)
        return found

    def sense(self, pin, output):
        """positive_unate, negative_unate or non_unate; None where pin never moves output."""
        senses = set()
        for side in self.side_states(pin, output):
            senses.add(self.value(output, {**side, pin: 1}) > self.value(output, {**side, pin: 0}))
        if not senses:
            return None
        if senses == {True}:
            return "positive_unate"
        if senses == {False}:
            return "negative_unate"
        return "non_unate"

    def liberty(self, output):
        return self.outputs[output]

    def verilog(self, output):
        return verilog(self.trees[output])


def load(cell, path=TABLE):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FunctionError(f"{path}: no function table") from None
    except tomllib.TOMLDecodeError as error:
        raise FunctionError(f"{path}: {error}") from None
    if cell not in table:
        raise FunctionError(f"{path}: no function for {cell}")
    entry = table[cell]
    unknown = set(entry) - {"inputs", "outputs"}
    if unknown or not entry.get("inputs") or not entry.get("outputs"):
        raise FunctionError(f"{path}: {cell} needs inputs and outputs and nothing else")
    inputs = list(entry["inputs"])
    if len(set(inputs)) != len(inputs):
        raise FunctionError(f"{path}: {cell} lists an input twice")
    trees = {}
    for output, text in entry["outputs"].items():
        if output in inputs:
            raise FunctionError(f"{path}: {cell} has {output} as input and output")
        try:
            trees[output] = parse(text, inputs)
        except FunctionError as error:
            raise FunctionError(f"{path}: {cell}.{output}: {error}") from None
    function = Function(cell, inputs, dict(entry["outputs"]), trees)
    for pin in inputs:
        if not any(function.side_states(pin, output) for output in trees):
            raise FunctionError(f"{path}: {cell} input {pin} moves no output")
    return function
