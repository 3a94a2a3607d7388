"""The flip-flop: Liberty read by the tools, and the written setup and hold
values checked by fresh ngspice runs at and around them."""
import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from tests._summary import record
from tests._tools import yosys_map

DFF = "lucor_dfxtp_1"
# the setup/hold checks run on every flip-flop of the table (the reset one's
# clear held inactive); the rest of this file is the plain one's
SEQUENTIAL = ("lucor_dfxtp_1", "lucor_dfrtp_1")


def _dff_lib(characterised, name=DFF):
    _, _, paths, _ = characterised
    return next(p for p in paths if p.name == f"{name}.lib")


def _constraints(path):
    """(timing_type, kind) -> (clock slews, data slews, values) as written."""
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    d = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "D"][0]
    out = {}
    for t in d.get_groups("timing"):
        for kind in ("rise_constraint", "fall_constraint"):
            g = t.get_groups(kind)[0]
            out[(str(t["timing_type"]), kind)] = (g.get_array("index_1")[0], g.get_array("index_2")[0],
                                                  g.get_array("values"))
    return cell, out


def test_liberty_groups(characterised):
    cell, cons = _constraints(_dff_lib(characterised))
    ff = cell.get_groups("ff")[0]
    assert str(ff["next_state"]).strip('"') == "D" and str(ff["clocked_on"]).strip('"') == "CLK"
    pins = {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}
    assert str(pins["CLK"]["clock"]) == "true"
    assert str(pins["Q"]["function"]).strip('"') == "IQ"
    (q_t,) = pins["Q"].get_groups("timing")
    assert str(q_t["timing_type"]) == "rising_edge"
    assert q_t.get_groups("cell_rise")[0].get_array("values").shape == (7, 7)
    assert set(cons) == {(t, k) for t in ("setup_rising", "hold_rising")
                         for k in ("rise_constraint", "fall_constraint")}
    leak = cell.get_groups("leakage_power")
    assert len(leak) == 8 and all(float(g["value"]) > 0 for g in leak)
    for pin in ("D", "CLK"):
        assert 0.5e-3 < float(pins[pin]["capacitance"]) < 20e-3


def test_d_capacitance_range_by_clock_state(characterised):
    """D loads its driver less with the master opaque (CLK high, the hold
    window) than transparent: the Liberty ranges carry both, min for hold
    (D's smallest delay load: the charge up to the delay threshold with the
    clock high), max the whole edge's charge with the clock low."""
    _, data, _, _ = characterised
    text = _dff_lib(characterised).read_text()
    d = data[DFF]
    caps = d.pin_cap
    for kind, i in (("rise_capacitance_range", 1), ("fall_capacitance_range", 2)):
        lo, hi = d.delay_load["D"][i - 1], max(caps["D"][i], caps["D@CLK=1"][i])
        assert lo < 0.2 * hi, (kind, lo, hi)                       # the states differ (measured ~x0.1)
        # master opaque: D sees the input gate's diffusion, a near-linear load whose
        # charge to the threshold and over the whole edge agree (measured within 3 %)
        assert lo == pytest.approx(caps["D@CLK=1"][i], rel=0.1), (kind, lo, caps["D@CLK=1"][i])
        got = [float(x) for x in re.search(kind + r" \(([^)]*)\)", text).group(1).split(",")]
        assert got == pytest.approx([lo, hi], rel=1e-5), (kind, got)
    print(f"D: CLK low {1e3 * caps['D'][0]:.3f} fF, CLK high {1e3 * caps['D@CLK=1'][0]:.3f} fF, "
          f"delay load low end {1e3 * d.delay_load['D'][0]:.3f} / {1e3 * d.delay_load['D'][1]:.3f} fF")


def test_yosys_dfflibmap(characterised, tmp_path):
    rc, log, types = yosys_map("dff.v", "dff_top", f"dfflibmap -liberty {_dff_lib(characterised)}",
                               tmp_path / "dff.json")
    assert rc == 0, log
    assert types == [DFF], types


def _point_grid(characterised, name=DFF):
    """Every (captured value, clock slew, data slew) of the written tables."""
    env, data, _, _ = characterised
    d = data[name]
    _, cons = _constraints(_dff_lib(characterised, name))
    return env, d, cons


# Stated here on their own, not read from the writer's liberty/cells.py CONSTRAINT_MAP:
# a swapped map there must fail these checks, not be repeated by them.
SETUP_OF = {1: ("setup_rising", "rise_constraint"), 0: ("setup_rising", "fall_constraint")}
HOLD_OF = {1: ("hold_rising", "fall_constraint"), 0: ("hold_rising", "rise_constraint")}


