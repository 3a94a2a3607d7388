"""The tie cells' gate (lucor/gates/tie.py, gate "tie cell level and
leakage"): both tie cells of the session's tt sample judged against the
reference family's tie-cell decks (lucor/reference/tie.py) -- the output's
level at DC, its restoring transition at the max_capacitance written, the
written leakage; each item's verdict just past and just inside its bound on
both sides (pure); the measuring code on made-up waveforms (pure); and a
planted level -- a deliberate test bug, tests/planted/tie_level.patch,
applied to a copy of lucor/ -- just past and just inside the 10 % bound."""
import json
import math
import os
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lucor.characterise.leakage import LEAK_FLOOR_W
from lucor.gates import tie as T
from lucor.gates import verdict as G
from tests._summary import record
from tests._tools import cell_lib, cell_pins, run_copy

ROOT = Path(__file__).resolve().parent.parent
PLANT = ROOT / "tests" / "planted" / "tie_level.patch"
TIES = {"lucor_tiehi_1": ("HI", 1), "lucor_tielo_1": ("LO", 0)}
# How far past (or inside) a bound the pure cases and the planted level
# land: a step of the bound's own measure (VDD; the relative error)
STEP = 1e-3
VDD = 1.8


def _names(cell: str) -> list:
    out, _ = TIES[cell]
    return [T.level_name(cell, out), T.restore_name(cell, out), T.leakage_name(cell, "")]


def _ties(gated) -> tuple:
    env, data, g, _, _ = gated
    from lucor.characterise.tie import is_tie
    ties = {n: d for n, d in data.items() if is_tie(d.cell)}
    assert set(ties) == set(TIES), sorted(ties)
    return env, ties, g


# --- the session's tie cells -------------------------------------------------

def test_tie_cells_pass_their_gate(gated, characterised, executor):
    """Both tie cells at tt: level, restoring transition at the written
    max_capacitance, written leakage -- six items, every one inside its
    bound; the same items whichever order the cells come in, and the
    session's verdict (run_gates) holds them."""
    from lucor.liberty.cells import max_capacitance
    env, ties, g = _ties(gated)
    items = T.tie_items(env, ties, executor)
    assert [i.item for i in items] == [n for c in ties for n in _names(c)]
    for i in items:
        print(f"{i.item}: {i.measured} (bound {i.bound}) -> {'pass' if i.ok else 'MISS'}")
    assert all(i.gate == G.TIE for i in items)
    assert all(i.ok for i in items), [i for i in items if not i.ok]
    again = T.tie_items(env, dict(reversed(list(ties.items()))), executor)
    assert sorted(again, key=lambda i: i.item) == sorted(items, key=lambda i: i.item)
    assert sorted(g.verdict.of(G.TIE), key=lambda i: i.item) == sorted(items, key=lambda i: i.item)
    by_name = {i.item: i for i in items}
    for cell, (out, _) in TIES.items():
        # what the gate loads and compares is what the cell's file holds
        lib, pins = cell_pins(cell_lib(characterised, cell))
        d = ties[cell]
        written_c = float(pins[out]["max_capacitance"])
        assert written_c == pytest.approx(max_capacitance(env, d, out), rel=1e-9)
        assert f"at {written_c * env.c / 1e-15:.4g} fF" in by_name[T.restore_name(cell, out)].measured
        (lk,) = lib.get_groups("leakage_power")
        assert float(lk["value"]) == pytest.approx(d.leakage[0].power, rel=1e-5)
        assert f"written {float(lk['value']) * env.corner.units.leakage_w:.6g} W" in \
            by_name[T.leakage_name(cell, "")].measured
    for kind, k in (("level at DC", 0), ("restoring transition vs default_max_transition", 1)):
        record(f"tt tie cells {kind}", [items[3 * c + k].error for c in range(len(ties))],
               "10% VDD" if k == 0 else "5%")


# --- each item's verdict at its bounds (pure) -------------------------------

SIDES = [(cell, side, past) for cell in TIES for side in (+1, -1) for past in (True, False)]


