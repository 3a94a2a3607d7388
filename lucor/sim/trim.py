"""Trimmed model includes: ngspice parses only the model text a deck can use.

Every deck Lucor writes includes a content-addressed model file of the cache
(runner.model_include: a section of the kit's combined library as its own
`.param` and `.include` lines; a Monte Carlo seed file including the `_mm`
section's).  Read whole, that section costs ngspice ~0.2 s of CPU per deck:
the kit's `continuous/models_fet.spice` (2 MB: 22 `.subckt ... .ends`
blocks, one per device family with its binned `.model`s, and no statement
outside them, checked on every read) and a dozen other kit files, the
legacy discrete models (`corners/<corner>.spice`: ~50 files) the largest.

`trim_deck` rewrites the deck's model include line -- and nothing else of
the deck -- to a copy of that model file, in two stages:

1. Families: its `models_fet.spice` line points at a generated copy of the
   kit file holding only the blocks the deck needs: every `sky130_fd_pr__*`
   name of the deck's netlist (its text and every file it includes,
   transitively, outside the model files), closed over what the model
   files' `.subckt` definitions instantiate in turn.
2. Bins and files: of each kept family only the binned `.model` cards some
   device of the deck can take (BIN_EDGE: ngspice's own selection, both
   bounds counted in within 1 nm), the sizes found by walking the deck's
   hierarchy from its top level through its own and the model files'
   subcircuits with their parameters (`.option scale`, w / nf; a size that
   is not a number Lucor can evaluate keeps every bin); and of the
   section's other kit files only those that define a name the deck or a
   kept file uses (parameters, functions, models, subcircuits; closed over
   what the kept files' top-level statements and called blocks use), set
   an option to a value the kept lines do not, or draw a random number at
   load (the parameter files: a Monte Carlo sample's draws stay in order).
   A dropped file's line becomes a comment naming it.

Every other line of the section (parameters, `.option scale`, mismatch
switches, a seed) is kept as it is.  A name the deck uses that no
`.subckt`/`.model` of its model files (or of its own netlist), or no kept
file, defines, and a device size no bin holds, are named SimulationErrors
before ngspice runs.  The copies are content-addressed in `<cache>/models`
like the model files themselves, so a deck's cache key still covers every
byte ngspice reads.  Proof that no echoed value moves: tests/test_trim.py,
and scripts/trim_audit.py on every deck family (README, "Trimmed model
includes").  `trim_families` is the first stage alone.
"""
from __future__ import annotations

import ast
import dataclasses
import operator
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .runner import _MODEL_NAME, Deck, SimulationError, _include_paths, model_file

TRIMMED = "models_fet.spice"        # the kit file trimmed (only .subckt blocks)
_TOKEN = re.compile(r"\bsky130_fd_pr__\w+", re.I)       # names are compared in lower case
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)
_MODEL = re.compile(r"^\s*\.model\s+(\S+)", re.I)
_SKIP = re.compile(r"^\s*(\*|\.inc|\.lib|$)", re.I)      # comments, includes, blank lines
_INLINE_COMMENT = re.compile(r"\s[$;].*$")


# A file's version (path, mtime, size): the key of every parse above.  The
# kit's files (under $PDK_ROOT) and Lucor's content-addressed model files
# (runner._MODEL_NAME: named by the hash of their text) never change while a
# process runs, so theirs is read once per process; any other file's on
# every call.  (~850 stat calls a deck were a quarter of its trim time.)
_versions: dict = {}


def _fixed(path: Path) -> bool:
    root = os.environ.get("PDK_ROOT")
    return bool(_MODEL_NAME.search(str(path))) or bool(root) and str(path).startswith(root.rstrip("/") + "/")


def _version(path: Path) -> tuple:
    key = str(path)
    got = _versions.get(key)
    if got is None:
        st = path.stat()
        got = (key, st.st_mtime_ns, st.st_size)
        if _fixed(path):
            _versions[key] = got
    return got


@dataclass(frozen=True)
class Parsed:
    """What one SPICE file defines and names."""
    blocks: tuple          # ((name, first line, last line + 1, tokens of its body), ...)
    models: frozenset      # `.model` names, a binned model's `.N` suffix removed
    tokens: frozenset      # sky130_fd_pr__ names on its lines outside any block
    outside: tuple         # statements outside every block (line numbers)
    lines: tuple
    includes: tuple        # the paths its `.include` lines name, as written
    has_lib: bool          # a `.lib` statement (a tree Lucor does not follow)


@dataclass(frozen=True)
class Definitions:
    subckts: dict          # name -> frozenset of the names its body uses
    names: frozenset       # every subckt and model name


def _tokens(line: str) -> set:
    if _SKIP.match(line):
        return set()
    return {t.lower() for t in _TOKEN.findall(_INLINE_COMMENT.sub("", line))}


