"""Paths of the reset flip-flop's pipelines: OpenSTA against ngspice.

Two designs of lucor/designs/design.py with lucor_dfrtp_1 launching and
capturing through FO-2 inverters:

* rpipe<N> (RESET_B tied high by a TIEHI): CLK->Q -> N inverters -> D, both
  edges at D, through the pipeline path correlation of paths.py as it is
  (write_path_spice's deck, the capturing flip-flop as the endpoint's load).
* rstpipe<N> (RESET_B from the port rst_n): the path rst_n -> the launching
  flip-flop's clear arc (RESET_B->Q, Q falls) -> N inverters -> D, and the
  recovery/removal checks of its RESET_B against the clock.

OpenSTA 3.1 cannot export either of rstpipe's paths with write_path_spice:
it ties every clear pin to ground (asserted, so a CLK->Q path's flip-flop
never switches; OpenSTA issue #480) and it crashes (SIGSEGV, an empty deck)
on a path through the clear arc (measured).  So the clear path's SPICE side
is Lucor's own deck of the whole design (templates/design_path.sp: every
instance, the SPEF's RC, the check settings), measured with the same
`.meas` lines as the exported paths and compared with the same bounds
(paths.compare).  OpenSTA times the clear arc only with
`sta_preset_clear_arcs_enabled` (templates/rstpaths.tcl).

Recovery and removal: OpenSTA's slack of the launching flip-flop's RESET_B
(the release, rising) against the clock, at the input delay that makes it
zero, against one transient of copies of the whole design (RELEASE_OFFSETS_PS)
(reference family's measurement, lucor/reference/pulse.py), each released
at that time plus an offset: the copy released at OpenSTA's limit must
meet the characterisation's criterion (recovery: the edge stores D with
C->Q within 1 % of a release long before; removal: Q stays below 0.1 VDD),
and the SPICE limit is located between the copies.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from ..cells.table import CELLS, instance_line, subckt_library
from ..characterise.common import fmt
from ..characterise.sequential import LOGIC_TOL, RELEASE_DEGRADE
from ..designs.design import RESET_NET, Pipeline
from ..reference.pulse import FIELDS as RELEASE_FIELDS, MEASURE as RELEASE_MEASURE, WAVEFILE
from ..sim.runner import Deck, render_template, run_decks
from ..sta.checks import path_end
from ..sta.dcalc import parse_dcalc
from ..sta.runner import StaError, run_sta
from .paths import (PATH_STEP_S, PATH_TOL, PathRun, _dcalc_block, _measure, _nodes, compare, design_files, flip,
                    run_paths, path_workdir)
from .playback import spef_rc

N_RANGE = range(2, 11)
LAUNCH = "u_l"
# Start of the path decks' first ramp.  The whole-design deck steps like the
# exported paths (PATH_STEP_S, the check settings); refinement study (make
# convergence, family "reset pipeline clear path"): every arrival and slew of
# rstpipe2's clear path within 0.36 of the timing budget (step/4, 0.07 ps of
# a 34 ps slew), step/4 costs x4.1.
T_START_S = 0.2e-9


def reset_pipes(ns=N_RANGE, reset: str = "tie", dff: str = "lucor_dfrtp_1") -> list:
    return [Pipeline(n, dff=dff, reset=reset) for n in ns]


def run_tied_paths(env, libs, workdir: Path, executor=None, cache=None, ns=N_RANGE, cases=None) -> pd.DataFrame:
    """rpipe<N>: the CLK-launched paths, through paths.run_paths unchanged."""
    return run_paths(env, libs, workdir, executor, cache, cases=cases, pipes=reset_pipes(ns, "tie"))


# --- the whole-design deck ----------------------------------------------------

def pin_node(name: str, pins: set, sep: str = "/") -> str:
    """A SPEF node as the exported decks name it: pins 'inst/PIN' (`sep`), the rest as written."""
    return name.replace(":", sep) if name in pins else name


def ramp(env, node: str, t50: float, rising: bool, slew: float, name: str) -> str:
    """The header's driver waveform (linear, full swing) with its trip point at t50."""
    c = env.corner
    tr = c.driver.full_swing_time(slew) * env.t
    th = c.trip.input_rise if rising else 1 - c.trip.input_fall
    v0, v1 = (0, c.voltage) if rising else (c.voltage, 0)
    start = t50 - th * tr
    return f"V{name} {node} 0 pwl(0 {fmt(v0)} {fmt(start)} {fmt(v0)} {fmt(start + tr)} {fmt(v1)})"


