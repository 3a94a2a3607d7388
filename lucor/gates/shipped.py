"""Lucor's INV x1, NAND2 and DFF against the kit's shipped tables of
sky130_fd_sc_hd__inv_1, __nand2_1 and __dfxtp_1, at any corner the kit
ships a Liberty of (tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 among them).

The timing medians are a cell-level gate (lucor/gates/verdict.py
KIT_TABLES, `shipped_items`): a cell whose median |timing error| over its
compared tables is over SHIPPED_MEDIAN_TOL is left out of that corner's
library.  Pin capacitance, leakage and the flip-flop's constraints are
reported beside, not judged.

The shipped tables are read in place from the kit's Liberty of the same
corner (liberty-parser on the header plus the three cell groups; nothing is
copied into our files).  Our cells are simulated at the shipped tables' own
index points -- not interpolated from our tables -- and so is the kit's own
transistor netlist of the same cell (read in place from
libs.ref/sky130_fd_sc_hd/spice, no layout parasitics), which splits each
difference into "netlist" (device flavour, sizing, topology: ours vs the
kit's netlist) and "layout and method" (the kit's netlist vs its shipped
table).  Setup and hold are compared twice: with the thesis's definition
(ours) and with the push-out definition the shipped tables use (C->Q
degraded by the shipped `violation_delay_degrade_pct`).
"""
from __future__ import annotations

import concurrent.futures as cf
import functools
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from ..cells.table import CELLS, Cell
from ..liberty.model import group_spans
from ..characterise.combinational import reduce_arc, run_arc_decks
from ..characterise.common import SimEnv, combinational_arcs
from ..characterise.leakage import reduce_states, states_deck
from ..characterise import sequential as seq
from ..liberty.cells import CONSTRAINT_MAP
from .verdict import KIT_TABLES, GateItem
from ..sim.runner import run_decks

PAIRS = {"lucor_inv_1": "sky130_fd_sc_hd__inv_1", "lucor_nand2_1": "sky130_fd_sc_hd__nand2_1",
         "lucor_dfxtp_1": "sky130_fd_sc_hd__dfxtp_1"}
SHIPPED_MEDIAN_TOL = 0.25      # median |timing error| per cell, our plain netlists (no layout)
SHIPPED_BOUND = "25 % (median over the compared tables)"
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def window_corner(corner):
    """The corner the comparison's decks run with: the settle window after
    each ramp is 4 x the header's max_transition (combinational.settle_time),
    and the shipped ss tables drive outputs up to their grid's 5 ns, past
    the ss header's 1.5 ns.  Measured at ss_100C_1v60, 0.01 ns / 0.41 pF:
    the kit's inv_1 netlist (no layout) sat at 1.086 V of 1.6 V at the
    window's end and its 20-80 % measurement failed (ngspice: out of
    interval); so did the kit's inv_1 extracted (1.09 V, correlate/
    extracted.py).  So the window is set by the larger of max_transition
    and the grid's last point (the header's driver-waveform index): tt and
    ff are unchanged (1.5 ns both: the same decks), ss 5 ns."""
    return replace(corner, max_transition=max(corner.max_transition, max(corner.transition_grid)))


def _windowed(env: SimEnv) -> SimEnv:
    return replace(env, corner=window_corner(env.corner))


@functools.lru_cache(maxsize=None)
def _kit_netlist_text() -> str:
    return kit_netlist_path().read_text()


def kit_netlist_path() -> Path:
    from ..kit import KitError, pdk_root
    path = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise KitError(f"kit cell netlists not found: {path}")
    return path


def _group_text(text: str, header: str) -> str:
    spans = list(group_spans(text, header))
    if not spans:
        raise KeyError(header)
    return text[spans[0][0]:spans[0][1]]


def shipped_cells(corner, names=None) -> dict:
    """kit cell name -> liberty-parser group, from the kit's own file (the
    cells of PAIRS unless `names` are given)."""
    from liberty.parser import parse_liberty
    text = Path(corner.header_path).read_text()
    head = text[: re.search(r"^\s*cell\s*\(", text, re.M).start()]
    body = "\n".join(_group_text(text, rf'cell \("{re.escape(k)}"\)') for k in (names or PAIRS.values()))
    lib = parse_liberty(head + body + "\n}\n")
    return {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}


def _name(g) -> str:
    return str(g.args[0]).strip('"')


def _lits(when: str) -> frozenset:
    return frozenset(w.strip() for w in when.strip('"').replace(" ", "").split("&"))


