"""Refinement study of the numerical settings (lucor/sim/numerics.py).

For every deck family a fixed sample is run with the chosen settings and
again with each setting refined on its own (numerics.REFINEMENTS: time step
/ 4, gmin lower, reltol / 10, abstol and vntol / 10, the other integration
method).  Every measured quantity's movement is compared with its budget:
MOVE_TIMING of the value (MOVE_TIMING_ABS_S under 20 ps) for delays,
transitions, offsets and periods, MOVE_POWER for leakage, energy and power.

A family is a function (setup, executor, cache) -> {quantity: (value, kind)}
with kind "timing" (seconds) or "power" (any unit), plus the SimEnv slot its
decks take their settings from ("numerics", "edge" or "check").  The
families build their decks with the project's own builders, so what is
studied is exactly what runs.
"""
from __future__ import annotations

import concurrent.futures as cf
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from ..cells.table import CELLS
from ..characterise import sequential as seq
from ..characterise.combinational import hidden_deck, reduce_arc, reduce_hidden, run_arc_decks
from ..characterise.common import combinational_arcs
from ..characterise.leakage import reduce_states, states_deck
from ..sim.numerics import MOVE_LEVEL, MOVE_POWER, MOVE_TIMING, MOVE_TIMING_ABS_S, REFINEMENTS
from ..sim.runner import run_decks

SMALL_S = 20e-12
SAMPLE_LIB = Path(__file__).resolve().parents[2] / "samples" / "lucor_tt_025C_1v80.lib"


@dataclass(frozen=True)
class Family:
    name: str
    slot: str            # which SimEnv field holds its numerics
    run: object          # (setup, executor, cache) -> {quantity: (value, kind)}
    ci: bool = True      # part of the CI sample


# --- characterisation families ----------------------------------------------

# (cell, pin, (input transition, load as a fraction of the cell's C_max rule
# span)): the fast/slow corners of the grid and the point where the ramp rule
# alone was 13 % off (mux2, slow input, lightest load)
ARC_SAMPLE = (("lucor_mux2_1", "A0", ((0.2823, 0.0008075), (0.01, 0.02), (1.5, 0.1))),
              ("lucor_inv_1", "A", ((0.01, 0.001), (0.651, 0.01), (1.5, 0.05))),
              ("lucor_nor2_1", "A", ((1.5, 0.0008), (0.0531, 0.005))))


def fam_arc(env, ex, cache):
    jobs = []
    for cell, pin, pts in ARC_SAMPLE:
        arc = next(a for a in combinational_arcs(CELLS[cell]) if a.pin == pin)
        jobs.append((arc, list(pts), "convergence"))
    out = {}
    for (arc, pts, _), res in zip(jobs, run_arc_decks(env, jobs, ex, cache)):
        ar = reduce_arc(env, arc, pts, res)
        for i, (s, c) in enumerate(pts):
            at = f"{arc.label} @({s}, {c})"
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                out[f"{at} {k}"] = (float(getattr(ar, k)[i]) * env.t, "timing")
            for k in ("rise_power", "fall_power"):
                out[f"{at} {k}"] = (float(getattr(ar, k)[i]), "power")
    return out


def fam_hidden(env, ex, cache):
    cell = CELLS["lucor_mux2_1"]
    state = (("A0", 0), ("A1", 0))
    slews = (0.01, 0.122, 1.5)
    deck = hidden_deck(env, cell, "S", state, slews, 0.005, tag="convergence")
    (res,) = run_decks([deck], ex, cache)
    h = reduce_hidden(env, cell, "S", state, slews, res, deck.name)
    out = {}
    for i, s in enumerate(slews):
        out[f"mux2 S hidden @{s} rise"] = (float(h.rise_power[i]), "power")
        out[f"mux2 S hidden @{s} fall"] = (float(h.fall_power[i]), "power")
    return out


