"""Pipeline path correlation: OpenSTA (report_checks, report_dcalc,
write_path_spice) against ngspice runs of the decks OpenSTA exports.

For N = 2..10 inverters and both edges at the capturing D, OpenSTA times
the path DFF -> N FO-2 inverters -> DFF over our merged Liberty and a SPEF,
and writes the path as a SPICE deck.  Lucor appends a measurement tail
(lucor/decks/templates/path_tail.sp) and runs it through the cached runner.
Compared, signed and relative to SPICE:
  * arrival at the capturing D (clock port 50% -> D 50%) vs report_checks;
  * each stage's delay (input pin 50% -> driver pin 50%) and driver-pin
    transition vs report_dcalc of that arc.

Why OpenSTA gets a port-only subcircuit file: write_path_spice (OpenSTA
3.1) takes the last token of every `X` line inside a path cell's subckt as
a cell it must find in the file, and our cell netlists instantiate the kit's
devices (`X... sky130_fd_pr__nfet_01v8 w=.. l=..`), whose last token is a
parameter.  So OpenSTA reads `.subckt`/`.ends` shells of the same cells
(for the port order), and the written deck's include of the shells is
pointed at the full netlists before simulation.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from ..cells.table import CELLS, subckt_library
from ..characterise.common import fmt
from ..paths.design import Pipeline
from ..sim.runner import Deck, render_template, run_decks
from ..sta.dcalc import parse_dcalc
from ..sta.runner import run_sta

PATH_TOL = 0.10          # whole-path arrival
STAGE_TOL = 0.05         # per-stage delay (and transition)
ABS_FLOOR_PS = 1.0       # per-stage values under SMALL_PS: max(5%, 1 ps) (time-step noise)
SMALL_PS = 20.0
N_RANGE = range(2, 11)
EDGES = ("rise", "fall")
CLOCK_PERIOD_NS = 10.0   # long enough that the path never meets the next edge


def flip(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def shell_library(cells) -> str:
    """`.subckt`/`.ends` lines only (port order), for OpenSTA's reader."""
    out = []
    for line in subckt_library(cells).splitlines():
        if re.match(r"^\.(subckt|ends)\b", line, re.I):
            out.append(line)
    return "\n".join(out) + "\n"


@dataclass
class PathRun:
    pipe: Pipeline
    edge: str                 # edge at the capturing D
    deck: Deck
    nodes: list               # [(node, edge)] measured, in path order
    stages: list              # [(inst, from, to, in_edge, out_edge)]
    sta_arrival: float        # s
    dcalc: dict               # "edge:inst" -> blocks


def stage_edges(pipe: Pipeline, edge: str) -> list:
    e0 = edge if pipe.n % 2 == 0 else flip(edge)       # edge at the launching Q
    out, e_in, e_out = [], "rise", e0
    for inst, frm, to in pipe.stages():
        out.append((inst, frm, to, e_in, e_out))
        e_in, e_out = e_out, flip(e_out)
    return out


def prepare(setup, pipe: Pipeline, libs, workdir: Path, slew: float, cells_file: Path) -> list:
    """Run OpenSTA for one pipeline; returns one PathRun per edge."""
    work = Path(workdir) / pipe.top
    work.mkdir(parents=True, exist_ok=True)
    v = work / f"{pipe.top}.v"
    v.write_text(pipe.verilog())
    spef = work / f"{pipe.top}.spef"
    spef.write_text(pipe.spef())
    shell = work / "cells_shell.spice"
    shell.write_text(shell_library([CELLS[pipe.inv], CELLS[pipe.dff]]))
    stages = [[inst, frm, to] for inst, frm, to in pipe.stages()]
    out = run_sta("paths.tcl", dict(libs=[str(Path(x).resolve()) for x in libs], verilog=str(v), top=pipe.top,
                                    spef=str(spef), period=CLOCK_PERIOD_NS * 1e-9 / setup.t, slew=slew,
                                    edges=list(EDGES), stages=stages, endpoint="u_c/D", out_dir=str(work),
                                    shell_subckt=str(shell), models=setup.models), work / "sta")
    dcalc = parse_dcalc(out)
    run_sta("read_sdf.tcl", dict(libs=[str(Path(x).resolve()) for x in libs], verilog=str(v), top=pipe.top,
                                 spef=str(spef), sdf=str(work / f"{pipe.top}.sdf")), work / "sta_sdf")
    runs = []
    for edge in EDGES:
        checks = json.loads((work / f"checks_{edge}.json").read_text())["checks"][0]
        end = checks["source_path"][-1]
        if end["pin"] != "u_c/D":
            raise RuntimeError(f"{pipe.top} {edge}: report_checks path ends at {end['pin']}")
        raw = (work / f"path_{edge}_1.sp").read_text()
        st = stage_edges(pipe, edge)
        deck = path_deck(setup, pipe, edge, raw, st, cells_file, float(end["arrival"]))
        nodes = _nodes(st)
        runs.append(PathRun(pipe, edge, deck, nodes, st, float(end["arrival"]), dcalc))
    return runs


