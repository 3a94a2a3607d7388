"""Each table's load index (lucor/characterise/fit.py: candidate_loads,
dense_training_points, best_sampled_index, choose_loads), the training set
against the off-grid gate's points, and the per-table index as the
Liberty, the off-grid rows and the output limit use it.  Pure: synthetic
delay surfaces, no simulator."""
import itertools
import zlib
from types import SimpleNamespace

import numpy as np
import pytest

from lucor.characterise import fit as F
from lucor.characterise.combinational import rule_values, table_loads
from lucor.gates.offgrid import OFFGRID_SEED, POINTS_PER_ARC, SeenPoint, bilinear, check_unseen, off_grid_points

GRID = (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5)
RULE = (0.0006011, 0.001386, 0.003194, 0.007362, 0.01697, 0.03912, 0.09017)


def knee(s, c):
    """A delay surface (ns) with a knee at light loads and slow inputs: the
    kind of curvature the rule grid's bilinear lookup misses."""
    return 0.004 + 2.2 * c + 0.05 * s + 0.3 * np.sqrt(s) * np.exp(-c / 0.0015)


def _set(surface=knee, grid=GRID, rule=RULE, label="arc"):
    pts = [(s, c) for s in grid for c in rule] + F.dense_training_points(grid, rule, label)
    v = np.array([surface(s, c) for s, c in pts])
    return pts, v, F.bound(v)


def test_candidates_hold_the_rule_grid_every_third_and_its_ends():
    cand = F.candidate_loads(RULE)
    assert len(cand) == (len(RULE) - 1) * (F.LOAD_SPLIT + 1) + 1 == 19
    assert cand[::F.LOAD_SPLIT + 1] == RULE
    assert cand[0] == RULE[0] and cand[-1] == RULE[-1]
    assert all(b > a for a, b in zip(cand[:-1], cand[1:]))
    # geometric inside each interval, to the rule grid's digits
    assert cand[1] == pytest.approx(RULE[0] * (RULE[1] / RULE[0]) ** (1 / 3), rel=1e-3)


def test_training_set_is_dense_disjoint_from_the_rule_grid_and_seeded():
    pts = F.dense_training_points(GRID, RULE, "lucor_nor2_1 A->Y when !B")
    cand = F.candidate_loads(RULE)
    off_rule = [c for c in cand if c not in RULE]
    # every grid transition at every candidate off the rule grid, exactly
    assert {(s, c) for s in GRID for c in off_rule} <= set(pts)
    assert not set(pts) & {(s, c) for s in GRID for c in RULE}
    assert len(set(pts)) == len(pts) == len(GRID) * len(off_rule) + (len(GRID) - 1) * (len(cand) - 1) + F.TRAIN_RANDOM
    assert pts == F.dense_training_points(GRID, RULE, "lucor_nor2_1 A->Y when !B")
    other = F.dense_training_points(GRID, RULE, "lucor_nor2_1 B->Y when !A")
    assert pts[-F.TRAIN_RANDOM:] != other[-F.TRAIN_RANDOM:]
    for s, c in pts:
        assert GRID[0] <= s <= GRID[-1] and RULE[0] <= c <= RULE[-1]


@pytest.mark.parametrize("label", ["lucor_nor2_1 A->Y when !B", "lucor_inv_1 A->Y", "lucor_aoi21_1 B1->Y when !A1&!A2"])
def test_off_grid_points_are_never_training_points(label):
    """The gate's draw (its own seed) shares no point with the training set
    of the same arc, on the rule grid both are drawn over."""
    assert OFFGRID_SEED != F.TRAIN_SEED
    val = off_grid_points(GRID, RULE, POINTS_PER_ARC, OFFGRID_SEED + zlib.crc32(label.encode()))
    train = F.dense_training_points(GRID, RULE, label)
    assert not set(val) & set(train)
    check_unseen(SimpleNamespace(train_points=train, arc=SimpleNamespace(label=label)), val)


def test_a_validation_point_among_the_training_points_is_an_error():
    label = "lucor_inv_1 A->Y"
    train = F.dense_training_points(GRID, RULE, label)
    val = off_grid_points(GRID, RULE, POINTS_PER_ARC, OFFGRID_SEED + zlib.crc32(label.encode()))
    planted = val[:3] + [train[5]] + val[3:]
    with pytest.raises(SeenPoint, match="among the fit's training points"):
        check_unseen(SimpleNamespace(train_points=train, arc=SimpleNamespace(label=label)), planted)


def _brute_best(grid, cand, pts, v, b, size):
    best = None
    for mid in itertools.combinations(range(1, len(cand) - 1), size - 2):
        idx = [0, *mid, len(cand) - 1]
        t = F.sampled_figure(grid, [cand[i] for i in idx], pts, v, b)
        if best is None or t < best[0]:
            best = (t, idx)
    return best