def fam_leakage(env, ex, cache):
    cells = [CELLS[n] for n in ("lucor_inv_1", "lucor_nand2_1", "lucor_nor2_1", "lucor_aoi21_1")]
    res = run_decks([states_deck(env, c, tag="convergence") for c in cells], ex, cache)
    out = {}
    for c, r in zip(cells, res):
        for lk in reduce_states(env, c, r):
            out[f"{c.name} leakage {lk.when}"] = (lk.power, "power")
    out.update({f"lucor_dfxtp_1 leakage {lk.when}": (lk.power, "power")
                for lk in seq.leakage(env, ex, cache)})
    return out


def fam_clkq(env, ex, cache):
    pts = [(0.01, 0.0009), (0.2823, 0.0009), (1.5, 0.05)]
    (rise, fall), names = seq.run_clkq_decks(env, [(1, pts, "convergence"), (0, pts, "convergence")], ex, cache)
    out = {}
    for new, res, name in ((1, rise, names[0]), (0, fall, names[1])):
        d, s, _, _ = seq.reduce_clkq(env, new, pts, res, name)
        e = "rise" if new else "fall"
        for i, p in enumerate(pts):
            out[f"CLK->Q @{p} cell_{e}"] = (float(d[i]) * env.t, "timing")
            out[f"CLK->Q @{p} {e}_transition"] = (float(s[i]) * env.t, "timing")
    return out


def fam_edge(env, ex, cache):
    """C->Q and D->Q of setup/hold edge decks at fixed offsets: data settled,
    near the setup point, and a hold offset (data leaving after the edge)."""
    out = {}
    for mode, new, x in (("setup", 1, 0.5), ("setup", 1, 0.06), ("setup", 0, 0.06), ("hold", 1, -0.02)):
        deck = seq.edge_deck(env, mode, new, 0.122, 0.122, 0.005, x)
        (res,) = run_decks([deck], ex, cache)
        q0, q1, tc, cq, dq = res["edge"][:5]
        out[f"{mode} new={new} T_D-C={x} C->Q"] = (cq, "timing")
        out[f"{mode} new={new} T_D-C={x} D->Q"] = (dq, "timing")
    return out


def fam_setup_hold(env, ex, cache):
    """The whole thesis search at one table point (~50 decks; not in CI).
    The delays the definitions rest on (t_c,CQ, t_d,CQ, t_d,DQ) have the
    timing budget; the offsets themselves ("offset": the setup search's
    tolerance, SETUP_XATOL_PS, as an absolute budget) are the argmin of a
    flat T_D-Q curve and the root where C->Q meets t_d,CQ, so a tiny change
    of either curve can move them by more."""
    r = seq.setup_hold(env, 1, 0.122, 0.122, 0.005, ex, cache)
    pt = "(rise, clock/data 0.122 ns)"
    return {f"t_setup {pt}": (r.t_setup * env.t, "offset"),
            f"t_hold {pt}": (r.t_hold * env.t, "offset"),
            f"t_c,CQ {pt}": (r.t_c_cq * env.t, "timing"),
            f"t_d,CQ {pt}": (r.t_d_cq * env.t, "timing"),
            f"t_d,DQ {pt}": (r.t_d_dq * env.t, "timing")}


def fam_montecarlo(env, ex, cache):
    from .montecarlo import BASE_SEED, fo4_deck, sample_setup
    decks = [fo4_deck(env, "nominal convergence"), fo4_deck(sample_setup(env, BASE_SEED), "seed convergence")]
    out = {}
    for tag, r in zip(("nominal", f"seed {BASE_SEED}"), run_decks(decks, ex, cache)):
        dr, df_, p = r["fo4"]
        out[f"FO4 {tag} rise"] = (dr, "timing")
        out[f"FO4 {tag} fall"] = (df_, "timing")
        out[f"FO4 {tag} power"] = (p, "power")
    return out


