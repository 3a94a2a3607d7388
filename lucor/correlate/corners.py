"""Every corner through the same flow: characterise at the corner the kit's
header names (operating conditions, thresholds, units, grids read from that
header; models from the matching section of the combined library), run the
cell-level gates (lucor/gates/run.py) and write the cells they let through, then
the pipeline paths where the corner's library is offered."""
from __future__ import annotations

from pathlib import Path

import pandas as pd

from ..cells.table import CELLS
from ..characterise.flow import characterise, make_env
from ..kit import read_corner
from ..gates import verdict as G
from ..gates.offgrid import fitted_summary
from .paths import N_RANGE, run_paths
from .tablebound import table_bound

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


def run_corner(corner_name: str, workdir: Path, executor=None, cache=None,
               cells=None, path_ns=N_RANGE, ongrid=None, kit=None, intervals=None) -> dict:
    """`cells` (names; default every cell) and `path_ns` (pipeline lengths;
    default 2..10; empty: no pipeline at this corner): CI's corner sample
    (lucor/spec.py, tests/test_corners.py); `ongrid`, `kit`: the on-grid
    sample and the shipped-table pairs of the gates, `intervals` the cells the
    off-grid gate judges in every grid interval (lucor/gates/run.py run_gates).
    The cells go through the corner's gates; the library holds those they
    let through, and where the corner is left out whole there is no library
    ("merged" None) and no pipeline is timed."""
    from ..gates.run import run_gates, write_library
    env = make_env(read_corner(corner_name), cache)
    data = characterise(env, [CELLS[n] for n in (cells or CELLS)], executor, cache)
    work = Path(workdir) / corner_name
    g = run_gates(env, data, executor, work / "gates", ongrid=ongrid, kit=kit, lvf=False, intervals=intervals)
    g.verdict.not_judged[G.LVF] = "the corner check characterises no variation"
    paths, merged = write_library(env, data, g.verdict, work / "cells", work / f"lucor_{corner_name}.lib",
                                  candidate=g.candidate.parent / "cells")
    og = g.frames[G.OFF_GRID]
    # no pipeline lengths: none timed at this corner (its sample holds no flip-flop)
    pa = (run_paths(env, [merged], work / "paths", executor, cache, ns=path_ns) if path_ns and merged is not None
          else pd.DataFrame())
    return dict(env=env, data=data, libs=paths, merged=merged, offgrid=og, paths=pa, gated=g, verdict=g.verdict,
                table_bounds=bounds_for_misses(env, data, og, executor, cache))


def bounds_for_misses(env, data, og, executor=None, cache=None) -> pd.DataFrame:
    """The best-possible-table measure for every combinational (arc, table)
    with an off-grid value outside tolerance: the table fit's own linear
    program (fit.py, over the grid and its training set) where that already
    proves no table can pass (t_best > 1: no table passes those points, so
    none passes everywhere); otherwise tablebound.py over denser points."""
    bad = og[~og.ok & (og.table != "output_level")]
    rows = []
    for (cell, arc), g in bad.groupby(["cell", "arc"]):
        ar = next((a for a in data[cell].arcs if a.arc.label == arc), None)
        if ar is None:          # a sequential cell's clock or clear arc (no fitted table)
            continue
        fits = {f.table: f for f in ar.fits}
        dense = []
        for table in sorted(set(g.table)):
            f = fits.get(table)
            if f is not None and f.t_best > 1:
                n = len(env.corner.transition_grid) * len(data[cell].loads) + f.train_points
                rows.append(dict(arc=arc, table=table, points=n, t_best=f.t_best, at_slew=f.at[0],
                                 at_load=f.at[1], at_spice=f.at[2], ours_t=f.sampled_t))
            else:
                dense.append(table)
        if dense:
            rows += [vars(b) for b in table_bound(env, data[cell], arc, dense, executor, cache)]
    return pd.DataFrame(rows, columns=["arc", "table", "points", "t_best", "at_slew", "at_load", "at_spice", "ours_t"])


