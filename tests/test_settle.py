"""Settle windows: the characterisation's table decks scaled to each point's
load (lucor/characterise/combinational.py load_share) and the reference
family's first pass (lucor/reference/deck.py run_refdecks).  Pure tests of
the rules and of the retry, and ngspice runs showing that neither moves a
delay or transition by a digit."""
from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pytest

import lucor.characterise.combinational as comb
from lucor.characterise.common import CharacterisationError
from lucor.reference import deck as D
from lucor.reference import measure as M
from lucor.sim.runner import Deck, Result, SimulationError


# ------------------------------------------------------------- the settings

def test_settings_are_pinned():
    assert comb.SETTLE_TRANSITIONS == 4
    assert comb.SETTLE_GAIN == 2.0
    assert comb.SETTLE_FLOOR == 1 / 4
    assert comb.SETTLED_TOL == 0.01
    assert D.SETTLE_S == 4e-9 and D.SETTLE_FRACTION == 0.10
    assert D.SETTLE_MIN_S == 0.5e-9
    assert D.SETTLE_PER_F == pytest.approx(4e-9 / 180e-15)


# ------------------------------------------------------------- characterisation

def test_load_share_scales_clamps_and_defaults_to_the_full_window():
    assert comb.load_share(0.05, None) == 1.0
    assert comb.load_share(0.2, 0.2) == 1.0                 # the deck's largest load: the whole window
    assert comb.load_share(0.4, 0.2) == 1.0                 # capped at the whole window
    assert comb.load_share(0.03, 0.2) == pytest.approx(0.3)    # SETTLE_GAIN x 0.15
    assert comb.load_share(0.001, 0.2) == comb.SETTLE_FLOOR   # floored
    # just either side of the floor's corner (load = FLOOR / GAIN x c_ref)
    corner = comb.SETTLE_FLOOR / comb.SETTLE_GAIN * 0.2
    assert comb.load_share(corner * 1.01, 0.2) > comb.SETTLE_FLOOR
    assert comb.load_share(corner * 0.99, 0.2) == comb.SETTLE_FLOOR
    for bad in ((0.0, 0.2), (0.1, 0.0), (-0.1, 0.2)):
        with pytest.raises(CharacterisationError, match="positive"):
            comb.load_share(*bad)


def test_largest_load_is_the_greatest_in_either_order():
    pts = [(0.01, 0.002), (1.5, 0.18), (0.1, 0.05)]
    assert comb.largest_load(pts) == 0.18
    assert comb.largest_load(pts[::-1]) == 0.18
    assert comb.largest_load([(0.01, 0.05), (0.01, 0.002)]) == 0.05
    assert comb.largest_load([(0.01, 0.002), (0.01, 0.05)]) == 0.05


def test_settle_time_is_the_ramp_and_a_share_of_four_max_transitions():
    env = SimpleNamespace(corner=SimpleNamespace(max_transition=1.5), t=1e-9)
    assert comb.settle_time(env, 0.2e-9) == pytest.approx(0.2e-9 + 6e-9)
    assert comb.settle_time(env, 0.2e-9, 0.25) == pytest.approx(0.2e-9 + 1.5e-9)


@pytest.mark.parametrize("target", [0, 1])
def test_check_settled_fails_just_past_its_tolerance_each_rail(target):
    tol = comb.SETTLED_TOL
    inside = target + (-1 if target else 1) * tol * 0.99
    outside = target + (-1 if target else 1) * tol * 1.01
    comb.check_settled("p", 0.5, inside, target)
    with pytest.raises(CharacterisationError, match="not settled"):
        comb.check_settled("p", 0.5, outside, target)
    comb.check_settled("p", 1.0, outside, target)       # a full window is never checked here
    with pytest.raises(CharacterisationError, match="not settled"):
        comb.check_settled("p", 0.5, 1 - target, target)     # the wrong rail


