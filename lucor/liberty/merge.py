"""Merge per-cell Liberty files (same header) into one library.

Each per-cell file is a complete library.  Before anything is written every
input is checked against the corner the merge is told (lucor/liberty/read.py
`lint`: the header is that corner's -- nom_*, operating conditions, units,
templates --, every number finite, every index strictly increasing) and the
cells of all inputs together must have distinct names; each error names the
file and line.  The merge keeps the first file's header, checks every other
header is identical, concatenates the cell groups in file order, reads the
result back with liberty-parser and writes it atomically (temporary file,
then rename): a failed merge leaves the output as it was."""
from __future__ import annotations

import re
from pathlib import Path

from liberty.parser import parse_liberty

from .model import write_liberty_file
from .read import CORNER_NAME, LibertyError, check_unique_cells, lint


def _split(text: str, src):
    m = re.search(r"^  cell \(", text, re.M)
    if not m:
        raise LibertyError(f"{src}: no cell group (a cell group starts a line with '  cell (')")
    head, body = text[: m.start()], text[m.start():]
    body = body.rstrip()
    if not body.endswith("}"):
        raise LibertyError(f"{src}:{text.count(chr(10)) + 1}: library group not closed")
    return head, body[:-1].rstrip() + "\n"


def merge(inputs, out: Path, name: str, corner, notes=()) -> Path:
    """`corner`: a kit.Corner or a corner name (read from the kit).
    `notes`: lines of a comment written before the library group (the
    gates' verdict: lucor/gates/verdict.py header_lines)."""
    from ..kit import read_corner
    if isinstance(corner, str):
        corner = read_corner(corner)
    for m in CORNER_NAME.finditer(name):
        if m.group(0) != corner.name:
            raise LibertyError(f"merge: library name {name} names corner {m.group(0)}, merging {corner.name}")
    if not inputs:
        raise LibertyError("merge: no input files")
    libs = [lint(p, corner) for p in inputs]
    check_unique_cells(libs)
    heads, bodies = [], []
    for p in inputs:
        text = Path(p).read_text()
        try:
            parse_liberty(text)   # liberty-parser reads it too
        except Exception as e:
            raise LibertyError(f"{p}: liberty-parser cannot read it: {e}") from e
        h, b = _split(text, p)
        h = re.sub(r"^library \([^)]*\)", "library ()", h, flags=re.M)
        heads.append(h)
        bodies.append(b)
    for p, h in zip(inputs, heads):
        if h != heads[0]:
            raise LibertyError(f"{p}: header differs from the header of {inputs[0]}; cannot merge")
    head = heads[0].replace("library ()", f"library ({name})", 1)
    if notes:
        if any("*/" in n for n in notes):
            raise LibertyError("merge: a note holds '*/' (it would close the comment)")
        at = head.index(f"library ({name})")
        head = head[:at] + "/*\n" + "".join(f" * {n}\n" for n in notes) + " */\n" + head[at:]
    text = head + "".join(bodies) + "}\n"
    parse_liberty(text)
    return write_liberty_file(out, text)
