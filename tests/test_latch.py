"""lucor_dlxtp_1, the positive-level D latch: its Liberty (latch group, the
transparent D->Q and the enable's GATE->Q arcs, setup_falling/hold_falling,
min_pulse_width high, leakage per state) read by OpenSTA and mapped by
Yosys's dfflibmap; the written setup and hold shown against direct
transients of the independent reference family (lucor/reference/pulse.py:
own template and waveforms, CHECK settings, Python measurement) and the
leakage per state against its independent operating points
(lucor/reference/op.py), at tt and -- a sample -- at ss and ff.  The
off-grid check of its two arcs runs with every cell's (tests/test_library.py),
its min_pulse_width with the flip-flops' (tests/test_pulse_width.py)."""
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import numpy as np
import pytest

from lucor.spec import scope
from tests._summary import record
from tests._tools import cell_lib, cell_pins, opensta_read, timing_groups, yosys_map

LATCH = "lucor_dlxtp_1"
LEAK_TOL = 0.05         # the leakage checks' bound (lucor/correlate/blockleak.py LEAK_TOL)
OTHER_CORNERS = ("ss_100C_1v60", "ff_n40C_1v95")
# Stated here on their own, not read from the writer's CONSTRAINT_MAP: setup
# rise_constraint = a rising D stored; hold rise_constraint = a rising D
# leaving after the edge corrupts a stored 0.
SETUP_OF = {1: "rise_constraint", 0: "fall_constraint"}
HOLD_OF = {1: "fall_constraint", 0: "rise_constraint"}


def _lib(characterised):
    return cell_lib(characterised, LATCH)


def test_liberty_groups(characterised):
    """The latch group and every timing group as characterised."""
    _, data, _, _ = characterised
    d = data[LATCH]
    cell, pins = cell_pins(_lib(characterised))
    (lt,) = cell.get_groups("latch")
    assert [str(a).strip('"') for a in lt.args] == ["IQ", "IQN"]
    assert {k: str(lt[k]).strip('"') for k in ("enable", "data_in")} == {"enable": "GATE", "data_in": "D"}
    assert not cell.get_groups("ff")
    assert str(pins["GATE"]["clock"]) == "true" and str(pins["Q"]["function"]).strip('"') == "IQ"
    (edge,) = timing_groups(pins["Q"], "rising_edge")
    assert str(edge["related_pin"]).strip('"') == "GATE" and str(edge["timing_sense"]) == "non_unate"
    (dq,) = timing_groups(pins["Q"], "combinational")
    assert str(dq["related_pin"]).strip('"') == "D" and str(dq["timing_sense"]) == "positive_unate"
    (arc,) = d.arcs
    for t, src in ((edge, d.flipflop.clkq), (dq, arc)):
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            got = t.get_groups(kind)[0].get_array("values")
            assert got.shape == (7, 7) and np.allclose(got.ravel(), getattr(src, kind), rtol=1e-5), kind
    slews = d.flipflop.constraint_slews
    for ttype, attr, of in (("setup_falling", "t_setup", SETUP_OF), ("hold_falling", "t_hold", HOLD_OF)):
        (t,) = timing_groups(pins["D"], ttype)
        assert str(t["related_pin"]).strip('"') == "GATE"
        for new, kind in of.items():
            got = t.get_groups(kind)[0].get_array("values")
            want = [[getattr(d.flipflop.setup_hold[(new, c, s)], attr) for s in slews] for c in slews]
            assert np.allclose(got, want, rtol=1e-5), (ttype, kind)
    assert {str(t["timing_type"]) for t in pins["D"].get_groups("timing")} == {"setup_falling", "hold_falling"}
    (mpw,) = timing_groups(pins["GATE"], "min_pulse_width")
    assert mpw.get_groups("rise_constraint") and not mpw.get_groups("fall_constraint")
    for pin in ("D", "GATE"):
        assert 0.5e-3 < float(pins[pin]["capacitance"]) < 20e-3, (pin, pins[pin]["capacitance"])