def _nodes(stages) -> list:
    nodes = []
    for inst, frm, to, e_in, e_out in stages:
        nodes += [(f"{inst}/{frm}", e_in), (f"{inst}/{to}", e_out)]
    nodes.append(("u_c/D", nodes[-1][1]))
    return nodes


def path_deck(setup, pipe, edge, raw: str, stages, cells_file: Path, arrival_s: float) -> Deck:
    c = setup.corner
    vdd, trip = c.voltage, c.trip
    body = []
    for line in raw.splitlines():
        low = line.strip().lower()
        if low.startswith((".tran", ".print")) or low == ".end":
            continue
        if low.startswith(".include") and ".subckt" in low:
            line = f'.include "{cells_file}"'
        body.append(line)
    nodes = _nodes(stages)
    meas, echo = [], []
    for i, (node, e) in enumerate(nodes):
        th = (trip.input_rise if e == "rise" else trip.input_fall) * vdd
        meas.append(f"meas tran t{i} when v({node})={fmt(th)} {e}=1")
        echo.append(f"$&t{i}")
        lo = (trip.slew_low_rise if e == "rise" else trip.slew_low_fall) * vdd
        hi = (trip.slew_high_rise if e == "rise" else trip.slew_high_fall) * vdd
        a, b = (lo, hi) if e == "rise" else (hi, lo)
        meas.append(f"meas tran s{i} trig v({node}) val={fmt(a)} {e}=1 targ v({node}) val={fmt(b)} {e}=1")
        echo.append(f"$&s{i}")
    q0_old = 0 if stages[0][4] == "rise" else 1          # launching Q before the edge
    dff_inst = stages[0][0]
    title = f"{pipe.top} {edge} at D ({pipe.n} x {pipe.inv} FO-2)"
    tail = render_template(
        "path_tail.sp", title=title, launch_state_node=f"xstage2.x{dff_inst}.s",
        launch_state_v=fmt(vdd * (1 - q0_old)), endpoint="u_c/D", clock_node="clk",
        dff=pipe.dff, vdd=fmt(vdd), tstep=fmt(1e-12), tstop=fmt(1e-9 + 2 * arrival_s),
        th_clk=fmt(trip.input_rise * vdd), meas="\n".join(meas), echo=" ".join(echo))
    text = f"* Lucor path deck: {title}\n" + "\n".join(body) + "\n" + tail
    return Deck(name=title, text=text, expect=(("path", 1 + 2 * len(nodes)),))


def compare(setup, runs: list, results: list) -> pd.DataFrame:
    rows = []
    derate = setup.corner.trip.slew_derate
    t = setup.t
    for r, res in zip(runs, results):
        vals = res["path"]
        t_clk, rest = vals[0], vals[1:]
        times = {n: rest[2 * i] for i, (n, _) in enumerate(r.nodes)}
        slews = {n: abs(rest[2 * i + 1]) / derate for i, (n, _) in enumerate(r.nodes)}
        sp_arr = times["u_c/D"] - t_clk
        rows.append(dict(n=r.pipe.n, edge=r.edge, kind="path_arrival", stage="u_c/D",
                         sta=r.sta_arrival * 1e12, spice=sp_arr * 1e12))
        for inst, frm, to, e_in, e_out in r.stages:
            blocks = [b for b in r.dcalc[f"{r.edge}:{inst}"] if b["to_edge"] == e_out
                      and b["from_edge"] == e_in]
            if len(blocks) != 1:
                raise RuntimeError(f"{r.deck.name}: report_dcalc gave {len(blocks)} arcs for {inst} {e_in}->{e_out}")
            b = blocks[0]
            sp_d = times[f"{inst}/{to}"] - times[f"{inst}/{frm}"]
            rows.append(dict(n=r.pipe.n, edge=r.edge, kind="stage_delay", stage=inst,
                             sta=b["delay"] * t * 1e12, spice=sp_d * 1e12))
            rows.append(dict(n=r.pipe.n, edge=r.edge, kind="stage_slew", stage=inst,
                             sta=b["slew"] * t * 1e12, spice=slews[f"{inst}/{to}"] * 1e12))
    df = pd.DataFrame(rows)
    df["err"] = (df.sta - df.spice) / df.spice
    tol = np.where(df.kind == "path_arrival", PATH_TOL, STAGE_TOL)
    bound = np.maximum(tol * df.spice.abs(), np.where(df.spice.abs() < SMALL_PS, ABS_FLOOR_PS, 0))
    df["bound_ps"] = bound
    df["ok"] = (df.sta - df.spice).abs() <= bound
    return df


def run_paths(setup, libs, workdir: Path, executor=None, cache=None, ns=N_RANGE, slew=None,
              overrides=None) -> pd.DataFrame:
    """All pipelines; `overrides` plants size faults in the *simulated*
    netlists only (the Liberty stays as characterised)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    slew = slew if slew is not None else setup.corner.transition_grid[len(setup.corner.transition_grid) // 2]
    cells_file = (workdir / "cells.spice").resolve()
    cells_file.write_text(subckt_library(list(CELLS.values()), overrides))
    runs = []
    for n in ns:
        runs += prepare(setup, Pipeline(n), libs, workdir, slew, cells_file)
    results = run_decks([r.deck for r in runs], executor, cache)
    return compare(setup, runs, results)