@dataclass(frozen=True)
class KitSetup(SimEnv):
    """Renders the kit's own netlist of the paired cell behind our cell's
    name and port order (the kit file is included in place)."""

    def subckt(self, cell: Cell) -> str:
        kit = PAIRS[cell.name]
        text = _kit_netlist_text()
        m = re.search(rf"^\.subckt {re.escape(kit)} (.*)$", text, re.M)
        ports = m.group(1).split()
        conn = {"VNB": "VGND", "VPB": "VPWR"}
        return (f'.include "{kit_netlist_path()}"\n.subckt {cell.name} {" ".join(cell.ports)}\n'
                f'XKIT {" ".join(conn.get(p, p) for p in ports)} {kit}\n.ends {cell.name}\n')


def _tables(timing, names=TIMING_TABLES):
    out = {}
    for k in names:
        gs = timing.get_groups(k)
        if gs:
            g = gs[0]
            out[k] = (g.get_array("index_1")[0], g.get_array("index_2")[0], g.get_array("values"))
    return out


def compare_timing(env: SimEnv, kit_setup: SimEnv, shipped: dict, executor=None, cache=None,
                   pairs: dict = PAIRS) -> pd.DataFrame:
    """Every shipped timing value of `pairs` (ours -> the kit's cell), ours
    and the kit's netlist (combinational cells) simulated at the shipped
    index points: one row per (cell, source, related pin, table, point)."""
    env, kit_setup = _windowed(env), _windowed(kit_setup)
    rows = []
    plan = []          # (cell, arc-or-new, table kind, idx1, idx2, shipped values)
    for ours, kit in pairs.items():
        cell = CELLS[ours]
        g = shipped[kit]
        out_pin = [p for p in g.get_groups("pin") if _name(p) == cell.outputs[0]][0]
        for t in out_pin.get_groups("timing"):
            rel = str(t["related_pin"]).strip('"')
            tabs = _tables(t)
            if cell.is_sequential:
                plan.append((ours, None, rel, tabs))
            else:
                arc = [a for a in combinational_arcs(cell) if a.pin == rel][0]
                plan.append((ours, arc, rel, tabs))
    meta = []            # (ours, src, rel, kind, arc-or-new, pts)
    for ours, arc, rel, tabs in plan:
        i1, i2, _ = tabs["cell_rise"]
        pts = [(float(s), float(c)) for s in i1 for c in i2]
        # the kit's DFF netlist is left out: its stored state lives on layout-named
        # internal nodes our CLK->Q decks cannot set with .ic
        for src in (("ours",) if arc is None else ("ours", "kit netlist")):
            if arc is None:
                meta += [(ours, src, rel, "clkq", new, pts) for new in (1, 0)]
            else:
                meta.append((ours, src, rel, "arc", arc, pts))
    setups = {"ours": env, "kit netlist": kit_setup}
    results = {}         # index into meta -> (values, deck name)
    groups = []          # (function, its arguments, meta indices); all on the pool at once
    for src, st in setups.items():       # the time-step rule of characterisation, both netlists
        arcs = [i for i, m in enumerate(meta) if m[1] == src and m[3] == "arc"]
        if arcs:
            jobs = [(meta[i][4], meta[i][5], f"shipped points ({src})") for i in arcs]
            groups.append((run_arc_decks, (st, jobs, executor, cache), arcs))
        for i in (i for i, m in enumerate(meta) if m[1] == src and m[3] == "clkq"):
            groups.append((seq.run_clkq_decks, (st, [(meta[i][4], meta[i][5], f"shipped points ({src})")],
                                                executor, cache, CELLS[meta[i][0]]), [i]))
    with cf.ThreadPoolExecutor(max(1, len(groups))) as th:
        futs = [(th.submit(fn, *args), fn, idx) for fn, args, idx in groups]
        for fut, fn, idx in futs:
            if fn is run_arc_decks:
                for i, res in zip(idx, fut.result()):
                    results[i] = (res, meta[i][0])
            else:
                (res,), (name,) = fut.result()
                results[idx[0]] = (res, name)
    vals = {}
    for i, (ours, src, rel, kind, what, pts) in enumerate(meta):
        st, (res, name) = setups[src], results[i]
        if kind == "arc":
            ar = reduce_arc(st, what, pts, res)
            got = {k: np.asarray(getattr(ar, k)) for k in TIMING_TABLES}
        else:
            delay, slew, _, _ = seq.reduce_clkq(st, what, pts, res, name)
            got = {("cell_rise" if what else "cell_fall"): delay,
                   ("rise_transition" if what else "fall_transition"): slew}
        for k, v in got.items():
            vals[(ours, src, rel, k)] = v
    for (ours, src, rel, k), v in vals.items():
        tabs = [p[3] for p in plan if p[0] == ours and p[2] == rel][0]
        sh = np.asarray(tabs[k][2]).ravel()
        for val, ref in zip(v, sh):
            rows.append(dict(cell=ours, source=src, related=rel, table=k, ours=float(val), shipped=float(ref)))
    df = pd.DataFrame(rows)
    df["err"] = (df.ours - df.shipped) / df.shipped
    df["corner"] = env.corner.name
    return df


