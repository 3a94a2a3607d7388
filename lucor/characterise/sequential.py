"""Characterisation of Lucor's positive-edge D flip-flop.

The cell (DFF_CELL) is the cell table's lucor_dfxtp_1.  Netlist: lucor/cells/dff.spice (node names and the
stored-state node S are documented there).

What is measured, all from the kit header's trip points, units and grids:

* CLK->Q tables (`clk_to_q`): one deck per captured data value (Q rising,
  Q falling) over the transition grid x a load grid passed in.  D is a DC
  source at the new value (settled for ever), Q starts at the old value via
  .ic on S, the clock is a driver-waveform ramp.  The same decks give the
  clock pin's rise/fall input charge.
* Setup / hold / t_c,CQ / t_d,CQ / t_race (`setup_hold`), after the thesis
  definition (sec. 3.3.1, eq. 3.1-3.3): T_D-Q(T_D-C) = T_D-C + T_C-Q, where
  T_D-C = t(CLK 50%) - t(D 50%) (positive: data before the edge).
    - t_c,CQ: C->Q with data settled (T_D-C = the settle time below).
    - t_setup: the T_D-C that minimises T_D-Q, found by golden-section
      search (absolute tolerance SETUP_XATOL_PS) inside a bracket found by
      golden expansion; t_d,DQ = T_D-Q there; t_d,CQ = C->Q there.
    - t_hold: data reaches the new value long before the edge and leaves it
      (back to the old value) at T_D-C = x <= 0 after the edge; x_h is the root
      of C->Q(x) = t_d,CQ (brentq, xtol HOLD_XTOL_PS) and t_hold = -x_h (time
      after the edge the data must stay; negative when the data may leave
      before the edge).
    - t_race = t_c,CQ - t_hold.
  Each function evaluation is one ngspice deck (dff_edge.sp), cached by the
  runner, so a repeated search costs nothing.  A failed capture is not
  given a value: every deck ends with a recovery clock edge, so the measured
  T_D-Q/C->Q of a failed capture is the real (long) one through that edge.
  "rise"/"fall" names the direction of the data transition being captured
  (= Q's direction).
* Leakage per (D, CLK, stored Q) state (`leakage`): one operating-point deck
  (op_states.sp) looping over the states with alterparam + .nodeset on the
  master and slave storage nodes; each state's Q is read back and checked.
* Pin capacitance (`pin_capacitance`): D from its input charge with the
  clock low (master transparent) and high; CLK from the CLK->Q decks, both
  edges.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from ..cells.table import CELLS, Cell, when_string
from ..sim.runner import Deck, echo_fields, run_decks, render_template
from .combinational import (EDGE_SPAN, breaks_line, check_windows, edge_pair, edge_step, largest_load,
                            load_share, run_refined, step_for)
from .common import LOGIC_TOL, CharacterisationError, SimEnv, fmt, off_level

DFF_CELL = CELLS["lucor_dfxtp_1"]

STATE_NODE = "S"          # slave storage node, v(S) = VDD * !IQ
MASTER_NODE = "M"         # master storage node, v(M) = VDD * D while CLK low

SETUP_XATOL_PS = 1.0      # golden-section stops when the bracket is this narrow
# brentq absolute tolerance on the hold offset.  C->Q climbs steeply near
# the hold root: at tt, rising data, clock 1.5 ns / data 0.01 ns it rises
# 12 ps per ps of offset, so a 1 ps tolerance left C->Q at the written hold
# 3.8 ps (1.0%) short of t_d,CQ (measured); 0.1 ps bounds that to ~1.2 ps
# for ~3 more decks per search.
HOLD_XTOL_PS = 0.1
# Smallest rise of C->Q above t_c,CQ the hold search takes as a disturbance
# (the hold target's floor).  Measured reason: at clock transition 1.5 ns,
# C->Q with data settled at T_D-C 0.3..3 ns scatters 363.7..364.9 ps (data
# arriving inside the slow clock ramp speeds the edge slightly), so
# t_d,CQ can sit 0.4 ps *below* t_c,CQ and the thesis's hold root does not
# exist; 1 ps is above that scatter and 0.3% of C->Q.
CQ_RISE_MIN_PS = 1.0
MAX_EXPANSIONS = 12       # bracket expansion steps before giving up
# near_bracket's closing points (aimed into a bracket before brentq takes
# over) and the range, as a factor either way, in which a secant is taken
# for the neighbour's slope (outside it: a cliff, e.g. a pulse too narrow to
# store next to one that stores).  Search parameters: they set the number
# of decks, not the criterion or its tolerance.
NEAR_CLOSING = 2
NEAR_SLOPE_RANGE = 4.0
GOLDEN = (1 + math.sqrt(5)) / 2
# Largest internal time step of the setup/hold decks (times
# env.edge.step_scale).  The step across every edge is set
# by ngspice's truncation-error control, tightened with trtol 0.05 (EDGE in
# lucor/sim/numerics.py), and this cap only bounds the quiet stretches, where
# nothing moves (a 14 ns tt deck: ~700 points instead of ~2800 at a 4.987 ps
# cap).  The cap is deliberately *not* a round number: a quiet circuit steps
# at exactly the cap, and a cap on the 10 ps lattice of the decks' PWL
# corners made ngspice land a few ulps short of a corner and abort with
# "timestep too small" (measured at ss_100C_1v60 with the former 10 ps cap);
# 499969 fs is prime, so no PWL corner of these decks is on its lattice.
# Measured (18 searches at tt_025C_1v80 -- both data edges x
# clock/data 0.01, 0.122, 1.5 ns -- and 10 at ss_100C_1v60 -- both edges x
# (0.01,0.01) (0.224,0.224) (5,5) (0.01,5) (5,0.01) ns --, Q load 14.94 fF):
#   ngspice time of the searches: tt 615 -> 145 s (x4.2), ss 865 -> 93 s
#   (x9.3); per deck x5.9 (tt) and x11.7 (ss).
#   Against the converged reference (the former 4.987 ps cap / default
#   trtol at step/4, i.e. a 1.247 ps cap), worst over the searches:
#   t_c,CQ 0.02 / 0.04 ps (tt / ss), t_d,DQ 0.03 / 0.26 ps, t_setup
#   0.47 / 0.64 ps (tolerance 1 ps), t_d,CQ 0.46 / 0.69 ps (0.79 / 0.92 of
#   its budget: t_d,CQ = t_d,DQ - t_setup, so it follows t_setup inside the
#   search's 1 ps tolerance), t_hold 1.26 / 2.30 ps (tests/unmet.toml).
#   The former setting against the same reference: t_c,CQ 0.09 / 0.24 ps,
#   t_d,DQ 0.48 / 0.60 ps, t_setup 1.03 / 3.26 ps, t_d,CQ 0.94 / 2.70 ps,
#   t_hold 4.13 / 5.10 ps -- the change moves results *towards* it, so
#   against the former values they move by about the former error (tt / ss:
#   t_c,CQ 0.09 / 0.25, t_d,DQ 0.51 / 0.69, t_setup 1.20 / 3.25, t_d,CQ
#   0.92 / 2.56, t_hold 4.34 / 7.17 ps).
#   One deck at fixed offsets (settled data, the setup point, the hold
#   root, the captured point nearest the capture cliff of each search),
#   C->Q against the reference: settled 0.01 / 0.02 ps, setup point
#   0.03 / 0.25 ps, hold root 0.20 / 0.64 ps, next to the cliff 0.72 /
#   1.59 ps (0.99 / 0.68 of budget; the former setting: 1.36 / 8.18 ps).
#   Refinement study of this setting (step/4 = cap 125 ps and trtol 0.0125;
#   reltol/10; Gear), worst over the searches, tt / ss:
#     step/4:    t_c,CQ 0.01 / 0.02, t_d,DQ 0.02 / 0.19, t_setup 0.41 / 0.71,
#                t_d,CQ 0.40 / 0.65, t_hold 1.07 / 2.23 ps
#     reltol/10: t_c,CQ 0.01 / 0.03, t_d,DQ 0.02 / 0.23, t_setup 0.47 / 0.62,
#                t_d,CQ 0.48 / 0.64, t_hold 2.49 / 2.26 ps
#     Gear:      t_c,CQ 0.02 / 0.07, t_d,DQ 0.04 / 0.20, t_setup 0.47 / 0.98,
#                t_d,CQ 0.54 / 0.98 (1.13 of budget, from t_setup's 0.98 ps
#                inside its tolerance), t_hold 2.00 / 1.97 ps
#   and per deck (C->Q at the offsets above) at most 0.81 of budget (0.59
#   ps next to the cliff, reltol/10, tt); elsewhere <= 0.24 of budget.
#   trtol 0.1 was x4.9 / x11.8 but moved t_setup 1.58 ps and t_d,CQ 1.42 ps
#   (1.64 of budget) from the reference at ss; a 200 ps cap with trtol 0.1
#   costs the same as 500 ps (the edges set the cost).
EDGE_TMAX_S = 499.969e-12

CLKQ_FIELDS = echo_fields("dff_clkq_point.sp")
EDGE1_FIELDS = echo_fields("dff_clkq_edge1.sp")
CHARGE_FIELDS = echo_fields("dff_charge_point.sp")
QUIET_FIELDS = echo_fields("dff_quiet_point.sp")
EDGE_FIELDS = echo_fields("dff_edge.sp")


def _ports(cell: Cell, mapping: dict) -> str:
    """The instance's nets in port order; an input `mapping` leaves out (the
    clear pin of a reset flip-flop) is tied to the rail of its inactive level."""
    def net(p):
        if p in mapping:
            return mapping[p]
        if p in cell.inputs and p == clear_pin(cell):
            return "vpwr" if inactive_level(cell, p) else "vgnd"
        raise KeyError(f"{cell.name}: no net for port {p}")
    return " ".join(net(p) for p in cell.ports) + f" {cell.name}"


def _ic(cell_instance: str, q_old: int, vdd: float) -> str:
    return f".ic v({cell_instance}.{STATE_NODE.lower()})={fmt(vdd * (1 - q_old))}"


# ----------------------------------------------------------------------------
# CLK->Q tables and CLK pin charge

def clkq_deck(env: SimEnv, new: int, points: list, cell: Cell = DFF_CELL, tag: str = "",
              quiet: bool = False, edges=None, clear: bool = False, clock: int = 0,
              first_edge: bool = False, second=None, c_ref: float | None = None) -> Deck:
    """One deck per captured value `new` (1: Q rises, 0: Q falls); `points`
    is a list of (clock transition, load) in Liberty units.  `quiet`: Q
    already holds `new`, so the clock edges switch nothing but the clock's
    own nodes (the clock pin's internal power).  `clear`: the clear pin's
    arc instead (new = 0; the clear pulses active then inactive with the
    clock static at `clock` and D 1, Q holding 1 before -- with the clock
    high the master holds 1 too, .ic on its node), the points' transitions
    the clear's.  `first_edge`: each point's transient stops
    FIRST_EDGE_TAIL_STEPS steps after the first edge's window
    (dff_clkq_edge1.sp, keys p<i>h, EDGE1_FIELDS; run_clkq_decks).
    `second` (not quiet, not first_edge): the indices of the points that
    run both edges; the others run their first edge alone, as first_edge
    (None: every point runs both).  `c_ref`: the load each point's settle
    windows are scaled against (combinational.load_share; None: the full
    windows)."""
    corner = env.corner
    vdd, trip = corner.voltage, corner.trip
    rises = bool(new)
    if clear and new:
        raise CharacterisationError(f"{cell.name} clear decks: Q falls or holds 0 (new = 0)")
    v0, v1 = (fmt(vdd), "0") if clear else ("0", fmt(vdd))
    blocks = []
    for i, (slew, load) in enumerate(points):
        e = edge_pair(env, slew, load_share(load, c_ref))
        tramp, settle, td, t_after, tstop = e.tramp, e.settle, e.td, e.t_after, e.tstop
        common = dict(key=f"p{i}", slew=fmt(slew), vdd=fmt(vdd), td=fmt(td), tramp=fmt(tramp), pw=fmt(settle),
                      per=fmt(2 * tstop), cload=fmt(load * env.c), tstep=fmt(e.tstep), tstop=fmt(tstop),
                      breaks=breaks_line(tstop, edges[i] if edges else (), env.numerics.step_scale),
                      t_before=fmt(td * 0.5), t_after=fmt(t_after), t_end=fmt(tstop - settle / 2))
        if quiet:
            blocks.append(render_template("dff_quiet_point.sp", v0=v0, v1=v1,
                                          **{k: v for k, v in common.items() if k != "vdd"}))
            continue
        alone = first_edge or (second is not None and i not in second)
        if alone:
            t1 = t_after + FIRST_EDGE_TAIL_STEPS * e.tstep
            late = [t50 for t50, r in (edges[i] if edges else ()) if t50 + EDGE_SPAN * abs(r) >= t_after]
            if late:
                raise CharacterisationError(f"{cell.name} point {i} (slew {slew}, load {load}): an edge window "
                                            f"ends after the first edge's settle ({late[0]:.4g} s)")
            common.pop("t_end")
            common.update(key=f"p{i}h", tstop=fmt(t1), t_margin=fmt(t1 - t_after),
                          breaks=breaks_line(t1, edges[i] if edges else (), env.numerics.step_scale))
        blocks.append(render_template(
            "dff_clkq_edge1.sp" if alone else "dff_clkq_point.sp", load=fmt(load), v0=v0, v1=v1,
            in_dir="fall" if clear else "rise",
            th_in=fmt((trip.input_fall if clear else trip.input_rise) * vdd),
            th_out=fmt((trip.output_rise if rises else trip.output_fall) * vdd),
            sl_lo=fmt((trip.slew_low_rise if rises else trip.slew_low_fall) * vdd),
            sl_hi=fmt((trip.slew_high_rise if rises else trip.slew_high_fall) * vdd), **common))
    pin = clear_pin(cell) if clear else cell.clock_pin
    high = " CLK high" if clear and clock else ""
    label = (f"{cell.name} {pin}, Q held at {new} {tag}".strip() if quiet
             else f"{cell.name} {pin}->Q ({'rise' if rises else 'fall'}){high} {tag}".strip())
    static = (f"VD d 0 {fmt(vdd)}\nVCLK clk 0 {fmt(vdd) if clock else 0}" if clear else f"VD d 0 {fmt(vdd * new)}")
    ic = _ic("xdut", new if quiet else 1 - new, vdd)
    if clear and clock:
        ic += f"\n.ic v(xdut.{MASTER_NODE.lower()})={fmt(vdd)}"
    text = render_template(
        "dff_tran.sp", title=label, section=corner.model_section, models=env.models,
        options=env.numerics.options(),
        temp=fmt(corner.temperature), subckt=env.subckt(cell), vdd=fmt(vdd),
        sources=f"{static}\nVIN in 0 pulse({v0} {v1} 1n 1n 1n 1n 10n)",
        ports=_ports(cell, {cell.data_pin: "d", cell.clock_pin: "clk" if clear else "in", "Q": "q",
                            "VPWR": "vpwr", "VGND": "vgnd", **({pin: "in"} if clear else {})}),
        ic=ic, points="\n".join(blocks))
    if quiet:
        expect = tuple((f"p{i}", len(QUIET_FIELDS)) for i in range(len(points)))
    else:
        expect = tuple((f"p{i}h", len(EDGE1_FIELDS)) if first_edge or (second is not None and i not in second)
                       else (f"p{i}", len(CLKQ_FIELDS)) for i in range(len(points)))
    return Deck(name=label, text=text, expect=expect)


@dataclass
class ClkQResult:
    points: list               # (clock transition, load)
    cell_rise: np.ndarray      # Liberty time units, per point
    cell_fall: np.ndarray
    rise_transition: np.ndarray
    fall_transition: np.ndarray
    clk_rise_charge: np.ndarray   # C, clock rising edge (mean of both decks)
    clk_fall_charge: dict         # point index -> C, clock falling edge: the points whose second edge ran
    e_q_rise: np.ndarray = None   # J, supply energy of the clock edge that raises Q
    e_q_fall: np.ndarray = None   # J, ... that lowers Q


def reduce_clkq(env: SimEnv, new: int, points: list, result, label: str, second=None):
    """(delay, transition, first edge's input charge -q1 per point, {point
    index: second edge's input charge q2}) of a run_clkq_decks result
    ({p<i>: {field: value}}); Q is checked before (y0) and after (y1) the
    first edge at every point and after the second (y2) at every point
    whose second edge ran, which must include `second` (None: every point)."""
    vdd, t = env.corner.voltage, env.t
    want_second = range(len(points)) if second is None else second
    delay, slew, q1, q2 = [], [], [], {}
    for i, pt in enumerate(points):
        vals = result[f"p{i}"]
        if i in want_second and "y2" not in vals:
            raise CharacterisationError(f"{label} point {i} (slew {pt[0]}, load {pt[1]}): its second edge did not run")
        for k, want in (("y0", 1 - new), ("y1", new), ("y2", new)):
            if k in vals and off_level(vals[k] / vdd, want):
                raise CharacterisationError(
                    f"{label} point {i} (slew {pt[0]}, load {pt[1]}): Q at {k} is "
                    f"{vals[k] / vdd:.2f} of VDD, expected {want}")
        delay.append(vals["d1"])
        slew.append(vals["s1"])
        q1.append(vals["q1"])
        if "q2" in vals:
            q2[i] = vals["q2"]
    return (np.array(delay) / t, np.abs(slew) / t / env.corner.trip.slew_derate, -np.array(q1), q2)


# A latch opens while its enable ramps (its local inverters and gate switch
# inside the ramp, before Q's edge), so its GATE->Q decks also get the
# output-edge step rule across the enable's ramp, as if it were an edge of
# 20-80 time LATCH_RAMP_SPAN x the ramp: points every 0.2 % of the ramp over
# its middle 36 %, where the ramp rule's step (capped at 9.97 ps) is coarser.
# Measured (lucor_dlxtp_1, GATE->Q cell_fall, 1.5 ns, 1.36 fF): without it
# step/4 moved the delay +0.53 % and Gear -1.16 % at ff_n40C_1v95 (Gear
# -0.25 % at tt); with it (80.91 -> 81.32 ps at ff, the reference family
# 81.33 ps) step/4 moves it +0.007 %, Gear -0.09 %; a span of 0.03 gave the
# same value.  Over 9 points (0.122 / 0.651 / 1.5 ns x 1.36 / 15.0 /
# 183.8 fF), both Q edges: step/4 <= 0.068 % (tt) / 0.102 % (ff), Gear
# <= 0.105 % / 0.136 % (MOVE_TIMING 0.2 %).
LATCH_RAMP_SPAN = 0.06
# The edge-refined run (run_clkq_decks) simulates each point's first edge
# alone: the second edge (the clock falling with Q held; a clear's release)
# has no output edge, so the step rule asks nothing new of it, and its
# fields (y2: Q still held; q2: the pin's charge; e2) stay the ramp-rule
# run's.  The transient stops FIRST_EDGE_TAIL_STEPS ramp-rule steps after
# the first edge's settle (its last measurement, at t_after): ngspice's
# steps up to there do not depend on the stop time (its largest step is
# the ramp rule's step, not tstop/50, at every grid transition).
# Measured at tt_025C_1v80 (the three sequential cells' 7x7 CLK->Q, GATE->Q
# and both clear-arc decks, 8 edge-refined decks of 17..29 points, rerun
# against the whole-transient rerun on a copy of one cache): every
# first-edge field (y0 y1 d1 s1 q1 e1) identical to the printed digit at
# every refined point; the second edge's fields now the ramp-rule run's
# (q2 within 1.6e-3 relative at the refined points; of them only the grid's
# centre point is written -- a pin's charge -- where CLK's is unchanged and
# RESET_B's release charge moves 3.3e-5 relative); the edge-refined decks'
# ngspice time dfxtp 85.5 -> 36.5 s, dfrtp 241.0 -> 111.7 s, the latch's
# GATE->Q 161.7 -> 83.2 s (analysis time as recorded, 6 workers on a shared
# 8-core host).
FIRST_EDGE_TAIL_STEPS = 20


def run_clkq_decks(env: SimEnv, jobs: list, executor=None, cache=None, cell: Cell = DFF_CELL,
                   stats=None, clear: bool = False, clock: int = 0, second=None, scaled: bool = True) -> list:
    """jobs: [(new, points, tag)].  The time-step rule of the arc decks
    (lucor.characterise.combinational.run_arc_decks): a run at the ramp
    rule, then the points whose Q edge asks for a finer step again with
    breakpoints across that edge (and, for a latch, across the enable's
    ramp: LATCH_RAMP_SPAN).  `second`: the indices of the points whose
    second edge runs (None: every point; the others run their first edge
    alone in the ramp-rule run too, SECOND_EDGE_SAMPLE).  Returns per job
    {p<i>: {field: value}} (CLKQ_FIELDS; a point whose second edge did not
    run has only EDGE1_FIELDS) with the refined points' values in place,
    and the decks' names.  `scaled`: each point's settle windows scaled to
    its load against the job's largest (combinational.load_share), Q checked
    settled at the end of every shortened window (check_settled); False:
    the full windows (the load-grid probes)."""
    trip, scale = env.corner.trip, env.numerics.step_scale

    def edges_of(new, pts, res):
        edges = {}
        for i, (slew, _) in enumerate(pts):
            e = edge_pair(env, slew)
            vals = (dict(zip(CLKQ_FIELDS, res[f"p{i}"])) if f"p{i}" in res.values
                    else dict(zip(EDGE1_FIELDS, res[f"p{i}h"])))
            r = abs(vals["s1"])
            t_in = e.td + (1 - trip.input_fall if clear else trip.input_rise) * e.tramp
            found = [(t_in + vals["d1"], r)] if e.tstep > edge_step(r, scale) else []
            ramp = LATCH_RAMP_SPAN * e.tramp
            if cell.is_latch and e.tstep > edge_step(ramp, scale):
                found.append((t_in, ramp))          # the enable's ramp, where the latch opens
            if found:
                edges[i] = found
        return edges

    # what each deck is: (new, c_ref), c_ref the whole job's largest load (the
    # edge-refined rerun of a few of its points keeps their windows)
    c_refs = [largest_load(pts) if scaled else None for _, pts, _ in jobs]
    out = run_refined([((new, c), pts, tag) for (new, pts, tag), c in zip(jobs, c_refs)],
                      lambda w, pts, tag, edges: clkq_deck(env, w[0], pts, cell, tag, edges=edges,
                                                           clear=clear, clock=clock,
                                                           first_edge=edges is not None,
                                                           second=second, c_ref=w[1]),
                      lambda w, pts, res: edges_of(w[0], pts, res), executor, cache, stats)
    merged = [merge_first_edge(m) for m, _ in out]
    vdd = env.corner.voltage
    for (new, pts, _), c_ref, values, (_, name) in zip(jobs, c_refs, merged, out):
        # Q after the first edge and, where it ran, after the second: at `new` both times
        check_windows(name, pts, c_ref, lambda i: [(key, values[f"p{i}"][key] / vdd, new) for key in ("y1", "y2")
                                                    if key in values[f"p{i}"]])
    return merged, [n for _, n in out]


def merge_first_edge(values: dict) -> dict:
    """A CLK->Q run's {key: values} as {p<i>: {field: value}}: each point's
    both-edge run (key p<i>, CLKQ_FIELDS) with its first-edge-alone run (key
    p<i>h, EDGE1_FIELDS: the edge-refined run's, or the ramp-rule run's of a
    point whose second edge was not run) in place of its first edge's
    fields; the second edge's fields (y2, q2, e2) are the ramp-rule run's."""
    out = {k: dict(zip(CLKQ_FIELDS, v)) for k, v in values.items() if not k.endswith("h")}
    for k, v in values.items():
        if k.endswith("h"):
            out.setdefault(k[:-1], {}).update(zip(EDGE1_FIELDS, v))
    return out


# The 7x7 CLK->Q, GATE->Q and clear-arc decks run each point's second edge
# (the clock falling with Q held; the clear's release) only at the load
# grid's centre load, every transition (second_edge_sample); the other
# points run their first edge alone (dff_clkq_edge1.sp), in the ramp-rule
# run as in the edge-refined one.  What the second edge's fields feed:
# q2 -- the pin's charge on that edge, written only at the grid's centre
# point (CLK's fall_capacitance, RESET_B's rise_capacitance: pin_capacitance);
# e2 -- nothing (the clock pin's and the clear's own energy come from the
# quiet decks, clock_power / clear_power); y2 -- the check that Q stays held
# through the second edge, kept at every transition at the centre load (the
# quiet decks check the same edge at the same points for the clock and the
# clock-low clear: Q already holding D, no history of the first edge; Q's
# load is outside the storage loop, behind the output inverter, so the
# other loads add no state the check can see).  Measured at tt_025C_1v80
# (`PYTHONPATH=. python3 scripts/second_edge_compare.py <7e738e1's
# sequential.py> <out> 1 lucor_dfxtp_1 lucor_dfrtp_1 lucor_dlxtp_1` on
# 53e033c: both versions at once on one deck pool of one worker, a fresh
# cache each, the same load grids, an 8-core host shared with other work,
# load average 21-25): every value the decks feed identical (the CLK->Q,
# GATE->Q and both clear-arc tables, the clock's and the clear's first-edge
# charges and energies, Q's and the clear's internal power, every pin
# capacitance; CLK's fall and RESET_B's rise charge at the 7 points they
# still run); the same 16 decks, ngspice analysis time 490.7 -> 343.1 s
# (dfxtp 108.6 -> 80.1, dfrtp 279.3 -> 193.8, the latch 102.8 -> 69.2 s;
# the ramp-rule runs 381.2 -> 230.0 s, the edge-refined runs, unchanged,
# 109.5 -> 112.9 s), the unchanged decks beside them (quiet, charge) 46.5 ->
# 43.8 s.
def second_edge_sample(points: list, loads) -> set:
    """Indices of `points` (transition, load) at the load grid's centre load."""
    centre = loads[len(loads) // 2]
    return {i for i, (_, c) in enumerate(points) if c == centre}


def first_edge_energy(env: SimEnv, result, n: int) -> np.ndarray:
    """Supply energy (J) of each point's first edge, of a run_clkq_decks result."""
    return np.array([-env.corner.voltage * result[f"p{i}"]["e1"] for i in range(n)])


def clk_to_q(env: SimEnv, loads, executor=None, cache=None, cell: Cell = DFF_CELL, stats=None) -> ClkQResult:
    """CLK->Q NLDM tables over corner.transition_grid x `loads` (Liberty
    units); arrays are flattened row-major (transition, load)."""
    points = [(s, c) for s in env.corner.transition_grid for c in loads]
    tag = f"{len(env.corner.transition_grid)}x{len(loads)}"
    second = second_edge_sample(points, loads)
    (rise, fall), names = run_clkq_decks(env, [(1, points, tag), (0, points, tag)], executor, cache, cell, stats,
                                         second=second)
    cr, rt, qr1, qf1 = reduce_clkq(env, 1, points, rise, names[0], second)
    cf, ft, qr0, qf0 = reduce_clkq(env, 0, points, fall, names[1], second)
    return ClkQResult(points, cr, cf, rt, ft, (qr1 + qr0) / 2, {i: (qf1[i] + qf0[i]) / 2 for i in sorted(second)},
                      first_edge_energy(env, rise, len(points)), first_edge_energy(env, fall, len(points)))


def edge_energy(env: SimEnv, result, n: int, fields) -> tuple:
    """Supply energy (J) of each point's first and second edge."""
    vdd = env.corner.voltage
    i1, i2 = fields.index("e1"), fields.index("e2")
    e1 = np.array([-vdd * result[f"p{i}"][i1] for i in range(n)])
    e2 = np.array([-vdd * result[f"p{i}"][i2] for i in range(n)])
    return e1, e2


def clock_power(env: SimEnv, loads, clkq: ClkQResult, executor=None, cache=None, cell: Cell = DFF_CELL,
                stats=None) -> tuple:
    """Internal energy (Liberty units) of the clock pin with Q held (rise,
    fall per transition) and of Q's switching on top of it (rise, fall per
    (transition, load)).  The CLK pin's power is spent on every clock edge;
    Q's is the extra when the edge also switches Q, less C_load VDD^2 on a
    rising Q (STA's switching power)."""
    g = env.corner.transition_grid
    load = loads[len(loads) // 2]
    pts = [(s, load) for s in g]
    decks = [clkq_deck(env, new, pts, cell, tag="power", quiet=True) for new in (1, 0)]
    res = run_decks(decks, executor, cache)
    if stats is not None:
        stats.add(res)
    vdd = env.corner.voltage
    for d, r, new in zip(decks, res, (1, 0)):
        for i in range(len(pts)):
            y0, y1 = r[f"p{i}"][0], r[f"p{i}"][1]
            if off_level(y0 / vdd, new) or off_level(y1 / vdd, new):
                raise CharacterisationError(f"{d.name} point {i}: Q moved ({y0:.3f} -> {y1:.3f} V)")
    quiet = [edge_energy(env, r, len(pts), QUIET_FIELDS) for r in res]
    clk_rise = (quiet[0][0] + quiet[1][0]) / 2
    clk_fall = (quiet[0][1] + quiet[1][1]) / 2
    n_l = len(loads)
    c_l = np.array([c for _, c in clkq.points]) * env.c
    base = np.repeat(clk_rise, n_l)
    q_rise = (clkq.e_q_rise - base - c_l * vdd ** 2) / env.c
    q_fall = (clkq.e_q_fall - base) / env.c
    return (clk_rise / env.c, clk_fall / env.c), (q_rise, q_fall)


# ----------------------------------------------------------------------------
# Setup / hold

@dataclass
class EdgeEval:
    x: float          # T_D-C (Liberty time units)
    cq: float         # C->Q of the last Q crossing to the new value
    dq: float         # D->Q of the same crossing
    captured: bool    # True if that crossing follows the sampling edge
    qpk: float = 0.0  # Q's highest value between the reference and the recovery edge (of VDD)


@dataclass
class Timeline:
    """Absolute times (s) of one setup/hold deck for given slews."""
    tr_c: float
    tr_d: float
    settle: float
    t_clk50: float      # 50% point of the sampling edge
    t_fall: float       # start of the clock's falling ramp
    t3: float           # start of the recovery rising edge
    tstop: float


# Settling time of the setup/hold decks' quiet stretches: the ramp plus
# EDGE_SETTLE_TRANSITIONS x the header's max transition (the arc decks use 4,
# for an output at the largest load; these decks load Q with the grid's
# centre load).  Measured at tt, clock and data 0.122 ns, 5 fF: 4 -> 2 moved
# t_c,CQ by 0.003 / 0.04 ps (rise / fall), t_setup by 0.01 ps, t_d,CQ by
# 0.01 ps (t_hold by 0.7 / 0.8 ps: its own conditioning, tests/unmet.toml),
# for 35 % less ngspice time.
EDGE_SETTLE_TRANSITIONS = 2


def timeline(env: SimEnv, clk_slew: float, data_slew: float) -> Timeline:
    c = env.corner
    tr_c = c.driver.full_swing_time(clk_slew) * env.t
    tr_d = c.driver.full_swing_time(data_slew) * env.t
    settle = max(tr_c, tr_d) + EDGE_SETTLE_TRANSITIONS * c.max_transition * env.t
    td0 = max(tr_c, tr_d, 0.1e-9)
    # data may change as early as `settle` before the sampling edge
    t2 = td0 + settle + tr_d
    t_clk50 = t2 + c.trip.input_rise * tr_c
    t_fall = t2 + tr_c + settle
    # the recovery edge: data may leave up to `settle` after the edge and
    # return `settle` before this edge
    t3 = max(t_fall + tr_c + settle, t_clk50 + settle + tr_d + settle + tr_d)
    return Timeline(tr_c, tr_d, settle, t_clk50, t_fall, t3, t3 + tr_c + settle)


def captured(tl: Timeline, tc: float, cq: float) -> bool:
    """Q's last crossing to the new value (at tc + cq, s) comes before the
    recovery edge: the sampling edge captured the data."""
    return tc + cq < tl.t3


def _pwl(points) -> str:
    return " ".join(f"{fmt(t)} {fmt(v)}" for t, v in points)


def _ramp(env: SimEnv, t50: float, frm: int, to: int, tr: float) -> list:
    """A driver-waveform ramp (linear, full swing `tr` s) whose trip point
    (the header's input threshold of its direction) is at `t50`."""
    trip, vdd = env.corner.trip, env.corner.voltage
    frac = trip.input_rise if to > frm else 1 - trip.input_fall
    start = t50 - frac * tr
    return [(start, vdd * frm), (start + tr, vdd * to)]


def inactive_level(cell: Cell, pin: str) -> int:
    """The level at which an asynchronous control input (the `ff` group's
    clear: "!RESET_B" is active low) leaves the cell alone."""
    clear = (cell.ff or {}).get("clear", "")
    if clear.lstrip("!") != pin:
        raise CharacterisationError(f"{cell.name}: {pin} is not the ff group's clear pin")
    return 1 if clear.startswith("!") else 0


def clear_pin(cell: Cell) -> str | None:
    """The ff group's clear pin (None: the cell has no asynchronous clear)."""
    clear = (cell.ff or {}).get("clear")
    return clear.lstrip("!") if clear else None


@dataclass(frozen=True)
class EdgeStim:
    """One setup/hold/recovery/removal/pulse-width deck's stimulus (times in s)."""
    waves: dict         # input pin -> PWL points [(t, v)]; other inputs held at their inactive level
    ic: str             # .ic lines
    ref: tuple          # (pin, "rise"|"fall"): the reference edge (C of C->Q)
    con: tuple          # (pin, crossing number): the constrained pin's measured edge
    con_rises: bool
    t_before: float     # Q sampled here (old value)
    t_end: float        # ... and here (new value, after the recovery edge)
    t3: float           # start of the recovery edge (a crossing after it was not captured)
    tstop: float
    tr_min: float       # the shortest ramp (sets the output step)
    t_pk0: float = None  # start of Q's peak window (default t_before)
    pk: str = "max"      # Q's peak: its highest ("max") or lowest ("min") value in the window


def _edge_text(env: SimEnv, cell: Cell, label: str, stim: EdgeStim, new: int, load: float) -> str:
    c = env.corner
    vdd, trip = c.voltage, c.trip
    rises = bool(new)
    lines = []
    clk = cell.clock_pin
    for p in [clk] + [p for p in cell.inputs if p != clk]:
        node = p.lower()
        if p in stim.waves:
            lines.append(f"V{p.upper()} {node} 0 pwl({_pwl(stim.waves[p])})")
        else:
            lines.append(f"V{p.upper()} {node} 0 {fmt(vdd * inactive_level(cell, p))}")
    ref_pin, ref_dir = stim.ref
    th_ref = trip.input_rise if ref_dir == "rise" else trip.input_fall
    return render_template(
        "dff_edge.sp", title=label, section=c.model_section, models=env.models,
        options=env.edge.options(),
        temp=fmt(c.temperature), subckt=env.subckt(cell), vdd=fmt(vdd),
        sources="\n".join(lines), cload=fmt(load * env.c),
        ports=_ports(cell, {**{p: p.lower() for p in cell.inputs}, cell.outputs[0]: "q",
                            "VPWR": "vpwr", "VGND": "vgnd"}),
        ic=stim.ic, tstep=fmt(step_for(stim.tr_min, env.edge.step_scale)), tstop=fmt(stim.tstop),
        tmax=fmt(EDGE_TMAX_S * env.edge.step_scale),
        t_end=fmt(stim.t_end), t_before=fmt(stim.t_before),
        ref=ref_pin.lower(), th_ref=fmt(th_ref * vdd), ref_dir=ref_dir,
        con=stim.con[0].lower(), con_cross=stim.con[1],
        th_con=fmt((trip.input_rise if stim.con_rises else trip.input_fall) * vdd),
        th_q=fmt((trip.output_rise if rises else trip.output_fall) * vdd),
        q_dir="rise" if rises else "fall", pk=stim.pk, pk_what={"max": "highest", "min": "lowest"}[stim.pk],
        t_pk0=fmt(stim.t_before if stim.t_pk0 is None else stim.t_pk0), t_pk1=fmt(stim.t3))


def _clock_wave(env: SimEnv, tl: Timeline) -> list:
    """Sampling edge, fall, recovery edge (the setup/hold decks' clock)."""
    vdd, trip = env.corner.voltage, env.corner.trip
    return [(0, 0), (tl.t_clk50 - trip.input_rise * tl.tr_c, 0),
            (tl.t_clk50 + (1 - trip.input_rise) * tl.tr_c, vdd),
            (tl.t_fall, vdd), (tl.t_fall + tl.tr_c, 0), (tl.t3, 0), (tl.t3 + tl.tr_c, vdd)]


def edge_deck(env: SimEnv, mode: str, new: int, clk_slew: float, data_slew: float,
              load: float, x: float, cell: Cell = DFF_CELL) -> Deck:
    """One offset `x` = T_D-C (Liberty units).  mode "setup": D goes old->new
    at the offset and stays.  mode "hold": D is new long before the edge and
    goes back to old at the offset (x < 0: after the edge), then new again
    before the recovery edge.  mode "release" (cells with a clear pin): the
    clear is active from the start (Q cleared, so `new` must be 1), D is new
    throughout, and the clear is released at the offset (T_R-C; the
    recovery and removal searches).  A latch (setup and hold): the edge is
    the enable's closing (falling) edge, the enable high (transparent) from
    the start, and the recovery edge opens it again (_latch_stim)."""
    tl = timeline(env, clk_slew, data_slew)
    xs = x * env.t
    if not abs(xs) <= tl.settle * (1 + 1e-9):        # x_settled itself, to rounding
        raise CharacterisationError(f"{cell.name} {mode} offset {x} outside +-settle "
                                    f"{tl.settle / env.t:.4g}")
    old = 1 - new
    vdd = env.corner.voltage
    d_pin = cell.data_pin
    t_dx = tl.t_clk50 - xs
    if mode in ("setup", "hold"):
        waves, con, con_rises = _data_waves(env, tl, mode, d_pin, new, t_dx)
    elif mode == "release":
        r_pin = clear_pin(cell)
        if r_pin is None or new != 1:
            raise CharacterisationError(f"{cell.name} release deck: needs a clear pin and new = 1")
        off = inactive_level(cell, r_pin)
        waves = {d_pin: [(0, vdd * new), (tl.tstop, vdd * new)],
                 r_pin: [(0, vdd * (1 - off))] + _ramp(env, t_dx, 1 - off, off, tl.tr_d)}
        con, con_rises = (r_pin, 1), bool(off)
    else:
        raise ValueError(mode)
    t_end = tl.t3 + tl.tr_c + tl.settle / 2
    if cell.is_latch:
        stim = _latch_stim(env, tl, cell, mode, new, waves, con, con_rises, t_end)
    else:
        waves[cell.clock_pin] = _clock_wave(env, tl)
        stim = EdgeStim(waves, _ic("xdut", old, vdd), (cell.clock_pin, "rise"), con, con_rises,
                        tl.t_clk50 - env.corner.trip.input_rise * tl.tr_c, t_end,
                        tl.t3, tl.tstop, min(tl.tr_c, tl.tr_d))
    label = (f"{cell.name} {mode} ({'rise' if new else 'fall'}) clk {fmt(clk_slew)} data {fmt(data_slew)} "
             f"load {fmt(load)} T_D-C {x:.6f}")
    return Deck(name=label, text=_edge_text(env, cell, label, stim, new, load),
                expect=(("edge", len(EDGE_FIELDS)),))


def _data_waves(env: SimEnv, tl: Timeline, mode: str, d_pin: str, new: int, t_dx: float) -> tuple:
    """D's PWL of a setup or hold deck, its measured crossing and direction
    (edge_deck): setup: old->new at t_dx; hold: new long before the edge,
    old at t_dx, new again long before the recovery edge."""
    vdd, old = env.corner.voltage, 1 - new
    if mode == "setup":
        return {d_pin: [(0, vdd * old)] + _ramp(env, t_dx, old, new, tl.tr_d)}, (d_pin, 1), bool(new)
    t_first = tl.t_clk50 - tl.settle - tl.tr_d           # new long before the edge
    t_back = tl.t3 - tl.settle                           # new again long before edge 3
    return ({d_pin: [(0, vdd * old)] + _ramp(env, t_first, old, new, tl.tr_d)
             + _ramp(env, t_dx, new, old, tl.tr_d) + _ramp(env, t_back, old, new, tl.tr_d)},
            (d_pin, 2), not new)


def _latch_stim(env: SimEnv, tl: Timeline, cell: Cell, mode: str, new: int, waves: dict, con, con_rises,
                t_end: float) -> EdgeStim:
    """A latch's setup/hold stimulus: the enable high from the start (Q
    follows D: old, .ic on S), its closing edge's trip point at t_clk50 (the
    reference edge of T_D-C), low, then the recovery edge opening it at t3.
    Q is sampled (old) at half the time before D first moves.  The hold
    deck's Q holds new from D's first arrival on, so its peak window starts
    at the closing ramp and takes Q's excursion towards old (max for new 0,
    min for new 1: the hold search's criterion)."""
    if mode not in ("setup", "hold"):
        raise CharacterisationError(f"{cell.name}: a latch has no {mode} deck")
    vdd = env.corner.voltage
    close = _ramp(env, tl.t_clk50, 1, 0, tl.tr_c)
    waves[cell.clock_pin] = [(0, vdd)] + close + [(tl.t3, 0), (tl.t3 + tl.tr_c, vdd)]
    t_move = waves[cell.data_pin][1][0]              # D's first ramp starts here
    return EdgeStim(waves, _ic("xdut", 1 - new, vdd), (cell.clock_pin, "fall"), con, con_rises,
                    t_move / 2, t_end, tl.t3, tl.tstop, min(tl.tr_c, tl.tr_d),
                    t_pk0=close[0][0] if mode == "hold" else None,
                    pk="min" if (mode == "hold" and new) else "max")


# ----------------------------------------------------------------------------
# Pulse-width decks

# The pulse-width decks' pulses: (pin kind, level) -> which input pulses.
# "clk high": the clock rises (the sampling edge, D settled at the new value
# long before) and falls again after the width; "clk low": the clock, high
# with D changed to the new value while the master was opaque, falls and
# rises again after the width (the capturing edge closes the pulse);
# "clear low": the clear pin pulses active with Q holding 1 (D 0), and Q
# must end cleared.  Each deck ends with a recovery clock pulse that stores
# the new value whatever the pulse did.
PULSES = ("clk high", "clk low", "clear low")


def cell_pulses(cell: Cell) -> tuple:
    """The pulses a sequential cell's min_pulse_width covers: the clock high
    and low, and the clear's active level if it has one; a latch's enable
    high (the pulse that opens it and must store D)."""
    if cell.is_latch:
        return PULSES[:1]
    return PULSES if clear_pin(cell) else PULSES[:2]


def pulse_values(pulse: str) -> tuple:
    """The values Q takes after the pulse that are searched (the written
    width is the larger): both for the clock, 0 for a clear."""
    return (0,) if pulse == "clear low" else (1, 0)


@dataclass(frozen=True)
class PulseTimeline:
    tr: float           # full-swing time of every ramp (s)
    settle: float
    t_on50: float       # trip point of the pulse's first edge
    t3: float           # start of the recovery clock edge
    t_end: float        # Q read (the new value) after the recovery edge
    tstop: float


# Q is read a whole `settle` after the recovery edge's ramp (the setup/hold
# decks read it after half of one, at the grid's centre load), because the
# pulse widths are searched over the output's whole load grid
# (pulse_over_loads) and a pulse that does not store leaves Q to the
# recovery edge.  Measured at the grid's largest load, clock transition
# 0.01 ns (t_end was t3 + 1.525 ns): Q reached 0.9 VDD rising 2.55 / 2.64 /
# 2.60 ns after the recovery edge at tt / ss / ff (C->Q 1.15 / 1.23 / 1.19
# ns, then Q's slow rise into 183 / 143 / 203 fF) and 0.1 VDD falling 1.41 /
# 1.76 / 1.08 ns -- so at 183 fF the rising-data decks of every narrow pulse
# ended with Q at 0.65 VDD (a named error), at ss the falling ones too.  Now
# 3.03 ns (0.39 ns after the slowest, ss rising); at 1.5 ns (tt) / 5 ns (ss)
# the tail is 5.5 / 11.3 ns against 3.94 / 7.45 ns needed.  Nothing before
# t3 changes (the transient up to there is the same deck).
def pulse_timeline(env: SimEnv, slew: float, width_max: float) -> PulseTimeline:
    """`width_max` (s): the widest pulse this timeline must hold."""
    c = env.corner
    tr = c.driver.full_swing_time(slew) * env.t
    settle = tr + EDGE_SETTLE_TRANSITIONS * c.max_transition * env.t
    t_on50 = max(tr, 0.1e-9) + tr + settle + tr
    t3 = t_on50 + width_max + 2 * (tr + settle)
    t_end = t3 + tr + settle
    return PulseTimeline(tr, settle, t_on50, t3, t_end, t_end + tr)


def pulse_wave(t_on50: float, width: float, tr: float, lo: float, hi: float, th_on: float,
               th_off: float) -> list:
    """A pulse from `lo` to `hi` and back (hi < lo: a low pulse): linear
    ramps of full swing `tr`, the first edge's trip point (fraction th_on of
    the swing) at t_on50 and the second's (th_off) `width` later.  When the
    ramps overlap (a pulse narrower than its ramps) the pulse is clipped
    where they meet and does not reach `hi`."""
    s1 = t_on50 - th_on * tr                    # first ramp: lo -> hi over [s1, s1 + tr]
    s2 = t_on50 + width - (1 - th_off) * tr     # second ramp: hi -> lo over [s2, s2 + tr]
    if s2 >= s1 + tr:
        return [(0, lo), (s1, lo), (s1 + tr, hi), (s2, hi), (s2 + tr, lo)]
    if s2 + tr <= s1:
        raise CharacterisationError(f"pulse of width {width:.4g} s has no top (ramps {tr:.4g} s)")
    tm = (s1 + s2 + tr) / 2                     # where the two ramps meet
    vm = lo + (hi - lo) * (tm - s1) / tr
    return [(0, lo), (s1, lo), (tm, vm), (s2 + tr, lo)]


def pulse_deck(env: SimEnv, pulse: str, new: int, slew: float, load: float, width: float,
               cell: Cell = DFF_CELL, width_max: float = None) -> Deck:
    """One pulse of `width` (Liberty units, trip point to trip point) on the
    pin of `pulse` (PULSES), every ramp of transition `slew`; Q goes from
    !new to new ("clear low": new must be 0).  C->Q is measured from the
    pulse's capturing edge (clk high: its rising edge; clk low: its closing
    rising edge; clear low: its falling edge) to Q's last crossing."""
    c, vdd, trip = env.corner, env.corner.voltage, env.corner.trip
    w, width_max = width * env.t, width_max or width
    tl = pulse_timeline(env, slew, width_max * env.t)
    if not 0 < width <= width_max * (1 + 1e-9):
        raise CharacterisationError(f"{cell.name} {pulse} pulse width {width} outside (0, {width_max}]")
    clk, d_pin = cell.clock_pin, cell.data_pin
    old = 1 - new
    recovery = [(tl.t3, 0), (tl.t3 + tl.tr, vdd)]
    ic = _ic("xdut", old, vdd)
    if pulse == "clk high":
        waves = {d_pin: [(0, vdd * old)] + _ramp(env, tl.tr, old, new, tl.tr),
                 clk: pulse_wave(tl.t_on50, w, tl.tr, 0, vdd, trip.input_rise, trip.input_fall) + recovery}
        ref = (clk, "rise")
    elif pulse == "clk low":
        # clock high from the start (master opaque, holding old: .ic on M too)
        ic += f"\n.ic v(xdut.{MASTER_NODE.lower()})={fmt(vdd * old)}"
        p = pulse_wave(tl.t_on50, w, tl.tr, vdd, 0, 1 - trip.input_fall, 1 - trip.input_rise)
        t_off = p[-1][0] + tl.settle                            # the recovery: fall, then rise at t3
        waves = {d_pin: [(0, vdd * old)] + _ramp(env, tl.tr, old, new, tl.tr),
                 clk: p + [(t_off, vdd), (t_off + tl.tr, 0)] + recovery}
        ref = (clk, "rise")
    elif pulse == "clear low":
        r_pin = clear_pin(cell)
        if r_pin is None or new != 0:
            raise CharacterisationError(f"{cell.name} clear pulse: needs a clear pin and new = 0")
        on = 1 - inactive_level(cell, r_pin)
        hi, lo = vdd * (1 - on), vdd * on
        waves = {d_pin: [(0, vdd), *_ramp(env, tl.tr, 1, 0, tl.tr)],
                 r_pin: pulse_wave(tl.t_on50, w, tl.tr, hi, lo, *(
                     (1 - trip.input_fall, 1 - trip.input_rise) if on == 0 else (trip.input_rise, trip.input_fall))),
                 clk: [(0, 0)] + recovery}
        ref = (r_pin, "fall" if on == 0 else "rise")
    else:
        raise ValueError(pulse)
    stim = EdgeStim(waves, ic, ref, (d_pin, 1), bool(new if pulse != "clear low" else 0),
                    tl.t_on50 - tl.tr, tl.t_end, tl.t3, tl.tstop, tl.tr)
    label = f"{cell.name} {pulse} pulse ({'rise' if new else 'fall'}) slew {fmt(slew)} load {fmt(load)} W {width:.6f}"
    return Deck(name=label, text=_edge_text(env, cell, label, stim, new, load),
                expect=(("edge", len(EDGE_FIELDS)),))


class _Evaluator:
    """Runs one deck per offset (or pulse width: mode one of PULSES, x the
    width; clk_slew the pulse's transition) -- cached by the runner and
    memoised here -- and counts the simulations."""

    def __init__(self, env, mode, new, clk_slew, data_slew, load, executor, cache, cell, width_max=None):
        self.args = (env, mode, new, clk_slew, data_slew, load)
        self.executor, self.cache, self.cell = executor, cache, cell
        self.width_max = width_max
        self.memo: dict = {}
        self.decks = 0
        self.cached = 0
        self.sim_time = 0.0
        self.cached_time = 0.0

    def deck(self, x: float) -> Deck:
        env, mode, new, clk_slew, data_slew, load = self.args
        if mode in PULSES:
            return pulse_deck(env, mode, new, clk_slew, load, x, self.cell, self.width_max)
        return edge_deck(env, mode, new, clk_slew, data_slew, load, x, self.cell)

    def t3(self) -> float:
        env, mode, _, clk_slew, data_slew, _ = self.args
        if mode in PULSES:
            return pulse_timeline(env, clk_slew, self.width_max * env.t).t3
        return timeline(env, clk_slew, data_slew).t3

    def __call__(self, x: float) -> EdgeEval:
        x = float(x)
        if x in self.memo:
            return self.memo[x]
        env, mode, new, clk_slew, data_slew, load = self.args
        deck = self.deck(x)
        (res,) = run_decks([deck], self.executor, self.cache)
        self.decks += 1
        self.cached += res.cached
        self.sim_time += 0.0 if res.cached else res.sim_time
        self.cached_time += res.sim_time if res.cached else 0.0
        q0, q1, tc, cq, dq, qpk = res["edge"]
        vdd = env.corner.voltage
        if off_level(q0 / vdd, 1 - new) or off_level(q1 / vdd, new):
            raise CharacterisationError(f"{deck.name}: Q went {q0 / vdd:.2f}->{q1 / vdd:.2f} of VDD "
                                        f"around the edges, expected {1 - new}->{new}")
        ev = EdgeEval(x, cq / env.t, dq / env.t, tc + cq < self.t3(), qpk / vdd)
        self.memo[x] = ev
        return ev


def expand_bracket(f, x0: float, f0: float, step: float, direction: int, stop, limit: float):
    """Walk from (x0, f0) in `direction` (+1 / -1), the step growing by
    GOLDEN after each point, each point clamped to +-`limit`, until
    `stop(f(x))` or the limit is reached (at most MAX_EXPANSIONS points).
    Returns (x_prev, f_prev, x, f): the last point before the one that
    ended the walk, and that one (the same point twice if the walk ran
    out of steps).  The caller checks that the two bracket a root."""
    xp, fp = x0, f0
    x, fx = x0, f0
    for _ in range(MAX_EXPANSIONS):
        x = min(max(xp + direction * step, -limit), limit)
        fx = f(x)
        if stop(fx) or abs(x) >= limit:
            return xp, fp, x, fx
        xp, fp = x, fx
        step *= GOLDEN
    return x, fx, x, fx


def sign_bracket(f, x0: float, f0: float, step: float, direction: int, limit: float):
    """Walk from (x0, f0) to a sign change of f (expand_bracket): in
    `direction` while f > 0 at the start, the other way otherwise.  Returns
    (x_neg, f_neg, x_pos, f_pos): the walk's point on the negative side and
    the one on the positive side; the caller checks that they bracket."""
    if f0 > 0:
        x_pos, f_pos, x_neg, f_neg = expand_bracket(f, x0, f0, step, direction, lambda v: v < 0, limit)
    else:
        x_neg, f_neg, x_pos, f_pos = expand_bracket(f, x0, f0, step, -direction, lambda v: v > 0, limit)
    return x_neg, f_neg, x_pos, f_pos


def near_bracket(f, x0: float, slope: float, width: float, cap: float, lo: float, hi: float):
    """A bracket of a root of f near a predicted one (a search warm-started
    from a neighbouring search's result).  f(x0), then points aimed
    0.45 `width` past the root a Newton step from the newest point predicts
    -- with `slope`, a neighbouring search's df/dx near its root, or the
    secant of the newest two points where it agrees in sign and is within
    a factor NEAR_SLOPE_RANGE of it -- each at most `cap` from the newest
    point (cap growing by GOLDEN) until f changes sign; then at most
    NEAR_CLOSING points aimed the same way from the bracket's end nearer the
    root (the bracket's midpoint where the secant across it is outside that
    range: a cliff).  All points within [lo, hi].  Returns the narrowest
    pair of opposite signs found (x_neg, f_neg, x_pos, f_pos) as soon as it
    is within `width` (brentq to xtol >= width then returns at once), else
    after the closing points, for brentq to finish; None if f did not
    change sign within MAX_EXPANSIONS points."""
    margin = 0.45 * width
    pts = [(x0, f(x0))]

    def agrees(v):
        return v * slope > 0 and 1 / NEAR_SLOPE_RANGE <= v / slope <= NEAR_SLOPE_RANGE

    s, closing = slope, 0
    for _ in range(MAX_EXPANSIONS):
        neg = [p for p in pts if p[1] < 0]
        pos = [p for p in pts if p[1] >= 0]
        if neg and pos:
            (xn, fn), (xp, fp) = min(((a, b) for a in neg for b in pos), key=lambda ab: abs(ab[0][0] - ab[1][0]))
            if abs(xp - xn) <= width or closing == NEAR_CLOSING or fp == 0:
                return xn, fn, xp, fp
            closing += 1
            a, b = sorted((xn, xp))
            sec = (fp - fn) / (xp - xn)
            if agrees(sec):
                x, fx = min(((xn, fn), (xp, fp)), key=lambda q: abs(q[1]))
                est = x - fx / sec
                aim = min(max(est + math.copysign(margin, est - x), a + margin), b - margin)
            else:
                aim = (a + b) / 2
        else:
            x, fx = pts[-1]
            if len(pts) > 1:
                (x1, f1) = pts[-2]
                if agrees((fx - f1) / (x - x1)) and abs(x - x1) >= width:
                    s = (fx - f1) / (x - x1)
            est = x - fx / s
            aim = x + math.copysign(min(abs(est - x) + margin, cap), est - x)
            cap *= GOLDEN
        aim = min(max(aim, lo), hi)
        if any(aim == q[0] for q in pts):
            break
        pts.append((aim, f(aim)))
    neg = [p for p in pts if p[1] < 0]
    pos = [p for p in pts if p[1] >= 0]
    if not (neg and pos):
        return None
    (xn, fn), (xp, fp) = min(((a, b) for a in neg for b in pos), key=lambda ab: abs(ab[0][0] - ab[1][0]))
    return xn, fn, xp, fp

def warm_start(runs: dict, load: float, value) -> float:
    """value(result) predicted at `load` from the searches in `runs` (load
    -> result): linear in ln(load) through the two nearest loads (in
    ln(load); interpolated or extrapolated), the nearest's alone if there
    is one."""
    near = sorted(runs, key=lambda k: abs(math.log(k / load)))[:2]
    if len(near) == 1:
        return value(runs[near[0]])
    (c1, c2), u = near, math.log(load)
    v1, v2 = value(runs[c1]), value(runs[c2])
    return v1 + (v2 - v1) * (u - math.log(c1)) / (math.log(c2) - math.log(c1))


def trace_slope(trace, x_root: float, gap: float, span: float) -> float | None:
    """dC->Q/dx of a finished search near its root: the secant from its
    trace's point at x_root ((x, C->Q, captured, ...) by x) to the captured
    point within `span` of it nearest to `gap` away -- the nearest at least
    `gap` away, else the farthest (a delay's repeatability, 0.02 ps, over too
    short a step would set the slope); None if there is none."""
    at = [e for e in trace if e[0] == x_root and e[2]]
    other = [e for e in trace if e[2] and 0 < abs(e[0] - x_root) <= span]
    if not at or not other:
        return None
    far = [e for e in other if abs(e[0] - x_root) >= gap]
    b = (min(far, key=lambda e: abs(e[0] - x_root)) if far
         else max(other, key=lambda e: abs(e[0] - x_root)))
    return (b[1] - at[0][1]) / (b[0] - x_root)


def _golden_min(f, a, b, c, fb, xatol, label):
    """Golden-section search inside a bracket a < b < c with f(b) <= f(a),
    f(c); stops when c - a <= xatol.  Returns (x, f(x))."""
    inv = 1 / GOLDEN
    while c - a > xatol:
        # probe the larger sub-interval
        if c - b > b - a:
            x = b + (1 - inv) * (c - b)
            fx = f(x)
            if fx < fb:
                a, b, fb = b, x, fx
            else:
                c = x
        else:
            x = b - (1 - inv) * (b - a)
            fx = f(x)
            if fx < fb:
                c, b, fb = b, x, fx
            else:
                a = x
    return b, fb


@dataclass
class SetupHold:
    data: str                 # "rise" | "fall": direction of the captured data transition
    clk_slew: float
    data_slew: float
    load: float
    t_setup: float            # Liberty time units
    t_hold: float
    t_c_cq: float
    t_d_cq: float
    t_d_dq: float
    t_race: float
    hold_target: float        # C->Q the hold root was taken at (t_d,CQ or the floor)
    setup_sims: int           # decks evaluated by the setup search (incl. the settled point)
    hold_sims: int
    cached: int
    sim_time: float           # ngspice analysis time of those decks simulated in this run (s)
    trace: dict = field(default_factory=dict)   # mode -> [(x, cq, dq, captured)]
    cached_time: float = 0.0  # recorded analysis time of those decks served from the cache (s)


def bracket_minimum(f, x0: float, f0: float, x1: float, f1: float, step: float, limit: float):
    """Three points (a, b, c), a < b < c, with f(b) below f(a) and f(c): from
    the lower of (x0, f0) and (x1, f1) (x1 = x0 - step) walk on downhill
    (expand_bracket, steps growing by GOLDEN from step x GOLDEN) until f
    rises.  None if the walk ends without rising (at `limit` or out of
    steps); the caller names the point."""
    pts = [(x0, f0), (x1, f1)]
    direction = -1
    if f1 > f0:             # the minimum lies above the start: walk upwards
        pts.reverse()
        direction = +1

    def g(x):
        v = f(x)
        pts.append((x, v))
        return v
    expand_bracket(g, pts[-1][0], pts[-1][1], step * GOLDEN, direction, lambda v: v > pts[-2][1], limit)
    if len(pts) < 3:
        return None
    (xa, fa), (xb, fb), (xc, fc) = pts[-3:]
    if not (fc > fb and fa > fb):
        return None
    return tuple(sorted((xa, xb, xc))), fb, [x for x, _ in pts]


def find_setup(env: SimEnv, new: int, clk_slew: float, data_slew: float, load: float,
               executor=None, cache=None, cell: Cell = DFF_CELL, start=None, step=None):
    """The thesis's setup search alone: t_c,CQ from settled data, then the
    T_D-C minimising T_D-Q (bracket_minimum from `start` with `step` --
    default 2 t_c,CQ and t_c,CQ -- then golden-section to SETUP_XATOL_PS).  Returns
    (x_setup, t_d_dq, t_d_cq, t_c_cq, evaluator), Liberty units."""
    t = env.t
    tl = timeline(env, clk_slew, data_slew)
    x_settled = tl.settle / t
    name = f"{cell.name} {'rise' if new else 'fall'} clk {fmt(clk_slew)} data {fmt(data_slew)} load {fmt(load)}"
    su = _Evaluator(env, "setup", new, clk_slew, data_slew, load, executor, cache, cell)

    # t_c,CQ: data settled long before the edge
    settled = su(x_settled)
    if not settled.captured:
        raise CharacterisationError(f"{name}: settled data not captured at the sampling edge")
    t_c_cq = settled.cq
    step = step if step is not None else t_c_cq
    x0 = min(2 * t_c_cq if start is None else start, x_settled)
    # A slow data ramp can put the start past the capture cliff (measured:
    # ss_100C_1v60, data 5 ns, clock 0.01 ns: 2 t_c,CQ = 0.62 ns fails,
    # 1 ns captures); T_D-Q there falls as data arrives later (Q waits for
    # the recovery edge), so the search would run away from the minimum.
    # Move the start towards settled data until it captures.
    if not su(x0).captured and x0 < x_settled:
        _, _, x0, _ = expand_bracket(su, x0, su(x0), step, +1, lambda e: e.captured, x_settled)
    x1 = x0 - step
    found = bracket_minimum(lambda x: su(x).dq, x0, su(x0).dq, x1, su(x1).dq, step, x_settled)
    if found is None:
        raise CharacterisationError(f"{name}: setup search did not bracket a minimum of T_D-Q "
                                    f"(tried T_D-C {sorted(round(e.x, 5) for e in su.memo.values())})")
    (a, b, c), fb, _ = found
    x_setup, t_d_dq = _golden_min(lambda x: su(x).dq, a, b, c, fb, SETUP_XATOL_PS * 1e-12 / t, name)
    at = su(x_setup)
    if not at.captured:
        raise CharacterisationError(f"{name}: setup point T_D-C {x_setup} did not capture")
    return x_setup, t_d_dq, at.cq, t_c_cq, su


def setup_hold(env: SimEnv, new: int, clk_slew: float, data_slew: float, load: float,
               executor=None, cache=None, cell: Cell = DFF_CELL) -> SetupHold:
    """Setup, hold, t_c,CQ, t_d,CQ, t_d,DQ and t_race for capturing `new`
    (1: rising data, 0: falling) at one clock/data slew and load (a latch:
    latch_setup_hold)."""
    if cell.is_latch:
        return latch_setup_hold(env, new, clk_slew, data_slew, load, executor, cache, cell)
    t = env.t
    tl = timeline(env, clk_slew, data_slew)
    x_settled = tl.settle / t
    name = f"{cell.name} {'rise' if new else 'fall'} clk {fmt(clk_slew)} data {fmt(data_slew)} load {fmt(load)}"
    x_setup, t_d_dq, t_d_cq, t_c_cq, su = find_setup(env, new, clk_slew, data_slew, load, executor, cache, cell)

    # The hold target is t_d,CQ, but never less than t_c,CQ + CQ_RISE_MIN_PS:
    # where C->Q barely rises (or dips) before the setup point the thesis's
    # root C->Q(x) = t_d,CQ is not defined, and the hold becomes the offset
    # at which the leaving data first measurably slows C->Q.
    hold_target = max(t_d_cq, t_c_cq + CQ_RISE_MIN_PS * 1e-12 / t)

    # --- hold: root of C->Q(x) - t_d,CQ for data leaving at offset x
    ho = _Evaluator(env, "hold", new, clk_slew, data_slew, load, executor, cache, cell)

    def g(x):
        return ho(x).cq - hold_target

    # C->Q above the target with data leaving at the edge: walk earlier
    x_lo, g_lo, x_hi, g_hi = sign_bracket(g, 0.0, g(0.0), t_c_cq, -1, x_settled)
    if not (g_lo < 0 < g_hi):
        raise CharacterisationError(f"{name}: hold search did not bracket C->Q = "
                                    f"{hold_target:.5g} (g({x_lo:.5g})={g_lo:.4g}, g({x_hi:.5g})={g_hi:.4g})")
    x_hold = brentq(g, x_lo, x_hi, xtol=HOLD_XTOL_PS * 1e-12 / t, rtol=4 * np.finfo(float).eps)
    at = ho(x_hold)
    if not at.captured:
        raise CharacterisationError(f"{name}: hold root T_D-C {x_hold:.5g} lies on the capture "
                                    f"cliff (C->Q never reached {hold_target:.5g} smoothly)")
    t_hold = -x_hold
    trace = {m: [(e.x, e.cq, e.dq, e.captured) for e in sorted(ev.memo.values(), key=lambda e: e.x)]
             for m, ev in (("setup", su), ("hold", ho))}
    return SetupHold("rise" if new else "fall", clk_slew, data_slew, load, x_setup, t_hold, t_c_cq,
                     t_d_cq, t_d_dq, t_c_cq - t_hold, hold_target, su.decks, ho.decks,
                     su.cached + ho.cached, su.sim_time + ho.sim_time, trace,
                     su.cached_time + ho.cached_time)


# The latch (setup_falling / hold_falling against the enable's closing edge;
# README "The latch"), T_D-C = t(enable 50 %, falling) - t(D 50 %).
# Setup: a latch's T_D-Q is its transparent D->Q (t_DQ, data settled long
# before the closing edge) for every early arrival, and rises as the data
# nears the edge until it is no longer stored; the thesis's minimum latency
# is that plateau.  Near the edge the closing enable's feedthrough makes a
# dip of at most a few tenths of a ps (measured at tt: 0.45 ps at enable/data
# 0.122 ns rising, 0.08 ps falling, 0.10 ps at 0.01/0.01 ns falling, none
# found by the minimum walk there), 4..20 x the 0.02 ps repeatability of one
# delay, too shallow for the minimum's position to be a measurement.  So the
# setup is the latest arrival that still gives the minimum latency within
# the hold check's 1 % (LATCH_SETUP_DEGRADE): the root of T_D-Q(x) -
# 1.01 t_DQ, walked (sign_bracket) from LATCH_SETUP_START x t_DQ before the
# edge in steps of LATCH_STEP x t_DQ, then brentq to LATCH_XTOL_PS.
# Hold: the data, settled at the new value (Q holding it), leaves at
# T_D-C = x <= 0 after the edge.  Q does not move at a latch's closing edge,
# so the flip-flop's C->Q slow-down has no counterpart; the departing data's
# effect is Q's excursion towards the old value: hold = -x at the root of
# that excursion - LATCH_HOLD_Q_MAX (the removal criterion's LOGIC_TOL x
# VDD), walked from the edge in steps of LATCH_STEP x t_DQ, brentq to
# LATCH_XTOL_PS.  Both written values are the passing end of brentq's last
# bracket (_root_end, within 2 LATCH_XTOL_PS of a failing offset).
# LATCH_SETUP_START and LATCH_STEP are search parameters: they set the
# number of decks, not the values.
# Numerical settings: the edge decks' (EDGE, EDGE_TMAX_S).  Refinement study
# over the 18 searches at tt (step/4 = 125 ps cap and trtol 0.0125;
# reltol/10; Gear): t_setup moves <= 0.40 ps (reltol/10), t_hold <= 0.48 ps
# (Gear), t_DQ <= 0.019 ps -- inside the written values' bracket (<= 2
# LATCH_XTOL_PS).
LATCH_SETUP_DEGRADE = 0.01
LATCH_HOLD_Q_MAX = LOGIC_TOL
LATCH_SETUP_START, LATCH_STEP = 1.0, 0.25
LATCH_XTOL_PS = 0.5


def latch_setup_hold(env: SimEnv, new: int, clk_slew: float, data_slew: float, load: float,
                     executor=None, cache=None, cell: Cell = DFF_CELL) -> SetupHold:
    """A latch's setup and hold for storing `new` at the closing edge (the
    definitions above).  Fields as the flip-flop's, for a latch: t_c_cq = the
    transparent D->Q t_DQ, t_d_cq = closing edge -> Q at the setup point,
    t_d_dq = T_D-Q there, hold_target = the excursion bound (of VDD),
    t_race = t_DQ - t_hold (a latch driving this one through no logic)."""
    t = env.t
    x_set = timeline(env, clk_slew, data_slew).settle / t
    name = f"{cell.name} {'rise' if new else 'fall'} enable {fmt(clk_slew)} data {fmt(data_slew)} load {fmt(load)}"
    su = _Evaluator(env, "setup", new, clk_slew, data_slew, load, executor, cache, cell)
    ho = _Evaluator(env, "hold", new, clk_slew, data_slew, load, executor, cache, cell)
    settled = su(x_set)
    if not settled.captured:
        raise CharacterisationError(f"{name}: settled data not stored at the closing edge")
    t_dq = settled.dq

    def g(x):           # > 0: T_D-Q more than 1 % above t_DQ (a lost value: through the recovery edge)
        return su(x).dq - (1 + LATCH_SETUP_DEGRADE) * t_dq

    def h(x):           # > 0: Q moved more than LATCH_HOLD_Q_MAX towards the old value, or lost it
        e = ho(x)
        return (abs(e.qpk - new) if e.captured else 1.0) - LATCH_HOLD_Q_MAX

    x0 = min(LATCH_SETUP_START * t_dq, x_set)
    x_setup, _, _ = _bracketed_root(su, g, x0, +1, LATCH_STEP * t_dq, x_set, f"{name} setup", LATCH_XTOL_PS)
    x_hold, _, _ = _bracketed_root(ho, h, 0.0, -1, LATCH_STEP * t_dq, x_set, f"{name} hold", LATCH_XTOL_PS)
    at = su(x_setup)
    trace = {m: [(e.x, e.cq, e.dq, e.captured, e.qpk) for e in sorted(ev.memo.values(), key=lambda e: e.x)]
             for m, ev in (("setup", su), ("hold", ho))}
    return SetupHold("rise" if new else "fall", clk_slew, data_slew, load, x_setup, -x_hold, t_dq,
                     at.cq, at.dq, t_dq + x_hold, LATCH_HOLD_Q_MAX, su.decks, ho.decks,
                     su.cached + ho.cached, su.sim_time + ho.sim_time, trace,
                     su.cached_time + ho.cached_time)


def _bracketed_root(ev, f, x0: float, passing_side: int, step: float, limit: float, name: str,
                    xtol_ps: float) -> tuple:
    """(the passing end (f < 0) of brentq's last bracket on the root of `f`
    (> 0: fails), to `xtol_ps`; that bracket's failing end; the walk's
    failing end), walking from x0 (sign_bracket) towards the failing side
    while it passes, away from it otherwise; `passing_side` is the sign of
    the offsets that pass (+1: earlier data or release)."""
    f0 = f(x0)
    x_a, f_a, x_b, f_b = sign_bracket(f, x0, f0, step, passing_side, limit)
    if not f_a < 0 < f_b:
        raise CharacterisationError(f"{name}: search did not bracket the criterion "
                                    f"(f({x_a:.5g})={f_a:.3g}, f({x_b:.5g})={f_b:.3g})")
    x, x_fail = _root_end(ev, f, min(x_a, x_b), max(x_a, x_b), lambda v: v < 0, name, xtol_ps)
    return x, x_fail, x_b


# The written value of a search on a C->Q criterion (min_pulse_width: C->Q
# within PULSE_DEGRADE of the wide pulse's; recovery: within RELEASE_DEGRADE
# of t_c,CQ) is the passing end of brentq's last bracket moved one bracket
# further into the passing side: passing + (passing - failing) (`guarded`;
# a width at PULSE_FLOOR_PS has no bracket and is written at the floor).
# The searches themselves, their warm starts across loads and the largest
# over the loads use the unguarded passing ends, so every search deck is the
# same.  Why: where C->Q is flat in the searched width or offset, the
# reference family (lucor/reference/pulse.py: its own template, waveforms
# and settings) can put its 1 % point past the characterisation's last
# bracket, on the passing side.  Measured at tt: dfxtp's clock-high width of
# falling data at 1.5 ns and 183 fF, the reference's 1 % point
# (interpolated between +1.0026 % at 403.95 ps and +0.9962 % at 404.34 ps)
# at ~404.11 ps, GUARD_FAMILY_GAP_PS above the passing end 403.47 (bracket
# 0.38 ps, C->Q falling ~0.15 ps per ps; the wide pulse settled: a pulse
# 2 ns wider gives the same C->Q to 1e-6) -- beyond the check's resolution
# (the bracket + 0.02 ps over C->Q's slope: 0.49 ps), so it missed at the
# unguarded width + resolution.  The check at written + resolution allows a
# 1 % point up to 2 brackets + the repeatability term past the passing end
# (0.87 ps there); its other side, written - (resolution + 2 tolerances),
# lies at the passing end - (1 ps + the repeatability term), at or beyond
# the failing end.  The recovery is the same criterion on the same two
# families: its reference 1 % point lay at most 0.21 / 0.17 / 0.27 ps past
# the passing end at tt / ss / ff (interpolated between the checks at the
# unguarded value + resolution and - (resolution + 1 ps), 9 points each;
# its former tt miss at clock 1.5 / clear 0.01 ns was the check's reference
# instance, released 1 ns before the recovery on the clock's ramp:
# correlate/flipflop.py settled_offset).  The guard is the bracket, not a
# fixed 2 tolerances, so a written value moves by what its own search left
# open: 0.20..0.44 / 0.20..0.49 / 0.23..0.44 ps over the 18 written widths
# and 9 recoveries at tt / ss / ff.
GUARD_FAMILY_GAP_PS = 0.64


def guarded(passing: float, failing: float) -> float:
    """The written value of a C->Q-criterion search from its last bracket
    (the note above): one bracket past the passing end, away from the
    failing one."""
    return passing + (passing - failing)


# ----------------------------------------------------------------------------
# Minimum pulse width

# The pulse-width criterion: after a pulse of width W the cell holds the new
# value and C->Q (from the pulse's capturing edge) is within PULSE_DEGRADE of
# its value after a wide pulse -- the hold check's 1 % (README: flip-flop).
PULSE_DEGRADE = 0.01
# brentq absolute tolerance on the width: the written width is the passing
# end of its last bracket, at most 2 PULSE_XTOL_PS above a failing width.
PULSE_XTOL_PS = 0.5
# First step of the bracket walk, in ln(width) (x1.65), growing by GOLDEN.
PULSE_WALK_STEP = 0.5
# The narrowest pulse the walk tries (between the trip points).  A slow
# enough pulse stores whatever its width: at ff_n40C_1v95, 1.5 ns, falling
# data, lucor_dlxtp_1's enable pulse stored with GATE->Q within 1 % down to
# 0.7 ps (its local inverter switches well below the 50 % trip point, so the
# ramps alone hold the gate open for hundreds of ps); the width written
# there is this floor, a bound (width_fail 0), PULSE_XTOL_PS: the search's
# own resolution.
PULSE_FLOOR_PS = PULSE_XTOL_PS
# Numerical settings of the pulse decks: the edge decks' (EDGE, EDGE_TMAX_S),
# on the same template.  Refinement study (step/4 = 125 ps cap and trtol
# 0.0125; reltol/10; Gear), every search at tt: lucor_dfxtp_1's 12 clock
# searches move the written width by <= 0.17 ps (reltol/10, high pulse at
# 1.5 ns; else <= 0.014 ps), lucor_dfrtp_1's clear pulse (3 transitions) by
# <= 0.14 ps (step/4 and reltol/10 at 1.5 ns) -- 0.34 and 0.28 of
# PULSE_XTOL_PS.  The decks themselves in the refinement study (make
# convergence, family "pulse-width decks": C->Q after clock high/low and
# clear pulses at 0.122 ns, near the written width and wide, all seven
# refinements): <= 0.016 of the timing budget (3.2e-5 relative, Gear, the
# clear pulse); step/4 costs x1.3.


@dataclass(frozen=True)
class PulseWidth:
    pulse: str                # one of PULSES
    data: str                 # "rise" | "fall": Q's direction after the pulse
    slew: float
    load: float
    width: float              # Liberty time units: the narrowest evaluated pulse that passes (the
                              # passing end of the last bracket; the searches use it, `written` adds the guard)
    width_fail: float         # the widest evaluated pulse below it that fails (<= 2 PULSE_XTOL_PS below)
    wide_cq: float            # C->Q after the widest pulse (the reference)
    target: float             # (1 + PULSE_DEGRADE) x wide_cq
    width_max: float          # the widest pulse (its timeline)
    sims: int
    cached: int
    sim_time: float
    cached_time: float
    trace: tuple              # ((W, C->Q, captured), ...) by W

    @property
    def written(self) -> float:
        """The width written for this search (guarded: one bracket wider than
        `width`); a width at the floor (width_fail 0: no failing pulse, no
        bracket) is written at the floor."""
        return guarded(self.width, self.width_fail) if self.width_fail > 0 else self.width


def min_pulse_width(env: SimEnv, pulse: str, new: int, slew: float, load: float, executor=None,
                    cache=None, cell: Cell = DFF_CELL, start: float | None = None,
                    step: float = PULSE_WALK_STEP, slope: float | None = None,
                    near_width: float | None = None) -> PulseWidth:
    """The narrowest pulse (PULSES) after which Q holds `new` with C->Q
    within PULSE_DEGRADE of the wide pulse's: the root of
    g(W) = C->Q(W) - target (a pulse that does not capture has its real,
    long C->Q through the recovery edge, so g > 0 there), bracketed by
    expand_bracket in ln(W) from `start` (default half the wide pulse's
    C->Q) with a first step `step`, then brentq to PULSE_XTOL_PS; with
    `slope` (dC->Q/dW near a neighbouring load's root, pulse_near) the
    bracket is near_bracket's from `start` instead, its first step at most
    twice the distance from the nearest load's width `near_width` (>= 4
    PULSE_XTOL_PS, <= PULSE_NEAR_STEP; the walk where it finds no sign
    change).  Pulses narrower than
    PULSE_FLOOR_PS are not tried: if that one passes, it is written as the
    width (width_fail 0: no narrower pulse fails within the search)."""
    t = env.t
    width_max = pulse_timeline(env, slew, 0).settle / t
    name = f"{cell.name} {pulse} pulse ({'rise' if new else 'fall'}) slew {fmt(slew)} load {fmt(load)}"
    ev = _Evaluator(env, pulse, new, slew, slew, load, executor, cache, cell, width_max)
    wide = ev(width_max)
    if not wide.captured:
        raise CharacterisationError(f"{name}: the widest pulse ({width_max:.4g}) did not store the new value")
    target = (1 + PULSE_DEGRADE) * wide.cq
    w_ref = start if start is not None else wide.cq / 2

    def g(w):
        return ev(w).cq - target

    floor = PULSE_FLOOR_PS * 1e-12 / t

    def w_of(u):
        return min(max(w_ref * math.exp(u), floor), width_max)

    def gu(u):
        return g(w_of(u))

    # the walk reaches the floor below and the widest pulse above (a limit of
    # ln(width_max / w_ref) both ways stopped a cold walk down at
    # w_ref^2 / width_max: 107 ps at 183 fF, tt, where the clock-high pulse
    # of rising data still stored -- a named error, measured)
    limit = max(math.log(width_max / w_ref), math.log(w_ref / floor))
    if slope is not None:
        xtol = PULSE_XTOL_PS * 1e-12 / t
        cap = min(max(2 * abs(w_ref - near_width), 4 * xtol), PULSE_NEAR_STEP * w_ref)
        found = near_bracket(g, min(max(w_ref, floor), width_max), slope, PULSE_NEAR_WIDTH * xtol, cap,
                             floor, width_max)
        if found is not None:
            w_pass, w_fail = _root_end(ev, g, min(found[0], found[2]), max(found[0], found[2]), lambda v: v < 0,
                                       name, PULSE_XTOL_PS)
            return _pulse_result(ev, pulse, new, slew, load, w_pass, w_fail, wide.cq, target, width_max)
    # fails at the start: walk to wider pulses
    u_a, g_a, u_b, g_b = sign_bracket(gu, 0.0, gu(0.0), step, +1, limit)
    if g_a < 0 and g_b < 0 and g(floor) < 0:      # every pulse down to the floor stores
        return _pulse_result(ev, pulse, new, slew, load, floor, 0.0, wide.cq, target, width_max)
    if not (g_a > 0) != (g_b > 0):
        raise CharacterisationError(f"{name}: did not bracket C->Q = {target:.5g} (W from "
                                    f"{w_of(min(u_a, u_b)):.4g} to {w_of(max(u_a, u_b)):.4g})")
    w_a, w_b = sorted(w_of(u) for u in (u_a, u_b))
    # written: the passing end of brentq's last bracket (the narrowest
    # evaluated pulse that passes), within 2 PULSE_XTOL_PS of one that fails
    w_pass, w_fail = _root_end(ev, g, w_a, w_b, lambda v: v < 0, name, PULSE_XTOL_PS)
    return _pulse_result(ev, pulse, new, slew, load, w_pass, w_fail, wide.cq, target, width_max)


def _pulse_result(ev, pulse, new, slew, load, w_pass, w_fail, wide_cq, target, width_max) -> PulseWidth:
    trace = tuple((e.x, e.cq, e.captured) for e in sorted(ev.memo.values(), key=lambda e: e.x))
    return PulseWidth(pulse, "rise" if new else "fall", slew, load, w_pass, w_fail, wide_cq, target, width_max,
                      ev.decks, ev.cached, ev.sim_time, ev.cached_time, trace)


# ----------------------------------------------------------------------------
# Asynchronous clear: the clear arc, recovery and removal

# The clear arc's decks are CLK->Q decks (dff_clkq_point.sp, the
# characterisation settings and its step rule) with the clear pulsing.
# Refinement study at tt (3 transitions x 1.22 / 183 fF): step/4 moves
# cell_fall <= 0.015 % (0.022 ps) and fall_transition <= 0.009 %; Gear
# 0.038 % (0.030 ps) / 0.009 %; reltol/10 and gmin 0 <= 0.001 % -- under
# MOVE_TIMING (0.2 %).  The refinement study's family "clear-arc decks"
# (make convergence: the clock low and high, 0.01/1.22 fF, 0.122/14.94 fF,
# 1.5 ns/183 fF, and the quiet clear power decks): delays and transitions
# <= 0.001 of budget, every assert energy <= 0.098 % (budget 1 %); the quiet
# release energy -- a small net of opposite flows, -1.18 fJ at 0.01 ns
# against a 12.5 fJ assert -- moves 1.04 % under Gear (0.012 fJ; tests/unmet.toml),
# 0.46 % under step/4, 0.16 % under reltol/10.
@dataclass(frozen=True)
class ClearResult:
    """The clear pin -> Q arc (Q falls) over (clear transition, load)."""
    points: tuple
    cell_fall: np.ndarray           # Liberty time units, per point
    fall_transition: np.ndarray
    rise_charge: dict               # point index -> C, the clear pin's rising (release) edge, where it ran
    fall_charge: np.ndarray         # C, its falling (asserting) edge
    e_assert: np.ndarray = None     # J, supply energy of the asserting edge (Q falls)


def clear_to_q(env: SimEnv, loads, executor=None, cache=None, cell: Cell = DFF_CELL, stats=None,
               clock: int = 0, points=None) -> ClearResult:
    """The clear arc's NLDM tables over corner.transition_grid x `loads`
    (the CLK->Q decks' time-step rule; the clock static at `clock`, D 1, Q
    holding 1); `points` (clear transition, load) instead of the grid."""
    tag = f"{len(env.corner.transition_grid)}x{len(loads)}" if points is None else f"{len(points)} points"
    second = None if points else second_edge_sample([(s, c) for s in env.corner.transition_grid for c in loads], loads)
    points = points or [(s, c) for s in env.corner.transition_grid for c in loads]
    (res,), names = run_clkq_decks(env, [(0, points, tag)], executor, cache, cell, stats, clear=True, clock=clock,
                                   second=second)
    delay, slew, neg_q1, q2 = reduce_clkq(env, 0, points, res, names[0], second)
    return ClearResult(tuple(points), delay, slew, {i: -v for i, v in q2.items()}, -neg_q1,
                       first_edge_energy(env, res, len(points)))


def clear_power(env: SimEnv, loads, clear: ClearResult, executor=None, cache=None, cell: Cell = DFF_CELL,
                stats=None) -> tuple:
    """Internal energy (Liberty units) of the clear pin with Q held at 0
    ((release, assert) per transition: quiet decks, the clear pulsing with Q
    already cleared, the clock low) and of Q's fall on top of it when the
    clear asserts (per (transition, load): the clear arc's supply energy
    less the quiet assert's; Q falls, so no C_load VDD^2 comes off), the
    clock pin's scheme (clock_power)."""
    g = env.corner.transition_grid
    pts = [(s, loads[len(loads) // 2]) for s in g]
    deck = clkq_deck(env, 0, pts, cell, tag="power", quiet=True, clear=True)
    (res,) = run_decks([deck], executor, cache)
    if stats is not None:
        stats.add([res])
    vdd = env.corner.voltage
    for i in range(len(pts)):
        y0, y1 = res[f"p{i}"][0], res[f"p{i}"][1]
        if off_level(y0 / vdd, 0) or off_level(y1 / vdd, 0):
            raise CharacterisationError(f"{deck.name} point {i}: Q moved ({y0:.3f} -> {y1:.3f} V)")
    assert_q, release_q = edge_energy(env, res, len(pts), QUIET_FIELDS)
    q_fall = (clear.e_assert - np.repeat(assert_q, len(loads))) / env.c
    return (release_q / env.c, assert_q / env.c), q_fall


# The recovery criterion: the clear released T_R-C before the clock edge,
# the edge still stores D with C->Q at most RELEASE_DEGRADE above its value
# with the clear released long before (the hold check's 1 %, as the pulse
# width's).  The removal criterion: released -T_R-C after the edge, Q stays
# below REMOVAL_Q_MAX x VDD until the next edge (the clear still wins; the
# logic-level tolerance LOGIC_TOL).
RELEASE_DEGRADE = 0.01
REMOVAL_Q_MAX = LOGIC_TOL
RELEASE_XTOL_PS = 0.5         # brentq's tolerance on T_R-C (both searches)
# Numerical settings of the release decks: the edge decks' (EDGE, EDGE_TMAX_S).
# Refinement study (step/4, reltol/10, Gear) at tt on 5 points (clock x reset
# 0.01/0.01, 0.122/0.122, 1.5/1.5, 0.01/1.5, 1.5/0.01): removal moves <= 0.19 ps
# (Gear, 0.01/0.01), recovery <= 0.42 ps (reltol/10, 0.01/0.01) and 0.52 ps at
# 0.01/1.5, where C->Q rises 0.008 ps per ps near the 1 % point (its resolution
# there, bracket + repeatability / slope, is 1.39 ps: reports/flipflop_dfrtp.md).
# The decks themselves in the refinement study (make convergence, family
# "release (recovery/removal) decks": C->Q at T_R-C 2.0 / 0.05 / -0.012 ns and
# Q's peak at -0.05 / -0.2 ns, 0.122 ns): <= 0.020 of the timing budget (Gear);
# Q's peak moves < 1e-6 VDD (budget MOVE_LEVEL); step/4 costs x1.4.
# The recovery walk starts RELEASE_START x t_c,CQ before the edge (as the
# setup search) with a first step of RELEASE_STEP x t_c,CQ; the removal walk,
# where it is needed, steps REMOVAL_STEP x t_c,CQ.  Search parameters only:
# they set the number of decks (~25 per point at tt), not the values.
RELEASE_START, RELEASE_STEP, REMOVAL_STEP = 2.0, 0.5, 0.25


@dataclass(frozen=True)
class ResetRelease:
    clk_slew: float
    rst_slew: float
    load: float
    recovery: float           # Liberty time units: the passing end of the recovery's last bracket
    recovery_fail: float      # ... and its failing end (<= 2 RELEASE_XTOL_PS later)
    removal: float | None     # (removal_rising); None: not searched (a warm-started recovery)
    t_c_cq: float             # C->Q with the clear released long before
    sims: int
    cached: int
    sim_time: float
    cached_time: float
    trace: tuple              # ((T_R-C, C->Q, captured, Q peak / VDD), ...) by T_R-C


def _root_end(ev, f, lo: float, hi: float, good, name: str, xtol_ps: float) -> tuple:
    """brentq of f on [lo, hi] to `xtol_ps`, then (the evaluated point on
    the `good` side of the root nearest to it -- the written value, the end
    of brentq's last bracket that passes -- and the failing point nearest to
    that one); the two within 2 xtol_ps, else a named error."""
    xtol = xtol_ps * 1e-12 / ev.args[0].t
    x = brentq(f, lo, hi, xtol=xtol, rtol=4 * np.finfo(float).eps)
    # brentq stops at once on an exact zero of the (printed to 0.01 ps)
    # criterion -- measured: a clock-high pulse at 1.5 ns, 79 fF, C->Q equal
    # to the 1 % target at 370.35 ps, the nearest passing width 1.14 ps away --
    # so the pair around the root is bisected until it is 2 xtol wide
    for _ in range(MAX_EXPANSIONS):
        ok = [e.x for e in ev.memo.values() if good(f(e.x))]
        bad = [e.x for e in ev.memo.values() if not good(f(e.x))]
        near = min(ok, key=lambda v: abs(v - x))
        fail = min(bad, key=lambda b: abs(near - b))
        if abs(near - fail) <= 2 * xtol * (1 + 1e-6):
            return near, fail
        x = (near + fail) / 2
        f(x)
    raise CharacterisationError(f"{name}: the last bracket at {near:.6g} is {abs(near - fail):.4g} wide "
                                f"(> 2 x {xtol_ps} ps)")


def reset_release(env: SimEnv, clk_slew: float, rst_slew: float, load: float, executor=None, cache=None,
                  cell: Cell = DFF_CELL, near: float | None = None, slope: float | None = None,
                  near_value: float | None = None) -> ResetRelease:
    """Recovery and removal of the clear against the rising clock edge, D 1
    (release decks, edge_deck mode "release").  Recovery: the root of
    C->Q(x) - (1 + RELEASE_DEGRADE) t_c,CQ walking (expand_bracket) from
    2 t_c,CQ towards the edge (away from it if that start already fails); removal: the root of Q peak(x) - REMOVAL_Q_MAX
    between the recovery and the walk's failing end (or walking on from
    there to later releases); brentq to RELEASE_XTOL_PS.  `near`: a
    recovery (Liberty units) already searched at a neighbouring load -- the
    recovery walk starts there with steps of RELEASE_NEAR_STEP_PS and the
    removal is not searched (None; release_over_loads); with `slope`
    (dC->Q/dT_R-C near that search's recovery) the bracket is near_bracket's
    from `near` (then a prediction), its first step at most twice the
    distance from the neighbour's recovery `near_value` (>=
    RELEASE_NEAR_STEP_PS; the walk where it finds no sign change)."""
    t = env.t
    x_set = timeline(env, clk_slew, rst_slew).settle / t
    name = f"{cell.name} reset release clk {fmt(clk_slew)} reset {fmt(rst_slew)} load {fmt(load)}"
    ev = _Evaluator(env, "release", 1, clk_slew, rst_slew, load, executor, cache, cell)
    settled = ev(x_set)
    if not settled.captured:
        raise CharacterisationError(f"{name}: released long before, the edge did not store D")
    t_c = settled.cq
    target = (1 + RELEASE_DEGRADE) * t_c

    def g(x):           # > 0: not stored, or C->Q more than 1 % slow
        return ev(x).cq - target

    def h(x):           # > 0: Q rose above REMOVAL_Q_MAX before the next edge
        return ev(x).qpk - REMOVAL_Q_MAX

    x0 = min(RELEASE_START * t_c, x_set) if near is None else near
    if near is not None and slope is not None:
        xtol = RELEASE_XTOL_PS * 1e-12 / t
        cap = max(2 * abs(near - near_value), RELEASE_NEAR_STEP_PS * 1e-12 / t)
        found = near_bracket(g, min(max(near, -x_set), x_set), slope, RELEASE_NEAR_WIDTH * xtol, cap, -x_set, x_set)
        if found is not None:
            x_rec, x_fail = _root_end(ev, g, min(found[0], found[2]), max(found[0], found[2]), lambda v: v < 0,
                                      f"{name} recovery (C->Q = {target:.5g})", RELEASE_XTOL_PS)
            return ResetRelease(clk_slew, rst_slew, load, x_rec, x_fail, None, t_c, ev.decks, ev.cached,
                                ev.sim_time, ev.cached_time, _release_trace(ev))
        x0 = near_value
    step = RELEASE_STEP * t_c if near is None else RELEASE_NEAR_STEP_PS * 1e-12 / t
    # a slow clear ramp still rising at the edge: walk to earlier releases
    x_rec, x_fail, x_near = _bracketed_root(ev, g, x0, +1, step, x_set, f"{name} recovery (C->Q = "
                                            f"{target:.5g})", RELEASE_XTOL_PS)
    if near is not None:
        return ResetRelease(clk_slew, rst_slew, load, x_rec, x_fail, None, t_c, ev.decks, ev.cached,
                            ev.sim_time, ev.cached_time, _release_trace(ev))
    if h(x_near) < 0:       # the recovery walk's failing end already keeps Q cleared
        x_a, h_a, x_b, h_b = x_rec, h(x_rec), x_near, h(x_near)
    else:
        x_a, h_a, x_b, h_b = expand_bracket(h, x_near, h(x_near), REMOVAL_STEP * t_c, -1, lambda v: v < 0, x_set)
    if not h_a > 0 > h_b:
        raise CharacterisationError(f"{name}: removal search did not bracket Q peak = {REMOVAL_Q_MAX} VDD "
                                    f"(h({x_a:.5g})={h_a:.3g}, h({x_b:.5g})={h_b:.3g})")
    x_rem, _ = _root_end(ev, h, x_b, x_a, lambda v: v < 0, f"{name} removal", RELEASE_XTOL_PS)
    return ResetRelease(clk_slew, rst_slew, load, x_rec, x_fail, -x_rem, t_c, ev.decks, ev.cached, ev.sim_time,
                        ev.cached_time, _release_trace(ev))


def _release_trace(ev) -> tuple:
    return tuple((e.x, e.cq, e.captured, e.qpk) for e in sorted(ev.memo.values(), key=lambda e: e.x))


# A constraint table has no load axis, while the recovery criterion is
# relative (C->Q within 1 % of t_c,CQ, which grows with Q's load) and the
# late release's slow-down is not proportional to C->Q: the recovery depends
# on the load Q drives.  Measured at tt over the 9 table points x 7 grid
# loads (reports/flipflop_dfrtp.md, "Recovery over Q's load"): with a fast
# clear ramp (0.01, 0.122 ns) it falls as the load grows (0.122/0.122 ns:
# -16.3 ps at 1.22 fF, -20.1 at 14.94, -32.8 at 79.4: a release at a given
# offset slows C->Q by nearly the same ps at every load, while 1 % of C->Q
# grows from 1.6 to 6.0 ps);
# with the 1.5 ns clear ramp (still rising at the edge, the slow-down grows
# with the load) it rises to a peak near 6.5 fF and falls beyond (clock 0.01:
# 842 / 856 / 858 / 822 / 727 ps at 1.22 / 2.81 / 6.48 / 14.94 / 34.4 fF).
# So the written recovery is the largest over the load range the cell may
# drive (the output's grid, as its delay tables): walked up the grid from the
# smallest load while it grows (each search warm-started at the last load's
# recovery: RELEASE_NEAR_STEP_PS), and where the largest lies inside the
# grid, maximised between its neighbours by golden section in ln(load) to
# RELEASE_LOAD_XTOL.  The removal (Q's peak under 0.1 VDD) moves by <= 0.4 ps
# over 1.22..79.4 fF at tt (no trend; inside its 1 ps bracket), and by
# <= 0.15 / 0.35 / 0.34 ps between the smallest and the centre load at tt /
# ss / ff, so it is searched once, at the smallest load.
RELEASE_NEAR_STEP_PS = 2.0
# The warm-started recovery searches' bracket: near_bracket as the pulse
# widths' (PULSE_NEAR_WIDTH), from the recovery predicted by the two
# nearest searched loads (warm_start) with the slope dC->Q/dT_R-C of the
# nearest load's search (trace_slope: its recovery and the captured release
# within RELEASE_SLOPE_SPAN_PS nearest to RELEASE_SLOPE_GAP_PS away).
# Search parameters: they set the number of decks, not the criterion or its
# tolerance.  Measured at tt (the run of PULSE_NEAR_WIDTH's note): the 9
# points' searches 410 -> 378 decks (the warm-started ones 193 -> 161, 6.9
# -> 5.8 on average); every recovery within 0.05 ps of the former (538.14
# -> 538.19 ps at clock / clear 1.5 / 1.5 ns), the removals unchanged.
RELEASE_NEAR_WIDTH = 0.9
RELEASE_SLOPE_GAP_PS, RELEASE_SLOPE_SPAN_PS = 1.0, 20.0
# Golden section's bracket in ln(load): the written recovery sits at most
# |f''| / 2 x (RELEASE_LOAD_XTOL / 2)^2 below the peak -- 0.27 ps with the
# largest curvature measured at tt (55 ps per ln(load)^2, clock 0.01 /
# clear 1.5 ns).
# Refinement of the written values (release_over_loads under the edge
# settings refined: step/4, reltol/10, Gear) at tt on the 5 points of the
# release study above: recovery moves <= 1.19 ps (step/4 at clock 0.01 /
# clear 1.5 ns, 859.76 -> 860.95 ps, where C->Q's flat slope makes its
# resolution 1.4 ps; reltol/10 0.92, Gear 0.71 ps there) and <= 0.25 ps at
# the 4 others (Gear, 1.5/0.01), removal <= 0.012 ps; the load the largest
# comes from is the same but for Gear at 1.5/1.5 (7.9 instead of 8.9 fF,
# 0.22 ps lower).
RELEASE_LOAD_XTOL = 0.2


class _OverLoadsCost:
    """The decks and ngspice time of a value written as the largest over
    Q's load grid: the sums over `searched`, every search behind it."""
    searched: tuple

    @property
    def sims(self) -> int:
        return sum(r.sims for r in self.searched)

    @property
    def cached(self) -> int:
        return sum(r.cached for r in self.searched)

    @property
    def sim_time(self) -> float:
        return sum(r.sim_time for r in self.searched)

    @property
    def cached_time(self) -> float:
        return sum(r.cached_time for r in self.searched)


@dataclass(frozen=True)
class ReleaseOverLoads(_OverLoadsCost):
    """The written recovery and removal of one (clock, clear) transition
    pair and the searches they come from (release_over_loads)."""
    clk_slew: float
    rst_slew: float
    recovery: float           # Liberty time units: the largest over the loads searched, guarded (`guarded`)
    removal: float            # at the grid's smallest load
    at_recovery: ResetRelease  # the search the recovery comes from
    at_removal: ResetRelease   # the full search (recovery and removal) at the smallest load
    searched: tuple            # every ResetRelease, by load


def max_over_loads(f, loads, xtol: float, label: str, scan: bool = False, refine: bool = True) -> tuple:
    """The largest of f over [loads[0], loads[-1]] (loads increasing): f at
    each load from the smallest while it grows (f unimodal) -- or, `scan`,
    at every load of the grid, the largest of them taken (f with a single
    peak only near its largest grid value); where the largest is inside the
    grid (and `refine`), golden section in ln(load) between its neighbours
    to `xtol`.  Returns (the load of the largest evaluated value, {load:
    f(load)} of every evaluation)."""
    seen = {}

    def at(c):
        if c not in seen:
            seen[c] = f(c)
        return seen[c]

    k = 0
    if scan:
        k = max(range(len(loads)), key=lambda i: at(loads[i]))
    while not scan and k + 1 < len(loads) and at(loads[k + 1]) > at(loads[k]):
        k += 1
    if refine and 0 < k < len(loads) - 1:    # the largest grid value is inside: refine between its neighbours
        u = np.log(np.asarray(loads, float))
        _golden_min(lambda v: -at(float(np.exp(v))), u[k - 1], u[k], u[k + 1], -at(loads[k]), xtol, label)
    best = max(seen, key=seen.get)
    return best, seen


def searched_near(runs: dict, load: float, search):
    """runs[load] (load -> a search's result), searched first if absent:
    search(load, the result at the nearest load in `runs`, in ln(load); None
    if there is none) -- a search warm-started at its neighbour's value."""
    if load not in runs:
        near = min(runs, key=lambda k: abs(math.log(k / load)), default=None)
        runs[load] = search(load, None if near is None else runs[near])
    return runs[load]


def recovery_near(env: SimEnv, clk_slew: float, rst_slew: float, load: float, runs: dict, executor=None,
                  cache=None, cell: Cell = DFF_CELL) -> ResetRelease:
    """runs[load] (load -> ResetRelease), searched first if absent: the
    recovery alone, warm-started at the recovery of the nearest load in
    `runs` (in ln(load))."""
    def search(c, near):
        ps = 1e-12 / env.t
        slope = trace_slope(near.trace, near.recovery, RELEASE_SLOPE_GAP_PS * ps, RELEASE_SLOPE_SPAN_PS * ps)
        if slope is None or not slope < 0:      # no usable slope: the walk from the nearest recovery
            return reset_release(env, clk_slew, rst_slew, c, executor, cache, cell, near=near.recovery)
        return reset_release(env, clk_slew, rst_slew, c, executor, cache, cell,
                             near=warm_start(runs, c, lambda r: r.recovery), slope=slope, near_value=near.recovery)
    return searched_near(runs, load, search)


def release_over_loads(env: SimEnv, clk_slew: float, rst_slew: float, loads, executor=None, cache=None,
                       cell: Cell = DFF_CELL) -> ReleaseOverLoads:
    """The written recovery (the largest over the load grid `loads`,
    max_over_loads, of the searches' passing ends, each search after the
    first warm-started at the nearest load already searched; written one
    bracket past the largest's passing end, `guarded`) and removal (the
    smallest load's)."""
    first = reset_release(env, clk_slew, rst_slew, loads[0], executor, cache, cell)
    runs = {loads[0]: first}

    def rec(c):
        return recovery_near(env, clk_slew, rst_slew, c, runs, executor, cache, cell).recovery

    best, _ = max_over_loads(rec, list(loads), RELEASE_LOAD_XTOL,
                             f"{cell.name} recovery over Q load, clk {fmt(clk_slew)} reset {fmt(rst_slew)}")
    at = runs[best]
    return ReleaseOverLoads(clk_slew, rst_slew, guarded(at.recovery, at.recovery_fail), first.removal, at, first,
                            tuple(runs[c] for c in sorted(runs)))


# min_pulse_width over Q's load.  The pulse criterion is relative (C->Q
# within 1 % of the wide pulse's, which grows with Q's load) while a narrow
# pulse's slow-down of C->Q does not scale with it, so the width depends on
# the load (README "The flip-flop"; measured at tt, reports/flipflop*.md
# "min_pulse_width over Q's load"): the written width is the largest over
# the output's load grid by the recovery's rule (max_over_loads) with the
# whole grid scanned, then golden section in ln(load) around the largest
# grid value where it is inside: the walk "while it grows" is not enough for
# pulse widths -- at ss_100C_1v60, 0.01 ns, dfxtp's clock-high width of
# falling data is 154.3 / 152.5 / 158.7 / 184.0 / 224.0 / 292.2 / 312.9 ps
# over 0.29 .. 143 fF, so the walk stopped at the second load and wrote
# 154.3 ps (the centre load's search had written 184.2).  Each search after
# the first is warm-started at the nearest searched load's width with a
# first step of PULSE_NEAR_STEP in ln(W) (x1.05; a search parameter: it
# sets the number of decks, not the width).
# (0.02 measured: no fewer decks.)  Golden section's bracket in ln(load), the
# recovery's: the written width sits at most |f''| / 2 x (0.1)^2 below the
# peak -- 0.71 ps at the largest curvature measured at tt (143 ps per
# ln(load)^2, dfxtp clock high, falling data, 0.01 ns, near 109 fF), inside
# the width's own bracket (<= 2 PULSE_XTOL_PS).  Measured over the whole grid
# (reports/flipflop*.md): single peaks at 0.01 and 0.122 ns; at 1.5 ns the
# clock-high width of falling data peaks near 7 fF, dips to 373 ps at 79 fF
# and rises to 403.7 / 406.6 ps (dfxtp / dfrtp) at 183 fF, the written value
# (a walk up the grid stopped at 14.94 fF and wrote 401.0 / 402.3).
# Refinement (step/4, reltol/10, Gear) of 8 searches at the loads the
# widths come from and at 183 fF: <= 0.31 ps (step/4, clock high 1.5 ns,
# falling data, 183 fF), <= 0.21 ps elsewhere.
PULSE_NEAR_STEP = 0.05
# The warm-started searches' bracket (near_bracket): from the width
# predicted by the two nearest searched loads (warm_start), points aimed
# past the root a Newton step predicts, the slope dC->Q/dW taken from the
# nearest load's search (trace_slope: its passing end and the captured
# pulse within PULSE_NEAR_STEP of it nearest to PULSE_SLOPE_GAP_PS away),
# until a pass and a fail lie within PULSE_NEAR_WIDTH x PULSE_XTOL_PS
# (brentq to PULSE_XTOL_PS then returns at once: the same stop); the first
# step at most PULSE_NEAR_STEP (the walk's).  Search parameters: they set
# the number of decks, not the criterion or its tolerance.
# Measured at tt_025C_1v80 (python3 -m lucor.cli lib --no-lvf --jobs 6 of
# lucor_dfxtp_1, lucor_dfrtp_1, lucor_dlxtp_1, a fresh cache each, before
# and after; with the data-value rule of pulses_over_loads below): every
# pulse search of the three cells 1795 -> 1496 decks (the warm-started grid
# searches 1097 -> 975, 5.3 -> 4.7 decks on average; golden-section loads
# 71 searches / 339 decks -> 42 / 162; the cold ones unchanged, 359); every
# written min_pulse_width within 0.24 ps of the former (dfxtp's clock-high
# width at 1.5 ns, 403.71 -> 403.47 ps), inside the 1 ps of 2 PULSE_XTOL_PS.
# A data value's own width (not written) moves by <= 0.27 ps where it is
# still refined; one that is no longer refined is its largest grid width
# (<= 1.22 ps below the former: dfrtp's clock-high width of rising data at
# 0.01 ns, 101.42 against 102.64 ps, under the written 238.85).
PULSE_NEAR_WIDTH = 0.9
PULSE_SLOPE_GAP_PS = 1.0
PULSE_LOAD_XTOL = RELEASE_LOAD_XTOL
# The largest curvature of a width over ln(load) measured (ps per
# ln(load)^2; tt, dfxtp clock high, falling data, 0.01 ns, near 109 fF: the
# golden section's own accuracy bound above rests on it): pulses_over_loads
# leaves out the golden section of a data value whose grid widths stay more
# than peak_bound (12.4 ps on the 7-load grid, x2.3 per step) + 2
# PULSE_XTOL_PS below the other's.  Measured at tt (the run of
# PULSE_NEAR_WIDTH's note): 6 of the 33 data values are left unrefined
# (both flip-flops' rising data under clock-high pulses at 0.01 and 0.122
# ns, dfrtp's clock-low rising data at 0.01 ns, the latch's rising data at
# 0.01 ns; 18.3..147.3 ps below the written width), 29 golden-section
# searches fewer; the former study's 154 decks / ~26 s for such values.
PULSE_LOAD_CURVATURE = 143.0


@dataclass(frozen=True)
class PulseOverLoads(_OverLoadsCost):
    """The written min_pulse_width of one (pulse, data value, transition):
    `width` is the written width, PulseWidth.written of the search whose
    passing end is the largest over the loads searched (`at_width`; its
    passing end: at_width.width); its other fields (`width_fail`, `wide_cq`,
    `trace`, `load`, ...) are those of that search."""
    at_width: PulseWidth      # the search the width comes from
    searched: tuple           # every PulseWidth, by load

    @property
    def width(self) -> float:
        return self.at_width.written

    def __getattr__(self, name):
        if name.startswith("__") or name in ("at_width", "searched"):
            raise AttributeError(name)
        return getattr(self.at_width, name)


def pulse_near(env: SimEnv, pulse: str, new: int, slew: float, load: float, runs: dict, executor=None,
               cache=None, cell: Cell = DFF_CELL) -> PulseWidth:
    """runs[load] (load -> PulseWidth), searched first if absent: cold if
    `runs` is empty, else warm-started at the nearest load's width."""
    def search(c, near):
        if near is None:
            return min_pulse_width(env, pulse, new, slew, c, executor, cache, cell, None, PULSE_WALK_STEP)
        slope = trace_slope(near.trace, near.width, PULSE_SLOPE_GAP_PS * 1e-12 / env.t, PULSE_NEAR_STEP * near.width)
        if slope is None or not slope < 0:       # no usable slope: the walk from the nearest width
            return min_pulse_width(env, pulse, new, slew, c, executor, cache, cell, near.width, PULSE_NEAR_STEP)
        start = warm_start(runs, c, lambda r: r.width)
        return min_pulse_width(env, pulse, new, slew, c, executor, cache, cell, start, PULSE_NEAR_STEP, slope,
                               near.width)
    return searched_near(runs, load, search)


def peak_bound(loads, grids, curvature: float) -> float:
    """How far above its largest grid value a function of ln(load) can
    peak between grid loads (Liberty units): |f''| / 2 x (the widest grid
    step / 2)^2 -- a peak has f' = 0, and the nearest grid load is at most
    half a step away -- with |f''| the larger of `curvature` and the
    largest second divided difference of any of `grids` (each: the values
    at `loads`)."""
    u = np.log(np.asarray(loads, float))
    k = curvature
    for g in grids:
        g = np.asarray(g, float)
        d1 = np.diff(g) / np.diff(u)
        if len(d1) > 1:
            k = max(k, float(np.max(np.abs(2 * np.diff(d1) / (u[2:] - u[:-2])))))
    return k / 2 * (float(np.max(np.diff(u))) / 2) ** 2


def needs_refining(grid_max: dict, bound: float) -> dict:
    """value -> whether its largest over the loads can set the written
    (largest) one: its largest grid value + `bound` (peak_bound plus the
    values' own resolution) reaches the largest grid value of all; one that
    does not is written by no refinement between grid loads."""
    top = max(grid_max.values())
    return {k: v + bound >= top for k, v in grid_max.items()}


def pulses_over_loads(env: SimEnv, pulse: str, slew: float, loads, executor=None, cache=None,
                      cell: Cell = DFF_CELL) -> tuple:
    """pulse_over_loads of every data value of `pulse` (pulse_values; the
    written width is their largest), the golden section between grid loads
    left out for a data value whose largest grid width + peak_bound (with
    PULSE_LOAD_CURVATURE) + 2 PULSE_XTOL_PS stays below another's largest grid
    width: its width, wherever it peaks, cannot set the written one."""
    import concurrent.futures as cf
    values = pulse_values(pulse)
    runs = {new: {} for new in values}

    def width(new, c):
        return pulse_near(env, pulse, new, slew, c, runs[new], executor, cache, cell).width

    with cf.ThreadPoolExecutor(len(values)) as th:
        grids = dict(zip(values, th.map(lambda new: [width(new, c) for c in loads], values)))
        ps = 1e-12 / env.t
        bound = peak_bound(loads, grids.values(), PULSE_LOAD_CURVATURE * ps) + 2 * PULSE_XTOL_PS * ps
        refine = needs_refining({new: max(g) for new, g in grids.items()}, bound)

        def finish(new):
            label = f"{cell.name} {pulse} pulse ({'rise' if new else 'fall'}) over Q load, slew {fmt(slew)}"
            best, _ = max_over_loads(lambda c: width(new, c), list(loads), PULSE_LOAD_XTOL, label, scan=True,
                                     refine=refine[new])
            return PulseOverLoads(runs[new][best], tuple(runs[new][c] for c in sorted(runs[new])))
        return tuple(th.map(finish, values))


def pulse_over_loads(env: SimEnv, pulse: str, new: int, slew: float, loads, executor=None, cache=None,
                     cell: Cell = DFF_CELL) -> PulseOverLoads:
    """The written min_pulse_width (PULSES) for `new` at `slew`: the largest
    over the load grid `loads` (max_over_loads, every grid load scanned),
    each search after the first warm-started at the nearest load's width
    (pulse_near)."""
    runs = {}

    def width(c):
        return pulse_near(env, pulse, new, slew, c, runs, executor, cache, cell).width

    width(loads[0])         # the cold search at the smallest load (the scan's start)
    label = f"{cell.name} {pulse} pulse ({'rise' if new else 'fall'}) over Q load, slew {fmt(slew)}"
    best, _ = max_over_loads(width, list(loads), PULSE_LOAD_XTOL, label, scan=True)
    return PulseOverLoads(runs[best], tuple(runs[c] for c in sorted(runs)))


# ----------------------------------------------------------------------------
# Leakage

def leakage_states(cell: Cell = DFF_CELL) -> list:
    """(inputs..., stored IQ) in binary order of the table's inputs then IQ;
    with the clear active only IQ = 0 (the state the clear forces); a latch
    with its enable high only IQ = D (transparent)."""
    clear = clear_pin(cell)
    out = []
    for bits in itertools.product((0, 1), repeat=len(cell.inputs) + 1):
        st = dict(zip(cell.inputs + ("IQ",), bits))
        if clear and st[clear] != inactive_level(cell, clear) and st["IQ"]:
            continue
        if cell.is_latch and st[cell.clock_pin] and st["IQ"] != st[cell.data_pin]:
            continue
        out.append(st)
    return out


def leakage_deck(env: SimEnv, cell: Cell = DFF_CELL, tag: str = "") -> Deck:
    corner = env.corner
    vdd = corner.voltage
    states = leakage_states(cell)
    pins = cell.inputs
    blocks = []
    for i, st in enumerate(states):
        m = _master_level(cell, st)
        lets = ([f"alterparam v_{p.lower()}={fmt(vdd * st[p])}" for p in pins]
                + [f"alterparam sv={fmt(vdd * (1 - st['IQ']))}", f"alterparam mv={fmt(vdd * m)}", "reset", "op",
                   "let isup = -i(vvpwr)"] + [f"let i_{p} = -i(V{p})" for p in pins] + ["let v_Q = v(n_Q)"])
        blocks.append(render_template("op_state.sp", key=f"s{i}", label=_when(st), alters="\n".join(lets),
                                      probes=" ".join(["$&isup"] + [f"$&i_{p}" for p in pins] + ["$&v_Q"])))
    sources = "\n".join([".param " + " ".join(f"v_{p.lower()}=0" for p in pins) + " sv=0 mv=0"]
                        + [f"V{p} n_{p} 0 {{v_{p.lower()}}}" for p in pins])
    extra = (f".nodeset v(xdut.{STATE_NODE.lower()})={{sv}} v(xdut.{MASTER_NODE.lower()})={{mv}}")
    text = render_template("op_states.sp", title=f"{cell.name} leakage per ({', '.join(pins)}, IQ) state {tag}",
                           section=corner.model_section, models=env.models, temp=fmt(corner.temperature),
                           options=env.numerics.options(),
                           subckt=env.subckt(cell), vdd=fmt(vdd), sources=sources,
                           ports=_ports(cell, {**{p: f"n_{p}" for p in pins}, "Q": "n_Q",
                                               "VPWR": "vpwr", "VGND": "vgnd"}),
                           extra=extra, states="\n".join(blocks))
    return Deck(name=f"{cell.name} leakage states {tag}".strip(), text=text,
                expect=tuple((f"s{i}", len(pins) + 2) for i in range(len(states))))


def _master_level(cell: Cell, st: dict) -> int:
    """The level of node M in a leakage state: a flip-flop's master holds IQ
    while CLK is high (0 under the clear) and follows D while CLK is low; a
    latch's storage node is IQ itself (= D while transparent)."""
    if cell.is_latch:
        return st["IQ"]
    return st["IQ"] if st[cell.clock_pin] else st[cell.data_pin]


def _when(st: dict) -> str:
    """Liberty `when` of a (D, CLK, IQ) state; the stored state is named by
    the output pin Q (= IQ), since `when` may only name pins."""
    return when_string({("Q" if k == "IQ" else k): v for k, v in st.items()})


@dataclass
class SeqLeakage:
    state: dict
    when: str
    power: float      # Liberty leakage units
    resolved: bool = True     # every flip-flop state leaks far above leakage.LEAK_FLOOR_W


def leakage(env: SimEnv, executor=None, cache=None, cell: Cell = DFF_CELL, stats=None) -> list:
    deck = leakage_deck(env, cell)
    (res,) = run_decks([deck], executor, cache)
    if stats is not None:
        stats.add([res])
    return reduce_leakage(env, deck, res, cell)


def reduce_leakage(env: SimEnv, deck: Deck, res, cell: Cell = DFF_CELL) -> list:
    vdd = env.corner.voltage
    out = []
    for i, st in enumerate(leakage_states(cell)):
        isup, *i_in, vq = res[f"s{i}"]
        if off_level(vq / vdd, st["IQ"]):
            raise CharacterisationError(f"{deck.name}: state {_when(st)} did not hold, Q at "
                                        f"{vq / vdd:.2f} of VDD")
        power_w = vdd * isup + sum(vdd * st[p] * i for p, i in zip(cell.inputs, i_in))
        if power_w <= 0:
            raise CharacterisationError(f"{deck.name}: state {_when(st)}: leakage {power_w} W <= 0")
        out.append(SeqLeakage(st, _when(st), power_w / env.corner.units.leakage_w))
    return out


# ----------------------------------------------------------------------------
# Pin capacitance

def held_levels(cell: Cell) -> tuple:
    """The clock levels at which D toggles without moving Q (D's hidden
    power and its charge): both for a flip-flop; for a latch only the
    enable low (opaque) -- transparent, D drives Q (its D->Q arc)."""
    return (0,) if cell.is_latch else (0, 1)


def d_charge_deck(env: SimEnv, slew: float, cell: Cell = DFF_CELL) -> Deck:
    """D ramps up then down with the clock static at each held_levels:
    a flip-flop's low (p0, master transparent) and high (p1, master
    opaque); a latch's enable low (p0, opaque)."""
    corner = env.corner
    vdd = corner.voltage
    e = edge_pair(env, slew)
    tramp, settle, td, t_after, tstop = e.tramp, e.settle, e.td, e.t_after, e.tstop
    blocks = []
    levels = held_levels(cell)
    for i, clk in enumerate(levels):
        blocks.append(f"alter vclk {fmt(vdd * clk)}\n" + render_template(
            "dff_charge_point.sp", key=f"p{i}", slew=fmt(slew), label=f"{cell.clock_pin}={clk}", vdd=fmt(vdd),
            td=fmt(td), tramp=fmt(tramp), pw=fmt(settle), per=fmt(2 * tstop), tstep=fmt(e.tstep),
            breaks=breaks_line(tstop),
            tstop=fmt(tstop), t_before=fmt(td * 0.5), t_after=fmt(t_after), t_end=fmt(tstop - settle / 2),
            # the linear ramps cross the delay threshold (combinational.charge_deck's rule)
            t_th1=fmt(td + corner.trip.input_rise * tramp), t_th2=fmt(t_after + (1 - corner.trip.input_fall) * tramp)))
    label = f"{cell.name} {cell.data_pin} pin charge slew {fmt(slew)}"
    text = render_template(
        "dff_tran.sp", title=label, section=corner.model_section, models=env.models,
        options=env.numerics.options(),
        temp=fmt(corner.temperature), subckt=env.subckt(cell), vdd=fmt(vdd),
        sources="VCLK clk 0 0\nVIN in 0 pulse(0 1 1n 1n 1n 1n 10n)",
        ports=_ports(cell, {cell.data_pin: "in", cell.clock_pin: "clk", "Q": "q", "VPWR": "vpwr", "VGND": "vgnd"}),
        ic=_ic("xdut", 0, vdd), points="\n".join(blocks))
    return Deck(name=label, text=text, expect=tuple((f"p{i}", len(CHARGE_FIELDS)) for i in range(len(levels))))


def d_power(env: SimEnv, executor=None, cache=None, cell: Cell = DFF_CELL, stats=None) -> list:
    """Hidden power of D (Q never moves): internal energy per D edge over
    the transition grid, the clock held at each of held_levels."""
    from .combinational import HiddenResult
    g = env.corner.transition_grid
    decks = [d_charge_deck(env, s, cell) for s in g]
    res = run_decks(decks, executor, cache)
    if stats is not None:
        stats.add(res)
    vdd, out = env.corner.voltage, []
    clk = cell.clock_pin
    for k, level in enumerate(held_levels(cell)):
        i1, i2 = CHARGE_FIELDS.index("e1"), CHARGE_FIELDS.index("e2")
        rise = np.array([-vdd * r[f"p{k}"][i1] for r in res]) / env.c
        fall = np.array([-vdd * r[f"p{k}"][i2] for r in res]) / env.c
        out.append(HiddenResult(cell.data_pin, clk if level else f"!{clk}", tuple(g), rise, fall))
    return out


def _charge_keys(cell: Cell) -> tuple:
    """The pin_capacitance keys of the charge deck's points: a flip-flop's
    D (clock low) and "D@CLK=1"; a latch's "D@GATE=0" (its D is the arc's)."""
    d, clk = cell.data_pin, cell.clock_pin
    if cell.is_latch:
        return (f"{d}@{clk}=0",)
    return (d, f"{d}@{clk}=1")


def pin_capacitance(env: SimEnv, clkq: ClkQResult, executor=None, cache=None,
                    cell: Cell = DFF_CELL, stats=None, clear: "ClearResult" = None, arcs=(),
                    delay_load: dict | None = None) -> dict:
    """pin -> (capacitance, rise_capacitance, fall_capacitance), Liberty
    units, at the grid's centre transition (and centre load for CLK).
    A flip-flop's D: the clock-low (transparent) values, the larger; the
    clock-high values are returned under "D@CLK=1".  A latch's D: from its
    D->Q arc (`arcs`, transparent), the enable-low values under "D@GATE=0".
    `delay_load` (if given) receives D's smallest delay load over the clock
    states of the charge deck (rise, fall): the capacitance ranges' low end."""
    corner = env.corner
    vdd, c = corner.voltage, env.c
    n = len(corner.transition_grid)
    slew = corner.transition_grid[n // 2]
    deck = d_charge_deck(env, slew, cell)
    (res,) = run_decks([deck], executor, cache)
    if stats is not None:
        stats.add([res])
    caps, trip, lows = {}, corner.trip, []
    for i, key in enumerate(_charge_keys(cell)):
        f = dict(zip(CHARGE_FIELDS, res[f"p{i}"]))
        if abs(f["y0"] - f["y1"]) / vdd > LOGIC_TOL:
            raise CharacterisationError(f"{deck.name}: Q moved ({f['y0']:.3f} -> {f['y1']:.3f} V) while D toggled")
        rc, fc = -f["q1"] / vdd / c, f["q2"] / vdd / c
        caps[key] = ((rc + fc) / 2, rc, fc)
        # D's delay load in this clock state: the charge up to the delay threshold
        # over the voltage moved by then (combinational.PinCharge.capacitance)
        lows.append((-f["h1"] / (trip.input_rise * vdd) / c, f["h2"] / ((1 - trip.input_fall) * vdd) / c))
    if delay_load is not None:      # the smallest over the clock states: the range's low end
        delay_load[cell.data_pin] = tuple(min(v[i] for v in lows) for i in (0, 1))
    n_loads = len(clkq.points) // n
    centre = (n // 2) * n_loads + n_loads // 2
    for a in arcs:              # a latch's D, transparent: its arc's decks (one arc)
        rc, fc = a.rise_charge[centre] / vdd / c, a.fall_charge[centre] / vdd / c
        caps[a.arc.pin] = ((rc + fc) / 2, rc, fc)
    rc = clkq.clk_rise_charge[centre] / vdd / c
    fc = clkq.clk_fall_charge[centre] / vdd / c
    caps[cell.clock_pin] = ((rc + fc) / 2, rc, fc)
    if clear is not None:       # the clear pin: from its arc's decks, both edges
        rc, fc = clear.rise_charge[centre] / vdd / c, clear.fall_charge[centre] / vdd / c
        caps[clear_pin(cell)] = ((rc + fc) / 2, rc, fc)
    return caps


# ----------------------------------------------------------------------------
# The push-out definition (for comparison with shipped libraries only)

# The push-out root-finder's stand-in for C->Q where the sampling edge did
# not capture (C->Q is then undefined: Q moves only at the recovery edge):
# this multiple of the target, i.e. "far above it" on the uncaptured side,
# so brentq keeps a finite bracket; a root that lands on an uncaptured
# offset raises.
UNCAPTURED_CQ = 10


def pushout(env: SimEnv, mode: str, new: int, clk_slew: float, data_slew: float, load: float,
            degrade: float, executor=None, cache=None, cell: Cell = DFF_CELL) -> tuple:
    """The offset T_D-C at which C->Q has degraded to (1 + degrade) x t_c,CQ
    (mode "setup": data arriving; "hold": data leaving after the edge),
    by brentq on the same edge decks as the thesis search.  Returns
    (setup or hold value in Liberty units, simulations)."""
    t = env.t
    tl = timeline(env, clk_slew, data_slew)
    x_settled = tl.settle / t
    name = (f"{cell.name} push-out {mode} ({'rise' if new else 'fall'}) clk {fmt(clk_slew)} "
            f"data {fmt(data_slew)}")
    su = _Evaluator(env, "setup", new, clk_slew, data_slew, load, executor, cache, cell)
    t_c_cq = su(x_settled).cq
    target = (1 + degrade) * t_c_cq
    ev = su if mode == "setup" else _Evaluator(env, "hold", new, clk_slew, data_slew, load, executor, cache, cell)
    sign = 1 if mode == "setup" else -1           # data moves towards the edge from this side

    def g(x):
        e = ev(x)
        return (e.cq if e.captured else UNCAPTURED_CQ * target) - target

    x_far = sign * min(2 * t_c_cq, x_settled)
    g_far = g(x_far)
    if g_far >= 0:
        # slow data whose push-out reaches past 2 t_c,CQ (the kit's dfxtp_1,
        # D through an inverter: setup, data falling, clock 0.01 / data 1.5 ns,
        # shipped 0.62 ns against t_c,CQ 0.19 ns): walk from settled data,
        # where C->Q is t_c,CQ itself (g < 0, the deck already run)
        x_far = sign * x_settled
        g_far = g(x_far)
    x_far, g_far, x_near, g_near = expand_bracket(g, x_far, g_far, t_c_cq, -sign, lambda v: v > 0, x_settled)
    if not (g_far < 0 < g_near):
        raise CharacterisationError(f"{name}: did not bracket C->Q = {target:.5g}")
    x = brentq(g, min(x_far, x_near), max(x_far, x_near), xtol=HOLD_XTOL_PS * 1e-12 / t)
    if not ev(x).captured:
        raise CharacterisationError(f"{name}: the push-out root T_D-C {x:.5g} does not capture")
    return (x if mode == "setup" else -x), ev.decks + (su.decks if ev is not su else 0)