# The new deck kinds of the flip-flops: pulse-width, release
# (recovery/removal) and clear-arc decks, and their independent reference
# decks.  Points: the constraint grid's centre (0.122 ns) and, for the
# clear arc, the grid's corners; offsets and widths where the searches' roots
# lie at tt (reports/flipflop*.md): near the written value and settled.
DFR = "lucor_dfrtp_1"
MID = 0.122475            # the constraint grid's centre transition (ns)
LOAD = 0.01494            # the constraint searches' Q load (pF, lucor_dfrtp_1's grid centre)
PULSE_SAMPLE = (("lucor_dfxtp_1", "clk high", 1, (0.16, 3.0)), ("lucor_dfxtp_1", "clk low", 0, (0.14, 3.0)),
                (DFR, "clear low", 0, (0.23, 3.0)))
RELEASE_SAMPLE = (2.0, 0.05, -0.012)     # T_R-C (ns): settled, before the edge, after it (still stored)
REMOVAL_SAMPLE = (-0.05, -0.2)           # T_R-C (ns) where the clear still wins (Q's peak read)


def fam_pulse(env, ex, cache):
    """C->Q of pulse-width decks at a width near the written min_pulse_width
    and a wide one (the search's reference)."""
    decks, keys = [], []
    for cell, pulse, new, widths in PULSE_SAMPLE:
        wmax = seq.pulse_timeline(env, MID, 0).settle / env.t
        for w in widths:
            decks.append(seq.pulse_deck(env, pulse, new, MID, LOAD, w, CELLS[cell], wmax))
            keys.append(f"{cell} {pulse} W {w} C->Q")
    return {k: (r["edge"][3], "timing") for k, r in zip(keys, run_decks(decks, ex, cache))}


def fam_release(env, ex, cache):
    """C->Q of release decks (edge_deck mode "release") where the edge
    stores D, and Q's peak (of VDD) where the clear still wins."""
    offs = RELEASE_SAMPLE + REMOVAL_SAMPLE
    decks = [seq.edge_deck(env, "release", 1, MID, MID, LOAD, x, CELLS[DFR]) for x in offs]
    out = {}
    for x, r in zip(offs, run_decks(decks, ex, cache)):
        if x in RELEASE_SAMPLE:
            out[f"release T_R-C {x} C->Q"] = (r["edge"][3], "timing")
        else:
            out[f"release T_R-C {x} Q peak"] = (r["edge"][5] / env.corner.voltage, "level")
    return out


def fam_clear(env, ex, cache):
    """The clear arc's decks (clock low and high) at the grid's corners and
    centre, their assert energy, and the quiet clear deck's energies."""
    pts = [(0.01, 0.00122), (MID, LOAD), (1.5, 0.183)]
    out = {}
    for clock in (0, 1):
        r = seq.clear_to_q(env, None, ex, cache, CELLS[DFR], clock=clock, points=pts)
        for i, p in enumerate(pts):
            at = f"RESET_B->Q CLK={clock} @{p}"
            out[f"{at} cell_fall"] = (float(r.cell_fall[i]) * env.t, "timing")
            out[f"{at} fall_transition"] = (float(r.fall_transition[i]) * env.t, "timing")
            out[f"{at} assert energy"] = (float(r.e_assert[i]), "power")
    deck = seq.clkq_deck(env, 0, [(s, LOAD) for s, _ in pts], CELLS[DFR], tag="convergence", quiet=True, clear=True)
    (res,) = run_decks([deck], ex, cache)
    e1, e2 = seq.edge_energy(env, res, len(pts), seq.QUIET_FIELDS)
    for i, (s, _) in enumerate(pts):
        out[f"RESET_B quiet @{s} assert energy"] = (float(e1[i]), "power")
        out[f"RESET_B quiet @{s} release energy"] = (float(e2[i]), "power")
    return out


# --- check families ------------------------------------------------------------

