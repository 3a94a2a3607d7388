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
zero, against one transient of RELEASE_COPIES copies of the whole design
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
from .paths import PATH_STEP_S, PATH_TOL, PathRun, _dcalc_block, _measure, _nodes, compare, flip, run_paths, shell_library
from .playback import spef_rc

N_RANGE = range(2, 11)
LAUNCH = "u_l"
# The check-deck stop: the path's arrival twice over after the ramp (as the
# exported paths' 1 ns + 2 x arrival).
T_START_S = 0.2e-9


def reset_pipes(ns=N_RANGE, reset: str = "tie", dff: str = "lucor_dfrtp_1") -> list:
    return [Pipeline(n, dff=dff, reset=reset) for n in ns]


def run_tied_paths(env, libs, workdir: Path, executor=None, cache=None, ns=N_RANGE, cases=None) -> pd.DataFrame:
    """rpipe<N>: the CLK-launched paths, through paths.run_paths unchanged."""
    return run_paths(env, libs, workdir, executor, cache, cases=cases, pipes=reset_pipes(ns, "tie"))


# --- the whole-design deck ----------------------------------------------------

def pin_node(name: str, pins: set) -> str:
    """A SPEF node as the exported decks name it: pins 'inst/PIN', the rest as written."""
    return name.replace(":", "/") if name in pins else name


def ramp(env, node: str, t50: float, rising: bool, slew: float, name: str) -> str:
    """The header's driver waveform (linear, full swing) with its trip point at t50."""
    c = env.corner
    tr = c.driver.full_swing_time(slew) * env.t
    th = c.trip.input_rise if rising else 1 - c.trip.input_fall
    v0, v1 = (0, c.voltage) if rising else (c.voltage, 0)
    start = t50 - th * tr
    return f"V{name} {node} 0 pwl(0 {fmt(v0)} {fmt(start)} {fmt(v0)} {fmt(start + tr)} {fmt(v1)})"


def design_netlist(pipe: Pipeline, suffix: str = "", cut: str | None = None) -> tuple:
    """(instance lines, parasitic lines, pin set) of the whole design, every
    node and instance name ending in `suffix`; `cut` (a SPEF pin 'inst:PIN')
    is left unconnected from its net (a ramp drives it instead)."""
    elems, pins = spef_rc(pipe.spef())

    def node(n):
        return "0" if n == "0" else pin_node(n, pins) + suffix
    lines = []
    for cell, inst, conns in pipe.instances():
        lines.append(instance_line(cell, inst + suffix,
                                   {p: node(f"{inst}:{p}" if f"{inst}:{p}" in pins else net) for p, net in conns.items()}))
    par = [f"{k}{i}{suffix} {node(a)} {node(b)} {fmt(v)}" for i, (k, a, b, v) in enumerate(elems, start=1)
           if not (k == "R" and cut in (a, b))]
    return lines, par, pins


def design_deck(env, pipe: Pipeline, title: str, sources: list, nodes: list, ic: str, tstop: float,
                cells_file: Path, cut: str | None = None) -> Deck:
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
    try:
        c = json.loads(Path(path).read_text())["checks"][0]
        slack = float(c["slack"])
    except (ValueError, KeyError, IndexError, TypeError) as e:
        raise StaError(f"{path}: no {kind} check in the report ({e!r})") from e
    end = c["source_path"][-1]
    if end.get("pin") != pin:
        raise StaError(f"{path}: the {kind} check ends at {end.get('pin')}, not {pin}")
    return ReleaseCheck(kind, pin, slack, in_delay, period if kind == "recovery" else 0.0)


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
    work = Path(workdir).resolve() / pipe.top
    work.mkdir(parents=True, exist_ok=True)
    if cases is not None:
        v, spef = Path(cases).resolve() / f"{pipe.top}.v", Path(cases).resolve() / f"{pipe.top}.spef"
    else:
        v, spef = work / f"{pipe.top}.v", work / f"{pipe.top}.spef"
        v.write_text(pipe.verilog())
        spef.write_text(pipe.spef())
    stages = clear_stages(pipe)
    edge = stages[-1][4]
    out = run_sta("rstpaths.tcl", dict(
        libs=[str(Path(x).resolve()) for x in libs], verilog=str(v), top=pipe.top, spef=str(spef),
        period=period_ns * 1e-9 / env.t, slew=slew, edge=edge, stages=[list(s[:3]) for s in stages],
        start=RESET_NET, through=f"{LAUNCH}/Q", endpoint="u_c/D", rec_pin=f"{LAUNCH}/{pipe.clear}", in_delay=0,
        launch=[LAUNCH, "CLK", "Q"], out_dir=str(work)), work / "sta")
    dcalc = parse_dcalc(out)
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
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    slew = slew if slew is not None else env.corner.transition_grid[len(env.corner.transition_grid) // 2]
    cells_file = (workdir / "cells.spice").resolve()
    cells_file.write_text(subckt_library(list(CELLS.values())))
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
