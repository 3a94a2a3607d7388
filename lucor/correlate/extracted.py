"""The kit's laid-out cells, extracted by Magic (lucor/extract), characterised
by Lucor's engine and compared with the kit's shipped tables -- beside the
kit's schematic netlist of the same cell (no parasitics).

Sources, each a NetlistEnv over the same kit cells (pins and functions from
the kit's Liberty cell group, no table taken from it):

* "schematic":     libs.ref/sky130_fd_sc_hd/spice, as the kit ships it;
* "extracted C":   Magic's devices (with their junction areas AD/AS/PD/PS)
                   and every parasitic capacitance, ground and coupling;
* "extracted RC":  the same and extresist's wire resistances, each net's
                   capacitance as in "extracted C" (extresist's own
                   double-counts coupling: lucor/extract/netlist.py) -- the
                   extracted netlist the mission's 10 % bound is about;
* "RC as Magic wrote it" (tt only): extresist's netlist as written, which
                   measures what that double count alone does.

Every value is simulated at the shipped table's own index points (as
lucor/correlate/shipped.py does); nothing is interpolated.  A shipped
timing group without `when` that several side-input states sensitise (a21oi
B1, mux2 A0/A1/S) is compared with the worst (largest) value over those
states at each point -- what OpenSTA times from Lucor's own `when` groups
(README, Arcs); the spread between the states is reported beside it.
"""
from __future__ import annotations

import concurrent.futures as cf
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from ..characterise import sequential as seq
from ..characterise.combinational import reduce_arc, run_arc_decks
from ..characterise.common import SimEnv, combinational_arcs, predicted_output
from ..characterise.leakage import reduce_states, states_deck
from ..extract.kitcells import STATE_NETS, kit_cell
from ..extract.netlist import NetlistEnv, render
from ..sim.runner import run_decks
from .shipped import TIMING_TABLES, _lits, _name, _tables, constraint_jobs, kit_netlist_path, shipped_cells

EXTRACTED_MEDIAN_TOL = 0.10      # the mission's bound for extracted netlists (median |timing error|)
SOURCES = ("schematic", "extracted C", "extracted RC", "RC as Magic wrote it")
BOUND_SOURCE = "extracted RC"
# The netlist file of each extracted source (lucor.extract.magic.Extraction)
EXTRACTED_KIND = {"extracted C": "c", "extracted RC": "rc", "RC as Magic wrote it": "rc_magic"}
# Magic's own RC netlist is simulated at tt only: the measurement of what
# its capacitance double count does (the other corners repeat it).
MAGIC_RC_CORNERS = ("tt_025C_1v80",)
POWER_TABLES = ("rise_power", "fall_power")


@dataclass(frozen=True)
class TimingJob:
    """One shipped timing group: the arcs (or flip-flop edges) it stands for."""
    cell: str
    related: str
    sense: str                     # the shipped timing_sense
    arcs: tuple                    # combinational Arcs (every sensitising state of the group)
    points: tuple                  # (transition, load) at the shipped index points
    shipped: dict = field(hash=False, compare=False)    # table -> flat shipped values
    power: dict = field(hash=False, compare=False)      # rise/fall_power -> flat shipped values


def kit_envs(env: SimEnv, cells: dict, extractions: dict, sources=SOURCES) -> dict:
    """source -> NetlistEnv over `cells` (name -> Cell); extractions: name ->
    lucor.extract.magic.Extraction (without them only the schematic)."""
    schematic = kit_netlist_path().read_text()
    texts = {"schematic": {n: schematic for n in cells}}
    for src in (s for s in sources if s in EXTRACTED_KIND and extractions):
        texts[src] = {n: extractions[n].path(EXTRACTED_KIND[src]).read_text() for n in cells}
    return {src: NetlistEnv(env.corner, env.models, {}, env.numerics, env.edge, env.check,
                            netlists={n: render(t[n], n, cells[n], STATE_NETS.get(n)) for n in cells},
                            cells=dict(cells))
            for src, t in texts.items()}


def _sense(cell, arc) -> str:
    return "positive_unate" if predicted_output(cell, arc, 1) else "negative_unate"


