"""The cell-level gates run over a corner's characterised cells, and the
library written from their verdict (lucor/gates/verdict.py).

`run_gates` writes every characterised cell into a candidate library (a
build folder's, never offered), runs the gates on it -- off-grid against
the reference family (offgrid.py), the on-grid sample (ongrid.py), the
sequential constraints against their direct transients (constraint.py),
the kit's shipped tables where a cell is compared with one (shipped.py),
the checked variation groups' sigma against a fresh Monte Carlo
(variation.py) -- and returns the verdict with the gates' frames.
`write_library` writes the cells the verdict lets through, each dropped
variation group without its ocv_* tables, and merges them with the
verdict in the header; where the corner is left out whole it writes no
library.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pandas as pd

from . import verdict as G

OFFGRID_BOUND = "5 % (1 ps under 20 ps)"
LEVEL_BOUND = "10 % of VDD"
ONGRID_BOUND = "delay 0.5 %, transition 1 % (0.1 ps under 20 ps)"
TRAINING_BOUND = "1.0x the off-grid bound at every grid and training point"
LVF_BOUND = "table sigma / fresh Monte Carlo sigma inside the F band of the two samples"


@dataclass
class Gated:
    """A corner's gate run: the verdict and the frames it was judged from."""
    verdict: G.Verdict
    frames: dict = field(default_factory=dict)      # gate -> DataFrame (off-grid, on-grid, LVF)
    candidate: Path | None = None                   # the candidate library the off-grid STA read


def _ps(v: float, t: float) -> str:
    return f"{v * t / 1e-12:.2f} ps"


def offgrid_items(env, df: pd.DataFrame) -> list:
    """One item per (arc, table) of the off-grid frame (offgrid.run_off_grid),
    its output-level row included: a miss where any point of any sample
    (seeded, interval, fixed case) is outside.  The measured text gives the
    worst value (in units of its bound) and, per sample, the points outside; a fixed case's own
    value is named."""
    out = []
    t = env.t
    samples = ("seeded", "interval", "case")
    from ..characterise.fit import bound as table_bound
    for (cell, arc, table), g in df.groupby(["cell", "arc", "table"], sort=True):
        if table == "output_level":
            w = g.loc[g.err.abs().idxmax()]
            measured = f"output level {100 * w.err:+.1f} % of VDD"
            bound = LEVEL_BOUND
        else:
            # the worst point: furthest past (or nearest to) its bound, which
            # under 20 ps is the 1 ps floor, not the largest relative error
            w = g.loc[(np.abs(g.err * g.spice) / table_bound(g.spice)).idxmax()]
            unknown = set(g["sample"]) - set(samples)
            if unknown:
                raise G.GateError(f"{arc} {table}: off-grid rows of unknown samples {sorted(unknown)}")
            counts = ", ".join(f"{int((~h.ok).sum())} of {len(h)} {k}" for k in samples
                               if len(h := g[g["sample"] == k]))
            measured = (f"{100 * w.err:+.2f} % at {w.slew:.4g} ns / {1e3 * w.load:.4g} fF (STA {_ps(w.sta, t)}, "
                        f"SPICE reference {_ps(w.spice, t)}); outside: {counts}")
            for _, r in g[g["sample"] == "case"].iterrows():
                measured += (f"; fixed case {r.slew:.4g} ns / {1e3 * r.load:.4g} fF: {100 * r.err:+.2f} % "
                             f"({'inside' if r.ok else 'outside'})")
            bound = OFFGRID_BOUND
        out.append(G.GateItem(G.OFF_GRID, cell, f"{arc} {table}", bool(g.ok.all()), measured, float(w.err), bound))
    return out


def training_items(data: dict) -> list:
    """One item per timing table of every combinational arc (a latch's D->Q
    included): the fit's own figure for the table as written -- its worst
    |error| over the grid and the training points, in units of the off-grid
    bound (fit.Fit.t_written) -- a miss above 1.  Where that is so the best
    table on the index (t_best) is named too: above 1, no table on the grid
    passes there."""
    out = []
    for n, d in sorted(data.items()):
        for a in d.arcs:
            for f in a.fits:
                t = float(f.t_written)
                if not np.isfinite(t):
                    raise G.GateError(f"{a.arc.label} {f.table}: the fit recorded no figure for the written table")
                measured = (f"written table {t:.3f}x the bound over the grid and {f.train_points} training points "
                            f"({'fitted' if f.fitted else 'SPICE values'}); the best table on its index "
                            f"{f.t_best:.3f}x")
                out.append(G.GateItem(G.TRAINING, n, f"{a.arc.label} {f.table}", t <= 1.0, measured, t - 1.0,
                                      TRAINING_BOUND))
    return out


