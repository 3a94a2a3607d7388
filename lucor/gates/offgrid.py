"""Off-grid check: OpenSTA's report_dcalc of a one-cell netlist against an
independent SPICE reference (lucor/reference/: its own deck builder,
templates, waveform measurement, fixed fine step and numerical settings,
sharing nothing with characterisation) at points the tables were never
fitted at -- seeded log-uniform inside the grid, away from grid lines.

Tolerance: |STA - SPICE| <= 5% of SPICE; where the SPICE value is under
20 ps the bound is max(5%, 1 ps).  No wider bound: a value outside is
either a table that can be improved (tablebound.py finds a 7x7 table on the
header's grid that passes) or a figure not yet met, with the best possible
table's figure as its measured reason.

The points of each arc, all simulated by the reference family and judged
on every table the arc writes (rows tagged by `sample`):
- "seeded": POINTS_PER_ARC points log-uniform over the rule grid
  (OFFGRID_SEED);
- "interval": one seeded point inside every grid interval of every load
  index the arc's tables are written on (36 for a 7x7 table; INTERVAL_SEED),
  so no part of a written table goes unjudged;
- "case": the FIXED_CASES named for the arc, every corner.
No point lies on a grid line of any of the arc's tables or on one of the
fit's training points: checked for every point before any deck is written
(check_unseen, check_off_lines), not assumed from the seeds.
"""
from __future__ import annotations

import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from ..cells.table import get_cell
from ..characterise.combinational import table_loads
from ..characterise.common import predicted_output
from ..characterise.fit import ABS_FLOOR, REL_TOL, SMALL, TIMING_TABLES, bilinear_weights, bound
from ..characterise.sequential import clear_pin
from ..liberty.cells import clear_states
from ..reference.deck import arc_decks, clear_decks, clkq_decks, frame, run_refdecks
from ..sim.runner import run_decks
from ..sta.dcalc import parse_dcalc
from ..sta.runner import run_sta

# The bound (REL_TOL, ABS_FLOOR under SMALL, Liberty time units) is the one
# the table fit works to: lucor/characterise/fit.py.
# Table fidelity: OpenSTA's value against the bilinear interpolation of the
# table as written (a diagnosis column: a miss with fidelity ~0 is the
# table's or the grid's, not OpenSTA's reading of it).
FIDELITY_TOL = 0.005
POINTS_PER_ARC = 10       # each point gives both output edges: 10 per edge
OFFGRID_SEED = 2026       # the gate's draw (fit.TRAIN_SEED is the training set's)
# Output level after the input rises, as the Liberty's timing_sense has
# OpenSTA propagate it (the to-edge of its rising-input arc) vs the level
# the netlist reaches in SPICE; error in fractions of VDD.  Catches a wrong
# unateness, which leaves every delay value unchanged.
LEVEL_TOL = 0.10


INTERVAL_SEED = 2027      # the interval points' draw (numpy seed sequence with the arc and index)
INTERVAL_MARGIN = 0.15    # an interval point's least distance from any load line, in log-step fraction
INTERVAL_DRAWS = 1000     # draws an interval may take before its point is an error (a count)
ON_LINE_RTOL = 1e-6       # a coordinate within this relative distance of a grid value is on its line


@dataclass(frozen=True)
class FixedCase:
    """A point every run judges on one arc at every corner where the cell is
    characterised: a held-out draw's worst value kept as a named case."""
    cell: str
    arc: str                  # the arc's label (lucor/characterise/common.py Arc.label)
    slew: float               # ns (Liberty time units)
    load: float               # pF (Liberty capacitance units)
    why: str


# A held-out draw on 8feaad6 (20 points per arc and output edge, decks written
# apart from Lucor's code, on the tt sample) found NOR2 x2's A->Y cell_fall at
# -5.21 % here (SPICE 58.27 ps, the table 55.23 ps) while the gate's 10
# seeded points had passed it (worst 4.99 %).  The table has been reworked
# since (its load index chosen by the fit); the case stays, judged every run.
FIXED_CASES = (
    FixedCase("lucor_nor2_2", "lucor_nor2_2 A->Y when !B", 0.4443, 0.004286,
              "a held-out draw's worst: cell_fall -5.21 % at tt, outside the seeded points' reach"),
)