def test_the_dynamic_program_finds_the_sampled_optimum():
    """Exact against every choice of 3 interior loads out of 11 (5 rule loads)."""
    rule = (0.0006, 0.0024, 0.0096, 0.0384, 0.1536)
    pts, v, b = _set(rule=rule)
    cand = F.candidate_loads(rule)
    t, idx = _brute_best(GRID, cand, pts, v, b, len(rule))
    got = F.best_sampled_index(GRID, cand, pts, v, b, len(rule))
    assert got[0] == 0 and got[-1] == len(cand) - 1
    assert F.sampled_figure(GRID, [cand[i] for i in got], pts, v, b) == pytest.approx(t, rel=1e-12)


def test_the_search_lowers_the_figure_and_never_leaves_the_range():
    pts, v, b = _set()
    st = F.sampled_figure(GRID, RULE, pts, v, b)
    assert st > 1                                   # the rule grid misses this surface
    ch = F.choose_loads(GRID, RULE, pts, v, b, st)
    assert ch.searched and ch.lps > 0
    assert ch.t_rule == pytest.approx(F.lp_figure(GRID, RULE, pts, v, b))
    assert ch.t_chosen == pytest.approx(F.lp_figure(GRID, ch.loads, pts, v, b))
    assert ch.t_chosen < 1 < ch.t_rule         # no table on the rule grid passes; one on the chosen does
    assert ch.loads[0] == RULE[0] and ch.loads[-1] == RULE[-1] and len(ch.loads) == len(RULE)
    assert set(ch.loads) <= set(F.candidate_loads(RULE))
    # the knee is at light loads: the chosen index puts more points there
    assert sum(c < 0.003194 for c in ch.loads) > sum(c < 0.003194 for c in RULE)
    assert F.choose_loads(GRID, RULE, pts, v, b, st) == ch          # no random draw: the same again


def steep(s, c):
    """A knee no 7-point load index can follow within the bound."""
    return 0.004 + 2.2 * c + 0.05 * s + 2.0 * np.sqrt(s) * np.exp(-c / 0.0015)


def test_the_search_finds_the_smallest_lp_figure_of_every_index():
    """Where no index the descent finds passes, the exact search: against
    the LP figure of every choice of 3 interior loads out of 11 (5 rule
    loads), on a surface whose knee no index follows."""
    rule = (0.0006, 0.0024, 0.0096, 0.0384, 0.1536)
    pts, v, b = _set(steep, rule=rule)
    cand = F.candidate_loads(rule)
    every = {mid: F.lp_figure(GRID, [cand[i] for i in (0, *mid, len(cand) - 1)], pts, v, b)
             for mid in itertools.combinations(range(1, len(cand) - 1), len(rule) - 2)}
    ch = F.choose_loads(GRID, rule, pts, v, b, F.sampled_figure(GRID, rule, pts, v, b))
    assert ch.searched and ch.proven and ch.t_chosen > 1
    assert ch.t_chosen == pytest.approx(min(every.values()), abs=F.LP_TIE)
    assert ch.lps < len(every)                       # the bound prunes


def test_a_descent_that_passes_stops_unproven():
    pts, v, b = _set()
    ch = F.choose_loads(GRID, RULE, pts, v, b, F.sampled_figure(GRID, RULE, pts, v, b))
    assert ch.t_chosen <= 1 and not ch.proven


def test_a_search_past_its_count_stops_unproven(monkeypatch):
    pts, v, b = _set(steep)
    st = F.sampled_figure(GRID, RULE, pts, v, b)
    full = F.choose_loads(GRID, RULE, pts, v, b, st)
    monkeypatch.setattr(F, "MAX_LPS", 1)
    cut = F.choose_loads(GRID, RULE, pts, v, b, st)
    assert full.proven and not cut.proven and full.t_chosen > 1
    assert full.t_chosen <= cut.t_chosen <= cut.t_rule


def test_a_rule_grid_that_meets_the_bound_stays():
    flat = lambda s, c: 0.01 + 2.0 * c + 0.1 * s + 1.0 * s * c       # bilinear: every table exact
    pts, v, b = _set(flat)
    st = F.sampled_figure(GRID, RULE, pts, v, b)
    assert st < 1e-9
    ch = F.choose_loads(GRID, RULE, pts, v, b, st)
    assert ch.loads == RULE and not ch.searched and ch.lps == 0


def test_a_search_that_finds_nothing_better_keeps_the_rule_grid(monkeypatch):
    """Ties go to the rule grid: a figure every index shares changes nothing."""
    pts, v, b = _set()
    monkeypatch.setattr(F, "lp_figure", lambda *a: 1.5)
    monkeypatch.setattr(F, "sampled_figure", lambda *a: 2.0)
    ch = F.choose_loads(GRID, RULE, pts, v, b, 2.0)
    assert ch.loads == RULE and ch.t_rule == ch.t_chosen == 1.5 and ch.searched


