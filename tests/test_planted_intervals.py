"""The off-grid gate sees every interval of a table: one grid value at a
corner of INV x1's table -- read by one interval alone -- written scaled
(a deliberate test bug, tests/planted/scale_one_interval.patch, applied to
a copy of lucor/) so that the interval's gate point lands just past, or just
inside, the 5 % bound on either side, in an interval none of the 10 seeded
points falls in.  Past: the cell is left out by the interval sample alone
(its seeded points all inside).  Inside: the cell is written."""
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from lucor.gates import verdict as G
from tests._tools import run_copy

CELL = "lucor_inv_1"
DELAY, TRANSITION = "cell_rise", "fall_transition"
# How far past (or inside) the bound the interval's worst gate point lands,
# in fractions of the bound (OpenSTA prints 6 digits of ns: 1 fs)
STEP = 0.01
# (the delay table's plant, the transition table's): (side, past); side
# "slow" puts STA above SPICE, "fast" below.  Every side, kind and verdict:
RUNS = [
    ((("slow", True), ("fast", False)), DELAY),
    ((("fast", True), ("slow", False)), DELAY),
    ((("slow", False), ("fast", True)), TRANSITION),
    ((("fast", False), ("slow", True)), TRANSITION),
    ((("slow", False), ("fast", False)), None),
    ((("fast", False), ("slow", False)), None),
]


def _corner_interval(env, data, og, arc, table):
    """(grid row, grid column, rows of `og` inside the corner interval that
    holds no seeded point): the first of the table's four corners whose
    interval no seeded point of the arc falls in."""
    from lucor.characterise.combinational import table_loads
    ar = next(a for a in data[CELL].arcs if a.arc.label == arc)
    grid, loads = env.corner.transition_grid, table_loads(ar, table, data[CELL].loads)
    n, m = len(grid) - 1, len(loads) - 1
    rows = og[(og.arc == arc) & (og.table == table)]
    for i, j in ((0, 0), (n, 0), (0, m), (n, m)):
        lo_s, hi_s = (grid[0], grid[1]) if i == 0 else (grid[n - 1], grid[n])
        lo_c, hi_c = (loads[0], loads[1]) if j == 0 else (loads[m - 1], loads[m])
        inside = rows[(rows.slew > lo_s) & (rows.slew < hi_s) & (rows.load > lo_c) & (rows.load < hi_c)]
        if len(inside) and not (inside["sample"] == "seeded").any():
            return i, j, inside, grid, loads, ar
    raise AssertionError(f"{arc} {table}: every corner interval holds a seeded point")


def _factor(env, data, og, arc, table, side, past):
    """(row, column, factor): the corner value's factor that puts the worst
    gate point of its interval STEP of the bound past (or inside) it on
    `side`.  STA's value there is linear in that corner value (bilinear
    lookup at a fixed point)."""
    from lucor.characterise.fit import bilinear_weights, bound
    i, j, inside, grid, loads, ar = _corner_interval(env, data, og, arc, table)
    v = np.asarray(getattr(ar, table), float).reshape(len(grid), len(loads))[i, j]
    target = 1 + STEP if past else 1 - STEP
    sign = 1.0 if side == "slow" else -1.0
    ks = []
    for _, r in inside.iterrows():
        w = bilinear_weights(grid, loads, r.slew, r.load).reshape(len(grid), len(loads))[i, j]
        ks.append(1 + (sign * target * float(bound(r.spice)) + r.spice - r.sta) / (w * v))
    # the point that reaches the target first as the factor moves from 1
    k = min(ks) if sign * v > 0 else max(ks)
    return i, j, float(k)


def _run(tmp, env, data, plants, jobs):
    script = (
        "from lucor.gates.run import run_gates\n"
        "from lucor.sim.pool import DeckPool\n"
        "env, data = payload\n"
        f"with DeckPool({jobs}) as ex:\n"
        f"    g = run_gates(env, data, ex, Path({str(tmp / 'gates')!r}), ongrid=((4,), (0,)), kit=(),\n"
        "                  lvf=False, constraints=False)\n"
        f"g.verdict.to_json(Path({str(tmp / 'gates.json')!r}))\n")
    r = run_copy(tmp, "scale_one_interval.patch", {"@PLANTS@": repr(plants)}, script, (env, {CELL: data[CELL]}))
    assert r.returncode == 0, f"the planted gate run failed:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}"
    return G.Verdict.from_json(tmp / "gates.json")


@pytest.fixture(scope="module")
def planted(gated, tmp_path_factory):
    """Each run's (plants, Verdict)."""
    env, data, g, _, _ = gated
    og = g.frames[G.OFF_GRID]
    assert CELL in g.verdict.written(), f"{CELL} must pass unplanted"
    arc = data[CELL].arcs[0].arc.label
    assert (og[og.arc == arc]["sample"] == "interval").any(), f"{arc}: no interval points in this run"
    jobs = max(1, int(os.environ.get("LUCOR_JOBS") or 2) // 2)

    def one(k):
        (dly, trn), _ = RUNS[k]
        plants = {(CELL, arc, t): _factor(env, data, og, arc, t, *how) for t, how in ((DELAY, dly), (TRANSITION, trn))}
        return k, (arc, plants, _run(tmp_path_factory.mktemp(f"interval{k}"), env, data, plants, jobs))

    with ThreadPoolExecutor(2) as th:
        return dict(th.map(one, range(len(RUNS))))


@pytest.mark.parametrize("k", range(len(RUNS)))
def test_one_interval_just_past_or_inside_the_bound(planted, k):
    """Past: the cell is left out, by that table's off-grid item alone, its
    interval sample the only one outside (every seeded point inside) and
    its worst on the planted side.  Inside: that table's item passes; with
    both inside, the cell is written."""
    (dly, trn), missing = RUNS[k]
    arc, plants, v = planted[k]
    items = {i.item: i for i in v.of(G.OFF_GRID)}
    for table, (side, past) in ((DELAY, dly), (TRANSITION, trn)):
        it = items[f"{arc} {table}"]
        print(f"{it.item} corner {plants[(CELL, arc, table)]} ({side}, {'past' if past else 'inside'}): "
              f"{it.measured}")
        assert it.ok == (not past), it.measured
        if past:
            assert re.search(r"outside: 0 of 10 seeded, [1-9]\d* of \d+ interval", it.measured), it.measured
            assert (it.error > 0) == (side == "slow"), it.error
    if missing is None:
        assert not v.left_out() and v.written() == (CELL,), v.left_out()
    else:
        assert [i.item for i in v.left_out()[CELL]] == [f"{arc} {missing}"]
        assert v.written() == ()
