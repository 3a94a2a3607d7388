"""What a library holds is what passed its gates (lucor/gates/verdict.py,
lucor/gates/run.py): the session's verdict at tt, the merged
header naming every cell left out, the list's left-out rows held strictly,
and planted tables -- a deliberate test bug, tests/planted/scale_one_table.patch,
applied to a copy of lucor/ -- just past and just inside the off-grid bound
on either side."""
import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from lucor.gates import verdict as G
from tests import _unmet
from tests._unmet import assert_gate_listed
from tests._tools import run_copy

ROOT = Path(__file__).resolve().parent.parent
PLANT = ROOT / "tests" / "planted" / "scale_one_table.patch"
# The planted cell and the cells beside it (each passes every gate at tt:
# the session's verdict, test_planted_cells_pass_unplanted)
PLANT_CELL, BESIDE = "lucor_inv_1", ("lucor_buf_1", "lucor_nand2_1")
PLANT_TABLES = ("cell_rise", "fall_transition")
# How far past (or inside) the bound the planted table's worst point lands:
# a relative step of the whole table (OpenSTA prints 6 digits of ns: 1 fs)
STEP = 1e-3


# --- the session's verdict ---------------------------------------------------

def test_session_library_holds_what_passed(gated):
    """Every cell of the session's sample went through the gates; the
    library holds exactly the written ones, its header names each cell left
    out, and every gate's misses are the list's left-out rows."""
    env, data, g, paths, merged = gated
    v = g.verdict
    assert set(v.checked) == set(data)
    assert {p.stem for p in paths} == set(v.written())
    assert not v.corner_left_out(), v.corner_left_out()
    text = merged.read_text()
    for cell in data:
        assert (f"cell ({cell})" in text) == (cell in v.written()), cell
    for cell, ms in v.left_out().items():
        assert f"Left out: {cell}:" in text, cell
    for gate in (G.OFF_GRID, G.ON_GRID, G.CONSTRAINT, G.KIT_TABLES, G.TIE):
        items = v.of(gate)
        if items:
            assert_gate_listed(gate, env.corner.name, items, cells=data)
    print("\n".join(v.header_lines()))


def test_planted_cells_pass_unplanted(gated):
    _, data, g, _, _ = gated
    for c in (PLANT_CELL,) + BESIDE:
        assert c in data and c in g.verdict.written(), c


# --- planted tables ---------------------------------------------------------

def _scale(df: pd.DataFrame, side: str, past: bool) -> float:
    """The factor on the whole table that puts its worst off-grid point
    STEP past (or inside) the bound on `side` ("slow": STA above SPICE;
    "fast": below).  STA's value is linear in the table's (bilinear lookup
    at a fixed point, slew and load)."""
    from lucor.characterise.fit import bound
    sta, sp = df.sta.to_numpy(float), df.spice.to_numpy(float)
    b = bound(sp)
    if side == "slow":
        k = float(np.min((sp + b) / sta))
        return k * (1 + STEP if past else 1 - STEP)
    k = float(np.max((sp - b) / sta))
    return k * (1 - STEP if past else 1 + STEP)


def _run_planted(tmp: Path, env, data: dict, arc: str, table: str, scale: float, executor_jobs: int) -> G.Verdict:
    """The gates on `data` (off-grid and the on-grid point (4, 0)) in a
    subprocess importing a copy of lucor/ with the planted patch applied."""
    script = (
        "from lucor.gates.run import run_gates\n"
        "from lucor.sim.pool import DeckPool\n"
        "env, data = payload\n"
        f"with DeckPool({executor_jobs}) as ex:\n"
        f"    g = run_gates(env, data, ex, Path({str(tmp / 'gates')!r}), ongrid=((4,), (0,)), kit=(),\n"
        "                  lvf=False, constraints=False)\n"
        f"g.verdict.to_json(Path({str(tmp / 'gates.json')!r}))\n")
    r = run_copy(tmp, PLANT.name, {"@CELL@": PLANT_CELL, "@ARC@": arc, "@TABLE@": table, "@SCALE@": repr(scale)},
                 script, (env, data))
    assert r.returncode == 0, f"the planted gate run failed:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}"
    return G.Verdict.from_json(tmp / "gates.json")


