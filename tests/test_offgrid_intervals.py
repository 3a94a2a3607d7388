"""The off-grid gate's points and figures (lucor/gates/offgrid.py: the
interval sample, the line check, the fixed cases; lucor/gates/run.py:
offgrid_items, training_items; lucor/characterise/fit.py: written_figure;
lucor/gates/verdict.py: the training gate's expected count).  Pure:
synthetic grids, tables and frames, no simulator, no OpenSTA."""
import re
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from lucor.characterise import fit as F
from lucor.gates import offgrid as O
from lucor.gates import verdict as G
from lucor.gates.run import offgrid_items, training_items

GRID = (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5)
RULE = (0.0006011, 0.001386, 0.003194, 0.007362, 0.01697, 0.03912, 0.09017)
CAND = F.candidate_loads(RULE)
# two load indices as choose_loads makes them: candidates, ends the rule grid's
CHOSEN = (tuple(CAND[i] for i in (0, 2, 4, 7, 10, 14, 18)), tuple(CAND[i] for i in (0, 1, 3, 5, 8, 13, 18)))
LABELS = ("lucor_nor2_2 A->Y when !B", "lucor_inv_1 A->Y", "lucor_aoi21_1 B1->Y when !A1&!A2")
RND = 5e-5          # 5 significant digits: a coordinate moves at most this far in log


def _frac(x, a, b):
    """Where x lies between a and b, in fractions of the log width."""
    return (np.log(x) - np.log(a)) / (np.log(b) - np.log(a))


def _keeps_margin(x, a, b):
    f = _frac(x, a, b)
    return min(f, 1 - f) >= O.INTERVAL_MARGIN - RND / (np.log(b) - np.log(a))


def test_one_point_inside_every_interval_in_row_order_away_from_every_line():
    """interval_points on the header grid and a 7-load index: 36 points, the
    k-th strictly inside interval (k // 6, k % 6), each INTERVAL_MARGIN of
    the interval's log width from its edges (rounding allowed for); no
    interval uncovered; seeded (same seed, same points; another, others);
    with other load lines inside the intervals each point keeps the margin
    of the sub-interval it falls in from those lines too."""
    pts = O.interval_points(GRID, RULE, O.INTERVAL_SEED)
    assert len(pts) == (len(GRID) - 1) * (len(RULE) - 1) == 36
    for k, (s, c) in enumerate(pts):
        i, j = divmod(k, len(RULE) - 1)
        assert GRID[i] < s < GRID[i + 1] and RULE[j] < c < RULE[j + 1], (k, s, c)
        assert _keeps_margin(s, GRID[i], GRID[i + 1]) and _keeps_margin(c, RULE[j], RULE[j + 1]), (k, s, c)
        assert float(f"{s:.5g}") == s and float(f"{c:.5g}") == c
    assert O.uncovered(GRID, RULE, pts) == []
    assert O.interval_points(GRID, RULE, O.INTERVAL_SEED) == pts
    other = O.interval_points(GRID, RULE, O.INTERVAL_SEED + 1)
    assert other != pts and not set(other) & set(pts)
    lines = list(CAND)                     # two load lines inside every interval of RULE
    sub = O.interval_points(GRID, RULE, O.INTERVAL_SEED, lines=lines)
    assert O.uncovered(GRID, RULE, sub) == []
    for k, (s, c) in enumerate(sub):
        j = k % (len(RULE) - 1)
        assert RULE[j] < c < RULE[j + 1]
        below, above = max(x for x in lines if x < c), min(x for x in lines if x > c)
        assert RULE[j] <= below and above <= RULE[j + 1]       # the sub-interval lies in the interval
        assert _keeps_margin(c, below, above), (k, c, below, above)