def test_bilinear_lookup_off_grid_on_a_table_whose_corners_all_differ():
    """OpenSTA's lookup (fit.bilinear_weights) is exact on a bilinear
    function: inside, off the grid in both axes, and in the last interval
    of each axis; a table on another load index reads differently."""
    f = lambda s, c: 3.0 + 5.0 * s - 7.0 * c + 11.0 * s * c
    loads = F.candidate_loads(RULE)[::2][:7]
    table = np.array([[f(s, c) for c in loads] for s in GRID])
    assert len({table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]}) == 4
    for s, c in [(0.03, 0.002), (1.2, loads[-1] * 0.97), (1.2, loads[1] * 1.1), (0.011, loads[-1] * 0.9)]:
        assert bilinear(GRID, loads, table, s, c) == pytest.approx(f(s, c), rel=1e-12)
    curved = np.array([[knee(s, c) for c in loads] for s in GRID])
    other = np.array([[knee(s, c) for c in RULE] for s in GRID])
    assert bilinear(GRID, loads, curved, 1.2, 0.0009) != pytest.approx(bilinear(GRID, RULE, other, 1.2, 0.0009))


def test_each_table_reads_its_own_index_and_the_rule_grid_values_stay():
    ar = SimpleNamespace(loads={"cell_fall": (1, 2, 3)}, rule={"cell_fall": np.arange(3.0)},
                         sampled={}, cell_fall=np.arange(3.0) + 10, cell_rise=np.arange(3.0) + 20,
                         arc=SimpleNamespace(label="x"))
    assert table_loads(ar, "cell_fall", (4, 5, 6)) == (1, 2, 3)
    assert table_loads(ar, "cell_rise", (4, 5, 6)) == (4, 5, 6)
    assert table_loads(SimpleNamespace(), "cell_rise", (4, 5, 6)) == (4, 5, 6)
    assert list(rule_values(ar, "cell_fall")) == [0, 1, 2]
    assert list(rule_values(ar, "cell_rise")) == [20, 21, 22]
    ar.rule = {}
    with pytest.raises(Exception, match="without its rule-grid values"):
        rule_values(ar, "cell_fall")


def test_the_output_limit_reads_each_table_on_its_own_index():
    """max_capacitance's transition rows: a table on a chosen index is
    read on it (transition_tables), so the limit is where that table's
    interpolation reaches max_transition."""
    from lucor.liberty.cells import row_limit, transition_tables
    rule = (1.0, 2.0, 4.0)
    chosen = (1.0, 1.5, 4.0)
    arc = SimpleNamespace(output="Y")
    a = SimpleNamespace(arc=arc, loads={"rise_transition": chosen},
                        rise_transition=np.array([0.1, 0.3, 1.0] * 2), fall_transition=np.array([0.1, 0.2, 0.4] * 2))
    d = SimpleNamespace(loads=rule, flipflop=None, arcs=[a])
    tabs = transition_tables(d, "Y")
    assert [t[0] for t in tabs] == [chosen, rule]
    # 0.5 is reached between 1.5 and 4.0 on the chosen index, not between 2 and 4
    assert row_limit(tabs[0][0], tabs[0][1][0], 0.5) == pytest.approx(1.5 + 0.2 / 0.7 * 2.5)


def _fit_data(errs, rule_errs):
    import pandas as pd
    from lucor.characterise.fit import Fit
    arc = SimpleNamespace(label="lucor_nor2_1 A->Y when !B")
    f = Fit("cell_fall", 198, 0.8, 0.8, False, (), (1.0, 1.5, 4.0), 1.2, True, 0.8, True)
    kept = Fit("cell_rise", 198, 0.5, 0.5, False, (), (1.0, 2.0, 4.0))
    d = SimpleNamespace(loads=(1.0, 2.0, 4.0), arcs=[SimpleNamespace(arc=arc, fits=[f, kept])])
    df = pd.DataFrame(dict(arc=arc.label, table="cell_fall", err=errs, rule_err=rule_errs, ok=True))
    return {"lucor_nor2_1": d}, df


@pytest.mark.parametrize("errs,rule_errs", [([0.01, -0.04, 0.03], [0.06, -0.02, 0.0]),
                                            ([0.03, -0.04, 0.01], [0.0, -0.02, 0.06])])
def test_the_load_index_record_reports_the_largest_error_in_either_order(errs, rule_errs):
    """The worst off-grid error of a searched table (and of its rule grid's
    table) is the largest magnitude, signed, whatever the order; a table
    that kept the rule grid unsearched has no record."""
    from lucor.correlate.corners import load_index_lines
    from lucor.gates.offgrid import load_index_rows
    data, df = _fit_data(errs, rule_errs)
    (r,) = load_index_rows(data, df)
    assert r["table"] == "cell_fall" and r["points"] == 3
    assert r["worst"] == -0.04 and r["rule_worst"] == 0.06
    assert (r["t_rule"], r["t_chosen"]) == (1.2, 0.8) and r["loads"] == [1.0, 1.5, 4.0]
    text = "\n".join(load_index_lines([r]))
    assert "| 1.200 | 0.800 | yes | no | -4.00 % | +6.00 % | 1 1.5 4 |" in text
    assert "rule grid" in "\n".join(load_index_lines([dict(r, loads=r["rule_loads"])]))
