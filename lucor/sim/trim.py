"""Trimmed model includes: ngspice parses only the device families a deck uses.

Every deck Lucor writes includes a content-addressed model file of the cache
(runner.model_include: a section of the kit's combined library as its own
`.param` and `.include` lines; a Monte Carlo seed file including the `_mm`
section's).  Of the ~0.25 s ngspice spends reading it per deck, most goes to
the kit's `continuous/models_fet.spice` (2 MB): 22 `.subckt ... .ends`
blocks, one per device family with its binned `.model`s, and no statement
outside them (checked on every read).  A Lucor deck instantiates two or
three of those families.

`trim_deck` rewrites the deck's model include line -- and nothing else of
the deck -- to a copy of that model file whose `models_fet.spice` line points
at a generated copy of the kit file holding only the blocks the deck needs:
every `sky130_fd_pr__*` name of the deck's netlist (its text and every file
it includes, transitively, outside the model files), closed over what the
model files' `.subckt` definitions instantiate in turn.  Every other line of
the section (parameters, corner files, `.option scale`, mismatch switches)
is kept as it is.  A name the deck uses that no `.subckt`/`.model` of its
model files (or of its own netlist) defines is a named SimulationError before
ngspice runs.  The copies are content-addressed in `<cache>/models` like the
model files themselves, so a deck's cache key still covers every byte
ngspice reads.  Proof that no echoed value moves: tests/test_trim.py, and
scripts/trim_audit.py on every deck family (README, "Trimmed model includes").
"""
from __future__ import annotations

import dataclasses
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
    st = path.stat()
    key = (str(path), st.st_mtime_ns, st.st_size)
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
    key = tuple((str(f), f.stat().st_mtime_ns, f.stat().st_size) for f in files)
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


_copies: dict = {}


def trimmed_fet(src: Path, keep: frozenset, cache: Path) -> Path:
    """A content-addressed copy of the kit's models_fet.spice holding only
    the `.subckt` blocks named in `keep`, each verbatim and in the kit's
    order.  A statement outside every block is a named error."""
    st = src.stat()
    key = (str(src), st.st_mtime_ns, st.st_size, keep, str(cache))
    if key not in _copies or not _copies[key].exists():
        _copies[key] = _write_trimmed_fet(src, keep, cache)
    return _copies[key]


def _write_trimmed_fet(src: Path, keep: frozenset, cache: Path) -> Path:
    p = _parse_file(src)
    if p.outside:
        raise SimulationError(f"models {src}", f"line {p.outside[0] + 1} is a statement outside every "
                                               f".subckt block; Lucor cannot trim this file")
    if any(a[2] > b[1] for a, b in zip(p.blocks, p.blocks[1:])):
        raise SimulationError(f"models {src}", "nested .subckt blocks; Lucor cannot trim this file")
    blocks = [b for b in p.blocks if b[0] in keep]
    head = (f"* lucor: {src} with only the .subckt blocks a deck instantiates "
            f"({', '.join(b[0] for b in blocks) or 'none'}), verbatim")
    body = ["\n".join(p.lines[b[1]:b[2]]) for b in blocks]
    return model_file("models_fet", "\n".join([head] + body) + "\n", cache)


def trimmed_model_file(inc: Path, keep: frozenset) -> Path:
    """`inc` (a Lucor model file) with its models_fet.spice line, and that
    of any Lucor model file it includes, pointing at the trimmed copy; every
    other line unchanged.  `inc` itself if nothing is to trim."""
    cache = inc.parent.parent
    lines, changed = [], False
    for line in inc.read_text().splitlines():
        paths = _include_paths(line)
        if paths and paths[0].is_absolute():
            target = paths[0]
            if target.name == TRIMMED:
                new = trimmed_fet(target, keep, cache)
            elif _MODEL_NAME.search(str(target)):
                new = trimmed_model_file(target, keep)
            else:
                new = target
            if new != target:
                line, changed = line.replace(str(target), str(new)), True
        lines.append(line)
    if not changed:
        return inc
    stem = _MODEL_NAME.search(str(inc)).group(1).rsplit(".", 2)[0]
    head = f"* lucor: {inc.name} with {TRIMMED} trimmed to the device families a deck uses"
    return model_file(f"{stem}.trim", "\n".join([head] + lines) + "\n", cache)


def trim_deck(deck: Deck) -> Deck:
    """The deck with each Lucor model include line pointing at its trimmed
    copy (see the module's doc); the deck itself if it includes none or
    asks for the full models (Deck.full_models)."""
    if deck.full_models:
        return deck
    models, own = _deck_netlist(deck)
    if not models:
        return deck
    keep = needed(deck, models, own)
    new = {inc: trimmed_model_file(inc, keep) for inc in models}
    lines = deck.text.split("\n")
    for i, line in enumerate(lines):
        paths = _include_paths(line)
        if paths and new.get(paths[0], paths[0]) != paths[0]:
            lines[i] = line.replace(str(paths[0]), str(new[paths[0]]))
    return dataclasses.replace(deck, text="\n".join(lines))
