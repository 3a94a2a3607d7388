"""Bad input gives a clear error, never a default value or a half file."""
import json

import pytest

from lucor.cells.table import CELLS, Cell, Pin
from lucor.characterise.combinational import arc_deck
from lucor.characterise.common import CharacterisationError, combinational_arcs
from lucor.characterise.leakage import reduce_states, states_deck
from lucor.kit import KitError, read_corner
from lucor.sim import runner
from lucor.sim.runner import Deck, SimulationError, run_decks


@pytest.fixture()
def env(tmp_path):
    from lucor.characterise.flow import make_env
    return make_env(cache=tmp_path)


def test_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(KitError, match="not found"):
        read_corner()


def test_missing_ngspice(monkeypatch, tmp_path, env):
    deck = arc_deck(env, combinational_arcs(CELLS["lucor_inv_1"])[0], [(0.05, 0.002)], tag="no-ngspice")
    runner.ngspice_version.cache_clear()
    monkeypatch.setenv("PATH", str(tmp_path))
    try:
        with pytest.raises(SimulationError, match="ngspice is not on PATH"):
            run_decks([deck], cache=tmp_path)
    finally:
        monkeypatch.undo()
        runner.ngspice_version.cache_clear()


def test_deck_that_does_not_converge(tmp_path, env):
    text = (f"* singular\n.include {env.models}\nV1 a 0 1\nV2 a 0 2\nR1 a 0 1k\n"
            ".control\nop\necho \"LUCOR x $&v(a)\"\n.endc\n.end\n")
    with pytest.raises(SimulationError) as e:
        run_decks([Deck("lucor_test singular deck", text, expect=(("x", 1),))], cache=tmp_path)
    assert "lucor_test singular deck" in str(e.value)
    assert not list(tmp_path.glob("results/**/*.json")), "a failed deck left a cache entry"


def test_failed_measurement_names_cell_arc_and_point(tmp_path, env):
    arc = combinational_arcs(CELLS["lucor_nor2_1"])[0]
    deck = arc_deck(env, arc, [(0.05, 0.002), (0.1, 0.004)], tag="bad-meas")
    # an output threshold the output never crosses at the second point
    bad = deck.text.replace("d1_p1 trig v(in) val=0.9 cross=1 targ v(out) val=0.9",
                            "d1_p1 trig v(in) val=0.9 cross=1 targ v(out) val=5")
    assert bad != deck.text
    with pytest.raises(SimulationError) as e:
        run_decks([Deck(deck.name, bad, deck.expect, labels=deck.labels)], cache=tmp_path)
    msg = str(e.value)
    assert "lucor_nor2_1 A->Y" in msg and "p1" in msg and "load 0.004" in msg


def test_corrupt_cache_entry_is_resimulated(tmp_path, env):
    arc = combinational_arcs(CELLS["lucor_inv_1"])[0]
    deck = arc_deck(env, arc, [(0.05, 0.002)], tag="cache")
    first = run_decks([deck], cache=tmp_path)[0]
    entry = next((tmp_path / "results").rglob("*.json"))
    payload = json.loads(entry.read_text())
    payload["values"]["p0"][2] = 0.0          # tampered value, checksum now wrong
    entry.write_text(json.dumps(payload))
    again = run_decks([deck], cache=tmp_path)[0]
    assert not again.cached and again.values == first.values
    entry.write_text("{ truncated")
    third = run_decks([deck], cache=tmp_path)[0]
    assert not third.cached and third.values == first.values
    assert run_decks([deck], cache=tmp_path)[0].cached


def test_wrong_function_is_caught_by_the_dc_truth_table(tmp_path, env):
    nand = CELLS["lucor_nand2_1"]
    liar = Cell(nand.name, nand.template, (Pin("A", "input"), Pin("B", "input"),
                                           Pin("Y", "output", "!(A|B)")), nand.sizes)
    res = run_decks([states_deck(env, liar)], cache=tmp_path)[0]
    with pytest.raises(CharacterisationError, match="function"):
        reduce_states(env, liar, res)


def test_no_half_written_liberty_on_failure(tmp_path, monkeypatch):
    from lucor.characterise import flow
    from lucor.liberty.cells import write_cell_libraries
    out = tmp_path / "cells"

    def boom(*a, **k):
        raise SimulationError("lucor_inv_1 A->Y", "planted failure")
    monkeypatch.setattr(flow, "max_loads", boom)
    with pytest.raises(SimulationError):
        data = flow.characterise(flow.make_env(cache=tmp_path), [CELLS["lucor_inv_1"]])
        write_cell_libraries(None, data, out)
    assert not out.exists()


def test_arc_deck_fields_land_where_reduce_reads_them(tmp_path, env):
    """The echo order of tran_point.sp against combinational.FIELDS, by
    physics: the charge into the input on its rising edge comes back on its
    falling edge; an inverter's output rises on the second (falling-input)
    run, which draws the load's charge from the supply; the levels are the
    rails the function gives.  (A quoted `set` once shifted q2/e1.)"""
    from lucor.characterise.combinational import FIELDS
    arc = combinational_arcs(CELLS["lucor_inv_1"])[0]
    load_pf = 0.005
    (res,) = run_decks([arc_deck(env, arc, [(0.122, load_pf)], tag="fields")], cache=tmp_path)
    v = dict(zip(FIELDS, res["p0"]))
    vdd = env.corner.voltage
    assert v["y0"] == pytest.approx(vdd, abs=0.05) and abs(v["y1"]) < 0.05      # input rises, Y falls
    assert abs(v["y2"]) < 0.05 and v["y3"] == pytest.approx(vdd, abs=0.05)      # input falls, Y rises
    assert v["q1"] < 0 < v["q2"] and v["q2"] == pytest.approx(-v["q1"], rel=0.05)
    c_load = load_pf * env.c
    assert -v["e2"] > c_load * vdd and -v["e2"] < 3 * c_load * vdd             # supply charges the load
    assert abs(v["e1"]) < 0.5 * c_load * vdd
    assert 0 < v["d1"] < 1e-9 and 0 < v["d2"] < 1e-9
