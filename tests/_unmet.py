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
