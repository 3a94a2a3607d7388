"""The latch on paths: lucor_dlxtp_1 in latch pipelines (lucor/designs/
latchpipe.py), OpenSTA against ngspice.

DFF -> N FO-2 inverters -> latch (enable: the clock through an INV x1, so
transparent while the clock is low) -> N FO-2 inverters -> DFF.  One clock
(period CLOCK_PERIOD_NS); its high phase W sets when the latch opens (the
clock's falling edge, through the clock inverter) against the data the
launching flip-flop sends at the rising edge:

* launch -- the latch opens SETTLE after the data has arrived at its D:
  the path the latch launches, clock falling -> clock inverter -> GATE->Q
  -> N inverters -> the capturing D (OpenSTA: startpoint the latch, clock
  clk');
* borrow -- the latch opens LEAD before the data arrives: the data passes
  through the open latch, clock rising -> CLK->Q -> N inverters -> D->Q ->
  N inverters -> the capturing D; OpenSTA borrows the time at the latch's
  D ("time borrowed from endpoint") and gives it to the path out of it
  ("time given to startpoint"), so that path's arrival is the whole path's
  from the rising edge.

Both edges at the capturing D.  OpenSTA 3.1's write_path_spice cannot
export either (measured, lpipe5_5 over the tt library): on the borrow path
it crashes (SIGSEGV, an empty deck); on the launch path it writes a deck
whose clock starts low (the latch transparent from the operating point) and
whose latch D is a constant at the new value, so Q holds the new value
from the start and never makes the path's edge (ngspice, 12 ns, both
edges: Q within 1.6 mV of D's rail).  The SPICE side is Lucor's
deck of the whole design (templates/design_path.sp, as the reset pipelines'
clear path: every instance, the SPEF's RC, the check settings), with the
same `.meas` lines and bounds (paths.compare); each inverter stage and the
latch arc also alone, its input pin cut from its net and driven by the
header's ramp at OpenSTA's input transition.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from ..characterise.common import fmt
from ..designs.design import DesignError
from ..designs.latchpipe import LatchPipeline
from ..sim.runner import run_decks
from ..sta.dcalc import parse_dcalc
from ..sta.runner import StaError, run_sta
from .paths import PathRun, _dcalc_block, _nodes, _times, compare, design_files, flip, path_workdir
from .playback import _pwl
from .resetpaths import T_START_S, design_deck, ramp

# Inverters before and after the latch.  Fewer than 7: the borrow kind's
# high phase falls under the flip-flops' min_pulse_width, written since as the
# largest over Q's load grid (sequential.pulse_over_loads; 0.24 ns at the
# clock pins here): lpipe5_5 190.7 ps, lpipe6_6 240.2 ps at tt (OpenSTA's
# check; with the width at the grid's centre load, 150 ps, N = 5 had passed).
N_RANGE = range(7, 11)
KINDS = ("launch", "borrow")
EDGES = ("rise", "fall")
CLOCK_PERIOD_NS = 10.0           # the capturing edge is never reached in the decks
# When the latch opens (its GATE pin's 50 % point, OpenSTA's arrival) against
# the data's arrival at its D, in units of the latch's GATE->Q delay (OpenSTA's,
# at the probe): launch -- SETTLE after the later D edge; borrow -- LEAD before
# the earlier.  Measured (opening_study: lpipe10_10, 0.25..2.5 x, the whole-design
# deck; reports/latchpaths*.md): the latch's SPICE delay has settled from 1 x on
# -- within 0.03 ps of 2.5 x's at tt, ss and ff, while at 0.25 x the borrowed D->Q
# is 17.1 ps (tt) slower, the latch not yet wholly open.
SETTLE = 1.0
LEAD = 1.0
LATCH = "u_m"


class LatchPathError(RuntimeError):
    """A latch path that is not the one asked for; names design, kind and edge."""


# --- OpenSTA's report -------------------------------------------------------

_ROW = re.compile(r"^\s*(?:[-0-9.]+\s+){0,2}([-0-9.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
_VALUE = re.compile(r"^\s*(?:[-0-9.]+\s+)?([-0-9.]+)\s+([-0-9.]+)\s+(time given to startpoint|time borrowed from "
                    r"endpoint|clock \S+ \((?:rise|fall) edge\))\s*$")


@dataclass(frozen=True)
class Report:
    """One path of `report_checks -format full -fields {slew input_pins}`
    (times in the library's unit, absolute from the clock's zero)."""
    startpoint: str
    source_edge: float        # the launching clock edge's time
    pins: tuple               # ((pin, edge, time), ...) of the data path
    arrival: float            # data arrival time
    given: float              # time given to the startpoint (0 if none)
    borrowed: float           # time borrowed from the endpoint (0 if none)
    required_pins: tuple      # ((pin, edge, time), ...) of the clock path to the checking pin

    def time_at(self, pin: str) -> float:
        for p, _, t in self.pins:
            if p == pin:
                return t
        raise StaError(f"report_checks: no pin {pin} on the path from {self.startpoint}")


def parse_report(text: str) -> Report:
    if "Startpoint:" not in text or "data arrival time" not in text:
        raise StaError(f"report_checks: no path in {text[:200]!r}")
    start = re.search(r"Startpoint: (\S+)", text).group(1)
    data, _, req = text.partition("data arrival time")
    arrival = float(data.splitlines()[-1].split()[0])
    pins, clocks, given, borrowed = [], [], 0.0, 0.0
    for line in data.splitlines():
        m = _ROW.match(line)
        if m:
            pins.append((m.group(3), "rise" if m.group(2) == "^" else "fall", float(m.group(1))))
            continue
        m = _VALUE.match(line)
        if m and m.group(3).startswith("clock"):
            clocks.append(float(m.group(2)))
        elif m and m.group(3) == "time given to startpoint":
            given = float(m.group(1))
    for line in req.splitlines():
        m = _VALUE.match(line)
        if m and m.group(3) == "time borrowed from endpoint":
            borrowed = float(m.group(1))
    rq = [(m.group(3), "rise" if m.group(2) == "^" else "fall", float(m.group(1)))
          for m in map(_ROW.match, req.splitlines()) if m]
    if not clocks:
        raise StaError(f"report_checks: no launching clock edge on the path from {start}")
    return Report(start, clocks[0], tuple(pins), arrival, given, borrowed, tuple(rq))


# --- the path's stages, edges and stored values ----------------------------

@dataclass(frozen=True)
class Plan:
    """One latch path: its kind, the edge at the capturing D, the stages
    with their edges, and the values the deck starts from."""
    kind: str
    edge: str                 # at the capturing D
    stages: tuple             # ((inst, from, to, in edge, out edge), ...)
    latch_new: int            # the value the latch's Q takes
    launch_q_new: int         # the launching flip-flop's Q after the rising edge (D of it)

    @property
    def latch_d_edge(self) -> str:
        return "rise" if self.latch_new else "fall"


def path_plan(pipe: LatchPipeline, kind: str, edge: str) -> Plan:
    if kind not in KINDS or edge not in EDGES:
        raise LatchPathError(f"{pipe.top}: kind {kind!r} edge {edge!r}; kinds {KINDS}, edges {EDGES}")
    d_new = 1 if edge == "rise" else 0
    latch_new = d_new if pipe.after % 2 == 0 else 1 - d_new
    q_new = latch_new if pipe.before % 2 == 0 else 1 - latch_new
    e_latch = "rise" if latch_new else "fall"
    out = []
    if kind == "launch":
        spec = pipe.launch_stages()
        out.append((*spec[0], "fall", "rise"))                  # the clock inverter: clk falls, GATE rises
        out.append((*spec[1], "rise", e_latch))                 # GATE->Q
        rest, e = spec[2:], e_latch
    else:
        spec = pipe.borrow_stages()
        e = "rise" if q_new else "fall"
        out.append((*spec[0], "rise", e))                       # CLK->Q
        rest = spec[1:]
    for inst, frm, to in rest:
        if inst == LATCH:                                       # D->Q, positive unate
            out.append((inst, frm, to, e, e))
            continue
        out.append((inst, frm, to, e, flip(e)))
        e = flip(e)
    if e != edge:
        raise LatchPathError(f"{pipe.top} {kind}: the stages end {e} at the capturing D, not {edge}")
    return Plan(kind, edge, tuple(out), latch_new, q_new)


# --- OpenSTA runs --------------------------------------------------------------

def _sta(env, pipe, libs, work: Path, v: Path, spef: Path, slew: float, high: float, point: str, stages) -> tuple:
    """(report_dcalc blocks, {edge: (to-latch Report, to-endpoint Report)})."""
    d_pin = pipe.borrow_stages()[pipe.before + 1][1]
    out_dir = work / point
    out_dir.mkdir(parents=True, exist_ok=True)
    out = run_sta("latchpaths.tcl", dict(
        libs=[str(Path(x).resolve()) for x in libs], verilog=str(v), top=pipe.top, spef=str(spef),
        period=CLOCK_PERIOD_NS * 1e-9 / env.t, high=high, slew=slew, edges=list(EDGES), latch_d=f"{LATCH}/{d_pin}",
        endpoint="u_c/D", stages=[list(s) for s in stages], point=point, out_dir=str(out_dir)), out_dir / "sta")
    if "LUCOR_DONE" not in out:
        raise StaError(f"latchpaths.tcl for {pipe.top} ({point}): no LUCOR_DONE")
    widths = out.partition("LUCOR_PULSE_WIDTH")[2].partition("LUCOR_PULSE_WIDTH_END")[0]
    if "VIOLATED" in widths:
        raise DesignError(f"{pipe.top} ({point}, clock high phase {high:.6g}): OpenSTA's min_pulse_width check "
                          f"fails:{widths.rstrip()}")
    reps = {e: (parse_report((out_dir / f"to_latch_{e}.txt").read_text()),
                parse_report((out_dir / f"checks_{e}.txt").read_text())) for e in EDGES}
    return parse_dcalc(out), reps


@dataclass(frozen=True)
class Probe:
    """OpenSTA at the probe's high phase (half the period): the data's
    arrival at the latch's D per D edge, the opening's delay after the
    clock's falling edge, and the latch's GATE->Q delay (time units)."""
    d_arrival: dict
    opening_delay: float
    gate_q: float

    def high(self, kind: str, factor: float | None = None) -> float:
        """The clock's high phase W (time units) of a kind: the latch opens
        (GATE 50 %) SETTLE x GATE->Q after the later D edge (launch) or LEAD
        x GATE->Q before the earlier one (borrow); `factor` replaces
        SETTLE / LEAD (the study)."""
        if kind == "launch":
            return max(self.d_arrival.values()) + (SETTLE if factor is None else factor) * self.gate_q \
                - self.opening_delay
        return min(self.d_arrival.values()) - (LEAD if factor is None else factor) * self.gate_q - self.opening_delay


def probe(env, pipe, libs, work, v, spef, slew) -> Probe:
    high = CLOCK_PERIOD_NS * 1e-9 / env.t / 2
    dcalc, reps = _sta(env, pipe, libs, work, v, spef, slew, high, "probe", [pipe.launch_stages()[1]])
    d_arr, opening = {}, []
    for e in EDGES:
        to_latch = reps[e][0]
        d_arr[e] = to_latch.arrival
        gate = [t for p, _, t in to_latch.required_pins if p == f"{LATCH}/{pipe.launch_stages()[1][1]}"]
        if len(gate) != 1:
            raise LatchPathError(f"{pipe.top}: the latch check of the {e} D edge names {len(gate)} GATE pins")
        opening.append(gate[0] - high)
    gq = max(b["delay"] for b in dcalc[f"probe:{LATCH}"])
    return Probe(d_arr, max(opening), gq)


def check_report(pipe, pl: Plan, rep: Report, to_latch: Report):
    """The path OpenSTA timed is the one the plan names: pins and edges in
    order, launched as the kind says (GATE->Q from the latch; D->Q with time
    given to the latch and continuous with the path into its D)."""
    ck = pl.stages[0]                           # launch: the clock inverter is OpenSTA's clock path
    clock_net = {f"{ck[0]}/{ck[1]}", f"{ck[0]}/{ck[2]}"} if pl.kind == "launch" else set()
    want = [x for s in pl.stages for x in ((f"{s[0]}/{s[1]}", s[3]), (f"{s[0]}/{s[2]}", s[4]))
            if x[0] not in clock_net]
    # OpenSTA's rows also hold the load pins between the stages and the clock's
    got = [(p, e) for p, e, _ in (to_latch.pins + rep.pins if pl.kind == "borrow" else rep.pins)
           if p in {w[0] for w in want}]
    if pl.kind == "borrow":
        got = list(dict.fromkeys(got))          # the latch's D closes one report and opens the next
    if got != want:
        raise LatchPathError(f"{pipe.top} {pl.kind} {pl.edge}: OpenSTA's path {got} is not {want}")
    if pl.kind == "launch" and (rep.given or not rep.startpoint.startswith(LATCH)):
        raise LatchPathError(f"{pipe.top} launch {pl.edge}: OpenSTA gives {rep.given} to {rep.startpoint}")
    if pl.kind == "borrow":
        if rep.given <= 0 or to_latch.borrowed <= 0:
            raise LatchPathError(f"{pipe.top} borrow {pl.edge}: no time borrowed ({to_latch.borrowed}) / given "
                                 f"({rep.given}) at the latch")
        d_pin = pl.stages[pipe.before + 1]
        if abs(rep.time_at(f"{d_pin[0]}/{d_pin[1]}") - to_latch.arrival) > 2e-6:
            raise LatchPathError(f"{pipe.top} borrow {pl.edge}: the path out of the latch starts at "
                                 f"{rep.time_at(d_pin[0] + '/' + d_pin[1])}, the data arrives at {to_latch.arrival}")


# --- decks -----------------------------------------------------------------------

def _ic(env, pipe, pl: Plan, latch_opaque: bool, launch_q: int) -> str:
    """.ic of the flip-flops' slave nodes (s = !Q): the launching one holding
    `launch_q`, the capturing one the old value of its D; the latch's (S =
    !Q) only where it is opaque at the operating point (holding the old value)."""
    vdd = env.corner.voltage
    c_old = (1 - pl.latch_new) if pipe.after % 2 == 0 else pl.latch_new
    ic = [f"v(xu_l.s)={fmt(vdd * (1 - launch_q))}", f"v(xu_c.s)={fmt(vdd * (1 - c_old))}"]
    if latch_opaque:
        ic.append(f"v(x{LATCH}.s)={fmt(vdd * pl.latch_new)}")
    return ".ic " + " ".join(ic)


def path_deck(env, pipe, pl: Plan, high_s: float, slew: float, cells_file: Path, arrival_s: float):
    """The whole design: the clock low (the latch transparent, holding the
    old value from the operating point), rising at T_START_S + one ramp (the
    launching flip-flop sends the new value) and falling `high_s` later (the
    latch opens)."""
    c = env.corner
    t_rise = T_START_S + c.driver.full_swing_time(slew) * env.t
    src = [_pwl(env, "CLK", "clk", 0, [(t_rise * 1e9, 1), ((t_rise + high_s) * 1e9, 0)], slew),
           f"VDIN d_in 0 {fmt(c.voltage * pl.launch_q_new)}"]
    start = ("clk", "fall" if pl.kind == "launch" else "rise")
    nodes = [start] + _nodes(pl.stages)
    title = (f"{pipe.top} {pl.kind} {pl.edge} at u_c/D (high phase {high_s * 1e12:.2f} ps, "
             f"{pipe.before}+{pipe.after} x {pipe.inv} FO-2)")
    tstop = t_rise + high_s + 2 * arrival_s + 1e-9
    return design_deck(env, pipe, title, src, nodes, _ic(env, pipe, pl, False, 1 - pl.launch_q_new), tstop,
                       cells_file)


def isolated_deck(env, pipe, pl: Plan, k: int, cells_file: Path, input_slew: float, hold_d: bool = False):
    """Stage k alone: its input pin cut from its net and driven by the
    header's ramp at OpenSTA's input transition; the clock held low (the
    latch transparent, the capturing flip-flop's master too, as in the
    path), the launching flip-flop holding the new value; where the cut pin
    is on the enable's side (the clock inverter, GATE) the latch is opaque
    until the ramp and holds the old value.  `hold_d` (the latch's GATE
    stage): its D pin cut too and held at the new value by an ideal source,
    as the GATE->Q arc was characterised."""
    c = env.corner
    inst, frm, to, e_in, e_out = pl.stages[k]
    node = f"{inst}/{frm}"
    t50 = T_START_S + c.driver.full_swing_time(input_slew) * env.t
    src = ["VCLK clk 0 0", f"VDIN d_in 0 {fmt(c.voltage * pl.launch_q_new)}",
           ramp(env, node, t50, e_in == "rise", input_slew, "STAGE")]
    cut = [f"{inst}:{frm}"]
    if hold_d:
        d_pin = pipe.borrow_stages()[pipe.before + 1][1]
        src.append(f"VHOLD {inst}/{d_pin} 0 {fmt(c.voltage * pl.latch_new)}")
        cut.append(f"{inst}:{d_pin}")
    opaque = pl.kind == "launch" and k <= 1
    title = (f"{pipe.top} {pl.kind} {pl.edge}, stage {inst} {frm}->{to} alone (ramp {input_slew:.6g} ns"
             + (", D held)" if hold_d else ")"))
    tstop = t50 + c.driver.full_swing_time(input_slew) * env.t + 2e-9
    return design_deck(env, pipe, title, src, [(node, e_in), (f"{inst}/{to}", e_out)],
                       _ic(env, pipe, pl, opaque, pl.launch_q_new), tstop, cells_file, cut=tuple(cut))


# --- running ---------------------------------------------------------------------

@dataclass
class LatchRun:
    run: PathRun
    plan: Plan
    high: float               # s
    borrowed: float           # s, OpenSTA's time borrowed at the latch (borrow) / 0
    probe: Probe | None
    held_d: object = None     # launch: the latch's GATE stage alone with its D held by an ideal source (Deck)


def timed(env, pipe, libs, work, v, spef, slew, kind: str, high: float, cells_file: Path, isolate=None) -> list:
    """OpenSTA at one high phase (time units) and the decks of one kind:
    one LatchRun per edge at the capturing D, with the stages named in
    `isolate` (None: every stage) also alone."""
    if high <= 0:
        raise DesignError(f"{pipe.top} {kind}: the clock's high phase would be {high:.4g}; more inverters "
                          "before the latch")
    plans = [path_plan(pipe, kind, e) for e in EDGES]
    stages = list(dict.fromkeys(s[:3] for s in plans[0].stages))
    dcalc, reps = _sta(env, pipe, libs, work, v, spef, slew, high, kind, stages)
    out = []
    for pl in plans:
        to_latch, rep = reps[pl.latch_d_edge][0], reps[pl.edge][1]
        check_report(pipe, pl, rep, to_latch)
        # the path out of the latch is launched at the opening clock edge
        # (the high phase); a borrowed one's time given makes its arrival
        # the whole path's from the rising edge (time 0), where the path
        # into the latch's D was launched
        if abs(rep.source_edge - high) > 1e-6 or (kind == "borrow" and abs(to_latch.source_edge) > 1e-6):
            raise LatchPathError(f"{pipe.top} {kind} {pl.edge}: launched at {rep.source_edge} / "
                                 f"{to_latch.source_edge}, not {high} / 0")
        arrival = (rep.arrival - (high if kind == "launch" else 0.0)) * env.t
        deck = path_deck(env, pipe, pl, high * env.t, slew, cells_file, arrival)
        iso = {}
        for k, st in enumerate(pl.stages):
            if (isolate is not None and st[0] not in isolate) or (kind == "borrow" and k == 0):
                continue          # not asked for; CLK->Q: driven by the clock ramp already
            b = _dcalc_block(dcalc, kind, st, pipe.top)
            iso[st[0]] = isolated_deck(env, pipe, pl, k, cells_file, b["input_slew"])
        start = ("clk", "fall" if kind == "launch" else "rise")
        run = PathRun(pipe, pl.edge, deck, [start] + _nodes(pl.stages), list(pl.stages), arrival, dcalc, iso,
                      point=kind)
        held = None
        if (isolate is None or LATCH in isolate) and kind == "launch":
            b = _dcalc_block(dcalc, kind, pl.stages[1], pipe.top)
            held = isolated_deck(env, pipe, pl, 1, cells_file, b["input_slew"], hold_d=True)
        out.append(LatchRun(run, pl, high * env.t, to_latch.borrowed * env.t if kind == "borrow" else 0.0, None,
                            held))
    return out


def prepare(env, pipe: LatchPipeline, libs, workdir: Path, slew: float, cells_file: Path,
            cases: Path | None = None, kinds=KINDS, isolate=None) -> list:
    """OpenSTA over one latch pipeline: one LatchRun per kind and edge."""
    work, v, spef = design_files(pipe, workdir, cases)
    pr = probe(env, pipe, libs, work, v, spef, slew)
    runs = []
    for kind in kinds:
        for r in timed(env, pipe, libs, work, v, spef, slew, kind, pr.high(kind), cells_file, isolate):
            r.probe = pr
            runs.append(r)
    return runs


def run_latch_paths(env, libs, workdir: Path, executor=None, cache=None, ns=N_RANGE, cases=None, slew=None,
                    pipes=None, kinds=KINDS, isolate=None) -> pd.DataFrame:
    """paths.compare's frame of every latch path (column `path`: launch or
    borrow, `high_ps` the clock's high phase, `borrowed_ps` OpenSTA's;
    `held_d`, `table_err`, `d_driver`: the latch's GATE stage alone with its D
    held ideal).  `isolate`: the instances also run alone (None: every
    stage; a stage not run alone has no waveform split, so the 5 % bound)."""
    workdir, slew, cells_file = path_workdir(env, workdir, slew)
    lr = []
    for p in (pipes if pipes is not None else [LatchPipeline(n, n) for n in ns]):
        lr += prepare(env, p, libs, workdir, slew, cells_file, cases, kinds, isolate)
    runs = [x.run for x in lr]
    iso = [d for r in runs for d in r.isolated.values()]
    held = [x.held_d for x in lr if x.held_d is not None]
    results = run_decks([r.deck for r in runs] + iso + held, executor, cache)
    res = {d.name: r for d, r in zip([r.deck for r in runs] + iso + held, results)}
    df = compare(env, runs, [res[r.deck.name] for r in runs], res)
    info = {(x.run.pipe.top, x.run.edge, x.run.launch): x for x in lr}
    keys = list(zip(df.top, df.edge, df.launch))
    df["path"] = [info[k].plan.kind for k in keys]
    df["high_ps"] = [info[k].high * 1e12 for k in keys]
    df["borrowed_ps"] = [info[k].borrowed * 1e12 for k in keys]
    df["latch_q"] = ["rise" if info[k].plan.latch_new else "fall" for k in keys]
    # the latch's GATE stage alone with D held ideal: `table` = STA vs that,
    # `d_driver` = held vs driven by its real driver (both alone)
    df["held_d"] = np.nan
    for i, (k, stage, kind) in enumerate(zip(keys, df.stage, df.kind)):
        x = info[k]
        if x.held_d is not None and stage == LATCH and kind == "stage_delay":
            t, _ = _times(env, [("a", ""), ("b", "")], res[x.held_d.name]["path"])
            df.loc[df.index[i], "held_d"] = (t["b"] - t["a"]) * 1e12
    df["table_err"] = (df.sta - df.held_d) / df.held_d
    df["d_driver"] = (df.isolated - df.held_d) / df.held_d
    df.attrs["slew"] = slew
    df.attrs["sim_time"] = sum(r.sim_time for r in results)
    return df


# --- report ----------------------------------------------------------------------

def summary(df: pd.DataFrame) -> pd.DataFrame:
    """Per path kind and check: values, worst and median |err|, outside."""
    s = (df.assign(abs_err=df.err.abs()).groupby(["path", "kind"], sort=False)
         .agg(values=("err", "size"), worst=("abs_err", "max"), median=("abs_err", "median"),
              outside=("ok", lambda x: int((~x).sum()))).reset_index())
    return s


def _pct(v) -> str:
    return "" if pd.isna(v) else f"{100 * v:+.2f}%"


def study_table(st: pd.DataFrame) -> pd.DataFrame:
    """The opening study per kind, edge and factor: the latch's stage delay
    in SPICE and its move from the largest factor's, and the arrival error."""
    lat = st[(st.kind == "stage_delay") & (st.stage == LATCH)]
    arr = st[st.kind == "path_arrival"].set_index(["path", "edge", "factor"])
    rows = []
    for (kind, edge), g in lat.groupby(["path", "edge"], sort=False):
        ref = g.sort_values("factor").spice.iloc[-1]
        for r in g.sort_values("factor").itertuples():
            rows.append(dict(path=kind, edge=edge, factor=r.factor, latch_spice_ps=r.spice,
                             move_ps=r.spice - ref, latch_err=_pct(r.err),
                             arrival_err=_pct(arr.loc[(kind, edge, r.factor), "err"])))
    return pd.DataFrame(rows)