def design_netlist(pipe: Pipeline, suffix: str = "", cut=None, sep: str = "/") -> tuple:
    """(instance lines, parasitic lines, pin set) of the whole design, every
    node and instance name ending in `suffix`; `cut` (a SPEF pin 'inst:PIN',
    or a tuple of them) is left unconnected from its net (a source drives it
    instead)."""
    elems, pins = spef_rc(pipe.spef())
    cuts = {cut} if isinstance(cut, str) else set(cut or ())

    def node(n):
        return "0" if n == "0" else (pin_node(n, pins, sep) + suffix).replace(":", "_")
    lines = []
    for cell, inst, conns in pipe.instances():
        lines.append(instance_line(cell, inst + suffix,
                                   {p: node(f"{inst}:{p}" if f"{inst}:{p}" in pins else net) for p, net in conns.items()}))
    par = [f"{k}{i}{suffix} {node(a)} {node(b)} {fmt(v)}" for i, (k, a, b, v) in enumerate(elems, start=1)
           if not (k == "R" and cuts & {a, b})]
    return lines, par, pins


def design_deck(env, pipe: Pipeline, title: str, sources: list, nodes: list, ic: str, tstop: float,
                cells_file: Path, cut=None) -> Deck:
    inst, par, _ = design_netlist(pipe, cut=cut)
    meas, echo = _measure(env, nodes)
    c = env.corner
    text = render_template(
        "design_path.sp", title=title, models=env.models, cells=str(cells_file), temp=fmt(c.temperature),
        options=env.check.options(), vdd=fmt(c.voltage), sources="\n".join(sources), instances="\n".join(inst),
        parasitics="\n".join(par), ic=ic, tstep=fmt(PATH_STEP_S * env.check.step_scale), tstop=fmt(tstop),
        meas=meas, echo=echo)
    return Deck(name=title, text=text, expect=(("path", 2 * len(nodes)),))


# --- the clear path -------------------------------------------------------------

def clear_stages(pipe: Pipeline) -> list:
    """[(inst, from, to, in edge, out edge)]: the clear asserting (falling
    for an active-low clear) makes Q fall, then the inverters."""
    out, e = [(LAUNCH, pipe.clear, "Q", "fall", "fall")], "fall"
    for k in range(1, pipe.n + 1):
        out.append((f"u_s{k}", "A", "Y", e, flip(e)))
        e = flip(e)
    return out


def _clear_sources(env, pipe: Pipeline, slew: float, held: bool = False) -> list:
    """The clock low, D 1, and the clear falling at T_START_S (`held`: stays high)."""
    vdd = env.corner.voltage
    src = [f"VCLK clk 0 0", f"VDIN d_in 0 {fmt(vdd)}"]
    src.append(f"VRST {RESET_NET} 0 {fmt(vdd)}" if held else
               ramp(env, RESET_NET, T_START_S + env.corner.driver.full_swing_time(slew) * env.t, False, slew, "RST"))
    return src


def clear_path_deck(env, pipe: Pipeline, slew: float, cells_file: Path, arrival_s: float) -> Deck:
    """The clear path through the whole design: Q of the launching flip-flop
    holds 1 (.ic on its slave node), the capturing one 0."""
    vdd = env.corner.voltage
    stages = clear_stages(pipe)
    nodes = [(RESET_NET, "fall")] + _nodes(stages)
    ic = f".ic v(x{LAUNCH}.s)=0 v(xu_c.s)={fmt(vdd)}"
    title = f"{pipe.top} clear path {RESET_NET} -> {LAUNCH} {pipe.clear}->Q -> u_c/D ({pipe.n} x {pipe.inv} FO-2)"
    tstop = T_START_S + 2 * env.corner.driver.full_swing_time(slew) * env.t + 1e-9 + 2 * arrival_s
    return design_deck(env, pipe, title, _clear_sources(env, pipe, slew), nodes, ic, tstop, cells_file)