def parse_spice(text: str) -> Parsed:
    """Blocks, models and names of a SPICE file's text (`.control` blocks
    and comments skipped)."""
    lines = tuple(text.splitlines())
    blocks, models, tokens, outside = [], set(), set(), []
    stack, control = [], False
    for i, line in enumerate(lines):
        low = line.strip().lower()
        if low.startswith(".control") or low.startswith(".endc"):
            control = low.startswith(".control")
            continue
        if control:
            continue
        m = _SUBCKT.match(line)
        if m:
            stack.append((m.group(1).lower(), i, set()))
            continue
        if _ENDS.match(line) and stack:
            name, start, body = stack.pop()
            blocks.append((name, start, i + 1, frozenset(body)))
            if stack:
                stack[-1][2].update(body)
            continue
        mm = _MODEL.match(line)
        if mm:
            models.add(re.sub(r"\.\d+$", "", mm.group(1).lower()))
        found = _tokens(line)
        if stack:
            stack[-1][2].update(found)
        else:
            tokens.update(found)
            if not _SKIP.match(line) and not line.lstrip().startswith("+"):
                outside.append(i)
    return Parsed(tuple(blocks), frozenset(models), frozenset(tokens), tuple(outside), lines,
                  tuple(_include_paths(text)), bool(re.search(r"(?im)^\s*\.lib\b", text)))


_parsed: dict = {}


def _parse_file(path: Path) -> Parsed:
    """parse_spice of a file, once per version of it."""
    key = _version(path)
    if key not in _parsed:
        _parsed[key] = parse_spice(path.read_text(errors="replace"))
    return _parsed[key]


_trees: dict = {}


def _model_tree(root: Path) -> tuple:
    """`root` and every file it includes, transitively; a relative path is
    resolved against the including file's folder (as ngspice does).  A
    missing file or a `.lib` statement is a named error (we could not see
    every definition)."""
    if root in _trees:
        return _trees[root]
    seen, todo = [], [root]
    while todo:
        f = todo.pop(0)
        if f in seen:
            continue
        seen.append(f)
        parsed = _parse_file(f)
        if parsed.has_lib:
            raise SimulationError(f"models {root.name}", f"{f} holds a .lib statement; "
                                                         f"Lucor cannot trim a model tree it cannot follow")
        for p in parsed.includes:
            q = p if p.is_absolute() else f.parent / p
            if not q.is_file():
                raise SimulationError(f"models {root.name}", f"{q} (included by {f}) does not exist")
            todo.append(q)
    _trees[root] = tuple(seen)
    return _trees[root]


_definitions: dict = {}


def definitions(files) -> Definitions:
    """Every `.subckt` (with the names its body uses) and `.model` of `files`."""
    key = tuple(_version(f) for f in files)
    if key not in _definitions:
        _definitions[key] = _definitions_of(files)
    return _definitions[key]


def _definitions_of(files) -> Definitions:
    subckts: dict = {}
    names = set()
    for f in files:
        p = _parse_file(f)
        for name, _, _, body in p.blocks:
            subckts[name] = subckts.get(name, frozenset()) | body
            names.add(name)
        names |= p.models
    return Definitions(subckts, frozenset(names))


def closure(names, defs: Definitions) -> frozenset:
    """`names` and every name their `.subckt` bodies use, transitively."""
    out, todo = set(), list(names)
    while todo:
        n = todo.pop()
        if n not in out:
            out.add(n)
            todo.extend(defs.subckts.get(n, ()))
    return frozenset(out)


def _is_model_file(path: Path) -> bool:
    """A Lucor model file: content-addressed in the cache and including the
    kit's models_fet.spice, directly or through another such file (a seed
    file).  Other content-addressed files (e.g. a cell library a flow writes
    there) are netlist."""
    if not _MODEL_NAME.search(str(path)):
        return False
    inc = [p for p in _parse_file(path).includes if p.is_absolute()]
    return any(p.name == TRIMMED or (p.is_file() and _is_model_file(p)) for p in inc)


def _deck_netlist(deck: Deck) -> tuple:
    """(the model files the deck includes, the deck's own Parsed texts): the
    deck text and every file it includes outside Lucor's model files."""
    models, own, seen = [], [parse_spice(deck.text)], set()
    todo = list(_include_paths(deck.text))
    while todo:
        p = todo.pop(0)
        if not p.is_absolute() or p in seen or not p.is_file():
            continue                # ngspice names a file it cannot find itself
        seen.add(p)
        if _is_model_file(p):
            models.append(p)
            continue
        parsed = _parse_file(p)
        own.append(parsed)
        todo[:0] = parsed.includes
    return models, own