class OnGridLine(ValueError):
    """A gate point lies on a grid line of a table it judges."""


def off_grid_points(slews, loads, n: int, seed: int, margin: float = 0.15) -> list:
    """n points log-uniform inside the grid, each at least `margin` (in
    log-step fraction) away from every grid line on both axes."""
    rng = np.random.default_rng(seed)
    ls, lc = np.log(slews), np.log(loads)
    pts = []
    while len(pts) < n:
        i, j = rng.integers(0, len(ls) - 1), rng.integers(0, len(lc) - 1)
        fs, fc = rng.uniform(margin, 1 - margin, size=2)
        s = float(np.exp(ls[i] + fs * (ls[i + 1] - ls[i])))
        c = float(np.exp(lc[j] + fc * (lc[j + 1] - lc[j])))
        pts.append((float(f"{s:.5g}"), float(f"{c:.5g}")))
    return pts


def _near(x: float, lines, rtol: float = ON_LINE_RTOL) -> bool:
    return any(abs(np.log(x / float(v))) <= rtol for v in lines)


def interval_points(slews, loads, seed, lines=(), margin: float = INTERVAL_MARGIN,
                    draws: int = INTERVAL_DRAWS) -> list:
    """One point inside every interval of the grid `slews` x `loads`, row
    by row (interval (i, j): slews[i]..slews[i+1], loads[j]..loads[j+1]):
    log-uniform at least `margin` (a fraction of the interval's log width)
    from its edges, and on the load axis at least `margin` of the
    sub-interval it falls in from every value of `lines` inside the
    interval (the load lines of the arc's other tables).  5 significant
    digits, as the seeded points.  `seed`: an int or a numpy seed sequence.
    A draw that cannot meet that in `draws` tries is an error."""
    rng = np.random.default_rng(seed)
    ls, lc = np.log(np.asarray(slews, float)), np.log(np.asarray(loads, float))
    others = np.log(np.asarray(sorted(float(x) for x in lines), float)) if len(lines) else np.zeros(0)
    pts = []
    for i in range(len(ls) - 1):
        for j in range(len(lc) - 1):
            lo, hi = lc[j], lc[j + 1]
            cuts = np.r_[lo, others[(others > lo) & (others < hi)], hi]
            for _ in range(draws):
                fs, fc = rng.uniform(margin, 1 - margin, size=2)
                x = lo + fc * (hi - lo)
                k = int(np.clip(np.searchsorted(cuts, x) - 1, 0, len(cuts) - 2))
                a, b = cuts[k], cuts[k + 1]
                if min(x - a, b - x) >= margin * (b - a):
                    break
            else:
                raise ValueError(f"interval ({i}, {j}) of loads {list(loads)}: no point {margin} of a "
                                 f"sub-interval from the lines {list(lines)} in {draws} draws")
            s = float(np.exp(ls[i] + fs * (ls[i + 1] - ls[i])))
            pts.append((float(f"{s:.5g}"), float(f"{float(np.exp(x)):.5g}")))
    return pts


def uncovered(slews, loads, pts) -> list:
    """The intervals (i, j) of grid `slews` x `loads` with no point of `pts`
    strictly inside (on neither of its lines)."""
    out = []
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            if not any(slews[i] < s < slews[i + 1] and loads[j] < c < loads[j + 1]
                       and not _near(s, slews) and not _near(c, loads) for s, c in pts):
                out.append((i, j))
    return out


def check_off_lines(label: str, slews, indices, pts) -> None:
    """No point of `pts` on a line of the transition grid `slews` or of any
    load index in `indices` (the arc's tables'), nor outside the grid:
    raises OnGridLine naming the arc and the point."""
    loads = sorted({float(x) for ix in indices for x in ix})
    lo_c, hi_c = min(min(ix) for ix in indices), max(max(ix) for ix in indices)
    for s, c in pts:
        if _near(s, slews) or _near(c, loads) or not (slews[0] < s < slews[-1] and lo_c < c < hi_c):
            raise OnGridLine(f"{label}: gate point ({s:g} ns, {c:g} pF) lies on a grid line of its tables "
                             f"or outside their grid")