def isolated_clear_stage_deck(env, pipe: Pipeline, stage, cells_file: Path, input_slew: float) -> Deck:
    """Inverter stage `stage` of the clear path alone: its input pin cut from
    its net and driven by the header's ramp at OpenSTA's input transition;
    the clear held inactive, everything downstream as in the path."""
    vdd = env.corner.voltage
    inst, frm, to, e_in, e_out = stage
    node = f"{inst}/{frm}"
    t50 = T_START_S + env.corner.driver.full_swing_time(input_slew) * env.t
    src = _clear_sources(env, pipe, input_slew, held=True) + [ramp(env, node, t50, e_in == "rise", input_slew, "STAGE")]
    title = f"{pipe.top} clear path, stage {inst} alone (ramp {input_slew:.6g} ns)"
    tstop = t50 + env.corner.driver.full_swing_time(input_slew) * env.t + 2e-9
    return design_deck(env, pipe, title, src, [(node, e_in), (f"{inst}/{to}", e_out)],
                       f".ic v(x{LAUNCH}.s)=0 v(xu_c.s)={fmt(vdd)}", tstop, cells_file, cut=f"{inst}:{frm}")


# --- OpenSTA ------------------------------------------------------------------

@dataclass(frozen=True)
class ReleaseCheck:
    """OpenSTA's recovery (max) or removal (min) check of a clear pin."""
    kind: str                 # "recovery" | "removal"
    pin: str
    slack: float              # s, at the input delay the STA run used
    in_delay: float           # s: the clear's input delay of that run
    clock_edge: float         # s: the checking clock edge's time at the port (0 or one period)

    @property
    def zero_slack_delay(self) -> float:
        """The clear's input delay (s) at which the slack is 0: recovery
        (a setup-like check) later arrival eats slack, removal (hold-like) earlier."""
        return self.in_delay + (self.slack if self.kind == "recovery" else -self.slack)


def _release_check(path: Path, kind: str, pin: str, in_delay: float, period: float) -> ReleaseCheck:
    """The check of `path` (report_checks -format json).  Its slack is
    recomputed from the check's margin and arrivals: the json writes every
    time to 4 significant digits, so the slack itself (~ the period, 10 ns,
    for recovery) comes rounded to 10 ps, while the margin (the Liberty
    value) and the arrivals keep 0.01 ps or better."""
    edge = period if kind == "recovery" else 0.0
    try:
        c = json.loads(Path(path).read_text())["checks"][0]
        clk = float(c["target_clock_path"][-1]["arrival"])
        arrival, margin, crpr = float(c["data_arrival_time"]), float(c["margin"]), float(c["crpr"])
        rounded = float(c["slack"])
    except (ValueError, KeyError, IndexError, TypeError) as e:
        raise StaError(f"{path}: no {kind} check in the report ({e!r})") from e
    end = c["source_path"][-1]
    if end.get("pin") != pin:
        raise StaError(f"{path}: the {kind} check ends at {end.get('pin')}, not {pin}")
    if kind == "recovery":          # setup-like: required = edge + clock arrival - margin (+ CRPR)
        slack = edge + clk - margin + crpr - arrival
    else:                           # hold-like: required = edge + clock arrival + margin (- CRPR)
        slack = arrival - (edge + clk + margin - crpr)
    if abs(slack - rounded) > 1e-3 * abs(rounded) + 1e-15:
        raise StaError(f"{path}: {kind} slack {slack:.6e} from the margin and arrivals disagrees with the "
                       f"report's {rounded:.3e}")
    return ReleaseCheck(kind, pin, slack, in_delay, edge)


@dataclass
class ResetDesign:
    pipe: Pipeline
    clear_run: PathRun        # timed with the clear arc's own slew (report_dcalc, arrival)
    merged_arrival: float     # s: the same path as OpenSTA times it by default (merged slew at Q)
    recovery: ReleaseCheck
    removal: ReleaseCheck