def needed(deck: Deck, model_files, own) -> frozenset:
    """The names the deck's netlist (`own`: its Parsed texts) uses, closed
    over the definitions of its model files; a name nothing defines is a
    named error."""
    defs = definitions([f for m in model_files for f in _model_tree(m)])
    used = set().union(*(p.tokens for p in own), *(b[3] for p in own for b in p.blocks))
    local = set().union(*({b[0] for b in p.blocks} | p.models for p in own))
    unknown = sorted(used - defs.names - local)
    if unknown:
        raise SimulationError(deck.name, f"uses {', '.join(unknown)}, which no .subckt or .model of "
                                         f"its model files ({', '.join(str(m) for m in model_files)}) "
                                         f"or of its own netlist defines")
    return closure(used, defs)


# --- second stage: the bins of each kept family, and the section's other files ---------

# ngspice takes a binned `.model` card for a device (inpgmod.c, INPgetModBin
# and in_range) when lmin <= l <= lmax and wmin <= w <= wmax, each bound
# counted in within 1e-9 (absolute, in metres: 1 nm), l and w being the
# instance's times `.option scale` (w divided by nf when nf is on the
# instance line and wnflag is 1, which ngbehavior=hsa makes the default); the
# first card of its model list that holds both wins.  A card is kept when it
# holds a size the deck uses within twice that tolerance, so every card
# ngspice could take stays, in the kit's order, and the first of them is the
# card it takes from the full file too.
BIN_EDGE = 2e-9
# Past this depth of nested subcircuit calls the sizes are not followed
# (every bin of every family kept).
MAX_DEPTH = 64

_IDENT = re.compile(r"[A-Za-z_]\w*")
_RANDOM = re.compile(r"\b(?:a?gauss|a?unif|limit)\s*\(", re.I)
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[afpnumkgt])?[a-z]*$", re.I)
_SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
           "g": 1e9, "t": 1e12, "mil": 25.4e-6}
_STATEMENTS = (".param", ".model", ".option", ".options", ".func", ".include", ".inc")


@dataclass(frozen=True)
class Card:
    """One statement: its lines joined (`+` continuations), inline comments
    removed, and the span of lines it takes (first, last inclusive)."""
    text: str
    first: int
    last: int


@dataclass(frozen=True)
class Sub:
    name: str
    header: Card           # the `.subckt` card
    cards: tuple           # its own statements (not those of a nested block)
    start: int             # its `.subckt` line
    end: int               # its `.ends` line + 1


@dataclass(frozen=True)
class Structure:
    """A SPICE text as statements: those outside every block, and each block's."""
    top: tuple
    subs: dict             # lower-case name -> Sub


def _cards(lines, owner=None) -> dict:
    """Statements of `lines`, grouped by `owner[i]` of their first line
    (None for all when `owner` is not given); comments, blank lines and
    `.control` blocks skipped, the `.ends` line of a block left out."""
    out: dict = {}
    last, control = None, False
    for i, line in enumerate(lines):
        s = line.strip()
        if not s or s[0] in "*$;":
            continue
        low = s[:7].lower()
        if low.startswith(".control") or low.startswith(".endc"):
            control = low.startswith(".contro")
            continue
        if control:
            continue
        s = _INLINE_COMMENT.sub("", s)
        if s.startswith("+"):
            if last is not None:
                group, k = last
                c = out[group][k]
                out[group][k] = Card(c.text + " " + s[1:].strip(), c.first, i)
            continue
        group = owner[i] if owner else None
        if owner and group is not None and _ENDS.match(s):
            last = None
            continue
        out.setdefault(group, []).append(Card(s, i, i))
        last = (group, len(out[group]) - 1)
    return out


def structure(parsed: Parsed) -> Structure:
    owner = [None] * len(parsed.lines)          # the innermost block of each line
    for k, b in sorted(enumerate(parsed.blocks), key=lambda kb: kb[1][2] - kb[1][1], reverse=True):
        owner[b[1]:b[2]] = [k] * (b[2] - b[1])
    cards = _cards(parsed.lines, owner)
    subs = {}
    for k, b in enumerate(parsed.blocks):
        mine = cards.get(k, [])
        if mine and b[0] not in subs:
            subs[b[0]] = Sub(b[0], mine[0], tuple(mine[1:]), b[1], b[2])
    return Structure(tuple(cards.get(None, ())), subs)


_structures: dict = {}


def _structure_of(path: Path) -> Structure:
    key = _version(path)
    if key not in _structures:
        _structures[key] = structure(_parse_file(path))
    return _structures[key]


def _split(text: str) -> list:
    """Tokens of a statement: `name = value` joined into `name=value`,
    nothing split inside {...}, (...) or '...'."""
    text = re.sub(r"\s*=\s*", "=", text)
    out, cur, depth, quote = [], [], 0, False
    for ch in text:
        if ch == "'":
            quote = not quote
        elif not quote and ch in "{(":
            depth += 1
        elif not quote and ch in "})":
            depth = max(0, depth - 1)
        if ch.isspace() and depth == 0 and not quote:
            if cur:
                out.append("".join(cur))
                cur = []
        else:
            cur.append(ch)
    if cur:
        out.append("".join(cur))
    return out