def fam_pulse_reference(env, ex, cache):
    """The reference family's pulse and release decks (lucor/reference/pulse.py)."""
    from ..reference.pulse import pulse_check_deck, release_check_deck
    c = env.corner
    decks = [pulse_check_deck(c, env.models, cell, pulse, new, MID, LOAD, list(w), env.check)
             for cell, pulse, new, w in PULSE_SAMPLE]
    decks.append(release_check_deck(c, env.models, DFR, MID, MID, LOAD, list(RELEASE_SAMPLE + REMOVAL_SAMPLE),
                                    env.check))
    out = {}
    names = [f"{cell} {pulse} W {w}" for cell, pulse, _, ws in PULSE_SAMPLE for w in ws]
    names += [f"release T_R-C {x}" for x in RELEASE_SAMPLE + REMOVAL_SAMPLE]
    vals = {k: [] for k in ("delay", "q_peak")}
    for r in run_decks(decks, ex, cache):
        for k in vals:
            vals[k] += list(r[k])
    for i, name in enumerate(names):
        if name.startswith("release") and float(name.split()[-1]) in REMOVAL_SAMPLE:
            out[f"{name} Q peak"] = (vals["q_peak"][i] / env.corner.voltage, "level")
        else:
            out[f"{name} C->Q"] = (vals["delay"][i] * env.t, "timing")
    return out


def fam_clear_reference(env, ex, cache):
    """The reference family's clear-arc decks, the clock low and high."""
    from ..reference.deck import clear_decks, frame, run_refdecks
    pts = [(0.01, 0.00122), (MID, LOAD), (1.5, 0.183)]
    out = {}
    for clock in (0, 1):
        decks = clear_decks(env.corner, env.models, pts, DFR, env.check, clock=clock)
        df = frame(decks, run_refdecks(decks, ex, cache), pts, env.corner.voltage)
        for row in df.itertuples():
            for k in ("cell_fall", "fall_transition"):
                out[f"RESET_B->Q CLK={clock} @({row.slew}, {row.load}) {k}"] = (getattr(row, k) * env.t, "timing")
    return out


def fam_reset_paths(env, ex, cache, workdir=None):
    """Lucor's whole-design clear-path deck of rstpipe2 (design_path.sp)."""
    from .paths import _times
    from .resetpaths import prepare_reset, reset_pipes
    work, cells_file = _path_work(workdir, "lucor-conv-rstpath-")
    d = prepare_reset(env, reset_pipes([2], "port")[0], [SAMPLE_LIB], work, MID, cells_file)
    r = d.clear_run
    (res,) = run_decks([r.deck], ex, cache)
    times, slews = _times(env, r.nodes, res["path"])
    out = {}
    for node, _ in r.nodes[1:]:
        out[f"rstpipe2 clear arrival {node}"] = (times[node] - times[r.nodes[0][0]], "timing")
        out[f"rstpipe2 clear slew {node}"] = (slews[node], "timing")
    return out


def fam_latch_paths(env, ex, cache, workdir=None):
    """Lucor's whole-design decks of the latch pipeline lpipe7_7
    (latchpaths.py): the launch (GATE->Q) and borrow (D->Q) kinds, both edges."""
    from ..designs.latchpipe import LatchPipeline
    from .latchpaths import prepare
    from .paths import _times
    work, cells_file = _path_work(workdir, "lucor-conv-latchpath-")
    runs = [x.run for x in prepare(env, LatchPipeline(7, 7), [SAMPLE_LIB], work, MID, cells_file, isolate=())]
    out = {}
    for r, res in zip(runs, run_decks([r.deck for r in runs], ex, cache)):
        times, slews = _times(env, r.nodes, res["path"])
        kind = r.point
        for node, _ in r.nodes[1:]:
            out[f"lpipe7_7 {kind} {r.edge} arrival {node}"] = (times[node] - times[r.nodes[0][0]], "timing")
            out[f"lpipe7_7 {kind} {r.edge} slew {node}"] = (slews[node], "timing")
    return out


def _path_work(workdir, prefix: str) -> tuple:
    """(work folder, the cells' netlist file in it) of a path family."""
    import tempfile
    from ..cells.table import subckt_library
    work = Path(workdir or tempfile.mkdtemp(prefix=prefix))
    cells_file = (work / "cells.spice").resolve()
    cells_file.parent.mkdir(parents=True, exist_ok=True)
    cells_file.write_text(subckt_library(list(CELLS.values())))
    return work, cells_file


