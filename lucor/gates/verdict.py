"""What a corner's library may hold: the cell-level accuracy gates' verdict.

Building a corner's library runs the cell-level gates at that corner on
their fixed seeded points -- off-grid against the reference family, the
on-grid sample, each sequential constraint against its direct transient,
each checked variation (LVF) table's sigma against its fresh Monte Carlo --
and writes only the cells whose every arc and table passes.  Per cell, not
per arc, for nominal timing: a cell with one arc missing is left out whole
(a missing arc makes STA treat the path through it as unconstrained).  A
variation table that misses leaves its arc's nominal tables in and drops
that timing group's ocv_* groups.  Where a left-out cell is one the checks'
designs are built from (DESIGN_CELLS), the corner as a whole is left out:
its library is not offered and its design-level checks are not run.
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

# The gates (GateItem.gate).  LVF is the variation gate: it drops ocv_*
# groups, never a cell.
OFF_GRID = "off-grid"
ON_GRID = "on-grid"
CONSTRAINT = "constraint vs direct transient"
LVF = "LVF sigma vs fresh Monte Carlo"
KIT_TABLES = "kit's tables"
TIE = "tie cell level and leakage"
# the table fit's own figure: each written timing table's worst error over
# the grid and the fit's training points, in units of the off-grid bound
TRAINING = "table fit's training points"
NOMINAL_GATES = (OFF_GRID, TRAINING, ON_GRID, CONSTRAINT, KIT_TABLES, TIE)
GATES = NOMINAL_GATES + (LVF,)
# why a judged variation group is not written (Verdict.lvf_dropped)
LVF_MISSED = "sigma outside the fresh Monte Carlo's band"

# The cells the checks' designs are built from by name (lucor/designs:
# the pipelines' launching and capturing flip-flop and FO-2 inverters, the
# rings' inverters and enable NAND, the reset and latch pipelines' sequential
# cells).  One of them left out at a corner leaves the corner out whole.
DESIGN_CELLS = ("lucor_inv_1", "lucor_dfxtp_1", "lucor_ennand_1", "lucor_dfrtp_1", "lucor_dlxtp_1")


class GateError(RuntimeError):
    """A gate could not decide (an item without a verdict, an unknown gate)."""


@dataclass(frozen=True)
class GateItem:
    """One judged item of one gate: an arc's table (off-grid, on-grid), a
    constraint at one point, a variation group's sigma.  `group`: the LVF
    timing group the item belongs to (LVF gate only: an arc label, "clkq",
    "clear" or "clear_high")."""
    gate: str
    cell: str
    item: str
    ok: bool
    measured: str          # the figure: worst error and where
    error: float           # the signed worst error (relative), or the ratio judged
    bound: str
    group: str = ""

    def __post_init__(self):
        if self.gate not in GATES:
            raise GateError(f"{self.item}: unknown gate {self.gate!r}")
        if not isinstance(self.ok, bool):
            raise GateError(f"{self.item}: verdict {self.ok!r} is not a pass or a miss")


@dataclass
class Verdict:
    """The gates' items at one corner over the cells checked.

    Beside the items: `expected` -- [gate, cell, what] every gate that
    applies to a cell's kind must have judged (run.expectations: `what` an
    arc count for off-grid, a table count for the fit's figure, else "");
    `groups` -- cell -> the variation
    groups its data carries (the ocv_* groups the writer would write);
    `unjudged` -- cell -> {group: why the variation gate did not judge it};
    `not_judged` -- gate -> why this run did not run it at all (the variation
    gate under --no-lvf); `listed` -- the list check of `make lib`; `files`
    -- the written cell files' hashes."""
    corner: str
    checked: tuple                          # cell names the gates ran on
    items: list = field(default_factory=list)
    # where the verdict was made (commit, host), written with it
    provenance: dict = field(default_factory=dict, compare=False)
    expected: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)
    unjudged: dict = field(default_factory=dict)
    not_judged: dict = field(default_factory=dict)
    listed: dict = field(default_factory=dict)
    files: dict = field(default_factory=dict)      # cell -> sha256 of its written file (run.check_written)

    def add(self, items) -> None:
        for it in items:
            if it.cell not in self.checked:
                raise GateError(f"{it.gate}: {it.item} judges {it.cell}, which was not checked")
            self.items.append(it)

    def of(self, gate: str) -> list:
        """The items of one gate."""
        return [i for i in self.items if i.gate == gate]

    def misses(self, gates=GATES) -> list:
        return [i for i in self.items if not i.ok and i.gate in gates]

    def left_out(self) -> dict:
        """cell -> its nominal gates' misses (the cells not written)."""
        out: dict = {}
        for i in self.misses(NOMINAL_GATES):
            out.setdefault(i.cell, []).append(i)
        return out

    def written(self) -> tuple:
        out = self.left_out()
        return tuple(c for c in self.checked if c not in out)

    def expect(self, gate: str, cell: str, what: str = "") -> None:
        """Record that `gate` must judge `cell` (run.expectations)."""
        if gate not in GATES or cell not in self.checked:
            raise GateError(f"expectation of {gate!r} on {cell!r}: unknown gate or a cell not checked")
        self.expected.append([gate, cell, what])

    def unmet_expectations(self) -> list:
        """[(cell, gate, what)] of every expectation no item meets: the gate
        produced nothing for that cell (off-grid: `what` is the number of
        delay arcs the candidate library writes for it; its items must name
        as many distinct arcs)."""
        out = []
        for gate, cell, what in self.expected:
            mine = [i for i in self.items if i.gate == gate and i.cell == cell]
            if gate == OFF_GRID and what:
                arcs = {i.item.rsplit(" ", 1)[0] for i in mine}
                if len(arcs) != int(what):
                    out.append((cell, gate, f"{len(arcs)} arcs judged of the {what} the library writes"))
            elif gate == TRAINING and what:
                tables = {i.item for i in mine}
                if len(tables) != int(what) or len(mine) != len(tables):
                    out.append((cell, gate, f"{len(tables)} distinct tables judged ({len(mine)} items) of the "
                                            f"{what} fitted"))
            elif not mine:
                out.append((cell, gate, what or "no item"))
        return out

    def check_complete(self) -> None:
        """A gate that produced nothing is never a pass: GateError naming
        every cell and gate without its items."""
        bad = self.unmet_expectations()
        if bad:
            raise GateError(f"{self.corner}: " + "; ".join(
                f"{c}: the {g} gate judged nothing" if w == "no item" else f"{c}: the {g} gate judged only {w}"
                for c, g, w in bad))

    def judged_by(self, cell: str) -> list:
        """[(gate, items)] of the gates that judged `cell`."""
        return [(g, n) for g in GATES if (n := sum(1 for i in self.items if i.gate == g and i.cell == cell))]

    def lvf_kept(self, cell: str) -> set:
        """The variation groups of `cell` whose ocv_* tables are written:
        judged (at least one item) and every item inside its band."""
        mine = [i for i in self.of(LVF) if i.cell == cell]
        return {i.group for i in mine} - {i.group for i in mine if not i.ok}

    def lvf_dropped(self) -> dict:
        """cell -> {group: why}: the variation groups of written cells whose
        ocv_* tables are not written -- a missed sigma, or not judged."""
        out: dict = {}
        left = self.left_out()
        missed = {(i.cell, i.group) for i in self.misses((LVF,))}
        for cell in self.checked:
            if cell in left:
                continue
            kept = self.lvf_kept(cell)
            for g in self.groups.get(cell, ()):
                if g in kept:
                    continue
                why = (LVF_MISSED if (cell, g) in missed else
                       "not judged: " + self.unjudged.get(cell, {}).get(g, self.not_judged.get(LVF, "no item")))
                out.setdefault(cell, {})[g] = why
        return out

    def corner_left_out(self) -> list:
        """The design cells left out (empty: the corner's library is offered)."""
        left = self.left_out()
        return [c for c in DESIGN_CELLS if c in left]

    def header_lines(self) -> list:
        """The merged library's header comment: the gates that judged each
        written cell, every cell left out at the corner, and every variation
        group not written, with why."""
        ran = [g for g in GATES if self.of(g)]
        whole = self.corner_left_out()
        lines = [f"Gates at {self.corner}: {', '.join(ran) or 'none'} on {len(self.checked)} cells; "
                 + (f"{len(self.written())} pass, left out {len(self.left_out())}: the corner is left out whole "
                    f"({', '.join(whole)}), nothing written." if whole else
                    f"written {len(self.written())}, left out {len(self.left_out())}.")]
        if LVF in self.not_judged:
            lines.append(f"No ocv_* groups in this library: variation not judged ({self.not_judged[LVF]}).")
        if not whole:
            for cell in self.written():
                lines.append(f"{cell} judged by: " + ", ".join(f"{g} ({n})" for g, n in self.judged_by(cell)) + ".")
        for cell, ms in sorted(self.left_out().items()):
            w = max(ms, key=lambda m: abs(m.error))
            lines.append(f"Left out: {cell}: {len(ms)} item(s) miss; worst {w.gate} {w.item}: {w.measured} "
                         f"(bound {w.bound}).")
            if cell in self.unjudged:
                lines.append(f"  its variation not judged: {'; '.join(sorted(set(self.unjudged[cell].values())))}.")
        for cell, groups in sorted(self.lvf_dropped().items()):
            for why in sorted(set(groups.values())):
                lines.append(f"No ocv_* groups on {cell}: {'; '.join(sorted(g for g, w in groups.items() if w == why))}"
                             f" ({why}).")
        return lines

    def to_json(self, path: Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        import socket
        from ..liberty.build import lucor_commit
        prov = dict(self.provenance) or dict(commit=lucor_commit(), host=socket.gethostname())
        path.write_text(json.dumps(dict(corner=self.corner, checked=list(self.checked), provenance=prov,
                                        expected=self.expected, groups={c: list(g) for c, g in self.groups.items()},
                                        unjudged=self.unjudged, not_judged=self.not_judged, listed=self.listed,
                                        files=self.files,
                                        items=[asdict(i) for i in self.items]), indent=1) + "\n")
        return path

    @classmethod
    def from_json(cls, path: Path) -> "Verdict":
        try:
            d = json.loads(Path(path).read_text())
            return cls(d["corner"], tuple(d["checked"]), [GateItem(**i) for i in d["items"]],
                       dict(d.get("provenance", {})), [list(e) for e in d["expected"]],
                       {c: list(g) for c, g in d["groups"].items()}, dict(d["unjudged"]), dict(d["not_judged"]),
                       dict(d["listed"]), dict(d["files"]))
        except (OSError, KeyError, TypeError, ValueError) as e:
            raise GateError(f"{path}: not a gates verdict ({e})") from e


def listed_left_out(path: Path, corner: str) -> dict:
    """(gate, item) -> row: the left-out rows of the list of figures not yet
    met (tests/unmet.toml: check "left out: <gate>", naming its cell) at
    `corner`."""
    import tomllib
    try:
        rows = tomllib.loads(Path(path).read_text()).get("row", [])
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise GateError(f"{path}: cannot read the list ({e})") from e
    out = {}
    for r in rows:
        check = str(r.get("check", ""))
        if r.get("corner") != corner or not check.startswith("left out: "):
            continue
        gate = check[len("left out: "):]
        if gate not in GATES or not str(r.get("cell", "")).strip():
            raise GateError(f"{path}: left-out row {r.get('item')!r}: unknown gate {gate!r} or no cell")
        out[(gate, r["item"])] = r
    return out


def against_list(verdict: Verdict, rows: dict) -> tuple:
    """(missed items without a row, rows of checked cells whose item now
    passes or was not judged): both empty when the verdict is exactly the
    list's, as `make lib` demands.  A row of a gate this run did not run
    (`not_judged`: the variation gate under --no-lvf), or a variation row of
    a cell whose variation this run did not judge (left out by another
    gate), is neither: the run says nothing of it (`unjudged_rows`)."""
    missed = {(i.gate, i.item): i for i in verdict.misses()}
    mine = {k: r for k, r in rows.items() if r["cell"] in verdict.checked and k not in unjudged_rows(verdict, rows)}
    return sorted(set(missed) - set(mine)), sorted(set(mine) - set(missed))


def unjudged_rows(verdict: Verdict, rows: dict) -> list:
    """The list's rows (gate, item) of checked cells that `verdict` did not
    judge: a gate not run, or the variation of a cell with no variation item
    whose variation the verdict names as not judged."""
    lvf_cells = {i.cell for i in verdict.of(LVF)}
    return sorted(k for k, r in rows.items() if r["cell"] in verdict.checked and (
        k[0] in verdict.not_judged
        or (k[0] == LVF and r["cell"] in verdict.unjudged and r["cell"] not in lvf_cells)))