@pytest.mark.parametrize("name", SEQUENTIAL)
def test_setup_is_the_minimum_of_d_to_q(characterised, executor, name):
    """T_D-Q at the written setup offset is no larger than 5 ps earlier or
    later, and the parabola through the three has its vertex within the
    search's tolerance plus the curve's flatness of the written point."""
    from concurrent.futures import ThreadPoolExecutor
    from lucor.characterise.sequential import SETUP_XATOL_PS, _Evaluator
    from lucor.correlate.flipflop import DQ_NOISE_PS, setup_resolution_ps
    env, d, cons = _point_grid(characterised, name)
    t_ps = env.t / 1e-12
    dx = 5 / t_ps
    checked = 0
    with ThreadPoolExecutor(8) as th:
        for new in (1, 0):
            clks, dats, vals = cons[SETUP_OF[new]]
            assert np.allclose(clks, d.flipflop.constraint_slews, rtol=1e-5)
            for i, c in enumerate(d.flipflop.constraint_slews):
                for j, s in enumerate(d.flipflop.constraint_slews):
                    x = float(vals[i][j])
                    ev = _Evaluator(env, "setup", new, float(c), float(s), d.flipflop.constraint_load,
                                    executor, None, d.cell)
                    lo, at, hi = th.map(ev, (x - dx, x, x + dx))
                    assert at.captured and lo.captured and hi.captured
                    y = np.array([lo.dq, at.dq, hi.dq]) * t_ps
                    r = d.flipflop.setup_hold[(new, float(c), float(s))]
                    tol = setup_resolution_ps(r, t_ps)
                    assert y[1] <= min(y[0], y[2]) + DQ_NOISE_PS, (new, c, s, y)
                    a, b, _ = np.polyfit([-5, 0, 5], y, 2)
                    if a > 0:
                        assert abs(-b / (2 * a)) <= tol + SETUP_XATOL_PS, (new, c, s, y, -b / (2 * a), tol)
                    checked += 1
    assert checked == 18


@pytest.mark.parametrize("name", SEQUENTIAL)
def test_hold_offset_keeps_q_and_c_to_q(characterised, executor, name):
    """Data leaving at the written hold offset: Q still captures and C->Q is
    within 1% of t_d,CQ."""
    from concurrent.futures import ThreadPoolExecutor
    from lucor.characterise.sequential import _Evaluator
    env, d, cons = _point_grid(characterised, name)
    jobs = []
    for new in (1, 0):
        clks, dats, vals = cons[HOLD_OF[new]]
        assert np.allclose(dats, d.flipflop.constraint_slews, rtol=1e-5)
        for i, c in enumerate(d.flipflop.constraint_slews):
            for j, s in enumerate(d.flipflop.constraint_slews):
                ev = _Evaluator(env, "hold", new, float(c), float(s), d.flipflop.constraint_load,
                                executor, None, d.cell)
                jobs.append((new, float(c), float(s), ev, -float(vals[i][j])))
    with ThreadPoolExecutor(8) as th:
        evs = list(th.map(lambda j: j[3](j[4]), jobs))
    record(f"{name} hold offset: C->Q vs t_d,CQ", [(e.cq - d.flipflop.setup_hold[(j[0], j[1], j[2])].t_d_cq)
                                            / d.flipflop.setup_hold[(j[0], j[1], j[2])].t_d_cq
                                            for j, e in zip(jobs, evs)], "1%")
    for (new, c, s, _, x), e in zip(jobs, evs):
        r = d.flipflop.setup_hold[(new, c, s)]
        assert e.captured, (new, c, s, x)
        assert abs(e.cq - r.t_d_cq) <= 0.01 * r.t_d_cq, (new, c, s, e.cq, r.t_d_cq)


@pytest.mark.parametrize("name", SEQUENTIAL)
def test_race_margin_is_eq_3_3(characterised, name):
    _, data, _, _ = characterised
    for r in data[name].flipflop.setup_hold.values():
        assert r.t_race == pytest.approx(r.t_c_cq - r.t_hold)
        assert r.t_d_cq >= r.t_c_cq - 0.002     # ns: C->Q grows as data nears the edge (within 2 ps)


def test_unbracketed_search_names_the_point(characterised, executor, monkeypatch):
    from lucor.characterise import sequential
    from lucor.characterise.common import CharacterisationError
    env, data, _, _ = characterised
    monkeypatch.setattr(sequential, "MAX_EXPANSIONS", 0)
    with pytest.raises(CharacterisationError, match=r"clk 0\.01 data 0\.01 .*did not bracket"):
        sequential.setup_hold(env, 1, 0.01, 0.01, data[DFF].flipflop.constraint_load, executor)