class SeenPoint(ValueError):
    """A validation point is one the table fit trained on."""


def check_unseen(ar, pts) -> None:
    """The off-grid points of arc `ar` are none of its fit's training points
    (fit.dense_training_points, ArcResult.train_points): the two draws have
    their own seeds and the training set's grid-aligned points sit on the
    candidate loads and grid transitions, but that is checked here, not
    assumed.  Raises SeenPoint naming the arc and the point."""
    seen = set(map(tuple, getattr(ar, "train_points", None) or ()))
    both = [p for p in map(tuple, pts) if p in seen]
    if both:
        raise SeenPoint(f"{ar.arc.label}: off-grid points {both} are among the fit's training points")


def cell_verilog(cell) -> str:
    ports = [p.name.lower() for p in cell.pins]
    decl = "\n".join(f"  {p.direction} {p.name.lower()};" for p in cell.pins)
    conns = ", ".join(f".{p.name}({p.name.lower()})" for p in cell.pins)
    return (f"module top_{cell.name} ({', '.join(ports)});\n{decl}\n"
            f"  {cell.name} u0 ({conns});\nendmodule\n")


def bilinear(xs, ys, table, x, y) -> float:
    """OpenSTA's table lookup: linear in each index between grid points."""
    return float(bilinear_weights(xs, ys, x, y) @ np.asarray(table, dtype=float).ravel())


def within(sta: float, spice: float) -> bool:
    return abs(sta - spice) <= float(bound(spice))


def _row(env, d, name, label, kind, s, c, sta_v, sp_v, grid_values, sampled=None, loads=None,
         rule=None, sample: str = "seeded") -> dict:
    """One compared value; `grid_values` is the table as written (flat) on
    the load index `loads` (default the cell's rule grid), `sampled` SPICE's
    grid values where a fitted table replaced them, `rule` SPICE's values on
    the rule grid (rule_err: that table's bilinear lookup against SPICE, the
    error the rule grid's sampled table would have here)."""
    loads = tuple(d.loads if loads is None else loads)
    shape = (len(env.corner.transition_grid), len(loads))
    sp_v = float(sp_v)
    interp = bilinear(env.corner.transition_grid, loads, np.asarray(grid_values).reshape(shape), s, c)
    samp = interp if sampled is None else bilinear(env.corner.transition_grid, loads,
                                                    np.asarray(sampled).reshape(shape), s, c)
    err, ierr = (sta_v - sp_v) / sp_v, (interp - sp_v) / sp_v
    fidelity = abs(sta_v - interp) / abs(interp)
    rule_err = np.nan if rule is None else (bilinear(env.corner.transition_grid, d.loads, np.asarray(rule).reshape(
        len(env.corner.transition_grid), len(d.loads)), s, c) - sp_v) / sp_v
    return dict(cell=name, arc=label, table=kind, sample=sample, slew=s, load=c, sta=sta_v, spice=sp_v, interp=interp,
                err=err, interp_err=ierr, fidelity=fidelity, bound=float(bound(sp_v)), ok=within(sta_v, sp_v),
                fitted=sampled is not None, sampled_err=(samp - sp_v) / sp_v, rule_err=rule_err)


def _one_block(blocks, edge, when=None, label=""):
    cand = [b for b in blocks if b["to_edge"] == edge and (when is None or b["when"] == when)]
    if len(cand) != 1:
        raise RuntimeError(f"{label}: report_dcalc printed {len(cand)} matching {edge} arcs")
    return cand[0]


def grid_check(env, data: dict, libs: list) -> int:
    """Before any sampling: every library is sound for the corner (header,
    finite numbers, increasing indices, no cell twice; lucor/liberty/read.py)
    and every value of each cell of `data` equals the characterised value
    at its own grid point (gridcheck.py); each cell of `data` is in one of
    `libs`.  Raises LibertyError / GridMismatch; returns the values compared."""
    from ..liberty.read import lint
    from ..correlate.gridcheck import GridMismatch, cells_of, compare_grid
    n, found = 0, set()
    for lib in libs:
        lint(lib, env.corner)
        names = [c for c in cells_of(lib) if c in data]
        n += compare_grid(env, data, lib, names)
        found |= set(names)
    if set(data) - found:
        raise GridMismatch(f"cells {sorted(set(data) - found)} are in none of {[str(x) for x in libs]}")
    return n