@pytest.mark.parametrize("cell,side,past", SIDES)
def test_level_just_past_and_inside(cell, side, past):
    """The level STEP of VDD past (or inside) 10 % of VDD above (+1) or
    below (-1) the constant."""
    out, const = TIES[cell]
    dev = side * (T.LEVEL_TOL + (STEP if past else -STEP))
    it = T.level_item(cell, out, const, const * VDD + dev * VDD, VDD)
    assert it.item == T.level_name(cell, out) and it.gate == G.TIE and it.bound == "10 % of VDD"
    assert it.ok is (not past), it
    assert it.error == pytest.approx(dev) and (it.error > 0) == (side > 0)


@pytest.mark.parametrize("cell,side,past", SIDES)
@pytest.mark.parametrize("max_tr", [1.5, 0.015])
def test_restoring_time_just_past_and_inside(cell, side, past, max_tr):
    """The restoring time slow (+1) or fast (-1), STEP past (or inside) the
    off-grid bound of default_max_transition: 5 % at 1.5 ns, the 1 ps floor
    at 15 ps (Liberty time units: ns)."""
    out, const = TIES[cell]
    b = max(0.05 * max_tr, 1e-3 if max_tr < 20e-3 else 0.0)
    t = max_tr + side * b * (1 + (STEP if past else -STEP))
    it = T.restore_item(cell, out, const, t, True, const * VDD, max_tr, VDD, 180.4, 1e-9)
    assert it.item == T.restore_name(cell, out) and it.gate == G.TIE
    assert it.ok is (not past), it
    assert (it.error > 0) == (side > 0) and it.error == pytest.approx((t - max_tr) / max_tr)


@pytest.mark.parametrize("cell,past", [(c, p) for c in TIES for p in (True, False)])
def test_restoring_end_level_just_past_and_inside(cell, past):
    """The time on default_max_transition, the output ending STEP past (or
    inside) 10 % of VDD from its constant; and a waveform that never
    crossed both thresholds misses whatever its lower bound."""
    out, const = TIES[cell]
    towards = 1 - 2 * const           # towards the opposite rail
    end = const * VDD + towards * (T.LEVEL_TOL + (STEP if past else -STEP)) * VDD
    it = T.restore_item(cell, out, const, 1.5, True, end, 1.5, VDD, 180.4, 1e-9)
    assert it.ok is (not past) and it.error == 0.0
    assert f"{100 * towards * (T.LEVEL_TOL + (STEP if past else -STEP)):+.3f} % of VDD" in it.measured
    it = T.restore_item(cell, out, const, 1.5, False, const * VDD, 1.5, VDD, 180.4, 1e-9)
    assert not it.ok and "not restored by the stop" in it.measured


@pytest.mark.parametrize("side,past", [(s, p) for s in (+1, -1) for p in (True, False)])
def test_leakage_just_past_and_inside(side, past):
    """A resolved state written over (+1) or under (-1) the reference by
    STEP past (or inside) 5 %; a state written at the floor: the reference
    STEP of the floor under it (or past it), on either sign."""
    ref = 3.7e-14
    err = side * (0.05 + (STEP if past else -STEP))
    it = T.leakage_item("lucor_tiehi_1", "", ref * (1 + err), True, ref)
    assert it.item == "lucor_tiehi_1 leakage when -" and it.gate == G.TIE
    assert it.ok is (not past), it
    assert it.error == pytest.approx(err) and (it.error > 0) == (side > 0)
    r = side * (1 + (STEP if past else -STEP)) * LEAK_FLOOR_W
    it = T.leakage_item("lucor_tielo_1", "", LEAK_FLOOR_W, False, r)
    assert it.ok is (not past), it
    assert it.error == pytest.approx(r / LEAK_FLOOR_W)


def test_leakage_at_the_floor_must_be_written_at_the_floor():
    """An unresolved state written at anything but the floor misses, however
    small the reference; a resolved one against a reference under the floor
    is a relative error like any other (a miss here)."""
    assert not T.leakage_item("c", "", 2 * LEAK_FLOOR_W, False, 0.0).ok
    assert T.leakage_item("c", "", LEAK_FLOOR_W * (1 + 1e-7), False, 0.0).ok      # the writer's digits
    it = T.leakage_item("c", "", LEAK_FLOOR_W, True, 3e-17)
    assert not it.ok and it.error == pytest.approx(LEAK_FLOOR_W / 3e-17 - 1)


