"""The gate "constraint vs direct transient" (lucor/gates/verdict.py
CONSTRAINT): every written sequential constraint of a corner's sequential
cells judged against a direct transient at the written value, one GateItem
per check.

Per cell of `data` (CellData, lucor/characterise/flow.py), the checks the
tests show (tests/test_pulse_width.py, tests/test_dfrtp.py and
tests/test_latch.py call these functions and judge their items):

* PULSE_AT_LOAD -- min_pulse_width, every pulse, transition and searched
  data value, against the reference family's pulse transient
  (flipflop.pulse_checks) at the load the width comes from: the written
  width + the search's resolution stores with C->Q within PULSE_DEGRADE of
  the wide pulse's; for the data value that sets the written width, the
  written width - (resolution + 2 PULSE_XTOL_PS) does not.
* PULSE_OVER_LOAD -- the written width + resolution of every pulse at the
  smallest constraint transition at the load grid's smallest, centre and
  largest-but-one load (the largest's wide pulse does not settle within
  the reference deck's SETTLE_S).
* RELEASE -- a cell with a clear, every (clock, clear) point: recovery +
  resolution stores D with C->Q within RELEASE_DEGRADE of the clear
  released long before (flipflop.settled_offset), recovery - (resolution
  + 2 RELEASE_XTOL_PS) does not; removal + resolution keeps Q below
  REMOVAL_Q_MAX VDD, removal - (resolution + 2 tolerances) does not.
* LATCH_SETUP_HOLD -- a latch's setup and hold at latch_sample's points
  (lucor/correlate/latch.py check_decks / assess: both sides of both).

A flip-flop's setup and hold have no deck of the reference family: their
checks (tests/test_flipflop.py) rerun the characterisation's own edge decks
at the written values -- the search and the written table, not the value
against an independent transient -- and are no item of this gate.

A deck whose reference instance does not behave (the wide pulse, the
early release or the latch's settled data not storing) raises GateError:
the check cannot run.
"""
from __future__ import annotations

import concurrent.futures as cf
import math

from ..characterise.sequential import (PULSE_DEGRADE, PULSE_XTOL_PS, RELEASE_DEGRADE, RELEASE_XTOL_PS,
                                       REMOVAL_Q_MAX, cell_pulses, clear_pin)
from . import verdict as G
from ..sim.runner import run_decks

PULSE_AT_LOAD = "min_pulse_width at its load"
PULSE_OVER_LOAD = "min_pulse_width over Q's load"
RELEASE = "recovery and removal"
LATCH_SETUP_HOLD = "latch setup/hold"
KINDS = (PULSE_AT_LOAD, PULSE_OVER_LOAD, RELEASE, LATCH_SETUP_HOLD)

PULSE_AT_LOAD_ITEM = ("{cell} min_pulse_width {pulse} at {slew:g} ns ({data}): written width + resolution at the "
                      "load it comes from")
PULSE_AT_LOAD_FAIL_ITEM = ("{cell} min_pulse_width {pulse} at {slew:g} ns ({data}): written width - (resolution "
                           "+ 2 tol) fails at the load it comes from")
PULSE_LOAD_ITEM = "{cell} min_pulse_width {pulse} at {slew:g} ns: written width + resolution at the grid's {end} load"
RECOVERY_PASS_ITEM = "{cell} recovery clk {clk:g} reset {rst:g}: C->Q at recovery + resolution"
RECOVERY_FAIL_ITEM = "{cell} recovery clk {clk:g} reset {rst:g}: C->Q beyond 1 % at recovery - (resolution + 2 tol)"
REMOVAL_PASS_ITEM = "{cell} removal clk {clk:g} reset {rst:g}: Q cleared at removal + resolution"
REMOVAL_FAIL_ITEM = "{cell} removal clk {clk:g} reset {rst:g}: Q above 0.1 VDD at removal - (resolution + 2 tol)"

PULSE_BOUND = "C->Q within 1 % of the wide pulse's at the written width + its resolution"
PULSE_FAIL_BOUND = "lost, or C->Q more than 1 % above the wide pulse's, at the written width - (resolution + 1 ps)"
RECOVERY_BOUND = ("C->Q within 1 % of the clear released long before, at the written recovery + its resolution "
                  "(last bracket + 0.02 ps / C->Q's slope)")
RECOVERY_FAIL_BOUND = "lost, or C->Q more than 1 % above, at the written recovery - (resolution + 1 ps)"
REMOVAL_BOUND = "Q below 0.1 VDD until the next edge, released the written removal + its resolution after the edge"
REMOVAL_FAIL_BOUND = "Q above 0.1 VDD, released the written removal - (resolution + 1 ps) after the edge"
LATCH_BOUNDS = {"setup + resolution": "T_D-Q within 1 % of the transparent D->Q at the written setup + resolution",
                "setup - (resolution": "T_D-Q beyond 1 % at the written setup - (resolution + 1 ps)",
                "hold + resolution": "Q within 0.1 VDD at the written hold + resolution",
                "hold - (resolution": "Q beyond 0.1 VDD at the written hold - (resolution + 1 ps)"}