def arc_points(grid, label: str, rule, indices, seed: int, n: int, interval_seed: int | None,
               cases=()) -> tuple:
    """([(slew, load)], [sample]) of one arc: `n` seeded points over the rule
    grid `rule` (seed `seed` with the arc's label), one point in every
    interval of each load index of `indices` (the arc's tables', in order;
    interval_seed None: none) and the arc's FixedCases.  Every point is
    checked off every line of the arc's tables (check_off_lines)."""
    pts = off_grid_points(grid, rule, n, seed + zlib.crc32(label.encode()))
    samples = ["seeded"] * len(pts)
    if interval_seed is not None:
        lines = sorted({float(x) for ix in indices for x in ix} | {float(x) for x in rule})
        for k, ix in enumerate(indices):
            ip = interval_points(grid, ix, [interval_seed, zlib.crc32(label.encode()), k], lines)
            pts += ip
            samples += ["interval"] * len(ip)
            empty = uncovered(grid, ix, ip)
            if empty:
                raise OnGridLine(f"{label}: intervals {empty} of load index {list(ix)} hold no point")
    for case in cases:
        pts.append((float(case.slew), float(case.load)))
        samples.append("case")
    check_off_lines(label, grid, [tuple(rule)] + [tuple(ix) for ix in indices], pts)
    return pts, samples


def table_indices(ar, rule) -> list:
    """The distinct load indices of combinational arc `ar`'s timing tables,
    in TIMING_TABLES order (the rule grid `rule` where one was not chosen)."""
    out = []
    for t in TIMING_TABLES:
        ix = tuple(float(x) for x in table_loads(ar, t, rule))
        if ix not in out:
            out.append(ix)
    return out


def _reference_plan(env, data: dict, executor, cache, seed: int, points_per_arc: int,
                    interval_seed: int | None, interval_cells) -> list:
    """Every arc's points (arc_points: seeded, every interval where the cell
    is one of `interval_cells` (None: every cell), its fixed cases) and its
    reference decks, run in one batch: [(cell name, grid ArcResult or None,
    label, points, samples, SPICE frame)]."""
    c = env.corner
    plan = []          # (cell name, grid ArcResult or None, label, points, samples, reference decks)

    def points_for(name, d, label, indices):   # seeded per arc: adding a cell moves no other arc's points
        ivs = interval_seed if interval_cells is None or name in interval_cells else None
        return arc_points(c.transition_grid, label, d.loads, indices, seed, points_per_arc, ivs,
                          [k for k in FIXED_CASES if k.cell == name and k.arc == label])

    for name, d in sorted(data.items()):
        rule = [tuple(float(x) for x in d.loads)]
        if d.cell.is_sequential:
            label = f"{name} {d.cell.clock_pin}->Q"
            pts, smp = points_for(name, d, label, rule)
            plan.append((name, None, label, pts, smp, clkq_decks(c, env.models, pts, name, env.check)))
            for when, _, _ in clear_states(d):
                label = f"{name} {clear_pin(d.cell)}->Q" + (f" when {when}" if when and not when.startswith("!") else "")
                pts, smp = points_for(name, d, label, rule)   # the clock-low arc keeps its seed when the arc splits
                plan.append((name, None, label, pts, smp, clear_decks(
                    c, env.models, pts, name, env.check, clock=int(bool(when) and not when.startswith("!")))))
        for g in d.arcs:            # combinational arcs (a latch's transparent D->Q)
            pts, smp = points_for(name, d, g.arc.label, table_indices(g, d.loads))
            check_unseen(g, pts)
            plan.append((name, g, g.arc.label, pts, smp, arc_decks(c, env.models, name, g.arc.pin, g.arc.output,
                                                                       g.arc.state, pts, env.check)))
    unknown = [k for k in FIXED_CASES if k.cell in data and k.arc not in {p[2] for p in plan}]
    if unknown:
        raise ValueError(f"fixed cases on arcs the cells do not have: {unknown}")
    flat = [rd for p in plan for rd in p[5]]
    res = run_refdecks(flat, executor, cache)
    by_deck = dict(zip((rd.deck.name for rd in flat), res))
    out = []
    for n, g, label, pts, smp, decks in plan:
        sp = frame(decks, [by_deck[rd.deck.name] for rd in decks], pts, c.voltage)
        # each deck's point, from the deck itself (one (slew, load) a deck): gate_cost
        sp.attrs["deck_points"] = [(float(rd.slew), float(rd.instances[0].load)) for rd in decks]
        out.append((n, g, label, pts, smp, sp))
    return out