def write_report(df: pd.DataFrame, path: Path, corner: str, notes: str = "", study=None) -> None:
    from .paths import PATH_TOL, STAGE_TOL, WAVE_DELAY_TOL
    from .report import md_table
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    summ = summary(df)
    for c in ("worst", "median"):
        summ[c] = summ[c].map(lambda v: f"{100 * v:.2f}%")
    arr = df[df.kind == "path_arrival"][["top", "path", "edge", "high_ps", "borrowed_ps", "sta", "spice", "err"]]
    arr = arr.assign(err=arr.err.map(_pct))
    lat = df[(df.stage == LATCH) & (df.kind == "stage_delay")][
        ["top", "path", "latch_q", "sta", "spice", "isolated", "held_d", "err", "iso_err", "waveform", "table_err",
         "d_driver"]].copy()
    for c in ("err", "iso_err", "waveform", "table_err", "d_driver"):
        lat[c] = lat[c].map(_pct)
    lat_slew = df[(df.stage == LATCH) & (df.kind == "stage_slew")]
    bad = df[~df.ok & df.gated][["top", "path", "edge", "kind", "stage", "sta", "spice", "isolated", "err",
                                 "waveform"]].copy()
    for c in ("err", "waveform"):
        bad[c] = bad[c].map(_pct)
    slews = df[df.kind == "stage_slew"]
    lines = [
        f"# The latch on paths: OpenSTA vs ngspice ({corner})", "",
        "Generated by `make latchpaths` (lucor/correlate/latchpaths.py). Latch pipelines of "
        "lucor/designs/latchpipe.py (`lpipe<N>_<N>`): DFF -> N FO-2 inverters -> lucor_dlxtp_1 (its enable the "
        "clock through an INV x1: transparent while the clock is low) -> N FO-2 inverters -> DFF, the SPEF's star "
        f"RC on every net, clock and data input transition {df.attrs.get('slew', '')} ns (the grid's centre), "
        f"propagated clock, period {CLOCK_PERIOD_NS:g} ns. The clock's high phase sets when the latch opens "
        "against the data the launching flip-flop sends at the rising edge: `launch` -- it opens "
        f"{SETTLE:g} x its GATE->Q delay after the data has arrived at D (OpenSTA's arrivals), so the latch launches "
        "the path (clock falling -> clock inverter -> GATE->Q -> N inverters -> D); `borrow` -- it opens "
        f"{LEAD:g} x GATE->Q before the data arrives, so the data passes through the open latch (clock rising -> "
        "CLK->Q -> N inverters -> D->Q -> N inverters -> D) and OpenSTA borrows the time at the latch's D (`time "
        "borrowed from endpoint`, column `borrowed_ps`) and gives it to the path out of it (`time given to "
        "startpoint`), whose arrival is then the whole path's from the rising edge. OpenSTA's min_pulse_width "
        "check of every clock pin passes at every high phase used (it fails the run otherwise).", "",
        "OpenSTA 3.1's `write_path_spice` cannot export these paths (measured on lpipe5_5 at tt): on the borrow path "
        "it crashes (SIGSEGV, an empty deck); on the launch path it writes a deck whose clock starts low, so the "
        "latch is transparent at the operating point, with the latch's D a constant at the new value: Q holds the "
        "new value from the start and never makes the path's edge (run in ngspice for 12 ns, both edges: Q within "
        "1.6 mV of D's rail). The SPICE side is Lucor's deck of the whole design "
        "(`templates/design_path.sp`, as the reset pipelines' clear path: every instance, the SPEF's RC, the check "
        "settings), the same `.meas` lines; each stage also alone (`isolated`: its input pin cut from its net, the "
        "header's ramp at OpenSTA's input transition; for the clock inverter and GATE the latch opaque until the "
        "ramp, holding the old value). Errors (STA - SPICE) / SPICE; `waveform`: in-path vs alone.", "",
        f"Bounds (the pipelines', lucor/correlate/paths.py): whole path {100 * PATH_TOL:.0f} %, stage delay "
        f"{100 * STAGE_TOL:.0f} % ({100 * WAVE_DELAY_TOL:.0f} % where in-path vs alone differs by more than "
        f"{100 * STAGE_TOL:.0f} %), stage transitions {100 * STAGE_TOL:.0f} % (their misses a row of "
        "tests/unmet.toml, as the pipelines').", "",
        md_table(summ), "",
        "## Whole paths (ps)", "", md_table(arr), "",
        "## The latch's stage (GATE->Q on launch paths, D->Q on borrow paths)", "",
        "Stage delay (ps), `latch_q` the latch's output edge. `isolated`: the latch alone in the design, its input "
        "pin (GATE or D) on the header's ramp at OpenSTA's transition; `held_d` (GATE only): the same with its D "
        "pin cut from its net and held by an ideal source at the new value, as the GATE->Q arc was characterised. "
        "`table_err` = STA vs held_d (the table's own error in situ), `d_driver` = isolated vs held_d: what the real "
        "D driver adds when the opening enable connects it, through the input transmission gate, to the storage "
        "node holding the old value -- a load on D's driver that no NLDM arc or pin capacitance carries.", "",
        md_table(lat), "",
        f"The latch's output transition: worst {100 * lat_slew.err.abs().max():.2f} % over {len(lat_slew)} "
        f"(in path), {100 * lat_slew.iso_err.abs().max():.2f} % alone.", "",
        "## Stage delays and arrivals outside their bound", "",
        md_table(bad) if len(bad) else "(none)", "",
        f"Stage transitions outside {100 * STAGE_TOL:.0f} %: {int((~slews.ok).sum())} of {len(slews)}.", "",
        f"ngspice analysis: {df.attrs.get('sim_time', 0):.0f} s.", "",
    ]
    if study is not None:
        lines += [
            f"## When the latch opens (SETTLE = {SETTLE:g}, LEAD = {LEAD:g})", "",
            f"{STUDY_DESIGN.top}, the clock's high phase set with other factors (in units of OpenSTA's GATE->Q "
            f"delay, {study.attrs.get('gate_q_ps', float('nan')):.1f} ps): the latch's stage delay in SPICE "
            "(`move_ps` from the largest factor's) and OpenSTA's errors. The factor used is where the latch's delay "
            "has settled: the latch wholly open before the data (borrow) as D->Q was characterised, the data "
            "settled before the opening (launch).", "",
            md_table(study_table(study)), ""]
        for kind, f, msg in study.attrs.get("not_borrowed", []):
            why = ("the clock's high phase falls under the flip-flops' min_pulse_width" if "min_pulse_width" in msg
                   else "OpenSTA's worst path to the capturing D is not the borrowed one: with the data that close "
                        "behind the opening, the path the latch launches (GATE->Q from the opening) arrives later "
                        "than D->Q, and OpenSTA times the later of the two")
            lines += [f"- {kind} at {f:g} x: not run -- {why} (`{msg}`)."]
        if study.attrs.get("not_borrowed"):
            lines.append("")
    if notes:
        lines += [notes, ""]
    path.write_text("\n".join(lines) + "\n")


