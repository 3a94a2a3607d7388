"""Tables fitted to SPICE where SPICE's own grid values interpolate badly.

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

Training set: the geometric centre of every grid cell and TRAIN_RANDOM
seeded log-uniform points over the whole grid.  (A set confined to the
slowest three transition intervals, where every tt and ff miss lay, missed
the ss INV x4 rise_transition miss at a 0.024 ns input -- measured.)
"""
from __future__ import annotations

import zlib
from dataclasses import dataclass

import numpy as np
from scipy.optimize import linprog

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TRAIN_RANDOM = 6
TRAIN_SEED = 1_000_003            # not the off-grid check's seed (2026): disjoint sets
# The off-grid bound (lucor/correlate/offgrid.py states the same numbers for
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


def training_points(grid, loads, label: str, seed: int = TRAIN_SEED) -> list:
    """The centre (geometric) of every grid cell and TRAIN_RANDOM seeded
    log-uniform points inside the grid."""
    g, c = np.asarray(grid, float), np.asarray(loads, float)
    pts = [(float(np.sqrt(g[i] * g[i + 1])), float(np.sqrt(c[j] * c[j + 1])))
           for i in range(len(g) - 1) for j in range(len(c) - 1)]
    rng = np.random.default_rng(seed + zlib.crc32(label.encode()))
    pts += [(float(np.exp(rng.uniform(np.log(g[0]), np.log(g[-1])))),
             float(np.exp(rng.uniform(np.log(c[0]), np.log(c[-1]))))) for _ in range(TRAIN_RANDOM)]
    return [(float(f"{s:.5g}"), float(f"{l:.5g}")) for s, l in pts]


@dataclass
class Fit:
    table: str
    train_points: int
    sampled_t: float        # worst |error| / bound of SPICE's grid values over grid + training
    t_best: float           # the same for the best table
    fitted: bool            # written instead of the sampled table
    at: tuple = ()          # (slew, load, SPICE value) where the best table's error is largest


def fit_table(grid, loads, grid_values, train_pts, train_values) -> tuple:
    """(sampled_t, t_best, fitted, table to write, (slew, load, value)
    binding the best table or ()).  `grid_values`: SPICE at the grid points
    (flat, row-major); `train_values`: SPICE at `train_pts`."""
    g_pts = [(s, c) for s in grid for c in loads]
    pts = g_pts + list(train_pts)
    v = np.r_[np.asarray(grid_values, float), np.asarray(train_values, float)]
    w = np.array([bilinear_weights(grid, loads, s, c) for s, c in pts])
    b = bound(v)
    sampled_t = float(np.max(np.abs(w @ v[:len(g_pts)] - v) / b))
    if sampled_t <= 1:
        return sampled_t, sampled_t, False, np.asarray(grid_values, float), ()
    t_best, x_best = minimax_table(w, v, b)
    k = int(np.argmax(np.abs(w @ x_best - v) / b))
    at = (pts[k][0], pts[k][1], float(v[k]))
    if t_best > 1:
        return sampled_t, t_best, False, np.asarray(grid_values, float), at
    x = least_total_table(w, v, b, max(t_best * 1.001, 0.5))
    return sampled_t, t_best, True, x, at