@pytest.mark.parametrize("label", LABELS)
def test_arc_points_are_off_every_line_unseen_and_cover_every_interval(label):
    """arc_points with the rule grid and two chosen indices: no point within
    0.1 % of a transition line or of a load line of any index (compared here
    directly), every point inside the grid, none among the fit's training
    points, and every interval of each index holds a point."""
    indices = [RULE, *CHOSEN]
    cases = [k for k in O.FIXED_CASES if k.arc == label]
    pts, smp = O.arc_points(GRID, label, RULE, indices, O.OFFGRID_SEED, O.POINTS_PER_ARC, O.INTERVAL_SEED, cases)
    assert smp == ["seeded"] * O.POINTS_PER_ARC + ["interval"] * 36 * len(indices) + ["case"] * len(cases)
    loads = sorted({x for ix in indices for x in ix})
    for s, c in pts:
        assert min(abs(np.log(s / g)) for g in GRID) > 1e-3, (s, c)
        assert min(abs(np.log(c / x)) for x in loads) > 1e-3, (s, c)
        assert GRID[0] < s < GRID[-1] and RULE[0] < c < RULE[-1]
    assert not set(pts) & set(F.dense_training_points(GRID, RULE, label))
    for ix in indices:
        for i in range(len(GRID) - 1):
            for j in range(len(ix) - 1):
                assert any(GRID[i] < s < GRID[i + 1] and ix[j] < c < ix[j + 1] for s, c in pts), (ix, i, j)
        assert O.uncovered(GRID, ix, pts) == []


def test_a_planted_point_on_a_line_or_outside_is_an_error_and_a_missing_one_is_named():
    """check_off_lines passes the arc's own points and raises OnGridLine for
    one planted on a transition line, on a load line of the chosen index
    (not one of the rule grid's) or outside the grid; uncovered() names the
    interval whose point was taken out."""
    label = "lucor_inv_1 A->Y"
    indices = [RULE, CHOSEN[0]]
    pts, _ = O.arc_points(GRID, label, RULE, indices, O.OFFGRID_SEED, O.POINTS_PER_ARC, O.INTERVAL_SEED)
    O.check_off_lines(label, GRID, indices, pts)
    other_line = CHOSEN[0][2]
    assert other_line not in RULE
    for bad in [(GRID[3], 0.002), (0.07, other_line), (0.07, other_line * (1 + 1e-7)),
                (GRID[-1] * 1.05, 0.002), (0.07, RULE[-1] * 1.05), (0.07, RULE[0] * 0.95)]:
        with pytest.raises(O.OnGridLine, match=re.escape(label)):
            O.check_off_lines(label, GRID, indices, pts[:5] + [bad] + pts[5:])
    ip = O.interval_points(GRID, CHOSEN[0], O.INTERVAL_SEED)
    assert O.uncovered(GRID, CHOSEN[0], ip[:13] + ip[14:]) == [divmod(13, 6)]


def _data(t_written, t_best=0.95, label="lucor_nor2_1 A->Y when !B"):
    f = F.Fit("cell_fall", 198, 1.4, t_best, True, (), RULE, t_written=t_written)
    return {"lucor_nor2_1": SimpleNamespace(arcs=[SimpleNamespace(arc=SimpleNamespace(label=label), fits=[f])])}


@pytest.mark.parametrize("t,ok", [(1.001, False), (0.999, True)])
def test_training_item_judges_the_written_tables_figure(t, ok):
    """training_items: one item per Fit record, a miss just past 1 and a
    pass just inside, its measured text naming t_written and t_best."""
    (it,) = training_items(_data(t))
    assert it.gate == G.TRAINING and it.cell == "lucor_nor2_1"
    assert it.item == "lucor_nor2_1 A->Y when !B cell_fall"
    assert it.ok is ok and it.error == pytest.approx(t - 1)
    assert f"{t:.3f}x" in it.measured and "0.950x" in it.measured


def test_training_item_without_a_figure_is_an_error():
    """A Fit whose t_written is NaN (no figure recorded) is a GateError."""
    with pytest.raises(G.GateError, match="no figure"):
        training_items(_data(float("nan")))