CASES = [(t, side, past) for t in PLANT_TABLES for side in ("fast", "slow") for past in (True, False)]


@pytest.fixture(scope="module")
def planted(gated, tmp_path_factory):
    """Each case's verdict: (table, side, past) -> (scale, worst error
    unplanted, Verdict)."""
    env, data, g, _, _ = gated
    og = g.frames[G.OFF_GRID]
    cells = {c: data[c] for c in (PLANT_CELL,) + BESIDE}
    arc = next(a for a in data[PLANT_CELL].arcs).arc.label
    jobs = max(1, int(os.environ.get("LUCOR_JOBS") or 2) // 2)

    def one(case):
        table, side, past = case
        df = og[(og.arc == arc) & (og.table == table)]
        assert len(df) >= 10, (arc, table)
        k = _scale(df, side, past)
        tmp = tmp_path_factory.mktemp(f"plant_{table}_{side}_{'past' if past else 'inside'}")
        return case, (k, arc, _run_planted(tmp, env, cells, arc, table, k, jobs))

    with ThreadPoolExecutor(2) as th:
        return dict(th.map(one, CASES))


@pytest.mark.parametrize("table,side,past", CASES)
def test_planted_table_just_past_or_inside_the_bound(planted, table, side, past):
    """Just past the 5 % bound (fast: STA under SPICE; slow: over): that
    cell alone is left out, the others are written, and the list demands
    the row (the run fails without it).  Just inside: the cell is written."""
    k, arc, v = planted[(table, side, past)]
    item = f"{arc} {table}"
    mine = [i for i in v.of(G.OFF_GRID) if i.item == item]
    assert len(mine) == 1, item
    err = mine[0].error
    print(f"{item} x{k:.6f} ({side}, {'past' if past else 'inside'}): worst {100 * err:+.3f} % -> "
          f"{'left out' if PLANT_CELL in v.left_out() else 'written'}")
    assert (err > 0) == (side == "slow"), err
    if past:
        assert set(v.left_out()) == {PLANT_CELL}, v.left_out()
        assert [i.item for i in v.left_out()[PLANT_CELL]] == [item]
        assert set(v.written()) == set(BESIDE)
        with pytest.raises(AssertionError, match="not a left-out row"):
            assert_gate_listed(G.OFF_GRID, v.corner, v.of(G.OFF_GRID))
    else:
        assert not v.left_out(), v.left_out()
        assert set(v.written()) == {PLANT_CELL, *BESIDE}
        assert_gate_listed(G.OFF_GRID, v.corner, v.of(G.OFF_GRID))


# --- the list held strictly (pure) -------------------------------------------

def _item(cell, ok, err=0.06, gate=G.OFF_GRID, item=None, group=""):
    return G.GateItem(gate, cell, item or f"{cell} A->Y cell_fall", ok, f"{100 * err:+.2f} %", err,
                      "5 %", group)


def _list(tmp_path, monkeypatch, rows):
    text = "".join("[[row]]\n" + "".join(f"{k} = {json.dumps(v)}\n" for k, v in r.items()) + "\n" for r in rows)
    path = tmp_path / "unmet.toml"
    path.write_text(text)
    monkeypatch.setattr(_unmet, "UNMET", path)
    return path


def _row(cell, item=None, gate=G.OFF_GRID, corner="tt_025C_1v80"):
    return dict(check=f"left out: {gate}", corner=corner, cell=cell, item=item or f"{cell} A->Y cell_fall",
                measured="-7 %", bound="5 %", reason="planted")


def test_a_listed_cell_that_passes_fails_the_run(tmp_path, monkeypatch):
    path = _list(tmp_path, monkeypatch, [_row("lucor_nor2_1")])
    items = [_item("lucor_nor2_1", True), _item("lucor_inv_1", True)]
    with pytest.raises(AssertionError, match="now within its bound"):
        assert_gate_listed(G.OFF_GRID, "tt_025C_1v80", items)
    v = G.Verdict("tt_025C_1v80", ("lucor_nor2_1", "lucor_inv_1"), items)
    new, stale = G.against_list(v, G.listed_left_out(path, "tt_025C_1v80"))
    assert not new and stale == [(G.OFF_GRID, "lucor_nor2_1 A->Y cell_fall")]


def test_a_miss_without_its_row_fails_the_run(tmp_path, monkeypatch):
    path = _list(tmp_path, monkeypatch, [])
    items = [_item("lucor_nor2_1", False), _item("lucor_inv_1", True)]
    with pytest.raises(AssertionError, match="not a left-out row"):
        assert_gate_listed(G.OFF_GRID, "tt_025C_1v80", items)
    v = G.Verdict("tt_025C_1v80", ("lucor_nor2_1", "lucor_inv_1"), items)
    assert G.against_list(v, G.listed_left_out(path, "tt_025C_1v80")) == \
        ([(G.OFF_GRID, "lucor_nor2_1 A->Y cell_fall")], [])


def test_a_row_of_another_cell_or_corner_does_not_list_a_miss(tmp_path, monkeypatch):
    _list(tmp_path, monkeypatch, [_row("lucor_nor2_1", item="lucor_nor2_1 A->Y cell_fall", corner="ss_100C_1v60")])
    with pytest.raises(AssertionError, match="not a left-out row"):
        assert_gate_listed(G.OFF_GRID, "tt_025C_1v80", [_item("lucor_nor2_1", False)])
    _list(tmp_path, monkeypatch, [dict(_row("lucor_nor2_2"), item="lucor_nor2_1 A->Y cell_fall")])
    with pytest.raises(AssertionError, match="naming another cell"):
        assert_gate_listed(G.OFF_GRID, "tt_025C_1v80", [_item("lucor_nor2_1", False)])


def test_a_left_out_row_without_a_cell_is_an_error(tmp_path, monkeypatch):
    r = _row("lucor_nor2_1")
    r.pop("cell")
    path = _list(tmp_path, monkeypatch, [r])
    with pytest.raises(G.GateError, match="no cell"):
        assert_gate_listed(G.OFF_GRID, "tt_025C_1v80", [_item("lucor_nor2_1", False)])
    with pytest.raises(G.GateError, match="no cell"):
        G.listed_left_out(path, "tt_025C_1v80")
    path.write_text("[[row]\n")
    with pytest.raises(G.GateError, match="cannot read"):
        G.listed_left_out(path, "tt_025C_1v80")


def test_no_item_judged_is_a_failure():
    with pytest.raises(AssertionError, match="no item judged"):
        assert_gate_listed(G.OFF_GRID, "tt_025C_1v80", [])


# --- the verdict (pure) ------------------------------------------------------

def test_verdict_leaves_out_per_cell_and_drops_only_variation():
    tt = "tt_025C_1v80"
    v = G.Verdict(tt, ("lucor_nor2_1", "lucor_inv_1", "lucor_nand2_1"))
    v.add([_item("lucor_nor2_1", False), _item("lucor_nor2_1", True, item="lucor_nor2_1 B->Y cell_rise"),
           _item("lucor_inv_1", True),
           _item("lucor_nand2_1", False, gate=G.LVF, item="lucor_nand2_1 B->Y cell_rise sigma", group="g1"),
           _item("lucor_nor2_1", False, gate=G.LVF, item="lucor_nor2_1 A->Y cell_rise sigma", group="g2")])
    assert set(v.left_out()) == {"lucor_nor2_1"}
    assert v.written() == ("lucor_inv_1", "lucor_nand2_1")
    v.groups = {"lucor_nand2_1": ["g1", "g3"], "lucor_inv_1": ["g4"], "lucor_nor2_1": ["g2"]}
    v.add([_item("lucor_nand2_1", True, gate=G.LVF, item="lucor_nand2_1 A->Y cell_rise sigma", group="g3")])
    v.unjudged = {"lucor_inv_1": {"g4": "outside this run's variation sample"}}
    # a left-out cell's groups: nothing to drop; a missed group and an unjudged one are dropped
    assert v.lvf_dropped() == {"lucor_nand2_1": {"g1": "sigma outside the fresh Monte Carlo's band"},
                               "lucor_inv_1": {"g4": "not judged: outside this run's variation sample"}}
    assert v.lvf_kept("lucor_nand2_1") == {"g3"} and v.lvf_kept("lucor_inv_1") == set()
    assert not v.corner_left_out()
    lines = v.header_lines()
    assert any(x.startswith("Left out: lucor_nor2_1:") for x in lines)
    assert any(x.startswith("No ocv_* groups on lucor_nand2_1: g1") for x in lines)
    with pytest.raises(G.GateError, match="not checked"):
        v.add([_item("lucor_buf_1", True)])
    with pytest.raises(G.GateError, match="unknown gate"):
        _item("lucor_inv_1", True, gate="eyeballed")
    with pytest.raises(G.GateError, match="not a pass or a miss"):
        G.GateItem(G.OFF_GRID, "lucor_inv_1", "x", np.bool_(True), "", 0.0, "")


def test_a_design_cell_left_out_leaves_the_corner_out():
    v = G.Verdict("ff_n40C_1v95", ("lucor_inv_1", "lucor_buf_1"), [_item("lucor_inv_1", False), _item("lucor_buf_1", True)])
    assert v.corner_left_out() == ["lucor_inv_1"]
    assert v.header_lines()[0].endswith("the corner is left out whole (lucor_inv_1), nothing written.")
    v2 = G.Verdict("ff_n40C_1v95", ("lucor_inv_2", "lucor_buf_1"), [_item("lucor_inv_2", False), _item("lucor_buf_1", True)])
    assert v2.corner_left_out() == []


def test_verdict_round_trips_and_a_garbled_one_fails(tmp_path):
    v = G.Verdict("tt_025C_1v80", ("lucor_inv_1",), [_item("lucor_inv_1", False)])
    v.expect(G.OFF_GRID, "lucor_inv_1", "1")
    v.groups, v.unjudged = {"lucor_inv_1": ["lucor_inv_1 A->Y"]}, {"lucor_inv_1": {"lucor_inv_1 A->Y": "why"}}
    v.not_judged, v.listed, v.files = {G.LVF: "--no-lvf"}, {"list": "l", "ok": True}, {"lucor_inv_1": "ab"}
    back = G.Verdict.from_json(v.to_json(tmp_path / "g.json"))
    assert back == v
    (tmp_path / "bad.json").write_text('{"corner": "tt_025C_1v80", "checked": ["x"], "items": [{"gate": 1}]}')
    with pytest.raises(G.GateError):
        G.Verdict.from_json(tmp_path / "bad.json")
    (tmp_path / "bad2.json").write_text("{")
    with pytest.raises(G.GateError):
        G.Verdict.from_json(tmp_path / "bad2.json")


def test_worst_point_is_the_largest_error_either_order():
    """The item's figure is its worst point, whichever order the points come."""
    from lucor.gates.run import offgrid_items, ongrid_items

    class Env:
        t = 1e-9
    rows = [dict(cell="c", arc="c A->Y", table="cell_rise", sample="seeded", slew=0.1, load=0.002, sta=1.0,
                 spice=1.0, err=e, ok=abs(e) <= 0.05, diff_ps=1e3 * e, bound_ps=50.0) for e in (0.01, -0.07, 0.03)]
    for order in (rows, rows[::-1]):
        (it,) = offgrid_items(Env, pd.DataFrame(order))
        assert it.error == -0.07 and not it.ok and "outside: 1 of 3 seeded" in it.measured
        (it,) = ongrid_items(Env, pd.DataFrame(order))
        assert it.error == -0.07 and not it.ok
    ok = [dict(r, err=e, ok=True) for r, e in zip(rows, (0.01, 0.02, -0.03))]
    for order in (ok, ok[::-1]):
        (it,) = offgrid_items(Env, pd.DataFrame(order))
        assert it.ok and it.error == -0.03


def test_lvf_item_judges_the_band_and_reports_the_furthest_ratio():
    from lucor.gates.run import lvf_items
    rows = [dict(cell="c", arc="c A->Y", group="c A->Y", quantity="cell_rise", slew=0.1, load=0.002, ratio=r,
                 f_low=0.8, f_high=1.25, within_f=0.8 <= r <= 1.25) for r in (0.9, 1.3, 0.7)]
    for order in (rows, rows[::-1]):
        (it,) = lvf_items(pd.DataFrame(order))
        assert not it.ok and it.error == pytest.approx(0.7 - 1) and it.group == "c A->Y"
    inside = [dict(r, ratio=x, within_f=True) for r, x in zip(rows, (0.9, 1.2, 0.85))]
    (it,) = lvf_items(pd.DataFrame(inside))
    assert it.ok and it.error == pytest.approx(1.2 - 1)


# --- a cell passes only what judged it (pure) ---------------------------------

def _expecting(*cells):
    v = G.Verdict("tt_025C_1v80", cells)
    for c in cells:
        v.expect(G.OFF_GRID, c, "2")
        v.expect(G.ON_GRID, c)
    return v


def test_a_gate_with_no_item_for_one_cell_is_an_error_naming_both():
    """Each cell's gates must each have judged it: the on-grid gate silent on
    one cell (every other item present and passing) is an error naming that
    cell and gate, never a pass; so is an off-grid run that judged one arc of
    the two the library writes."""
    v = _expecting("lucor_inv_1", "lucor_buf_1")
    full = [_item(c, True, item=f"{c} {arc} {tab}") for c in ("lucor_inv_1", "lucor_buf_1")
            for arc in ("A->X", "A->Y") for tab in ("cell_rise", "cell_fall")]
    v.add(full + [_item("lucor_inv_1", True, gate=G.ON_GRID, item="lucor_inv_1 A->Y cell_rise on-grid")])
    assert v.unmet_expectations() == [("lucor_buf_1", G.ON_GRID, "no item")]
    with pytest.raises(G.GateError, match="lucor_buf_1: the on-grid gate judged nothing"):
        v.check_complete()
    v.add([_item("lucor_buf_1", True, gate=G.ON_GRID, item="lucor_buf_1 A->X cell_rise on-grid")])
    v.check_complete()
    w = _expecting("lucor_inv_1")
    w.add([_item("lucor_inv_1", True, item=f"lucor_inv_1 A->Y {tab}") for tab in ("cell_rise", "cell_fall")]
          + [_item("lucor_inv_1", True, gate=G.ON_GRID, item="lucor_inv_1 A->Y cell_rise on-grid")])
    with pytest.raises(G.GateError, match="1 arcs judged of the 2"):
        w.check_complete()
    with pytest.raises(G.GateError, match="not checked"):
        w.expect(G.TIE, "lucor_tiehi_1")


def test_header_names_only_the_gates_that_judged_each_cell():
    v = G.Verdict("tt_025C_1v80", ("lucor_inv_1", "lucor_tiehi_1"))
    v.add([_item("lucor_inv_1", True), _item("lucor_inv_1", True, gate=G.ON_GRID, item="x on-grid"),
           _item("lucor_tiehi_1", True, gate=G.TIE, item="lucor_tiehi_1 HI level at DC")])
    lines = v.header_lines()
    assert "lucor_inv_1 judged by: off-grid (1), on-grid (1)." in lines
    assert f"lucor_tiehi_1 judged by: {G.TIE} (1)." in lines


def test_a_run_without_variation_leaves_the_lists_variation_rows_alone(tmp_path, monkeypatch):
    """--no-lvf: the verdict records the variation gate as not run; the
    list's variation rows are then neither stale nor new (the run judged no
    variation), while its nominal rows are held as ever; the header says the
    library carries no ocv_* groups."""
    path = _list(tmp_path, monkeypatch, [_row("lucor_nor2_1", item="lucor_nor2_1 A->Y fall_transition sigma",
                                              gate=G.LVF), _row("lucor_inv_1")])
    v = G.Verdict("tt_025C_1v80", ("lucor_nor2_1", "lucor_inv_1"), [_item("lucor_nor2_1", True),
                                                                     _item("lucor_inv_1", True)])
    rows = G.listed_left_out(path, "tt_025C_1v80")
    new, stale = G.against_list(v, rows)
    assert (G.LVF, "lucor_nor2_1 A->Y fall_transition sigma") in stale       # judged nothing, yet not said so
    v.not_judged[G.LVF] = "--no-lvf: no variation characterised"
    assert G.against_list(v, rows) == ([], [(G.OFF_GRID, "lucor_inv_1 A->Y cell_fall")])
    assert G.unjudged_rows(v, rows) == [(G.LVF, "lucor_nor2_1 A->Y fall_transition sigma")]
    assert any("No ocv_* groups in this library: variation not judged (--no-lvf" in x for x in v.header_lines())


def test_a_left_out_cell_drops_its_variation_check_by_name(tmp_path):
    """The variation gate on a corner where the nominal gates left one cell
    out: that cell's groups are not judged, the verdict names it and why,
    and the list's variation rows of it are neither new nor stale; the
    written cell's group is judged (run_variation stubbed: no simulation)."""
    from types import SimpleNamespace
    from lucor.gates import run as R
    from lucor.characterise.lvf import LVF_PLAN, LvfTable

    def cell(name, label):
        tab = {q: LvfTable(q, (1.0,), (0.0,), (0.0,), LVF_PLAN) for q in ("cell_rise", "cell_fall")}
        return SimpleNamespace(cell=SimpleNamespace(name=name), lvf={label: tab})
    data = {"lucor_nor2_1": cell("lucor_nor2_1", "clkq"), "lucor_inv_1": cell("lucor_inv_1", "clear")}
    v = G.Verdict("tt_025C_1v80", tuple(data), [_item("lucor_nor2_1", False), _item("lucor_inv_1", True)])
    seen = []

    def fake(env, todo, sample, executor):
        seen.extend((d.cell.name, g) for d, k, g in todo)
        return pd.DataFrame([dict(cell=d.cell.name, arc=f"{d.cell.name} {g}", group=g, quantity=q, slew=0.1,
                                  load=0.01, ratio=1.0, f_low=0.8, f_high=1.25, within_f=True)
                             for d, k, g in todo for q in d.lvf[k]])
    import lucor.gates.variation as V
    orig = V.run_variation
    V.run_variation = fake
    try:
        R.gate_variation(None, data, R.Gated(v), None)
    finally:
        V.run_variation = orig
    assert seen == [("lucor_inv_1", "clear")]
    assert v.unjudged == {"lucor_nor2_1": {"clkq": f"the cell is left out by {G.OFF_GRID}"}}
    assert v.lvf_kept("lucor_inv_1") == {"clear"}
    assert any("its variation not judged: the cell is left out by off-grid" in x for x in v.header_lines())
    rows = {(G.LVF, "lucor_nor2_1 clkq cell_rise sigma"): _row("lucor_nor2_1", gate=G.LVF)}
    assert G.against_list(v, rows) == ([(G.OFF_GRID, "lucor_nor2_1 A->Y cell_fall")], [])
    with pytest.raises(G.GateError, match="already run"):
        R.gate_variation(None, data, R.Gated(v), None)


# --- one write, checked (pure) ------------------------------------------------

OCV_BLOCK = ('        ocv_sigma_cell_rise (del_1_7_7) {\n          sigma_type : early_and_late;\n'
             '          values ("0.001, 0.002");\n        }\n')


def _written_and_candidate(tmp_path, final_edit=None, ocv=0):
    """The candidate cell file (a committed INV x1 case) and a written one:
    another commit's provenance line, `ocv` ocv_sigma_* groups added to its
    timing group, then `final_edit` (old, new) applied."""
    from types import SimpleNamespace
    from lucor.characterise.lvf import LvfTable
    src = (ROOT / "tests" / "cases" / "merge" / "inv_1_tt.lib").read_text()
    cand = "/* Lucor commit aaaaaaaaaaaa; kit x */\n" + src
    final = "/* Lucor commit bbbbbbbbbbbb; kit x */\n" + src.replace(
        "        timing_type : combinational;\n", "        timing_type : combinational;\n" + OCV_BLOCK * ocv, 1)
    if final_edit:
        assert final_edit[0] in final
        final = final.replace(final_edit[0], final_edit[1], 1)
    (tmp_path / "cand").mkdir()
    (tmp_path / "out").mkdir()
    (tmp_path / "cand" / "lucor_inv_1.lib").write_text(cand)
    path = tmp_path / "out" / "lucor_inv_1.lib"
    path.write_text(final)
    from lucor.characterise.common import Arc
    arc = Arc("lucor_inv_1", "A", "Y", ())
    label = arc.label
    lvf = {arc: {"cell_rise": LvfTable("cell_rise", (1.0,), (0.0,), (0.0,))}}
    data = {"lucor_inv_1": SimpleNamespace(lvf=lvf)}
    v = G.Verdict("tt_025C_1v80", ("lucor_inv_1",), [_item("lucor_inv_1", True)])
    return path, tmp_path / "cand", data, v, label


def test_written_cell_is_the_gated_candidate_apart_from_provenance(tmp_path):
    from lucor.gates.run import check_written
    path, cand, data, v, label = _written_and_candidate(tmp_path)
    files = check_written([path], cand, data, v)
    assert list(files) == ["lucor_inv_1"] and len(files["lucor_inv_1"]) == 64


@pytest.mark.parametrize("edit", [("0.0", "0.1"), ('related_pin : "A"', 'related_pin : "B"')])
def test_a_written_cell_that_differs_from_its_candidate_fails(tmp_path, edit):
    from lucor.gates.run import check_written
    path, cand, data, v, _ = _written_and_candidate(tmp_path, edit)
    with pytest.raises(G.GateError, match="differs from the candidate"):
        check_written([path], cand, data, v)


@pytest.mark.parametrize("judged", [True, False])
def test_ocv_tables_written_only_where_the_variation_gate_passed(tmp_path, judged):
    """One ocv_sigma_* table in the written file: right where its group was
    judged and passed, an error where no variation item judged it."""
    from lucor.gates.run import check_written
    path, cand, data, v, label = _written_and_candidate(tmp_path, ocv=1)
    if judged:
        v.add([_item("lucor_inv_1", True, gate=G.LVF, item=f"{label} cell_rise sigma", group=label)])
        check_written([path], cand, data, v)
    else:
        with pytest.raises(G.GateError, match="1 ocv_sigma_. tables written, the verdict passed 0"):
            check_written([path], cand, data, v)
    path.write_text(path.read_text().replace(OCV_BLOCK, OCV_BLOCK * 2))
    with pytest.raises(G.GateError, match="ocv_sigma_. tables written"):
        check_written([path], cand, data, v)