def summary(results: dict) -> pd.DataFrame:
    rows = []
    for name, r in results.items():
        # the written cells' (a left-out cell's misses are its verdict's: the cells written and left out)
        og = r["offgrid"][(r["offgrid"].table != "output_level") & r["offgrid"].cell.isin(r["verdict"].written())]
        for table, g in og.groupby("table"):
            rows.append(dict(corner=name, check=f"off-grid {table}", values=len(g),
                             worst=g.err.abs().max(), median=g.err.abs().median(), outside=int((~g.ok).sum())))
        for kind, g in (r["paths"].groupby("kind") if len(r["paths"]) else ()):
            rows.append(dict(corner=name, check=f"paths {kind}", values=len(g), worst=g.err.abs().max(),
                             median=g.err.abs().median(),
                             outside=int((~g.ok & g.gated).sum()) if kind != "stage_slew" else int((~g.ok).sum())))
    return pd.DataFrame(rows)


def passes(df: pd.DataFrame) -> bool:
    """The pass marks over a summary(): off-grid and path arrival at every
    corner; stage delays at tt only (reported elsewhere)."""
    marked = df.check.str.startswith("off-grid") | (df.check == "paths path_arrival") | (
        (df.check == "paths stage_delay") & df.corner.str.startswith("tt"))
    return bool((df.outside[marked] == 0).all())


def stage_split(d) -> str:
    """One line: in-path error, and its split into the NLDM model (the stage
    alone on the header's ramp) and the waveform (in-path vs alone)."""
    outside = int((~d.ok).sum())
    return (f"{len(d)} stages, {outside} outside; STA vs in-path SPICE worst {100 * d.err.abs().max():.1f}%, median "
            f"{100 * d.err.abs().median():.1f}%. Split: STA vs the same stage run alone with the header's "
            f"ramp (the NLDM model) worst {100 * d.iso_err.abs().max():.1f}%, median "
            f"{100 * d.iso_err.abs().median():.1f}%; in-path vs isolated SPICE (the real waveform against "
            f"the ramp) worst {100 * d.waveform.abs().max():.1f}%, median {100 * d.waveform.abs().median():.1f}%.")


LIB_BEGIN = "<!-- libraries: written by `make libraries` from build/<corner>/gates.json -->"
LIB_END = "<!-- /libraries -->"


def verdict_lines(v, title: str) -> list:
    """One corner's verdict as report lines: written cells, left-out cells
    with each missed item's figure, dropped variation groups."""
    def cell(x) -> str:              # a markdown table cell
        return str(x).replace("|", "\\|")
    whole = v.corner_left_out()
    lines = [title, "",
             ("The corner is left out whole: no library is written or offered (the checks' designs are built "
              f"from {', '.join(whole)}, which the gates leave out); its design-level checks are not run."
              if whole else f"`lucor_{v.corner}.lib`: {len(v.written())} of {len(v.checked)} cells written."), "",
             (f"Passing every gate, not written (the corner is left out): " if whole else "Written: ")
             + f"{', '.join(v.written()) or '(none)'}.", ""]
    left = v.left_out()
    if left:
        lines += ["Left out:", "", "| cell | gate | item | measured | bound |", "|---|---|---|---|---|"]
        lines += [f"| {c} | {cell(i.gate)} | {cell(i.item)} | {cell(i.measured)} | {cell(i.bound)} |"
                  for c, ms in sorted(left.items()) for i in ms]
        lines += [""]
    lvf = [i for i in v.of(G.LVF) if i.cell not in left]
    if G.LVF in v.not_judged:
        lines += [f"Variation not judged at this corner ({v.not_judged[G.LVF]}): no ocv_* groups written.", ""]
    elif lvf:
        groups = {(i.cell, i.group) for i in lvf}
        kept = sum(len(v.lvf_kept(c)) for c in {c for c, _ in groups})
        lines += [f"Variation: {len(groups)} groups judged ({len(lvf)} items: each group's sigma tables at the "
                  f"gate's held-out points against a fresh Monte Carlo), {kept} written with their ocv_* tables.", ""]
    for c, g in sorted(v.lvf_dropped().items()):
        unjudged = {x: w for x, w in g.items() if w != G.LVF_MISSED}
        if unjudged:
            lines += [f"Not judged, so not written: {c} {', '.join(sorted(unjudged))} "
                      f"({'; '.join(sorted(set(unjudged.values())))}).", ""]
    dropped = [i for i in v.misses((G.LVF,)) if i.cell not in left]
    if dropped:
        lines += ["Written without these variation groups' ocv_* tables:", "",
                  "| cell | item | measured | bound |", "|---|---|---|---|"]
        lines += [f"| {i.cell} | {cell(i.item)} | {cell(i.measured)} | {cell(i.bound)} |" for i in dropped]
        lines += [""]
    return lines