def timing_jobs(cells: dict, shipped: dict) -> list:
    """Every shipped timing group of every cell's output, with its arcs."""
    jobs = []
    for name, cell in cells.items():
        g = shipped[name]
        for out in cell.outputs:
            pin = next(p for p in g.get_groups("pin") if _name(p) == out)
            powers = {str(ip["related_pin"]).strip('"'): ip for ip in pin.get_groups("internal_power")}
            for t in pin.get_groups("timing"):
                rel, sense = str(t["related_pin"]).strip('"'), str(t["timing_sense"]).strip('"')
                tabs = _tables(t)
                i1, i2, _ = tabs["cell_rise"]
                pts = tuple((float(s), float(c)) for s in i1 for c in i2)
                arcs = ()
                if not cell.is_sequential:
                    when = _lits(str(t["when"])) if t["when"] else None
                    arcs = tuple(a for a in combinational_arcs(cell) if a.pin == rel and a.output == out
                                 and _sense(cell, a) == sense and (when is None or _lits(a.when) == when))
                    if not arcs:
                        raise ValueError(f"{name}: no arc of {rel}->{out} is {sense}")
                jobs.append(TimingJob(name, rel, sense, arcs, pts,
                                      {k: np.asarray(v[2], float).ravel() for k, v in tabs.items()},
                                      _power_tables(powers.get(rel), pts, name)))
    return jobs


def _power_tables(ip, pts, name) -> dict:
    """The shipped output internal power of one related pin, if its index
    points are the timing table's (checked: they are on every cell here, the
    timing index written to 6 significant digits, the power index to 7 --
    0.0230506 vs 0.02305058 -- hence the 1e-5 relative match)."""
    if ip is None:
        return {}
    out = {}
    for k in POWER_TABLES:
        g = ip.get_groups(k)[0]
        p = [(float(s), float(c)) for s in g.get_array("index_1")[0] for c in g.get_array("index_2")[0]]
        if not np.allclose(p, pts, rtol=1e-5, atol=0):
            raise ValueError(f"{name}: internal power index differs from the timing index")
        out[k] = np.asarray(g.get_array("values"), float).ravel()
    return out


@dataclass(frozen=True)
class SourceRun:
    """What one source's decks gave, per kit cell, at the shipped points."""
    source: str
    arcs: dict = field(hash=False)       # Arc -> ArcResult
    clkq: dict = field(hash=False)       # flip-flop name -> sequential.ClkQResult
    leakage: dict = field(hash=False)    # cell name -> [StateLeakage | SeqLeakage]
    caps: dict = field(hash=False)       # cell name -> {pin: capacitance (Liberty units)}


def _clkq(st: NetlistEnv, cell, pts, executor, cache):
    tag = "shipped points"
    (rise, fall), names = seq.run_clkq_decks(st, [(1, list(pts), tag), (0, list(pts), tag)], executor, cache, cell)
    cr, rt, qr1, qf1 = seq.reduce_clkq(st, 1, list(pts), rise, names[0])
    cf_, ft, qr0, qf0 = seq.reduce_clkq(st, 0, list(pts), fall, names[1])
    return seq.ClkQResult(list(pts), cr, cf_, rt, ft, (qr1 + qr0) / 2, (qf1 + qf0) / 2)


def _comb_caps(st: NetlistEnv, cell, arcs: dict, n_points: int) -> dict:
    """Lucor's pin-capacitance rule at the shipped index: input charge per
    edge / VDD at the centre point, averaged over the pin's arcs."""
    centre = n_points // 2
    v = st.corner.voltage * st.c
    out = {}
    for pin in cell.inputs:
        ars = [a for arc, a in arcs.items() if arc.cell == cell.name and arc.pin == pin]
        out[pin] = float(np.mean([(a.rise_charge[centre] + a.fall_charge[centre]) / 2 for a in ars]) / v)
    return out


def run_source(source: str, st: NetlistEnv, jobs: list, executor=None, cache=None) -> SourceRun:
    arc_pts = {a: j.points for j in jobs for a in j.arcs}
    arc_res = run_arc_decks(st, [(a, list(p), "shipped points") for a, p in arc_pts.items()], executor, cache)
    arcs = {a: reduce_arc(st, a, list(p), r) for (a, p), r in zip(arc_pts.items(), arc_res)}
    cells = {j.cell: st.cell(j.cell) for j in jobs}
    comb = [c for c in cells.values() if not c.is_sequential]
    leak_res = run_decks([states_deck(st, c, tag=f"({source})") for c in comb], executor, cache)
    leakage = {c.name: reduce_states(st, c, r) for c, r in zip(comb, leak_res)}
    caps = {c.name: _comb_caps(st, c, arcs, len(arc_pts[next(a for a in arc_pts if a.cell == c.name)]))
            for c in comb}
    clkq = {}
    for c in (c for c in cells.values() if c.is_sequential):
        pts = next(j.points for j in jobs if j.cell == c.name)
        clkq[c.name] = _clkq(st, c, pts, executor, cache)
        leakage[c.name] = seq.leakage(st, executor, cache, c)
        caps[c.name] = {k: v[0] for k, v in seq.pin_capacitance(st, clkq[c.name], executor, cache, c).items()
                        if k in c.inputs}
    return SourceRun(source, arcs, clkq, leakage, caps)