def _brute(grid, loads, table, pts, values):
    worst = 0.0
    for (s, c), v in zip(pts, values):
        i = max(k for k in range(len(grid) - 1) if grid[k] <= s)
        j = max(k for k in range(len(loads) - 1) if loads[k] <= c)
        fx = (s - grid[i]) / (grid[i + 1] - grid[i])
        fy = (c - loads[j]) / (loads[j + 1] - loads[j])
        y = ((1 - fx) * (1 - fy) * table[i][j] + fx * (1 - fy) * table[i + 1][j]
             + (1 - fx) * fy * table[i][j + 1] + fx * fy * table[i + 1][j + 1])
        b = max(F.REL_TOL * abs(v), F.ABS_FLOOR if abs(v) < F.SMALL else 0.0)
        worst = max(worst, abs(y - v) / b)
    return worst


def _surface(s, c):
    return 0.004 + 2.2 * c + 0.05 * s + 0.3 * np.sqrt(s) * np.exp(-c / 0.0015)


def test_written_figure_is_the_worst_bilinear_error_over_the_bound():
    """written_figure on a table whose 49 values all differ, against SPICE
    from a smooth surface: the brute-force figure (bilinear by hand, worst
    |error| / bound) at points off the grid in both axes, the last interval
    of both axes among them; a table of SPICE's grid values is 0 over the
    grid points alone."""
    loads = CHOSEN[0]
    sp = np.array([[_surface(s, c) for c in loads] for s in GRID])
    table = sp * (1 + 0.01 * np.sin(np.arange(49).reshape(7, 7)))
    assert len(np.unique(table)) == 49
    pts = [(0.017, 0.0009), (0.09, 0.005), (0.4, 0.02), (1.2, 0.08), (1.1, 0.0007), (0.012, 0.085)]
    assert GRID[-2] < pts[3][0] < GRID[-1] and loads[-2] < pts[3][1] < loads[-1]
    v = [_surface(s, c) for s, c in pts]
    got = F.written_figure(GRID, loads, table.ravel(), pts, v)
    assert got > 0 and got == pytest.approx(_brute(GRID, loads, table, pts, v), rel=1e-12)
    on = [(s, c) for s in GRID for c in loads]
    assert F.written_figure(GRID, loads, sp.ravel(), on, sp.ravel()) == pytest.approx(0.0, abs=1e-15)


class Env:
    t = 1e-9


def _rows(spec):
    return [dict(cell="c", arc="c A->Y", table="cell_fall", sample=k, slew=s, load=c, sta=1.0, spice=1.0,
                 err=e, ok=abs(e) <= 0.05) for k, s, c, e in spec]


SPEC = [("seeded", 0.02, 0.001, 0.01), ("seeded", 0.3, 0.01, -0.03), ("interval", 0.05, 0.002, 0.02),
        ("interval", 0.7, 0.05, -0.062), ("interval", 0.1, 0.004, 0.04), ("case", 0.4443, 0.004286, 0.021)]


def test_offgrid_item_counts_each_sample_and_names_the_fixed_case():
    """offgrid_items on rows of the three samples: the points outside per
    sample, the fixed case's own value, and the worst by |error| in either
    order of the rows; a point outside only in the interval sample makes
    the item a miss; a row of an unknown sample is a GateError."""
    for order in (SPEC, SPEC[::-1]):
        (it,) = offgrid_items(Env, pd.DataFrame(_rows(order)))
        assert it.item == "c A->Y cell_fall" and not it.ok and it.error == -0.062
        assert "outside: 0 of 2 seeded, 1 of 3 interval, 0 of 1 case" in it.measured
        assert "; fixed case 0.4443 ns / 4.286 fF: +2.10 % (inside)" in it.measured
        assert it.measured.startswith("-6.20 % at 0.7 ns / 50 fF")
    inside = [r if r[0] != "interval" else (*r[:3], 0.01) for r in SPEC]
    (it,) = offgrid_items(Env, pd.DataFrame(_rows(inside)))
    assert it.ok and it.error == -0.03
    with pytest.raises(G.GateError, match="unknown samples"):
        offgrid_items(Env, pd.DataFrame(_rows(SPEC + [("held-out", 0.2, 0.003, 0.0)])))