def offgrid_lines(v, og: pd.DataFrame, cost: dict) -> list:
    """One corner's off-grid gate in figures: per sample (seeded, one point
    in every grid interval, the fixed cases) the values judged on the
    written cells, their worst and median |error| and the values outside on
    every checked cell; the fit's own figure over the written tables; the
    gate's decks and ngspice time against characterisation's (`cost`: the
    offgrid-cost.json `lib` writes)."""
    vals = og[og.table != "output_level"]
    mine = vals[vals.cell.isin(v.written())]
    parts = []
    for k, what in (("seeded", "seeded points"), ("interval", "interval points"), ("case", "fixed-case points")):
        g, a = mine[mine["sample"] == k], vals[vals["sample"] == k]
        if len(a):
            parts.append(f"{what}: {len(g)} values on the written cells, worst {100 * g.err.abs().max():.2f} %, "
                         f"median {100 * g.err.abs().median():.2f} %; {int((~a.ok).sum())} of {len(a)} outside "
                         f"on every cell checked" if len(g) else
                         f"{what}: none on the written cells; {int((~a.ok).sum())} of {len(a)} outside")
    tr = v.of(G.TRAINING)
    tw = [i for i in tr if i.cell in v.written()]
    lines = ["Off-grid gate (STA vs the reference family, 5 % with the 1 ps floor): " + "; ".join(parts) + ".", ""]
    if tr:
        w = max(tw, key=lambda i: i.error) if tw else None
        lines += [f"The fit's own figure (each timing table as written, over the grid and its training points, in "
                  f"units of the bound): {len(tr)} tables, {sum(not i.ok for i in tr)} above 1"
                  + (f"; worst on the written cells {w.error + 1:.3f} ({w.item})" if w else "") + ".", ""]
    c = cost.get("characterisation", {})
    if cost.get("offgrid") and c.get("ngspice_s"):
        lines += ["Cost (decks; ngspice analysis time, cached decks as recorded): characterisation "
                  f"{c['decks']} decks, {c['ngspice_s']:.0f} s; off-grid gate "
                  + ", ".join(f"{k} {x['decks']} decks, {x['ngspice_s']:.0f} s ({x['ngspice_s'] / c['ngspice_s']:.2f}x)"
                              for k, x in cost["offgrid"].items()) + ".", ""]
    return lines