def compare_static(env: SimEnv, kit_setup: SimEnv, data: dict, shipped: dict, executor=None,
                   cache=None, pairs: dict = PAIRS) -> pd.DataFrame:
    """Pin capacitance and leakage per state, ours (characterised) vs
    shipped; leakage of the kit's own netlist (combinational cells) beside."""
    rows = []
    comb = [o for o in pairs if not CELLS[o].is_sequential]
    # ours at ngspice's default gmin too: what the gmin current alone adds
    old = replace(env, numerics=replace(env.numerics, gmin=DEFAULT_GMIN))
    res = run_decks([states_deck(kit_setup, CELLS[o], tag="(kit netlist)") for o in comb]
                    + [states_deck(old, CELLS[o], tag="(gmin 1e-12)") for o in comb], executor, cache)
    kit_leak = {o: reduce_states(kit_setup, CELLS[o], r) for o, r in zip(comb, res)}
    old_leak = {o: reduce_states(old, CELLS[o], r) for o, r in zip(comb, res[len(comb):])}
    for ours, kit in pairs.items():
        d, g = data[ours], shipped[kit]
        for p in g.get_groups("pin"):
            name = _name(p)
            if name in d.pin_cap:
                rows.append(dict(cell=ours, source="ours", table="capacitance", item=name, ours=d.pin_cap[name][0],
                                 shipped=float(p["capacitance"])))
        ship_leak = {_lits(str(lg["when"])): float(lg["value"]) for lg in g.get_groups("leakage_power")}
        for s in d.leakage:
            key = _lits(s.when)
            if key in ship_leak:
                rows.append(dict(cell=ours, source="ours", table="leakage_power", item=s.when, ours=s.power,
                                 shipped=ship_leak[key]))
        for s in kit_leak.get(ours, []):
            rows.append(dict(cell=ours, source="kit netlist", table="leakage_power", item=s.when, ours=s.power,
                             shipped=ship_leak[_lits(s.when)]))
        for s in old_leak.get(ours, []):
            rows.append(dict(cell=ours, source="ours, gmin 1e-12", table="leakage_power", item=s.when,
                             ours=s.power, shipped=ship_leak[_lits(s.when)]))
    df = pd.DataFrame(rows)
    df["err"] = (df.ours - df.shipped) / df.shipped
    return df


def constraint_jobs(g, data_pin: str = "D") -> list:
    """(timing_type, table, setup|hold, captured value, clock slew, data
    slew, shipped value, degrade) at every shipped constraint index point
    of flip-flop group `g`."""
    d_pin = [p for p in g.get_groups("pin") if _name(p) == data_pin][0]
    jobs = []
    for t in d_pin.get_groups("timing"):
        ttype = str(t["timing_type"]).strip('"')
        degrade = float(t["violation_delay_degrade_pct"]) / 100
        for kind in ("rise_constraint", "fall_constraint"):
            tg = t.get_groups(kind)[0]
            i1, i2, v = tg.get_array("index_1")[0], tg.get_array("index_2")[0], tg.get_array("values")
            what, new = CONSTRAINT_MAP[(ttype.split("_")[0], kind)]     # which captured value the table holds
            for a, clk in enumerate(i1):
                for b, dat in enumerate(i2):
                    jobs.append((ttype, kind, what, new, float(clk), float(dat), float(v[a][b]), degrade))
    return jobs


