"""Every value of a library against the characterised value at its own grid
point.

The cell groups Lucor would write from the characterised data (the cached
flow, lucor/characterise/flow.py: warm, this costs no simulation) are
compared item by item with the cells of the library: every table
(cell_rise/fall, rise/fall_transition, setup/hold constraints, internal
power) value and index, every leakage value, capacitance and text attribute
(timing_sense, function, when).  A hand-edited or corrupted library fails
with GridMismatch naming the file and line, the cell, the arc, the table,
the index and the value written vs characterised.  Values are compared to
the writer's precision (6 significant digits; relative 1e-5)."""
from __future__ import annotations

from pathlib import Path

from ..liberty.read import LGroup, LibertyError, TABLE_ATTRS, describe, parse, read, table_numbers

REL = 1e-5
SHOW = 10          # mismatches listed in the message (all are counted)


class GridMismatch(ValueError):
    """A library value differs from the characterised value at its grid point."""


def cells_of(path) -> list:
    """Cell names of a library, each one of Lucor's cell table."""
    from ..cells.table import CELLS
    lib = read(path)
    names = []
    for c in lib.cells():
        if c.name not in CELLS:
            raise LibertyError(f"{lib.where(c.line)}: cell {c.name} is not one of Lucor's cells ({', '.join(CELLS)})")
        names.append(c.name)
    return names


def _gkey(g: LGroup) -> tuple:
    def a(name):
        x = g.attr(name)
        return x.text() if x else None
    return (g.kind, g.name, a("related_pin"), a("when"), a("timing_type"), a("related_pg_pin"))


def _flatten_child(g, path, keys, n, out):
    """key -> (group path, LAttr) for every attribute of `g` and below."""
    sub_path, sub_keys = path + (g,), keys + (_gkey(g) + (n,),)
    seen = {}
    for it in g.items:
        if isinstance(it, LGroup):
            k = _gkey(it)
            m = seen.get(k, 0)
            seen[k] = m + 1
            _flatten_child(it, sub_path, sub_keys, m, out)
        else:
            m = seen.get(("attr", it.name), 0)
            seen[("attr", it.name)] = m + 1
            out[sub_keys + (("attr", it.name, m),)] = (sub_path, it)


def _flat(cell: LGroup) -> dict:
    out = {}
    _flatten_child(cell, (), (), 0, out)
    return out


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= REL * max(abs(a), abs(b))     # False for a NaN


def _compare_cell(src, got: LGroup, want: LGroup, bad: list) -> int:
    g, w = _flat(got), _flat(want)
    n = 0
    for key, (wpath, wa) in w.items():
        if key not in g:
            bad.append(f"{src}:{got.line}: {describe(wpath)}: {wa.name} missing (characterised: {wa.text()[:60]})")
            continue
        gpath, ga = g[key]
        where = describe(gpath)
        if TABLE_ATTRS.match(wa.name):
            gv, wv = table_numbers(ga, src), table_numbers(wa, "<characterised>")
            if [(r, c) for r, c, _, _ in gv] != [(r, c) for r, c, _, _ in wv]:
                bad.append(f"{src}:{ga.line}: {where}: {ga.name} has {len(gv)} entries, characterised {len(wv)}")
                continue
            for (r, c, x, line), (_, _, y, _) in zip(gv, wv):
                n += 1
                if not _same(x, y):
                    idx = f"[{r}][{c}]" if len(ga.values) > 1 else f"[{c}]"
                    bad.append(f"{src}:{line}: {where}: {ga.name}{idx}: written {x:g}, characterised {y:g}")
            continue
        gt, wt = [t.text for t in ga.values], [t.text for t in wa.values]
        n += 1
        ok = len(gt) == len(wt)
        for x, y in zip(gt, wt):
            try:
                ok = ok and _same(float(x), float(y))
            except ValueError:
                ok = ok and x == y
        if not ok:
            bad.append(f"{src}:{ga.line}: {where}: {ga.name}: written {ga.text()}, characterised {wa.text()}")
    for key, (gpath, ga) in g.items():
        if key not in w:
            bad.append(f"{src}:{ga.line}: {describe(gpath)}: {ga.name} is not in the characterised cell")
    return n


def compare_grid(env, data: dict, path, cells=None) -> int:
    """Compare the cells of library `path` that are in `data` (or only
    `cells`) with the cell groups written from `data`; every cell of
    `cells` must be in the library.  Returns the number of values compared;
    raises GridMismatch listing every difference."""
    from ..liberty.cells import cell_group
    lib = read(path)
    have = {c.name: c for c in lib.cells()}
    names = list(cells) if cells is not None else [n for n in have if n in data]
    missing = [n for n in names if n not in have]
    if missing:
        raise GridMismatch(f"{path}: cells {missing} are not in the library")
    bad, n = [], 0
    for name in names:
        if name not in data:
            raise GridMismatch(f"{lib.where(have[name].line)}: cell {name} was not characterised")
        want = parse("library (x) {\n" + cell_group(env, data[name]).text() + "}\n",
                     f"<characterised {name}>").root.groups("cell")[0]
        n += _compare_cell(lib.path, have[name], want, bad)
    if bad:
        more = f"\n  ... and {len(bad) - SHOW} more" if len(bad) > SHOW else ""
        raise GridMismatch(f"{path}: {len(bad)} value(s) differ from the characterised value at their grid point "
                           f"(corner {env.corner.name}):\n  " + "\n  ".join(bad[:SHOW]) + more)
    return n