def prepare_reset(env, pipe: Pipeline, libs, workdir: Path, slew: float, cells_file: Path,
                  cases: Path | None = None, period_ns: float = 10.0) -> ResetDesign:
    """OpenSTA over rstpipe<N>: the clear path and the release checks."""
    work, v, spef = design_files(pipe, workdir, cases)
    stages = clear_stages(pipe)
    edge = stages[-1][4]
    out = run_sta("rstpaths.tcl", dict(
        libs=[str(Path(x).resolve()) for x in libs], verilog=str(v), top=pipe.top, spef=str(spef),
        period=period_ns * 1e-9 / env.t, slew=slew, edge=edge, stages=[list(s[:3]) for s in stages],
        start=RESET_NET, through=f"{LAUNCH}/Q", endpoint="u_c/D", rec_pin=f"{LAUNCH}/{pipe.clear}", in_delay=0,
        launch=[LAUNCH, "CLK", "Q"], out_dir=str(work)), work / "sta")
    dcalc = parse_dcalc(out)
    # the clear arc's group of the deck's clock level (low): with a group per
    # clock level (lucor/liberty/cells.py clear_states) OpenSTA's path takes
    # the slower, clock-low one
    key = f"clear:{LAUNCH}"
    dcalc[key] = [b for b in dcalc[key] if b["when"] in ("", "!CLK")]
    merged = float(path_end((work / "checks_clear.json").read_text(), "u_c/D")["arrival"])
    end = path_end((work / "checks_clear_own.json").read_text(), "u_c/D")
    deck = clear_path_deck(env, pipe, slew, cells_file, float(end["arrival"]))
    iso = {}
    for stage in stages[1:]:
        b = _dcalc_block(dcalc, "clear", stage, pipe.top)
        iso[stage[0]] = isolated_clear_stage_deck(env, pipe, stage, cells_file, b["input_slew"])
    run = PathRun(pipe, edge, deck, [(RESET_NET, "fall")] + _nodes(stages), stages, float(end["arrival"]),
                  dcalc, iso, point="clear")
    pin = f"{LAUNCH}/{pipe.clear}"
    return ResetDesign(pipe, run, merged, _release_check(work / "checks_recovery.json", "recovery", pin, 0.0,
                                                 period_ns * 1e-9),
                       _release_check(work / "checks_removal.json", "removal", pin, 0.0, period_ns * 1e-9))


def run_clear_paths(env, libs, workdir: Path, executor=None, cache=None, ns=N_RANGE, cases=None,
                    slew=None) -> tuple:
    """(paths.compare's frame of every clear path, {top: ResetDesign})."""
    workdir, slew, cells_file = path_workdir(env, workdir, slew)
    designs = {p.top: prepare_reset(env, p, libs, workdir, slew, cells_file, cases) for p in reset_pipes(ns, "port")}
    runs = [d.clear_run for d in designs.values()]
    iso = [d for r in runs for d in r.isolated.values()]
    results = run_decks([r.deck for r in runs] + iso, executor, cache)
    iso_results = {d.name: res for d, res in zip(iso, results[len(runs):])}
    df = compare(env, runs, results[:len(runs)], iso_results)
    merged = []
    for d in designs.values():
        arr = df[(df.top == d.pipe.top) & (df.kind == "path_arrival")].iloc[0]
        merged.append(dict(arr, kind="path_arrival_merged", sta=d.merged_arrival * 1e12))
    m = pd.DataFrame(merged)
    m["err"] = (m.sta - m.spice) / m.spice
    m["bound_ps"] = PATH_TOL * m.spice.abs()
    m["ok"] = (m.sta - m.spice).abs() <= m.bound_ps
    return pd.concat([df, m], ignore_index=True), designs


# --- recovery and removal against a direct transient of the design ------------

# Offsets of the copies' releases from OpenSTA's zero-slack release (ps;
# positive: later), besides a reference copy released long before the edge.
# They set where SPICE's limit is interpolated, not a bound.
RELEASE_OFFSETS_PS = (-8, -4, -2, -1, 0, 1, 2, 4, 8)
# The release long before the edge (s, before the clock's trip point): the
# C->Q reference of the recovery criterion (the characterisation's settled
# release is 2 max transitions plus the ramp; this is longer).
REFERENCE_LEAD_S = 5e-9


def release_times(check: ReleaseCheck, t_edge: float, offsets_s) -> list:
    """Port trip times (s) of the clear's release: OpenSTA's zero-slack
    release relative to the checking clock edge at `t_edge`, plus each offset."""
    t0 = t_edge - check.clock_edge + check.zero_slack_delay
    return [t0 + x for x in offsets_s]