def compare_constraints(env: SimEnv, data: dict, shipped: dict, executor=None, cache=None) -> pd.DataFrame:
    """The DFF's setup/hold at the shipped index points: thesis definition
    and push-out definition (the shipped degrade), vs the shipped values."""
    ours = "lucor_dfxtp_1"
    jobs = constraint_jobs(shipped[PAIRS[ours]])
    load = data[ours].flipflop.constraint_load
    cell = CELLS[ours]

    def one(j):
        ttype, kind, what, new, clk, dat, ref, degrade = j
        sh = seq.setup_hold(env, new, clk, dat, load, executor, cache, cell)
        thesis = sh.t_setup if what == "setup" else sh.t_hold
        po, n = seq.pushout(env, what, new, clk, dat, load, degrade, executor, cache, cell)
        return dict(timing_type=ttype, table=kind, clk=clk, data=dat, shipped=ref, thesis=thesis, pushout=po,
                    degrade=degrade, sims=sh.setup_sims + sh.hold_sims + n)

    with cf.ThreadPoolExecutor(max_workers=len(jobs)) as th:
        rows = list(th.map(one, jobs))
    df = pd.DataFrame(rows)
    t_ps = env.t / 1e-12
    for c in ("shipped", "thesis", "pushout"):
        df[f"{c}_ps"] = df[c] * t_ps
    df["pushout_minus_shipped_ps"] = df.pushout_ps - df.shipped_ps
    df["thesis_minus_shipped_ps"] = df.thesis_ps - df.shipped_ps
    return df


def kit_env(env: SimEnv) -> KitSetup:
    """The kit's netlists of the paired cells, in env's corner and settings."""
    return KitSetup(env.corner, env.models, {}, env.numerics, env.edge, env.check)


def run_shipped(env: SimEnv, data: dict, executor=None, cache=None, constraints: bool = True,
                pairs: dict = PAIRS) -> tuple:
    """Ours against the shipped tables for `pairs` (ours -> the kit's cell;
    default every pair): (timing, static, constraints or None)."""
    shipped = shipped_cells(env.corner)
    kit_setup = kit_env(env)
    with cf.ThreadPoolExecutor(3) as th:     # the three comparisons' decks on the pool at once
        f_timing = th.submit(compare_timing, env, kit_setup, shipped, executor, cache, pairs)
        f_static = th.submit(compare_static, env, kit_setup, data, shipped, executor, cache, pairs)
        f_cons = th.submit(compare_constraints, env, data, shipped, executor, cache) if constraints else None
        return f_timing.result(), f_static.result(), (f_cons.result() if f_cons else None)


def medians(timing: pd.DataFrame) -> pd.Series:
    """Median |error| of every timing table value, ours vs shipped, per cell."""
    t = timing[timing.source == "ours"]
    return t.assign(a=t.err.abs()).groupby("cell").a.median()


def timing_items(timing: pd.DataFrame) -> list:
    """The kit's-tables gate's items from compare_timing's frame: one per
    cell, its median |error| over every compared timing value (the four
    tables of every shipped timing group, at the shipped index points)
    against SHIPPED_MEDIAN_TOL.  The bound is the cell's median, so the
    grain is the cell; each table's median and the kit's own netlist's
    median (combinational cells: the same tables without our netlist's
    differences) stand in the measured figure."""
    corner = str(timing.corner.iloc[0])
    return [median_item(cell, g, timing[(timing.cell == cell) & (timing.source == "kit netlist")], "the kit's netlist",
                        corner, f"{cell} vs {PAIRS[cell]}: median |timing error|", SHIPPED_MEDIAN_TOL, SHIPPED_BOUND)
            for cell, g in timing[timing.source == "ours"].groupby("cell", sort=True)]


def median_item(cell: str, ours: pd.DataFrame, beside: pd.DataFrame, beside_name: str, corner: str, item: str,
                tol: float, bound: str) -> GateItem:
    """One cell's kit's-tables item: the median |err| of its compared
    timing values `ours` (columns err, table) against `tol`; each table's
    median, and `beside`'s median (the same tables of another netlist,
    named `beside_name`), stand in the figure."""
    a = ours.err.abs()
    med = float(a.median())
    if not np.isfinite(med):
        raise ValueError(f"{cell} at {corner}: median |timing error| is not a number")
    per = a.groupby(ours.table).median()
    measured = (f"median |error| {100 * med:.1f} % over {len(ours)} timing values at {corner} ("
                + ", ".join(f"{k} {100 * per[k]:.1f} %" for k in TIMING_TABLES if k in per) + ")"
                + (f"; {beside_name} {100 * beside.err.abs().median():.1f} %" if len(beside) else ""))
    return GateItem(KIT_TABLES, cell, item, bool(med <= tol), measured, med, bound)


