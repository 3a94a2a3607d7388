"""Each timing table's load index, and tables fitted to SPICE where SPICE's
own grid values interpolate badly.

OpenSTA reads an NLDM table bilinearly between grid points.  Where the
delay surface curves between two of the header's grid points, the table of
SPICE's values *at* the grid points can miss SPICE *between* them by more
than the off-grid bound although another table on the same grid would not.
For every combinational arc a training set of SPICE points between the grid
lines is run (TRAIN_*); where the sampled table misses a training point by
more than the bound, a linear program finds the table -- 49 free values --
whose bilinear interpolation has the smallest worst error over the grid
points and the training set, in units of the bound, and a second one the
smallest summed error at that worst; that fitted table is written if its
worst is within the bound (t <= 1).  Otherwise the sampled table stays and
the off-grid check shows the miss.  Validation is the off-grid check's:
another seeded set of points, never used here, simulated by the independent
reference family (lucor/reference/).

Training set (dense_training_points): every input transition of the
header's grid at every load candidate (candidate_loads: the cell's rule
grid, lucor/characterise/loadgrid.py, and LOAD_SPLIT geometric points
inside each of its intervals), the geometric centre of every cell of that
candidate grid, and TRAIN_RANDOM seeded log-uniform points over the whole
grid.  The rule grid's own points are the 7x7 deck's; the rest is the
training deck.  (A set confined to the slowest three transition intervals,
where every tt and ff miss lay, missed the ss INV x4 rise_transition miss
at a 0.024 ns input -- measured.)

Load index per table (choose_loads).  The transition index is the
header's and stays; the load index of each table is chosen from the load
candidates, its ends the rule grid's (the smallest load and C_max, so the
table spans the cell's load range up to max_capacitance).  A table whose
SPICE values on the rule grid already meet the bound at every training
point keeps the rule grid.  Any other table gets the 7 loads that minimise
the best-table figure -- the linear program's t over the rule grid's and
the training set's points -- found by a stated search: two starts, the
rule grid and the exact optimum of the sampled table's figure over the
candidates (a dynamic program: with SPICE's values at the grid points the
bilinear error inside a load interval depends on its two ends only), then
from each start coordinate descent over the interior points, each moved to
every candidate between its neighbours, a move taken where it lowers the LP
figure (or leaves it within LP_TIE and lowers the sampled table's figure),
at most SEARCH_SWEEPS sweeps; the lower of the two ends.  Where its figure
still exceeds 1 (no table on it passes), it is the incumbent of an exact
branch and bound over every index of the candidates (a prefix of chosen
loads bounded below by the LP figure with every candidate after it: a table
on fewer load lines is one on more), at most MAX_LPS linear programs: it
finds an index that passes if there is one, and within its count proves the
figure the smallest of all indices (LoadChoice.proven).  Where the descent
already reaches 1 or less, the table passes its training set and the search
stops there, unproven (the exact search costs 2..10 s a table: 174..972
LPs, measured).  No random draw is involved.  The chosen grid's values are SPICE's (the dense set holds
every candidate at every grid transition), replaced by the fitted table
where those miss a training point and the fitted one meets the bound.
"""
from __future__ import annotations

import zlib
from dataclasses import dataclass

import numpy as np
from scipy.optimize import linprog

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TRAIN_RANDOM = 6
TRAIN_SEED = 1_000_003            # not the off-grid check's seed (2026): disjoint sets, checked there
# Load candidates: LOAD_SPLIT geometric points inside every interval of the
# rule grid (so 19 for 7 rule loads, the rule grid every third of them).
LOAD_SPLIT = 2
LOAD_DIGITS = 4                   # the rule grid's digits (loadgrid.load_grid_rule)
SEARCH_SWEEPS = 3                 # coordinate-descent sweeps from each start (a count, not a time)
MAX_LPS = 5000                    # linear programs a table's search may solve (measured: at most 972)
LP_TIE = 1e-6                     # LP figures this close are equal; the sampled figure decides
# The off-grid bound (lucor/gates/offgrid.py states the same numbers for
# the check): 5 %, 1 ps floor under 20 ps -- in Liberty time units (ns).
REL_TOL = 0.05
ABS_FLOOR = 1e-3
SMALL = 20e-3


