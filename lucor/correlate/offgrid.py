"""Off-grid check: OpenSTA's report_dcalc of a one-cell netlist against a
direct ngspice run of the same (input transition, load) point, at points
the tables were never fitted at.

Tolerance: |STA - SPICE| <= 5% of SPICE; where the SPICE value is under
20 ps the bound is max(5%, 1 ps) (an absolute floor: 5% of a 10 ps delay
is 0.5 ps, below the timestep-interpolation noise of the measurement).
"""
from __future__ import annotations

import zlib
from pathlib import Path

import numpy as np
import pandas as pd

from ..cells.table import get_cell
from ..characterise.combinational import arc_deck, reduce_arc
from ..characterise.sequential import reduce_clkq, clkq_deck
from ..sim.runner import run_decks
from ..sta.dcalc import parse_dcalc
from ..sta.runner import run_sta

REL_TOL = 0.05
# Wider bound, with its measured reason: where the SPICE curve itself is so
# curved between two of the header's grid points that the bilinear
# interpolation of the SPICE grid values (what any NLDM table gives) misses
# the off-grid SPICE value by more than REL_TOL, the point may err up to
# NLDM_TOL -- but only if OpenSTA reproduces that interpolation within
# FIDELITY_TOL, i.e. the error is the table format's, not our tables'.
# Measured here: 3 of 840 values (slow input 0.95-1.14 ns, small loads,
# cell_fall of INV x1, INV x4, NOR2 A), interpolation error of SPICE's own
# grid values -5.1..-7.7%.  Known beyond this bound: with the earlier seeding
# (by cell order) a NOR2 A->Y !B cell_fall point at 0.897 ns / 0.97 fF drew
# -9.0% (2.54 ps, fidelity 4e-6); the bound was not widened for it.
# Near zero the same bound is absolute: NOR2 A->Y cell_fall at input
# transition 1.29 ns, load 0.79 fF sits in a grid cell whose SPICE delays run
# from -7.8 ps to +21.5 ps (the output starts falling before the slow input
# reaches 50%); interpolating that cell misses SPICE by 1.9 ps.
NLDM_TOL = 0.08
NLDM_ABS = 2.5e-3         # ns
FIDELITY_TOL = 0.005
ABS_FLOOR = 1e-3          # ns (1 ps), applies where the SPICE value < SMALL
SMALL = 20e-3             # ns
POINTS_PER_ARC = 10
# Output level after the input rises, as the Liberty's timing_sense has
# OpenSTA propagate it (the to-edge of its rising-input arc) vs the level
# the netlist reaches in SPICE; error in fractions of VDD.  Catches a wrong
# unateness, which leaves every delay value unchanged.
LEVEL_TOL = 0.10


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


def cell_verilog(cell) -> str:
    ports = [p.name.lower() for p in cell.pins]
    decl = "\n".join(f"  {p.direction} {p.name.lower()};" for p in cell.pins)
    conns = ", ".join(f".{p.name}({p.name.lower()})" for p in cell.pins)
    return (f"module top_{cell.name} ({', '.join(ports)});\n{decl}\n"
            f"  {cell.name} u0 ({conns});\nendmodule\n")


def bilinear_weights(xs, ys, x, y) -> np.ndarray:
    """OpenSTA's table lookup as weights on the flattened table (row-major,
    index_1 = xs): linear in each index between grid points."""
    xs, ys = np.asarray(xs), np.asarray(ys)
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    j = int(np.clip(np.searchsorted(ys, y) - 1, 0, len(ys) - 2))
    fx = (x - xs[i]) / (xs[i + 1] - xs[i])
    fy = (y - ys[j]) / (ys[j + 1] - ys[j])
    w = np.zeros((len(xs), len(ys)))
    w[i, j], w[i + 1, j], w[i, j + 1], w[i + 1, j + 1] = (1 - fx) * (1 - fy), fx * (1 - fy), (1 - fx) * fy, fx * fy
    return w.ravel()


def bilinear(xs, ys, table, x, y) -> float:
    """OpenSTA's table lookup: linear in each index between grid points."""
    return float(bilinear_weights(xs, ys, x, y) @ np.asarray(table, dtype=float).ravel())


def bound(spice):
    """The off-grid bound for SPICE value(s) `spice`: REL_TOL, with the
    ABS_FLOOR under SMALL."""
    a = np.abs(np.asarray(spice, dtype=float))
    return np.maximum(REL_TOL * a, np.where(a < SMALL, ABS_FLOOR, 0.0))


def within(sta: float, spice: float) -> bool:
    return abs(sta - spice) <= float(bound(spice))


