"""The one list of figures Lucor does not yet meet: tests/unmet.toml.

A test may leave a value outside its bound only if that value's row is in
the list, and strictly: a listed row whose figure now passes fails the run
until it is removed.  `make test` prints the list at its end; no release is
tagged while it holds a row."""
from __future__ import annotations

import tomllib
from pathlib import Path

UNMET = Path(__file__).resolve().parent / "unmet.toml"
FIELDS = ("check", "corner", "item", "measured", "bound", "reason")


def rows() -> list:
    data = tomllib.loads(UNMET.read_text())
    out = data.get("row", [])
    for r in out:
        missing = [f for f in FIELDS if not str(r.get(f, "")).strip()]
        if missing:
            raise ValueError(f"{UNMET.name}: row {r.get('item', '?')!r} lacks {missing}")
    return out


def listed(check: str, corner: str) -> dict:
    """item -> row for one check at one corner."""
    return {r["item"]: r for r in rows() if r["check"] == check and r["corner"] == corner}


def assert_exactly_listed(check: str, corner: str, failing, within=None) -> dict:
    """The items failing `check` at `corner` are exactly the listed ones
    (of those among `within`, the items the run checked, if given)."""
    failing = set(failing)
    have = listed(check, corner)
    if within is not None:
        have = {k: v for k, v in have.items() if k in set(within)}
    new = sorted(failing - set(have))
    passing = sorted(set(have) - failing)
    assert not new, f"{check} at {corner}: outside its bound and not in {UNMET.name}: {new}"
    assert not passing, (f"{check} at {corner}: listed in {UNMET.name} but now within its bound "
                         f"(remove the row): {passing}")
    return have


# An off-grid miss (its cell left out) on a table where a 7x7 table on the
# same grid could pass every dense SPICE point (lucor/correlate/tablebound.py
# t_best <= 1): the fit's training set did not see what the gate's points
# did; one row per (arc, table), naming the figure.
FIXABLE = "off-grid miss a table on its grid could pass"

# Cells a corner's library leaves out (lucor/gates/verdict.py): one row per
# missed item, check "left out: <gate>", naming its cell.  A gate's miss on a
# written cell has no row: it fails the run.
LEFT_OUT = "left out: {gate}"


def left_out_rows(corner: str, gate: str | None = None) -> dict:
    """item -> row of the left-out rows at `corner` (of one gate, if given),
    read as `make lib --listed` reads them (lucor/gates/verdict.py
    listed_left_out: a row naming no cell, or no gate of the gates, is an
    error)."""
    from lucor.gates.verdict import listed_left_out
    rows()                                  # every row has its fields
    return {item: r for (g, item), r in listed_left_out(UNMET, corner).items() if gate is None or g == gate}


def assert_gate_listed(gate: str, corner: str, items, cells=None, partial: bool = False) -> dict:
    """`items` (GateItem) of one gate at `corner`: its misses are exactly the
    rows "left out: <gate>" of the cells judged (`cells`, default the items'
    own), each row naming the item's cell.  `partial`: the items are part
    of what the gate judges of their cells (a check of a sample of points),
    so only the rows of these items are held to them.  Returns cell ->
    missed items."""
    items = list(items)
    assert items, f"{gate} at {corner}: no item judged"
    judged = set(cells) if cells is not None else {i.cell for i in items}
    failing = {i.item: i for i in items if not i.ok}
    names = {i.item for i in items}
    have = {k: r for k, r in left_out_rows(corner, gate).items()
            if (k in names if partial else r["cell"] in judged or k in failing)}
    new = sorted(set(failing) - set(have))
    passing = sorted(set(have) - set(failing))
    assert not new, (f"{gate} at {corner}: missed on a cell that would be written, and not a left-out row of "
                     f"{UNMET.name}: " + "; ".join(f"{k} ({failing[k].measured})" for k in new))
    assert not passing, (f"{gate} at {corner}: left out in {UNMET.name} but now within its bound "
                         f"(write the cell again: remove the row): {passing}")
    wrong = sorted(k for k, i in failing.items() if have[k]["cell"] != i.cell)
    assert not wrong, f"{gate} at {corner}: rows naming another cell than the item's: {wrong}"
    out: dict = {}
    for i in failing.values():
        out.setdefault(i.cell, []).append(i)
    return out
