"""Expression trees of one output bit, and the reader of a Verilog expression."""
import re

# EXPRESSION TREES: ("pin", NAME), ("const", BIT), ("not", NODE), (OPERATOR, [NODE, ...]) for and, or, xor
OPERATORS = {"&": "and", "^": "xor", "|": "or"}
SYMBOLS = {name: symbol for symbol, name in OPERATORS.items()}
TOKEN = re.compile(r"\s*(?:(1'b[01])|([A-Za-z_]\w*)|([!~&|^()]))")


def primitive_tree(gate, inputs):
    pins = [("pin", pin) for pin in inputs]
    if gate in ("not", "buf"):
        return ("not", pins[0]) if gate == "not" else pins[0]
    body = (gate.removeprefix("n"), pins)
    return ("not", body) if gate in ("nand", "nor") else body


def evaluate(node, state):
    kind = node[0]
    if kind == "pin":
        return state[node[1]]
    if kind == "const":
        return node[1]
    if kind == "not":
        return 1 - evaluate(node[1], state)
    values = [evaluate(child, state) for child in node[1]]
    if kind == "and":
        return int(all(values))
    if kind == "or":
        return int(any(values))
    return sum(values) % 2


def written(node, top=False):
    """Liberty text of NODE; every operator group is in parentheses, because Liberty ranks ^ above &."""
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "const":
        return str(node[1])
    if kind == "not":
        return "!" + written(node[1])
    return "(" + SYMBOLS[kind].join(written(child) for child in node[1]) + ")"


def leaves(node):
    """The pins and constants of NODE, as nodes."""
    if node[0] in ("pin", "const"):
        return [node]
    children = [node[1]] if node[0] == "not" else node[1]
    return [leaf for child in children for leaf in leaves(child)]


class Parser:
    """A Verilog expression of one bit, with Verilog's order: ! and ~ first, then &, ^ and |."""

    def __init__(self, text):
        self.tokens = []
        position = 0
        while text[position:].strip():
            match = TOKEN.match(text, position)
            if not match:
                raise ValueError(f"cannot read {text[position:].strip()[:20]!r}")
            constant, name, symbol = match.groups()
            self.tokens.append(("const", int(constant[-1])) if constant else ("pin", name) if name else ("op", symbol))
            position = match.end()
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else ("end", "")

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            raise ValueError("nothing on the right-hand side")
        node = self.binary("|")
        if self.peek()[0] != "end":
            raise ValueError(f"{self.peek()[1]!r} where the expression should end")
        return node

    def binary(self, symbol):
        lower = {"|": "^", "^": "&", "&": None}[symbol]
        operand = (lambda: self.binary(lower)) if lower else self.unary
        children = [operand()]
        while self.peek() == ("op", symbol):
            self.take()
            children.append(operand())
        return children[0] if len(children) == 1 else (OPERATORS[symbol], children)

    def unary(self):
        kind, value = self.take()
        if (kind, value) in (("op", "!"), ("op", "~")):
            return ("not", self.unary())
        if (kind, value) == ("op", "("):
            node = self.binary("|")
            if self.take() != ("op", ")"):
                raise ValueError("a '(' is not closed")
            return node
        if kind in ("pin", "const"):
            return (kind, value)
        raise ValueError(f"an operand is missing before {value!r}" if kind == "op" else "an operand is missing at the end")
