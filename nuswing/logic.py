# Liberty functions

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            break
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!'&*|+^()":
            raise FunctionError(f"unexpected {symbol!r} in {text!r}")
        tokens.append(("name", name) if name else ("constant", constant) if constant else ("symbol", symbol))
        position = match.end()
    return tokens


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self, symbol=None):
        token = self.peek()
        if token[0] is None or (symbol is not None and token != ("symbol", symbol)):
            raise FunctionError(f"{self.text!r} ends early or lacks {symbol!r}")
        self.index += 1
        return token

    def expression(self):
        node = self.exclusive()
        while self.peek() in (("symbol", "|"), ("symbol", "+")):
            self.take()
            node = ("or", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.product()
        while self.peek() == ("symbol", "^"):
            self.take()
            node = ("xor", node, self.product())
        return node

    def product(self):
        node = self.factor()
        while self.peek() in (("symbol", "&"), ("symbol", "*")):
            self.take()
            node = ("and", node, self.factor())
        return node

    def factor(self):
        kind, value = self.peek()
        if (kind, value) == ("symbol", "!"):
            self.take()
            node = ("not", self.factor())
        elif (kind, value) == ("symbol", "("):
            self.take()
            node = self.expression()
            self.take(")")
        elif kind == "name":
            self.take()
            node = ("pin", value)
        elif kind == "constant":
            self.take()
            node = ("constant", int(value))
        else:
            raise FunctionError(f"{self.text!r} has no operand where one is needed")
        while self.peek() == ("symbol", "'"):
            self.take()
            node = ("not", node)
        return node


def parse(text):
    parser = _Parser(text)
    node = parser.expression()
    if parser.index != len(parser.tokens):
        raise FunctionError(f"{text!r} has more after its end")
    return node


def pins(node):
    if node[0] == "pin":
        return {node[1]}
    if node[0] == "constant":
        return set()
    return set().union(*(pins(part) for part in node[1:]))


def evaluate(node, state):
    kind = node[0]
    if kind == "pin":
        if node[1] not in state:
            raise FunctionError(f"no value for {node[1]}")
        return int(state[node[1]])
    if kind == "constant":
        return node[1]
    if kind == "not":
        return 1 - evaluate(node[1], state)
    first, second = evaluate(node[1], state), evaluate(node[2], state)
    return {"and": first & second, "or": first | second, "xor": first ^ second}[kind]


def states(inputs):
    """Every assignment of 0 and 1 to the inputs, in counting order with the first input most significant."""
    return [dict(zip(inputs, values)) for values in itertools.product((0, 1), repeat=len(inputs))]


def condition(state):
    """The Liberty when string of one input state."""
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def sensitising(function, pin, inputs):
    """The states of the other inputs in which a change of pin changes the function, with the sense in each.

    Each entry is (side state, sense), where sense is +1 if the output follows pin and -1 if it inverts it.
    """
    node = parse(function)
    unknown = pins(node) - set(inputs)
    if unknown:
        raise FunctionError(f"{function!r} names {', '.join(sorted(unknown))}, which are no inputs")
    others = [name for name in inputs if name != pin]
    found = []
    for side in states(others):
        low, high = evaluate(node, side | {pin: 0}), evaluate(node, side | {pin: 1})
        if low != high:
            found.append((side, +1 if high else -1))
    return found


def timing_sense(senses):
    senses = set(senses)
    if not senses:
        raise FunctionError("the pin never changes the output")
    return {frozenset({+1}): "positive_unate", frozenset({-1}): "negative_unate"}.get(frozenset(senses), "non_unate")
