"""Read a Liberty file with line numbers, and lint it against a corner.

liberty-parser (used elsewhere to read Liberty) keeps no line numbers, so a
bad value could not be named by file and line.  This is a small reader for
the Liberty Lucor writes (and the common syntax around it): groups, simple
and complex attributes, quoted strings, comments, backslash continuations.

`lint(path, corner)` raises LibertyError, naming the file and the line, on
- a header that is not the corner's: every library-level attribute and
  group (nom_process / nom_voltage / nom_temperature, units, thresholds,
  default_operating_conditions, operating_conditions, templates) against
  the header Lucor writes for `corner`; a library name that names another
  corner;
- a number that is NaN or infinite, anywhere (table values, indices,
  attributes);
- an index_1/index_2/index_3 vector that is not strictly increasing;
- a table value that is not a number;
- a cell defined twice.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    """A Liberty file that must not be used; the message names file and line."""


@dataclass
class Tok:
    kind: str          # "word" | "str" | one of ( ) { } : ; ,
    text: str
    line: int


@dataclass
class LAttr:
    name: str
    values: list       # list of Tok (words and strings, commas dropped)
    line: int
    complex: bool

    def text(self) -> str:
        return ", ".join(t.text for t in self.values)


@dataclass
class LGroup:
    kind: str
    args: list         # list of Tok
    line: int
    items: list = field(default_factory=list)

    @property
    def name(self) -> str:
        return ", ".join(t.text for t in self.args)

    def groups(self, kind=None) -> list:
        return [g for g in self.items if isinstance(g, LGroup) and (kind is None or g.kind == kind)]

    def attrs(self, name=None) -> list:
        return [a for a in self.items if isinstance(a, LAttr) and (name is None or a.name == name)]

    def attr(self, name):
        found = self.attrs(name)
        return found[0] if found else None


@dataclass
class Library:
    path: str
    root: LGroup

    def where(self, line: int) -> str:
        return f"{self.path}:{line}"

    def cells(self) -> list:
        return self.root.groups("cell")


_PUNCT = "(){}:;,"


def tokenize(text: str, src: str) -> list:
    toks, i, line, n = [], 0, 1, len(text)
    while i < n:
        c = text[i]
        if c == "\n":
            line += 1
            i += 1
        elif c in " \t\r\f":
            i += 1
        elif c == "\\" and text[i + 1:i + 2] in ("\n", "\r"):
            i += 1                                  # continuation: the newline is counted above
        elif text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                raise LibertyError(f"{src}:{line}: comment not closed")
            line += text.count("\n", i, j)
            i = j + 2
        elif text.startswith("//", i):
            j = text.find("\n", i)
            i = n if j < 0 else j
        elif c == '"':
            j, buf = i + 1, []
            while j < n and text[j] != '"':
                if text[j] == "\\" and j + 1 < n:
                    if text[j + 1] == "\n":
                        line += 1
                        j += 2
                        continue
                    buf.append(text[j + 1])
                    j += 2
                    continue
                if text[j] == "\n":
                    raise LibertyError(f"{src}:{line}: string not closed on its line")
                buf.append(text[j])
                j += 1
            if j >= n:
                raise LibertyError(f"{src}:{line}: string not closed")
            toks.append(Tok("str", "".join(buf), line))
            i = j + 1
        elif c in _PUNCT:
            toks.append(Tok(c, c, line))
            i += 1
        else:
            j = i
            while j < n and text[j] not in _PUNCT and text[j] not in ' \t\r\n\f"' \
                    and not text.startswith("/*", j):
                j += 1
            if j == i:
                raise LibertyError(f"{src}:{line}: unexpected character {c!r}")
            toks.append(Tok("word", text[i:j], line))
            i = j
    return toks


class _Parser:
    """Recursive descent over the tokens of one Liberty file; every error
    names the file and line."""

    def __init__(self, toks: list, src: str):
        self.toks, self.src, self.pos = toks, src, 0

    def more(self, kind: str | None = None) -> bool:
        """A token is left (of `kind`, if given)."""
        return self.pos < len(self.toks) and (kind is None or self.toks[self.pos].kind == kind)

    def err(self, msg, tok=None):
        toks = self.toks
        ln = (tok or (toks[self.pos] if self.pos < len(toks) else (toks[-1] if toks else Tok("", "", 1)))).line
        return LibertyError(f"{self.src}:{ln}: {msg}")

    def expect(self, kind):
        if not self.more(kind):
            got = self.toks[self.pos].text if self.more() else "end of file"
            raise self.err(f"expected {kind!r}, found {got!r}")
        self.pos += 1
        return self.toks[self.pos - 1]

    def attribute(self, name) -> LAttr:
        """`name : value ... ;` (the colon already taken)."""
        vals = []
        while self.more() and self.toks[self.pos].kind in ("word", "str"):
            vals.append(self.toks[self.pos])
            self.pos += 1
        if not vals:
            raise self.err(f"attribute {name.text} has no value", name)
        if self.more(";"):
            self.pos += 1
        elif self.more() and self.toks[self.pos].line == vals[-1].line:
            raise self.err(f"attribute {name.text}: expected ';'")
        return LAttr(name.text, vals, name.line, False)

    def arguments(self, name) -> list:
        """`( arg, ... )` of a group or complex attribute."""
        self.expect("(")
        args = []
        while self.more() and self.toks[self.pos].kind != ")":
            t = self.toks[self.pos]
            if t.kind in ("word", "str"):
                args.append(t)
            elif t.kind != ",":
                raise self.err(f"{name.text}: unexpected {t.text!r} in arguments", t)
            self.pos += 1
        self.expect(")")
        return args

    def statement(self):
        name = self.toks[self.pos]
        if name.kind != "word":
            raise self.err(f"expected an attribute or group name, found {name.text!r}")
        self.pos += 1
        if self.more(":"):
            self.pos += 1
            return self.attribute(name)
        args = self.arguments(name)
        if self.more("{"):
            self.pos += 1
            g = LGroup(name.text, args, name.line)
            while self.more() and self.toks[self.pos].kind != "}":
                g.items.append(self.statement())
            if not self.more():
                raise LibertyError(f"{self.src}:{name.line}: group {name.text} ({g.name}) not closed")
            self.pos += 1
            return g
        if self.more(";"):
            self.pos += 1
        return LAttr(name.text, args, name.line, True)


def parse(text: str, src: str) -> Library:
    toks = tokenize(text, src)
    if not toks:
        raise LibertyError(f"{src}:1: empty file")
    parser = _Parser(toks, src)
    root = parser.statement()
    if not isinstance(root, LGroup) or root.kind != "library":
        raise LibertyError(f"{src}:{root.line}: not a library group")
    if parser.more():
        raise parser.err("text after the library group")
    return Library(src, root)


def read(path) -> Library:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise LibertyError(f"{path}: cannot read: {e.strerror or e}") from e
    return parse(text, str(path))


# --- numbers ---------------------------------------------------------------

TABLE_ATTRS = re.compile(r"^(values|index_\d)$")


def as_number(tok: Tok):
    """float of a word token, or None if it is not a number."""
    try:
        return float(tok.text)
    except ValueError:
        return None


def table_numbers(a: LAttr, src: str) -> list:
    """[(row, col, value, line)] of a values/index_N attribute (each string
    a comma-separated row)."""
    out = []
    for r, t in enumerate(a.values):
        for c, part in enumerate(t.text.split(",")):
            part = part.strip()
            try:
                v = float(part)
            except ValueError:
                raise LibertyError(f"{src}:{t.line}: {a.name}: {part!r} is not a number") from None
            out.append((r, c, v, t.line))
    return out


def _walk(g: LGroup, path=()):
    here = path + (g,)
    for it in g.items:
        if isinstance(it, LGroup):
            yield from _walk(it, here)
        else:
            yield here, it


def describe(path) -> str:
    """'cell lucor_nor2_1 / pin Y / timing A->Y / cell_rise' for a group path."""
    parts = []
    for g in path:
        if g.kind == "library":
            continue
        if g.kind == "timing":
            rp = g.attr("related_pin")
            pin = next((p.name for p in path if p.kind == "pin"), "?")
            w = g.attr("when")
            tt = g.attr("timing_type")
            s = f"timing {rp.text() if rp else '?'}->{pin}"
            if tt and tt.text() != "combinational":
                s += f" {tt.text()}"
            parts.append(s + (f" when {w.text()}" if w else ""))
        elif g.kind in ("internal_power", "leakage_power"):
            rp, w = g.attr("related_pin"), g.attr("when")
            parts.append(g.kind + (f" {rp.text()}" if rp else "") + (f" when {w.text()}" if w else ""))
        elif g.attr("values") is not None:       # a table: its kind (the template is no news)
            parts.append(g.kind)
        else:
            parts.append(f"{g.kind} {g.name}".rstrip())
    return " / ".join(parts)


def check_numbers(lib: Library):
    """Every number finite; every index vector strictly increasing."""
    for path, a in _walk(lib.root):
        where = describe(path)
        if TABLE_ATTRS.match(a.name):
            nums = table_numbers(a, lib.path)
            for r, c, v, line in nums:
                if not math.isfinite(v):
                    raise LibertyError(f"{lib.where(line)}: {where}: {a.name} entry [{r}][{c}] is {v} "
                                       "(not a finite number)")
            if a.name.startswith("index_"):
                vs = [v for _, _, v, _ in nums]
                for k in range(1, len(vs)):
                    if not vs[k] > vs[k - 1]:
                        raise LibertyError(f"{lib.where(a.line)}: {where}: {a.name} is not strictly increasing "
                                           f"({vs[k - 1]:g} then {vs[k]:g} at position {k})")
        else:
            for t in a.values:
                if t.kind == "word":
                    v = as_number(t)
                    if v is not None and not math.isfinite(v):
                        raise LibertyError(f"{lib.where(t.line)}: {where}: {a.name} is {t.text} "
                                           "(not a finite number)")


def check_unique_cells(libs) -> None:
    """No cell name twice, within a file or across `libs`."""
    seen = {}
    for lib in libs:
        for c in lib.cells():
            if c.name in seen:
                raise LibertyError(f"{lib.where(c.line)}: cell {c.name} is defined twice "
                                   f"(first at {seen[c.name]})")
            seen[c.name] = lib.where(c.line)


# --- header vs corner ------------------------------------------------------

CORNER_NAME = re.compile(r"(?:tt|ss|ff|sf|fs)_n?\d+C_\d+v\d+")
REL = 1e-5


def same_value(a: str, b: str) -> bool:
    """Equal as numbers (to the writer's 6 digits) or as text."""
    try:
        x, y = float(a), float(b)
    except ValueError:
        return a == b
    return abs(x - y) <= REL * max(abs(x), abs(y))


def _items_by_key(g: LGroup) -> dict:
    out = {}
    for it in g.items:
        key = (("group", it.kind, it.name) if isinstance(it, LGroup) else ("attr", it.name))
        if isinstance(it, LAttr) and it.complex and it.values:    # voltage_map (VGND, 0): keyed by its name
            key = ("attr", it.name, it.values[0].text) if it.name == "voltage_map" else key
        n = 0
        while key + (n,) in out:
            n += 1
        out[key + (n,)] = it
    return out


def _compare_header_group(lib: Library, got: LGroup, want: LGroup, corner_name: str, what: str):
    g_items, w_items = _items_by_key(got), _items_by_key(want)
    for key, w in w_items.items():
        if key[0] == "group" and key[1] == "cell":
            continue
        g = g_items.get(key)
        label = f"{what}{key[1]}" if key[0] == "attr" else f"{what}{key[1]} ({key[2]})"
        if g is None:
            if key[0] == "group" and key[1] == "operating_conditions":
                other = got.groups("operating_conditions")
                line = other[0].line if other else got.line
                have = ", ".join(f"({x.name})" for x in other) or "none"
                raise LibertyError(f"{lib.where(line)}: operating_conditions {have}, corner {corner_name} has "
                                   f"({w.name})")
            raise LibertyError(f"{lib.where(got.line)}: {label} missing (the header of corner {corner_name} "
                               "has it)")
        if isinstance(w, LGroup):
            _compare_header_group(lib, g, w, corner_name, f"{label} / ")
            continue
        gv, wv = [t.text for t in g.values], [t.text for t in w.values]
        if len(gv) != len(wv) or not all(same_value(x, y) for x, y in zip(gv, wv)):
            raise LibertyError(f"{lib.where(g.line)}: {label} is {g.text()}, corner {corner_name} has "
                               f"{w.text()}")
    for key, g in g_items.items():
        if key not in w_items and not (key[0] == "group" and key[1] == "cell"):
            label = f"{what}{key[1]}" + (f" ({key[2]})" if key[0] == "group" else "")
            raise LibertyError(f"{lib.where(g.line)}: {label} is not in the header of corner {corner_name}")


def check_header(lib: Library, corner) -> None:
    """The library-level attributes and groups are those Lucor writes for
    `corner` (a kit.Corner)."""
    from .build import library_header
    want = parse(library_header(corner, "x").text(), f"<header of {corner.name}>").root
    # the named attributes first, for the plainest message
    for attr in ("default_operating_conditions", "nom_voltage", "nom_temperature", "nom_process"):
        w, g = want.attr(attr), lib.root.attr(attr)
        if g is None:
            raise LibertyError(f"{lib.where(lib.root.line)}: {attr} missing (corner {corner.name}: {w.text()})")
        if not same_value(g.text(), w.text()):
            raise LibertyError(f"{lib.where(g.line)}: {attr} is {g.text()}, corner {corner.name} has {w.text()}")
    name = lib.root.name
    for m in CORNER_NAME.finditer(name):
        if m.group(0) != corner.name:
            raise LibertyError(f"{lib.where(lib.root.line)}: library ({name}) names corner {m.group(0)}, "
                               f"expected {corner.name}")
    _compare_header_group(lib, lib.root, want, corner.name, "")


def lint(path, corner) -> Library:
    """Read `path` and raise LibertyError (file:line) unless it is a sound
    library of `corner`: header, finite numbers, increasing indices, no
    cell twice."""
    lib = read(path)
    check_header(lib, corner)
    check_numbers(lib)
    check_unique_cells([lib])
    return lib
