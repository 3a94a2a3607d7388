"""The check of the LVF tables: sigma at grid points the tables' Monte Carlo
never simulated (held out of the plan's sampled rows and columns) against a
fresh Monte Carlo of the independent reference family (lucor/reference/deck.py
mc_arc_deck: its own template, a separate copy of the cell per sample with
its own sources, a fixed 0.499 ps step, Gear and the check tolerances,
waveforms measured in Python) with seeds of its own (lvf.CHECK_SEED + k,
never the tables' LVF_SEED + k).

A table's sigma passes where it lies within the fresh Monte Carlo's own
95 % chi-square interval.  Beside it: the F interval of the ratio of the two
sigmas (both sides are samples), and the mean shift against the fresh
Monte Carlo's mean less the written nominal.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import pandas as pd

from ..characterise.combinational import rule_values
from ..characterise.common import SimEnv, mismatch_env
from ..characterise.lvf import CHECK_SEED, QUANTITIES, sigma_interval
from ..reference.deck import mc_arc_deck, mc_samples, mc_seq_deck, run_refdecks
from ..sim.runner import run_decks


def held_out(plan, n_rows: int, n_cols: int) -> list:
    """(row, column) grid indices neither of whose index the plan sampled."""
    return [(r, c) for r in range(n_rows) if r not in plan.rows for c in range(n_cols) if c not in plan.cols]


def f_interval(n1: int, n2: int, level: float = 0.95) -> tuple:
    """The interval of sigma_1 / sigma_2 two equal-sigma samples of n1 and n2
    give (F distribution), as (low, high)."""
    from scipy.stats import f
    a = (1 - level) / 2
    return float(np.sqrt(f.ppf(a, n1 - 1, n2 - 1))), float(np.sqrt(f.ppf(1 - a, n1 - 1, n2 - 1)))


SEQ_GROUPS = ("clkq", "clear", "clear_high")

# --- the gate's sample ---------------------------------------------------------
# The points (row, column of the 7 x 7 grid) at which every judged group is
# checked: none of their rows or columns is among the plan's sampled ones
# (lucor/characterise/lvf.py LVF_PLAN, FF_PLAN: 0, 2, 4, 6), so the tables'
# sigma there is interpolated, never a sampled value (held_out_points raises
# otherwise).  Per point and output edge: CHECK_COPIES copies in each of
# CHECK_SEEDS decks, seeds lvf.CHECK_SEED + k (never the tables' LVF_SEED).
CHECK_POINTS = ((1, 1), (3, 3), (5, 5))
CHECK_COPIES, CHECK_SEEDS = 25, 4


@dataclass(frozen=True)
class VariationSample:
    """What the variation gate judges: the points, copies per deck, decks
    (seeds) per point, and the groups -- (cell, group id) pairs, None for
    every group of every written cell."""
    points: tuple = CHECK_POINTS
    copies: int = CHECK_COPIES
    seeds: int = CHECK_SEEDS
    groups: tuple | None = None

    @property
    def samples(self) -> int:
        return self.copies * self.seeds


# `make lib`: every group, 100 fresh samples per point and output edge
LIBRARY_SAMPLE = VariationSample()


class NotHeldOut(ValueError):
    """A check point on a row or column the tables' plan sampled."""


def group_id(key) -> str:
    """The id a variation group goes by in the verdict: a combinational
    arc's label ("lucor_inv_1 A->Y"), or the sequential group's name
    ("clkq", "clear", "clear_high")."""
    return key if isinstance(key, str) else key.label


def held_out_points(points, plan) -> list:
    """`points` unchanged when neither index of any is among the plan's
    sampled rows and columns; NotHeldOut otherwise."""
    if plan is None:
        raise NotHeldOut("a variation table without its plan: its sampled points are unknown")
    bad = [p for p in points if p[0] in plan.rows or p[1] in plan.cols]
    if bad:
        raise NotHeldOut(f"check points {bad} share a row or column with the plan's sampled ones "
                         f"(rows {plan.rows}, columns {plan.cols})")
    return list(points)


def run_variation(env: SimEnv, groups: list, sample: VariationSample, executor=None, cache=None) -> pd.DataFrame:
    """The variation gate's frame: run_check of every (CellData, key, group
    id) of `groups` at the sample's points (held out of each table's plan),
    its copies x seeds fresh samples, each group's F band from its tables'
    own sample count; column `group` the group id."""
    from concurrent.futures import ThreadPoolExecutor

    def one(g):
        d, key, gid = g
        plans = {t.plan for t in d.lvf[key].values()}
        if len(plans) != 1:
            raise NotHeldOut(f"{d.cell.name} {gid}: its tables come from {len(plans)} plans")
        (plan,) = plans
        pts = held_out_points(sample.points, plan)
        return run_check(env, d, key, pts, sample.copies, sample.seeds, executor, cache,
                         n_table=plan.samples).assign(group=gid)
    if not groups:
        return pd.DataFrame()
    with ThreadPoolExecutor(len(groups)) as th:       # every group's decks reach the pool together
        frames = list(th.map(one, groups))
    return pd.concat(frames, ignore_index=True)