def test_training_gate_needs_every_table_it_expects():
    """Expected 8 tables, 7 items: unmet, check_complete names the cell and
    the gate; the eighth item meets it."""
    v = G.Verdict("tt_025C_1v80", ("lucor_inv_1",))
    v.expect(G.TRAINING, "lucor_inv_1", "8")
    items = [G.GateItem(G.TRAINING, "lucor_inv_1", f"lucor_inv_1 A->Y t{k}", True, "0.5x", -0.5, "1x")
             for k in range(8)]
    v.add(items[:7])
    assert v.unmet_expectations() == [("lucor_inv_1", G.TRAINING, "7 distinct tables judged (7 items) of the 8 fitted")]
    with pytest.raises(G.GateError, match=re.escape(f"lucor_inv_1: the {G.TRAINING} gate judged only 7 distinct")):
        v.check_complete()
    v.add(items[:1])            # one table twice: still 7 distinct tables
    with pytest.raises(G.GateError, match=re.escape("7 distinct tables judged (8 items)")):
        v.check_complete()
    w = G.Verdict("tt_025C_1v80", ("lucor_inv_1",))
    w.expect(G.TRAINING, "lucor_inv_1", "8")
    w.add(items)
    assert w.unmet_expectations() == []
    w.check_complete()


def test_fixed_cases_and_seeds_are_pinned():
    """One fixed case (NOR2 x2's A->Y when !B at 0.4443 ns / 0.004286 pF);
    the three draws' seeds differ; the interval margin is 15 %."""
    (k,) = O.FIXED_CASES
    assert (k.cell, k.arc, k.slew, k.load) == ("lucor_nor2_2", "lucor_nor2_2 A->Y when !B", 0.4443, 0.004286)
    assert len({O.INTERVAL_SEED, O.OFFGRID_SEED, F.TRAIN_SEED}) == 3
    assert O.INTERVAL_MARGIN == 0.15


def test_offgrid_item_worst_is_the_point_furthest_past_its_bound():
    """Under 20 ps the bound is the 1 ps floor: a 9 % error on a 10 ps value
    (0.9 ps) is inside, a 5.2 % error on a 100 ps value (5.2 ps) is not.
    The item's worst is the point furthest past its bound, whichever order
    the rows come; with the large value inside too, the worst is the one
    nearest its bound (0.9 of the floor against 0.8 of 5 %)."""
    def row(spice, err):
        sta = spice * (1 + err)
        return dict(cell="c", arc="c A->Y", table="cell_rise", sample="interval", slew=0.3, load=0.01,
                    sta=sta, spice=spice, err=err, ok=abs(sta - spice) <= float(F.bound(spice)))
    rows = [row(0.010, 0.09), row(0.100, -0.052)]
    assert rows[0]["ok"] and not rows[1]["ok"]
    for order in (rows, rows[::-1]):
        (it,) = offgrid_items(Env, pd.DataFrame(order))
        assert not it.ok and it.error == pytest.approx(-0.052)
    rows = [row(0.010, 0.09), row(0.100, -0.04)]
    for order in (rows, rows[::-1]):
        (it,) = offgrid_items(Env, pd.DataFrame(order))
        assert it.ok and it.error == pytest.approx(0.09)


def test_offgrid_items_of_several_tables_each_judged_on_its_own_rows():
    """Several tables in one frame (an output level among them): one item
    each, each from its own rows only."""
    rows = _rows(SPEC) + [dict(r, table="cell_rise", err=0.01, ok=True) for r in _rows(SPEC)]
    rows.append(dict(cell="c", arc="c A->Y", table="output_level", sample="seeded", slew=0.1, load=0.002,
                     sta=1.8, spice=1.8, err=0.0, ok=True))
    items = {i.item: i for i in offgrid_items(Env, pd.DataFrame(rows))}
    assert sorted(items) == ["c A->Y cell_fall", "c A->Y cell_rise", "c A->Y output_level"]
    assert not items["c A->Y cell_fall"].ok and items["c A->Y cell_rise"].ok and items["c A->Y output_level"].ok