def ongrid_items(env, df: pd.DataFrame) -> list:
    """One item per (arc, table) of the on-grid frame (ongrid.run_on_grid)."""
    out = []
    for (cell, arc, table), g in df.groupby(["cell", "arc", "table"], sort=True):
        w = g.loc[g.err.abs().idxmax()]
        measured = (f"{100 * w.err:+.3f} % ({w.diff_ps:+.3f} ps) at {w.slew:.4g} ns / {1e3 * w.load:.4g} fF; "
                    f"{int((~g.ok).sum())} of {len(g)} points outside")
        out.append(G.GateItem(G.ON_GRID, cell, f"{arc} {table} on-grid", bool(g.ok.all()), measured,
                              float(w.err), ONGRID_BOUND))
    return out


def lvf_items(df: pd.DataFrame) -> list:
    """One item per (timing group, quantity) of the fresh Monte Carlo check
    (variation.run_check with n_table: the F band)."""
    out = []
    for (cell, arc, group, q), g in df.groupby(["cell", "arc", "group", "quantity"], sort=True):
        w = g.loc[(np.log(g.ratio)).abs().idxmax()]
        measured = (f"sigma table / check {w.ratio:.3f} at {w.slew:.4g} ns / {1e3 * w.load:.4g} fF (band "
                    f"{w.f_low:.2f}..{w.f_high:.2f}); {int((~g.within_f).sum())} of {len(g)} points outside")
        out.append(G.GateItem(G.LVF, cell, f"{arc} {q} sigma", bool(g.within_f.all()), measured,
                              float(w.ratio - 1), LVF_BOUND, group=group))
    return out


def delay_arc_counts(lib_path: Path) -> dict:
    """cell -> the number of delay timing groups (those with a cell_rise or
    cell_fall table) the Liberty file at `lib_path` writes for it: the arcs
    the off-grid gate must judge, read from the candidate, not from the
    characterised data the gate's points come from."""
    from ..liberty.read import read
    out = {}
    for c in read(lib_path).cells():
        n = 0
        for pin in c.groups("pin"):
            n += sum(1 for t in pin.groups("timing") if t.groups("cell_rise") or t.groups("cell_fall"))
        out[c.name.strip('"')] = n
    return out


def expectations(data: dict, candidate: Path, kit_cells) -> list:
    """[(gate, cell, what)]: the gates each cell's kind must be judged by --
    off-grid on every delay arc the candidate writes (what: their number),
    on-grid where it has timing tables, the constraints for a sequential
    cell, the kit's tables where it is one of `kit_cells` (the cells with a
    shipped pair that the run compares), the tie check for a tie cell, the
    fit's figure on every timing table of every combinational arc (what:
    their number).
    The variation gate's own (every group it judges) are gate_variation's."""
    from ..characterise.fit import TIMING_TABLES
    from ..characterise.tie import is_tie
    arcs = delay_arc_counts(candidate)
    out = []
    for n, d in data.items():
        if is_tie(d.cell):
            out.append((G.TIE, n, ""))
            continue
        if not arcs.get(n):
            raise G.GateError(f"{n}: the candidate library writes no delay arc for it")
        out += [(G.OFF_GRID, n, str(arcs[n])), (G.ON_GRID, n, "")]
        if d.arcs:
            out.append((G.TRAINING, n, str(len(TIMING_TABLES) * len(d.arcs))))
        if d.cell.is_sequential:
            out.append((G.CONSTRAINT, n, ""))
        if n in kit_cells:
            out.append((G.KIT_TABLES, n, ""))
    return out


