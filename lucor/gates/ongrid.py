"""Characterisation against the independent reference family on the
tables' own grid points: the check that catches a wrong step rule or a
wrong numerical setting in characterisation (the two families share no deck
builder, template, step rule, measurement or setting; lucor/reference/).

Bounds: delay 0.5 %, transition 1 % of the reference value.  Under 20 ps
each is at least ONGRID_FLOOR: both families are converged to
MOVE_TIMING_ABS_S (0.04 ps, lucor/sim/numerics.py) each, so numerics alone
may part them by twice that; delays near zero (a slow input with a fast
output) cannot be held to a fraction of themselves.
"""
from __future__ import annotations

import numpy as np
import pandas as pd

from ..characterise.combinational import table_loads
from ..characterise.fit import TIMING_TABLES
from ..characterise.sequential import clear_pin
from ..liberty.cells import CLEAR_TABLES, clear_states
from ..reference.deck import arc_decks, clear_decks, clkq_decks, frame, run_refdecks
from ..sim.numerics import MOVE_TIMING_ABS_S
from ..sim.runner import run_decks

DELAY_TOL = 0.005
TRANSITION_TOL = 0.01
ONGRID_FLOOR_S = 0.1e-12
SMALL_S = 20e-12
# Grid indices of the CI sample: fastest, centre-slow and slowest input
# transitions x the lightest two, centre and heaviest loads -- where the old
# ramp-only step rule missed by up to 19 % (slow input, light load) and the
# corners.
SAMPLE_SLEWS = (0, 4, 6)
SAMPLE_LOADS = (0, 6)

assert ONGRID_FLOOR_S >= 2 * MOVE_TIMING_ABS_S


def grid_sample(grid, loads, slews_idx=SAMPLE_SLEWS, loads_idx=SAMPLE_LOADS) -> list:
    return [(grid[i], loads[j]) for i in slews_idx for j in loads_idx]


def _table_value(values, grid, loads, s, c) -> float:
    i, j = list(grid).index(s), list(loads).index(c)
    return float(np.asarray(values).reshape(len(grid), len(loads))[i, j])


def run_on_grid(env, data: dict, executor=None, cache=None, sample=True, cells=None) -> pd.DataFrame:
    """One row per (arc, grid point, table): characterisation's SPICE value
    at the grid point (the sampled value where a fitted table was written)
    vs the reference family's.  `sample`: True (SAMPLE_SLEWS x
    SAMPLE_LOADS), False (the whole grid) or (slew indices, load indices)."""
    c = env.corner

    def points(loads) -> list:
        if sample is True:
            return grid_sample(c.transition_grid, loads)
        if sample:
            return grid_sample(c.transition_grid, loads, *sample)
        return [(s, l) for s in c.transition_grid for l in loads]

    plan = []
    for name, d in sorted(data.items()):
        if cells and name not in cells:
            continue
        pts = points(d.loads)
        if d.cell.is_sequential:
            plan.append((name, d, None, pts, clkq_decks(c, env.models, pts, name, env.check)))
            # the clear arc (Q falls) at each clock level it is written for
            plan += [(name, d, (when, result), pts,
                      clear_decks(c, env.models, pts, name, env.check, clock=int(not when.startswith("!"))))
                     for when, _, result in clear_states(d)]
        for g in d.arcs:            # combinational arcs (a latch's transparent D->Q): each table on its own
            own = {t: points(table_loads(g, t, d.loads)) for t in TIMING_TABLES}     # load index
            union = sorted({p for ps in own.values() for p in ps})
            plan.append((name, d, (g, own), union, arc_decks(c, env.models, name, g.arc.pin, g.arc.output,
                                                             g.arc.state, union, env.check)))
    flat = [rd for p in plan for rd in p[4]]
    res = dict(zip((rd.deck.name for rd in flat), run_refdecks(flat, executor, cache)))
    rows = []
    for name, d, g, pts, rds in plan:
        ref = frame(rds, [res[rd.deck.name] for rd in rds], pts, c.voltage)
        clear = isinstance(g, tuple) and isinstance(g[0], str)
        own = g[1] if isinstance(g, tuple) and not clear else None
        arc = g[0] if own is not None else g
        label = (f"{name} {d.cell.clock_pin}->Q" if g is None else f"{name} {clear_pin(d.cell)}->Q when {g[0]}"
                 if clear else arc.arc.label)
        src = d.flipflop.clkq if g is None else g[1] if clear else arc
        for k, (s, l) in enumerate(pts):
            for table in (CLEAR_TABLES if clear else TIMING_TABLES):
                if own is not None and (s, l) not in own[table]:
                    continue            # a point of another table's index
                vals = getattr(src, table) if own is None else arc.sampled.get(table, getattr(arc, table))
                loads = d.loads if own is None else table_loads(arc, table, d.loads)
                ours = _table_value(vals, c.transition_grid, loads, s, l)
                theirs = float(ref[table].iloc[k])
                rel = DELAY_TOL if table.startswith("cell_") else TRANSITION_TOL
                b = max(rel * abs(theirs), ONGRID_FLOOR_S / env.t if abs(theirs) * env.t < SMALL_S else 0.0)
                rows.append(dict(cell=name, arc=label, table=table, slew=s, load=l, char=ours, reference=theirs,
                                 err=(ours - theirs) / theirs, diff_ps=(ours - theirs) * env.t * 1e12,
                                 bound_ps=b * env.t * 1e12, ok=abs(ours - theirs) <= b))
    return pd.DataFrame(rows)


def write_report(df: pd.DataFrame, path, corner: str, note: str = ""):
    from pathlib import Path
    from ..correlate.report import md_table
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    d = df.assign(a=df.err.abs(), r=df.diff_ps.abs() / df.bound_ps)
    summ = (d.groupby(["cell", "table"]).agg(points=("a", "size"), worst=("a", "max"), median=("a", "median"),
                                             worst_of_bound=("r", "max"), outside=("ok", lambda v: int((~v).sum())))
            .reset_index())
    for k in ("worst", "median"):
        summ[k] = summ[k].map(lambda v: f"{100 * v:.3f}%")
    summ["worst_of_bound"] = summ.worst_of_bound.map(lambda v: f"{v:.2f}")
    top = d.sort_values("r").tail(10)[["arc", "table", "slew", "load", "char", "reference", "err", "diff_ps",
                                        "bound_ps"]].copy()
    top["err"] = top.err.map(lambda v: f"{100 * v:+.3f}%")
    delay, trans = d[d.table.str.startswith("cell_")], d[~d.table.str.startswith("cell_")]
    lines = [
        f"# On-grid: characterisation vs the independent reference family ({corner})", "",
        "Every timing table value of every arc (the flip-flops' CLK->Q and clear arcs included) at the table's own "
        "grid points: "
        "characterisation's SPICE value (lucor/characterise/, the sampled value where a fitted table was written) "
        "against the reference family (lucor/reference/), which shares no deck builder, template, step rule, "
        f"measurement or numerical setting with it. {note}", "",
        f"Bounds: delay {100 * DELAY_TOL:.1f} %, transition {100 * TRANSITION_TOL:.0f} % "
        f"({ONGRID_FLOOR_S * 1e12:.1f} ps under 20 ps). {len(d)} values; delay worst "
        f"{100 * delay.a.max():.3f} %, median {100 * delay.a.median():.4f} %; transition worst "
        f"{100 * trans.a.max():.3f} %, median {100 * trans.a.median():.4f} %; outside: {int((~d.ok).sum())}.", "",
        md_table(summ), "", "Closest to their bound:", "", md_table(top), ""]
    path.write_text("\n".join(lines) + "\n")
