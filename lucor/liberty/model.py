"""A small Liberty object model with a deterministic writer.

Attributes keep insertion order (the builder fixes it), floats are written
with a fixed number of significant digits, and a file is written to a
temporary name and renamed, so no half-written Liberty is ever left.
"""
from __future__ import annotations

import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

DIGITS = 6


def num(x) -> str:
    if isinstance(x, bool):
        return "true" if x else "false"
    if isinstance(x, int):
        return str(x)
    return f"{float(x):.{DIGITS}g}"


def numlist(xs) -> str:
    return ", ".join(num(float(x)) for x in xs)


@dataclass
class Attr:
    name: str
    value: object            # str (written as is), number, or tuple for complex attrs
    quoted: bool = False
    complex: bool = False

    def render(self, ind: str) -> list:
        if self.complex:
            parts = []
            for v in self.value:
                parts.append(f'"{v}"' if isinstance(v, str) and self.quoted else
                              (num(v) if not isinstance(v, str) else v))
            return [f"{ind}{self.name} ({', '.join(parts)});"]
        v = self.value
        text = f'"{v}"' if self.quoted else (num(v) if not isinstance(v, str) else v)
        return [f"{ind}{self.name} : {text};"]


@dataclass
class Table:
    """index_1/index_2/values group body (values one row per index_1)."""
    index_1: list
    index_2: list | None
    values: list             # list of rows (or flat list for 1-D)

    def render(self, ind: str) -> list:
        out = [f'{ind}index_1 ("{numlist(self.index_1)}");']
        if self.index_2 is not None:
            out.append(f'{ind}index_2 ("{numlist(self.index_2)}");')
            rows = [f'"{numlist(r)}"' for r in self.values]
            out.append(f"{ind}values ( \\")
            for i, r in enumerate(rows):
                tail = ", \\" if i < len(rows) - 1 else " \\"
                out.append(f"{ind}  {r}{tail}")
            out.append(f"{ind});")
        else:
            out.append(f'{ind}values ("{numlist(self.values)}");')
        return out


@dataclass
class Group:
    kind: str
    args: tuple = ()
    items: list = field(default_factory=list)

    def attr(self, name, value, quoted=False):
        self.items.append(Attr(name, value, quoted))
        return self

    def complex(self, name, *values, quoted=False):
        self.items.append(Attr(name, tuple(values), quoted, complex=True))
        return self

    def group(self, kind, *args) -> "Group":
        g = Group(kind, tuple(args))
        self.items.append(g)
        return g

    def table(self, kind, template, index_1, index_2, values) -> "Group":
        g = self.group(kind, template)
        g.items.append(Table(list(index_1), None if index_2 is None else list(index_2), values))
        return g

    def find(self, kind, arg=None):
        return [g for g in self.items if isinstance(g, Group) and g.kind == kind
                and (arg is None or (g.args and g.args[0] == arg))]

    def render(self, ind: str = "") -> list:
        args = ", ".join(str(a) for a in self.args)
        out = [f"{ind}{self.kind} ({args}) {{"]
        for it in self.items:
            out.extend(it.render(ind + "  "))
        out.append(f"{ind}}}")
        return out

    def text(self) -> str:
        return "\n".join(self.render()) + "\n"


def group_spans(text: str, header_pattern: str):
    """(start, end) spans in Liberty `text` of every group whose header
    matches `header_pattern`, end just past its closing brace."""
    import re
    for m in re.finditer(header_pattern, text):
        depth = 0
        for j in range(text.index("{", m.start()), len(text)):
            if text[j] == "{":
                depth += 1
            elif text[j] == "}":
                depth -= 1
                if depth == 0:
                    yield m.start(), j + 1
                    break
        else:
            raise ValueError(f"unbalanced group at {m.start()}")


def write_liberty_file(path: Path, text: str) -> Path:
    """Write atomically: a temporary file in the same folder, then rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return path
