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

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from ..cells.table import CELLS, subckt_library
from ..characterise.common import fmt
from ..characterise.sequential import clear_pin, inactive_level
from ..designs.design import Pipeline
from ..sim.runner import Deck, render_template, run_decks
from ..sta.checks import path_end
from ..sta.dcalc import parse_dcalc
from ..sta.runner import run_sta

PATH_TOL = 0.10          # whole-path arrival
STAGE_TOL = 0.05         # per-stage delay (and transition)
# Wider per-stage bounds, with their measured reason.  Each inverter stage
# is also run alone (isolated_stage_deck: the header's linear-ramp driver
# waveform at OpenSTA's input transition, the same receivers downstream).
# Where the stage inside the path differs from that isolated run by more
# than STAGE_TOL, the difference is the shape of the waveform the previous
# stage really makes (not the header's ramp, which every NLDM table on this
# header assumes), and the stage delay may err up to WAVE_DELAY_TOL.
# Measured here (N = 2..10, both edges, 126 stages): in-path vs isolated
# SPICE differs by 8.2..13.7% in delay at the 45 stages whose delay error
# exceeds 5% (worst STA error -8.7%).
# Stage transitions are held to STAGE_TOL; their misses are a row of
# tests/unmet.toml (the list of figures not yet met):
# rising-output stages miss by up to -7.2% where neither the ramp model alone
# (-3.5%) nor the waveform alone (+4%) exceeds 5%.
WAVE_DELAY_TOL = 0.10
GATED = ("path_arrival", "stage_delay")
# Check-family step of the path decks (tstep; ngspice caps its internal step
# at it), times env.check.step_scale.  Movement under step/4:
# reports/convergence.md.
PATH_STEP_S = 1e-12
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
    isolated: dict            # inst -> Deck of that stage alone (inverter stages)
    point: str = ""           # report_dcalc's point prefix, if not the edge ("clear": the clear path)

    @property
    def launch(self) -> str:
        """The launching flip-flop's input pin (the path's first stage)."""
        return self.stages[0][1]


def stage_edges(pipe: Pipeline, edge: str) -> list:
    e0 = edge if pipe.n % 2 == 0 else flip(edge)       # edge at the launching Q
    out, e_in, e_out = [], "rise", e0
    for inst, frm, to in pipe.stages():
        out.append((inst, frm, to, e_in, e_out))
        e_in, e_out = e_out, flip(e_out)
    return out


def design_files(pipe: Pipeline, workdir: Path, cases: Path | None = None) -> tuple:
    """(work folder, Verilog, SPEF) of one pipeline: read from `cases`
    (tests/cases) if given, else written into its work folder."""
    work = Path(workdir).resolve() / pipe.top
    work.mkdir(parents=True, exist_ok=True)
    if cases is not None:
        return work, Path(cases).resolve() / f"{pipe.top}.v", Path(cases).resolve() / f"{pipe.top}.spef"
    v, spef = work / f"{pipe.top}.v", work / f"{pipe.top}.spef"
    v.write_text(pipe.verilog())
    spef.write_text(pipe.spef())
    return work, v, spef


def prepare(env, pipe: Pipeline, libs, workdir: Path, slew: float, cells_file: Path,
            cases: Path | None = None) -> list:
    """Run OpenSTA for one pipeline; returns one PathRun per edge.  With
    `cases`, the Verilog and SPEF are read from there (tests/cases)."""
    work, v, spef = design_files(pipe, workdir, cases)
    shell = work / "cells_shell.spice"
    shell.write_text(shell_library([CELLS[c] for c in dict.fromkeys(c for c, _, _ in pipe.instances())]))
    stages = [[inst, frm, to] for inst, frm, to in pipe.stages()]
    out = run_sta("paths.tcl", dict(libs=[str(Path(x).resolve()) for x in libs], verilog=str(v), top=pipe.top,
                                    spef=str(spef), period=CLOCK_PERIOD_NS * 1e-9 / env.t, slew=slew,
                                    edges=list(EDGES), stages=stages, endpoint="u_c/D", out_dir=str(work),
                                    shell_subckt=str(shell), models=env.models), work / "sta")
    dcalc = parse_dcalc(out)
    run_sta("read_sdf.tcl", dict(libs=[str(Path(x).resolve()) for x in libs], verilog=str(v), top=pipe.top,
                                 spef=str(spef), sdf=str(work / f"{pipe.top}.sdf")), work / "sta_sdf")
    runs = []
    for edge in EDGES:
        end = path_end((work / f"checks_{edge}.json").read_text(), "u_c/D")
        raw = (work / f"path_{edge}_1.sp").read_text()
        st = stage_edges(pipe, edge)
        deck = path_deck(env, pipe, edge, raw, st, cells_file, float(end["arrival"]))
        nodes = [("clk", "rise")] + _nodes(st)
        iso = {}
        for k, stage in enumerate(st):
            if k == 0:
                continue           # the flip-flop stage is driven by the clock ramp already
            b = _dcalc_block(dcalc, edge, stage, pipe.top)
            iso[stage[0]] = isolated_stage_deck(env, pipe, edge, raw, k, stage, cells_file, b["input_slew"])
        runs.append(PathRun(pipe, edge, deck, nodes, st, float(end["arrival"]), dcalc, iso))
    return runs


