"""The flip-flop report: setup, hold, t_c,CQ, t_d,CQ, t_d,DQ and t_race per
data edge and clock/data transition, the near-zero bounds, and the thesis's
figure (T_C-Q and T_D-Q against T_D-C) redrawn from our own runs.

Near-zero bound (written beside a value, never rounded into it): a setup
or hold value is "within the search's resolution of zero" when |value| is
not larger than its resolution,

* setup: SETUP_XATOL_PS (the golden-section bracket) plus the flatness of
  T_D-Q at the minimum -- the half-width over which a least-squares parabola
  through the search's points within SETUP_FIT_PS of the minimum rises by
  DQ_NOISE_PS (if that parabola has no upward curvature, half the width of
  those points in T_D-C);
* hold: HOLD_XTOL_PS (brentq) plus DQ_NOISE_PS divided by the slope of
  C->Q against the offset at the root (from the two nearest evaluations).

DQ_NOISE_PS is the measured repeatability of one delay: C->Q with data
leaving 0.3..3 ns after the edge (clock and data 0.122 ns, rising data),
where no physical effect remains, spreads 0.02 ps (time-step placement).
With the setup/hold decks' trtol 0.05 and 500 ps cap the same
19 offsets (0.3..3 ns, 14.94 fF) spread 0.005 ps, so 0.02 ps stays a bound.
"""
from __future__ import annotations

import concurrent.futures as cf
from pathlib import Path

import numpy as np
import pandas as pd

from ..characterise.sequential import HOLD_XTOL_PS, SETUP_XATOL_PS, _Evaluator
from .report import md_table

DQ_NOISE_PS = 0.02
SWEEP_POINTS = 41
SETUP_FIT_PS = 0.5        # T_D-Q window above the minimum used for the curvature


def setup_resolution_ps(r, t_ps: float) -> float:
    """Least-squares parabola through the search's captured points within
    SETUP_FIT_PS of the minimum T_D-Q (at least the three lowest)."""
    pts = sorted((e[2] * t_ps, e[0] * t_ps) for e in r.trace["setup"] if e[3])
    near = [p for p in pts if p[0] <= pts[0][0] + SETUP_FIT_PS]
    near = near if len(near) >= 3 else pts[:3]
    a = np.polyfit([p[1] for p in near], [p[0] for p in near], 2)[0]
    # no upward curvature inside the window (T_D-Q flat within the time-step
    # scatter): the flatness is then half the window's width in T_D-C
    xs = [p[1] for p in near]
    flat = np.sqrt(DQ_NOISE_PS / a) if a > 0 else (max(xs) - min(xs)) / 2
    return SETUP_XATOL_PS + flat


def hold_resolution_ps(r, t_ps: float) -> float:
    pts = sorted(((e[0] * t_ps, e[1] * t_ps) for e in r.trace["hold"]),
                 key=lambda p: abs(p[0] + r.t_hold * t_ps))[:3]
    pts = sorted(pts)
    slope = max(abs((pts[-1][1] - pts[0][1]) / (pts[-1][0] - pts[0][0])), 1e-9)
    return HOLD_XTOL_PS + DQ_NOISE_PS / slope


def summary(env, d) -> pd.DataFrame:
    t_ps = env.t / 1e-12
    rows = []
    for (new, clk, dat), r in sorted(d.flipflop.setup_hold.items(), key=lambda kv: (-kv[0][0], kv[0][1], kv[0][2])):
        su_res, ho_res = setup_resolution_ps(r, t_ps), hold_resolution_ps(r, t_ps)
        rows.append(dict(data=r.data, clk_slew=clk, data_slew=dat,
                         t_setup=r.t_setup * t_ps, setup_res=su_res,
                         t_hold=r.t_hold * t_ps, hold_res=ho_res,
                         t_cCQ=r.t_c_cq * t_ps, t_dCQ=r.t_d_cq * t_ps, t_dDQ=r.t_d_dq * t_ps,
                         t_race=r.t_race * t_ps, hold_floor=r.hold_target > r.t_d_cq * (1 + 1e-9),
                         sims=r.setup_sims + r.hold_sims))
    return pd.DataFrame(rows)