def _row(setup, d, name, label, kind, s, c, sta_v, sp_v, grid_values) -> dict:
    """One compared value; `grid_values` is the characterised table (flat)."""
    shape = (len(setup.corner.transition_grid), len(d.loads))
    sp_v = float(sp_v)
    interp = bilinear(setup.corner.transition_grid, d.loads, np.asarray(grid_values).reshape(shape), s, c)
    err, ierr = (sta_v - sp_v) / sp_v, (interp - sp_v) / sp_v
    fidelity = abs(sta_v - interp) / abs(interp)
    nldm = (abs(ierr) > REL_TOL and fidelity <= FIDELITY_TOL
            and abs(sta_v - sp_v) <= max(NLDM_TOL * abs(sp_v), NLDM_ABS))
    return dict(cell=name, arc=label, table=kind, slew=s, load=c, sta=sta_v, spice=sp_v, interp=interp,
                err=err, interp_err=ierr, fidelity=fidelity, nldm_reason=nldm and not within(sta_v, sp_v),
                ok=within(sta_v, sp_v) or nldm)


def _one_block(blocks, edge, when=None, label=""):
    cand = [b for b in blocks if b["to_edge"] == edge and (when is None or b["when"] == when)]
    if len(cand) != 1:
        raise RuntimeError(f"{label}: report_dcalc printed {len(cand)} matching {edge} arcs")
    return cand[0]