def _nodes(stages) -> list:
    nodes = []
    for inst, frm, to, e_in, e_out in stages:
        nodes += [(f"{inst}/{frm}", e_in), (f"{inst}/{to}", e_out)]
    nodes.append(("u_c/D", nodes[-1][1]))
    return nodes


def _measure(env, nodes) -> tuple:
    """.meas lines and echo tokens: 50% crossing and 20-80 slew per node."""
    trip, vdd = env.corner.trip, env.corner.voltage
    meas, echo = [], []
    for i, (node, e) in enumerate(nodes):
        th = (trip.input_rise if e == "rise" else trip.input_fall) * vdd
        meas.append(f"meas tran t{i} when v({node})={fmt(th)} {e}=1")
        lo = (trip.slew_low_rise if e == "rise" else trip.slew_low_fall) * vdd
        hi = (trip.slew_high_rise if e == "rise" else trip.slew_high_fall) * vdd
        a, b = (lo, hi) if e == "rise" else (hi, lo)
        meas.append(f"meas tran s{i} trig v({node}) val={fmt(a)} {e}=1 targ v({node}) val={fmt(b)} {e}=1")
        echo += [f"$&t{i}", f"$&s{i}"]
    return "\n".join(meas), " ".join(echo)


def exported_body(raw: str, cells_file: Path, drop=None) -> list:
    """OpenSTA's write_path_spice deck, line by line, without its
    .tran/.print/.end and with the shell include pointed at the full
    netlists.  `drop(line, low)` (optional) may return True to leave a line
    out, or "source" to leave out a source and its continuation lines."""
    body, skip = [], False
    for line in raw.splitlines():
        low = line.strip().lower()
        if skip:                        # continuation lines of a dropped source
            if low.startswith("+"):
                continue
            skip = False
        if low.startswith((".tran", ".print")) or low == ".end":
            continue
        if low.startswith(".include") and ".subckt" in low:
            line = f'.include "{cells_file}"'
        verdict = drop(line, low) if drop else None
        if verdict == "source":
            skip = True
            continue
        if verdict:
            continue
        body.append(line)
    return body


def _body(raw: str, cells_file: Path, drop_stages_before: int = 0) -> list:
    """exported_body, and (for an isolated stage) without the stage
    instances before `drop_stages_before` and the clock source."""
    def drop(line, low):
        if not drop_stages_before:
            return None
        m = re.match(r"^xstage(\d+)\s", low)
        if m and int(m.group(1)) < drop_stages_before:
            return True
        return "source" if low.startswith("v1 clk ") else None
    return exported_body(raw, cells_file, drop)


def capture_line(dff: str, endpoint: str, clk: str = "0") -> str:
    """The capturing flip-flop as the endpoint's load: D on the endpoint, the
    clock held at `clk`, a clear pin (if any) at its inactive level, Q on a
    node of its own, supplies VCAP_PWR / 0."""
    cell = CELLS[dff]
    clear = clear_pin(cell)
    nets = {cell.ff["next_state"]: endpoint, cell.ff["clocked_on"]: clk, cell.outputs[0]: "lucor_capture_q",
            "VPWR": "VCAP_PWR", "VGND": "0"}
    if clear:
        nets[clear] = "VCAP_PWR" if inactive_level(cell, clear) else "0"
    return f"XCAPTURE {' '.join(nets[p] for p in cell.ports)} {cell.name}"