# --- the opening's margin -----------------------------------------------------------

STUDY_FACTORS = (0.25, 0.5, 1.0, 1.5, 2.0, 2.5)
STUDY_DESIGN = LatchPipeline(10, 10)


def opening_study(env, libs, workdir: Path, executor=None, pipe=STUDY_DESIGN, factors=STUDY_FACTORS,
                  slew=None) -> pd.DataFrame:
    """The latch's stage delay (SPICE, in the whole-design deck) and the
    whole path's STA error against SETTLE / LEAD (the opening's distance
    from the data, in GATE->Q delays): the factor chosen is where the
    latch's delay has settled, i.e. the latch is fully closed-then-opened
    (launch) or fully open (borrow) as its arcs were characterised."""
    workdir, slew, cells_file = path_workdir(env, workdir, slew)
    work, v, spef = design_files(pipe, workdir)
    pr = probe(env, pipe, libs, work, v, spef, slew)
    runs, not_borrowed = [], []
    for kind in KINDS:
        for f in factors:
            sub = work / f"{kind}_{f:g}"
            sub.mkdir(parents=True, exist_ok=True)
            try:
                got = timed(env, pipe, libs, sub, v, spef, slew, kind, pr.high(kind, f), cells_file, isolate=())
            except (LatchPathError, DesignError) as e:
                # the data so close behind the opening that OpenSTA's worst path
                # to the capturing D is the one the latch launches (GATE->Q), not
                # the borrowed one; or a high phase under the flip-flops'
                # min_pulse_width: recorded, not run
                not_borrowed.append((kind, f, str(e).splitlines()[0]))
                continue
            runs += [(kind, f, r) for r in got]
    results = run_decks([r.run.deck for _, _, r in runs], executor)
    df = pd.concat([compare(env, [r.run], [res], {}).assign(path=k, factor=f)
                    for (k, f, r), res in zip(runs, results)], ignore_index=True)
    df.attrs["gate_q_ps"] = pr.gate_q * env.t * 1e12
    df.attrs["not_borrowed"] = not_borrowed
    return df
