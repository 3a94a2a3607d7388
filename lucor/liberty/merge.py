"""Merge per-cell Liberty files (same header) into one library.

Each per-cell file is a complete library; the merge keeps the first file's
header, checks every other header is identical, and concatenates the cell
groups in file order.  Reads with liberty-parser to check each input."""
from __future__ import annotations

import re
from pathlib import Path

from liberty.parser import parse_liberty

from .model import write_liberty_file


def _split(text: str):
    m = re.search(r"^  cell \(", text, re.M)
    if not m:
        raise ValueError("no cell group")
    head, body = text[: m.start()], text[m.start():]
    body = body.rstrip()
    if not body.endswith("}"):
        raise ValueError("library group not closed")
    return head, body[:-1].rstrip() + "\n"


def merge(inputs, out: Path, name: str) -> Path:
    heads, bodies = [], []
    for p in inputs:
        text = Path(p).read_text()
        parse_liberty(text)   # raises on a malformed file
        h, b = _split(text)
        h = re.sub(r"^library \([^)]*\)", "library ()", h, flags=re.M)
        heads.append(h)
        bodies.append(b)
    if any(h != heads[0] for h in heads):
        raise ValueError("per-cell Liberty headers differ; cannot merge")
    text = heads[0].replace("library ()", f"library ({name})", 1) + "".join(bodies) + "}\n"
    parse_liberty(text)
    return write_liberty_file(out, text)