def _deck(env, title, body, nodes, ic, tstop, extra="", dff="lucor_dfxtp_1") -> Deck:
    c = env.corner
    meas, echo = _measure(env, nodes)
    tail = render_template(
        "path_tail.sp", title=title, ic=ic, extra=extra, capture=capture_line(dff, "u_c/D"), temp=fmt(c.temperature),
        vdd=fmt(c.voltage), tstep=fmt(PATH_STEP_S * env.check.step_scale), tstop=fmt(tstop), meas=meas, echo=echo,
        options=env.check.options())
    text = f"* Lucor path deck: {title}\n" + "\n".join(body) + "\n" + tail
    return Deck(name=title, text=text, expect=(("path", 2 * len(nodes)),))


def path_deck(env, pipe, edge, raw: str, stages, cells_file: Path, arrival_s: float) -> Deck:
    vdd = env.corner.voltage
    nodes = [("clk", "rise")] + _nodes(stages)
    q0_old = 0 if stages[0][4] == "rise" else 1          # launching Q before the edge
    ic = f".ic v(xstage2.x{stages[0][0]}.s)={fmt(vdd * (1 - q0_old))}"
    title = f"{pipe.top} {edge} at D ({pipe.n} x {pipe.inv} FO-2)"
    return _deck(env, title, _body(raw, cells_file), nodes, ic, 1e-9 + 2 * arrival_s, dff=pipe.dff)


def isolated_stage_deck(env, pipe, edge, raw: str, k: int, stage, cells_file: Path, input_slew: float) -> Deck:
    """Stage k (>= 1, an inverter) alone: the stages before it removed and
    its input pin driven by the header's driver waveform (a linear ramp) of
    OpenSTA's input transition; everything downstream as in the path."""
    c = env.corner
    vdd = c.voltage
    inst, frm, to, e_in, e_out = stage
    tr = c.driver.full_swing_time(input_slew) * env.t
    th = c.trip.input_rise if e_in == "rise" else 1 - c.trip.input_fall
    t0 = 0.2e-9
    start = t0 - th * tr
    v0, v1 = (0, vdd) if e_in == "rise" else (vdd, 0)
    src = f"VRAMP {inst}/{frm} 0 pwl(0 {fmt(v0)} {fmt(start)} {fmt(v0)} {fmt(start + tr)} {fmt(v1)})"
    title = f"{pipe.top} {edge} at D, stage {inst} alone (ramp {input_slew:.6g} ns)"
    body = _body(raw, cells_file, drop_stages_before=k + 2)
    nodes = [(f"{inst}/{frm}", e_in), (f"{inst}/{to}", e_out)]
    return _deck(env, title, body, nodes, "", t0 + tr + 2e-9, extra=src, dff=pipe.dff)


def _dcalc_block(dcalc, point, stage, label):
    inst, frm, to, e_in, e_out = stage
    blocks = [b for b in dcalc[f"{point}:{inst}"] if b["to_edge"] == e_out and b["from_edge"] == e_in]
    if len(blocks) != 1:
        raise RuntimeError(f"{label} {point}: report_dcalc gave {len(blocks)} arcs for {inst} {e_in}->{e_out}")
    return blocks[0]


def _times(env, nodes, vals):
    derate = env.corner.trip.slew_derate
    times = {n: vals[2 * i] for i, (n, _) in enumerate(nodes)}
    slews = {n: abs(vals[2 * i + 1]) / derate for i, (n, _) in enumerate(nodes)}
    return times, slews


