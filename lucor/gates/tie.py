"""The gate "tie cell level and leakage" (lucor/gates/verdict.py TIE): each
tie cell of a corner (no inputs, a constant output; lucor/characterise/
tie.py is_tie) judged against the independent reference family's decks of
lucor/reference/tie.py (their own templates, the family's step cap, the
CHECK settings, values reduced in Python; nothing shared with
characterisation's decks).  Three items per tie cell:

* "<cell> <OUT> level at DC" -- the output's voltage at the operating point
  (reference.tie.level_deck) within LEVEL_TOL x VDD (LEVEL_BOUND) of the
  constant its function gives; `error` = (level - constant x VDD) / VDD.
* "<cell> <OUT> restoring transition at max_capacitance" -- the output,
  loaded by the max_capacitance the library writes for it
  (liberty/cells.py max_capacitance: a tie cell's C_max as written) and
  started at the opposite rail, restored by the cell in a transient
  (reference.tie.restore_deck): its time between the header's slew
  thresholds (/ slew_derate) within the off-grid bound (fit.bound: 5 %,
  1 ps under 20 ps) of default_max_transition -- the time characterisation
  sets C_max by -- and the output ending within LEVEL_TOL x VDD of its
  constant; `error` = (time - default_max_transition) /
  default_max_transition.
* "<cell> leakage when <state>" (a tie cell has one state, "-": no
  inputs) -- the written leakage_power value (CellData's, at the writer's
  digits, in the library's leakage unit) against VDD x the supply current
  of the same operating point: within LEAK_TOL (lucor/correlate/
  blockleak.py) of it, `error` = (written - reference) / reference.  A
  state below the operating point's resolution is written at
  LEAK_FLOOR_W (lucor/characterise/leakage.py: an upper bound, not a
  value); there a relative error means nothing, and the item passes when
  the reference's power is inside (-LEAK_FLOOR_W, LEAK_FLOOR_W) too,
  `error` = reference / LEAK_FLOOR_W (the ratio judged), the written value
  the floor (at the writer's digits).

run_gates (run.py) adds these items to a corner's verdict; a miss leaves
the tie cell out of the library.  A deck that fails raises SimulationError
naming it; a tie cell without exactly one characterised leakage state
raises GateError.
"""
from __future__ import annotations

import math

from ..characterise.fit import bound
from ..characterise.leakage import LEAK_FLOOR_W
from ..characterise.tie import is_tie
from ..correlate.blockleak import LEAK_TOL
from ..liberty.cells import max_capacitance
from ..liberty.model import DIGITS, num
from ..reference.tie import level_deck, restore_deck, tie_cell
from ..sim.runner import run_decks
from . import verdict as G
from .run import LEVEL_BOUND, OFFGRID_BOUND

LEVEL_TOL = 0.10          # LEVEL_BOUND: 10 % of VDD (offgrid.LEVEL_TOL for an arc's output)
RESTORE_BOUND = f"{OFFGRID_BOUND} of default_max_transition; output ending within {LEVEL_BOUND} of its constant"
LEAK_BOUND = (f"{100 * LEAK_TOL:g} % (a state written at the {LEAK_FLOOR_W:g} W floor: the reference "
              f"within +-{LEAK_FLOOR_W:g} W)")


def level_name(cell: str, out: str) -> str:
    return f"{cell} {out} level at DC"


def restore_name(cell: str, out: str) -> str:
    return f"{cell} {out} restoring transition at max_capacitance"


def leakage_name(cell: str, when: str) -> str:
    return f"{cell} leakage when {when or '-'}"


def level_item(cell: str, out: str, constant: int, level_v: float, vdd: float) -> G.GateItem:
    """The DC level item: `level_v` (V) against constant x `vdd`."""
    err = (level_v - constant * vdd) / vdd
    return G.GateItem(G.TIE, cell, level_name(cell, out), bool(abs(err) <= LEVEL_TOL),
                      f"{level_v:.6g} V at DC, {100 * err:+.3f} % of VDD from {constant}", float(err), LEVEL_BOUND)