def bound(values) -> np.ndarray:
    a = np.abs(np.asarray(values, dtype=float))
    return np.maximum(REL_TOL * a, np.where(a < SMALL, ABS_FLOOR, 0.0))


def bilinear_weights(xs, ys, x, y) -> np.ndarray:
    """OpenSTA's table lookup as weights on the flattened table (row-major,
    index_1 = xs): linear in each index between grid points."""
    xs, ys = np.asarray(xs), np.asarray(ys)
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    j = int(np.clip(np.searchsorted(ys, y) - 1, 0, len(ys) - 2))
    fx = (x - xs[i]) / (xs[i + 1] - xs[i])
    fy = (y - ys[j]) / (ys[j + 1] - ys[j])
    w = np.zeros((len(xs), len(ys)))
    w[i, j], w[i + 1, j], w[i, j + 1], w[i + 1, j + 1] = (1 - fx) * (1 - fy), fx * (1 - fy), (1 - fx) * fy, fx * fy
    return w.ravel()


def weights_matrix(xs, ys, pts) -> np.ndarray:
    """bilinear_weights of every point of `pts` [(x, y)] as one matrix (a row
    a point), computed at once: the same lookup, the same numbers."""
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    p = np.asarray(pts, float).reshape(-1, 2)
    i = np.clip(np.searchsorted(xs, p[:, 0]) - 1, 0, len(xs) - 2)
    j = np.clip(np.searchsorted(ys, p[:, 1]) - 1, 0, len(ys) - 2)
    fx = (p[:, 0] - xs[i]) / (xs[i + 1] - xs[i])
    fy = (p[:, 1] - ys[j]) / (ys[j + 1] - ys[j])
    w = np.zeros((len(p), len(xs) * len(ys)))
    r, n = np.arange(len(p)), len(ys)
    w[r, i * n + j] = (1 - fx) * (1 - fy)
    w[r, (i + 1) * n + j] = fx * (1 - fy)
    w[r, i * n + j + 1] = (1 - fx) * fy
    w[r, (i + 1) * n + j + 1] = fx * fy
    return w


def minimax_table(weights: np.ndarray, values: np.ndarray, bounds: np.ndarray) -> tuple:
    """min t s.t. |weights @ x - values| <= t * bounds.  Returns (t, x)."""
    n = weights.shape[1]
    a = np.vstack([np.hstack([weights, -bounds[:, None]]), np.hstack([-weights, -bounds[:, None]])])
    res = linprog(np.r_[np.zeros(n), 1.0], A_ub=a, b_ub=np.r_[values, -values],
                  bounds=[(None, None)] * n + [(0, None)], method="highs")
    if not res.success:
        raise RuntimeError(f"table LP failed: {res.message}")
    return float(res.x[-1]), res.x[:n]


def least_total_table(weights: np.ndarray, values: np.ndarray, bounds: np.ndarray, t_max: float) -> np.ndarray:
    """Among tables with every |error| <= t_max x bound, the one with the
    smallest summed |error| / bound (keeps the fit close to SPICE where the
    minimax alone leaves it free)."""
    m, n = weights.shape
    wb = weights / bounds[:, None]
    vb = values / bounds
    # variables: x (n), e (m) with -e <= wb x - vb <= e, e <= t_max
    a = np.vstack([np.hstack([wb, -np.eye(m)]), np.hstack([-wb, -np.eye(m)])])
    res = linprog(np.r_[np.zeros(n), np.ones(m)], A_ub=a, b_ub=np.r_[vb, -vb],
                  bounds=[(None, None)] * n + [(0, t_max)] * m, method="highs")
    if not res.success:
        raise RuntimeError(f"table LP (least total) failed: {res.message}")
    return res.x[:n]