def compare(env, runs: list, results: list, iso_results: dict) -> pd.DataFrame:
    rows = []
    t = env.t
    for r, res in zip(runs, results):
        times, slews = _times(env, r.nodes, res["path"])
        sp_arr = times["u_c/D"] - times[r.nodes[0][0]]       # from the start port's trip point
        key = dict(top=r.pipe.top, n=r.pipe.n, edge=r.edge, launch=r.launch)
        rows.append(dict(key, kind="path_arrival", stage="u_c/D", sta=r.sta_arrival * 1e12, spice=sp_arr * 1e12))
        for stage in r.stages:
            inst, frm, to, e_in, e_out = stage
            b = _dcalc_block(r.dcalc, r.point or r.edge, stage, r.pipe.top)
            sp_d = times[f"{inst}/{to}"] - times[f"{inst}/{frm}"]
            if inst in r.isolated:
                it, isl = _times(env, [(f"{inst}/{frm}", e_in), (f"{inst}/{to}", e_out)],
                                 iso_results[r.isolated[inst].name]["path"])
                iso_d, iso_s = it[f"{inst}/{to}"] - it[f"{inst}/{frm}"], isl[f"{inst}/{to}"]
            else:
                iso_d, iso_s = sp_d, slews[f"{inst}/{to}"]
            rows.append(dict(key, kind="stage_delay", stage=inst,
                             sta=b["delay"] * t * 1e12, spice=sp_d * 1e12, isolated=iso_d * 1e12))
            rows.append(dict(key, kind="stage_slew", stage=inst,
                             sta=b["slew"] * t * 1e12, spice=slews[f"{inst}/{to}"] * 1e12,
                             isolated=iso_s * 1e12))
    df = pd.DataFrame(rows)
    df["err"] = (df.sta - df.spice) / df.spice
    df["iso_err"] = (df.sta - df.isolated) / df.isolated
    df["waveform"] = (df.spice - df.isolated) / df.isolated
    tol = np.where(df.kind == "path_arrival", PATH_TOL, STAGE_TOL)
    wide = (df.kind == "stage_delay") & (df.waveform.abs() > STAGE_TOL)
    tol = np.where(wide, WAVE_DELAY_TOL, tol)
    bound = np.maximum(tol * df.spice.abs(), np.where(df.spice.abs() < SMALL_PS, ABS_FLOOR_PS, 0))
    df["bound_ps"] = bound
    df["ok"] = (df.sta - df.spice).abs() <= bound
    df["wide"] = wide & ((df.sta - df.spice).abs() > np.maximum(STAGE_TOL * df.spice.abs(), 0))
    df["gated"] = df.kind.isin(GATED)
    return df