def run_gates(env, data: dict, executor, workdir: Path, ongrid=None, kit=None, lvf=True,
              constraints=True, variation=None, intervals=None) -> Gated:
    """Every gate at env's corner over the cells of `data`.  `ongrid`: the
    on-grid sample (ongrid.run_on_grid's `sample`: None the whole grid);
    `kit`: the cells compared with the kit's shipped tables (None: every
    cell with a pair, as lucor/spec.py's `shipped`; a tuple: those of them;
    (): none); `lvf`: run the variation gate on the cells that carry
    variation tables (`variation`: its sample, variation.LIBRARY_SAMPLE by
    default); `constraints`: the sequential constraints against their direct
    transients; `intervals`: the cells the off-grid gate judges at a point in
    every grid interval (None: every cell, as make lib; offgrid.py).  Every
    cell must have been judged by each gate its kind
    needs (expectations), or the run is a GateError naming cell and gate."""
    from ..liberty.cells import write_cell_libraries
    from ..liberty.merge import merge
    from .offgrid import run_off_grid
    from .ongrid import run_on_grid
    from .shipped import PAIRS
    from .tie import tie_items
    workdir = Path(workdir)
    corner = env.corner.name
    verdict = G.Verdict(corner, tuple(data))
    cand = workdir / "candidate"
    paths = write_cell_libraries(env, data, cand / "cells")
    merged = merge(paths, cand / f"lucor_{corner}_candidate.lib", f"lucor_{corner}_candidate", env.corner)
    chosen = {n: d for n, d in data.items() if n in PAIRS and (kit is None or n in kit)}
    for e in expectations(data, merged, chosen):
        verdict.expect(*e)
    timed = {n: d for n, d in data.items() if d.arcs or d.cell.is_sequential}
    frames = {}
    frames[G.OFF_GRID] = run_off_grid(env, timed, [merged], workdir / "offgrid", executor, interval_cells=intervals)
    verdict.add(offgrid_items(env, frames[G.OFF_GRID]))
    verdict.add(training_items(data))
    frames[G.ON_GRID] = run_on_grid(env, timed, executor, sample=ongrid if ongrid is not None else False)
    verdict.add(ongrid_items(env, frames[G.ON_GRID]))
    if constraints and any(d.cell.is_sequential for d in data.values()):
        from .constraint import constraint_items
        verdict.add(constraint_items(env, {n: d for n, d in data.items() if d.cell.is_sequential}, executor))
    if chosen:
        from .shipped import shipped_items
        verdict.add(shipped_items(env, chosen, executor))
    verdict.add(tie_items(env, data, executor))
    verdict.check_complete()
    g = Gated(verdict, frames, merged)
    if lvf:
        gate_variation(env, data, g, executor, variation)
    return g


def gate_variation(env, data: dict, gated: Gated, executor, sample=None) -> None:
    """The variation gate, after the nominal ones, into `gated`: every
    variation group of every written cell that `sample` names (None:
    variation.LIBRARY_SAMPLE, every group) against a fresh Monte Carlo at the
    sample's points.  A group not judged is recorded with why (a left-out
    cell's, or one outside the sample) and its ocv_* tables are not written;
    a judged group without an item for each of its quantities is a
    GateError."""
    from .variation import LIBRARY_SAMPLE, group_id, run_variation
    sample = sample or LIBRARY_SAMPLE
    v = gated.verdict
    if v.of(G.LVF):
        raise G.GateError(f"{v.corner}: the variation gate has already run")
    left, whole = v.left_out(), v.corner_left_out()
    todo = []
    for n, d in data.items():
        gids = [group_id(k) for k in d.lvf]
        if n in left or whole:
            why = ("the corner is left out whole" if whole else
                   "the cell is left out by " + ", ".join(sorted({m.gate for m in left[n]})))
            v.unjudged[n] = {g: why for g in gids} or {"every group": why}
            continue
        v.groups[n] = gids
        for k, g in zip(d.lvf, gids):
            if sample.groups is None or (n, g) in sample.groups:
                todo.append((d, k, g))
            else:
                v.unjudged.setdefault(n, {})[g] = "outside this run's variation sample"
    if sample.groups is not None:
        known = {(n, g) for n, gs in v.groups.items() for g in gs} | {(n, g) for n, gs in v.unjudged.items()
                                                                      for g in gs}
        unknown = [x for x in sample.groups if x[0] in data and x not in known]
        if unknown:
            raise G.GateError(f"{v.corner}: the variation sample names groups no cell carries: {unknown}")
    if not todo:
        return
    gated.frames[G.LVF] = run_variation(env, todo, sample, executor)
    v.add(lvf_items(gated.frames[G.LVF]))
    for d, k, g in todo:
        got = {i.item.rsplit(" ", 2)[-2] for i in v.of(G.LVF) if i.cell == d.cell.name and i.group == g}
        if got != set(d.lvf[k]):
            raise G.GateError(f"{d.cell.name}: the variation gate judged {sorted(got)} of group {g}, whose tables "
                              f"are {sorted(d.lvf[k])}")