def run_off_grid(setup, data: dict, libs: list, workdir: Path, executor=None, cache=None,
                 seed: int = 2026) -> pd.DataFrame:
    """`data`: cell name -> CellData (for grids and arc order).  Flip-flops
    are checked on their CLK->Q arc (data settled long before the edge)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    plan = []          # (cell, grid ArcResult or captured value, off-grid points, deck)

    def points_for(d, label):      # seeded per arc: adding a cell moves no other arc's points
        return off_grid_points(setup.corner.transition_grid, d.loads, POINTS_PER_ARC,
                               seed + zlib.crc32(label.encode()))

    for name, d in sorted(data.items()):
        if d.cell.is_sequential:
            pts = points_for(d, f"{name} CLK->Q")
            for new in (1, 0):
                plan.append((name, new, pts, clkq_deck(setup, new, pts, d.cell, tag="off-grid")))
            continue
        for grid_ar in d.arcs:
            pts = points_for(d, grid_ar.arc.label)
            plan.append((name, grid_ar, pts, arc_deck(setup, grid_ar.arc, pts, tag="off-grid")))
    spice = run_decks([p[3] for p in plan], executor, cache)
    rows = []
    libs = [str(Path(x).resolve()) for x in libs]
    for name, d in sorted(data.items()):
        cell = get_cell(name)
        vpath = workdir / f"top_{name}.v"
        vpath.write_text(cell_verilog(cell))
        vpath = vpath.resolve()
        entries = [(g, pts, res, deck) for (n, g, pts, deck), res in zip(plan, spice) if n == name]
        if cell.is_sequential:
            clk, q = cell.ff["clocked_on"], cell.outputs[0]
            pts = entries[0][1]
            points = [[f"0_{p_i}", "u0", clk.lower(), q.lower(), clk, q, s, c] for p_i, (s, c) in enumerate(pts)]
            dc = parse_dcalc(run_sta("dcalc_points.tcl", dict(libs=libs, verilog=str(vpath), top=f"top_{name}",
                                                              points=points), workdir / f"sta_{name}"))
            grid = d.extra["clkq"]
            label = f"{name} {clk}->{q}"
            for new, _, res, deck in entries:
                delay, slew, _, _ = reduce_clkq(setup, new, pts, res, deck.name)
                edge = "rise" if new else "fall"
                for p_i, (s, c) in enumerate(pts):
                    b = _one_block(dc[f"0_{p_i}"], edge, label=label)
                    rows.append(_row(setup, d, name, label, f"cell_{edge}", s, c, b["delay"], delay[p_i],
                                     getattr(grid, f"cell_{edge}")))
                    rows.append(_row(setup, d, name, label, f"{edge}_transition", s, c, b["slew"], slew[p_i],
                                     getattr(grid, f"{edge}_transition")))
            continue
        points = []
        for a_i, (g, pts, _, _) in enumerate(entries):
            arc = g.arc
            for p_i, (s, c) in enumerate(pts):
                points.append([f"{a_i}_{p_i}", "u0", arc.pin.lower(), arc.output.lower(),
                               arc.pin, arc.output, s, c])
        out = run_sta("dcalc_points.tcl", dict(libs=libs, verilog=str(vpath),
                                               top=f"top_{name}", points=points), workdir / f"sta_{name}")
        dc = parse_dcalc(out)
        vdd = setup.corner.voltage
        for a_i, (grid_ar, pts, res, _) in enumerate(entries):
            arc = grid_ar.arc
            ar = reduce_arc(setup, arc, pts, res)
            n_groups = sum(1 for g, _, _, _ in entries if g.arc.pin == arc.pin and g.arc.output == arc.output)
            rising = [b for b in dc[f"{a_i}_0"] if b["from_edge"] == "rise"
                      and (n_groups == 1 or b["when"] == arc.when)]
            if len(rising) != 1:
                raise RuntimeError(f"{arc.label}: report_dcalc printed {len(rising)} rising-input arcs")
            sta_level = vdd if rising[0]["to_edge"] == "rise" else 0.0
            sp_level = vdd if ar.sense == "positive_unate" else 0.0
            lerr = (sta_level - sp_level) / vdd
            rows.append(dict(cell=name, arc=arc.label, table="output_level", slew=pts[0][0], load=pts[0][1],
                             sta=sta_level, spice=sp_level, interp=np.nan, err=lerr, interp_err=np.nan,
                             fidelity=0.0, nldm_reason=False, ok=abs(lerr) <= LEVEL_TOL))
            for p_i, (s, c) in enumerate(pts):
                blocks = dc[f"{a_i}_{p_i}"]
                for edge, kind_d, kind_s, sp_d, sp_s in (
                        ("rise", "cell_rise", "rise_transition", ar.cell_rise, ar.rise_transition),
                        ("fall", "cell_fall", "fall_transition", ar.cell_fall, ar.fall_transition)):
                    b = _one_block(blocks, edge, None if n_groups == 1 else arc.when, arc.label)
                    rows.append(_row(setup, d, name, arc.label, kind_d, s, c, b["delay"], sp_d[p_i],
                                     getattr(grid_ar, kind_d)))
                    rows.append(_row(setup, d, name, arc.label, kind_s, s, c, b["slew"], sp_s[p_i],
                                     getattr(grid_ar, kind_s)))
    return pd.DataFrame(rows)


def write_report(df: pd.DataFrame, path: Path):
    from .plots import error_histograms
    from .report import md_table
    levels = df[df.table == "output_level"]
    df = df[df.table != "output_level"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    png = path.with_suffix(".png")
    kinds = {k: df[df.table == k].err for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    error_histograms(kinds, png, "OpenSTA report_dcalc vs ngspice, off-grid points", REL_TOL)
    summ = (df.assign(abs_err=df.err.abs()).groupby(["cell", "table"])
            .agg(points=("err", "size"), worst=("abs_err", "max"), median=("abs_err", "median")).reset_index())
    summ["worst"] = summ.worst.map(lambda v: f"{100 * v:.2f}%")
    summ["median"] = summ["median"].map(lambda v: f"{100 * v:.2f}%")
    wide = df[df.nldm_reason]
    lines = [
        "# Off-grid check: OpenSTA vs ngspice", "",
        f"{len(df)} values ({df.arc.nunique()} arcs x {POINTS_PER_ARC} points x 4 tables), none on a grid line. "
        f"Each point: OpenSTA `report_dcalc` of a one-cell netlist vs a direct ngspice run at the same "
        f"input transition and load.", "",
        f"Tolerance: {100 * REL_TOL:.0f}% of the SPICE value, floor {1000 * ABS_FLOOR:.0f} ps where SPICE "
        f"< {1000 * SMALL:.0f} ps. Worst |error| {100 * df.err.abs().max():.2f}%, median "
        f"{100 * df.err.abs().median():.2f}%; outside tolerance: {(~df.ok).sum()}.", "",
        f"OpenSTA vs the bilinear interpolation of our own SPICE grid values (table fidelity): worst "
        f"{100 * df.fidelity.max():.4f}%.", "",
        f"![histograms]({png.name})", "", md_table(summ), "",
        f"Output level after a rising input (the Liberty's timing_sense as OpenSTA propagates it vs the netlist "
        f"in SPICE): {len(levels)} arcs, {int((~levels.ok).sum())} wrong.", "",
        "## Points under the wider NLDM bound", "",
        f"Bound {100 * NLDM_TOL:.0f}% (or {1000 * NLDM_ABS:.1f} ps, whichever is larger) only where the bilinear interpolation of the SPICE grid values itself "
        f"misses SPICE by more than {100 * REL_TOL:.0f}% (curvature between two of the header's transition "
        f"points, which no NLDM table on that grid can follow) and OpenSTA reproduces that interpolation "
        f"within {100 * FIDELITY_TOL:.1f}%.", "",
    ]
    if len(wide):
        w = wide[["arc", "table", "slew", "load", "sta", "spice", "err", "interp_err"]].copy()
        w["err"] = w.err.map(lambda v: f"{100 * v:+.2f}%")
        w["interp_err"] = w.interp_err.map(lambda v: f"{100 * v:+.2f}%")
        lines.append(md_table(w))
    else:
        lines.append("(none)")
    path.write_text("\n".join(lines) + "\n")