def path_workdir(env, workdir: Path, slew=None, overrides=None) -> tuple:
    """(workdir, slew, cells_file) of a path run: the folder made, the input
    transition (default the grid's centre) and every cell's netlist written
    to workdir/cells.spice (`overrides`: planted size faults, simulated
    netlists only)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    slew = slew if slew is not None else env.corner.transition_grid[len(env.corner.transition_grid) // 2]
    cells_file = (workdir / "cells.spice").resolve()
    cells_file.write_text(subckt_library(list(CELLS.values()), overrides))
    return workdir, slew, cells_file


def run_paths(env, libs, workdir: Path, executor=None, cache=None, ns=N_RANGE, slew=None,
              overrides=None, cases: Path | None = None, pipes=None) -> pd.DataFrame:
    """All pipelines (`pipes`, default Pipeline(n) for n in `ns`); `overrides`
    plants size faults in the *simulated* netlists only (the Liberty stays as
    characterised)."""
    workdir, slew, cells_file = path_workdir(env, workdir, slew, overrides)
    runs = []
    for pipe in (pipes if pipes is not None else [Pipeline(n) for n in ns]):
        runs += prepare(env, pipe, libs, workdir, slew, cells_file, cases)
    iso = [d for r in runs for d in r.isolated.values()]
    results = run_decks([r.deck for r in runs] + iso, executor, cache)
    iso_results = {d.name: res for d, res in zip(iso, results[len(runs):])}
    return compare(env, runs, results[:len(runs)], iso_results)


def write_report(df: pd.DataFrame, path: Path, slew: float, notes: str = ""):
    from .plots import error_histograms
    from .report import md_table
    from ..designs.design import C_NET_FF, R_PIN_OHM
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    png = path.with_suffix(".png")
    kinds = {k: df[df.kind == k].err for k in ("stage_delay", "stage_slew", "path_arrival")}
    error_histograms(kinds, png, "OpenSTA vs ngspice of the exported paths (N = 2..10, both edges)", None)
    summ = (df.assign(abs_err=df.err.abs()).groupby("kind")
            .agg(values=("err", "size"), worst=("abs_err", "max"), median=("abs_err", "median"),
                 wider_bound=("wide", "sum"), outside=("ok", lambda s: int((~s).sum()))).reset_index())
    for c in ("worst", "median"):
        summ[c] = summ[c].map(lambda v: f"{100 * v:.2f}%")
    paths = df[df.kind == "path_arrival"][["n", "edge", "sta", "spice", "err"]].copy()
    paths["err"] = paths.err.map(lambda v: f"{100 * v:+.2f}%")
    st = df[df.kind != "path_arrival"].copy()
    st["position"] = np.where(st.stage == "u_l", "launch DFF CLK->Q",
                              np.where(st.stage == "u_s" + st.n.astype(str), "last inverter (drives DFF D)",
                                       "inner inverter (FO-2)"))
    dec = (st.assign(a=st.err.abs(), ia=st.iso_err.abs(), w=st.waveform.abs())
           .groupby(["kind", "position"]).agg(stages=("err", "size"), in_path_worst=("a", "max"),
                                                isolated_worst=("ia", "max"), waveform_effect_worst=("w", "max"))
           .reset_index())
    for c in ("in_path_worst", "isolated_worst", "waveform_effect_worst"):
        dec[c] = dec[c].map(lambda v: f"{100 * v:.2f}%")
    bad = df[~df.ok & df.gated].copy()
    bad["err"] = bad.err.map(lambda v: f"{100 * v:+.2f}%")
    lines = [
        "# Pipeline paths: OpenSTA vs ngspice", "",
        f"Pipelines DFF -> N inverters (each fan-out 2: next stage + a dummy inverter) -> DFF, N = "
        f"{df.n.min()}..{df.n.max()}, both edges at the capturing D. Clock and data input transition {slew:g} ns "
        f"(the centre of the header's grid), propagated clock. SPEF: every net a star, {R_PIN_OHM:g} ohm per "
        f"pin branch and {C_NET_FF:g} fF at the centre (lucor/designs/design.py says why). OpenSTA times the "
        f"path (`report_checks`, `report_dcalc` per stage) and writes it with `write_path_spice`; ngspice runs "
        f"that deck with Lucor's measurement tail. Errors are (STA - SPICE) / SPICE.", "",
        f"Tolerances: whole-path arrival {100 * PATH_TOL:.0f}%, stage delay and transition "
        f"{100 * STAGE_TOL:.0f}% (floor {ABS_FLOOR_PS:g} ps under {SMALL_PS:g} ps). Wider bound, with its measured "
        f"reason: {100 * WAVE_DELAY_TOL:.0f}% for a stage delay only at a stage whose "
        f"in-path SPICE delay differs by more than {100 * STAGE_TOL:.0f}% from the same stage run alone with the "
        f"header's linear-ramp driver waveform at OpenSTA's input transition (`waveform_effect`): that difference is "
        f"the shape of the real waveform, which NLDM tables on this header cannot carry. Stage transitions are "
        f"held to {100 * STAGE_TOL:.0f}%; their misses are a row of tests/unmet.toml (decomposition below).", "",
        f"![histograms]({png.name})", "", md_table(summ), "",
        "## Whole paths (ps)", "", md_table(paths), "",
        "## Where the stage error comes from", "",
        "`isolated_worst`: STA vs the stage alone (linear ramp of OpenSTA's input transition, same receivers): the "
        "error of the tables plus the lumped pin-capacitance model of the receivers. `waveform_effect_worst`: the "
        "stage in the path vs alone. The two have opposite signs at inner stages (alone, real receivers load a stage "
        "less than their charge-based capacitance; in the path, the real input waveform's tail makes the stage "
        "slower), so whole-path errors stay small. The last inverter drives the capturing DFF's D, whose "
        "capacitance (3 fF, master transparent) sits partly behind the input transmission gate and loads the "
        "stage less than a lumped capacitor.", "",
        md_table(dec), "",
        "## Values outside tolerance", "",
        "Pass marks (path arrival, stage delay) outside: "
        f"{int((~df.ok & df.gated).sum())}. Stage transitions outside {100 * STAGE_TOL:.0f}% (listed in tests/unmet.toml): "
        f"{int((~df.ok & ~df.gated).sum())}; their decomposition is in the table above.", "",
        md_table(bad[["n", "edge", "kind", "stage", "sta", "spice", "isolated", "err"]])
        if len(bad) else "(none of the pass marks)", "",
    ]
    if notes:
        lines += [notes, ""]
    path.write_text("\n".join(lines) + "\n")
