"""Liberty boolean expressions (`function`, `when`, `next_state`, `clear`)
as Verilog expressions.

A small recursive-descent parser builds a tree, the renderer writes it with
Verilog's operators.  Liberty's grammar, as lucor.cells.table.evaluate reads
it: `!x` and postfix `x'` (not), `&`, `*` and juxtaposition (and), `^`
(xor), `|` and `+` (or), parentheses, the constants 0 and 1.  Precedence,
highest first: not, and, xor, or.  Pure; tested on every cell's function
(tests/test_verilog_pure.py) against lucor.cells.table.evaluate.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

_TOKEN = re.compile(r"\s*(!|&|\||\^|\(|\)|[A-Za-z_][A-Za-z0-9_]*|[01]|'|\*|\+)")


class ExpressionError(ValueError):
    """A Liberty expression that does not parse; names the expression."""


@dataclass(frozen=True)
class Node:
    op: str                  # var | const | not | and | or | xor
    args: tuple = ()         # child Nodes
    name: str = ""           # var: pin name; const: "0" / "1"


def tokens(text: str) -> list:
    out, pos = [], 0
    text = text.rstrip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise ExpressionError(f"Liberty expression {text!r}: cannot read {text[pos:]!r}")
        out.append(m.group(1))
        pos = m.end()
    return out


def parse(text: str) -> Node:
    """The tree of a Liberty expression; ExpressionError if it does not parse."""
    toks = tokens(text)
    if not toks:
        raise ExpressionError(f"Liberty expression {text!r} is empty")
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        if pos >= len(toks):
            raise ExpressionError(f"Liberty expression {text!r} ends early")
        pos += 1
        return toks[pos - 1]

    def primary() -> Node:
        t = take()
        if t == "!":
            v = Node("not", (primary(),))
        elif t == "(":
            v = disjunction()
            if take() != ")":
                raise ExpressionError(f"unbalanced parenthesis in Liberty expression {text!r}")
        elif t in ("0", "1"):
            v = Node("const", name=t)
        elif re.match(r"[A-Za-z_]", t):
            v = Node("var", name=t)
        else:
            raise ExpressionError(f"Liberty expression {text!r}: unexpected {t!r}")
        while peek() == "'":
            take()
            v = Node("not", (v,))
        return v

    def binary(op: str, operand, symbols, implicit=False):
        def rule() -> Node:
            v = operand()
            while peek() in symbols or (implicit and peek() not in (None, "|", "+", ")", "^", "'")):
                if peek() in symbols:
                    take()
                v = Node(op, (v, operand()))
            return v
        return rule

    conjunction = binary("and", primary, ("&", "*"), implicit=True)
    exclusive = binary("xor", conjunction, ("^",))
    disjunction = binary("or", exclusive, ("|", "+"))
    tree = disjunction()
    if pos != len(toks):
        raise ExpressionError(f"trailing tokens in Liberty expression {text!r}: {toks[pos:]}")
    return tree


_VERILOG_OP = {"and": "&", "or": "|", "xor": "^"}


def render(node: Node, top: bool = True) -> str:
    """Verilog text of a tree: `~`, `&`, `|`, `^`; every inner binary
    operation in parentheses (no reliance on Verilog's precedence)."""
    if node.op == "var":
        return node.name
    if node.op == "const":
        return f"1'b{node.name}"
    if node.op == "not":
        return "~" + render(node.args[0], top=False)
    text = f" {_VERILOG_OP[node.op]} ".join(render(a, top=False) for a in node.args)
    return text if top else f"({text})"


def to_verilog(text: str) -> str:
    """A Liberty expression as a Verilog expression, e.g. '!((A1&A2)|B1)'
    -> '~((A1 & A2) | B1)'."""
    return render(parse(text))


def variables(node: Node) -> tuple:
    """Names the tree reads, in first-use order."""
    if node.op == "var":
        return (node.name,)
    out = []
    for a in node.args:
        out += [v for v in variables(a) if v not in out]
    return tuple(dict.fromkeys(out))


def value(node: Node, values: dict) -> bool:
    """The tree evaluated on {name: 0/1} (the translator's own check)."""
    if node.op == "var":
        return bool(values[node.name])
    if node.op == "const":
        return node.name == "1"
    if node.op == "not":
        return not value(node.args[0], values)
    a, b = (value(x, values) for x in node.args)
    return {"and": a and b, "or": a or b, "xor": a != b}[node.op]


def literal(text: str) -> tuple:
    """(name, active level) of a single-literal expression: 'CLK' -> ('CLK', 1),
    '!RESET_B' -> ('RESET_B', 0); ExpressionError for anything else (a
    clock or an asynchronous control must be one pin)."""
    node, level = parse(text), 1
    while node.op == "not":
        node, level = node.args[0], 1 - level
    if node.op != "var":
        raise ExpressionError(f"Liberty expression {text!r} is not a single pin (or its inverse)")
    return node.name, level