def _flipflop_rows(env, d, name: str, entries: list, libs: list, vpath: Path, workdir: Path) -> list:
    """STA vs the reference on a flip-flop's CLK->Q arc (both Q edges) and
    its clear arc (Q falls), if it has one."""
    cell = d.cell
    q = cell.outputs[0]
    clear = clear_pin(cell)
    arcs = [(cell.clock_pin, ("rise", "fall"), d.flipflop.clkq, None)]
    arcs += [(clear, ("fall",), result, when) for when, _, result in clear_states(d)]
    points = [[f"{a_i}_{p_i}", "u0", pin.lower(), q.lower(), pin, q, s, cl]
              for a_i, ((pin, _, _, _), (_, _, pts, _)) in enumerate(zip(arcs, entries))
              for p_i, (s, cl) in enumerate(pts)]
    dc = parse_dcalc(run_sta("dcalc_points.tcl", dict(libs=libs, verilog=str(vpath), top=f"top_{name}",
                                                      points=points), workdir / f"sta_{name}"))
    rows = []
    for a_i, ((pin, edges, grid, when), (_, _, pts, sp)) in enumerate(zip(arcs, entries)):
        label = f"{name} {pin}->{q}" + (f" when {when}" if when else "")
        for edge in edges:
            for p_i, (s, cl) in enumerate(pts):
                b = _one_block(dc[f"{a_i}_{p_i}"], edge, when, label=label)
                for kind, key in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
                    rows.append(_row(env, d, name, label, kind, s, cl, b[key], sp[kind].iloc[p_i],
                                     getattr(grid, kind), sample=sp["sample"].iloc[p_i]))
    return rows


def _level_row(env, cell, name: str, g, label: str, pts, dc_block) -> dict:
    """The output level OpenSTA propagates after a rising input (its
    timing_sense) vs the netlist's (the reference checked every instance's
    output against the function)."""
    vdd = env.corner.voltage
    sta_level = vdd if dc_block["to_edge"] == "rise" else 0.0
    sp_level = vdd * predicted_output(cell, g.arc, 1)
    lerr = (sta_level - sp_level) / vdd
    return dict(cell=name, arc=label, table="output_level", sample="seeded", slew=pts[0][0], load=pts[0][1],
                sta=sta_level, spice=sp_level, interp=np.nan, err=lerr, interp_err=np.nan,
                fidelity=0.0, bound=LEVEL_TOL, ok=abs(lerr) <= LEVEL_TOL)


def _arc_rows(env, d, name: str, entries: list, libs: list, vpath: Path, workdir: Path) -> list:
    """STA vs the reference on every combinational arc of one cell."""
    cell = d.cell
    points = []
    for a_i, (g, _, pts, _) in enumerate(entries):
        for p_i, (s, cl) in enumerate(pts):
            points.append([f"{a_i}_{p_i}", "u0", g.arc.pin.lower(), g.arc.output.lower(),
                           g.arc.pin, g.arc.output, s, cl])
    dc = parse_dcalc(run_sta("dcalc_points.tcl", dict(libs=libs, verilog=str(vpath), top=f"top_{name}",
                                                      points=points), workdir / f"sta_{name}"))
    rows = []
    for a_i, (g, label, pts, sp) in enumerate(entries):
        arc = g.arc
        n_groups = sum(1 for h, _, _, _ in entries if h.arc.pin == arc.pin and h.arc.output == arc.output)
        rising = [b for b in dc[f"{a_i}_0"] if b["from_edge"] == "rise"
                  and (n_groups == 1 or b["when"] == arc.when)]
        if len(rising) != 1:
            raise RuntimeError(f"{arc.label}: report_dcalc printed {len(rising)} rising-input arcs")
        rows.append(_level_row(env, cell, name, g, label, pts, rising[0]))
        for p_i, (s, cl) in enumerate(pts):
            blocks = dc[f"{a_i}_{p_i}"]
            for edge in ("rise", "fall"):
                b = _one_block(blocks, edge, None if n_groups == 1 else arc.when, arc.label)
                for kind, key in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
                    rows.append(_row(env, d, name, label, kind, s, cl, b[key], sp[kind].iloc[p_i],
                                     getattr(g, kind), g.sampled.get(kind), table_loads(g, kind, d.loads),
                                     g.rule.get(kind), sample=sp["sample"].iloc[p_i]))
    return rows


