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
                   double-counts coupling) and the models' own source/drain
                   diffusion resistance off (extresist extracts it;
                   lucor/extract/netlist.py) -- the extracted netlist the
                   mission's 10 % bound is about;
("extracted C" at tt only)
* "RC, diffusion R twice" (tt only): the same with the models' diffusion
                   resistance left on;
* "RC as Magic wrote it" (tt only): extresist's netlist as written.
The tt-only sources measure what each of the two corrections does.

Every value is simulated at the shipped table's own index points (as
lucor/gates/shipped.py does); nothing is interpolated.  A shipped
timing group without `when` that several side-input states sensitise (a21oi
B1, mux2 A0/A1/S) is compared with the worst (largest) value over those
states at each point -- what OpenSTA times from Lucor's own `when` groups
(README, Arcs); the spread between the states is reported beside it.

The extracted netlist's median |timing error| is judged per (cell, corner)
at every corner the comparison runs (tt, ss and ff), against
EXTRACTED_MEDIAN_TOL: the kit's-tables gate (lucor/gates/verdict.py
KIT_TABLES; `corner_items`, `extracted_items`); a miss is a left-out row of
tests/unmet.toml.  Nothing here writes Liberty: the extracted kit cells'
values are compared with the shipped tables, never offered as a library.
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
from .report import md_table
from ..gates.shipped import (TIMING_TABLES, _lits, _name, _tables, constraint_jobs, kit_netlist_path, shipped_cells,
                      window_corner)

EXTRACTED_MEDIAN_TOL = 0.10      # the mission's bound for extracted netlists (median |timing error|)
EXTRACTED_BOUND = "10 % (median over the compared tables)"
SOURCES = ("schematic", "extracted C", "RC without LOD", "extracted RC", "RC, diffusion R twice",
           "RC as Magic wrote it")
BOUND_SOURCE = "extracted RC"
NOLOD = "RC without LOD"       # the extracted netlist without the devices' sa/sb
# The netlist file of each extracted source (lucor.extract.magic.Extraction)
EXTRACTED_KIND = {"extracted C": "c", "RC without LOD": "rc_nolod", "extracted RC": "rc",
                  "RC, diffusion R twice": "rc_twice", "RC as Magic wrote it": "rc_magic"}