def latch_sample(setup_hold: dict) -> list:
    """A latch's setup/hold points judged (LATCH_SETUP_HOLD): those with equal
    enable and data transitions (6 of the 18; `make latch` shows all 18)."""
    return sorted(k for k in setup_hold if k[1] == k[2])


def _item(cell: str, item: str, ok: bool, measured: str, error: float, bound: str) -> G.GateItem:
    return G.GateItem(G.CONSTRAINT, cell, item, bool(ok), measured, float(error), bound)


def _slow_text(v: float) -> str:
    return "lost" if math.isinf(v) else f"{100 * v:+.4f} %"


def _stored(res, j: int, new: int, vdd: float) -> bool:
    """Instance j of a reference pulse deck stored `new` (Q crossed towards
    it and ends within 0.1 VDD of it)."""
    return res["crossed"][j] == 1.0 and abs(res["q_end"][j] / vdd - new) < 0.1


def _pulse_slow(res, j: int, new: int, vdd: float) -> float:
    """C->Q's slow-down at instance j over the wide pulse's (instance 0);
    inf where the value was lost."""
    return res["delay"][j] / res["delay"][0] - 1 if _stored(res, j, new, vdd) else math.inf


def _wide_stores(res, new: int, vdd: float, name: str):
    if not _stored(res, 0, new, vdd):
        raise G.GateError(f"{name}: the wide pulse did not store {new} ({res.values}): the check cannot run")


def pulse_items(env, d, executor) -> list:
    """PULSE_AT_LOAD of one sequential cell (flipflop.pulse_checks)."""
    from ..correlate.flipflop import pulse_checks, pulse_resolution_ps
    t_ps = env.t / 1e-12
    vdd = env.corner.voltage
    name = d.cell.name
    out = []
    for r, deck, res in pulse_checks(env, d, executor):
        new = 1 if r.data == "rise" else 0
        _wide_stores(res, new, vdd, deck.name)
        w = max(x.written for x in d.flipflop.pulse_widths[(r.pulse, r.slew)])
        rs = pulse_resolution_ps(r, t_ps)
        wide = res["delay"][0] * t_ps
        where = (f"Q at {1e3 * r.load:.4g} fF, wide pulse's C->Q {wide:.3f} ps; written {w * t_ps:.3f} ps, "
                 f"resolution {rs:.3f} ps")
        slow = _pulse_slow(res, 1, new, vdd)
        out.append(_item(name, PULSE_AT_LOAD_ITEM.format(cell=name, pulse=r.pulse, slew=r.slew, data=r.data),
                         slow <= PULSE_DEGRADE, f"{_slow_text(slow)} at {w * t_ps + rs:.3f} ps ({where})", slow,
                         PULSE_BOUND))
        if len(res["delay"]) == 3:
            below = _pulse_slow(res, 2, new, vdd)
            out.append(_item(name, PULSE_AT_LOAD_FAIL_ITEM.format(cell=name, pulse=r.pulse, slew=r.slew,
                                                                  data=r.data),
                             below > PULSE_DEGRADE,
                             f"{_slow_text(below)} at {w * t_ps - rs - 2 * PULSE_XTOL_PS:.3f} ps ({where})", below,
                             PULSE_FAIL_BOUND))
    return out