def fam_path(env, ex, cache, workdir=None):
    from ..designs.design import Pipeline
    from .paths import _times, prepare
    work, cells_file = _path_work(workdir, "lucor-conv-path-")
    runs = prepare(env, Pipeline(2), [SAMPLE_LIB], work, env.corner.transition_grid[3], cells_file)
    out = {}
    for r, res in zip(runs, run_decks([r.deck for r in runs], ex, cache)):
        times, slews = _times(env, r.nodes, res["path"])
        for node, _ in r.nodes[1:]:
            out[f"N=2 {r.edge} arrival {node}"] = (times[node] - times["clk"], "timing")
            out[f"N=2 {r.edge} slew {node}"] = (slews[node], "timing")
    return out


def fam_ring(env, ex, cache):
    from ..designs.ring import RINGS
    from .ring import op_deck, reduce_ring, ring_deck
    ring = RINGS[0]
    deck = ring_deck(env, ring, RING_PERIOD_GUESS_S)
    res, op = run_decks([deck, op_deck(env, ring)], ex, cache)
    r = reduce_ring(env, deck, res)
    return {f"{ring.name} period": (r["period_s"], "timing"),
            f"{ring.name} disabled leakage": (env.corner.voltage * op["op"][0], "power")}


# The 5-stage ring's period is ~0.3 ns (reports/ring.md); the guess sets only
# the deck's stop time and the step cap, both in whole periods.
RING_PERIOD_GUESS_S = 0.3e-9


def fam_block(env, ex, cache):
    from ..designs.block import block_states, build_block
    from .blockleak import block_deck
    block = build_block()
    states = block_states(block, 4)
    deck, nets = block_deck(env, block, states, tag="convergence")
    (res,) = run_decks([deck], ex, cache)
    return {f"block state {k} supply current": (res[f"s{k}"][0], "power") for k in range(len(states))}


def fam_dynpower(env, ex, cache):
    from ..designs.design import Pipeline
    from .dynpower import DYN_STAGES, power_deck
    (res,) = run_decks([power_deck(env, Pipeline(DYN_STAGES), 2.0, 0.5)], ex, cache)
    return {"dynamic power 2 ns, activity 0.5": (res["power"][0], "power")}


def fam_reference(env, ex, cache):
    from ..reference import reference_timing
    out = {}
    for cell, pin, pts in ARC_SAMPLE[:2]:
        arc = next(a for a in combinational_arcs(CELLS[cell]) if a.pin == pin)
        df = reference_timing(env.corner, env.models, cell, pin, arc.output, arc.state, list(pts), ex, cache,
                              numerics=env.check)
        for row in df.itertuples():
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                out[f"{arc.label} @({row.slew}, {row.load}) {k}"] = (getattr(row, k) * env.t, "timing")
    return out


FAMILIES = (
    # CI's families (`ci`): two of each settings slot -- numerics: the arc
    # tables and the leakage operating points; edge: the setup/hold edge and
    # the pulse-width decks; check: the block's operating points and the
    # reference pulse and release decks.  Every other family is make
    # check-all's: CLK->Q, the reference family and the ring cost 77, 66 and
    # 48 s of the CI families' ~290 s of ngspice (base and seven refinements,
    # as recorded on 6 cores), the clear-arc families ~100-130 s each; the
    # hidden power, Monte Carlo FO4, pipeline, release and reset-path families
    # a further third of the study's time in CI (2 cores).
    Family("arc (7x7 tables, internal power)", "numerics", fam_arc),
    Family("hidden power", "numerics", fam_hidden, ci=False),
    Family("leakage operating points", "numerics", fam_leakage),
    Family("CLK->Q", "numerics", fam_clkq, ci=False),
    Family("setup/hold edge decks", "edge", fam_edge),
    Family("setup/hold search (one point)", "edge", fam_setup_hold, ci=False),
    Family("Monte Carlo FO4 chain", "numerics", fam_montecarlo, ci=False),
    Family("reference (independent check family)", "check", fam_reference, ci=False),
    Family("pipeline path (N=2)", "check", fam_path, ci=False),
    Family("ring (5 stages)", "check", fam_ring, ci=False),
    Family("block leakage operating points", "check", fam_block),
    Family("dynamic power", "check", fam_dynpower, ci=False),
    Family("pulse-width decks", "edge", fam_pulse),
    Family("release (recovery/removal) decks", "edge", fam_release, ci=False),
    Family("clear-arc decks (CLK low/high, power)", "numerics", fam_clear, ci=False),
    Family("reference pulse and release decks", "check", fam_pulse_reference),
    Family("reference clear-arc decks (CLK low/high)", "check", fam_clear_reference, ci=False),
    Family("reset pipeline clear path (rstpipe2)", "check", fam_reset_paths, ci=False),
    Family("latch pipeline paths (lpipe7_7)", "check", fam_latch_paths, ci=False),
)