def run_sources(envs: dict, jobs: list, executor=None, cache=None) -> dict:
    """source -> SourceRun; the sources run side by side (one thread each,
    all decks to the one executor)."""
    with cf.ThreadPoolExecutor(max_workers=len(envs)) as th:
        fut = {s: th.submit(run_source, s, st, jobs, executor, cache) for s, st in envs.items()}
        return {s: f.result() for s, f in fut.items()}


def _job_values(run: SourceRun, job: TimingJob, table: str) -> tuple:
    """(worst over the job's states, best over them) at each point."""
    if not job.arcs:
        ck = run.clkq[job.cell]
        v = np.asarray(getattr(ck, table), float)
        return v, v
    vals = np.array([np.asarray(getattr(run.arcs[a], table), float) for a in job.arcs])
    return vals.max(axis=0), vals.min(axis=0)


def timing_frame(runs: dict, jobs: list) -> pd.DataFrame:
    """One row per (source, timing group, table, point): ours vs shipped."""
    rows = []
    for src, run in runs.items():
        for j in jobs:
            tables = [(k, "timing") for k in TIMING_TABLES if k in j.shipped]
            if j.arcs:                     # the flip-flop's CLK->Q energy is not compared (see report)
                tables += [(k, "internal_power") for k in POWER_TABLES if k in j.power]
            for k, kind in tables:
                worst, best = _job_values(run, j, k)
                ref = j.shipped[k] if kind == "timing" else j.power[k]
                for i, (w, b, s) in enumerate(zip(worst, best, ref)):
                    rows.append(dict(cell=j.cell, source=src, related=j.related, sense=j.sense, table=k,
                                     kind=kind if kind != "timing" else ("delay" if k.startswith("cell_")
                                                                         else "transition"),
                                     point=i, slew=j.points[i][0], load=j.points[i][1], ours=float(w),
                                     best_state=float(b), shipped=float(s), states=max(len(j.arcs), 1)))
    df = pd.DataFrame(rows)
    df["err"] = (df.ours - df.shipped) / df.shipped
    return df


def static_frame(runs: dict, cells: dict, shipped: dict) -> pd.DataFrame:
    """Pin capacitance and leakage per state, every source vs shipped."""
    rows = []
    for src, run in runs.items():
        for name in cells:
            g = shipped[name]
            for p in g.get_groups("pin"):
                if _name(p) in run.caps.get(name, {}):
                    rows.append(dict(cell=name, source=src, table="capacitance", item=_name(p),
                                     ours=run.caps[name][_name(p)], shipped=float(p["capacitance"])))
            ship = {_lits(str(lg["when"])): float(lg["value"]) for lg in g.get_groups("leakage_power")}
            for s in run.leakage[name]:
                rows.append(dict(cell=name, source=src, table="leakage_power", item=s.when, ours=s.power,
                                 shipped=ship[_lits(s.when)]))
    df = pd.DataFrame(rows)
    df["err"] = (df.ours - df.shipped) / df.shipped
    return df


def constraint_frame(envs: dict, cell, g, load: float, executor=None, cache=None) -> pd.DataFrame:
    """The flip-flop's setup and hold at the shipped constraint index points
    by the shipped tables' own definition (push-out: C->Q degraded by the
    shipped violation_delay_degrade_pct; sequential.pushout), per source.
    `load`: the Q load of the searches (the shipped CLK->Q index's centre)."""
    jobs = [(src, j) for src in envs for j in constraint_jobs(g)]

    def one(job):
        src, (ttype, kind, what, new, clk, dat, ref, degrade) = job
        po, n = seq.pushout(envs[src], what, new, clk, dat, load, degrade, executor, cache, cell)
        return dict(cell=cell.name, source=src, timing_type=ttype, table=kind, clk=clk, data=dat, shipped=ref,
                    ours=po, decks=n)

    with cf.ThreadPoolExecutor(max_workers=len(jobs)) as th:
        df = pd.DataFrame(list(th.map(one, jobs)))
    t_ps = next(iter(envs.values())).t / 1e-12
    df["diff_ps"] = (df.ours - df.shipped) * t_ps
    df["err"] = (df.ours - df.shipped) / df.shipped
    return df


def medians(timing: pd.DataFrame) -> pd.DataFrame:
    """Median and worst |error| of the timing values (delay and transition)
    per cell and source."""
    t = timing[timing.kind.isin(("delay", "transition"))]
    return (t.assign(a=t.err.abs()).groupby(["cell", "source"]).a.agg(["median", "max"])
            .rename(columns={"median": "median_abs", "max": "worst"}).reset_index())


@dataclass(frozen=True)
class CornerResult:
    corner: str
    timing: pd.DataFrame = field(hash=False)
    static: pd.DataFrame = field(hash=False)
    constraints: object = field(default=None, hash=False)    # DataFrame (flip-flop, tt) or None
    decks: int = 0
    sim_s: float = 0.0            # ngspice seconds of the decks simulated (not cached) in this run