def test_a_tie_cell_without_one_leakage_state_is_an_error():
    from lucor.cells.table import CELLS
    from lucor.characterise.flow import CellData

    class Env:
        pass
    d = CellData(CELLS["lucor_tiehi_1"], (0.1,), 0.1)
    with pytest.raises(G.GateError, match="lucor_tiehi_1: a tie cell has one leakage state, characterised 0"):
        T.tie_items(Env, {"lucor_tiehi_1": d}, None)
    assert T.tie_items(Env, {}, None) == []


# --- the reference decks and their measuring code (pure) --------------------

def _rc(t, tau, const, vdd=VDD):
    """An RC restore from the opposite rail towards `const`."""
    x = 1 - np.exp(-t / tau)
    return vdd * (x if const else 1 - x)


@pytest.mark.parametrize("const", [1, 0])
def test_restore_timing_on_an_rc_edge(const):
    """20-80 of an RC edge is tau ln 4, in either direction; the end level
    and start are the waveform's; a derate divides."""
    from lucor.reference.tie import restore_timing
    t = np.linspace(0, 8e-9, 80001)
    tau = 1e-9
    r = restore_timing(t, _rc(t, tau, const), VDD, const, 0.2, 0.8, 1.0, 0.1)
    assert r["restored"] == 1.0 and r["restore"] == pytest.approx(tau * math.log(4), rel=1e-5)
    assert r["out_start"] == pytest.approx(VDD * (1 - const)) and abs(r["out_end"] - VDD * const) < 1e-3
    r2 = restore_timing(t, _rc(t, tau, const), VDD, const, 0.2, 0.8, 0.5, 0.1)
    assert r2["restore"] == pytest.approx(2 * r["restore"])


def test_restore_timing_not_restored_and_wrong_start():
    from lucor.reference.measure import CrossingError
    from lucor.reference.tie import restore_timing
    t = np.linspace(0, 1e-9, 1001)
    v = _rc(t, 1e-9, 1)                      # reaches 0.63 VDD: past 20 %, not 80 %
    r = restore_timing(t, v, VDD, 1, 0.2, 0.8, 1.0, 0.1)
    t20 = -1e-9 * math.log(0.8)
    assert r["restored"] == 0.0 and r["restore"] == pytest.approx(1e-9 - t20, rel=1e-3)
    with pytest.raises(CrossingError, match="initial condition did not hold"):
        restore_timing(t, v + 0.5, VDD, 1, 0.2, 0.8, 1.0, 0.1)


def test_decks_render_the_family_settings():
    """The reference tie decks: the CHECK settings, the family's step cap,
    the output started at the opposite rail, nothing of characterisation's
    tie template; a cell that is not a tie cell is refused."""
    from lucor.kit import read_corner
    from lucor.reference.deck import STEP_S, ReferenceDeckError
    from lucor.reference.tie import level_deck, restore_deck, restore_stop
    from lucor.sim.numerics import CHECK
    env = SimpleNamespace(corner=read_corner(), models="/models.inc")
    c = env.corner
    for cell, (out, const) in TIES.items():
        op = level_deck(c, env.models, cell)
        tr = restore_deck(c, env.models, cell, 0.1804)
        for dk in (op, tr):
            assert CHECK.options() in dk.text and "<%" not in dk.text and ".meas" not in dk.text
            assert "alter" not in dk.text and "Lucor tie-cell deck" not in dk.text
            assert dk.name.startswith(f"ref {cell} {out}")
        assert "\nop\n" in op.text and ".ic" not in op.text
        assert f".ic v(i0_{out.lower()})={VDD * (1 - const):.12g}" in tr.text
        assert f"tran {STEP_S:.12g} {restore_stop(c):.12g} 0 {STEP_S:.12g}" in tr.text
        assert "Ci0_load i0_" in tr.text and "1.804e-13" in tr.text
    assert restore_stop(c) == pytest.approx(5.5e-9)
    with pytest.raises(ReferenceDeckError, match="not a tie cell"):
        level_deck(c, env.models, "lucor_inv_1")
    with pytest.raises(ReferenceDeckError, match="must be positive"):
        restore_deck(c, env.models, "lucor_tiehi_1", 0.0)