def release_design_deck(env, pipe: Pipeline, check: ReleaseCheck, slew: float, offsets_s: list,
                        cells_file: Path) -> Deck:
    """One transient, one copy of the whole design per release time (plus a
    first copy released REFERENCE_LEAD_S before the edge): D 1, the clear
    asserted from the start (Q 0), the clock rising once at t_edge; the
    launching flip-flop's Q measured from its clock pin's trip point by the
    reference family (lucor/reference/pulse.py)."""
    from ..reference.deck import render
    c = env.corner
    vdd, tr = c.voltage, c.driver.full_swing_time(slew) * env.t
    t_edge = T_START_S + 2 * tr + REFERENCE_LEAD_S + max(0.0, -min(offsets_s))
    rels = [t_edge - REFERENCE_LEAD_S] + release_times(check, t_edge, offsets_s)
    lines, insts, vectors = [f"VPWR vpwr 0 {fmt(vdd)}", "VGND vgnd 0 0"], [], []
    for k, t_rel in enumerate(rels):
        sfx = f"_k{k}"
        inst, par, _ = design_netlist(pipe, sfx, sep="__")
        lines += [f"* copy {k}: release at {t_rel:.6e} s", ramp(env, f"clk{sfx}", t_edge, True, slew, f"CLK{sfx}"),
                  f"VDIN{sfx} d_in{sfx} 0 {fmt(vdd)}", ramp(env, f"{RESET_NET}{sfx}", t_rel, True, slew, f"RST{sfx}")]
        lines += inst + par
        vin, vout = f"v({LAUNCH}__clk{sfx})", f"v({LAUNCH}__q{sfx})"
        vectors += [vin, vout]
        insts.append({"name": f"k{k}", "label": f"release {t_rel - t_edge:+.6e} s from the edge", "in": vin,
                      "out": vout})
    title = (f"{pipe.top} {check.kind} of {check.pin}: release copies at OpenSTA's zero slack "
             f"{', '.join(f'{1e12 * x:+.4g}' for x in offsets_s)} ps, slew {slew:g}")
    meta = {"deck": title, "vdd": vdd, "time_s": env.t, "wavefile": WAVEFILE, "new": 1, "ref_rising": True,
            "th_in": c.trip.input_rise, "th_out": c.trip.output_rise, "instances": insts}
    from ..reference.pulse import STEP_S
    tstop = max(rels + [t_edge]) + tr + 1.5e-9
    text = render("pulse.sp", title=title, meta=json.dumps(meta, separators=(",", ":")), models=env.models,
                  temp=fmt(c.temperature), options=env.check.options(), subckt=f'.include "{cells_file}"',
                  instances="\n".join(lines), initial="\n".join(f".ic v(x{LAUNCH}_k{k}.s)={fmt(vdd)}"
                                                                 for k in range(len(rels))),
                  tmax=fmt(STEP_S * env.check.step_scale), tstop=fmt(tstop), wavefile=WAVEFILE,
                  vectors=" ".join(vectors))
    return Deck(name=title, text=text, measure=RELEASE_MEASURE,
                expect=tuple((f, len(rels)) for f in RELEASE_FIELDS))


def release_pass(kind: str, res, k: int, vdd: float) -> tuple:
    """(passes, criterion value) of copy k: recovery -- stored with C->Q
    within RELEASE_DEGRADE of the reference copy's (criterion: C->Q / the
    reference's - 1 - RELEASE_DEGRADE); removal -- Q stays below LOGIC_TOL VDD
    (criterion: Q's peak / VDD - LOGIC_TOL).  Negative criterion: passes."""
    if kind == "recovery":
        ok = res["crossed"][k] == 1.0 and res["q_end"][k] > (1 - LOGIC_TOL) * vdd
        g = res["delay"][k] / res["delay"][0] - 1 - RELEASE_DEGRADE if ok else np.inf
    else:
        g = res["q_peak"][k] / vdd - LOGIC_TOL
    return g < 0, g


