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

import numpy as np
import pytest
from liberty.parser import parse_liberty

from tests._summary import record
from tests._tools import opensta_read, yosys_map

LATCH = "lucor_dlxtp_1"
DEGRADE = 0.01          # setup: T_D-Q within 1 % of the transparent D->Q
Q_MOVED = 0.1           # hold: Q moves less than 10 % of VDD when D leaves
LEAK_TOL = 0.05         # the leakage checks' bound (lucor/correlate/blockleak.py LEAK_TOL)
OTHER_CORNERS = ("ss_100C_1v60", "ff_n40C_1v95")
# Stated here on their own, not read from the writer's CONSTRAINT_MAP: setup
# rise_constraint = a rising D stored; hold rise_constraint = a rising D
# leaving after the edge corrupts a stored 0.
SETUP_OF = {1: "rise_constraint", 0: "fall_constraint"}
HOLD_OF = {1: "fall_constraint", 0: "rise_constraint"}


def _lib(characterised):
    _, _, paths, _ = characterised
    return next(p for p in paths if p.name == f"{LATCH}.lib")


def _pins(path):
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    return cell, {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}


def _timing(pin, ttype):
    return [t for t in pin.get_groups("timing") if str(t["timing_type"]) == ttype]


def test_liberty_groups(characterised):
    """The latch group and every timing group as characterised."""
    _, data, _, _ = characterised
    d = data[LATCH]
    cell, pins = _pins(_lib(characterised))
    (lt,) = cell.get_groups("latch")
    assert [str(a).strip('"') for a in lt.args] == ["IQ", "IQN"]
    assert {k: str(lt[k]).strip('"') for k in ("enable", "data_in")} == {"enable": "GATE", "data_in": "D"}
    assert not cell.get_groups("ff")
    assert str(pins["GATE"]["clock"]) == "true" and str(pins["Q"]["function"]).strip('"') == "IQ"
    (edge,) = _timing(pins["Q"], "rising_edge")
    assert str(edge["related_pin"]).strip('"') == "GATE" and str(edge["timing_sense"]) == "non_unate"
    (dq,) = _timing(pins["Q"], "combinational")
    assert str(dq["related_pin"]).strip('"') == "D" and str(dq["timing_sense"]) == "positive_unate"
    (arc,) = d.arcs
    for t, src in ((edge, d.flipflop.clkq), (dq, arc)):
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            got = t.get_groups(kind)[0].get_array("values")
            assert got.shape == (7, 7) and np.allclose(got.ravel(), getattr(src, kind), rtol=1e-5), kind
    slews = d.flipflop.constraint_slews
    for ttype, attr, of in (("setup_falling", "t_setup", SETUP_OF), ("hold_falling", "t_hold", HOLD_OF)):
        (t,) = _timing(pins["D"], ttype)
        assert str(t["related_pin"]).strip('"') == "GATE"
        for new, kind in of.items():
            got = t.get_groups(kind)[0].get_array("values")
            want = [[getattr(d.flipflop.setup_hold[(new, c, s)], attr) for s in slews] for c in slews]
            assert np.allclose(got, want, rtol=1e-5), (ttype, kind)
    assert {str(t["timing_type"]) for t in pins["D"].get_groups("timing")} == {"setup_falling", "hold_falling"}
    (mpw,) = _timing(pins["GATE"], "min_pulse_width")
    assert mpw.get_groups("rise_constraint") and not mpw.get_groups("fall_constraint")
    for pin in ("D", "GATE"):
        assert 0.5e-3 < float(pins[pin]["capacitance"]) < 20e-3, (pin, pins[pin]["capacitance"])


def test_d_capacitance_range_by_enable(characterised):
    """D loads its driver through the transparent gate (the D->Q arc's
    charge) and only the gate's diffusion while opaque: the range carries
    both, min analysis takes the opaque one."""
    _, data, _, _ = characterised
    caps = data[LATCH].pin_cap
    assert caps["D@GATE=0"][0] < 0.3 * caps["D"][0], caps
    text = _lib(characterised).read_text()
    for i, kind in ((1, "rise_capacitance_range"), (2, "fall_capacitance_range")):
        want = sorted((caps["D"][i], caps["D@GATE=0"][i]))
        got = [float(x) for x in text.split(kind + " (")[1].split(")")[0].split(",")]
        assert got == pytest.approx(want, rel=1e-5), kind
    print(f"D: transparent {1e3 * caps['D'][0]:.3f} fF, opaque {1e3 * caps['D@GATE=0'][0]:.3f} fF")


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
    cell, _ = _pins(_lib(characterised))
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


