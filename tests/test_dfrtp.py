"""lucor_dfrtp_1, the flip-flop with an active-low asynchronous reset:
its Liberty (ff clear, the clear arc, recovery/removal, leakage per state)
read by OpenSTA and mapped by Yosys's dfflibmap, and the written recovery
and removal shown against direct transients of the independent reference
family (lucor/reference/pulse.py: CHECK settings, own template and
waveforms, Python measurement), judged as the library's gate judges them
(lucor/gates/constraint.py).  Setup/hold and min_pulse_width are checked
with the other flip-flop's (tests/test_flipflop.py, tests/test_pulse_width.py),
the CLK->Q and RESET_B->Q tables off-grid in tests/test_library.py."""

import numpy as np
import pytest

from lucor.spec import scope

from tests._summary import record
from tests._tools import cell_lib, cell_pins, opensta_read, timing_groups, yosys_map

DFR = "lucor_dfrtp_1"


def _lib(characterised):
    return cell_lib(characterised, DFR)


def test_liberty_groups(characterised):
    _, data, _, _ = characterised
    d = data[DFR]
    cell, pins = cell_pins(_lib(characterised))
    ff = cell.get_groups("ff")[0]
    assert {k: str(ff[k]).strip('"') for k in ("clocked_on", "next_state", "clear")} == \
        {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    (edge,) = timing_groups(pins["Q"], "rising_edge")
    assert edge.get_groups("cell_rise")[0].get_array("values").shape == (7, 7)
    # the clear arc, one group per clock level (they differ beyond the
    # table tolerance: test_clear_arc_clock_level)
    clrs = {str(t["when"]).strip('"'): t for t in timing_groups(pins["Q"], "clear")}
    assert set(clrs) == {"!CLK", "CLK"}
    for when, res in (("!CLK", d.flipflop.clear), ("CLK", d.flipflop.clear_high)):
        clr = clrs[when]
        assert str(clr["related_pin"]).strip('"') == "RESET_B" and str(clr["timing_sense"]) == "positive_unate"
        assert str(clr["sdf_cond"]).strip('"') == when.replace("!", "~")
        assert not clr.get_groups("cell_rise")
        for kind in ("cell_fall", "fall_transition"):
            got = clr.get_groups(kind)[0].get_array("values")
            assert got.shape == (7, 7) and np.allclose(got.ravel(), getattr(res, kind), rtol=1e-5), (when, kind)
    slews = d.flipflop.constraint_slews
    for ttype, attr in (("recovery_rising", "recovery"), ("removal_rising", "removal")):
        (t,) = timing_groups(pins["RESET_B"], ttype)
        assert str(t["related_pin"]).strip('"') == "CLK" and not t.get_groups("fall_constraint")
        got = t.get_groups("rise_constraint")[0].get_array("values")
        want = [[getattr(d.flipflop.releases[(c, s)], attr) for s in slews] for c in slews]
        assert np.allclose(got, want, rtol=1e-5)
    assert {str(t["timing_type"]) for t in pins["D"].get_groups("timing")} == {"setup_rising", "hold_rising"}
    (mpw,) = timing_groups(pins["RESET_B"], "min_pulse_width")
    assert mpw.get_groups("fall_constraint") and not mpw.get_groups("rise_constraint")
    for pin in ("D", "CLK", "RESET_B"):
        assert 0.5e-3 < float(pins[pin]["capacitance"]) < 20e-3, (pin, pins[pin]["capacitance"])


def test_clear_arc_clock_level(characterised):
    """RESET_B->Q with the clock high (the slave transparent: the master's
    NAND clears S through the slave gate as well as the reset p-device)
    against the clock low, at every grid point of both tables: where it
    differs beyond the table tolerance (the off-grid bound) anywhere, one
    clear group per clock level (when / sdf_cond; both checked off-grid in
    tests/test_library.py) is warranted, which the Liberty writer and the
    Verilog models write for every cell with a clear."""
    from lucor.characterise.fit import bound
    from lucor.liberty.cells import clear_states, clear_states_differ
    _, data, _, _ = characterised
    d = data[DFR]
    lo, hi = d.flipflop.clear, d.flipflop.clear_high
    assert hi is not None and hi.points == lo.points
    outside = 0
    for kind in ("cell_fall", "fall_transition"):
        a, b = np.asarray(getattr(lo, kind)), np.asarray(getattr(hi, kind))
        assert (b > 0).all()
        rel = (b - a) / a
        outside += int((np.abs(b - a) > bound(a)).sum())
        record(f"{DFR} RESET_B->Q {kind}: CLK high vs low", rel, "5% (else when groups)")
        print(f"{kind}: CLK high vs low {100 * rel.min():+.2f} .. {100 * rel.max():+.2f} %")
    # the Liberty (and the Verilog model) carry a group per clock level: it
    # must be warranted by the measurement
    assert outside > 0 and clear_states_differ(d)
    assert [w for w, _, _ in clear_states(d)] == ["!CLK", "CLK"]
    print(f"{outside} of 98 grid values differ beyond the table tolerance")


def test_clear_internal_power(characterised):
    """RESET_B's internal power: its pin's rise_power (the release) and
    fall_power (an assert with Q already 0) per transition from the quiet
    clear decks, and Q's fall_power related to RESET_B (the clear arc's
    supply energy less the quiet assert's) per (transition, load), as
    written; every value finite, the asserts' positive (the release with Q
    held is a small net, negative at fast transitions: VPWR takes charge
    back, measured -1.2 fJ against the assert's 12.5 fJ)."""
    _, data, _, _ = characterised
    d = data[DFR]
    _, pins = cell_pins(_lib(characterised))
    (rel_r, ass_f) = d.flipflop.input_power["RESET_B"]
    (ip,) = pins["RESET_B"].get_groups("internal_power")
    for kind, want in (("rise_power", rel_r), ("fall_power", ass_f)):
        got = ip.get_groups(kind)[0].get_array("values").ravel()
        assert np.allclose(got, want, rtol=1e-5) and np.isfinite(got).all(), kind
    assert (np.asarray(ass_f) > 0).all() and (np.abs(rel_r) < np.asarray(ass_f)).all()
    qp = [g for g in pins["Q"].get_groups("internal_power") if str(g["related_pin"]).strip('"') == "RESET_B"]
    assert len(qp) == 1 and not qp[0].get_groups("rise_power")
    got = qp[0].get_groups("fall_power")[0].get_array("values")
    assert got.shape == (7, 7) and np.allclose(got.ravel(), d.flipflop.clear_power, rtol=1e-5)
    assert np.isfinite(got).all() and (got > 0).all()
    print(f"RESET_B release {np.min(rel_r):.4g}..{np.max(rel_r):.4g}, quiet assert {np.min(ass_f):.4g}.."
          f"{np.max(ass_f):.4g}; Q fall (RESET_B) {got.min():.4g}..{got.max():.4g} (energy units)")


def test_leakage_per_state(characterised):
    """12 states: (D, CLK, RESET_B, Q) with RESET_B high, and Q = 0 only
    under the reset; each measured with Q read back at its level
    (sequential.reduce_leakage) and written as its own leakage_power."""
    _, data, _, _ = characterised
    leak = data[DFR].leakage
    cell, _ = cell_pins(_lib(characterised))
    assert len(leak) == 12 and len({s.when for s in leak}) == 12
    assert all(s.state["IQ"] == 0 for s in leak if s.state["RESET_B"] == 0)
    assert sum(1 for s in leak if s.state["RESET_B"] == 0) == 4
    written = {str(g["when"]).strip('"'): float(g["value"]) for g in cell.get_groups("leakage_power")}
    assert set(written) == {s.when for s in leak}
    for s in leak:
        assert s.power > 0 and written[s.when] == pytest.approx(s.power, rel=1e-5), s.when
    p = sorted(s.power for s in leak)
    print(f"{DFR} leakage per state: {p[0]:.4g} .. {p[-1]:.4g} (leakage units)")


def test_reads_clean_and_dfflibmap_maps_async_reset(characterised, tmp_path):
    """OpenSTA reads the cell's file silently; Yosys maps a design with an
    asynchronous active-low reset ($_DFF_PN0_) onto lucor_dfrtp_1 and the
    plain flip-flop still onto lucor_dfxtp_1 (the merged library)."""
    _, _, _, merged = characterised
    rc, printed = opensta_read(_lib(characterised), tmp_path)
    assert rc == 0 and printed == "", printed
    for design, top, want in (("dffr.v", "dffr_top", ["lucor_dfrtp_1"]), ("dff.v", "dff_top", ["lucor_dfxtp_1"])):
        rc, log, types = yosys_map(design, top, f"dfflibmap -liberty {merged}", tmp_path / f"{top}.json")
        assert rc == 0, log
        assert types == want, (design, types)


def release_physics(items, keys) -> list:
    """The release check's items (constraint.release_items) at the
    (clock, clear) points `keys`, and the physics they must show whatever
    the list holds: released at the written recovery + resolution the edge
    stores D (how slow C->Q is there is the gate's: within 1 % or a
    left-out row); at recovery - (resolution + 2 RELEASE_XTOL_PS) it does
    not, or C->Q misses the 1 %; released removal + resolution after the
    edge Q stays below 10 % VDD, at removal - (resolution + 2 tolerances) it
    rises above.  (Released long before -- flipflop.settled_offset -- the
    reference instance must store: else lucor/gates/constraint.py raises.)  Returns C->Q's
    slow-downs at recovery + resolution, in the order of `keys`."""
    from lucor.gates.constraint import (RECOVERY_FAIL_ITEM, RECOVERY_PASS_ITEM, REMOVAL_FAIL_ITEM,
                                                REMOVAL_PASS_ITEM)
    by = {i.item: i for i in items}
    assert len(by) == len(items) == 4 * len(keys)
    bad, slow = [], []
    for c, s in keys:
        f = dict(cell=DFR, clk=c, rst=s)
        rec = by[RECOVERY_PASS_ITEM.format(**f)]
        slow.append(rec.error)
        bad += [f"{i.item}: {i.measured}" for i in [by[form.format(**f)] for form in
                                                    (RECOVERY_FAIL_ITEM, REMOVAL_PASS_ITEM, REMOVAL_FAIL_ITEM)]
                if not i.ok]
        bad += [f"{rec.item}: {rec.measured}"] if not np.isfinite(rec.error) else []
    assert not bad, bad
    return slow


def test_recovery_removal_against_direct_transient(characterised, executor):
    """Per (clock, clear) transition, one reference deck (two where the
    recovery's load is not the smallest; constraint.release_items): the
    clear released long before (flipflop.settled_offset: both ramps
    SETTLE_S apart, and at least 1 ns before the recovery; the C->Q reference);
    released the written recovery + its resolution before the edge, the
    edge stores D with C->Q within 1 %; at recovery - (resolution + 2
    RELEASE_XTOL_PS) it does not; released removal + its resolution after
    the edge Q stays below 10 % VDD, at removal - (resolution + 2
    tolerances) it rises above.  Resolution: the search's last bracket (<= 2
    tolerances) + the delay repeatability over the criterion's slope
    (lucor.correlate.flipflop.release_resolution_ps).  The written recovery
    is its search's passing end one bracket earlier (sequential.guarded)."""
    from lucor.gates.constraint import RELEASE, constraint_items
    from tests.test_pulse_width import judge_constraint_items
    env, data, _, _ = characterised
    d = data[DFR]
    assert len(d.flipflop.releases) == 9
    for r in d.flipflop.releases.values():
        at = r.at_recovery
        assert r.recovery == pytest.approx(at.recovery + (at.recovery - at.recovery_fail), rel=1e-12)
    items = constraint_items(env, {DFR: d}, executor, kinds=(RELEASE,))
    slow = release_physics(items, sorted(d.flipflop.releases))
    for i in items:
        print(f"{i.item}: {i.measured}")
    record("recovery: C->Q slow-down at recovery+resolution", [max(v, 0.0) for v in slow], "1% (one-sided)")
    judge_constraint_items(env.corner.name, items)
    rec = [r.recovery * 1e3 for r in d.flipflop.releases.values()]
    rem = [r.removal * 1e3 for r in d.flipflop.releases.values()]
    print(f"recovery {min(rec):.1f} .. {max(rec):.1f} ps, removal {min(rem):.1f} .. {max(rem):.1f} ps")


@pytest.mark.parametrize("corner_name", scope().constraint_corners)
def test_recovery_removal_at_other_corners(executor, corner_name):
    """CI's corner sample of the release searches (the full tables: `make
    corners`, reports/flipflop_dfrtp.md): at the scope's constraint corners
    (lucor/spec.py: CI ss; make check-all ss and ff), the clock and clear
    at the constraint grid's centre transition, over the corner's load grid
    of Q (release_over_loads), recovery and removal searched and shown
    against the direct transient as at tt (constraint.release_items,
    judged as the gate judges them)."""
    from types import SimpleNamespace
    from lucor.characterise.flow import constraint_slews, load_grids, make_env
    from lucor.characterise.sequential import release_over_loads
    from lucor.cells.table import CELLS
    from lucor.gates.constraint import release_items
    from lucor.kit import read_corner
    from tests.test_pulse_width import judge_constraint_items
    env = make_env(read_corner(corner_name))
    mid = constraint_slews(env.corner)[1]
    loads, _ = load_grids(env, [CELLS[DFR]], executor)[DFR]
    r = release_over_loads(env, mid, mid, loads, executor, None, CELLS[DFR])
    d = SimpleNamespace(cell=CELLS[DFR], flipflop=SimpleNamespace(releases={(mid, mid): r}))
    items = release_items(env, d, executor)
    (slow,) = release_physics(items, [(mid, mid)])
    for i in items:
        print(f"{i.item}: {i.measured}")
    record(f"{corner_name} recovery: C->Q slow-down at recovery+resolution", [max(slow, 0.0)], "1% (one-sided)")
    judge_constraint_items(corner_name, items)
    print(f"{corner_name}: recovery {r.recovery / 1e-12 * env.t:.1f} ps (at {r.at_recovery.load:.4g} pF), "
          f"removal {r.removal / 1e-12 * env.t:.1f} ps ({r.sims} decks)")