def restore_item(cell: str, out: str, constant: int, restore: float, restored: bool, out_end_v: float,
                 max_transition: float, vdd: float, load_ff: float, time_s: float) -> G.GateItem:
    """The restoring item: `restore` (Liberty time units; with `restored`
    False a lower bound, never within) against `max_transition`, and the
    output's end `out_end_v` (V) against constant x `vdd`."""
    err = (restore - max_transition) / max_transition
    end = (out_end_v - constant * vdd) / vdd
    timed = bool(restored) and abs(restore - max_transition) <= float(bound(max_transition))
    ends = abs(end) <= LEVEL_TOL
    ps = time_s / 1e-12
    what = "20-80 restoring time" if restored else "not restored by the stop: 20-80 restoring time over"
    measured = (f"{what} {restore * ps:.2f} ps against default_max_transition {max_transition * ps:.2f} ps "
                f"({100 * err:+.3f} %) at {load_ff:.4g} fF; output ends {100 * end:+.3f} % of VDD from {constant}")
    return G.GateItem(G.TIE, cell, restore_name(cell, out), timed and ends, measured, float(err), RESTORE_BOUND)


def leakage_item(cell: str, when: str, written_w: float, resolved: bool, reference_w: float) -> G.GateItem:
    """The leakage item: the written value `written_w` (W) against the
    reference operating point's `reference_w` (W); `resolved` False: the
    state was written at the floor (see the module docstring)."""
    name = leakage_name(cell, when)
    if resolved:
        err = (written_w - reference_w) / reference_w
        return G.GateItem(G.TIE, cell, name, bool(abs(err) <= LEAK_TOL),
                          f"written {written_w:.6g} W, reference operating point {reference_w:.6g} W "
                          f"({100 * err:+.3f} %)", float(err), LEAK_BOUND)
    ratio = reference_w / LEAK_FLOOR_W
    ok = math.isclose(written_w, LEAK_FLOOR_W, rel_tol=10.0 ** (1 - DIGITS)) and abs(ratio) < 1
    return G.GateItem(G.TIE, cell, name, bool(ok),
                      f"written {written_w:.6g} W (the floor: below the operating point's resolution), "
                      f"reference operating point {reference_w:.6g} W ({ratio:+.4f} of the floor)",
                      float(ratio), LEAK_BOUND)


def tie_decks(env, d) -> tuple:
    """(level deck, restoring deck, written max_capacitance) of tie cell `d`
    (CellData)."""
    cell, out, _ = tie_cell(d.cell.name)
    load = max_capacitance(env, d, out)
    return (level_deck(env.corner, env.models, cell.name, env.check),
            restore_deck(env.corner, env.models, cell.name, load, env.check), load)


def tie_items(env, data: dict, executor) -> list:
    """The three items of every tie cell of `data` (name -> CellData), in
    the order of `data`; empty where `data` holds no tie cell."""
    ties = [d for d in data.values() if is_tie(d.cell)]
    if not ties:
        return []
    for d in ties:
        if len(d.leakage) != 1:
            raise G.GateError(f"{d.cell.name}: a tie cell has one leakage state, characterised "
                              f"{len(d.leakage)}")
    planned = [tie_decks(env, d) for d in ties]
    results = run_decks([dk for lv, rs, _ in planned for dk in (lv, rs)], executor)
    vdd, corner = env.corner.voltage, env.corner
    out_items = []
    for k, (d, (_, _, load)) in enumerate(zip(ties, planned)):
        cell, out, const = tie_cell(d.cell.name)
        op, tr = results[2 * k], results[2 * k + 1]
        level = op["level"][0]
        out_items.append(level_item(cell.name, out, const, level, vdd))
        out_items.append(restore_item(cell.name, out, const, tr["restore"][0], tr["restored"][0] == 1.0,
                                      tr["out_end"][0], corner.max_transition, vdd, load * env.c / 1e-15, env.t))
        (s,) = d.leakage
        out_items.append(leakage_item(cell.name, s.when, float(num(s.power)) * corner.units.leakage_w,
                                      s.resolved, op["power_w"][0]))
    return out_items