def sweep(env, d, new: int, clk: float, dat: float, executor) -> tuple:
    """T_C-Q and T_D-Q over T_D-C (setup decks: data arrives at x and
    stays; hold decks: data leaves at x < 0), for the figure."""
    r = d.flipflop.setup_hold[(new, clk, dat)]
    load = d.flipflop.constraint_load
    su = _Evaluator(env, "setup", new, clk, dat, load, executor, None, d.cell)
    ho = _Evaluator(env, "hold", new, clk, dat, load, executor, None, d.cell)
    lo = min(r.t_setup - 2 * r.t_c_cq / 4, -r.t_hold - 0.05)
    xs = np.linspace(lo, r.t_setup + r.t_c_cq, SWEEP_POINTS)
    xh = np.linspace(-r.t_hold - 0.08, min(0.0, -r.t_hold + 0.08), SWEEP_POINTS // 2)
    with cf.ThreadPoolExecutor(16) as th:
        es = list(th.map(su, xs))
        eh = list(th.map(ho, xh))
    return r, es, eh


def figure(env, r, es, eh, path: Path, cell_name: str = "lucor_dfxtp_1"):
    from .plots import plt
    t_ps = env.t / 1e-12
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    cap = [e for e in es if e.captured]
    ax.plot([e.x * t_ps for e in cap], [e.cq * t_ps for e in cap], "-", color="#3b6ea5", label="T_C-Q (data arrives)")
    ax.plot([e.x * t_ps for e in cap], [e.dq * t_ps for e in cap], "-", color="#c0392b", label="T_D-Q (data arrives)")
    hc = [e for e in eh if e.captured]
    ax.plot([e.x * t_ps for e in hc], [e.cq * t_ps for e in hc], "--", color="#27ae60",
            label="T_C-Q (data leaves, hold decks)")
    ax.axvline(r.t_setup * t_ps, color="#c0392b", lw=0.8, ls=":")
    ax.plot([r.t_setup * t_ps], [r.t_d_dq * t_ps], "o", color="#c0392b",
            label=f"setup {r.t_setup * t_ps:.1f} ps (min T_D-Q)")
    ax.axvline(-r.t_hold * t_ps, color="#27ae60", lw=0.8, ls=":")
    ax.plot([-r.t_hold * t_ps], [r.hold_target * t_ps], "s", color="#27ae60",
            label=f"hold {r.t_hold * t_ps:.1f} ps (T_C-Q = t_d,CQ)")
    ax.axhline(r.t_c_cq * t_ps, color="grey", lw=0.6, ls="--")
    lo = min(r.t_c_cq * t_ps * 0.9, min(e.cq for e in cap) * t_ps)
    ax.set_ylim(lo, max(r.t_d_dq, r.t_d_cq) * t_ps * 1.6)
    ax.set_xlabel("T_D-C: data-to-clock offset, ps (positive: data before the edge)", fontsize=8)
    ax.set_ylabel("delay, ps", fontsize=8)
    ax.set_title(f"{cell_name}, {r.data} data, clock {r.clk_slew} ns, data {r.data_slew} ns, "
                 f"load {r.load} pF", fontsize=9)
    ax.legend(fontsize=7)
    ax.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def _bound(value: float, res: float) -> str:
    return f"\\|t\\| <= {res:.1f} ps (resolution {res:.1f} ps)" if abs(value) <= res else ""


def write_report(env, d, path: Path, executor, stats=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    df = summary(env, d)
    g = env.corner.transition_grid
    mid = d.flipflop.constraint_slews[len(d.flipflop.constraint_slews) // 2]
    r, es, eh = sweep(env, d, 1, mid, mid, executor)
    png = path.with_suffix(".png")
    figure(env, r, es, eh, png, d.cell.name)
    show = df.copy()
    show["setup_bound"] = [_bound(v, res) for v, res in zip(df.t_setup, df.setup_res)]
    show["hold_bound"] = [_bound(v, res) for v, res in zip(df.t_hold, df.hold_res)]
    show["hold_floor"] = show.hold_floor.map(lambda b: "yes" if b else "")
    for c in ("t_setup", "t_hold", "t_cCQ", "t_dCQ", "t_dDQ", "t_race", "setup_res", "hold_res"):
        show[c] = show[c].map(lambda v: f"{v:.2f}")
    near = show[(show.setup_bound != "") | (show.hold_bound != "")]
    slews = d.flipflop.constraint_slews
    lines = [
        f"# Flip-flop timing: {d.cell.name}", "",
        "Definitions (thesis sec. 3.3.1, eq. 3.1-3.3): T_D-C = t(CLK 50%) - t(D 50%), positive when data comes "
        "before the edge; T_D-Q = T_D-C + T_C-Q. **Setup** = the T_D-C that minimises T_D-Q "
        f"(golden-section search, bracket {SETUP_XATOL_PS:g} ps); t_d,CQ = C->Q there, t_d,DQ = T_D-Q there. "
        "**Hold** = minus the offset (data leaving after the edge) at which C->Q reaches t_d,CQ "
        f"(brentq, {HOLD_XTOL_PS:g} ps). t_c,CQ = C->Q with data settled long before the edge. "
        "**t_race = t_c,CQ - t_hold** (eq. 3.3). All times in ps; every value is one ngspice run's `.meas`.", "",
        f"Clock/data transitions {', '.join(f'{s:g}' for s in slews)} ns: the header's constraint template "
        f"({env.corner.template_for(('related_pin_transition', 'constrained_pin_transition'), None).name}) "
        f"has 3 points; they are taken from its transition grid ({g[0]:g}..{g[-1]:g} ns) at both ends and the "
        "geometric centre, so the tables cover the delay tables' range and STA never extrapolates. "
        f"Q load {d.flipflop.constraint_load:g} pF (the centre of the cell's load grid).", "",
        "`hold_floor` = yes: t_d,CQ did not exceed t_c,CQ by 1 ps (CQ_RISE_MIN_PS; at a 1.5 ns clock, C->Q with "
        "data arriving inside the clock ramp is up to 1.3 ps *faster* than t_c,CQ), so the hold root is taken "
        "at C->Q = t_c,CQ + 1 ps, the first measurable slow-down.", "",
        f"![T_C-Q and T_D-Q against T_D-C]({png.name})", "",
        f"Figure: rising data, clock and data {mid:g} ns; {len(es)} setup decks and {len(eh)} hold decks.", "",
        md_table(show[["data", "clk_slew", "data_slew", "t_setup", "setup_res", "t_hold", "hold_res", "t_cCQ", "t_dCQ", "t_dDQ",
                       "t_race", "hold_floor", "sims"]]), "",
        "## Near-zero values", "",
        "Resolution = search tolerance + flatness (setup: half-width where T_D-Q stays within "
        f"{DQ_NOISE_PS} ps of its minimum; hold: {DQ_NOISE_PS} ps / slope of C->Q at the root; {DQ_NOISE_PS} ps is "
        "the measured repeatability of one delay). A value inside its resolution is written to Liberty as "
        "measured and bounded here:", "",
        md_table(near[["data", "clk_slew", "data_slew", "t_setup", "setup_res", "setup_bound", "t_hold",
                       "hold_res", "hold_bound"]]) if len(near) else "(none)", "",
        "## Search cost", "",
        f"Simulations per table point (setup + hold searches, one deck each): median {df.sims.median():.0f}, "
        f"max {df.sims.max()}, total {df.sims.sum()} for {len(df)} points.", "",
    ] + pulse_section(env, d) + pulse_load_section(env, d, executor) + release_section(env, d) \
      + release_load_section(env, d, executor)
    path.write_text("\n".join(lines) + "\n")
    return df


def release_load_study(env, d, executor) -> pd.DataFrame:
    """The recovery at every load of Q's grid for each written point: the
    searches behind the written value, and a recovery-only search
    (warm-started at the nearest load's, as release_over_loads) at each grid
    load the rule did not visit -- the evidence that the rule's walk finds
    the largest.  Rows (clock, clear, load, recovery ps, searched by the rule)."""
    from ..characterise.sequential import recovery_near
    t_ps = env.t / 1e-12

    def one(item):
        (c, s), r = item
        runs = {x.load: x for x in r.searched}
        rule = set(runs)
        for load in d.loads:
            recovery_near(env, c, s, load, runs, executor, None, d.cell)
        return [dict(clk_slew=c, reset_slew=s, load=x, recovery=runs[x].recovery * t_ps, rule=x in rule)
                for x in sorted(runs)]

    items = sorted(d.flipflop.releases.items())
    with cf.ThreadPoolExecutor(max(1, len(items))) as th:
        return pd.DataFrame([row for rows in th.map(one, items) for row in rows])


def over_load_table(df: pd.DataFrame, loads, index: list, value: str, written) -> pd.DataFrame:
    """The value at every grid load (columns), per `index` row, with the
    written value (written(row key), ps) and the grid load of the largest."""
    grid = df[df.load.isin(loads)].dropna(subset=[value])
    tab = grid.pivot_table(index=index, columns="load", values=value).round(2)
    tab.columns = [f"{c * 1e3:.4g} fF" for c in tab.columns]
    tab["written"] = [round(written(k), 2) for k in tab.index]
    top = grid.sort_values(value).groupby(index).load.last()
    tab["grid max at"] = [f"{top[k] * 1e3:.4g} fF" for k in tab.index]
    return tab.reset_index()


def release_load_section(env, d, executor) -> list:
    """Recovery against Q's load over the whole grid (release_load_study)."""
    if not d.flipflop.releases:
        return []
    tab = over_load_table(release_load_study(env, d, executor), d.loads, ["clk_slew", "reset_slew"], "recovery",
                          lambda k: d.flipflop.releases[k].recovery * env.t / 1e-12)
    return ["## Recovery over Q's load", "",
            "The recovery (ps) at every load of the output's grid: the rule's own searches where it visited "
            "the load, a recovery-only search (warm-started at the nearest load's) elsewhere; `written` = "
            "the table's value, the largest over the grid and the golden-section points between, one bracket "
            "further (sequential.guarded; the rule "
            "stops walking up the grid at the first load whose recovery is smaller than the last). With a fast "
            "clear ramp the recovery falls as the load grows (1 % of a longer C->Q allows more slow-down); "
            "with the slowest clear ramp it peaks inside the grid.", "",
            md_table(tab), ""]


def pulse_load_study(env, d, executor) -> pd.DataFrame:
    """min_pulse_width at every load of Q's grid for each searched pulse,
    transition and data value: the searches behind the written width and a
    warm-started search (sequential.pulse_near, as pulse_over_loads) at each
    grid load the rule did not visit.  Rows (pulse, slew, data, load, width
    ps, searched by the rule)."""
    from ..characterise.common import CharacterisationError
    from ..characterise.sequential import pulse_near
    t_ps = env.t / 1e-12

    def one(item):
        (p, s), r = item
        runs = {x.load: x for x in getattr(r, "searched", (r,))}
        rule, failed = set(runs), []
        for load in d.loads:
            try:
                pulse_near(env, p, 1 if r.data == "rise" else 0, s, load, runs, executor, None, d.cell)
            except CharacterisationError as e:      # shown as such (no value), the error named below the table
                failed.append(dict(pulse=p, slew=s, data=r.data, load=load, width=np.nan, rule=False, error=str(e)))
        return [dict(pulse=p, slew=s, data=r.data, load=x, width=runs[x].width * t_ps, rule=x in rule, error="")
                for x in sorted(runs)] + failed

    items = [(k, r) for k, rs in sorted(d.flipflop.pulse_widths.items()) for r in rs]
    with cf.ThreadPoolExecutor(max(1, len(items))) as th:
        return pd.DataFrame([row for rows in th.map(one, items) for row in rows])


def pulse_load_section(env, d, executor) -> list:
    """min_pulse_width against Q's load over the whole grid (pulse_load_study)."""
    written = {(r.pulse, r.slew, r.data): r.written * env.t / 1e-12 for rs in d.flipflop.pulse_widths.values()
               for r in rs}
    df = pulse_load_study(env, d, executor)
    tab = over_load_table(df, d.loads, ["pulse", "slew", "data"], "width", written.get)
    errors = [f"- {e}" for e in df.error if e]
    return ["## min_pulse_width over Q's load", "",
            "The width (ps) per searched data value at every load of the output's grid (the rule's own "
            "searches, each warm-started at the nearest searched load's width); `written` = the data value's "
            "largest over the grid and the golden-section points between (sequential.pulse_over_loads), one "
            "bracket wider (sequential.guarded; Liberty takes the larger data value's). The criterion is relative "
            "to the wide pulse's C->Q, which grows with the load, while a narrow pulse's slow-down does not "
            "scale with it.", "", md_table(tab), ""] + (
        ["Searches that ended in a named error (no value in the table):", ""] + errors + [""] if errors else [])


def pulse_checks(env, d, executor) -> list:
    """The direct-transient pulse check of a sequential cell's written
    min_pulse_width (lucor/gates/constraint.py judges them): per
    pulse, transition and searched data value (PulseOverLoads, or a
    PulseWidth: its `written`) one reference deck (lucor/reference/pulse.py)
    with a wide pulse, the written width + the search's resolution and, for
    the data value that set the written width, the written width -
    (resolution + 2 PULSE_XTOL_PS).  Returns [(PulseOverLoads or PulseWidth,
    deck, result)]."""
    from ..characterise.sequential import PULSE_XTOL_PS, cell_pulses
    from ..reference.pulse import pulse_check_deck
    from ..sim.runner import run_decks
    t_ps = env.t / 1e-12
    plan = []
    for pulse in cell_pulses(d.cell):
        for s in d.flipflop.constraint_slews:
            rs = d.flipflop.pulse_widths[(pulse, s)]
            w = max(r.written for r in rs)
            for r in rs:
                res = pulse_resolution_ps(r, t_ps) / t_ps
                below = w - res - 2 * PULSE_XTOL_PS / t_ps
                widths = [r.width_max, w + res] + ([below] if r.written == w and below > 0 else [])
                plan.append((r, pulse_check_deck(env.corner, env.models, d.cell.name, pulse,
                                                 1 if r.data == "rise" else 0, s, r.load, widths, env.check)))
    return [(r, deck, res) for (r, deck), res in zip(plan, run_decks([p[1] for p in plan], executor))]


def pulse_section(env, d) -> list:
    """min_pulse_width per pulse, transition and searched data value."""
    from ..characterise.sequential import GUARD_FAMILY_GAP_PS, PULSE_DEGRADE, PULSE_XTOL_PS
    t_ps = env.t / 1e-12
    rows = [dict(pulse=r.pulse, slew=s, data=r.data, width=f"{r.written * t_ps:.2f}",
                 passing=f"{getattr(r, 'at_width', r).width * t_ps:.2f}", load=f"{r.load:.4g}",
                 failing=f"{r.width_fail * t_ps:.2f}", resolution=f"{pulse_resolution_ps(r, t_ps):.2f}",
                 wide_CQ=f"{r.wide_cq * t_ps:.2f}",
                 written="yes" if r.written == max(x.written for x in rs) else "", sims=r.sims)
            for (p, s), rs in sorted(d.flipflop.pulse_widths.items()) for r in rs]
    return ["## Minimum pulse width", "",
            "The narrowest pulse (trip point to trip point) after which Q holds the new value with C->Q from "
            f"the pulse's capturing edge at most {100 * PULSE_DEGRADE:g} % above its value after a wide pulse "
            f"(`wide_CQ`); brentq to {PULSE_XTOL_PS:g} ps: `passing` is the passing end of its last bracket, "
            "`failing` the widest evaluated pulse below it that fails, and `width` = passing + (passing - "
            "failing), one bracket wider (sequential.guarded: the reference family's 1 % point lay "
            f"{GUARD_FAMILY_GAP_PS:g} ps past a passing end at tt, measured); `resolution` = that bracket "
            f"+ {DQ_NOISE_PS} ps / the slope of C->Q there. Liberty takes the larger of the two data values "
            "(`written`). Each passing end is the largest over Q's load grid (`load`, pF: the load it comes from; "
            "sequential.pulse_over_loads: every grid load searched, then golden section in ln(load) between the "
            "neighbours of the largest grid value where it is inside); `sims`: the decks of every search "
            "behind it. ps.", "", md_table(pd.DataFrame(rows)), ""]


def criterion_resolution_ps(x_w: float, y_w: float, x_o: float, y_o: float, t_ps: float) -> float:
    """How well a written boundary (offset or width x_w, its criterion value
    y_w, Liberty units) is known: the bracket to the nearest evaluated point
    on the other side (x_o, y_o) plus DQ_NOISE_PS over the criterion's slope
    between them (a flat C->Q curve near the 1 % point: the repeatability of
    one delay moves its root by DQ_NOISE_PS / slope)."""
    gap = abs(x_o - x_w)
    slope = abs(y_o - y_w) / max(gap, 1e-15)
    return gap * t_ps + DQ_NOISE_PS / max(slope, 1e-9)


def settled_offset(corner, clk_slew: float, con_slew: float) -> float:
    """How far (Liberty time units) from the clock edge's trip point a
    reference check deck puts its settled instance's constrained edge (a
    data arrival or departure, a clear's release; lucor/reference/pulse.py
    edges): so that the constrained edge's whole ramp ends SETTLE_S before
    the clock's ramp starts (arriving before the edge) or starts SETTLE_S
    after it ends (leaving after it), either direction of either edge.  A
    fixed 1 ns before the written recovery (or SETTLE_S before a latch's
    closing edge) is not settled where the ramps are slow, measured: at
    ss_100C_1v60, clock and clear 5 ns, the release 2.58 ns before the edge
    left C->Q 0.30 % above a release at this offset (9.83 ns); with the 5 ns
    clock and a 0.01 ns clear, released 0.37 ns before the clock's trip
    point (on its ramp), C->Q was 0.061 % below (tt, clock 1.5 ns: 0.018 %);
    the latch's data 1.5 ns before the closing edge, both 5 ns, left T_D-Q
    1.13 % (falling data) above.  From this offset to 2 ns further, C->Q
    moves <= 0.0097 % (tt, clock 1.5 / clear 0.01 ns), the latch's setup T_D-Q
    <= 0.0004 % (tt and ss)."""
    from ..reference.pulse import SETTLE_S, edge_points
    tu = corner.units.time_s

    def span(slew):         # (ramp start before the trip point, ramp end after it), s
        edges = [edge_points(corner, slew, 0.0, rising) for rising in (True, False)]
        return max(-e[0][0] for e in edges), max(e[-1][0] for e in edges)
    c0, c1 = span(clk_slew)
    d0, d1 = span(con_slew)
    return (max(d1 + c0, c1 + d0) + SETTLE_S) / tu


def release_resolution_ps(r, t_ps: float, kind: str) -> float:
    """The resolution (criterion_resolution_ps) of a ResetRelease's
    recovery (criterion C->Q) or removal (criterion Q's peak: steep, the
    bracket alone); of a ReleaseOverLoads, the search its value comes from."""
    from ..characterise.sequential import RELEASE_DEGRADE, REMOVAL_Q_MAX
    r = getattr(r, f"at_{kind}", r)
    x0 = r.recovery if kind == "recovery" else -r.removal
    target = (1 + RELEASE_DEGRADE) * r.t_c_cq
    fails = [e for e in r.trace if ((e[1] > target) if kind == "recovery" else (e[3] >= REMOVAL_Q_MAX))]
    other = min(fails, key=lambda e: abs(e[0] - x0))
    here = min(r.trace, key=lambda e: abs(e[0] - x0))
    if kind == "recovery":
        return criterion_resolution_ps(x0, here[1], other[0], other[1], t_ps)
    return abs(other[0] - x0) * t_ps


def latch_resolution_ps(r, t_ps: float, kind: str) -> float:
    """The resolution of a latch's setup (criterion T_D-Q, within 1 % of
    the transparent D->Q: criterion_resolution_ps) or hold (criterion Q's
    excursion: steep, the bracket alone), from its search's trace
    (x, C->Q, T_D-Q, captured, Q's peak or low)."""
    from ..characterise.sequential import LATCH_HOLD_Q_MAX, LATCH_SETUP_DEGRADE
    new = 1 if r.data == "rise" else 0
    if kind == "setup":
        x0, trace = r.t_setup, r.trace["setup"]
        fails = [e for e in trace if not e[3] or e[2] > (1 + LATCH_SETUP_DEGRADE) * r.t_c_cq]
    else:
        x0, trace = -r.t_hold, r.trace["hold"]
        fails = [e for e in trace if not e[3] or abs(e[4] - new) >= LATCH_HOLD_Q_MAX]
    other = min(fails, key=lambda e: abs(e[0] - x0))
    if kind == "hold":
        return abs(other[0] - x0) * t_ps
    here = min(trace, key=lambda e: abs(e[0] - x0))
    return criterion_resolution_ps(x0, here[2], other[0], other[2], t_ps)


def pulse_resolution_ps(r, t_ps: float) -> float:
    """The resolution of a PulseWidth's search (criterion C->Q; its last
    bracket, from the passing end); of a PulseOverLoads, the search its
    width comes from.  A width at the search's floor (width_fail 0) is known
    to the floor."""
    r = getattr(r, "at_width", r)
    if r.width_fail == 0:
        return r.width * t_ps
    cq = {w: c for w, c, _ in r.trace}
    return criterion_resolution_ps(r.width, cq[r.width], r.width_fail, cq[r.width_fail], t_ps)


def release_section(env, d) -> list:
    """Recovery and removal of the clear, with near-zero bounds."""
    from ..characterise.sequential import RELEASE_DEGRADE, RELEASE_LOAD_XTOL, RELEASE_XTOL_PS, REMOVAL_Q_MAX
    if not d.flipflop.releases:
        return []
    t_ps = env.t / 1e-12
    rows = []
    loads = []
    for (c, s), r in sorted(d.flipflop.releases.items()):
        rr, rm = release_resolution_ps(r, t_ps, "recovery"), release_resolution_ps(r, t_ps, "removal")
        rec, rem = r.recovery * t_ps, r.removal * t_ps
        rows.append(dict(clk_slew=c, reset_slew=s, recovery=f"{rec:.2f}",
                         rec_passing=f"{r.at_recovery.recovery * t_ps:.2f}",
                         rec_failing=f"{r.at_recovery.recovery_fail * t_ps:.2f}", rec_load=f"{r.at_recovery.load:.4g}",
                         rec_res=f"{rr:.2f}", rec_bound=_bound(rec, rr), removal=f"{rem:.2f}", rem_res=f"{rm:.2f}",
                         rem_bound=_bound(rem, rm), t_cCQ=f"{r.at_recovery.t_c_cq * t_ps:.2f}", sims=r.sims))
        loads += [dict(clk_slew=c, reset_slew=s, load=x.load, recovery=f"{x.recovery * t_ps:.2f}",
                       t_cCQ=f"{x.t_c_cq * t_ps:.2f}", sims=x.sims) for x in r.searched]
    return ["## Recovery and removal of the clear", "",
            "T_R-C = t(CLK 50%) - t(clear release 50%), positive when the clear is released before the edge; D "
            "is 1 and Q cleared before. **Recovery** (`recovery_rising`) = the latest release before the edge at "
            f"which the edge still stores D with C->Q at most {100 * RELEASE_DEGRADE:g} % above t_c,CQ (the clear "
            "released long before): the root of C->Q(T_R-C) - 1.01 t_c,CQ; negative = the release may come after "
            "the edge. **Removal** (`removal_rising`) = minus the earliest release after the edge at which the "
            f"clear still wins: Q stays below {REMOVAL_Q_MAX:g} VDD until the next edge. Both by brentq to "
            f"{RELEASE_XTOL_PS:g} ps inside a bracket from the tested walk (expand_bracket); the written removal is "
            "the passing end of the last bracket, the written recovery one bracket further (`recovery` = "
            "`rec_passing` + (`rec_passing` - `rec_failing`), sequential.guarded). Resolution = that bracket + "
            f"{DQ_NOISE_PS} ps / the slope of C->Q there (recovery). A value within its resolution of zero is "
            "written as measured and bounded here (`*_bound`). The constraint table has no load axis and the "
            "recovery depends on Q's load, so the written recovery is the largest over the output's load grid "
            "(`rec_load`: the load its passing end comes from; sequential.release_over_loads: walked up the grid "
            "from the "
            "smallest load while it grows, then golden section in ln(load) between the largest's neighbours to "
            f"{RELEASE_LOAD_XTOL:g}); the removal is searched at the smallest load. ps, loads pF.", "",
            md_table(pd.DataFrame(rows)), "",
            "Every recovery search behind the written values (the first at the smallest load cold, with the "
            "removal; the others warm-started at the nearest load's recovery):", "",
            md_table(pd.DataFrame(loads)), ""]