def drop_lvf(data: dict, verdict: G.Verdict) -> dict:
    """name -> CellData of the written cells, each keeping only the
    variation groups the verdict judged and passed (lvf_kept; a copy: `data`
    is left as it is)."""
    from .variation import group_id
    out = {}
    for n in verdict.written():
        d = data[n]
        kept = verdict.lvf_kept(n)
        keep = {k: v for k, v in d.lvf.items() if group_id(k) in kept}
        if len(keep) != len(kept):
            raise G.GateError(f"{n}: passing variation groups {sorted(kept)} not all among its tables")
        if len(keep) != len(d.lvf):
            d = replace(d, lvf=keep)
        out[n] = d
    return out


PROVENANCE = "/* Lucor commit "


def _nominal_text(text: str) -> str:
    """A cell file's text without its provenance comment (the commit line)
    and without any ocv_* group: what the nominal gates read."""
    out, depth = [], 0
    for line in text.splitlines(keepends=True):
        if depth:
            depth += line.count("{") - line.count("}")
            continue
        s = line.lstrip()
        if s.startswith(PROVENANCE):
            continue
        if s.startswith("ocv_") and "{" in s:
            depth = s.count("{") - s.count("}")
            continue
        out.append(line)
    return "".join(out)


def _ocv_sigma_groups(text: str) -> int:
    return sum(1 for line in text.splitlines() if line.lstrip().startswith("ocv_sigma_") and "{" in line)


def check_written(paths, candidate_dir: Path, data: dict, verdict: G.Verdict) -> dict:
    """cell -> sha256 of its written file, once each written file is shown
    to be the candidate the gates read: byte-identical to the candidate's
    file of that cell apart from the provenance comment and the ocv_*
    groups, and holding exactly one ocv_sigma_* table per quantity of each
    variation group the verdict kept (judged, every item inside its band).
    Anything else is a GateError naming the file."""
    import hashlib
    from .variation import group_id
    out = {}
    for p in map(Path, paths):
        cell = p.stem
        cand = Path(candidate_dir) / p.name
        if cell not in verdict.written() or not cand.exists():
            raise G.GateError(f"{p}: {cell} is not a cell the gates let through from {candidate_dir}")
        text = p.read_text()
        if _nominal_text(text) != _nominal_text(cand.read_text()):
            raise G.GateError(f"{p}: differs from the candidate the gates read ({cand})")
        kept = verdict.lvf_kept(cell)
        want = sum(len(v) for k, v in data[cell].lvf.items() if group_id(k) in kept)
        got = _ocv_sigma_groups(text)
        if got != want:
            raise G.GateError(f"{p}: {got} ocv_sigma_* tables written, the verdict passed {want} "
                              f"(groups {sorted(kept)})")
        out[cell] = hashlib.sha256(p.read_bytes()).hexdigest()
    if sorted(out) != sorted(verdict.written()):
        raise G.GateError(f"written {sorted(out)}, the verdict lets through {sorted(verdict.written())}")
    return out


def write_library(env, data: dict, verdict: G.Verdict, cells_dir: Path, merged: Path | None,
                  candidate: Path | None = None) -> tuple:
    """(per-cell paths, merged path or None): the verdict's written cells into
    `cells_dir` (a left-out cell's file there is removed) merged into
    `merged` with the verdict in its header; where the corner is left out
    whole, nothing (its files there removed: never offered).  With
    `candidate` (the candidate's cells folder the gates read), each file
    written is checked against it (check_written) and its hash goes into
    the verdict (`files`), which the merge of `make lib` holds it to."""
    from ..liberty.cells import write_cell_libraries
    from ..liberty.merge import merge
    cells_dir = Path(cells_dir)
    whole = bool(verdict.corner_left_out())
    for n in verdict.checked:
        if whole or n in verdict.left_out():
            (cells_dir / f"{n}.lib").unlink(missing_ok=True)
    if merged is not None and whole:
        Path(merged).unlink(missing_ok=True)
    if whole:
        return [], None
    paths = write_cell_libraries(env, drop_lvf(data, verdict), cells_dir)
    if candidate is not None:
        verdict.files = check_written(paths, candidate, data, verdict)
    if merged is None:
        return paths, None
    merged = Path(merged)
    return paths, merge(paths, merged, merged.stem, env.corner, notes=verdict.header_lines())