def spice_limit(kind: str, offsets_s: list, res, vdd: float) -> float:
    """The release offset (s, from OpenSTA's zero-slack release) at which
    SPICE's criterion crosses, interpolated between the neighbouring copies
    that pass and fail.  Positive: SPICE allows a release that much later
    (recovery) or demands it that much later (removal)."""
    g = [release_pass(kind, res, k + 1, vdd)[1] for k in range(len(offsets_s))]
    for i in range(len(g) - 1):
        a, b = g[i], g[i + 1]
        if (a < 0) != (b < 0):
            if not (np.isfinite(a) and np.isfinite(b)):
                return offsets_s[i] if a < 0 else offsets_s[i + 1]
            return offsets_s[i] + (offsets_s[i + 1] - offsets_s[i]) * a / (a - b)
    raise StaError(f"{kind}: no pass/fail boundary among the copies at {offsets_s} s ({g})")


def release_margin_ps(r, t_ps: float, kind: str) -> float:
    """The characterised value's own uncertainty: its resolution (the
    search's last bracket + repeatability over the criterion's slope) plus
    the search's two tolerances (the test_dfrtp check's margin)."""
    from ..characterise.sequential import RELEASE_XTOL_PS
    from .flipflop import release_resolution_ps
    return release_resolution_ps(r, t_ps, kind) + 2 * RELEASE_XTOL_PS


def run_release_checks(env, design: ResetDesign, release, slew: float, workdir: Path, executor=None,
                       cache=None, offsets_ps=RELEASE_OFFSETS_PS) -> pd.DataFrame:
    """OpenSTA's recovery and removal of `design` against the direct
    transient; `release` is the characterised ResetRelease at the pins'
    transitions (for the margin).  One row per check."""
    cells_file = (Path(workdir).resolve() / "cells_release.spice")
    cells_file.parent.mkdir(parents=True, exist_ok=True)
    cells_file.write_text(subckt_library(list(CELLS.values())))
    offs = [x * 1e-12 for x in offsets_ps]
    checks = (design.recovery, design.removal)
    decks = [release_design_deck(env, design.pipe, c, slew, offs, cells_file) for c in checks]
    rows, vdd, t_ps = [], env.corner.voltage, env.t / 1e-12
    for c, d, res in zip(checks, decks, run_decks(decks, executor, cache)):
        at0 = offs.index(0.0) + 1
        ok0, g0 = release_pass(c.kind, res, at0, vdd)
        lim = spice_limit(c.kind, offs, res, vdd)
        m = release_margin_ps(release, t_ps, c.kind)
        rows.append(dict(top=design.pipe.top, kind=c.kind, pin=c.pin, sta_slack_ps=c.slack * 1e12,
                         zero_slack_delay_ps=c.zero_slack_delay * 1e12, passes_at_sta_limit=ok0,
                         cq_slowdown_at_sta_limit=(res["delay"][at0] / res["delay"][0] - 1) if c.kind == "recovery"
                         else np.nan, cq_reference_ps=res["delay"][0] * t_ps,
                         q_peak_at_sta_limit=res["q_peak"][at0] / vdd, spice_limit_ps=lim * 1e12, margin_ps=m,
                         ok=abs(lim * 1e12) <= m, deck=d.name))
    return pd.DataFrame(rows)


def _summary(df: pd.DataFrame) -> pd.DataFrame:
    s = (df.assign(abs_err=df.err.abs()).groupby("kind")
         .agg(values=("err", "size"), worst=("abs_err", "max"), median=("abs_err", "median"),
              outside=("ok", lambda x: int((~x).sum()))).reset_index())
    for c in ("worst", "median"):
        s[c] = s[c].map(lambda v: f"{100 * v:.2f}%")
    return s