def test_check_windows_checks_only_the_shortened_points():
    pts = [(0.01, 0.001), (0.01, 0.2)]          # the smallest load shortened, the largest whole
    seen = []

    def ends(i):
        seen.append(i)
        return [("y1", 0.5, 1)]                 # half-way: never settled
    with pytest.raises(CharacterisationError, match=r"deck point 0 \(slew 0.01, load 0.001\) y1"):
        comb.check_windows("deck", pts, 0.2, ends)
    assert seen == [0]
    comb.check_windows("deck", pts[1:], 0.2, ends)              # the whole window: not read at all
    comb.check_windows("deck", pts, None, ends)                 # no scaling: nothing checked
    assert seen == [0]


# ------------------------------------------------------------- reference first pass

def test_first_settle_grows_with_the_largest_load_within_its_limits():
    assert D.first_settle([1e-15]) == D.SETTLE_MIN_S
    assert D.first_settle([1e-15, 45e-15]) == pytest.approx(1e-9)
    assert D.first_settle([45e-15, 1e-15]) == pytest.approx(1e-9)
    assert D.first_settle([180e-15]) == pytest.approx(D.SETTLE_S)
    assert D.first_settle([500e-15]) == D.SETTLE_S


def _rd(n: int, first: bool) -> D.RefDeck:
    full = Deck(name="full", text="full", expect=tuple((k, n) for k in
                                                       ("delay", "transition", "out_start", "out_end", "out_rise")))
    deck = Deck(name="first", text="first", expect=(("unsettled", 1),)) if first else full
    return D.RefDeck(deck, 0.1, (), (), full if first else None)


def _values(n: int, unsettled=None) -> dict:
    v = {k: [1.0] * n for k in ("delay", "transition", "out_start", "out_end", "out_rise")}
    return v if unsettled is None else {**v, "unsettled": [unsettled]}


def test_run_refdecks_keeps_a_settled_first_pass_and_reruns_the_rest(monkeypatch):
    runs = []

    def fake_run(decks, executor=None, cache=None):
        runs.append([d.name for d in decks])
        return [Result(d.name, _values(2, {"first": 0.0, "second": 1.0}.get(d.text))) if d.text != "full"
                else Result(d.name, {**_values(2), "delay": [9.0, 9.0]}) for d in decks]

    monkeypatch.setattr(D, "run_decks", fake_run)
    a, b, c = _rd(2, True), _rd(2, True), _rd(2, False)
    b = D.RefDeck(Deck(name="second", text="second", expect=(("unsettled", 1),)), 0.1, (), (), b.full)
    out = D.run_refdecks([a, b, c])
    assert runs == [["first", "second", "full"], ["full"]]          # only b ran again
    assert out[0]["delay"] == [1.0, 1.0] and out[1]["delay"] == [9.0, 9.0] and out[2]["delay"] == [9.0, 9.0]


@pytest.mark.parametrize("flag, values, match", [
    (None, True, "'unsettled' is None"),            # no flag at all
    (0.5, True, "not \\[0.0\\] or \\[1.0\\]"),      # garbled flag
    (0.0, False, "first pass settled but measurement delay"),   # settled, values missing
])
def test_run_refdecks_rejects_a_garbled_first_pass(monkeypatch, flag, values, match):
    def fake_run(decks, executor=None, cache=None):
        v = _values(2) if values else {}
        return [Result(d.name, v if flag is None else {**v, "unsettled": [flag]}) for d in decks]

    monkeypatch.setattr(D, "run_decks", fake_run)
    with pytest.raises(SimulationError, match=match):
        D.run_refdecks([_rd(2, True)])


def _meta(first: bool) -> dict:
    trip = dict(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5, slew_low_rise=0.2,
                slew_high_rise=0.8, slew_low_fall=0.2, slew_high_fall=0.8, slew_derate=1.0)
    return {"deck": "d", "vdd": 1.8, "time_s": 1e-9, "settle_fraction": 0.1, "trip": trip,
            **({"first_pass": True} if first else {}),
            "instances": [{"name": "i0", "in": "v(i0_in)", "out": "v(i0_out)", "label": "x"}]}