def _check_decks(env, r):
    """The two reference decks of one SetupHold: setup (data settled long
    before the closing edge, at setup + resolution, at setup - (resolution +
    2 LATCH_XTOL_PS)) and hold (leaving long after, at hold + resolution, at
    hold - (resolution + 2 tolerances) after the edge)."""
    from lucor.characterise.sequential import LATCH_XTOL_PS
    from lucor.correlate.flipflop import latch_resolution_ps
    from lucor.reference.pulse import SETTLE_S, latch_check_deck
    t_ps = env.t / 1e-12
    tol = LATCH_XTOL_PS / t_ps
    su, ho = (latch_resolution_ps(r, t_ps, k) / t_ps for k in ("setup", "hold"))
    far = SETTLE_S / env.t
    new = 1 if r.data == "rise" else 0
    setup = [far, r.t_setup + su, r.t_setup - su - 2 * tol]
    hold = [-far, -(r.t_hold + ho), -(r.t_hold - ho - 2 * tol)]
    return [latch_check_deck(env.corner, env.models, LATCH, mode, new, r.clk_slew, r.data_slew, r.load, xs,
                             env.check) for mode, xs in (("setup", setup), ("hold", hold))]


def _setup_hold_misses(decks, results, r, vdd: float) -> tuple:
    """Setup: the settled instance and the one at setup + resolution store
    the new value, the latter with T_D-Q within 1 % of the settled one's;
    at setup - (resolution + 2 tol) not.  Hold: leaving long after and at
    hold + resolution Q moves less than 10 % VDD and keeps the value; at
    hold - (resolution + 2 tol) it moves more.  Returns (the items that
    miss, T_D-Q's slow-down at setup + resolution, Q's excursion at hold +
    resolution / VDD)."""
    (sd, ss), (hd, hs) = zip(decks, results)
    new = 1 if r.data == "rise" else 0
    where = f"{LATCH} {r.data} enable {r.clk_slew:g} data {r.data_slew:g}"

    def stored(res, j):
        return res["crossed"][j] == 1.0 and abs(res["q_end"][j] / vdd - new) < Q_MOVED
    t_dq = ss["delay"][0]
    assert stored(ss, 0), (sd.name, ss.values)
    assert hs["q_far"][0] < Q_MOVED * vdd and abs(hs["q_end"][0] / vdd - new) < Q_MOVED, (hd.name, hs.values)
    checks = {f"{where} setup: T_D-Q within 1 % at setup + resolution":
              stored(ss, 1) and ss["delay"][1] <= (1 + DEGRADE) * t_dq,
              f"{where} setup: T_D-Q beyond 1 % at setup - (resolution + 2 tol)":
              not (stored(ss, 2) and ss["delay"][2] <= (1 + DEGRADE) * t_dq),
              f"{where} hold: Q within 0.1 VDD at hold + resolution":
              hs["q_far"][1] < Q_MOVED * vdd and abs(hs["q_end"][1] / vdd - new) < Q_MOVED,
              f"{where} hold: Q beyond 0.1 VDD at hold - (resolution + 2 tol)": hs["q_far"][2] >= Q_MOVED * vdd}
    for item, ok in checks.items():
        print(f"{'ok  ' if ok else 'MISS'} {item}: T_D-Q/t_DQ - 1 = {ss['delay'][1] / t_dq - 1:+.4%}, "
              f"{ss['delay'][2] / t_dq - 1 if stored(ss, 2) else float('nan'):+.4%}; Q excursion "
              f"{hs['q_far'][1] / vdd:.3f}, {hs['q_far'][2] / vdd:.3f} VDD")
    return [k for k, ok in checks.items() if not ok], ss["delay"][1] / t_dq - 1, hs["q_far"][1] / vdd


def test_setup_hold_against_direct_transient(characterised, executor):
    """Every (data edge, enable, data transition) of the written tables:
    the setup and hold criteria hold at the written value + its resolution
    and fail at the written value - (resolution + 2 LATCH_XTOL_PS), in the
    reference family's direct transients; a miss only through its row of
    tests/unmet.toml."""
    from lucor.sim.runner import run_decks
    from tests._unmet import assert_exactly_listed
    env, data, _, _ = characterised
    d = data[LATCH]
    assert len(d.flipflop.setup_hold) == 18
    plan = [(key, r, _check_decks(env, r)) for key, r in sorted(d.flipflop.setup_hold.items())]
    res = run_decks([dk for _, _, ds in plan for dk in ds], executor)
    slow, moved, misses = [], [], []
    for k, (key, r, decks) in enumerate(plan):
        miss, s, m = _setup_hold_misses(decks, res[2 * k:2 * k + 2], r, env.corner.voltage)
        misses += miss
        slow.append(max(s, 0.0))
        moved.append(m)
    record(f"{LATCH} setup: T_D-Q slow-down at setup+resolution", slow, "1% (one-sided)")
    record(f"{LATCH} hold: Q excursion at hold+resolution (of VDD)", moved, "0.1 VDD")
    su = [r.t_setup * 1e3 for r in d.flipflop.setup_hold.values()]
    ho = [r.t_hold * 1e3 for r in d.flipflop.setup_hold.values()]
    print(f"setup {min(su):.1f} .. {max(su):.1f} ps, hold {min(ho):.1f} .. {max(ho):.1f} ps")
    assert_exactly_listed("latch setup/hold vs direct transient", env.corner.name, misses)