def test_d_capacitance_range_by_enable(characterised):
    """D loads its driver through the transparent gate (the D->Q arc's
    charge) and only the gate's diffusion while opaque: the range carries
    both, min analysis takes the opaque one's delay load (the charge up to
    the delay threshold)."""
    _, data, _, _ = characterised
    d = data[LATCH]
    caps = d.pin_cap
    assert caps["D@GATE=0"][0] < 0.3 * caps["D"][0], caps
    text = _lib(characterised).read_text()
    for i, kind in ((1, "rise_capacitance_range"), (2, "fall_capacitance_range")):
        want = [d.delay_load["D"][i - 1], max(caps["D"][i], caps["D@GATE=0"][i])]
        assert want[0] < 0.3 * want[1]
        got = [float(x) for x in text.split(kind + " (")[1].split(")")[0].split(",")]
        assert got == pytest.approx(want, rel=1e-5), kind
    print(f"D: transparent {1e3 * caps['D'][0]:.3f} fF, opaque {1e3 * caps['D@GATE=0'][0]:.3f} fF, "
          f"delay load low end {1e3 * d.delay_load['D'][0]:.3f} fF")


def test_reads_clean_and_dfflibmap_maps_the_latch(characterised, tmp_path):
    """OpenSTA reads the cell's file and the merged library silently; Yosys
    (0.69) infers $_DLATCH_P_ from tests/cases/dlatch.v and dfflibmap maps
    it onto lucor_dlxtp_1 with the merged library, the flip-flop still onto
    lucor_dfxtp_1."""
    _, _, _, merged = characterised
    for lib in (_lib(characterised), merged):
        rc, printed = opensta_read(lib, tmp_path)
        assert rc == 0 and printed == "", printed
    for design, top, want in (("dlatch.v", "dlatch_top", [LATCH]), ("dff.v", "dff_top", ["lucor_dfxtp_1"])):
        rc, log, types = yosys_map(design, top, f"dfflibmap -liberty {merged}", tmp_path / f"{top}.json")
        assert rc == 0, log
        assert types == want, (design, types)


def _leakage_errors(env, leak, executor) -> list:
    """Each characterised state against the reference operating point of
    the same state: relative errors (and Q held at its level)."""
    from lucor.reference.op import leakage_deck, states
    from lucor.sim.runner import run_decks
    deck = leakage_deck(env.corner, env.models, LATCH, env.check)
    (res,) = run_decks([deck], executor)
    ref_states = states(LATCH)
    assert [s.state for s in leak] == ref_states
    vdd, unit = env.corner.voltage, env.corner.units.leakage_w
    errs = []
    for s, p, q in zip(leak, res["power_w"], res["q"]):
        assert abs(q / vdd - s.state["IQ"]) < 0.1, (s.when, q)
        errs.append((s.power * unit - p) / p)
    return errs


def test_leakage_per_state_against_reference(characterised, executor):
    """6 states (D, GATE, Q; Q = D while GATE is high), each written as its
    own leakage_power and within LEAK_TOL of the reference operating point."""
    env, data, _, _ = characterised
    leak = data[LATCH].leakage
    cell, _ = cell_pins(_lib(characterised))
    written = {str(g["when"]).strip('"'): float(g["value"]) for g in cell.get_groups("leakage_power")}
    assert len(leak) == 6 and set(written) == {s.when for s in leak}
    for s in leak:
        assert written[s.when] == pytest.approx(s.power, rel=1e-5), s.when
    errs = _leakage_errors(env, leak, executor)
    record(f"{LATCH} leakage per state vs reference op", errs, "5%")
    assert max(abs(e) for e in errs) <= LEAK_TOL, errs


@pytest.mark.parametrize("corner_name", OTHER_CORNERS)
def test_leakage_per_state_at_other_corners(executor, corner_name):
    from lucor.cells.table import CELLS
    from lucor.characterise.flow import make_env
    from lucor.characterise.sequential import leakage
    from lucor.kit import read_corner
    env = make_env(read_corner(corner_name))
    errs = _leakage_errors(env, leakage(env, executor, None, CELLS[LATCH]), executor)
    record(f"{corner_name} {LATCH} leakage per state vs reference op", errs, "5%")
    assert max(abs(e) for e in errs) <= LEAK_TOL, errs


def _latch_figures(items) -> tuple:
    """([(data edge, T_D-Q's slow-down at setup + resolution)], [(data edge,
    Q's excursion at hold + resolution, of VDD)]) of constraint.latch_items'
    items (named "<cell> <data> enable ...")."""
    su = [(i.item.split()[1], i.error) for i in items
          if i.item.endswith("setup: T_D-Q within 1 % at setup + resolution")]
    ho = [(i.item.split()[1], i.error) for i in items if i.item.endswith("hold: Q within 0.1 VDD at hold + resolution")]
    assert len(su) == len(ho) == len(items) // 4
    return su, ho