def _assignments(tokens) -> list:
    """[(lower-case name, value text)] of the `name=value` tokens."""
    out = []
    for t in tokens:
        if "=" in t and not t.startswith("="):
            name, value = t.split("=", 1)
            out.append((name.lower(), value))
    return out


def _instance(text: str) -> tuple:
    """(lower-case name of the model or subcircuit, {param: value text}) of
    an X or M statement: the name is the token before its first parameter."""
    tokens = [t for t in _split(text) if t.lower() != "params:"]
    k = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    return (tokens[k - 1].lower() if k >= 2 else ""), dict(_assignments(tokens[k:]))


def number(text: str):
    """A SPICE number (`0.15`, `420000u`, `1.0u`, `1meg`) as a float, else None."""
    m = _NUMBER.match(text.strip())
    if not m:
        return None
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


_ARITH = re.compile(r"\s*(?:(?P<num>(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?(?:meg|mil|[afpnumkgt])?)(?![\w.])"
                    r"|(?P<name>[A-Za-z_]\w*)|(?P<op>[-+*/()]))", re.I)


def evaluate(text: str, scope: dict):
    """The value of a parameter expression made of numbers, names of `scope`
    and + - * / ( ); None for anything else (a function, an unknown name)."""
    s = text.strip()
    if len(s) >= 2 and (s[0], s[-1]) in (("{", "}"), ("'", "'")):
        s = s[1:-1].strip()
    n = number(s)
    if n is not None:
        return n
    out, pos = [], 0
    while pos < len(s):
        m = _ARITH.match(s, pos)
        if not m or m.end() == pos:
            return None if s[pos:].strip() else _arith("".join(out))
        if m.group("num"):
            out.append(repr(number(m.group("num"))))
        elif m.group("name"):
            v = scope.get(m.group("name").lower())
            if v is None:
                return None
            out.append(f"({v!r})")
        else:
            out.append(m.group("op"))
        pos = m.end()
    return _arith("".join(out))