@pytest.mark.parametrize("end", [1.8 * 0.85, 1.8 * 0.95])
def test_first_pass_measure_flags_an_unsettled_output_and_a_full_deck_raises(end):
    t = np.linspace(0, 2e-9, 201)
    vin = np.interp(t, [0.1e-9, 0.2e-9], [0, 1.8])
    vout = np.interp(t, [0.15e-9, 1.9e-9], [0, end])         # ends 15 % or 5 % of VDD short of its rail
    data = np.column_stack([t, vin, vout])
    names = ["time", "v(i0_in)", "v(i0_out)"]
    got = M.measure_waveforms(_meta(True), names, data)
    if end < 1.8 * 0.9:
        assert got == {"unsettled": [1.0]}
        with pytest.raises(M.MeasureError, match="not settled"):
            M.measure_waveforms(_meta(False), names, data)
    else:
        full = M.measure_waveforms(_meta(False), names, data)
        assert got == {**full, "unsettled": [0.0]}


# ------------------------------------------------------------- ngspice: no timing digit moves

@pytest.fixture(scope="module")
def characterised_env():
    """tt's simulation environment (no characterisation run)."""
    from lucor.characterise.flow import make_env
    return make_env()


@pytest.mark.slow
def test_scaled_windows_move_no_delay_or_transition(characterised_env, executor, tmp_path):
    """lucor_inv_1 at 0.01 ns (the ramp rule's finest step, so the longest
    quiet stretch) at a small and the largest load: the scaled windows and
    the full ones give every delay and transition to the last printed
    digit, and the energies within the cut stretch's tail."""
    from lucor.characterise.common import combinational_arcs
    from lucor.cells.table import CELLS
    env = characterised_env
    arc = combinational_arcs(CELLS["lucor_inv_1"])[0]
    pts = [(0.01, 0.0015), (0.01, 0.18)]
    (scaled,) = comb.run_arc_decks(env, [(arc, pts, "settle test")], executor, tmp_path)
    (full,) = comb.run_arc_decks(env, [(arc, pts, "settle test")], executor, tmp_path, scaled=False)
    f = comb.FIELDS
    for p in ("p0", "p1"):
        for k in ("d1", "s1", "d2", "s2"):
            assert scaled[p][f.index(k)] == full[p][f.index(k)], (p, k)
    # the largest load keeps the whole window: every field equal
    assert scaled["p1"] == full["p1"]
    assert scaled["p0"][f.index("e1")] != full["p0"][f.index("e1")]     # the small load's window was cut


@pytest.mark.slow
def test_reference_first_pass_equals_the_full_run(characterised_env, executor, tmp_path, monkeypatch):
    """A reference deck whose first pass settles gives the full deck's
    numbers to the last digit; one made too short runs again in full."""
    env = characterised_env
    pts = [(0.01, 0.002), (0.1, 0.002)]
    rds = D.arc_decks(env.corner, env.models, "lucor_nand2_1", "A", "Y", {"B": 1}, pts, env.check)
    assert all(rd.full is not None for rd in rds)
    first = D.frame(rds, D.run_refdecks(rds, executor, tmp_path), pts, env.corner.voltage)
    full = D.frame(rds, D.run_decks([rd.full for rd in rds], executor, tmp_path), pts, env.corner.voltage)
    assert first.equals(full)
    # a first pass that cannot settle: 2 ps after the ramp, 50 fF on an x1 output
    monkeypatch.setattr(D, "SETTLE_MIN_S", 2e-12)
    monkeypatch.setattr(D, "SETTLE_PER_F", 1e-6)
    big = [(0.01, 0.05)]
    short = D.arc_decks(env.corner, env.models, "lucor_nand2_1", "A", "Y", {"B": 1}, big, env.check)
    res = D.run_decks([rd.deck for rd in short], executor, tmp_path)
    assert [r["unsettled"] for r in res] == [[1.0]]
    again = D.frame(short, D.run_refdecks(short, executor, tmp_path), big, env.corner.voltage)
    whole = D.frame(short, D.run_decks([rd.full for rd in short], executor, tmp_path), big, env.corner.voltage)
    assert again.equals(whole)