def test_setup_hold_against_direct_transient(characterised, executor):
    """CI's sample of the written tables (`make latch`: all 18 points,
    reports/latch.md): both data edges at equal enable and data transitions
    (0.01, 0.122, 1.5 ns; constraint.latch_sample) -- the setup and hold
    criteria hold at the written value + its resolution and fail at the
    written value - (resolution + 2 LATCH_XTOL_PS), in the reference
    family's direct transients (constraint.latch_items: latch.py's
    check_decks and assess); a miss only as a left-out row."""
    from lucor.gates.constraint import LATCH_SETUP_HOLD, constraint_items, latch_sample
    from tests.test_pulse_width import judge_constraint_items
    env, data, _, _ = characterised
    d = data[LATCH]
    assert len(d.flipflop.setup_hold) == 18
    assert len(latch_sample(d.flipflop.setup_hold)) == 6
    items = constraint_items(env, {LATCH: d}, executor, kinds=(LATCH_SETUP_HOLD,))
    assert len(items) == 4 * 6
    for i in items:
        print(f"{i.item}: {i.measured}")
    su, ho = _latch_figures(items)
    record(f"{LATCH} setup: T_D-Q slow-down at setup+resolution (6 of 18)", [max(v, 0.0) for _, v in su],
           "1% (one-sided)")
    record(f"{LATCH} hold: Q excursion at hold+resolution (of VDD, 6 of 18)", [v for _, v in ho], "0.1 VDD")
    sh = d.flipflop.setup_hold.values()
    print(f"setup {min(r.t_setup for r in sh) * 1e3:.1f} .. {max(r.t_setup for r in sh) * 1e3:.1f} ps, "
          f"hold {min(r.t_hold for r in sh) * 1e3:.1f} .. {max(r.t_hold for r in sh) * 1e3:.1f} ps")
    judge_constraint_items(env.corner.name, items)


@pytest.mark.parametrize("corner_name", scope().constraint_corners)
def test_setup_hold_and_pulse_width_at_other_corners(executor, corner_name):
    """CI's corner sample (the full tables: `make corners`): at the scope's
    constraint corners (lucor/spec.py: CI ss; make check-all ss and ff),
    the enable and data at the constraint grid's centre transition, Q loaded
    with the tt centre load, both data edges: setup and hold searched and
    shown against the direct transient as at tt, and the enable's
    min_pulse_width searched and shown the same way (lucor/gates/constraint.py's
    latch_items and pulse_items, judged as the gate judges them)."""
    from lucor.cells.table import CELLS
    from lucor.characterise.flow import constraint_slews, make_env
    from lucor.characterise.sequential import min_pulse_width, setup_hold
    from lucor.gates.constraint import latch_items, pulse_items
    from lucor.kit import read_corner
    from tests.test_pulse_width import judge_constraint_items, pulse_physics
    env = make_env(read_corner(corner_name))
    mid = constraint_slews(env.corner)[1]
    cell = CELLS[LATCH]
    with ThreadPoolExecutor(4) as th:
        shs = list(th.map(lambda new: setup_hold(env, new, mid, mid, 0.01494, executor, None, cell), (1, 0)))
        pws = list(th.map(lambda new: min_pulse_width(env, "clk high", new, mid, 0.01494, executor, None, cell),
                          (1, 0)))
    d = SimpleNamespace(cell=cell, flipflop=SimpleNamespace(
        setup_hold={(1 if r.data == "rise" else 0, mid, mid): r for r in shs}, constraint_slews=(mid,),
        pulse_widths={("clk high", mid): tuple(pws)}))
    items = latch_items(env, d, executor)
    su, ho = _latch_figures(items)
    for (data, v), (_, m) in zip(su, ho):
        record(f"{corner_name} {LATCH} setup: T_D-Q slow-down ({data})", [max(v, 0.0)], "1% (one-sided)")
        record(f"{corner_name} {LATCH} hold: Q excursion (of VDD, {data})", [m], "0.1 VDD")
    pitems = pulse_items(env, d, executor)
    slow = pulse_physics(env, pitems, {LATCH: d})
    record(f"{corner_name} {LATCH} min_pulse_width: GATE->Q slow-down at W+resolution",
           [max(v, 0.0) for v in slow], "1% (one-sided)")
    for i in items + pitems:
        print(f"{i.item}: {i.measured}")
    judge_constraint_items(corner_name, items + pitems)
    print(f"{corner_name}: " + ", ".join(f"{r.data} setup {r.t_setup * 1e3:.1f} hold {r.t_hold * 1e3:.1f} ps"
                                         for r in shs)
          + "; min_pulse_width " + ", ".join(f"{r.written * 1e3:.1f}" for r in pws) + " ps")
