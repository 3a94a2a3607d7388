"""Deliberate test bugs in the gates' own plumbing -- patches in
tests/planted/ applied to a copy of lucor/, never to the repository -- each
of which must fail the run or keep what it would let through out of the
library: a gate silent on one cell (tests/planted/silent_gate.patch), one
variation group never judged (tests/planted/unjudged_group.patch).  Each
patch also runs with its placeholder naming nothing, which must change
nothing: the control."""
from dataclasses import replace

import numpy as np

from tests._tools import run_copy

SILENT = """
from lucor.gates.run import run_gates
from lucor.sim.pool import DeckPool
env, data = payload
with DeckPool(2) as ex:
    g = run_gates(env, data, ex, Path('gates'), ongrid=((4,), (0,)), kit=(), lvf=False, constraints=False)
print('written', *g.verdict.written())
"""


def test_a_gate_silent_on_one_cell_fails_the_run(gated, tmp_path):
    """The on-grid gate losing one cell's items (the others judged and
    passing): the run is an error naming that cell and gate, nothing is
    written; with the placeholder naming no cell the same run passes."""
    env, data, *_ = gated
    cells = {c: data[c] for c in ("lucor_inv_1", "lucor_buf_1")}
    bad = run_copy(tmp_path / "bad", "silent_gate.patch", {"@CELL@": "lucor_buf_1"}, SILENT, (env, cells))
    print(bad.stderr[-600:])
    assert bad.returncode != 0 and "lucor_buf_1: the on-grid gate judged nothing" in bad.stderr, bad.stderr[-2000:]
    assert "written" not in bad.stdout
    good = run_copy(tmp_path / "good", "silent_gate.patch", {"@CELL@": "no_such_cell"}, SILENT, (env, cells))
    assert good.returncode == 0, good.stderr[-2000:]
    assert good.stdout.split() == ["written", "lucor_inv_1", "lucor_buf_1"]


UNJUDGED = """
import pandas as pd
import lucor.gates.variation as V
from lucor.gates.run import Gated, gate_variation, write_library

# the harness, not the product: the fresh Monte Carlo stubbed by a frame in
# which every group asked for passes (no simulation: the plumbing is tested)
def passing(env, todo, sample, executor, cache=None):
    return pd.DataFrame([dict(cell=d.cell.name, arc=g, group=g, quantity=q, slew=0.1, load=0.01, ratio=1.0,
                              f_low=0.8, f_high=1.25, within_f=True) for d, k, g in todo for q in d.lvf[k]])
V.run_variation = passing
env, data, verdict, candidate = payload
gate_variation(env, data, Gated(verdict), None)
(path,), merged = write_library(env, data, verdict, Path('cells'), Path('m.lib'), candidate=candidate)
text = path.read_text()
print('ocv_sigma', sum(1 for l in text.splitlines() if l.lstrip().startswith('ocv_sigma_') and '{' in l))
print(merged.read_text().split('library (')[0])
"""


def test_an_unjudged_variation_group_is_not_written(gated, tmp_path):
    """NAND2 x1 with variation tables on both its arcs (synthetic values: the
    plumbing, not the sigma, is under test) and the gate never judging one
    of them: that group's ocv_* tables are not written and the header names
    it as not judged; the other's are.  Control: both written."""
    from lucor.characterise.lvf import LVF_PLAN, QUANTITIES, LvfTable
    from lucor.gates import verdict as G
    env, data, g, *_ = gated
    name = "lucor_nand2_1"
    d0 = data[name]
    n = len(env.corner.transition_grid) * len(d0.loads)
    tabs = {ar.arc: {q: LvfTable(q, tuple(np.full(n, 1e-3)), tuple(np.zeros(n)), tuple(np.zeros(n)), LVF_PLAN)
                     for q in QUANTITIES} for ar in d0.arcs}
    d = replace(d0, lvf=tabs)
    assert len(d.arcs) == 2
    skipped = d.arcs[0].arc.label
    v = G.Verdict(env.corner.name, (name,), [i for i in g.verdict.items if i.cell == name])
    payload = ({name: d}, v, g.candidate.parent / "cells")
    bad = run_copy(tmp_path / "bad", "unjudged_group.patch", {"@GROUP@": skipped}, UNJUDGED, (env, *payload))
    assert bad.returncode == 0, bad.stderr[-2000:]
    print(bad.stdout)
    assert "ocv_sigma 4" in bad.stdout, bad.stdout
    assert f"No ocv_* groups on {name}: {skipped} (not judged: no item)" in bad.stdout
    good = run_copy(tmp_path / "good", "unjudged_group.patch", {"@GROUP@": "no such group"}, UNJUDGED,
                    (env, *payload))
    assert good.returncode == 0, good.stderr[-2000:]
    assert "ocv_sigma 8" in good.stdout and "No ocv_* groups" not in good.stdout