def write_report(tied: pd.DataFrame, clear: pd.DataFrame, releases: pd.DataFrame, path: Path, corner: str):
    from .paths import STAGE_TOL, WAVE_DELAY_TOL
    from .report import md_table
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    def paths_table(df):
        p = df[df.kind.str.startswith("path_arrival")][["top", "edge", "kind", "sta", "spice", "err"]].copy()
        p["err"] = p.err.map(lambda v: f"{100 * v:+.2f}%")
        return md_table(p)

    def outside(df):
        b = df[~df.ok & (df.kind == "stage_delay")][["top", "edge", "stage", "sta", "spice", "isolated", "err",
                                                        "waveform"]].copy()
        for c in ("err", "waveform"):
            b[c] = b[c].map(lambda v: f"{100 * v:+.2f}%")
        return md_table(b) if len(b) else "(none)"

    def splits(df):
        from .corners import stage_split
        return [f"- {kind.replace('_', ' ')}s: {stage_split(df[df.kind == kind])}" for kind in ("stage_delay", "stage_slew")
                ] + [""]

    rel = releases.drop(columns=["deck"]).copy()
    lines = [
        f"# lucor_dfrtp_1 on paths at {corner}: OpenSTA vs ngspice", "",
        f"Generated by `make resetpaths CORNER={corner}` (lucor/correlate/resetpaths.py). Pipelines of lucor/designs/design.py with "
        "lucor_dfrtp_1 launching and capturing through FO-2 inverters, the SPEF's star RC on every net, clock and "
        "inputs at the grid's centre transition, propagated clock; the pipelines' bounds (lucor/correlate/paths.py): "
        f"whole path 10 %, stage delay {100 * STAGE_TOL:.0f} % ({100 * WAVE_DELAY_TOL:.0f} % where in-path vs "
        "isolated SPICE differs by more than 5 %), stage transitions 5 % (their misses a row of tests/unmet.toml).",
        "",
        "## rpipe<N>: RESET_B tied high by a TIEHI, CLK-launched paths", "",
        "Through the pipeline path correlation unchanged: OpenSTA's `write_path_spice` deck (the TIEHI's constant "
        "puts RESET_B at VDD in it) with the capturing lucor_dfrtp_1 (its RESET_B inactive) as the endpoint's load.",
        "", md_table(_summary(tied)), "", *splits(tied), paths_table(tied), "", "Stage delays outside their bound:", "",
        outside(tied), "",
        "## rstpipe<N>: RESET_B from the port rst_n, the clear path", "",
        "rst_n falls -> the launching flip-flop's clear arc (RESET_B->Q, Q falls) -> N inverters -> the capturing D. "
        "OpenSTA times it only with `sta_preset_clear_arcs_enabled`; its `write_path_spice` cannot export it (it "
        "crashes on the clear arc, and ties every clear pin to ground, i.e. asserted, in a CLK->Q path's deck: "
        "OpenSTA issue #480), so the SPICE side is Lucor's deck of the whole design (every instance, the SPEF, the "
        "check settings; templates/design_path.sp), measured with the same `.meas` lines. `path_arrival` and the "
        "stages: OpenSTA with the launching flip-flop's CLK->Q arc disabled, so the slew at Q is the clear arc's own; "
        "`path_arrival_merged`: as OpenSTA times it by default, the slew at Q the worst over CLK->Q and the clear "
        "(slew merging: the first inverter then +10.9 % slow, the whole path still inside 10 %).", "",
        md_table(_summary(clear)), "", *splits(clear), paths_table(clear), "", "Stage delays outside their bound:", "",
        outside(clear), "",
        "## Recovery and removal: OpenSTA's slack vs a direct transient", "",
        "OpenSTA's recovery (max) and removal (min) check of rstpipe2's launching flip-flop (RESET_B against CLK; "
        "its D is the port d_in, held at 1). At the rst_n input delay that makes each slack zero, one transient of "
        f"{len(RELEASE_OFFSETS_PS) + 1} copies of the whole design (the reference family's measurement, "
        "lucor/reference/pulse.py) released there and "
        f"{', '.join(f'{x:+g}' for x in RELEASE_OFFSETS_PS if x)} ps from it, and one released "
        f"{REFERENCE_LEAD_S * 1e9:g} ns before the edge (C->Q's reference). The characterisation's criteria: "
        f"recovery -- the edge stores D with C->Q at most {100 * RELEASE_DEGRADE:g} % above the reference; removal "
        f"-- Q stays below {LOGIC_TOL:g} VDD. `spice_limit_ps`: where SPICE's criterion crosses, from OpenSTA's "
        "zero-slack release (interpolated between the copies; negative: SPICE needs the release earlier than "
        "OpenSTA allows -- OpenSTA optimistic for recovery; later -- pessimistic for removal). Bound: the "
        "characterised value's own margin (its resolution + 2 search tolerances).", "",
        md_table(rel), "",
    ]
    path.write_text("\n".join(lines) + "\n")