def gate_cost(plan: list) -> dict:
    """sample -> [decks, ngspice analysis seconds (cached decks as recorded)]
    of a reference plan: each deck is one distinct point of one arc (its
    frame's attrs["deck_points"]), counted under the first sample that asked
    for it."""
    out: dict = {}
    for *_, pts, smp, sp in plan:
        first: dict = {}
        for p, k in zip(pts, smp):
            first.setdefault((float(p[0]), float(p[1])), k)
        for pt, t in zip(sp.attrs["deck_points"], sp.attrs["sim_time"], strict=True):
            c = out.setdefault(first[pt], [0, 0.0])
            c[0] += 1
            c[1] += float(t)
    return out


def run_off_grid(env, data: dict, libs: list, workdir: Path, executor=None, cache=None,
                 seed: int = OFFGRID_SEED, points_per_arc: int = POINTS_PER_ARC, check_grid: bool = True,
                 interval_seed: int | None = INTERVAL_SEED, interval_cells=None) -> pd.DataFrame:
    """`data`: cell name -> CellData (for grids and arc order).  Flip-flops
    are checked on their CLK->Q arc (data settled long before the edge) and
    their clear arc, a latch on its GATE->Q arc and its transparent D->Q.
    SPICE side: the independent reference family, every deck of every arc
    in one batch.  First (unless `check_grid` is False: the planted-fault
    tests, which show the sampling catches a fault on its own) the grid
    check: every table value of the libraries against the characterised
    value at its own grid point (grid_check).  Each arc's points: arc_points
    (the interval sample on the cells of `interval_cells`, None: every cell;
    `interval_seed` None: no interval sample).  The frame's attrs["cost"]:
    gate_cost of the plan."""
    if check_grid:
        grid_check(env, data, libs)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    plan = _reference_plan(env, data, executor, cache, seed, points_per_arc, interval_seed, interval_cells)
    rows = []
    libs = [str(Path(x).resolve()) for x in libs]
    for name, d in sorted(data.items()):
        cell = get_cell(name)
        vpath = workdir / f"top_{name}.v"
        vpath.write_text(cell_verilog(cell))
        vpath = vpath.resolve()
        entries = [(g, label, pts, sp.assign(sample=smp)) for n, g, label, pts, smp, sp in plan if n == name]
        if cell.is_sequential:
            rows += _flipflop_rows(env, d, name, [e for e in entries if e[0] is None], libs, vpath, workdir)
        arcs = [e for e in entries if e[0] is not None]
        if arcs:
            rows += _arc_rows(env, d, name, arcs, libs, vpath, workdir / ("arcs" if cell.is_sequential else ""))
    df = pd.DataFrame(rows)
    df.attrs["cost"] = gate_cost(plan)
    return df


def fit_frame(data: dict) -> pd.DataFrame:
    """Every fit record (lucor/characterise/fit.py) of every arc."""
    rows = [dict(arc=a.arc.label, table=f.table, train_points=f.train_points, sampled_t=f.sampled_t,
                 t_best=f.t_best, fitted=f.fitted, searched=f.searched, t_rule=f.t_rule, t_chosen=f.t_chosen,
                 loads=" ".join(f"{x:g}" for x in f.loads), rule_grid=tuple(f.loads) == tuple(d.loads))
            for d in data.values() for a in d.arcs for f in a.fits]
    return pd.DataFrame(rows, columns=["arc", "table", "train_points", "sampled_t", "t_best", "fitted", "searched",
                                       "t_rule", "t_chosen", "loads", "rule_grid"])


