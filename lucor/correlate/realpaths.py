"""Paths through real logic: designs of our own
(tests/cases/realpaths/*.v) synthesised by Yosys onto the merged library,
timed in OpenSTA with a set clock, the chosen paths exported with
write_path_spice and simulated in ngspice with the check settings.

Paths: the worst path to each of the COUNT worst setup (max) endpoints, to
each of the COUNT worst hold (min) endpoints launched by a flip-flop, and
the PORT_COUNT worst (max and min) that start at a data input port and pass
at least one cell.  A path into D straight from a port (no cell) is not
a path through logic and is left out.

Like for like: write_path_spice (OpenSTA 3.1) sensitises each stage with
the first cube of the function's Boolean difference, not with the `when`
of the arc OpenSTA timed.  Lucor reads OpenSTA's arc back (the report_dcalc
timing group whose delay is the path report's increment) and sets the
stage's side inputs in the deck to that arc's state; the exported state is
recorded beside it (`deck_state`) and, in the full run, the path as exported
is simulated too.

Per stage, with e = STA - SPICE(in path) split into four measured parts
(each in ps and as a fraction of the in-path SPICE delay; they add up to e):
  table     STA - SPICE of the cell alone (`realpath_stage.sp`): ramp of
            OpenSTA's input transition, side inputs at its arc's state,
            one capacitor of its Ceff -- the table's own error;
  receivers that alone-run - the stage in the path (stage and the next one
            kept, the same ramp at its input): real receivers and the RC
            against one lumped capacitor;
  slew      the stage in the path at OpenSTA's propagated (merged) slew
            minus at the slew of the path's own arc into the pin (run only
            where they differ by more than SLEW_MERGE_MIN): STA's graph-based
            slew merging;
  waveform  the rest: the ramp at the arc's own slew vs the real waveform
            of the previous stage in the path (and the previous stage's
            own slew error).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from ..cells.table import CELLS, evaluate, sensitising_states
from ..characterise.common import fmt
from ..designs.realdesign import CLOCK, DESIGNS, Netlist, synthesise
from ..sim.runner import Deck, render_template, run_decks
from ..sta.dcalc import parse_dcalc
from ..sta.runner import StaError, run_sta
from .paths import (ABS_FLOOR_PS, PATH_STEP_S, SMALL_PS, _measure, _times, capture_line, exported_body, path_workdir,
                    shell_library)

PATH_TOL = 0.10            # whole-path arrival (setup, hold, from ports)
HOLD_OPTIMISM = 0.02       # hold: STA arrival may not exceed SPICE by more
STAGE_TOL = 0.05           # the table part of a stage (the real-path check's mark)
COUNT = 10                 # worst setup / hold endpoints
PORT_COUNT = 5             # worst from-port paths, max and min each
PORT_SEARCH = 60           # from-port paths asked for before the no-cell ones are dropped
CLOCK_PERIOD_NS = 10.0     # longer than any path: the path never meets the next edge
SLEW_MERGE_MIN = 0.01      # merged vs own slew differing by less: no slew-merge run
T0_S = 0.2e-9              # 50 % crossing of a stage's input ramp
MATCH_NS = 2e-6            # the exported path vs the listed one (6 digits)
# report_dcalc's delay of OpenSTA's arc (-max / -min as the path) vs the
# path report's increment: equal to 6 digits at combinational stages, up
# to 0.11 ps apart at heavily loaded CLK->Q stages (measured, alu4); the
# stage's STA delay is the path report's increment (what the arrival sums).
ARC_MATCH_NS = 0.2e-3
KINDS = ("setup", "hold", "port setup", "port hold")


class RealPathError(RuntimeError):
    pass


@dataclass(frozen=True)
class PinPoint:
    pin: str
    cell: str                 # cell name, "in" for a port
    edge: str                 # rise | fall
    slew: float               # STA, time units
    time: float               # STA arrival, time units


@dataclass(frozen=True)
class Stage:
    inst: str
    cell: str
    frm: str
    to: str
    e_in: str
    e_out: str
    sta_delay: float          # time units (the path report's increment)
    sta_slew: float           # at the driver pin
    input_slew: float         # OpenSTA's propagated transition at the input pin
    own_slew: float | None    # the previous stage's arc's slew (None for the first)
    ceff: float               # capacitance units
    sta_state: tuple          # ((pin, 0|1), ...) of OpenSTA's arc
    deck_state: tuple = ()    # what write_path_spice applied
    when: str = ""


@dataclass(frozen=True)
class TimedPath:
    design: str
    kind: str                 # one of KINDS
    pid: str
    start: str                # clock port or data input port (the deck's source node)
    from_pin: str             # -from of the path (flop CLK pin or port)
    from_edge: str
    endpoint: str             # flip-flop D pin
    end_edge: str
    arrival: float            # STA, time units, from the clock edge at the port
    pins: tuple               # PinPoint, data path
    stages: tuple = ()        # Stage

    @property
    def delay(self) -> str:
        return "min" if self.kind.endswith("hold") else "max"


# --------------------------------------------------------------- parsing
_ROW = re.compile(r"^\s*([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")


def parse_path_text(text: str) -> list:
    """report_checks -format full -fields {slew input_pins}: one list of
    PinPoint per path (the data path, after the clock / input delay lines,
    up to `data arrival time`)."""
    paths = []
    for block in text.split("Startpoint:")[1:]:
        pts, inside = [], False
        for line in block.splitlines():
            if "clock network delay" in line or "input external delay" in line:
                inside = True
                continue
            if "data arrival time" in line:
                break
            m = _ROW.match(line)
            if inside and m:
                slew, _, time, e, pin, cell = m.groups()
                pts.append(PinPoint(pin, cell, "rise" if e == "^" else "fall", float(slew), float(time)))
        if not pts:
            raise StaError(f"report_checks: no data path in block {block[:200]!r}")
        paths.append(pts)
    return paths


def _stage_pins(pins) -> list:
    """(inst, from_pin, to_pin, in PinPoint, out PinPoint) per cell on the
    path; the first pin may be a port (a stage only from the next pair on)."""
    out, k = [], 0
    if pins[0].cell == "in":
        k = 1                                   # port, then the first load pin
    while k + 1 < len(pins):
        a, b = pins[k], pins[k + 1]
        ia, ib = a.pin.split("/")[0], b.pin.split("/")[0]
        if ia != ib:
            break                               # the endpoint (D) is last
        out.append((ia, a.pin.split("/")[1], b.pin.split("/")[1], a, b))
        k += 2
    return out


def parse_state(cond: str) -> dict:
    """'A1&!A2' (or OpenSTA's 'A1*!A2') -> {'A1': 1, 'A2': 0}."""
    out = {}
    for t in re.split(r"[&*]", cond.replace(" ", "")):
        if t:
            out[t.lstrip("!")] = 0 if t.startswith("!") else 1
    return out


def choose_arc(blocks: list, stage_pins, delay_inc: float, label: str) -> dict:
    """OpenSTA's arc: the report_dcalc block of the stage's edges whose delay
    is the path report's increment (the worst `when` for max, the least for
    min; any of equal delay)."""
    inst, frm, to, a, b = stage_pins
    cand = [x for x in blocks if x["from_edge"] == a.edge and x["to_edge"] == b.edge]
    if not cand:
        raise RealPathError(f"{label}: report_dcalc has no {a.edge}->{b.edge} arc for {inst} {frm}->{to}")
    best = min(cand, key=lambda x: abs(x["delay"] - delay_inc))
    if abs(best["delay"] - delay_inc) > ARC_MATCH_NS:
        raise RealPathError(f"{label}: {inst} {frm}->{to}: no arc's delay is the path's increment "
                            f"{delay_inc} ({[x['delay'] for x in cand]})")
    return best


# ------------------------------------------------------------ OpenSTA side
@dataclass
class DesignRun:
    netlist: Netlist
    work: Path
    paths: list = field(default_factory=list)       # TimedPath
    raw: dict = field(default_factory=dict)          # pid -> exported deck text


def _sta_vars(env, libs, nl: Netlist, work: Path, slew: float) -> dict:
    return dict(libs=[str(Path(x).resolve()) for x in libs], verilog=str(work / f"{nl.top}.v"), top=nl.top,
                spef=str(work / f"{nl.top}.spef"), clock=CLOCK, period=CLOCK_PERIOD_NS * 1e-9 / env.t,
                slew=slew, data_inputs=[p for p in nl.inputs if p != CLOCK])


def list_paths(env, libs, nl: Netlist, work: Path, slew: float, count=COUNT, port_count=PORT_COUNT) -> list:
    """The paths to correlate (TimedPath without stages), by kind."""
    out = run_sta("realpaths_list.tcl", dict(_sta_vars(env, libs, nl, work, slew), count=count,
                                             port_search=PORT_SEARCH, out_dir=str(work)), work / "sta_list")
    if "LUCOR_DONE" not in out:
        raise StaError(f"realpaths_list.tcl for {nl.top}: no LUCOR_DONE")
    chosen = []
    for kind, name, n in (("setup", "max", count), ("hold", "min", count),
                          ("port setup", "port_max", port_count), ("port hold", "port_min", port_count)):
        got = 0
        for pins in parse_path_text((work / f"list_{name}.txt").read_text()):
            if got >= n:
                break
            if not _stage_pins(pins):
                continue                         # straight from a port into D
            port = pins[0].cell == "in"
            if kind.startswith("port") != port:
                continue
            first = pins[0].pin
            inst = first.split("/")[0]
            from_pin = first if port else f"{inst}/{CELLS[pins[0].cell].pin('CLK').name}"
            pid = f"{nl.top}_{kind.replace(' ', '_')}_{got}"
            chosen.append(TimedPath(nl.top, kind, pid, first if port else CLOCK, from_pin,
                                    pins[0].edge if port else "rise", pins[-1].pin, pins[-1].edge,
                                    pins[-1].time, tuple(pins)))
            got += 1
        if got < min(n, 1) and not kind.startswith("port"):   # alu4, mux4: every input is registered
            raise RealPathError(f"{nl.top}: no {kind} path through a cell")
    return chosen


def export(env, libs, nl: Netlist, work: Path, slew: float, chosen: list, shell: Path) -> DesignRun:
    """Time each chosen path again on its own (-from/-to, edges), read
    report_dcalc of each stage, write the deck; check the path is the one
    listed (same pins, same arrival)."""
    specs = []
    for p in chosen:
        from_opt = "-from" if p.start == CLOCK else f"-{p.from_edge}_from"
        st = [[i, f, t] for i, f, t, _, _ in _stage_pins(p.pins)]
        # through every stage's input pin and edge: the path exported is the
        # one listed, where another from the same start to the same end ties
        # with it or times worse (its arrival checked below)
        through = [[f"-{a.edge}_through", f"{i}/{f}"] for i, f, _, a, _ in _stage_pins(p.pins)]
        specs.append([p.pid, p.delay, from_opt, p.from_pin, f"-{p.end_edge}_to", p.endpoint, st, through])
    out = run_sta("realpaths_export.tcl", dict(_sta_vars(env, libs, nl, work, slew), paths=specs,
                                               out_dir=str(work), shell_subckt=str(shell), models=env.models),
                  work / "sta_export")
    dcalc = parse_dcalc(out)
    run = DesignRun(nl, work)
    for p in chosen:
        again = parse_path_text((work / f"checks_{p.pid}.txt").read_text())[0]
        if [(x.pin, x.edge) for x in again] != [(x.pin, x.edge) for x in p.pins] or \
                abs(again[-1].time - p.arrival) > MATCH_NS:
            raise RealPathError(f"{p.pid}: the exported path is not the listed one "
                                f"({[x.pin for x in again]} vs {[x.pin for x in p.pins]})")
        raw = (work / f"path_{p.pid}_1.sp").read_text()
        stages, prev = [], None
        for sp in _stage_pins(p.pins):
            inst, frm, to, a, b = sp
            blk = choose_arc(dcalc[f"{p.pid}:{inst}"], sp, b.time - a.time, p.pid)
            cell = CELLS[b.cell]
            if cell.is_sequential:
                state = {}
            elif blk["when"]:
                state = parse_state(blk["when"])
            else:
                states = sensitising_states(cell, frm, to)
                if len(states) != 1:
                    raise RealPathError(f"{p.pid}: {inst} {frm}->{to} has {len(states)} states and no when")
                state = states[0]
            stages.append(Stage(inst, b.cell, frm, to, a.edge, b.edge, b.time - a.time, blk["slew"],
                                blk["input_slew"], prev, blk.get("ceff", np.nan), tuple(sorted(state.items())),
                                tuple(sorted(deck_state(raw, inst, cell).items())), blk["when"]))
            prev = blk["slew"]
        run.paths.append(TimedPath(**{**p.__dict__, "stages": tuple(stages)}))
        run.raw[p.pid] = raw
    return run


# ----------------------------------------------------------------- decks
_STAGE_LINE = re.compile(r"^xstage(\d+)\s+(\S+)\s+(\S+)", re.I)


def _stage_index(raw: str) -> dict:
    """driver pin node -> stage number of write_path_spice's `xstageN in out ...`."""
    return {m.group(3): int(m.group(1)) for m in map(_STAGE_LINE.match, raw.splitlines()) if m}


def _gate_block(raw: str, inst: str) -> tuple:
    """(first, last) line numbers of the `* Gate <inst>` block (up to the
    next comment)."""
    lines = raw.splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith(f"* Gate {inst} "):
            j = i + 1
            while j < len(lines) and not lines[j].startswith("*") and not lines[j].startswith(".ends"):
                j += 1
            return i, j
    raise RealPathError(f"exported deck has no gate {inst}")


def deck_state(raw: str, inst: str, cell) -> dict:
    """Side-input values write_path_spice applied to a path stage's gate."""
    a, b = _gate_block(raw, inst)
    out = {}
    for ln in raw.splitlines()[a:b]:
        m = re.match(rf"^v\d+\s+{re.escape(inst)}/(\w+)\s+0\s+([0-9.eE+-]+)\s*$", ln)
        if m and m.group(1) in cell.inputs:
            out[m.group(1)] = int(float(m.group(2)) > 0.5 * 1.0)
    return out


def set_states(raw: str, stages, vdd: float) -> str:
    """The exported deck with each stage's side inputs at OpenSTA's state."""
    lines = raw.splitlines()
    for st in stages:
        want = dict(st.sta_state)
        if not want:
            continue
        a, b = _gate_block(raw, st.inst)
        seen = set()
        for i in range(a, b):
            m = re.match(rf"^(v\d+)\s+{re.escape(st.inst)}/(\w+)\s+0\s+\S+\s*$", lines[i])
            if m and m.group(2) in want:
                lines[i] = f"{m.group(1)} {st.inst}/{m.group(2)} 0 {fmt(vdd * want[m.group(2)])}"
                seen.add(m.group(2))
        if seen != set(want):
            raise RealPathError(f"{st.inst}: deck sets {sorted(seen)}, OpenSTA's arc has {sorted(want)}")
    return "\n".join(lines) + "\n"


def _body(raw: str, cells_file: Path, keep: set | None = None) -> list:
    """paths.exported_body, and (when `keep` names the stages kept) without
    the input source and the other stages."""
    in_source = False

    def drop(line, low):
        nonlocal in_source
        if low.startswith("* input source"):
            in_source = True
        if low.startswith("* stage instances"):
            in_source = False
        if keep is None:
            return None
        if in_source and re.match(r"^v\w*\s", low):
            return "source"
        m = _STAGE_LINE.match(line)
        return True if m and int(m.group(1)) not in keep else None
    return exported_body(raw, cells_file, drop)


def _capture(p: TimedPath) -> str:
    return capture_line("lucor_dfxtp_1", p.endpoint, "0" if p.delay == "max" else "VCAP_PWR")


def _ic(env, raw: str, p: TimedPath, st: Stage) -> str:
    if not CELLS[st.cell].is_sequential:
        return ""
    n = _stage_index(raw)[f"{st.inst}/{st.to}"]
    q_old = 0 if st.e_out == "rise" else 1
    return f".ic v(xstage{n}.x{st.inst}.s)={fmt(env.corner.voltage * (1 - q_old))}"


def _tail(env, title, nodes, ic, tstop, extra, capture) -> tuple:
    meas, echo = _measure(env, nodes)
    return render_template(
        "realpath_tail.sp", title=title, ic=ic, extra=extra, capture=capture, vdd=fmt(env.corner.voltage),
        temp=fmt(env.corner.temperature),
        # check family (lucor/sim/numerics.py CHECK) at the pipeline paths' step
        # (paths.PATH_STEP_S, whose step/4 movement is in reports/convergence.md)
        tstep=fmt(PATH_STEP_S * env.check.step_scale), tstop=fmt(tstop), meas=meas, echo=echo,
        options=env.check.options())


def path_nodes(p: TimedPath) -> list:
    nodes = [(p.start, p.from_edge)]
    for st in p.stages:
        nodes += [(f"{st.inst}/{st.frm}", st.e_in), (f"{st.inst}/{st.to}", st.e_out)]
    nodes.append((p.endpoint, p.end_edge))
    return nodes


def path_deck(env, p: TimedPath, raw: str, cells_file: Path, as_exported=False) -> Deck:
    text = raw if as_exported else set_states(raw, p.stages, env.corner.voltage)
    body = _body(text, cells_file)
    title = f"{p.pid} {p.kind} {p.end_edge} at {p.endpoint}" + (" (as exported)" if as_exported else "")
    tail = _tail(env, title, path_nodes(p), _ic(env, raw, p, p.stages[0]),
                 1.5e-9 + 2 * p.arrival * env.t, "", _capture(p))
    return Deck(name=title, text=f"* Lucor real path deck: {title}\n" + "\n".join(body) + "\n" + tail,
                expect=(("path", 2 * len(path_nodes(p))),))


def _ramp(env, node, edge, slew, name="VRAMP") -> tuple:
    c = env.corner
    vdd = c.voltage
    tr = c.driver.full_swing_time(slew) * env.t
    th = c.trip.input_rise if edge == "rise" else 1 - c.trip.input_fall
    start = T0_S - th * tr
    v0, v1 = (0, vdd) if edge == "rise" else (vdd, 0)
    return (f"{name} {node} 0 pwl(0 {fmt(v0)} {fmt(start)} {fmt(v0)} {fmt(start + tr)} {fmt(v1)})", tr)


def in_path_deck(env, p: TimedPath, raw: str, k: int, cells_file: Path, slew: float, tag: str) -> Deck:
    """Stage k in the path, driven by a ramp of `slew`: stage k and the
    next kept (the real receivers), everything before removed."""
    st = p.stages[k]
    idx = _stage_index(raw)
    n = idx[f"{st.inst}/{st.to}"]
    keep = {n, n + 1}
    text = set_states(raw, p.stages, env.corner.voltage)
    body = _body(text, cells_file, keep)
    ramp, tr = _ramp(env, f"{st.inst}/{st.frm}", st.e_in, slew)
    last = k == len(p.stages) - 1 or k + 1 == len(p.stages) - 1
    nodes = [(f"{st.inst}/{st.frm}", st.e_in), (f"{st.inst}/{st.to}", st.e_out)]
    title = f"{p.pid} stage {st.inst} in path, ramp {slew:.6g} ({tag})"
    tail = _tail(env, title, nodes, _ic(env, raw, p, st), T0_S + tr + 2e-9 + 3 * st.sta_delay * env.t,
                 ramp, _capture(p) if last else "")
    return Deck(name=title, text=f"* Lucor real path stage deck: {title}\n" + "\n".join(body) + "\n" + tail,
                expect=(("path", 4),))


def alone_deck(env, st: Stage, cells_file: Path) -> Deck:
    """The cell alone: ramp of OpenSTA's input transition, side inputs at
    its arc's state, one capacitor of OpenSTA's Ceff."""
    cell = CELLS[st.cell]
    vdd = env.corner.voltage
    inst = f"XDUT {' '.join(p for p in cell.ports[:-2])} VPWR VGND {cell.name}"
    sides, ic = [], ""
    if cell.is_sequential:
        d = 1 if st.e_out == "rise" else 0
        sides.append(f"VSIDE_D D 0 {fmt(vdd * d)}")
        ic = f".ic v(XDUT.s)={fmt(vdd * d)}"           # Q holds the old value (s = !Q)
    for pin, v in st.sta_state:
        sides.append(f"VSIDE_{pin} {pin} 0 {fmt(vdd * v)}")
    ramp, tr = _ramp(env, st.frm, st.e_in, st.input_slew)
    nodes = [(st.frm, st.e_in), (st.to, st.e_out)]
    meas, echo = _measure(env, nodes)
    title = (f"{st.cell} {st.frm}->{st.to} {st.e_in}/{st.e_out} {st.when or '-'} ramp {st.input_slew:.6g} "
             f"Ceff {st.ceff:.6g}")
    text = render_template(
        "realpath_stage.sp", title=title, models=env.models, cells=str(cells_file), options=env.check.options(),
        temp=fmt(env.corner.temperature),
        vdd=fmt(vdd), instance=inst, sides="\n".join(sides), ramp=ramp, out=st.to,
        cload=fmt(st.ceff * env.c), ic=ic, tstep=fmt(PATH_STEP_S * env.check.step_scale),
        tstop=fmt(T0_S + tr + 2e-9 + 3 * st.sta_delay * env.t), meas=meas, echo=echo)
    return Deck(name=title, text=text, expect=(("path", 4),))


# --------------------------------------------------------------- running
@dataclass
class Plan:
    paths: list                      # TimedPath
    raw: dict                        # pid -> exported deck
    decks: dict = field(default_factory=dict)   # name -> Deck (deduplicated)
    path_of: dict = field(default_factory=dict)  # pid -> deck name (OpenSTA's states)
    exported_of: dict = field(default_factory=dict)  # pid -> deck name (as exported), full run
    alone_of: dict = field(default_factory=dict)  # (pid, k) -> deck name
    merged_of: dict = field(default_factory=dict)  # (pid, k) -> in-path deck at the merged slew
    own_of: dict = field(default_factory=dict)     # (pid, k) -> in-path deck at the arc's own slew
    reversed: list = field(default_factory=list)   # pids whose exported states cannot make the path's edges


def prepare_design(env, libs, top: str, workdir: Path, slew: float, count=COUNT, port_count=PORT_COUNT,
                   liberty_for_synthesis=None) -> DesignRun:
    work = Path(workdir).resolve() / top
    work.mkdir(parents=True, exist_ok=True)
    nl = synthesise(top, Path(liberty_for_synthesis or libs[0]), work)
    (work / f"{top}.v").write_text(nl.verilog())
    (work / f"{top}.spef").write_text(nl.spef())
    shell = work / "cells_shell.spice"
    shell.write_text(shell_library(list(CELLS.values())))
    chosen = list_paths(env, libs, nl, work, slew, count, port_count)
    return export(env, libs, nl, work, slew, chosen, shell)


def _differs(st: Stage) -> bool:
    want = dict(st.sta_state)
    return bool(want) and want != {k: v for k, v in st.deck_state if k in want}


def makes_path_edge(st: Stage, state) -> bool:
    """Does the input edge of the stage, with the side inputs at `state`,
    make the path's output edge (from the cell's function)?  A flip-flop
    stage: yes (its D is set for the edge by write_path_spice)."""
    cell = CELLS[st.cell]
    if cell.is_sequential:
        return True
    s = dict(state)
    if set(s) != set(cell.inputs) - {st.frm}:
        return False
    fn = cell.pin(st.to).function
    before = evaluate(fn, {**s, st.frm: 0 if st.e_in == "rise" else 1})
    after = evaluate(fn, {**s, st.frm: 1 if st.e_in == "rise" else 0})
    return before != after and bool(after) == (st.e_out == "rise")


def plan(env, runs: list, cells_file: Path, decompose=True, as_exported=True, select=None) -> Plan:
    pl = Plan([], {})

    by_text = {}

    def add(deck):
        """One deck per text (paths share stages); names kept unique."""
        if deck.text in by_text:
            return by_text[deck.text]
        name, k = deck.name, 1
        while name in pl.decks:
            k += 1
            name = f"{deck.name} #{k}"
        pl.decks[name] = Deck(name=name, text=deck.text, expect=deck.expect)
        by_text[deck.text] = name
        return name

    for run in runs:
        for p in run.paths:
            if select is not None and p.pid not in select:
                continue
            raw = run.raw[p.pid]
            pl.paths.append(p)
            pl.raw[p.pid] = raw
            pl.path_of[p.pid] = add(path_deck(env, p, raw, cells_file))
            if as_exported and any(_differs(st) for st in p.stages):
                if all(makes_path_edge(st, st.deck_state) for st in p.stages):
                    pl.exported_of[p.pid] = add(path_deck(env, p, raw, cells_file, as_exported=True))
                else:
                    pl.reversed.append(p.pid)
            if not decompose:
                continue
            for k, st in enumerate(p.stages):
                pl.alone_of[(p.pid, k)] = add(alone_deck(env, st, cells_file))
                pl.merged_of[(p.pid, k)] = add(in_path_deck(env, p, raw, k, cells_file, st.input_slew, "merged"))
                if st.own_slew is not None and abs(st.input_slew - st.own_slew) > SLEW_MERGE_MIN * st.own_slew:
                    pl.own_of[(p.pid, k)] = add(in_path_deck(env, p, raw, k, cells_file, st.own_slew, "own"))
    return pl


def _stage_times(env, vals) -> tuple:
    t, s = _times(env, [("a", ""), ("b", "")], vals)
    return t["b"] - t["a"], s["b"]


def compare(env, pl: Plan, res: dict) -> pd.DataFrame:
    """One row per whole path and per stage; times in ps."""
    rows = []
    ps = 1e12
    for p in pl.paths:
        nodes = path_nodes(p)
        times, slews = _times(env, nodes, res[pl.path_of[p.pid]]["path"])
        sp = times[p.endpoint] - times[p.start]
        row = dict(design=p.design, kind=p.kind, pid=p.pid, what="path", stage=p.endpoint, cell="",
                   stages=len(p.stages), sta=p.arrival * env.t * ps, spice=sp * ps)
        if p.pid in pl.exported_of:
            et, _ = _times(env, nodes, res[pl.exported_of[p.pid]]["path"])
            row["spice_as_exported"] = (et[p.endpoint] - et[p.start]) * ps
        rows.append(row)
        for k, st in enumerate(p.stages):
            d = (times[f"{st.inst}/{st.to}"] - times[f"{st.inst}/{st.frm}"]) * ps
            r = dict(design=p.design, kind=p.kind, pid=p.pid, what="stage", stage=st.inst, cell=st.cell,
                     arc=f"{st.frm}->{st.to} {st.e_in}/{st.e_out}", when=st.when,
                     state_differs=_differs(st), exported_edge_ok=makes_path_edge(st, st.deck_state),
                     sta=st.sta_delay * env.t * ps, spice=d,
                     sta_slew_in=st.input_slew * env.t * ps,
                     own_slew_in=(st.own_slew * env.t * ps) if st.own_slew is not None else np.nan,
                     spice_slew_in=slews[f"{st.inst}/{st.frm}"] * ps)
            if (p.pid, k) in pl.alone_of:
                alone = _stage_times(env, res[pl.alone_of[(p.pid, k)]]["path"])[0] * ps
                merged = _stage_times(env, res[pl.merged_of[(p.pid, k)]]["path"])[0] * ps
                own = (_stage_times(env, res[pl.own_of[(p.pid, k)]]["path"])[0] * ps
                       if (p.pid, k) in pl.own_of else merged)
                r.update(alone=alone, merged=merged, own=own,
                         part_table=r["sta"] - alone, part_receivers=alone - merged,
                         part_slew=merged - own, part_waveform=own - d)
            rows.append(r)
    df = pd.DataFrame(rows)
    df["err"] = (df.sta - df.spice) / df.spice
    floor = np.where(df.spice.abs() < SMALL_PS, ABS_FLOOR_PS, 0.0)
    isp = df.what == "path"
    df["ok"] = True
    df.loc[isp, "ok"] = (df.sta - df.spice).abs()[isp] <= PATH_TOL * df.spice.abs()[isp]
    hold = isp & df.kind.str.endswith("hold")
    df["hold_optimism"] = np.where(hold, (df.sta - df.spice) / df.spice, np.nan)
    df.loc[hold, "ok"] &= df.hold_optimism[hold] <= HOLD_OPTIMISM
    if "part_table" in df:
        for part in ("table", "receivers", "slew", "waveform"):
            df[f"{part}_rel"] = df[f"part_{part}"] / df.spice
        st = ~isp
        df["table_bound_ps"] = np.where(st, np.maximum(STAGE_TOL * df.alone.abs(), floor), np.nan)
        df["table_ok"] = np.where(st, df.part_table.abs() <= df.table_bound_ps, True)
    return df


def run_realpaths(env, libs, workdir: Path, executor=None, cache=None, designs=DESIGNS, slew=None,
                  count=COUNT, port_count=PORT_COUNT, select=None, decompose=True, as_exported=True):
    workdir, slew, cells_file = path_workdir(env, workdir, slew)
    runs = [prepare_design(env, libs, d, workdir, slew, count, port_count) for d in designs]
    pl = plan(env, runs, cells_file, decompose, as_exported, select)
    names = list(pl.decks)
    results = run_decks([pl.decks[n] for n in names], executor, cache)
    res = dict(zip(names, results))
    df = compare(env, pl, res)
    df.attrs["slew"] = slew
    sim_time = sum(r.sim_time for r in results)
    return df, runs, pl, sim_time


# ---------------------------------------------------------------- report
# Measured once (counter4_setup_0 on the same flow with `read_spef` removed
# from both Tcl scripts): OpenSTA writes `R1 clk u19/CLK 1.000e-04` and the
# like on every net, and ngspice with the check settings fails the
# operating point ("Dynamic gmin stepping failed ... source stepping failed
# ... Transient op failed, timestep too small"), a SimulationError.  With
# the star SPEF (20 ohm per branch) every deck here converges.
NO_SPEF = ("Measured once on counter4_setup_0 with `read_spef` removed from both Tcl scripts: write_path_spice "
           "joins driver and load pins by 1e-4 ohm (`R1 clk u19/CLK 1.000e-04`, ...), and ngspice with the check "
           "settings fails the operating point (dynamic and true gmin stepping and source stepping fail, "
           "\"Transient op failed, timestep too small\"; Lucor raises SimulationError). With the star SPEF "
           "(20 ohm per pin branch, 1 fF per net: the pipelines' rule) every deck converges, so the SPEF is used "
           "rather than a wire resistance.")

def summary(df: pd.DataFrame) -> pd.DataFrame:
    """Per design and kind: whole-path error (worst signed, median |err|),
    hold optimism (worst (STA - SPICE) / SPICE of hold paths), outside."""
    p = df[df.what == "path"]
    rows = []
    for (d, k), g in p.groupby(["design", "kind"], sort=False):
        w = g.assign(a=g.err.abs()).sort_values("a").iloc[-1]
        rows.append(dict(design=d, kind=k, paths=len(g), worst=w.err, median_abs=g.err.abs().median(),
                         hold_optimism_worst=g.hold_optimism.max() if k.endswith("hold") else np.nan,
                         outside=int((~g.ok).sum())))
    return pd.DataFrame(rows)


def passes(df: pd.DataFrame) -> bool:
    return bool(df[df.what == "path"].ok.all())


def stage_split(df: pd.DataFrame) -> pd.DataFrame:
    """Per cell kind: the stage error and its four measured parts, as
    fractions of the in-path SPICE delay (worst signed by magnitude, median)."""
    st = df[(df.what == "stage") & df.part_table.notna()].drop_duplicates(["pid", "stage"])
    rows = []

    def worst(s):
        s = s.dropna()
        return s.iloc[s.abs().argmax()] if len(s) else np.nan

    for cell, g in st.groupby("cell"):
        row = dict(cell=cell.replace("lucor_", ""), stages=len(g), err_worst=worst(g.err),
                   err_median=g.err.median())
        for part in ("table", "receivers", "slew", "waveform"):
            row[f"{part}_worst"] = worst(g[f"{part}_rel"])
            row[f"{part}_median"] = g[f"{part}_rel"].median()
        rows.append(row)
    return pd.DataFrame(rows)


def write_report(df: pd.DataFrame, runs: list, path: Path, sim_time: float, wall: float, notes: str = ""):
    from ..designs.design import C_NET_FF, R_PIN_OHM
    from .plots import error_histograms
    from .report import md_table
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    png = path.with_suffix(".png")
    st = df[df.what == "stage"]
    groups = {c.replace("lucor_", ""): g.err for c, g in st.groupby("cell")}
    error_histograms(groups, png, "Stage delay, OpenSTA vs ngspice in the path, by cell kind", STAGE_TOL)
    pct = lambda v: "" if pd.isna(v) else f"{100 * v:+.2f}%"  # noqa: E731
    des = pd.DataFrame([dict(design=r.netlist.top, cells=len(r.netlist.instances),
                             mix=", ".join(f"{c.replace('lucor_', '')} {n}" for c, n in sorted(r.netlist.cells().items())),
                             paths=len(r.paths)) for r in runs])
    summ = summary(df)
    for c in ("worst", "median_abs", "hold_optimism_worst"):
        summ[c] = summ[c].map(pct)
    split = stage_split(df)
    for c in split.columns[2:]:
        split[c] = split[c].map(pct)
    p = df[df.what == "path"].copy()
    states = st[st.when.fillna("") != ""].drop_duplicates(["pid", "stage"])
    n_diff = int(states.state_differs.sum())
    exp = p[p.get("spice_as_exported", pd.Series(np.nan, index=p.index)).notna()] \
        if "spice_as_exported" in p else p.iloc[:0]
    rev = st[st.state_differs & ~st.exported_edge_ok.astype(bool)].drop_duplicates(["pid", "stage"])
    exp_lines = [f"At {len(rev)} of those stages ({', '.join(sorted(set(rev.cell.str.replace('lucor_', ''))))}) "
                 f"the exported state cannot make the path's output edge at all (no toggle, or the other edge); "
                 f"{rev.pid.nunique()} paths cannot be run as exported.", ""]
    if len(exp):
        e = exp.assign(move=(exp.spice_as_exported - exp.spice) / exp.spice)
        w = e.iloc[e.move.abs().argmax()]
        exp_lines += [f"Paths whose exported deck applies another state that still makes the path's edges: {len(e)}; simulated "
                     f"both ways, the SPICE arrival moves by up to {100 * w.move:+.2f}% ({w.pid}: "
                     f"{w.spice_as_exported:.1f} ps as exported, {w.spice:.1f} ps at OpenSTA's states)."]
    table = p[["pid", "kind", "stages", "sta", "spice", "err", "ok"]].copy()
    table["err"] = table.err.map(pct)
    bad_tab = st[~st.table_ok.astype(bool)] if "table_ok" in st else st.iloc[:0]
    lines = [
        "# Paths through real logic: OpenSTA vs ngspice", "",
        "Designs written by the project (`tests/cases/realpaths/*.v`), synthesised by Yosys (`synth`, "
        "`dfflibmap -liberty`, `abc -liberty`, `opt_clean`) onto the merged library and rewritten with scalar "
        "names (`lucor/designs/realdesign.py`); SPEF: every net a star, "
        f"{R_PIN_OHM:g} ohm per pin branch and {C_NET_FF:g} fF at the centre (the pipelines' rule). OpenSTA: "
        f"clock period {CLOCK_PERIOD_NS:g} ns, propagated, every input transition {df.attrs.get('slew', '')} ns, "
        "input delay 0. Chosen: the worst path to each of the "
        f"{COUNT} worst setup and hold endpoints launched by a flip-flop, and the {PORT_COUNT} worst setup and "
        "hold paths from a data input port through at least one cell. Each is exported with `write_path_spice` and "
        "run in ngspice with the check settings (`lucor/sim/numerics.py` CHECK, the pipeline paths' step "
        "`PATH_STEP_S`); the capturing flip-flop loads the endpoint with its clock low (setup) or high (hold). "
        "Arrival: clock (or input) port 50 % to D 50 %. Errors are (STA - SPICE) / SPICE.", "",
        "Without a SPEF OpenSTA writes 1e-4 ohm resistors between driver and load pins; ngspice then fails "
        "(see `No SPEF` below).", "",
        f"Marks: every whole path within {100 * PATH_TOL:.0f}%; no hold path whose STA arrival is later than SPICE's "
        f"by more than {100 * HOLD_OPTIMISM:.0f}% (hold never optimistic); the table part of each stage within "
        f"{100 * STAGE_TOL:.0f}% (1 ps under 20 ps).", "",
        f"ngspice: {len(df[df.what == 'path'])} paths, analysis time {sim_time:.0f} s, wall {wall:.0f} s.", "",
        md_table(des), "",
        f"![stage delay by cell kind]({png.name})", "",
        "## Whole paths by design and kind", "", md_table(summ), "",
        "## Side-input states", "",
        f"Stages through a pin with several `when` groups: {len(states)}; at {n_diff} of them write_path_spice's "
        "deck applied another state than the arc OpenSTA timed (it takes the first cube of the function's Boolean "
        "difference; at MUX2 S that can even reverse the output edge). Every deck here is run with OpenSTA's state "
        "(the report_dcalc group whose delay is the path's increment).", "",
    ] + exp_lines + ["",
        "## Where the stage error comes from", "",
        "Per stage, STA - SPICE(in path) = table + receivers + slew + waveform, each measured in ngspice: "
        "`table` STA vs the cell alone (ramp of OpenSTA's input transition, its arc's state, one capacitor of "
        "OpenSTA's Ceff); `receivers` alone vs in the path (the same ramp, the real receivers and RC, receivers' "
        "side inputs as exported); `slew` the in-path stage at OpenSTA's merged slew vs at the slew of the path's "
        f"own arc (run where they differ by more than {100 * SLEW_MERGE_MIN:.0f}%); `waveform` the rest (the real "
        "waveform of the previous stage, and its slew error). Fractions of the in-path SPICE delay.", "",
        md_table(split), "",
        f"Stages whose table part misses {100 * STAGE_TOL:.0f}%: {len(bad_tab)}.", "",
        "## Every path (ps)", "", md_table(table), "",
        "## No SPEF", "", NO_SPEF, "",
    ]
    if notes:
        lines += [notes, ""]
    path.write_text("\n".join(lines) + "\n")