@pytest.mark.parametrize("corner_name", OTHER_CORNERS)
def test_setup_hold_and_pulse_width_at_other_corners(executor, corner_name):
    """CI's corner sample (the full tables: `make corners`): at ss and ff,
    the enable and data at the constraint grid's centre transition, Q loaded
    with the tt centre load, both data edges: setup and hold searched and
    shown against the direct transient as at tt, and the enable's
    min_pulse_width searched and shown the same way."""
    from lucor.cells.table import CELLS
    from lucor.characterise.flow import constraint_slews, make_env
    from lucor.characterise.sequential import min_pulse_width, setup_hold
    from lucor.kit import read_corner
    from lucor.sim.runner import run_decks
    from tests._unmet import assert_exactly_listed
    env = make_env(read_corner(corner_name))
    mid = constraint_slews(env.corner)[1]
    cell = CELLS[LATCH]
    with ThreadPoolExecutor(4) as th:
        shs = list(th.map(lambda new: setup_hold(env, new, mid, mid, 0.01494, executor, None, cell), (1, 0)))
        pws = list(th.map(lambda new: min_pulse_width(env, "clk high", new, mid, 0.01494, executor, None, cell),
                          (1, 0)))
    decks = [dk for r in shs for dk in _check_decks(env, r)]
    res = run_decks(decks, executor)
    misses = []
    for k, r in enumerate(shs):
        miss, s, m = _setup_hold_misses(decks[2 * k:2 * k + 2], res[2 * k:2 * k + 2], r, env.corner.voltage)
        misses += miss
        record(f"{corner_name} {LATCH} setup: T_D-Q slow-down ({r.data})", [max(s, 0.0)], "1% (one-sided)")
        record(f"{corner_name} {LATCH} hold: Q excursion (of VDD, {r.data})", [m], "0.1 VDD")
    assert_exactly_listed("latch setup/hold vs direct transient", corner_name, misses)
    _pulse_checks(env, pws, executor)
    print(f"{corner_name}: " + ", ".join(f"{r.data} setup {r.t_setup * 1e3:.1f} hold {r.t_hold * 1e3:.1f} ps"
                                         for r in shs)
          + "; min_pulse_width " + ", ".join(f"{r.width * 1e3:.1f}" for r in pws) + " ps")


def _pulse_checks(env, pws, executor):
    """The flip-flops' direct-transient pulse check (tests/test_pulse_width.py)
    on the latch's searched widths: the written (larger) width + resolution
    stores with GATE->Q within 1 % of the wide pulse's; the width that set
    it, minus (resolution + 2 PULSE_XTOL_PS), does not."""
    from lucor.characterise.sequential import PULSE_XTOL_PS
    from lucor.correlate.flipflop import pulse_resolution_ps
    from lucor.reference.pulse import pulse_check_deck
    from lucor.sim.runner import run_decks
    from tests.test_pulse_width import _passes
    t_ps = env.t / 1e-12
    w = max(r.width for r in pws)
    plan = []
    for r in pws:
        res = pulse_resolution_ps(r, t_ps) / t_ps
        widths = [r.width_max, w + res] + ([w - res - 2 * PULSE_XTOL_PS / t_ps] if r.width == w else [])
        plan.append((r, widths, pulse_check_deck(env.corner, env.models, LATCH, "clk high",
                                                 1 if r.data == "rise" else 0, r.slew, r.load, widths, env.check)))
    vdd = env.corner.voltage
    for (r, widths, deck), res in zip(plan, run_decks([p[-1] for p in plan], executor)):
        new = 1 if r.data == "rise" else 0
        assert _passes(res, 0, res["delay"][0], new, vdd) and _passes(res, 1, res["delay"][0], new, vdd), \
            (deck.name, res.values)
        if len(widths) == 3:
            assert not _passes(res, 2, res["delay"][0], new, vdd), (deck.name, res.values)