def run_extracted(env: SimEnv, names, extractions: dict, executor=None, cache=None,
                  constraints: bool = False, sources=SOURCES) -> CornerResult:
    """Kit cells `names` at env's corner, every source."""
    from ..sim.runner import TOTALS
    before = dict(TOTALS)
    shipped = shipped_cells(env.corner, list(names))
    cells = {n: kit_cell(shipped[n]) for n in names}
    envs = kit_envs(env, cells, extractions, sources)
    jobs = timing_jobs(cells, shipped)
    runs = run_sources(envs, jobs, executor, cache)
    cons = None
    seqs = [n for n, c in cells.items() if c.is_sequential]
    if constraints and seqs:
        n = seqs[0]
        pts = next(j.points for j in jobs if j.cell == n)
        both = {s: envs[s] for s in ("schematic", BOUND_SOURCE) if s in envs}
        cons = constraint_frame(both, cells[n], shipped[n], pts[len(pts) // 2][1], executor, cache)
    return CornerResult(env.corner.name, timing_frame(runs, jobs), static_frame(runs, cells, shipped), cons,
                        TOTALS["decks"] - before["decks"], TOTALS["sim_time"] - before["sim_time"])


# The flip-flop's setup/hold searches (36 per source) are run at tt only:
# the report's constraint comparison; ss and ff report timing and statics.
CONSTRAINT_CORNERS = ("tt_025C_1v80",)


def run_corners(corners, names, extractions: dict, executor=None, cache=None, constraints: bool = True) -> list:
    from ..characterise.flow import make_env
    from ..kit import read_corner
    return [run_extracted(make_env(read_corner(c), cache), names, extractions, executor, cache,
                          constraints and c in CONSTRAINT_CORNERS,
                          SOURCES if c in MAGIC_RC_CORNERS else SOURCES[:3]) for c in corners]


# ---------------------------------------------------------------------------
# The measured split of each difference (report and tests/unmet.toml)

def split(timing: pd.DataFrame) -> pd.DataFrame:
    """Per cell and timing table at one corner, the error against the shipped
    table taken apart at every point (values relative to the shipped one):
    device = schematic - shipped (the kit's devices and models without
    layout, and the shipped characterisation's method); capacitance =
    extracted C - schematic; resistance = extracted RC - extracted C;
    state = worst - best sensitising state (groups without `when`); and the
    load-dominated point (fastest input, heaviest load), where the output
    edge is the device's drive into the load and parasitics weigh least.
    Index points contribute nothing: every value is simulated at the shipped
    table's own index point."""
    t = timing[timing.kind.isin(("delay", "transition"))]
    key = ["cell", "related", "sense", "table", "point"]
    w = t.pivot_table(index=key, columns="source", values="ours", aggfunc="first")
    ref = t.groupby(key).shipped.first()
    best = t[t.source == BOUND_SOURCE].set_index(key).best_state
    parts = pd.DataFrame({
        "device": (w["schematic"] - ref) / ref, "capacitance": (w["extracted C"] - w["schematic"]) / ref,
        "resistance": (w["extracted RC"] - w["extracted C"]) / ref, "total": (w[BOUND_SOURCE] - ref) / ref,
        "state": (w[BOUND_SOURCE] - best) / ref}).reset_index()
    last = parts.groupby(["cell", "related", "sense", "table"]).point.transform("max")
    n = np.sqrt(last + 1).astype(int)                     # square tables: n x n points
    heavy = parts.point == n - 1                          # fastest input, heaviest load
    agg = parts.groupby(["cell", "table"]).agg(
        total=("total", "median"), device=("device", "median"), capacitance=("capacitance", "median"),
        resistance=("resistance", "median"), state=("state", "median"))
    agg["device_at_heavy_load"] = parts[heavy].groupby(["cell", "table"]).device.median()
    agg["total_at_heavy_load"] = parts[heavy].groupby(["cell", "table"]).total.median()
    return agg.reset_index()


def shipped_load_energy(timing: pd.DataFrame, vdd: float) -> pd.DataFrame:
    """How the shipped internal power grows with the load, per cell and edge:
    the least-squares slope of the shipped energy on the load at the fastest
    input, in units of VDD^2 (0.5: the shipped tables carry half the load's
    C VDD^2 on each edge; Lucor's carry none -- internal_energy())."""
    p = timing[(timing.kind == "internal_power") & (timing.source == BOUND_SOURCE)]
    rows = []
    for (cell, table), g in p.groupby(["cell", "table"]):
        g = g[g.slew == g.slew.min()]
        slope = np.polyfit(g.load, g.shipped, 1)[0]
        rows.append(dict(cell=cell, table=table, slope_over_vdd2=slope / vdd ** 2))
    return pd.DataFrame(rows)