def test_a_failed_deck_names_itself(tmp_path):
    """A deck whose values were not written raises MeasureError naming the
    deck (never a default)."""
    from lucor.kit import read_corner
    from lucor.reference.measure import MeasureError
    from lucor.reference.tie import level_deck, measure_level_deck, measure_restore_deck, restore_deck
    env = SimpleNamespace(corner=read_corner(), models="/models.inc")
    for dk, hook in ((level_deck(env.corner, env.models, "lucor_tielo_1"), measure_level_deck),
                     (restore_deck(env.corner, env.models, "lucor_tielo_1", 0.3205), measure_restore_deck)):
        work = tmp_path / hook.__name__
        work.mkdir()
        (work / "deck.sp").write_text(dk.text)
        with pytest.raises(MeasureError, match=dk.name.replace("(", r"\(").replace(")", r"\)")):
            hook(work, "")


# --- a planted level (a deliberate test bug in a copy of lucor/) ------------

def _run_planted(tmp: Path, env, ties: dict, cell: str, shift: float, jobs: int) -> list:
    """tie_items on `ties` in a subprocess importing a copy of lucor/ with
    the planted patch applied (`cell`'s level shifted by `shift` V)."""
    script = (
        "import json\n"
        "from dataclasses import asdict\n"
        "from lucor.gates.tie import tie_items\n"
        "from lucor.sim.pool import DeckPool\n"
        "env, ties = payload\n"
        f"with DeckPool({jobs}) as ex:\n"
        "    items = tie_items(env, ties, ex)\n"
        f"Path({str(tmp / 'items.json')!r}).write_text(json.dumps([asdict(i) for i in items]))\n")
    r = run_copy(tmp, PLANT.name, {"@CELL@": cell, "@SHIFT@": repr(shift)}, script, (env, ties))
    assert r.returncode == 0, f"the planted gate run failed:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}"
    return [G.GateItem(**i) for i in json.loads((tmp / "items.json").read_text())]


PLANT_CASES = [(cell, past) for cell in TIES for past in (True, False)]


@pytest.fixture(scope="module")
def planted(gated, executor, tmp_path_factory):
    """(cell, past) -> (shift V, level error unplanted, items): the cell's
    level moved towards the opposite rail to STEP of VDD past (or inside)
    the 10 % bound."""
    env, ties, _ = _ties(gated)
    vdd = env.corner.voltage
    base = {i.item: i for i in T.tie_items(env, ties, executor)}
    jobs = max(1, int(os.environ.get("LUCOR_JOBS") or 2) // 2)
    out = {}
    for cell, past in PLANT_CASES:
        o, const = TIES[cell]
        level = base[T.level_name(cell, o)].error * vdd + const * vdd
        target = const * vdd + (1 - 2 * const) * (T.LEVEL_TOL + (STEP if past else -STEP)) * vdd
        tmp = tmp_path_factory.mktemp(f"tie_{cell}_{'past' if past else 'inside'}")
        out[(cell, past)] = (target - level, base, _run_planted(tmp, env, ties, cell, target - level, jobs))
    return out


@pytest.mark.parametrize("cell,past", PLANT_CASES)
def test_planted_level_just_past_or_inside_the_bound(planted, cell, past):
    """Past: that cell's level item alone misses (the cell would be left
    out); its other items and the other tie cell's pass unchanged.  Inside:
    every item passes."""
    shift, base, items = planted[(cell, past)]
    out, const = TIES[cell]
    mine = {i.item: i for i in items}
    assert set(mine) == set(base)
    it = mine[T.level_name(cell, out)]
    print(f"{cell} level shifted {shift:+.6f} V ({'past' if past else 'inside'}): {it.measured} -> "
          f"{'miss' if not it.ok else 'pass'}")
    assert it.ok is (not past)
    assert abs(it.error) == pytest.approx(T.LEVEL_TOL + (STEP if past else -STEP), abs=1e-9)
    assert (it.error > 0) == (const == 0)
    for name, i in mine.items():
        if name != it.item:
            assert i == base[name], name
    v = G.Verdict("tt_025C_1v80", tuple(TIES), items)
    assert set(v.left_out()) == ({cell} if past else set())
    if past:
        assert [i.item for i in v.left_out()[cell]] == [it.item]