def load_index_rows(data: dict, df: pd.DataFrame) -> list:
    """One record per table whose load index was searched (fit.choose_loads)
    or that misses a point of the gate's frame `df`: its index and the rule
    grid's, the best-table figures on both (searched tables), the fit's
    figures, whether a fitted table was written, and over the off-grid
    points the written table's worst error and the rule grid's sampled
    table's (read bilinearly, as OpenSTA reads a table)."""
    out = []
    for name, d in sorted(data.items()):
        for a in d.arcs:
            for f in a.fits:
                g = df[(df.arc == a.arc.label) & (df.table == f.table)] if len(df) else df
                if not f.searched and (not len(g) or g.ok.all()):
                    continue
                w = g.loc[g.err.abs().idxmax()] if len(g) else None
                r = g.loc[g.rule_err.abs().idxmax()] if len(g) and g.rule_err.notna().any() else None
                out.append(dict(cell=name, arc=a.arc.label, table=f.table, loads=[float(x) for x in f.loads],
                                rule_loads=[float(x) for x in d.loads], t_rule=float(f.t_rule),
                                t_chosen=float(f.t_chosen), fitted=bool(f.fitted), points=int(len(g)),
                                searched=bool(f.searched), proven=bool(f.proven), sampled_t=float(f.sampled_t),
                                t_best=float(f.t_best),
                                train_points=int(f.train_points), ok=bool(g.ok.all()) if len(g) else None,
                                worst=None if w is None else float(w.err),
                                rule_worst=None if r is None else float(r.rule_err)))
    return out


def fitted_summary(df: pd.DataFrame) -> pd.DataFrame:
    """Per fitted (arc, table): worst |error| over the validation points of
    the sampled table (SPICE's grid values) and of the fitted one."""
    f = df[df.fitted.fillna(False).astype(bool)] if "fitted" in df else df.iloc[:0]
    if not len(f):
        return pd.DataFrame(columns=["arc", "table", "points", "sampled_worst", "fitted_worst"])
    return (f.assign(s=f.sampled_err.abs(), e=f.err.abs()).groupby(["arc", "table"])
            .agg(points=("e", "size"), sampled_worst=("s", "max"), fitted_worst=("e", "max")).reset_index())