def group_of(d, key) -> tuple:
    """(nominal result, label, maker(corner, models, slew, load, copies) of
    one fresh Monte Carlo deck of the reference family) of timing group
    `key` of CellData d: a combinational arc (common.Arc) or a sequential
    cell's "clkq" / "clear" / "clear_high" (lvf.flipflop_jobs)."""
    if key in SEQ_GROUPS:
        res = getattr(d.flipflop, key)
        return res, f"{d.cell.name} {key}", lambda corner, models, s, c, n: mc_seq_deck(
            corner, models, d.cell.name, key, s, c, n)
    ar = next(a for a in d.arcs if a.arc == key)
    return ar, key.label, lambda corner, models, s, c, n: mc_arc_deck(
        corner, models, key.cell, key.pin, key.output, key.state, s, c, n)


def run_check(env: SimEnv, d, key, points: list, copies: int, seeds: int, executor=None, cache=None,
              n_table: int = None) -> pd.DataFrame:
    """One timing group (CellData d, d.lvf[key]: a combinational arc, or
    group_of's sequential groups) at grid `points` [(row, column)]: per
    point and quantity the table's sigma, the fresh Monte Carlo's (copies x
    seeds samples per output edge), its interval."""
    ar, label, make = group_of(d, key)
    g, corner = env.corner.transition_grid, env.corner
    decks, where = [], []
    for r, c in points:
        for k in range(seeds):
            models = mismatch_env(env, CHECK_SEED + k).models
            decks.append(make(corner, models, g[r], d.loads[c], copies))
            where.append((r, c))
    results = run_refdecks(decks, executor, cache)
    pooled = {}
    for rd, res, rc in zip(decks, results, where):
        s = mc_samples(rd, res, corner.voltage)
        for q in [q for q in QUANTITIES if q in d.lvf[key]]:
            pooled.setdefault((rc, q), []).append(s[q])
    rows = []
    n_cols = len(d.loads)
    for (rc, q), parts in pooled.items():
        v = np.concatenate(parts)
        i = rc[0] * n_cols + rc[1]
        sig = float(v.std(ddof=1))
        lo, hi = sigma_interval(sig, len(v))
        tab = d.lvf[key][q]
        nominal = float(rule_values(ar, q)[i])
        row = dict(cell=d.cell.name, arc=label, quantity=q, slew=g[rc[0]], load=d.loads[rc[1]],
                   n_check=len(v), sigma_table=tab.sigma[i], sigma_check=sig, ci_low=float(lo), ci_high=float(hi),
                   mean_shift_table=tab.mean_shift[i], mean_shift_check=float(v.mean() - nominal),
                   skew_table=tab.skewness[i], nominal=nominal)
        row["within"] = bool(lo <= row["sigma_table"] <= hi)
        row["ratio"] = row["sigma_table"] / sig
        if n_table:
            f_lo, f_hi = f_interval(n_table, len(v))
            row.update(f_low=f_lo, f_high=f_hi, within_f=bool(f_lo <= row["ratio"] <= f_hi))
        rows.append(row)
    out = pd.DataFrame(rows)
    out.attrs["sim_time"] = sum(r.sim_time for r in results)
    return out


# --- the plan's own study: interpolation error at the points it skipped -------

def fit_study(env: SimEnv, d, ar, plan, executor=None, cache=None, stats=None) -> pd.DataFrame:
    """The arc's copies at EVERY grid point (the tables' own seeds and deck
    family: the same physical copies the tables sampled at the plan's
    points) against the table carried there from the plan's points: per
    held-out point and quantity the sigma both ways.  The sampling is common
    to both, so the difference is the interpolation's alone."""
    from ..characterise.flow import grid_points
    from ..characterise.lvf import (Copies, LvfJob, arc_edge_tables, nominal_edges, reduce_lvf, run_lvf_decks,
                                    seed_base)
    pts = tuple(grid_points(env, d.loads))
    nom = nominal_edges(env, ar, pts, arc_edge_tables(ar))
    seed0 = seed_base(ar.arc.cell)
    jobs = [LvfJob(ar.arc, pts, nom, Copies(plan.copies), seed0 + k) for k in range(plan.seeds)]
    res = run_lvf_decks(env, jobs, executor, cache, stats)
    dense = [reduce_lvf(env, j, r) for j, r in zip(jobs, res)]
    tables = d.lvf[ar.arc]
    sub = {r * len(d.loads) + c for r in plan.rows for c in plan.cols}
    rows = []
    for q in QUANTITIES:
        v = np.concatenate([x[q] for x in dense], axis=1)
        nominal = rule_values(ar, q)
        for i in range(len(pts)):
            mc, tab = float(v[i].std(ddof=1)), tables[q].sigma[i]
            rows.append(dict(cell=ar.arc.cell, arc=ar.arc.label, quantity=q, point=(i // len(d.loads), i % len(d.loads)),
                             sampled=i in sub, nominal=nominal[i], sigma_mc=mc, sigma_table=tab,
                             err_sigma=tab / mc - 1, err_nominal=(tab - mc) / abs(nominal[i])))
    return pd.DataFrame(rows)