def shipped_items(env: SimEnv, data: dict, executor, cache=None) -> list:
    """The kit's-tables gate (GateItem, gate KIT_TABLES) at env's corner: one
    item per cell of `data` that has a shipped pair (PAIRS), judged on its
    median |timing error| against the kit's table of the same corner
    (<= SHIPPED_MEDIAN_TOL).  Runs the decks compare_timing runs for those
    cells -- ours and the kit's netlist at the shipped index points, the
    same decks run_shipped runs -- so the cache serves a later comparison.
    Cells without a pair get no item."""
    pairs = {n: PAIRS[n] for n in data if n in PAIRS}
    if not pairs:
        return []
    shipped = shipped_cells(env.corner, list(pairs.values()))
    return timing_items(compare_timing(env, kit_env(env), shipped, executor, cache, pairs))


def _kit_devices(kit: str) -> list:
    text = _kit_netlist_text()
    m = re.search(rf"^\.subckt {re.escape(kit)} .*?^\.ends", text, re.M | re.S)
    return re.findall(r"^X\S+ .*? (sky130_fd_pr__\w+) w=(\S+) l=(\S+)", m.group(0), re.M)


# ngspice's own default gmin (S): the setting earlier Lucor libraries used
DEFAULT_GMIN = 1e-12


def _leak_row(static, cell, source, item):
    """The leakage row of one (cell, source, state) of compare_static()."""
    return static[(static.cell == cell) & (static.source == source) & (static.item == item)
                  & (static.table == "leakage_power")].iloc[0]


def _v(static, cell, source, item) -> float:
    return float(_leak_row(static, cell, source, item).ours)


def _r(static, cell, source, item) -> float:
    """Leakage ratio to the shipped value."""
    row = _leak_row(static, cell, source, item)
    return float(row.ours / row.shipped)