def candidate_loads(loads, split: int = LOAD_SPLIT) -> tuple:
    """The rule grid `loads` and `split` geometric points inside each of its
    intervals (LOAD_DIGITS significant digits), increasing."""
    c = [float(x) for x in loads]
    out = []
    for a, b in zip(c[:-1], c[1:]):
        out.append(a)
        out += [float(f"{a * (b / a) ** (k / (split + 1)):.{LOAD_DIGITS}g}") for k in range(1, split + 1)]
    out.append(c[-1])
    if any(y <= x for x, y in zip(out[:-1], out[1:])):
        raise ValueError(f"load candidates not increasing: {out}")
    return tuple(out)


def dense_training_points(grid, loads, label: str, seed: int = TRAIN_SEED) -> list:
    """The fit's training set of one arc: every grid transition at every
    load candidate not on the rule grid `loads`, the geometric centre of
    every cell of the candidate grid and TRAIN_RANDOM seeded log-uniform
    points inside the grid (5 significant digits)."""
    g, rule = [float(x) for x in grid], {float(x) for x in loads}
    cand = candidate_loads(loads)
    on_lines = [(s, c) for s in g for c in cand if c not in rule]       # exact: the grid's own values
    pts = [(float(np.sqrt(g[i] * g[i + 1])), float(np.sqrt(cand[j] * cand[j + 1])))
           for i in range(len(g) - 1) for j in range(len(cand) - 1)]
    rng = np.random.default_rng(seed + zlib.crc32(label.encode()))
    pts += [(float(np.exp(rng.uniform(np.log(g[0]), np.log(g[-1])))),
             float(np.exp(rng.uniform(np.log(cand[0]), np.log(cand[-1]))))) for _ in range(TRAIN_RANDOM)]
    out = on_lines + [(float(f"{s:.5g}"), float(f"{c:.5g}")) for s, c in pts]
    if len(set(out)) != len(out) or set(out) & {(s, c) for s in g for c in rule}:
        raise ValueError(f"{label}: training points repeat or fall on the rule grid")
    return out


def lp_figure(grid, loads, pts, values, bounds) -> float:
    """The best-table figure: the smallest worst |error| / bound over `pts`
    of any table on (grid, loads) (minimax_table)."""
    return minimax_table(weights_matrix(grid, loads, pts), values, bounds)[0]


def sampled_figure(grid, loads, pts, values, bounds) -> float:
    """Worst |error| / bound over `pts` of the table of SPICE's values at the
    grid points of (grid, loads); every grid point must be among `pts`."""
    at = dict(zip(pts, values))
    table = np.array([at[(s, c)] for s in grid for c in loads])
    return float(np.max(np.abs(weights_matrix(grid, loads, pts) @ table - values) / bounds))


def _interval_errors(grid, cand, pts, values, bounds) -> np.ndarray:
    """E[a, b]: worst |error| / bound of the sampled table over the points
    whose load lies in [cand[a], cand[b]] (its bilinear interpolation there
    uses the lines cand[a] and cand[b] only)."""
    g = np.asarray(grid, float)
    at = dict(zip(pts, values))
    line = np.array([[at[(s, c)] for c in cand] for s in g])       # SPICE on every candidate line
    p = np.asarray(pts, float)
    i = np.clip(np.searchsorted(g, p[:, 0]) - 1, 0, len(g) - 2)
    fs = (p[:, 0] - g[i]) / (g[i + 1] - g[i])
    k = len(cand)
    e = np.full((k, k), np.inf)
    for a in range(k):
        for b in range(a + 1, k):
            m = (p[:, 1] >= cand[a]) & (p[:, 1] <= cand[b])
            if not m.any():
                e[a, b] = 0.0
                continue
            fl = (p[m, 1] - cand[a]) / (cand[b] - cand[a])
            ia = i[m]
            lo = (1 - fl) * line[ia, a] + fl * line[ia, b]
            hi = (1 - fl) * line[ia + 1, a] + fl * line[ia + 1, b]
            y = (1 - fs[m]) * lo + fs[m] * hi
            e[a, b] = float(np.max(np.abs(y - values[m]) / bounds[m]))
    return e


