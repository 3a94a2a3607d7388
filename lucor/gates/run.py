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
    its output-level row included: a miss where any point is outside."""
    out = []
    t = env.t
    for (cell, arc, table), g in df.groupby(["cell", "arc", "table"], sort=True):
        w = g.loc[g.err.abs().idxmax()]
        bad = int((~g.ok).sum())
        if table == "output_level":
            measured = f"output level {100 * w.err:+.1f} % of VDD"
            bound = LEVEL_BOUND
        else:
            measured = (f"{100 * w.err:+.2f} % at {w.slew:.4g} ns / {1e3 * w.load:.4g} fF (STA {_ps(w.sta, t)}, "
                        f"SPICE reference {_ps(w.spice, t)}); {bad} of {len(g)} points outside")
            bound = OFFGRID_BOUND
        out.append(G.GateItem(G.OFF_GRID, cell, f"{arc} {table}", bool(g.ok.all()), measured, float(w.err), bound))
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


def lvf_check_groups(data: dict) -> list:
    """[(CellData, LVF key, group label, plan)]: the checked variation groups
    (lvftablesreport.CHECK_ARCS / CHECK_GROUPS) among the cells of `data`
    that carry variation tables."""
    from ..characterise.lvf import FF_PLAN, LVF_PLAN
    from ..correlate import lvftablesreport as rep
    out = []
    for n, pin in rep.CHECK_ARCS:
        if n in data and data[n].lvf:
            ar = rep._arc(data[n], pin)
            out.append((data[n], ar.arc, ar.arc.label, LVF_PLAN))
    for n, key in rep.CHECK_GROUPS:
        if n in data and data[n].lvf:
            out.append((data[n], key, key, FF_PLAN))
    return out


def run_lvf_gate(env, data: dict, executor) -> pd.DataFrame:
    """The checked variation groups at the report's held-out CHECK_POINTS,
    CHECK_COPIES x CHECK_SEEDS samples each."""
    from concurrent.futures import ThreadPoolExecutor
    from ..correlate import lvftablesreport as rep
    from .variation import run_check
    groups = lvf_check_groups(data)

    def one(g):
        d, key, label, plan = g
        return run_check(env, d, key, list(rep.CHECK_POINTS), rep.CHECK_COPIES, rep.CHECK_SEEDS, executor,
                         n_table=plan.samples).assign(group=label)
    if not groups:
        return pd.DataFrame()
    with ThreadPoolExecutor(len(groups)) as th:       # every group's decks reach the pool together
        frames = list(th.map(one, groups))
    return pd.concat(frames, ignore_index=True)


def run_gates(env, data: dict, executor, workdir: Path, ongrid=None, kit=None, lvf=True,
              constraints=True) -> Gated:
    """Every gate at env's corner over the cells of `data`.  `ongrid`: the
    on-grid sample (ongrid.run_on_grid's `sample`: None the whole grid);
    `kit`: the cells compared with the kit's shipped tables (None: every
    cell with a pair, as lucor/spec.py's `shipped`; a tuple: those of them;
    (): none); `lvf`: check the checked
    variation groups of cells that carry them; `constraints`: the sequential
    constraints against their direct transients."""
    from ..liberty.cells import write_cell_libraries
    from ..liberty.merge import merge
    from .offgrid import run_off_grid
    from .ongrid import run_on_grid
    workdir = Path(workdir)
    corner = env.corner.name
    verdict = G.Verdict(corner, tuple(data))
    cand = workdir / "candidate"
    paths = write_cell_libraries(env, data, cand / "cells")
    merged = merge(paths, cand / f"lucor_{corner}_candidate.lib", f"lucor_{corner}_candidate", env.corner)
    frames = {}
    frames[G.OFF_GRID] = run_off_grid(env, data, [merged], workdir / "offgrid", executor)
    verdict.add(offgrid_items(env, frames[G.OFF_GRID]))
    frames[G.ON_GRID] = run_on_grid(env, data, executor, sample=ongrid if ongrid is not None else False)
    verdict.add(ongrid_items(env, frames[G.ON_GRID]))
    if constraints and any(d.cell.is_sequential for d in data.values()):
        from .constraint import constraint_items
        verdict.add(constraint_items(env, {n: d for n, d in data.items() if d.cell.is_sequential}, executor))
    chosen = data if kit is None else {n: d for n, d in data.items() if n in kit}
    if chosen:
        from .shipped import shipped_items
        verdict.add(shipped_items(env, chosen, executor))
    g = Gated(verdict, frames, merged)
    if lvf:
        gate_variation(env, data, g, executor)
    return g


def gate_variation(env, data: dict, gated: Gated, executor) -> None:
    """The variation gate, after the nominal ones: the checked groups of the
    cells they write (a left-out cell's tables, or a corner left out whole,
    are not offered, so not checked) into `gated`."""
    v = gated.verdict
    if v.of(G.LVF):
        raise G.GateError(f"{v.corner}: the variation gate has already run")
    written = {n: data[n] for n in v.written()}
    if v.corner_left_out() or not any(d.lvf for d in written.values()):
        return
    gated.frames[G.LVF] = run_lvf_gate(env, written, executor)
    v.add(lvf_items(gated.frames[G.LVF]))


def drop_lvf(data: dict, verdict: G.Verdict) -> dict:
    """name -> CellData of the written cells, each dropped variation group's
    tables removed (a copy: `data` is left as it is)."""
    dropped = verdict.lvf_dropped()
    out = {}
    for n in verdict.written():
        d = data[n]
        groups = dropped.get(n, set())
        if groups:
            keep = {k: v for k, v in d.lvf.items() if getattr(k, "label", k) not in groups}
            if len(keep) != len(d.lvf) - len(groups):
                raise G.GateError(f"{n}: dropped variation groups {sorted(groups)} not all among its tables")
            d = replace(d, lvf=keep)
        out[n] = d
    return out


def write_library(env, data: dict, verdict: G.Verdict, cells_dir: Path, merged: Path | None) -> tuple:
    """(per-cell paths, merged path or None): the verdict's written cells into
    `cells_dir` (a left-out cell's file there is removed) merged into
    `merged` with the verdict in its header; where the corner is left out
    whole, nothing (its files there removed: never offered)."""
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
    if merged is None:
        return paths, None
    merged = Path(merged)
    return paths, merge(paths, merged, merged.stem, env.corner, notes=verdict.header_lines())
