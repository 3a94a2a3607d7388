"""Put newly characterised cell files into the committed sample library
without re-characterising the rest (the tt library with its variation costs
~3 core-hours): the sample's other cells are cut out of it as they are,
each under the new files' header, and everything goes through the merge
(lucor.liberty.merge: every input checked against the corner, no cell
twice, every header identical).

The header of the new files must equal the sample's in everything but the
provenance line (`/* Lucor commit ...`); the merged library carries the new
files' provenance, which is honest only where the new commit changes no
value of the other cells -- say so where the change is committed (for the
LVF arcs of the latch and the clear with the clock high: the cells' decks
other than the new groups' render to the same text, and dfrtp's CLK->Q and
clock-low clear tables came back identical).

    python3 scripts/replace_sample_cells.py samples/lucor_tt_025C_1v80.lib build/x/cells/lucor_dlxtp_1.lib ...
"""
from __future__ import annotations

import argparse
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

PROVENANCE = re.compile(r"^/\* Lucor commit .*\*/\n", re.M)
CELL = re.compile(r"^  cell \((\w+)\)", re.M)


def cells_of(text: str) -> dict:
    """{cell name: its group's text} of a Lucor library (cell groups start a
    line with two spaces, as the writer puts them)."""
    starts = [(m.start(), m.group(1)) for m in CELL.finditer(text)]
    end = text.rstrip().rfind("}")
    return {name: text[a:(starts[i + 1][0] if i + 1 < len(starts) else end)].rstrip() + "\n"
            for i, (a, name) in enumerate(starts)}


def header_of(text: str) -> str:
    """The library's text before its first cell, the library's name left
    out (each per-cell file names its own; the merge names the result)."""
    return re.sub(r"^library \([^)]*\)", "library ()", text[: CELL.search(text).start()], flags=re.M)


def main(argv=None):
    from lucor.liberty.merge import merge
    from lucor.liberty.read import LibertyError
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("sample")
    ap.add_argument("cells", nargs="+", help="per-cell Liberty files that replace (or add) cells")
    ap.add_argument("--corner", default="tt_025C_1v80")
    args = ap.parse_args(argv)
    sample = Path(args.sample).read_text()
    new = {Path(p): Path(p).read_text() for p in args.cells}
    head = header_of(next(iter(new.values())))
    for p, t in new.items():
        if header_of(t) != head:
            raise LibertyError(f"{p}: header differs from {next(iter(new))}")
    if PROVENANCE.sub("", header_of(sample)) != PROVENANCE.sub("", head):
        raise LibertyError(f"{args.sample}: header differs from the new files' beyond the provenance line")
    replaced = {n for t in new.values() for n in cells_of(t)}
    order = list(cells_of(sample))
    with tempfile.TemporaryDirectory() as tmp:
        inputs = {}
        for name, body in cells_of(sample).items():
            if name not in replaced:
                f = Path(tmp) / f"{name}.lib"
                f.write_text(head + body + "}\n")
                inputs[name] = f
        for p, t in new.items():
            for name in cells_of(t):
                inputs[name] = p
        ordered = [inputs[n] for n in order if n in inputs] + [inputs[n] for n in inputs if n not in order]
        name = re.search(r"^library \((\w+)\)", sample, re.M).group(1)
        out = merge(list(dict.fromkeys(ordered)), Path(args.sample), name, args.corner)
    print(f"wrote {out}: {len(order)} cells, {sorted(replaced)} from {[str(p) for p in new]}")


if __name__ == "__main__":
    main()