def movement(base: float, new: float, kind: str) -> tuple:
    """(movement as a fraction of the value, allowed fraction)."""
    d = abs(new - base)
    a = abs(base)
    if kind == "offset":
        return (d / a if a else np.inf), (seq.SETUP_XATOL_PS * 1e-12 / a if a else np.inf)
    if kind == "timing":
        allowed = max(MOVE_TIMING, MOVE_TIMING_ABS_S / a) if a < SMALL_S else MOVE_TIMING
        return (d / a if a else np.inf), allowed
    if kind == "level":
        # a voltage as a fraction of VDD (Q's peak where the clear wins,
        # read against REMOVAL_Q_MAX): its movement in units of VDD, against
        # 1/25 of that threshold
        return d, MOVE_LEVEL
    return (d / a if a else np.inf), MOVE_POWER


class _Costed(cf.Executor):
    """An executor view that keeps the futures it hands out, so that one
    family call's ngspice analysis time (cached or not: the decks' cost as
    recorded) is the sum over its own results, whatever runs beside it."""

    def __init__(self, executor: cf.Executor):
        self._ex, self._futures = executor, []
        self._max_workers = getattr(executor, "_max_workers", 1)

    def submit(self, fn, /, *args, **kwargs):
        fut = self._ex.submit(fn, *args, **kwargs)
        self._futures.append(fut)
        return fut

    def sim_time(self) -> float:
        return sum(f.result().sim_time for f in self._futures
                   if f.done() and not f.cancelled() and f.exception() is None
                   and hasattr(f.result(), "sim_time"))

    def shutdown(self, wait: bool = True, *, cancel_futures: bool = False) -> None:
        pass


def _family_rows(env, fam, refinements, executor, cache) -> list:
    """One family: its base run, then each refinement on its own, in turn."""
    ex = _Costed(executor)
    base = fam.run(env, ex, cache)
    t_base = ex.sim_time()
    rows = []
    for ref in refinements:
        nums = getattr(env, fam.slot).refined(ref)
        ex = _Costed(executor)
        got = fam.run(replace(env, **{fam.slot: nums}), ex, cache)
        t_ref = ex.sim_time()
        for q, (v, kind) in base.items():
            mv, allowed = movement(v, got[q][0], kind)
            rows.append(dict(family=fam.name, slot=fam.slot, settings=getattr(env, fam.slot).options(),
                             refinement=ref, quantity=q, kind=kind, base=v, refined=got[q][0],
                             move=mv, allowed=allowed, ok=mv <= allowed, cost_base_s=t_base,
                             cost_refined_s=t_ref))
    return rows


# The modules the families import when they first run.  Threads importing
# modules that import each other at once can deadlock on Python's import
# locks (seen: fam_reset_paths and fam_path both importing .paths), so study()
# imports them all before the families start.
FAMILY_MODULES = ("..cells.table", "..designs.block", "..designs.design", "..designs.latchpipe",
                  "..designs.ring", "..reference", "..reference.deck", "..reference.pulse", ".blockleak",
                  ".dynpower", ".latchpaths", ".montecarlo", ".paths", ".resetpaths", ".ring")