def write_report(df: pd.DataFrame, path: Path, bounds: pd.DataFrame | None = None, title_note: str = "",
                 fits: pd.DataFrame | None = None):
    """`bounds`: tablebound.TableBound rows (as a frame) for the tables
    with values outside tolerance."""
    from ..correlate.plots import error_histograms
    from ..correlate.report import md_table
    levels = df[df.table == "output_level"]
    df = df[df.table != "output_level"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    png = path.with_suffix(".png")
    kinds = {k: df[df.table == k].err for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    error_histograms(kinds, png, "OpenSTA report_dcalc vs the SPICE reference, off-grid points", REL_TOL)
    summ = (df.assign(abs_err=df.err.abs()).groupby(["cell", "table"])
            .agg(points=("err", "size"), worst=("abs_err", "max"), median=("abs_err", "median"),
                 outside=("ok", lambda v: int((~v).sum()))).reset_index())
    summ["worst"] = summ.worst.map(lambda v: f"{100 * v:.2f}%")
    summ["median"] = summ["median"].map(lambda v: f"{100 * v:.2f}%")
    pts = df[["arc", "sample", "slew", "load"]].drop_duplicates()
    n_pts = int(pts[pts["sample"] == "seeded"].groupby("arc").size().min()) if len(df) else 0
    n_int = int((pts["sample"] == "interval").sum())
    lines = [
        "# Off-grid check: OpenSTA vs an independent SPICE reference", "",
        f"{len(df)} values ({df.arc.nunique()} arcs x {n_pts} seeded points, and {n_int} points, one "
        "inside each grid interval of every load index the arcs' tables use; 4 tables a point, 2 on a clear "
        "arc), none on a grid line. "
        "Each point: OpenSTA `report_dcalc` of a one-cell netlist vs the reference deck family "
        "(lucor/reference/: several independent instances per deck, PWL ramps from the header's driver "
        "waveform, a fixed fine step, Gear, waveforms measured in Python -- no deck builder, template, step "
        f"rule or numerical setting shared with characterisation). {title_note}", "",
        f"Tolerance: {100 * REL_TOL:.0f}% of the SPICE value, floor {1000 * ABS_FLOOR:.0f} ps where SPICE "
        f"< {1000 * SMALL:.0f} ps; no wider bound. Worst |error| {100 * df.err.abs().max():.2f}%, median "
        f"{100 * df.err.abs().median():.2f}%; outside tolerance: {(~df.ok).sum()}.", "",
        f"OpenSTA vs the bilinear interpolation of the written table (table fidelity): worst "
        f"{100 * df.fidelity.max():.4f}%.", "",
        f"![histograms]({png.name})", "", md_table(summ), "",
        f"Output level after a rising input (the Liberty's timing_sense as OpenSTA propagates it vs the netlist "
        f"in SPICE): {len(levels)} arcs, {int((~levels.ok).sum())} wrong.", "",
        "## Fitted tables", "",
        "Tables whose SPICE grid values missed the fit's training set (every grid cell's centre and "
        "seeded points; lucor/characterise/fit.py) by more than the bound, replaced by the minimax table "
        "on the same grid; worst |error| over the validation points above (never trained on), sampled "
        "table vs fitted table:", "",
    ]
    fs = fitted_summary(df)
    if len(fs):
        show = fs.copy()
        for k in ("sampled_worst", "fitted_worst"):
            show[k] = show[k].map(lambda v: f"{100 * v:.2f}%")
        lines.append(md_table(show))
    else:
        lines.append("(none)")
    if fits is not None and len(fits):
        tried = fits[fits.sampled_t > 1].copy()
        lines += ["", f"Training: {len(fits)} tables, {int((fits.sampled_t > 1).sum())} missed a training "
                  f"point (sampled t > 1), {int(fits.fitted.sum())} fitted; t = worst |error| / bound over "
                  "the grid and training points:", ""]
        if len(tried):
            tried = tried[["arc", "table", "train_points", "sampled_t", "t_best", "fitted"]]
            for k in ("sampled_t", "t_best"):
                tried[k] = tried[k].map(lambda v: f"{v:.2f}")
            lines.append(md_table(tried))
    if fits is not None and len(fits) and "searched" in fits:
        srch = fits[fits.searched].copy()
        lines += ["", "## Load indices", "",
                  f"Tables whose SPICE values on the cell's rule grid missed a training point: {len(srch)} of "
                  f"{len(fits)}; each got the load index chosen by the best-table figure (lucor/characterise/fit.py "
                  "choose_loads); t_rule and t_chosen: that figure on the rule grid and on the chosen index "
                  "(lp over the grid and training points, in units of the bound):", ""]
        if len(srch):
            show = srch[["arc", "table", "t_rule", "t_chosen", "fitted", "loads"]].copy()
            for k in ("t_rule", "t_chosen"):
                show[k] = show[k].map(lambda v: f"{v:.3f}")
            lines.append(md_table(show))
        else:
            lines.append("(none)")
    lines += ["", "## Values outside tolerance", ""]
    bad = df[~df.ok]
    if len(bad):
        w = bad[["arc", "table", "slew", "load", "sta", "spice", "err", "interp_err"]].copy()
        w["err"] = w.err.map(lambda v: f"{100 * v:+.2f}%")
        w["interp_err"] = w.interp_err.map(lambda v: f"{100 * v:+.2f}%")
        lines.append(md_table(w))
        if bounds is not None and len(bounds):
            lines += ["", "Best possible 7x7 table on the header's grid for each of these tables "
                      "(minimax over SPICE points, in units of the bound: the table fit's own linear program "
                      "over the grid and its training set where it exceeds 1, else tablebound.py over denser "
                      "points; t_best > 1: no table can pass, the miss is the grid's):", "", md_table(bounds)]
    else:
        lines.append("(none)")
    path.write_text("\n".join(lines) + "\n")
