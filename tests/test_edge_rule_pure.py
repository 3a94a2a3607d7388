"""The two-run step rule's bookkeeping, without a simulator: which edges of a
point run again, how one-edge reruns and first-edge-alone points merge, and
where a sequential 7x7 deck's second edge runs."""
import pytest

from lucor.cells.table import CELLS
from lucor.characterise import sequential as seq
from lucor.characterise.combinational import (EDGE_FIELDS, FIELDS, arc_deck, arc_edges, edge_pair, edge_step,
                                              merge_edges)
from lucor.characterise.common import CharacterisationError, combinational_arcs


@pytest.fixture(scope="module")
def env():
    from lucor.characterise.flow import make_env
    return make_env()


def _row(**kw):
    base = dict(y0=1.8, y1=0.0, d1=20e-12, s1=-30e-12, d2=25e-12, s2=40e-12, q1=-4e-15, q2=4e-15,
                e1=1e-16, e2=-5e-15, y2=0.0, y3=1.8)
    base.update(kw)
    return [base[k] for k in FIELDS]


def test_only_the_edge_that_asks_runs_again(env):
    (arc,) = combinational_arcs(CELLS["lucor_inv_1"])
    slew = env.corner.transition_grid[-1]
    step = edge_pair(env, slew).tstep
    fine, coarse = 0.5 * step * 30, 3 * step * 30          # 20-80 times whose edge_step is below / above it
    assert edge_step(fine) < step < edge_step(coarse)
    res = {"p0": _row(s1=-fine, s2=coarse), "p1": _row(s1=-coarse, s2=fine),
           "p2": _row(s1=-fine, s2=fine), "p3": _row(s1=-coarse, s2=coarse)}
    pts = [(slew, 0.002)] * 4
    got = arc_edges(env, arc, pts, res)
    assert sorted(got) == [0, 1, 2]
    assert got[0][0] is not None and got[0][1] is None
    assert got[1][0] is None and got[1][1] is not None
    assert all(e is not None for e in got[2])
    deck = arc_deck(env, arc, [pts[i] for i in (0, 1, 2)], "refined", [got[i] for i in (0, 1, 2)])
    assert dict(deck.expect) == {"p0r": len(EDGE_FIELDS), "p1f": len(EDGE_FIELDS), "p2": len(FIELDS)}
    assert deck.text.count("\ntran ") == 4


def test_a_one_edge_rerun_replaces_that_edge_alone():
    first = {"p0": _row(), "p1": _row()}
    merged = merge_edges({**first, "p0r": [1.7, 0.01, 21e-12, -31e-12, -5e-15, 2e-16],
                          "p1f": [0.02, 1.79, 26e-12, 41e-12, 6e-15, -6e-15]})
    f = {k: dict(zip(FIELDS, v)) for k, v in merged.items()}
    assert sorted(f) == ["p0", "p1"]
    assert (f["p0"]["y0"], f["p0"]["d1"], f["p0"]["q1"], f["p0"]["e1"]) == (1.7, 21e-12, -5e-15, 2e-16)
    assert (f["p0"]["d2"], f["p0"]["s2"], f["p0"]["y3"]) == (25e-12, 40e-12, 1.8)
    assert (f["p1"]["y2"], f["p1"]["y3"], f["p1"]["d2"], f["p1"]["e2"]) == (0.02, 1.79, 26e-12, -6e-15)
    assert (f["p1"]["d1"], f["p1"]["s1"]) == (20e-12, -30e-12)


def test_second_edge_sample_is_the_centre_load_column():
    loads = (1, 2, 3, 4, 5)
    pts = [(s, c) for s in (0.1, 0.2, 0.3) for c in loads]
    assert seq.second_edge_sample(pts, loads) == {2, 7, 12}


def test_clkq_first_edge_alone_points_merge_and_the_sample_is_checked(env):
    vdd = env.corner.voltage
    full = dict(y0=0.0, y1=vdd, y2=vdd, d1=100e-12, s1=50e-12, q1=-3e-15, q2=2e-15, e1=-1e-13, e2=-2e-14)
    raw = {"p0": [full[k] for k in seq.CLKQ_FIELDS], "p1h": [full[k] for k in seq.EDGE1_FIELDS]}
    merged = seq.merge_first_edge(raw)
    assert set(merged["p1"]) == set(seq.EDGE1_FIELDS) and merged["p0"]["q2"] == 2e-15
    pts = [(0.1, 0.002), (0.1, 0.004)]
    _, _, _, q2 = seq.reduce_clkq(env, 1, pts, merged, "test", second={0})
    assert q2 == {0: 2e-15}
    with pytest.raises(CharacterisationError, match="second edge did not run"):
        seq.reduce_clkq(env, 1, pts, merged, "test", second={0, 1})
    deck = seq.clkq_deck(env, 1, pts, second={0})
    assert dict(deck.expect) == {"p0": len(seq.CLKQ_FIELDS), "p1h": len(seq.EDGE1_FIELDS)}
