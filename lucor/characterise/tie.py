"""Tie cells (no inputs, a constant output): their load-grid rule.

A tie cell has no arc, so the combinational rule (the worst output
transition at the smallest input transition) has nothing to drive.  Its rule
(README "Load grid rule"): C_max is the load at which the cell, with its
output started at the opposite rail (.ic, released at t = 0: a disturbed or
powering-up net), restores it with a 20-80 % time of the header's
default_max_transition -- the same transition limit as every other cell,
found by the same secant search (loadgrid.py).  One transient deck per
request, one point per load.
"""
from __future__ import annotations

import numpy as np

from ..cells.table import Cell, evaluate
from ..sim.runner import Deck, echo_fields, render_template
from .combinational import STEP_MIN_S
from .common import CharacterisationError, SimEnv, fmt, off_level

# Time step: the transient steps at most STEP_MIN_S (0.997 ps, the
# combinational decks' lower step limit) times the numerics' step scale.
# Refinement (tt, /tmp script of the ladder branch, both tie cells): step / 4
# moves the restoring 20-80 time at C_max (1.4999 ns) by 0.000 % and at
# C_max / 150 (11..12 ps) by 0.053 % (tiehi) and 0.071 % (tielo), inside the
# 0.2 % timing budget of lucor/sim/numerics.py; C_max needs only 1 %.
# the measurement order of each point: the template's own echo line
TIE_FIELDS = echo_fields("tie_point.sp")
RESTORE_SPAN = 4          # transient length in default_max_transition (cf. combinational.settle_time)


def is_tie(cell: Cell) -> bool:
    return not cell.inputs and not cell.is_sequential


def tie_level(cell: Cell) -> int:
    """The constant the output holds, from its Liberty function."""
    return int(evaluate(cell.pin(cell.outputs[0]).function, {}))


def restore_deck(env: SimEnv, cell: Cell, loads, tag: str = "") -> Deck:
    """`loads`: Liberty capacitance units."""
    corner, trip = env.corner, env.corner.trip
    vdd, level = corner.voltage, tie_level(cell)
    lo, hi = (trip.slew_low_rise, trip.slew_high_rise) if level else (trip.slew_high_fall, trip.slew_low_fall)
    tstop = RESTORE_SPAN * corner.max_transition * env.t
    blocks = [render_template("tie_point.sp", key=f"p{i}", load=fmt(c), cload=fmt(c * env.c),
                              tstep=fmt(STEP_MIN_S * env.numerics.step_scale), tstop=fmt(tstop),
                              t_end=fmt(tstop * 0.99), sl_from=fmt(lo * vdd), sl_to=fmt(hi * vdd))
              for i, c in enumerate(loads)]
    out = cell.outputs[0]
    ports = " ".join({out: "out", "VPWR": "vpwr", "VGND": "vgnd"}[p] for p in cell.ports)
    label = f"{cell.name} {out} restoring transition {tag}".strip()
    text = render_template("tie_tran.sp", title=label, section=corner.model_section, models=env.models,
                           temp=fmt(corner.temperature), options=env.numerics.options(),
                           subckt=env.subckt(cell), vdd=fmt(vdd), ports=f"{ports} {cell.name}",
                           v_start=fmt(vdd * (1 - level)), points="\n".join(blocks))
    return Deck(name=label, text=text, expect=tuple((f"p{i}", len(TIE_FIELDS)) for i in range(len(loads))),
                labels=tuple((f"p{i}", f"load {c}") for i, c in enumerate(loads)))


def reduce_restore(env: SimEnv, cell: Cell, loads, result, name: str) -> np.ndarray:
    """20-80 restoring times (Liberty time units) per load; the output must
    end at its constant."""
    level, vdd = tie_level(cell), env.corner.voltage
    out = []
    for i, c in enumerate(loads):
        f = dict(zip(TIE_FIELDS, result[f"p{i}"]))
        if off_level(f["y1"] / vdd, level):
            raise CharacterisationError(f"{name} load {c}: output at {f['y1'] / vdd:.2f} of VDD at the end, "
                                        f"not restored to {level}")
        out.append(f["s1"] / env.t)
    return np.array(out)