def study(env, families=FAMILIES, refinements=REFINEMENTS, executor=None, cache=None) -> pd.DataFrame:
    """One row per (family, refinement, quantity).  The families run side by
    side on one pool (each its base and refinements in turn), so the pool is
    never left with one family's few decks; rows in the families' order."""
    import importlib
    from ..sim.pool import DeckPool
    for mod in FAMILY_MODULES:
        importlib.import_module(mod, __package__)
    own = executor is None
    if own:
        executor = DeckPool()
    try:
        with cf.ThreadPoolExecutor(max(1, len(families))) as th:
            parts = [th.submit(_family_rows, env, fam, refinements, executor, cache) for fam in families]
            rows = [row for part in parts for row in part.result()]
    finally:
        if own:
            executor.shutdown(wait=True, cancel_futures=True)
    return pd.DataFrame(rows)


def write_report(df: pd.DataFrame, path: Path, wall_s: float):
    from .report import md_table
    from ..sim import numerics as nm
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    g = (df.assign(m=df.move / df.allowed)
         .sort_values("m").groupby(["family", "refinement"], sort=False).tail(1)
         .sort_values(["family", "refinement"]))
    tab = pd.DataFrame(dict(
        family=g.family, refinement=g.refinement,
        worst_move=g.move.map(lambda v: f"{100 * v:.3f}%"), allowed=g.allowed.map(lambda v: f"{100 * v:.2f}%"),
        of_budget=(g.move / g.allowed).map(lambda v: f"{v:.2f}"), quantity=g.quantity,
        cost=(g.cost_refined_s / g.cost_base_s.where(g.cost_base_s > 0)).map(lambda v: f"x{v:.1f}"),
        ok=g.ok))
    lines = [
        "# Convergence: every numerical setting refined on its own", "",
        "Generated by `python3 -m lucor.cli convergence` (`make convergence`). For each deck family a fixed "
        "sample runs with the chosen settings (lucor/sim/numerics.py) and again with one setting refined "
        "(time step / 4, gmin 1e-18 and 0, gmin stepping off, reltol / 10, abstol and vntol / 10, the other "
        "integration method); "
        f"the movement of every measured quantity must stay under {100 * nm.MOVE_TIMING:.1f} % "
        f"(timing; {nm.MOVE_TIMING_ABS_S * 1e12:.2f} ps under 20 ps) or {100 * nm.MOVE_POWER:.0f} % "
        "(leakage, energy, power) -- 1/25 of the timing tolerance. `tests/test_convergence.py` reruns the "
        "CI sample.", "",
        "Chosen settings:", "",
        f"- characterisation (arc, hidden power, CLK->Q, leakage op, Monte Carlo): `{nm.CHARACTERISATION.options()}`;"
        " step: ~1/50 of the input ramp within 0.997..9.973 ps, and 1/30 of the output edge's 20-80 time across each output "
        "edge (lucor/characterise/combinational.py)",
        f"- setup/hold edge decks: `{nm.EDGE.options()}`; step cap {seq.EDGE_TMAX_S * 1e12:g} ps "
        "(EDGE_TMAX_S, lucor/characterise/sequential.py)",
        f"- checks (reference family, paths, rings, block leakage, dynamic power): `{nm.CHECK.options()}`; "
        "fixed steps (lucor/reference/deck.py, PATH_STEP_S, RING_STEP_S, DYN_STEP_S)", "",
        f"{len(df)} movements measured, {int((~df.ok).sum())} over budget; study wall time {wall_s:.0f} s. "
        "Cost = ngspice analysis time of the refined run / the chosen settings' run.", "",
        md_table(tab), "",
    ]
    bad = df[~df.ok]
    lines += ["## Over budget", ""]
    if len(bad):
        b = bad[["family", "refinement", "quantity", "base", "refined", "move", "allowed"]].copy()
        b["move"] = b.move.map(lambda v: f"{100 * v:.3f}%")
        b["allowed"] = b.allowed.map(lambda v: f"{100 * v:.2f}%")
        lines.append(md_table(b))
    else:
        lines.append("(none)")
    path.write_text("\n".join(lines) + "\n")