def best_sampled_index(grid, cand, pts, values, bounds, size: int) -> list:
    """Indices into `cand` (first and last fixed) of the `size` loads whose
    sampled table has the smallest worst error over `pts`: exact, by dynamic
    programming over the interval errors."""
    e = _interval_errors(grid, cand, pts, values, bounds)
    k = len(cand)
    best = np.full((size, k), np.inf)
    arg = np.zeros((size, k), int)
    best[0, 0] = 0.0
    for n in range(1, size):
        for b in range(1, k):
            x = np.maximum(best[n - 1, :b], e[:b, b])
            a = int(np.argmin(x))
            best[n, b], arg[n, b] = x[a], a
    idx = [k - 1]
    for n in range(size - 1, 0, -1):
        idx.append(int(arg[n, idx[-1]]))
    return idx[::-1]


@dataclass
class LoadChoice:
    loads: tuple            # the chosen load index
    t_rule: float           # LP figure on the rule grid (over the same points)
    t_chosen: float         # LP figure on the chosen grid
    searched: bool          # False: the rule grid met the bound as sampled and stays
    lps: int = 0            # linear programs solved (the search's count)
    proven: bool = False    # the branch and bound ended within MAX_LPS: no index of the candidates is lower


def _branch_and_bound(grid, cand, n, pts, values, bounds, best_t, best_idx, lps) -> tuple:
    """The index of `n` candidates (ends fixed) with the smallest LP figure,
    exactly: depth-first over the interior points in order, each prefix
    bounded below by the LP figure of the prefix and every candidate after
    it (a table on fewer load lines is one on more, so no completion goes
    lower), children in order of their bound, a prefix pruned where its
    bound is not below the incumbent by LP_TIE.  `lps`: [count] of LPs
    solved, shared with the caller; past MAX_LPS the search stops and the
    incumbent is returned unproven.  Returns (t, idx, proven)."""
    k = len(cand)
    state = dict(t=best_t, idx=list(best_idx), proven=True)

    def lp(loads):
        if lps[0] >= MAX_LPS:
            state["proven"] = False
            return None
        lps[0] += 1
        return lp_figure(grid, loads, pts, values, bounds)

    def visit(prefix):
        if len(prefix) == n - 1:                     # the last point is the fixed end
            idx = prefix + [k - 1]
            t = lp([cand[i] for i in idx])
            if t is not None and t < state["t"] - LP_TIE:
                state["t"], state["idx"] = t, idx
            return
        left = n - 1 - len(prefix)                   # interior points still to place
        kids = []
        for c in range(prefix[-1] + 1, k - left):
            lb = lp([cand[i] for i in prefix + [c]] + list(cand[c + 1:]))
            if lb is None:
                return
            kids.append((lb, c))
        for lb, c in sorted(kids):
            if lb >= state["t"] - LP_TIE or not state["proven"]:
                break
            visit(prefix + [c])

    root = lp(list(cand))
    if root is not None and root < state["t"] - LP_TIE:
        visit([0])
    return state["t"], state["idx"], state["proven"]