def pulse_load_plan(env, d) -> list:
    """The decks of PULSE_OVER_LOAD for one cell: [(item, PulseOverLoads,
    load, checked width, deck)], per pulse at the smallest constraint
    transition, per end load, per data value: a wide pulse and the written
    width + the data value's resolution (Liberty time units)."""
    from ..reference.pulse import pulse_check_deck
    from ..correlate.flipflop import pulse_resolution_ps
    t_ps = env.t / 1e-12
    s = d.flipflop.constraint_slews[0]
    ends = (("smallest", d.loads[0]), ("centre", d.loads[len(d.loads) // 2]), ("largest but one", d.loads[-2]))
    plan = []
    for pulse in cell_pulses(d.cell):
        rs = d.flipflop.pulse_widths[(pulse, s)]
        w = max(r.written for r in rs)
        for end, load in ends:
            for r in rs:
                at = w + pulse_resolution_ps(r, t_ps) / t_ps
                plan.append((PULSE_LOAD_ITEM.format(cell=d.cell.name, pulse=pulse, slew=s, end=end), r, load, at,
                             pulse_check_deck(env.corner, env.models, d.cell.name, pulse, 1 if r.data == "rise" else 0,
                                              s, load, [r.width_max, at], env.check)))
    return plan


def pulse_load_items(env, d, executor) -> list:
    """PULSE_OVER_LOAD of one sequential cell: one item per (pulse, end
    load) over its data values (a miss where either misses; the error the
    larger slow-down)."""
    t_ps = env.t / 1e-12
    vdd = env.corner.voltage
    plan = pulse_load_plan(env, d)
    per: dict = {}
    for (item, r, load, at, deck), res in zip(plan, run_decks([p[4] for p in plan], executor)):
        new = 1 if r.data == "rise" else 0
        _wide_stores(res, new, vdd, deck.name)
        slow = _pulse_slow(res, 1, new, vdd)
        per.setdefault(item, []).append((slow, f"{r.data} {_slow_text(slow)} at {at * t_ps:.3f} ps (wide pulse's "
                                               f"C->Q {res['delay'][0] * t_ps:.3f} ps)", load))
    out = []
    for item, vs in per.items():
        worst = max(v[0] for v in vs)
        out.append(_item(d.cell.name, item, worst <= PULSE_DEGRADE,
                         "; ".join(v[1] for v in vs) + f"; Q at {1e3 * vs[0][2]:.4g} fF", worst, PULSE_BOUND))
    return out


def release_plan(env, d) -> list:
    """The release check decks of one cell with a clear: [((clock, clear),
    ReleaseOverLoads, decks)] -- per point the recovery's three instances
    (released long before: flipflop.settled_offset, and at least 1 ns
    before the written recovery -- the C->Q reference; at recovery +
    resolution; at recovery - (resolution + 2 RELEASE_XTOL_PS)) at the load
    the recovery comes from and the removal's two (released removal +
    resolution and removal - (resolution + 2 tolerances) after the edge) at
    the smallest load; one deck where the loads are the same."""
    from ..reference.pulse import release_check_deck
    from ..correlate.flipflop import release_resolution_ps, settled_offset
    t_ps = env.t / 1e-12
    tol = RELEASE_XTOL_PS / t_ps
    plan = []
    for key, r in sorted(d.flipflop.releases.items()):
        rec, rem = (release_resolution_ps(r, t_ps, k) / t_ps for k in ("recovery", "removal"))
        far = max(r.recovery + 1.0 * 1e-9 / env.t, settled_offset(env.corner, r.clk_slew, r.rst_slew))
        parts = [(r.at_recovery.load, [far, r.recovery + rec, r.recovery - rec - 2 * tol]),
                 (r.at_removal.load, [-(r.removal + rem), -(r.removal - rem - 2 * tol)])]
        if parts[0][0] == parts[1][0]:
            parts = [(parts[0][0], parts[0][1] + parts[1][1])]
        plan.append((key, r, [release_check_deck(env.corner, env.models, d.cell.name, r.clk_slew, r.rst_slew, load,
                                                 offs, env.check) for load, offs in parts]))
    return plan


def release_items(env, d, executor) -> list:
    """RELEASE of one cell with a clear: four items per (clock, clear)
    point (recovery and removal, each side)."""
    from ..reference.pulse import FIELDS
    from ..correlate.flipflop import release_resolution_ps
    t_ps = env.t / 1e-12
    vdd = env.corner.voltage
    name = d.cell.name
    plan = release_plan(env, d)
    results = run_decks([dk for _, _, ds in plan for dk in ds], executor)
    out, k = [], 0
    for (c, s), r, decks in plan:
        got = results[k:k + len(decks)]
        k += len(decks)
        res = {f: [v for x in got for v in x[f]] for f in FIELDS}
        deck = " + ".join(dk.name for dk in decks)
        ok = [res["crossed"][j] == 1.0 and res["q_end"][j] > 0.9 * vdd for j in range(5)]
        if not ok[0]:
            raise G.GateError(f"{deck}: released long before the edge, the edge did not store D ({res}): "
                              "the check cannot run")
        wide = res["delay"][0]
        slow = [res["delay"][j] / wide - 1 if ok[j] else math.inf for j in (1, 2)]
        rr, rm = release_resolution_ps(r, t_ps, "recovery"), release_resolution_ps(r, t_ps, "removal")
        rec, rem = r.recovery * t_ps, r.removal * t_ps
        cq = (f"C->Q {wide * t_ps:.3f} ps released long before, Q at {1e3 * r.at_recovery.load:.4g} fF; "
              f"written {rec:.2f} ps, resolution {rr:.3f} ps")
        q_rm = f"Q at {1e3 * r.at_removal.load:.4g} fF; written {rem:.2f} ps, resolution {rm:.3f} ps"
        peak_pass = max(res["q_peak"][3], res["q_end"][3]) / vdd
        peak_fail = res["q_peak"][4] / vdd
        f = dict(cell=name, clk=c, rst=s)
        out += [_item(name, RECOVERY_PASS_ITEM.format(**f), slow[0] <= RELEASE_DEGRADE,
                      f"{_slow_text(slow[0])} at {rec + rr:.3f} ps ({cq})", slow[0], RECOVERY_BOUND),
                _item(name, RECOVERY_FAIL_ITEM.format(**f), slow[1] > RELEASE_DEGRADE,
                      f"{_slow_text(slow[1])} at {rec - rr - 2 * RELEASE_XTOL_PS:.3f} ps ({cq})", slow[1],
                      RECOVERY_FAIL_BOUND),
                _item(name, REMOVAL_PASS_ITEM.format(**f), peak_pass < REMOVAL_Q_MAX,
                      f"Q's peak {peak_pass:.4f} VDD released {rem + rm:.3f} ps after the edge ({q_rm})", peak_pass,
                      REMOVAL_BOUND),
                _item(name, REMOVAL_FAIL_ITEM.format(**f), peak_fail >= REMOVAL_Q_MAX,
                      f"Q's peak {peak_fail:.4f} VDD released {rem - rm - 2 * RELEASE_XTOL_PS:.3f} ps after the edge "
                      f"({q_rm})", peak_fail, REMOVAL_FAIL_BOUND)]
    return out


def latch_items(env, d, executor, keys=None) -> list:
    """LATCH_SETUP_HOLD of a latch at `keys` (default latch_sample): the
    four criteria of lucor/correlate/latch.py assess per point."""
    from ..correlate.latch import assess, check_decks
    keys = latch_sample(d.flipflop.setup_hold) if keys is None else sorted(keys)
    plan = [(d.flipflop.setup_hold[k], check_decks(env, d.cell.name, d.flipflop.setup_hold[k])) for k in keys]
    res = run_decks([dk for _, ds in plan for dk in ds], executor)
    out = []
    for i, (r, decks) in enumerate(plan):
        a = assess(decks, res[2 * i:2 * i + 2], r, env.corner.voltage, d.cell.name)
        figures = {"setup + resolution": ("T_D-Q", a["slow"][0]), "setup - (resolution": ("T_D-Q", a["slow"][1]),
                   "hold + resolution": ("Q", a["moved"][0]), "hold - (resolution": ("Q", a["moved"][1])}
        for item, ok in a["ok"].items():
            (key,) = [k for k in figures if k in item]
            what, v = figures[key]
            text = (f"T_D-Q {_slow_text(v)} of t_DQ {a['t_dq_ref'] * env.t / 1e-12:.3f} ps" if what == "T_D-Q"
                    else f"Q's excursion {v:.4f} VDD")
            out.append(_item(d.cell.name, item, ok, text, v, LATCH_BOUNDS[key]))
    return out


def _cell_tasks(d, kinds) -> list:
    """(kind, function) of the checks in `kinds` that apply to one
    sequential cell, in the order of KINDS."""
    out = [(PULSE_AT_LOAD, pulse_items), (PULSE_OVER_LOAD, pulse_load_items)]
    if clear_pin(d.cell):
        out.append((RELEASE, release_items))
    if d.cell.is_latch:
        out.append((LATCH_SETUP_HOLD, latch_items))
    return [(k, f) for k, f in out if k in kinds]


def constraint_items(env, data: dict, executor, kinds=KINDS) -> list:
    """The gate CONSTRAINT at env's corner: the items of every check in
    `kinds` (default all) of every sequential cell of `data` (name ->
    CellData), in the order of `data`, then KINDS.  A sequential cell
    missing a table its checks need (min_pulse_width, a latch's setup/hold,
    a clear's recovery/removal) raises GateError: it would otherwise pass
    unjudged."""
    unknown = set(kinds) - set(KINDS)
    if unknown:
        raise G.GateError(f"constraint checks: unknown kinds {sorted(unknown)}")
    tasks = []
    for name, d in data.items():
        if not d.cell.is_sequential:
            continue
        if d.flipflop is None or not d.flipflop.pulse_widths or (d.cell.is_latch and not d.flipflop.setup_hold) \
                or (clear_pin(d.cell) and not d.flipflop.releases):
            raise G.GateError(f"{name}: sequential cell without its constraint tables: the gate cannot judge it")
        tasks += [(name, k, f, d) for k, f in _cell_tasks(d, kinds)]
    if not tasks:
        return []
    with cf.ThreadPoolExecutor(len(tasks)) as th:        # each task's decks go to `executor`
        got = list(th.map(lambda t: t[2](env, t[3], executor), tasks))
    return [i for items in got for i in items]