def load_index_lines(rows: list) -> list:
    """Report lines of one corner's searched load indices (offgrid.load_index_rows)."""
    rows = [r for r in rows if r.get("searched", True)]
    if not rows:
        return ["Load indices: every table's SPICE values on its cell's rule grid met the bound at every "
                "training point; every table is on the rule grid.", ""]
    def pct(v):
        return "-" if v is None else f"{100 * v:+.2f} %"
    lines = ["Load indices chosen (lucor/characterise/fit.py choose_loads) for the tables whose SPICE values on "
             "the rule grid missed a training point. `t_rule` / `t_chosen`: the best-table figure (the linear "
             "program's worst |error| / bound over the rule grid's and the training set's points) on the rule "
             "grid and on the chosen index, the smallest of every index of the 19 candidates (proven by the "
             "search's branch and bound; `proven` no: its count ran out first); `worst`: the written table over "
             "the off-grid gate's points; `rule worst`: the rule grid's SPICE table read bilinearly at the same "
             "points; index in pF.", "",
             "| cell | arc | table | t_rule | t_chosen | proven | fitted | worst | rule worst | index |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        idx = " ".join(f"{x:g}" for x in r["loads"]) if r["loads"] != r["rule_loads"] else "rule grid"
        lines.append(f"| {r['cell']} | {r['arc']} | {r['table']} | {r['t_rule']:.3f} | {r['t_chosen']:.3f} | "
                     f"{'yes' if r.get('proven') else 'no'} | {'yes' if r['fitted'] else 'no'} | {pct(r['worst'])} | "
                     f"{pct(r['rule_worst'])} | {idx} |")
    return lines + [""]


def libraries_block(verdicts: dict, run: str, indices: dict | None = None, offgrid: dict | None = None) -> str:
    """The marked block of reports/corners.md: per corner (name -> Verdict
    of `make lib`), what its library holds, (`offgrid`: name -> (the gate's
    frame, its cost record) `lib` wrote) the off-grid gate's figures, and
    (`indices`: name -> the load_index_rows `lib` wrote) each searched
    table's load index."""
    lines = [LIB_BEGIN, "", "## What each corner's library holds", "",
             "`make lib CORNER=X` runs the cell-level gates at X (off-grid against the reference family, the "
             "whole on-grid grid, every sequential constraint against its direct transient, the kit's shipped "
             "tables, the tie cells' level and leakage, every variation group against a fresh Monte Carlo) and writes only the cells whose "
             f"every item passes (lucor/gates/verdict.py). {run}", ""]
    for name, v in verdicts.items():
        gates = sorted({i.gate for i in v.items})
        lines += verdict_lines(v, f"### {name} ({len(v.items)} items judged: {', '.join(gates)})")
        if offgrid is not None:
            lines += offgrid_lines(v, *offgrid[name])
        if indices is not None:
            lines += load_index_lines(indices[name])
    lines += [LIB_END]
    return "\n".join(lines) + "\n"


def put_libraries_block(path: Path, block: str) -> None:
    """Write `block` into the report at `path`, replacing the marked block
    or, the first time, after the title line."""
    path = Path(path)
    text = path.read_text() if path.exists() else "# Corners\n"
    if LIB_BEGIN in text:
        a, b = text.index(LIB_BEGIN), text.index(LIB_END) + len(LIB_END) + 1
        text = text[:a] + block + text[b:]
    else:
        first = text.index("\n") + 1
        text = text[:first] + "\n" + block + text[first:]
    path.write_text(text)


def write_report(results: dict, path: Path):
    import socket
    from ..liberty.build import lucor_commit
    from .report import md_table
    df = summary(results)
    show = df.copy()
    for c in ("worst", "median"):
        show[c] = show[c].map(lambda v: f"{100 * v:.2f}%")
    heads = []
    for name, r in results.items():
        c = r["env"].corner
        heads.append(f"- **{name}**: models `{c.model_section}`, {c.voltage:g} V, {c.temperature:g} C; "
                     f"transition grid {c.transition_grid[0]:g}..{c.transition_grid[-1]:g} ns; INV x1 C_max "
                     f"{r['data']['lucor_inv_1'].c_max:.4g} pF")
    lines = ["# Corners", "",
             "Every corner runs the same code with the corner as its only parameter: the kit header of that corner "
             "gives operating conditions, trip points, units and grids; the combined model library's section of "
             "the same name gives the models. One merged library per corner whose gates let it be offered (build/corners/<corner>/).", "",
             f"Run: `make corners` on commit {lucor_commit()}, host {socket.gethostname()}.", "", *heads, "",
             "Pass marks at every corner: off-grid 5% (1 ps under 20 ps; SPICE side: the independent reference "
             "family, lucor/reference/) on the cells written (a cell that misses is left out: each corner's cells "
             "written and left out, below) and whole-path arrival 10% where the corner's library is offered. Stage delays are held to 5% (10% with the waveform reason) only at tt; "
             "at the other corners they are counted against that bound, with their split below. "
             "Stage transitions (every corner) and the other corners' stage delays are held to 5 % and their "
             "misses are rows of tests/unmet.toml, the list of figures not yet met.", "",
             md_table(show), ""]
    for name, r in results.items():
        og = r["offgrid"]
        vals = og[og.table != "output_level"]
        piv = vals.assign(e=vals.err.abs()).pivot_table(index="cell", columns="table", values="e", aggfunc="max")
        lines += verdict_lines(r["verdict"], f"## {name}: cells written and left out (this run's gates: no "
                                             f"variation tables)")
        lines += [f"## {name}: worst off-grid |error| per cell and table", "",
                  md_table(piv.map(lambda v: f"{100 * v:.2f}%").reset_index()), ""]
        bad = og[~og.ok]
        if len(bad):
            t = bad[["arc", "table", "slew", "load", "sta", "spice", "err", "interp_err", "fidelity"]].copy()
            ps = r["env"].t * 1e12                      # Liberty time unit -> ps
            for c in ("sta", "spice"):
                t[c] = (t[c] * ps).map(lambda v: f"{v:.2f}")
            for c in ("err", "interp_err"):
                t[c] = t[c].map(lambda v: f"{100 * v:.1f}%")
            t["fidelity"] = t.fidelity.map(lambda v: f"{v:.1e}")
            lines += [f"## {name}: off-grid values outside tolerance", "",
                      "Delays in ps. `interp_err`: the bilinear interpolation of the written table at "
                      "the point vs SPICE there -- the NLDM format's error on this grid; `fidelity`: OpenSTA vs "
                      "that interpolation.", "", md_table(t), ""]
            tb = r["table_bounds"].copy()
            if len(tb):
                lines += ["Could any table on this grid pass? A linear program finds the 7x7 table whose bilinear "
                          "lookup has the smallest worst error over SPICE points, in units of the off-grid bound: "
                          "the table fit's own (grid and training set, lucor/characterise/fit.py) where it already "
                          "exceeds 1, else `lucor/correlate/tablebound.py` (grid, every cell's centre and 60 seeded "
                          "points); `at_*`: the point that binds it. "
                          "`t_best` > 1: no table of the header's template on this grid passes -- the miss is the "
                          "grid's; `ours_t`: the same measure for our table (SPICE's grid values).", "",
                          md_table(tb), ""]
        fs = fitted_summary(og[og.table != "output_level"])
        lines += [f"## {name}: fitted tables (lucor/characterise/fit.py)", "",
                  "Worst |error| over the off-grid validation points (never trained on): SPICE's grid values "
                  "(sampled) vs the minimax table written instead.", ""]
        if len(fs):
            show = fs.copy()
            for k in ("sampled_worst", "fitted_worst"):
                show[k] = show[k].map(lambda v: f"{100 * v:.2f}%")
            lines += [md_table(show), ""]
        else:
            lines += ["(none)", ""]
        if r["paths"].empty:
            lines += [f"## {name}: pipeline stages", "",
                      "Not run: the corner is left out whole (no library to time)." if r["merged"] is None
                      else "Not run (no pipeline length asked at this corner).", ""]
            continue
        for kind, label in (("stage_delay", "stage delays"), ("stage_slew", "stage transitions")):
            d = r["paths"][r["paths"].kind == kind]
            lines += [f"## {name}: {label}", "", stage_split(d), ""]
    old = Path(path).read_text() if Path(path).exists() else ""
    Path(path).write_text("\n".join(lines) + "\n")
    if LIB_BEGIN in old:            # `make libraries`' block stays
        put_libraries_block(path, old[old.index(LIB_BEGIN):old.index(LIB_END) + len(LIB_END)] + "\n")