def choose_loads(grid, rule, pts, values, bounds, sampled_t_rule: float) -> LoadChoice:
    """The load index of one table (module docstring: Load index per
    table).  `pts`: the rule grid's points and the training set, `values`
    SPICE there; `sampled_t_rule`: the rule grid's sampled figure."""
    rule = tuple(float(x) for x in rule)
    if sampled_t_rule <= 1:
        return LoadChoice(rule, float("nan"), float("nan"), False)
    cand = candidate_loads(rule)
    n = len(rule)
    lps = [0]
    memo = {}

    def key(idx):
        t = tuple(idx)
        if t not in memo:
            loads = [cand[i] for i in idx]
            lps[0] += 1
            memo[t] = (lp_figure(grid, loads, pts, values, bounds), sampled_figure(grid, loads, pts, values, bounds))
        return memo[t]

    def better(a, b):           # key a strictly better than key b
        return a[0] < b[0] - LP_TIE or (abs(a[0] - b[0]) <= LP_TIE and a[1] < b[1])

    starts = [[cand.index(x) for x in rule], best_sampled_index(grid, cand, pts, values, bounds, n)]
    ends = []
    for idx in starts:
        idx = list(idx)
        for _ in range(SEARCH_SWEEPS):
            moved = False
            for p in range(1, n - 1):
                for c in range(idx[p - 1] + 1, idx[p + 1]):
                    if c != idx[p]:
                        trial = idx[:p] + [c] + idx[p + 1:]
                        if better(key(trial), key(idx)):
                            idx, moved = trial, True
            if not moved:
                break
        ends.append(idx)
    best = starts[0]                    # ties go to the rule grid
    for idx in ends:
        if better(key(idx), key(best)):
            best = idx
    t_rule = key(starts[0])[0]
    t, proven = key(best)[0], False
    if t > 1:                   # no table on the index found passes: the exact search, to pass or to prove none can
        t, best, proven = _branch_and_bound(grid, cand, n, pts, values, bounds, t, best, lps)
    return LoadChoice(tuple(cand[i] for i in best), t_rule, t, True, lps[0], proven)


@dataclass
class Fit:
    table: str
    train_points: int
    sampled_t: float        # worst |error| / bound of SPICE's grid values over grid + training
    t_best: float           # the same for the best table
    fitted: bool            # written instead of the sampled table
    at: tuple = ()          # (slew, load, SPICE value) where the best table's error is largest
    loads: tuple = ()       # the table's load index (choose_loads)
    t_rule: float = float("nan")    # LP figure on the rule grid where the index was searched
    searched: bool = False          # the index was searched (the rule grid's sampled table missed)
    t_chosen: float = float("nan")  # LP figure on the chosen index where it was searched
    proven: bool = False            # the search proved no index of the candidates lower (choose_loads)
    # the table as written: its worst |error| / bound over the grid and the
    # training points (SPICE's there), the fit's own figure the gates judge
    # (lucor/gates/run.py training_items); never below t_best
    t_written: float = float("nan")


def written_figure(grid, loads, table, pts, values) -> float:
    """Worst |error| / bound over `pts` (SPICE `values` there) of `table`
    (flat, row-major, on grid x loads) read bilinearly, as OpenSTA reads it."""
    v = np.asarray(values, float)
    return float(np.max(np.abs(weights_matrix(grid, loads, pts) @ np.asarray(table, float) - v) / bound(v)))


def fit_table(grid, loads, grid_values, train_pts, train_values) -> tuple:
    """(sampled_t, t_best, fitted, table to write, (slew, load, value)
    binding the best table or ()).  `grid_values`: SPICE at the grid points
    (flat, row-major); `train_values`: SPICE at `train_pts`."""
    g_pts = [(s, c) for s in grid for c in loads]
    pts = g_pts + list(train_pts)
    v = np.r_[np.asarray(grid_values, float), np.asarray(train_values, float)]
    w = weights_matrix(grid, loads, pts)
    b = bound(v)
    sampled_t = float(np.max(np.abs(w @ v[:len(g_pts)] - v) / b))
    if sampled_t <= 1:
        return sampled_t, sampled_t, False, np.asarray(grid_values, float), ()
    t_best, x_best = minimax_table(w, v, b)
    k = int(np.argmax(np.abs(w @ x_best - v) / b))
    at = (pts[k][0], pts[k][1], float(v[k]))
    if t_best > 1:
        return sampled_t, t_best, False, np.asarray(grid_values, float), at
    # the least-total table may use 0.1 % of slack over the minimax (or up to
    # half the bound), never more than the bound itself
    x = least_total_table(w, v, b, min(max(t_best * 1.001, 0.5), 1.0))
    return sampled_t, t_best, True, x, at