def write_report(timing, static, cons, path: Path):
    from ..correlate.plots import error_histograms
    from ..correlate.report import md_table
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    png = path.with_suffix(".png")
    ours = timing[timing.source == "ours"]
    error_histograms({c: ours[ours.cell == c].err for c in PAIRS}, png,
                     "Lucor vs shipped sky130_fd_sc_hd tables (timing values at the shipped index points)",
                     SHIPPED_MEDIAN_TOL)
    tab = (timing.assign(a=timing.err.abs()).groupby(["cell", "source", "table"])
           .agg(values=("err", "size"), median_signed=("err", "median"), median_abs=("a", "median"),
                worst=("a", "max")).reset_index())
    for c in ("median_signed", "median_abs", "worst"):
        tab[c] = tab[c].map(lambda v: f"{100 * v:+.1f}%" if c == "median_signed" else f"{100 * v:.1f}%")
    st = static.copy()
    st["ratio"] = st.ours / st.shipped
    st["err"] = st.err.map(lambda v: f"{100 * v:+.1f}%")
    devices = {k: sorted({(d, w, l) for d, w, l in _kit_devices(k)}) for k in PAIRS.values()}
    dev_lines = [f"- `{k}`: " + ", ".join(f"{d.replace('sky130_fd_pr__', '')} w={w} l={l}" for d, w, l in v)
                 for k, v in devices.items()]
    cs = cons[["timing_type", "table", "clk", "data", "shipped_ps", "thesis_ps", "pushout_ps"]].copy()
    for c in ("shipped_ps", "thesis_ps", "pushout_ps"):
        cs[c] = cs[c].map(lambda v: f"{v:.1f}")
    d_po = (cons.pushout_ps - cons.shipped_ps).abs()
    d_th = (cons.thesis_ps - cons.shipped_ps).abs()
    corner = str(timing.corner.iloc[0])
    verdict = "; ".join(f"{i.cell} {'met' if i.ok else 'NOT met: left out of the library'} ({i.measured})"
                        for i in timing_items(timing))
    lines = [
        f"# Lucor cells vs the kit's shipped tables at {corner}", "",
        f"Shipped tables read in place from the kit's `sky130_fd_sc_hd__{corner}.lib` (header plus the three "
        "cell groups, liberty-parser); nothing shipped is copied into our files. Our INV x1, NAND2 and DFF are "
        "simulated at the shipped tables' own index points (not interpolated from our tables), and so are the "
        "kit's own transistor netlists of inv_1 and nand2_1 (read in place from `libs.ref/sky130_fd_sc_hd/spice`; "
        "no layout parasitics). ours - kit netlist = netlist difference; kit netlist - shipped = layout "
        "parasitics and characterisation method.", "",
        f"Gate (lucor/gates/verdict.py, the kit's tables): median |error| of every timing value (delay and "
        f"transition), ours vs shipped, per cell <= {100 * SHIPPED_MEDIAN_TOL:.0f}% (plain netlists); a cell over "
        f"it is left out of the corner's library. {verdict}.", "",
        f"![histograms]({png.name})", "", md_table(tab), "",
        "## Why they differ (measured)", "",
        "**Device flavour and sizing.** The kit's netlists (read from the kit):", "", *dev_lines, "",
        "Our INV x1 and NAND2 have the same widths and lengths but use the standard-Vt `pfet_01v8`; the kit's pull-ups "
        "are `pfet_01v8_hvt`. Measured on the inverter's leakage: with A high (the PMOS off) ours is "
        f"{_r(static, 'lucor_inv_1', 'ours', 'A'):.3g}x the shipped value and the kit netlist "
        f"{_r(static, 'lucor_inv_1', 'kit netlist', 'A'):.3g}x -- the hvt device accounts for a factor "
        f"{_r(static, 'lucor_inv_1', 'ours', 'A') / _r(static, 'lucor_inv_1', 'kit netlist', 'A'):.0f}. "
        "With A low (the NMOS off) ours and the kit netlist agree "
        f"({_r(static, 'lucor_inv_1', 'ours', '!A'):.3g}x and {_r(static, 'lucor_inv_1', 'kit netlist', '!A'):.3g}x "
        "the shipped value): same device, same size. At ngspice's default gmin (1e-12 S, which earlier Lucor "
        f"libraries used) the same state read {_r(static, 'lucor_inv_1', 'ours, gmin 1e-12', '!A'):.3g}x the "
        "shipped value: the gmin conductance across the reverse-biased drain junction (~1.8 pA at 1.8 V) was "
        f"{_v(static, 'lucor_inv_1', 'ours, gmin 1e-12', '!A') / _v(static, 'lucor_inv_1', 'ours', '!A'):.0f}x "
        "the transistor's own leakage, and that -- not the junction's area -- was most of the gap once put down "
        "to layout (NAND2 `!A&!B`: "
        f"{_v(static, 'lucor_nand2_1', 'ours, gmin 1e-12', '!A&!B') / _v(static, 'lucor_nand2_1', 'ours', '!A&!B'):.0f}x). "
        "Without it the unextracted netlists land near the shipped values where an NMOS is off: INV x1 `!A` "
        f"{_r(static, 'lucor_inv_1', 'ours', '!A'):.3g}x, NAND2 `!A&!B`, `!A&B`, `A&!B` "
        + ", ".join(f"{_r(static, 'lucor_nand2_1', 'ours', w):.3g}x" for w in ("!A&!B", "!A&B", "A&!B"))
        + " (ours and the kit's netlist alike); the rest is the laid-out cell and its characterisation, which "
        "this report cannot split further. In timing the "
        "standard-Vt pull-up makes our rising outputs faster than the kit's (median signed cell_rise: see the "
        "table, ours vs kit netlist).", "",
        "**Layout parasitics and method.** The kit netlist without parasitics vs the shipped table (rows "
        "`kit netlist` above) is what extraction and the shipped characterisation add; our plain netlists have "
        "neither.", "",
        "**The flip-flop is another circuit.** The kit's dfxtp_1 buffers D and CLK through inverters, uses "
        "`special_nfet_01v8` in its transmission gates and hvt pull-ups; ours is a plain TG master-slave with "
        "clocked keepers and a local clock pair. Its CLK->Q is compared as a value; its constraints below.", "",
        "## Static values", "", md_table(st[["cell", "source", "table", "item", "ours", "shipped", "ratio", "err"]]), "",
        "## Setup and hold: both definitions on our flip-flop", "",
        "The shipped constraints use a push-out definition (C->Q degraded by the shipped "
        f"`violation_delay_degrade_pct` = {100 * cons.degrade.iloc[0]:.0f}%); ours the thesis's (setup at the "
        "minimum of D->Q, hold where C->Q reaches t_d,CQ). Both are computed here on our flip-flop at the shipped "
        f"index points, so the like-for-like comparison is push-out vs shipped: median |push-out - shipped| "
        f"{d_po.median():.1f} ps (thesis - shipped {d_th.median():.1f} ps). The remaining gap is the circuit: "
        "the kit's D input is an inverter whose switching point is not at 50% of VDD, so slow data shifts its "
        "constraints far more than our transmission-gate input's.", "",
        md_table(cs), "",
    ]
    path.write_text("\n".join(lines) + "\n")