# The C-only and the uncorrected RC netlists are simulated at tt only: the
# measurement of what the capacitance, the resistance and each correction
# does; ss and ff put the extracted netlist, with and without the devices'
# length of diffusion, beside the schematic.
MAGIC_RC_CORNERS = ("tt_025C_1v80",)
# Leakage is not compared at ff: Lucor's leakage reducer refuses the kit's
# nand2_1 state !A&!B at ff_n40C_1v95 (-3.96e-16 W, below what the
# operating point resolves at -40 C; a named CharacterisationError, not a
# value), so that corner reports timing, internal power and pin capacitance.
NO_LEAKAGE_CORNERS = ("ff_n40C_1v95",)
# ss and ff: the extracted netlist beside the schematic; at ff also without
# LOD (what the length of diffusion moves there).  At ss that third source
# is left out for its cost: an ss deck (inputs to 5 ns, loads to 0.41 pF)
# took ~1 min of this shared host against ~10 s at tt, and 3 sources at ss
# were on course for ~2 h; the ss netlist without LOD is the one the report
# before LOD ran (its ss extracted RC: 5.2..10.0 % per cell, inv_1 18.8 %).
OTHER_CORNER_SOURCES = {"ss_100C_1v60": ("schematic", BOUND_SOURCE),
                        "ff_n40C_1v95": ("schematic", "RC without LOD", BOUND_SOURCE)}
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
    # The decks' settling window covers the shipped grid's last transition
    # (shipped.window_corner: at ss 5 ns against the header's 1.5 ns; measured,
    # inv_1 extracted at 0.41 pF / 0.01 ns sat at 1.09 V of 1.6 V at the
    # header's window's end and its 20-80 % measurement failed); tt and ff
    # unchanged.
    corner = window_corner(env.corner)
    for src in (s for s in sources if s in EXTRACTED_KIND and extractions):
        texts[src] = {n: extractions[n].path(EXTRACTED_KIND[src]).read_text() for n in cells}
    return {src: NetlistEnv(corner, env.models, {}, env.numerics, env.edge, env.check,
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
    return seq.ClkQResult(list(pts), cr, cf_, rt, ft, (qr1 + qr0) / 2, {i: (qf1[i] + qf0[i]) / 2 for i in qf1})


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
    statics = st.corner.name not in NO_LEAKAGE_CORNERS
    leak_res = run_decks([states_deck(st, c, tag=f"({source})") for c in comb], executor, cache) if statics else []
    leakage = {c.name: reduce_states(st, c, r) for c, r in zip(comb, leak_res)}
    caps = {c.name: _comb_caps(st, c, arcs, len(arc_pts[next(a for a in arc_pts if a.cell == c.name)]))
            for c in comb}
    clkq = {}
    for c in (c for c in cells.values() if c.is_sequential):
        pts = next(j.points for j in jobs if j.cell == c.name)
        clkq[c.name] = _clkq(st, c, pts, executor, cache)
        if statics:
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
            for s in run.leakage.get(name, []):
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


def gate_item_name(cell: str) -> str:
    return f"{cell} extracted RC: median |timing error|"


def corner_items(r: "CornerResult") -> list:
    """The kit's-tables gate's items at r's corner: one per kit cell (named
    as here, sky130_fd_sc_hd__<cell>), the extracted netlist's (BOUND_SOURCE)
    median |error| over every compared timing value -- the four tables of
    every shipped timing group at the shipped index points -- against
    EXTRACTED_MEDIAN_TOL.  The figure names each table's median and the
    kit's schematic's median beside (the same tables without the layout)."""
    t = r.timing[r.timing.kind.isin(("delay", "transition"))]
    ours = t[t.source == BOUND_SOURCE]
    if ours.empty:
        raise ValueError(f"{r.corner}: no {BOUND_SOURCE} values to judge")
    from ..gates.shipped import median_item
    return [median_item(cell, g, t[(t.cell == cell) & (t.source == "schematic")], "the kit's schematic", r.corner,
                        gate_item_name(cell), EXTRACTED_MEDIAN_TOL, EXTRACTED_BOUND)
            for cell, g in ours.groupby("cell", sort=True)]


@dataclass(frozen=True)
class CornerResult:
    corner: str
    timing: pd.DataFrame = field(hash=False)
    static: pd.DataFrame = field(hash=False)
    constraints: object = field(default=None, hash=False)    # DataFrame (flip-flop, tt) or None
    decks: int = 0
    sim_s: float = 0.0            # ngspice seconds of the decks simulated (not cached) in this run
    outputs: dict = field(default_factory=dict, hash=False)    # cell -> its output pin
    sim_all_s: float = 0.0        # ngspice seconds of every deck the corner needs (cached: as recorded)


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
                        TOTALS["decks"] - before["decks"], TOTALS["sim_time"] - before["sim_time"],
                        {n: c.outputs[0] for n, c in cells.items()},
                        TOTALS["sim_time_all"] - before["sim_time_all"])


def extracted_items(env: SimEnv, names, extractions: dict, executor, cache=None) -> list:
    """The kit's-tables gate at env's corner for kit cells `names` (their
    extractions: name -> lucor.extract.magic.Extraction): the extracted
    netlist beside the kit's schematic, the decks `make extracted` runs for
    those two sources at that corner (the cache serves either from the
    other)."""
    return corner_items(run_extracted(env, names, extractions, executor, cache, sources=(BOUND_SOURCE,)))


# The flip-flop's setup/hold searches (36 per source) are run at tt only:
# the report's constraint comparison; ss and ff report timing and statics.
CONSTRAINT_CORNERS = ("tt_025C_1v80",)


def run_corners(corners, names, extractions: dict, executor=None, cache=None, constraints: bool = True) -> list:
    from ..characterise.flow import make_env
    from ..kit import read_corner
    return [run_extracted(make_env(read_corner(c), cache), names, extractions, executor, cache,
                          constraints and c in CONSTRAINT_CORNERS,
                          SOURCES if c in MAGIC_RC_CORNERS else OTHER_CORNER_SOURCES.get(c, ("schematic", BOUND_SOURCE)))
            for c in corners]


# ---------------------------------------------------------------------------
# The measured split of each difference (report and tests/unmet.toml)

def split(timing: pd.DataFrame) -> pd.DataFrame:
    """Per cell and timing table at one corner, the error against the shipped
    table taken apart at every point (values relative to the shipped one),
    each part the step between two sources:
    device = schematic - shipped (the kit's devices and models without
    layout, and the shipped characterisation's method); capacitance =
    extracted C - schematic and resistance = RC without LOD - extracted C
    (where extracted C was run; else their sum, `capacitance + resistance`);
    LOD = extracted RC - RC without LOD (the devices' length of diffusion);
    the parts add up to total = extracted RC - shipped.  state = worst - best
    sensitising state (groups without `when`); the two corrections of
    Magic's RC netlist where run; and the fastest input's heaviest load
    (where the output edge is the device's drive into the load and the
    parasitics weigh least) and lightest load.  Index points contribute
    nothing: every value is simulated at the shipped table's own point."""
    t = timing[timing.kind.isin(("delay", "transition"))]
    key = ["cell", "related", "sense", "table", "point"]
    w = t.pivot_table(index=key, columns="source", values="ours", aggfunc="first")
    ref = t.groupby(key).shipped.first()
    best = t[t.source == BOUND_SOURCE].set_index(key).best_state
    step = lambda a, b: (w[a] - (ref if b is None else w[b])) / ref      # noqa: E731
    cols = {"device": step("schematic", None)}
    if "extracted C" in w:
        cols.update({"capacitance": step("extracted C", "schematic"), "resistance": step(NOLOD, "extracted C")})
    elif NOLOD in w:
        cols["capacitance + resistance"] = step(NOLOD, "schematic")
    else:
        cols["layout (C, R, LOD)"] = step(BOUND_SOURCE, "schematic")
    if NOLOD in w:
        cols["LOD"] = step(BOUND_SOURCE, NOLOD)
    cols.update({"total": step(BOUND_SOURCE, None), "state": (w[BOUND_SOURCE] - best) / ref})
    if "RC, diffusion R twice" in w:      # what each correction of Magic's RC netlist moves
        cols["diffusion R twice"] = step("RC, diffusion R twice", NOLOD)
    if "RC as Magic wrote it" in w and "RC, diffusion R twice" in w:
        cols["coupling C twice"] = step("RC as Magic wrote it", "RC, diffusion R twice")
    parts = pd.DataFrame(cols).reset_index()
    last = parts.groupby(["cell", "related", "sense", "table"]).point.transform("max")
    n = np.sqrt(last + 1).astype(int)                     # square tables: n x n points
    heavy, light = parts.point == n - 1, parts.point == 0     # fastest input: heaviest, lightest load
    agg = parts.groupby(["cell", "table"])[list(cols)].median()
    for name, at in (("device_at_heavy_load", heavy), ("total_at_heavy_load", heavy),
                     ("total_at_light_load", light)):
        agg[name] = parts[at].groupby(["cell", "table"])[name.split("_at_")[0]].median()
    return agg.reset_index()


# The pair of the same gate at two drive strengths, same transistors per
# finger (the kit's schematics: nfet_01v8 w=0.65 and pfet_01v8_hvt w=1 in
# both), the larger m times the smaller: how the shipped tables scale.
DRIVE_PAIR = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4")


def drive_ratio(timing: pd.DataFrame, small: str, big: str, m: float) -> pd.DataFrame:
    """small's value over big's at m times the load (big's table read at
    that load by bilinear interpolation, as STA reads it: at the heavy loads
    used here a delay or transition is affine in the load, so a linear read
    is exact there), at the fastest input and the
    heaviest load of small's index whose m-fold lies in big's index; per
    source and for the shipped tables.  Equal transistors and m times as
    many: a ratio of 1 is what the devices alone give, the layout (wiring,
    junctions, length of diffusion per finger) moves it."""
    from scipy.interpolate import RegularGridInterpolator
    t = timing[timing.kind.isin(("delay", "transition"))]
    rows = []
    for src in t.source.unique():
        for table in TIMING_TABLES:
            a, b = (t[(t.cell == c) & (t.source == src) & (t.table == table)] for c in (small, big))
            if a.empty or b.empty:
                continue
            for col, name in (("ours", src), ("shipped", "shipped")):
                if name == "shipped" and any(r["source"] == "shipped" and r["table"] == table for r in rows):
                    continue
                g = b.pivot_table(index="slew", columns="load", values=col, aggfunc="first")
                f = RegularGridInterpolator((g.index.values, g.columns.values), g.values)
                ok = a[(a.slew == a.slew.min()) & (a.load * m <= g.columns.max())]
                pt = ok[ok.load == ok.load.max()].iloc[0]
                rows.append(dict(source=name, table=table, slew=pt.slew, load=pt.load,
                                 ratio=pt[col] / float(f([[pt.slew, m * pt.load]])[0])))
    return pd.DataFrame(rows)


def _read(df: pd.DataFrame, col: str, slew: float, load: float) -> float:
    """One table (rows of one cell, source and table) read bilinearly."""
    from scipy.interpolate import RegularGridInterpolator
    g = df.pivot_table(index="slew", columns="load", values=col, aggfunc="max")
    return float(RegularGridInterpolator((g.index.values, g.columns.values), g.values)([[slew, load]])[0])


def corner_movement(tt: pd.DataFrame, other: pd.DataFrame) -> pd.DataFrame:
    """How far each table moves from tt to another corner, shipped and ours:
    value at the corner / value at tt, both read bilinearly at the same
    point -- the fastest input both grids hold, and the heaviest (lightest)
    load both hold -- per cell, table and source (schematic, extracted RC).
    `ratio` = ours' move / the shipped move: 1 when our corner moves as the
    shipped one does, whatever the layout or the method at tt."""
    rows = []
    timing = lambda d: d[d.kind.isin(("delay", "transition"))]      # noqa: E731
    a_all, b_all = timing(tt), timing(other)
    for (cell, table), a in a_all.groupby(["cell", "table"]):
        b = b_all[(b_all.cell == cell) & (b_all.table == table)]
        slew = max(a.slew.min(), b.slew.min())
        for at, load in (("heavy", min(a.load.max(), b.load.max())), ("light", max(a.load.min(), b.load.min()))):
            pick = lambda d, src: d[d.source == src]      # noqa: E731
            shipped = (_read(pick(b, "schematic"), "shipped", slew, load)
                       / _read(pick(a, "schematic"), "shipped", slew, load))
            for src in ("schematic", BOUND_SOURCE):
                ours = _read(pick(b, src), "ours", slew, load) / _read(pick(a, src), "ours", slew, load)
                rows.append(dict(cell=cell, table=table, at=at, source=src, shipped_move=shipped, our_move=ours,
                                 ratio=ours / shipped))
    return pd.DataFrame(rows)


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


# ---------------------------------------------------------------------------
# Report

def _pct(v) -> str:
    return "" if v is None or (isinstance(v, float) and np.isnan(v)) else f"{100 * v:.1f}%"


def _spct(v) -> str:
    return "" if v is None or (isinstance(v, float) and np.isnan(v)) else f"{100 * v:+.1f}%"


def kind_frame(r: CornerResult) -> pd.DataFrame:
    """Median and worst |error| per cell, table kind and source at one corner:
    delay, transition, internal power (as Lucor writes it, and with the
    shipped tables' 1/2 C VDD^2 per edge added), pin capacitance, leakage,
    and the flip-flop's constraints (push-out, where run)."""
    t = r.timing.copy()
    p = t[t.kind == "internal_power"].copy()
    vdd = _vdd(r.corner)
    # the shipped convention (measured, shipped_load_energy): half the load's
    # C VDD^2 moved from the rising output's energy to the falling one's;
    # energy unit = capacitance unit x 1 V^2
    half = 0.5 * p.load * vdd ** 2
    p["ours"] = p.ours + np.where(p.table == "rise_power", half, -half)
    p["err"] = (p.ours - p.shipped) / p.shipped
    p["kind"] = "internal_power, shipped convention"
    s = r.static.rename(columns={"table": "kind"})
    parts = [t[["cell", "source", "kind", "err"]], p[["cell", "source", "kind", "err"]],
             s[["cell", "source", "kind", "err"]]]
    if r.constraints is not None:
        parts.append(r.constraints.assign(kind="constraint (push-out)")[["cell", "source", "kind", "err"]])
    a = pd.concat(parts, ignore_index=True)
    return (a.assign(a=a.err.abs()).groupby(["cell", "kind", "source"]).a.agg(["median", "max", "size"])
            .reset_index())


def _vdd(corner: str) -> float:
    from ..kit import read_corner
    return read_corner(corner).voltage


def _side_by_side(kf: pd.DataFrame, sources) -> pd.DataFrame:
    rows = []
    for (cell, kind), g in kf.groupby(["cell", "kind"], sort=False):
        row = {"cell": cell.replace("sky130_fd_sc_hd__", ""), "kind": kind}
        for s in sources:
            x = g[g.source == s]
            row[s] = (f"{_pct(x['median'].iloc[0])} / {_pct(x['max'].iloc[0])}" if len(x) else "")
        rows.append(row)
    return pd.DataFrame(rows)


def _headline(tt: CornerResult) -> pd.DataFrame:
    m = medians(tt.timing)
    verdict = {i.cell: i.ok for i in corner_items(tt)}
    rows = []
    for cell, g in m.groupby("cell"):
        row = {"cell": cell.replace("sky130_fd_sc_hd__", "")}
        for s in SOURCES:
            x = g[g.source == s]
            row[s] = f"{_pct(x.median_abs.iloc[0])} ({_pct(x.worst.iloc[0])})" if len(x) else ""
        row["bound 10 %"] = "met" if verdict[cell] else "NOT met (tests/unmet.toml)"
        rows.append(row)
    return pd.DataFrame(rows)


def _verdict_table(results: list) -> pd.DataFrame:
    """cell x corner: the extracted netlist's median |timing error| and the
    gate's verdict."""
    rows = {}
    for r in results:
        for i in corner_items(r):
            row = rows.setdefault(i.cell, {"cell": i.cell.replace("sky130_fd_sc_hd__", "")})
            row[r.corner] = f"{_pct(i.error)} {'met' if i.ok else 'NOT met'}"
    return pd.DataFrame(list(rows.values()))


def _extraction_table(extractions) -> pd.DataFrame:
    from ..extract.netlist import parasitics
    rows = []
    for ext, res in extractions:
        c = parasitics(ext.c.read_text(), ext.cell)
        rc = parasitics(ext.rc.read_text(), ext.cell)
        raw = parasitics(ext.rc_magic.read_text(), ext.cell)
        rows.append({"cell": ext.cell.replace("sky130_fd_sc_hd__", ""), "devices (LVS match)": res.devices,
                     "C: capacitors": c.capacitors, "C: total fF": f"{c.total_cap_ff:.3g}",
                     "RC: resistors": rc.resistors, "RC: total ohm": f"{rc.total_res_ohm:.0f}",
                     "Magic's RC: total fF": f"{raw.total_cap_ff:.3g}",
                     "Magic s": f"{ext.seconds:.2f}", "Netgen s": f"{res.seconds:.2f}"})
    return pd.DataFrame(rows)


def _split_table(tt: CornerResult) -> pd.DataFrame:
    s = split(tt.timing)
    s["cell"] = s.cell.str.replace("sky130_fd_sc_hd__", "")
    for c in s.columns[2:]:
        s[c] = s[c].map(_spct)
    return s


def _load_ratio(tt: CornerResult, extractions) -> tuple:
    """(smallest, largest) over cells of the heaviest shipped load over the
    output net's own extracted capacitance."""
    from ..extract.netlist import net_capacitance
    unit = _cap_unit(tt.corner)          # the frame's loads are in Liberty capacitance units
    ratios = []
    for ext, _ in extractions:
        c = net_capacitance(ext.c.read_text(), ext.cell, tt.outputs[ext.cell])
        ratios.append(tt.timing[tt.timing.cell == ext.cell].load.max() * unit / c)
    return min(ratios), max(ratios)


def _cap_unit(corner: str) -> float:
    from ..kit import read_corner
    return read_corner(corner).units.cap_f


def _drive_text(r: CornerResult) -> list:
    """The shipped tables across drive strengths (DRIVE_PAIR) against ours."""
    from ..extract.netlist import devices, subckt_text
    small, big = DRIVE_PAIR
    if not {small, big} <= set(r.timing.cell):
        return []
    text = kit_netlist_path().read_text()
    m = len(devices(subckt_text(text, big))) / len(devices(subckt_text(text, small)))
    d = drive_ratio(r.timing, small, big, m)
    tab = d.pivot(index="source", columns="table", values="ratio")
    order = [s for s in ["shipped", *SOURCES] if s in tab.index]
    tab = tab.loc[order, list(TIMING_TABLES)].map(lambda v: f"{v:.3f}").reset_index()
    pt = d.iloc[0]
    ns = lambda c: c.replace("sky130_fd_sc_hd__", "")      # noqa: E731
    return [f"**Across drive strengths ({r.corner}).** {ns(big)} is {m:.0f} x {ns(small)}'s transistors "
            f"(the same nfet and pfet per finger in the kit's schematics), so the devices alone make {ns(small)} "
            f"at a load C as fast as {ns(big)} at {m:.0f} C (ratio 1). The ratio {ns(small)} / {ns(big)} at "
            f"the fastest input ({pt.slew:g} ns) and {ns(small)}'s heaviest load whose {m:.0f}-fold lies in "
            f"{ns(big)}'s index ({pt.load:g} pF), {ns(big)} read at {m:.0f}x by bilinear interpolation (as STA reads "
            "a table):", "",
            md_table(tab), ""]


def _split_text(tt: CornerResult, extractions) -> list:
    """The measured reading of the split at tt (numbers from the frame)."""
    s = split(tt.timing)
    lo, hi = _load_ratio(tt, extractions)
    rise = s[s.table.isin(("cell_rise", "rise_transition"))]
    fall = s[s.table.isin(("cell_fall", "fall_transition"))]
    both = lambda x: _spct((x.device_at_heavy_load).median())      # noqa: E731
    magic = ""
    if "coupling C twice" in s:
        magic = (f" Left uncorrected, the models' diffusion resistance on top of extresist's would add "
                 f"{_spct(s['diffusion R twice'].median())} (median over cells and tables), and extresist's "
                 f"capacitances as written (coupling counted twice on port nets) another "
                 f"{_spct(s['coupling C twice'].median())} (both measured on the netlists without LOD).")
    return [
        "**Reading the split.** `device` is the kit's schematic netlist against the shipped table: the kit's "
        "devices and models with no layout -- no parasitics and no length of diffusion, so the models' stress "
        "effect sits at its reference (1.1..3 um of diffusion) -- plus whatever the shipped characterisation "
        "did differently. At the load-dominated point (fastest input, heaviest load) the edge is the output "
        f"device's current into a load {lo:.0f}..{hi:.0f}x the output net's own extracted capacitance, so the "
        f"wiring weighs least there: the pull-up (`cell_rise`, `rise_transition`) sits at median {both(rise)} "
        f"(cells {_spct(rise.device_at_heavy_load.min())}..{_spct(rise.device_at_heavy_load.max())}), the "
        f"pull-down at {both(fall)} ({_spct(fall.device_at_heavy_load.min())}.."
        f"{_spct(fall.device_at_heavy_load.max())}). `LOD` (extracted RC - RC without LOD) is the devices' "
        "length of diffusion measured on the layout (lucor/extract/lod.py): a standard cell's diffusion ends "
        "0.26 um beside a single gate, which speeds the pfet_01v8_hvt and slows the nfet_01v8 (op, tt: +15.7 % "
        f"and -5.9 % drive at sa = sb = 0.265 um); median {_spct(rise.LOD.median())} on the rising tables, "
        f"{_spct(fall.LOD.median())} on the falling ones. With it the extracted netlist at the load-dominated "
        f"point is {_spct(rise.total_at_heavy_load.median())} on the rise "
        f"({_spct(rise.total_at_heavy_load.min())}..{_spct(rise.total_at_heavy_load.max())}) and "
        f"{_spct(fall.total_at_heavy_load.median())} on the fall "
        f"({_spct(fall.total_at_heavy_load.min())}..{_spct(fall.total_at_heavy_load.max())}): what is left of "
        "the devices against the shipped tables, the same sign on both edges and every cell; with one model "
        "set in the kit Lucor cannot split it further into the model and the shipped characterisation's "
        "method. `capacitance` (extracted C - schematic) is the layout's capacitance including the junction "
        f"areas Magic writes (AD/AS/PD/PS; the kit's schematic has none): median {_spct(s.capacitance.median())} "
        f"over cells and tables; `resistance` (RC without LOD - extracted C): {_spct(s.resistance.median())}."
        f"{magic} `state`: how much slower the worst sensitising state is than the best for groups the shipped "
        "library writes without `when` (a21oi B1, mux2). The index points contribute nothing: every value is "
        "simulated at the shipped table's own point, not interpolated.", "", *_drive_text(tt)]


def _corner_text(r: CornerResult, tt: CornerResult) -> list:
    """What the split says at a corner other than tt (numbers from the frame)."""
    s = split(r.timing)
    m = medians(r.timing).pivot(index="cell", columns="source", values="median_abs")
    rise = s[s.table.isin(("cell_rise", "rise_transition"))]
    fall = s[s.table.isin(("cell_fall", "fall_transition"))]
    pair = lambda col: f"{_spct(rise[col].median())} / {_spct(fall[col].median())}"      # noqa: E731
    parts = [c for c in ("device", "capacitance + resistance", "layout (C, R, LOD)", "LOD", "total") if c in s]
    text = (f"Median signed parts over cells and tables (rising / falling tables): "
            + ", ".join(f"{c} {pair(c)}" for c in parts)
            + f"; at the fastest input, heaviest load: device {pair('device_at_heavy_load')}, total "
            f"{pair('total_at_heavy_load')}; lightest load: total {pair('total_at_light_load')}.")
    if NOLOD in m:
        text += " Median |timing error| without -> with LOD: " + ", ".join(
            f"{c.replace('sky130_fd_sc_hd__', '')} {_pct(m.loc[c, NOLOD])} -> {_pct(m.loc[c, BOUND_SOURCE])}"
            for c in m.index) + "."
    return [text, "", *_movement_text(tt, r), *_drive_text(r)]


def _movement_text(tt: CornerResult, r: CornerResult) -> list:
    """The corner's move from tt, shipped against ours (corner_movement)."""
    mv = corner_movement(tt.timing, r.timing)
    edge = np.where(mv.table.isin(("cell_rise", "rise_transition")), "rising", "falling")
    tab = (mv.assign(edge=edge).groupby(["edge", "at", "source"])[["shipped_move", "our_move", "ratio"]]
           .median().reset_index())
    for c in ("shipped_move", "our_move", "ratio"):
        tab[c] = tab[c].map(lambda v: f"{v:.3f}")
    return [f"**From tt to {r.corner}** (medians over cells and tables; each table read at the fastest input "
            "both grids hold and the heaviest / lightest load both hold): the shipped value's move "
            f"({r.corner} / tt), ours, and ours over the shipped one. A ratio the schematic and the extracted "
            "netlist share is the device corner's, not the layout's (the layout is the same at both corners).",
            "", md_table(tab), ""]


def write_report(results: list, extractions: list, path: Path) -> bool:
    """reports/extracted.md (+ PNG).  True if every cell's extracted-RC
    median timing error is within the bound at every corner of `results`."""
    from .plots import error_histograms
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tt = next(r for r in results if r.corner.startswith("tt"))
    t = tt.timing[(tt.timing.kind.isin(("delay", "transition"))) & (tt.timing.source == BOUND_SOURCE)]
    error_histograms({c.replace("sky130_fd_sc_hd__", ""): t[t.cell == c].err for c in t.cell.unique()},
                     path.with_suffix(".png"), "Extracted (RC) kit cells vs shipped tables at tt: timing values",
                     EXTRACTED_MEDIAN_TOL)
    lines = [
        "# The kit's laid-out cells: extracted, characterised by Lucor, vs the shipped tables", "",
        "Each cell's layout (`libs.ref/sky130_fd_sc_hd/mag`, read in place) is extracted by Magic with the kit's "
        "tech file (`lucor/extract/templates/extract.tcl`) and checked by Netgen against the kit's schematic "
        "netlist with the kit's setup (a failed LVS stops the run). Lucor's engine then characterises the "
        "kit's schematic netlist and the extractions -- pins and functions from the kit's Liberty cell groups, "
        "no table taken from it -- at the shipped tables' own index points, and every value is compared with "
        "the shipped table (read in place, not copied). `make extract` writes the netlists (build/extract); "
        "`make extracted` this report.", "",
        "Sources: `schematic` (the kit's netlist, no parasitics), `extracted C` (Magic's devices with junction "
        "areas, every capacitance to ground and between nets), `RC without LOD` (the same with extresist's "
        "resistances; each net's capacitance as in `extracted C`, and the models' own source/drain diffusion "
        "resistance off, `nrd=0 nrs=0`, since extresist extracts the diffusion from contact to channel), "
        "`extracted RC` (the same with each transistor's length of diffusion, `sa`/`sb`, measured on the layout: "
        "the models' stress effect, off at sa = sb = 0 in every netlist Magic or the kit writes; "
        "lucor/extract/lod.py), `RC, diffusion R twice` (tt only: `RC without LOD` with the models' diffusion "
        "resistance left on as well; it lowers the on-current 5.4 % for nfet_01v8 w=0.65 and 6.5 % for "
        "pfet_01v8_hvt w=1, measured), `RC as Magic wrote it` (tt only: extresist's capacitances as written "
        "too, which count a port net's coupling twice and ground the others' -- magic issue #550; measured on "
        "inv_1's Y: 0.3889 fF to substrate = 0.0961 fF + 0.2928 fF coupling, and the 0.2928 fF coupling kept "
        "too). ss and ff run `schematic`, `RC without LOD` and `extracted RC`.", "",
        f"Bound: median |timing error| (delay and transition values) <= {100 * EXTRACTED_MEDIAN_TOL:.0f} % per "
        "cell and corner for the extracted netlist (`extracted RC`), judged at every corner run (the kit's-tables "
        "gate, lucor/gates/verdict.py; a (cell, corner) over it is a left-out row of tests/unmet.toml). Groups "
        "the shipped library writes without `when` that several side states sensitise are compared with the "
        "worst state at each point.", "",
        "## Verdict per cell and corner (extracted RC, median |timing error|)", "",
        md_table(_verdict_table(results)), "",
        f"## Median |timing error| at tt, per cell (worst in brackets)", "", md_table(_headline(tt)), "",
        "![histograms](extracted.png)", "",
        "## Extraction and LVS", "", md_table(_extraction_table(extractions)), "",
        "## Where the differences come from (tt, medians over each table's points, relative to the shipped "
        "value)", "", md_table(_split_table(tt)), "", *_split_text(tt, extractions), "",
    ]
    for r in results:
        sources = [s for s in SOURCES if s in set(r.timing.source)]
        m = medians(r.timing).assign(cell=lambda d: d.cell.str.replace("sky130_fd_sc_hd__", ""))
        med = m.pivot(index="cell", columns="source", values="median_abs")[sources].map(_pct).reset_index()
        lines += [f"## Every table kind at {r.corner}: median / worst |error|", "",
                  "Median |timing error| (delay and transition values) per cell:", "", md_table(med), "",
                  f"{r.decks} decks, {r.sim_all_s:.0f} s of ngspice analysis in all ({r.sim_s:.0f} s simulated "
                  "in the run that wrote this report, the rest from the cache).", "",
                  md_table(_side_by_side(kind_frame(r), sources)), ""]
        if r is not tt:
            lines += [f"### What the difference is made of at {r.corner} (medians over each table's points, "
                      "relative to the shipped value)", "", md_table(_split_table(r)), "", *_corner_text(r, tt), ""]
    lines += _power_text(tt) + _constraint_text(tt)
    path.write_text("\n".join(lines) + "\n")
    return all(i.ok for r in results for i in corner_items(r))


def _power_text(tt: CornerResult) -> list:
    sl = shipped_load_energy(tt.timing, _vdd(tt.corner))
    r, f = (sl[sl.table == k].slope_over_vdd2 for k in POWER_TABLES)
    return ["## Internal power: the shipped tables' convention, measured", "",
            "Lucor's `internal_power` is the supply energy of the edge less the load's C VDD^2 on a rising output "
            "and the supply energy on a falling one (STA adds 1/2 C VDD^2 per transition as switching power). "
            "The shipped tables move with the load: the least-squares slope of the shipped energy on the load at "
            f"the fastest input, in units of VDD^2, is {r.median():+.3f} ({r.min():+.3f}..{r.max():+.3f} over the "
            f"cells' arcs) for `rise_power` and {f.median():+.3f} ({f.min():+.3f}..{f.max():+.3f}) for "
            "`fall_power`: the shipped tables take half the load's C VDD^2 off each edge, so the rising output "
            "keeps +1/2 C VDD^2 that Lucor's does not and the falling one carries -1/2 C VDD^2 (the sum over a "
            "rise and a fall is the same in both conventions). The rows `internal_power, shipped convention` "
            "above move ours by that half before comparing.", ""]


def _constraint_text(tt: CornerResult) -> list:
    if tt.constraints is None:
        return []
    c = tt.constraints.copy()
    med = c.assign(a=c.diff_ps.abs()).groupby("source").a.median()
    show = c[["source", "timing_type", "table", "clk", "data", "shipped", "ours", "diff_ps"]].rename(
        columns={"shipped": "shipped (ns)", "ours": "ours (ns)", "clk": "clock slew", "data": "data slew"})
    show["diff_ps"] = show.diff_ps.map(lambda v: f"{v:+.1f}")
    return ["## dfxtp_1 setup and hold at tt (push-out definition, the shipped tables' own)", "",
            "Setup and hold by the shipped definition: the data offset at which C->Q has degraded by the shipped "
            "`violation_delay_degrade_pct` (lucor.characterise.sequential.pushout), at the shipped index points. "
            "Median |ours - shipped|: " + ", ".join(f"{s} {v:.1f} ps" for s, v in med.items()) + ".", "",
            md_table(show), ""]