def _arith(expr: str):
    """`expr` (floats and + - * / ( ) only) evaluated; None if it is not that."""
    ops = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
           ast.USub: operator.neg, ast.UAdd: operator.pos}

    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in ops:
            return ops[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in ops:
            return ops[type(node.op)](ev(node.operand))
        raise ValueError(expr)
    try:
        v = ev(ast.parse(expr, mode="eval"))
    except (SyntaxError, ValueError, ZeroDivisionError, TypeError):
        return None
    return v if isinstance(v, float) and v == v and abs(v) != float("inf") else None


def _scope(sub: Sub, given: dict, outer: dict, unknown=frozenset()) -> dict:
    """The parameters a call of `sub` sees: `outer` (the deck's), the
    `.subckt` line's defaults and the body's `.param` lines in order, each
    overridden by the value given on the call (ngspice: a `.param` of the
    body with the name of a call parameter is its default); a name of
    `unknown` (one the deck's control block alters) is not a number."""
    scope = dict(outer)
    scope.update(given)
    header = _assignments([t for t in _split(sub.header.text) if t.lower() != "params:"][2:])
    params = [a for c in sub.cards if c.text.lower().startswith(".param") for a in _assignments(_split(c.text)[1:])]
    for name, value in header + params:
        if name not in given:
            scope[name] = None if name in unknown else evaluate(value, scope)
    return scope


_subs: dict = {}


def _model_subs(files: tuple) -> dict:
    """name -> the blocks of that name in `files`, once per set of versions."""
    key = tuple(_version(f) for f in files)
    if key not in _subs:
        out: dict = {}
        for f in files:
            for name, sub in _structure_of(f).subs.items():
                out.setdefault(name, []).append(sub)
        _subs[key] = {k: tuple(v) for k, v in out.items()}
    return _subs[key]


_own: dict = {}


def _scales_included(parsed: Parsed) -> frozenset:
    """The `.option scale` values of a file a deck includes, once per process."""
    hit = _own_scales.get(id(parsed))
    if hit is not None and hit[0] is parsed:
        return hit[1]
    out = _scales_in(["\n".join(parsed.lines)])
    _own_scales[id(parsed)] = (parsed, out)
    return out


_own_scales: dict = {}


def _structure_included(parsed: Parsed) -> Structure:
    """structure() of a file a deck includes (its Parsed kept by _parse_file,
    the same object for the next deck that includes it), once per process."""
    hit = _own.get(id(parsed))
    if hit is not None and hit[0] is parsed:
        return hit[1]
    out = structure(parsed)
    _own[id(parsed)] = (parsed, out)
    return out


@dataclass(frozen=True)
class Sizes:
    """Every binned device the deck elaborates: (family, model) -> set of
    (l, w, nf) as written (before `.option scale`), None where a value is
    not a number Lucor can evaluate."""
    found: dict
    reached: frozenset     # the names of every subcircuit called
    complete: bool         # False: a call too deep to follow (every bin kept, every block counted)


_ALTERPARAM = re.compile(r"(?im)^\s*alterparam\s+(?:\w+\s+)?(\w+)\s*=")
_ALTER_SIZE = re.compile(r"(?im)^\s*(?:altermod\b|alter\b.*\[\s*(?:w|l|nf)\s*\])")


def device_sizes(own, model_trees, families, control: str = "") -> Sizes:
    """Walk the deck's hierarchy from its top-level statements (its text and
    its own included netlists), into subcircuits of its own netlist and of
    its model files (`own`: the Structures of its netlist texts); record
    each M statement inside a block named in
    `families` (the kit's fet families) with the l, w, nf its call gives.
    `control`: the deck's text, whose `alterparam` names are not numbers
    (a `reset` re-reads the netlist with them) and whose `altermod` or
    `alter` of a device's w, l or nf leaves the sizes incomplete."""
    unknown = frozenset(n.lower() for n in _ALTERPARAM.findall(control))
    models = _model_subs(tuple(model_trees))

    def blocks(name):                   # the deck's own first, then the model files'
        return [st.subs[name] for st in own if name in st.subs] + list(models.get(name, ()))
    outer: dict = {}
    for st in own:
        for c in st.top:
            if c.text.lower().startswith(".param"):
                for name, value in _assignments(_split(c.text)[1:]):
                    outer[name] = None if name in unknown else evaluate(value, outer)
    found: dict = {}
    seen: set = set()
    complete = not _ALTER_SIZE.search(control)

    def visit(cards, scope, family, depth, sized=True):
        nonlocal complete
        for c in cards:
            kind = c.text[:1].lower()
            if kind == "m" and family:
                model, given = _instance(c.text)
                size = tuple(evaluate(given[k], scope) if k in given and sized else d
                             for k, d in (("l", None), ("w", None), ("nf", 1.0)))
                found.setdefault((family, model), set()).add(size)
            elif kind == "x":
                name, given = _instance(c.text)
                values = tuple(sorted((k, evaluate(v, scope)) for k, v in given.items()))
                # a family called without l or w: its own default (every bin kept)
                sized = name not in families or {"l", "w"} <= set(given)
                if (name, values, family, sized) in seen:
                    continue
                seen.add((name, values, family, sized))
                if depth >= MAX_DEPTH:
                    complete = False
                    continue
                for sub in blocks(name):
                    visit(sub.cards, _scope(sub, dict(values), outer, unknown), name if name in families else family,
                          depth + 1, sized)

    for st in own:
        visit(st.top, outer, None, 0)
    return Sizes(found, frozenset(k[0] for k in seen), complete)


@dataclass(frozen=True)
class Bin:
    name: str              # lower case, e.g. nshort_model.12
    base: str              # nshort_model
    first: int             # its lines in the kit file
    last: int
    bounds: tuple          # (lmin, lmax, wmin, wmax), None where not a number
    random: bool           # a random function in its card


_BIN_HEAD = re.compile(r"(?i)^\.model\s+(\S+\.\d+)\s")


def _bins(sub: Sub) -> tuple:
    """The binned `.model` cards (`name.N`) of a block."""
    out = []
    for c in sub.cards:
        m = _BIN_HEAD.match(c.text)
        if not m:
            continue
        bounds = []
        for k in ("lmin", "lmax", "wmin", "wmax"):
            v = re.search(rf"(?i)(?:^|\s){k}\s*=\s*([^\s{{}}']+)(?=\s|$)", c.text)
            bounds.append(number(v.group(1)) if v else None)
        out.append(Bin(m.group(1).lower(), re.sub(r"\.\d+$", "", m.group(1).lower()), c.first, c.last,
                       tuple(bounds), bool(_RANDOM.search(c.text))))
    return tuple(out)


@dataclass(frozen=True)
class Family:
    """A fet family (a block of models_fet.spice) as the second stage reads it."""
    bins: tuple
    names: tuple           # per statement of the block: (bin name or "", names it uses)


_families: dict = {}


def family(src: Path, name: str) -> Family:
    key = _version(src) + (name,)
    if key not in _families:
        sub = _structure_of(src).subs[name]
        _families[key] = Family(_bins(sub), tuple(
            ((m.group(1).lower() if (m := _BIN_HEAD.match(c.text)) else ""), frozenset(_names(c.text)))
            for c in (sub.header,) + sub.cards))
    return _families[key]


def _holds(lo, hi, value: float) -> bool:
    return lo - BIN_EDGE <= value <= hi + BIN_EDGE


def bins_to_keep(src: Path, families, sizes: Sizes, scales, deck_name: str) -> dict:
    """family -> frozenset of the bin names to keep, or None (every bin).
    Every bin is kept of a family the walk did not reach, of a model no
    device of known size uses, and where a size or a bound is not a number;
    a device of known size that no bin holds is a named error."""
    st = _structure_of(src)
    out = {}
    for fam in sorted(families):
        bins = family(src, fam).bins if fam in st.subs else ()
        used = {m: s for (f, m), s in sizes.found.items() if f == fam}
        if not bins or not used or not sizes.complete or any(b.random for b in bins):
            out[fam] = None
            continue
        keep = set()
        for base in {b.base for b in bins}:
            mine = [b for b in bins if b.base == base]
            devices = used.get(base)
            if devices is None or any(l is None or w is None or nf is None or nf <= 0 for l, w, nf in devices):
                keep.update(b.name for b in mine)
                continue
            for b in mine:
                if None in b.bounds:
                    keep.add(b.name)
            for l, w, nf in sorted(devices):
                held = [b.name for b in mine if None not in b.bounds and any(
                    _holds(b.bounds[0], b.bounds[1], l * s)
                    and (_holds(b.bounds[2], b.bounds[3], w * s) or _holds(b.bounds[2], b.bounds[3], w / nf * s))
                    for s in scales)]
                if not held and not any(None in b.bounds for b in mine):
                    raise SimulationError(deck_name, f"a {fam} device with l={l:g} w={w:g} nf={nf:g} (.option "
                                                     f"scale {', '.join(f'{s:g}' for s in sorted(scales))}) lies "
                                                     f"in none of the {len(mine)} bins of {base} in {src}")
                keep.update(held)
        out[fam] = frozenset(keep) if len(keep) < len(bins) else None
    return out


_file_scales: dict = {}


def _scales_of_file(path: Path) -> frozenset:
    key = _version(path)
    if key not in _file_scales:
        _file_scales[key] = _scales_in(["\n".join(_parse_file(path).lines)])
    return _file_scales[key]


def _scales(texts, files, more=frozenset()) -> frozenset:
    """Every value `.option scale` takes in `texts`, `files` and `more` (1 if none)."""
    found = _scales_in(texts).union(more, *(_scales_of_file(f) for f in files))
    return frozenset(found or {1.0})


def _scales_in(texts) -> frozenset:
    found = set()
    for t in texts:
        for m in re.finditer(r"(?im)^\s*\.options?\b[^\n]*?\bscale\s*=\s*(\S+)", t):
            v = number(m.group(1))
            if v is None:
                raise SimulationError("models", f".option scale={m.group(1)} is not a number Lucor reads")
            found.add(v)
    return frozenset(found)


# --- the section's files ---------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    """What a kit file of the section (with every file it includes) defines
    and needs, seen from outside."""
    defines: frozenset     # names of its top-level `.param`, `.func`, `.model` and its `.subckt`s
    uses: frozenset        # names in its top-level statements (read whether used or not)
    bodies: dict           # subckt name -> names its body uses
    options: frozenset     # (name, value) of its `.option` lines
    pinned: str            # why it is kept whatever the deck uses ("" if not pinned)


def _names(text: str) -> set:
    return {t.lower() for t in _IDENT.findall(text)}


def _options(card: str) -> set:
    return {(a.lower(), b.lower()) for a, b in ((t.split("=", 1) + [""])[:2] for t in _split(card)[1:])}


_units: dict = {}


def unit(root: Path) -> Unit:
    tree = _model_tree(root)
    key = tuple(_version(f) for f in tree)
    if key not in _units:
        _units[key] = _unit_of(tree)
    return _units[key]


def _unit_of(tree) -> Unit:
    defines, uses, bodies, options, pinned = set(), set(), {}, set(), ""
    for f in tree:
        st = _structure_of(f)
        for name, sub in st.subs.items():
            defines.add(name)
            bodies.setdefault(name, set()).update(*(_names(c.text) for c in sub.cards), _names(sub.header.text))
        for c in st.top:
            low = c.text.lower()
            word = low.split()[0]
            if word not in _STATEMENTS:
                pinned = pinned or f"{f}: line {c.first + 1} is not a .param/.model/.option/.func statement"
                continue
            if _RANDOM.search(c.text):
                pinned = pinned or f"{f}: line {c.first + 1} draws a random number at load"
            if word in (".include", ".inc"):
                continue
            if word.startswith(".option"):
                options |= _options(c.text)
                continue
            tokens = _split(c.text)
            uses |= _names(c.text)
            if word == ".param":
                defines.update(re.sub(r"\(.*", "", n) for n, _ in _assignments(tokens[1:]))
            elif len(tokens) > 1:                       # .model, .func: the name
                name = re.sub(r"\(.*", "", tokens[1]).lower()
                defines.update({name, re.sub(r"\.\d+$", "", name)})
    return Unit(frozenset(defines), frozenset(uses), {k: frozenset(v) for k, v in bodies.items()},
                frozenset(options), pinned)


def _covered(mine: frozenset, options: set) -> bool:
    """Every option of `mine` is set by the kept lines to that value alone
    (so dropping `mine` leaves every option's value as it was)."""
    return all({v for n, v in options if n == name} == {value} for name, value in mine)


def files_to_keep(units: dict, used: set, options: set) -> frozenset:
    """The kit files (keys of `units`) to keep: closed over names -- a file
    is kept if it defines a name the deck or a kept file uses (its top-level
    statements, and the bodies of its subckts that are used), if it sets an
    option the kept lines do not set to that one value, or if it is pinned
    (a random draw at load, a statement of another kind)."""
    used, options, kept = set(used), set(options), set()
    changed = True
    while changed:
        changed = False
        for path, u in units.items():
            if path not in kept and (u.pinned or u.defines & used or not _covered(u.options, options)):
                kept.add(path)
                used |= u.uses
                options |= u.options
                changed = True
            if path in kept:
                for name, body in u.bodies.items():
                    if name in used and not body <= used:
                        used |= body
                        changed = True
    return frozenset(kept)


# --- writing the copies -----------------------------------------------------------------

_copies: dict = {}


def trimmed_fet(src: Path, keep: frozenset, cache: Path, bins: dict | None = None) -> Path:
    """A content-addressed copy of the kit's models_fet.spice holding only
    the `.subckt` blocks named in `keep`, each verbatim and in the kit's
    order but for the binned `.model` cards `bins` leaves out (family ->
    names kept, None for all).  A statement outside every block is a named
    error."""
    frozen = tuple(sorted((k, v) for k, v in (bins or {}).items() if v is not None))
    key = _version(src) + (keep, frozen, str(cache))
    if key not in _copies or not _copies[key].exists():
        _copies[key] = _write_trimmed_fet(src, keep, cache, dict(frozen))
    return _copies[key]


def _write_trimmed_fet(src: Path, keep: frozenset, cache: Path, bins: dict) -> Path:
    p = _parse_file(src)
    if p.outside:
        raise SimulationError(f"models {src}", f"line {p.outside[0] + 1} is a statement outside every "
                                               f".subckt block; Lucor cannot trim this file")
    if any(a[2] > b[1] for a, b in zip(p.blocks, p.blocks[1:])):
        raise SimulationError(f"models {src}", "nested .subckt blocks; Lucor cannot trim this file")
    st = _structure_of(src)
    blocks = [b for b in p.blocks if b[0] in keep]
    body, said = [], []
    for name, start, end, _ in blocks:
        all_bins = family(src, name).bins
        kept = bins.get(name)
        drop = set()
        if kept is not None:
            for b in all_bins:
                if b.name not in kept:
                    drop.update(range(b.first, b.last + 1))
        said.append(f"{name}" + (f" ({len(all_bins) - sum(1 for b in all_bins if b.first in drop)} of "
                                 f"{len(all_bins)} bins)" if drop else ""))
        body.append("\n".join(p.lines[i] for i in range(start, end) if i not in drop))
    head = (f"* lucor: {src} with only the .subckt blocks a deck instantiates "
            f"({', '.join(said) or 'none'}), verbatim but for the binned .model cards no device "
            f"of the deck can take")
    return model_file("models_fet", "\n".join([head] + body) + "\n", cache)


@dataclass(frozen=True)
class Plan:
    """What a deck's model include keeps."""
    families: frozenset    # the fet families (.subckt blocks of models_fet.spice)
    bins: dict             # family -> frozenset of bin names kept, None for all
    files: frozenset       # the section's kit files kept (models_fet.spice always)


def trimmed_model_file(inc: Path, plan: Plan) -> Path:
    """`inc` (a Lucor model file) with its models_fet.spice line, and that
    of any Lucor model file it includes, pointing at the trimmed copy, and
    the lines of kit files the plan drops turned into comments; every other
    line unchanged.  `inc` itself if nothing is to trim."""
    cache = inc.parent.parent
    lines, changed = [], False
    for line in inc.read_text().splitlines():
        paths = _include_paths(line)
        if paths and paths[0].is_absolute():
            target = paths[0]
            if target.name == TRIMMED:
                new = trimmed_fet(target, plan.families, cache, plan.bins)
            elif _MODEL_NAME.search(str(target)):
                new = trimmed_model_file(target, plan)
            elif plan.files is not None and target not in plan.files:
                lines.append(f"* lucor: dropped (defines nothing the deck uses): {line.strip()}")
                changed = True
                continue
            else:
                new = target
            if new != target:
                line, changed = line.replace(str(target), str(new)), True
        lines.append(line)
    if not changed:
        return inc
    stem = _MODEL_NAME.search(str(inc)).group(1).rsplit(".", 2)[0]
    head = (f"* lucor: {inc.name} with {TRIMMED} trimmed to the device families"
            + (" and bins a deck uses, and the kit files it does not use dropped" if plan.files is not None
               else " a deck uses"))
    return model_file(f"{stem}.trim", "\n".join([head] + lines) + "\n", cache)


def _kit_lines(models) -> tuple:
    """(kit files the Lucor model files include directly, the other lines of
    those model files), followed through nested Lucor model files."""
    kit, other, todo, seen = [], [], list(models), set()
    while todo:
        m = todo.pop(0)
        if m in seen:
            continue
        seen.add(m)
        for line in m.read_text().splitlines():
            paths = _include_paths(line)
            if paths and paths[0].is_absolute():
                if _MODEL_NAME.search(str(paths[0])):
                    todo.append(paths[0])
                elif paths[0] not in kit:
                    kit.append(paths[0])
            elif line.strip() and not line.lstrip().startswith("*"):
                other.append(line)
    return tuple(kit), tuple(other)


def plan(deck: Deck, models, own) -> Plan:
    """The families, bins and kit files a deck's model include keeps (see
    the module's doc)."""
    families = needed(deck, models, own)
    trees = [f for m in models for f in _model_tree(m)]
    kit, other = _kit_lines(models)
    fets = [k for k in kit if k.name == TRIMMED]
    mine = [structure(own[0])] + [_structure_included(p) for p in own[1:]]   # the deck's text, its files
    scales = _scales(["\n".join(own[0].lines), "\n".join(other)], trees,
                     frozenset().union(*(_scales_included(p) for p in own[1:])))
    sizes = device_sizes(mine, trees, {n for f in fets for n in _structure_of(f).subs}, deck.text)
    bins: dict = {}
    for f in fets:
        bins.update(bins_to_keep(f, families & set(_structure_of(f).subs), sizes, scales, deck.name))
    # the names the deck (its top level and the blocks it calls) and the
    # kept model text use, the options they set
    own_cards = [c for st in mine for c in st.top + tuple(x for name, s in st.subs.items() for x in (s.header,) + s.cards
                                                          if name in sizes.reached or not sizes.complete)]
    used = set().union(*(_names(c.text) for c in own_cards if not c.text.lower().startswith((".inc", ".lib"))),
                       *(_names(x) for x in other))
    for f in fets:
        for fam in families & set(_structure_of(f).subs):
            keep = bins.get(fam)
            used |= set().union(*(names for b, names in family(f, fam).names
                                  if keep is None or not b or b in keep))
    options = set().union(*(_options(x) for x in (c.text for c in own_cards) if x.lower().startswith(".option")),
                          *(_options(x) for x in other if x.lower().lstrip().startswith(".option")))
    units = {k: unit(k) for k in kit if k.name != TRIMMED}
    files = files_to_keep(units, used, options) | frozenset(fets)
    out = Plan(families, bins, files)
    _check_defined(deck, own_cards, own, out, units, fets)
    return out


def _check_defined(deck: Deck, own_cards, own, plan_: Plan, units: dict, fets) -> None:
    """Every sky130_fd_pr__ name of the deck's top level and of the blocks
    it calls (`own_cards`) is defined by its own netlist, a kept family of
    `fets` (the models_fet.spice files) or a kept kit file (a named error,
    before ngspice runs, if not)."""
    used = {t.lower() for c in own_cards for t in _TOKEN.findall(c.text)}
    local = set().union(*({b[0] for b in p.blocks} | p.models for p in own))
    kept = {n for f in fets for n in _structure_of(f).subs if n in plan_.families}
    kept = kept.union(*(u.defines for k, u in units.items() if k in plan_.files))
    missing = sorted(used - local - kept)
    if missing:
        raise SimulationError(deck.name, f"uses {', '.join(missing)}, which no kept model file defines "
                                         f"(kept: {', '.join(sorted(str(f) for f in plan_.files))})")


def trim_deck(deck: Deck) -> Deck:
    """The deck with each Lucor model include line pointing at its trimmed
    copy (see the module's doc); the deck itself if it includes none or
    asks for the full models (Deck.full_models)."""
    return _trim(deck, second=True)


def trim_families(deck: Deck) -> Deck:
    """The first stage alone: models_fet.spice cut to the families the deck
    uses, every bin of them and every other kit file kept (to measure what
    the second stage saves: scripts/trim_startup.py)."""
    return _trim(deck, second=False)


def _trim(deck: Deck, second: bool) -> Deck:
    if deck.full_models:
        return deck
    models, own = _deck_netlist(deck)
    if not models:
        return deck
    plan_ = plan(deck, models, own) if second else Plan(needed(deck, models, own), {}, None)
    new = {inc: trimmed_model_file(inc, plan_) for inc in models}
    lines = deck.text.split("\n")
    for i, line in enumerate(lines):
        paths = _include_paths(line)
        if paths and new.get(paths[0], paths[0]) != paths[0]:
            lines[i] = line.replace(str(paths[0]), str(new[paths[0]]))
    return dataclasses.replace(deck, text="\n".join(lines))
