"""Pin capacitance against a real driver.

What load does an input pin put on its driver, state by state?  Each case
(a receiver's input pin with its side inputs held in one state: its output
switching with the pin or held) is measured two ways at tt:
  * the receiver alone (combinational.charge_deck: the characterisation's
    numerics, ramp of the grid's centre transition, output at the cell's
    centre load): its input charge up to the ramp's delay-threshold crossing
    over the voltage moved by then (c_th), between the slew-threshold
    crossings (c_slew), and over the whole edge / VDD (c_whole: the
    definition the library's pin capacitance and ranges use);
  * a real driver (DRIVER, input ramp of the centre transition, the check
    settings, own template pincap_check.sp) into the receiver's pin and into
    lumped capacitors (LUMPED_FF): the capacitor with the driver's same 50 %
    delay (c_eq) and the same 20-80 % transition (c_eq_slew), interpolated.
`make pincap` -> reports/pincap.md."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from ..cells.table import CELLS, when_string
from ..characterise.combinational import PinCharge, charge_deck, charge_states, reduce_charge
from ..characterise.common import fmt
from ..sim.runner import Deck, render_template, run_decks
from .paths import PATH_STEP_S, _measure

DRIVER = "lucor_inv_1"
# receivers (cell, pin): every side-input state of each.  CI_CASES: the
# inverter and the pins whose held and switching loads differ most (NAND2 A,
# NOR2 A); STUDY_PINS (make pincap): every input of the x1 gates the
# real-logic designs map onto.
CI_PINS = (("lucor_inv_1", "A"), ("lucor_nand2_1", "A"), ("lucor_nor2_1", "A"))
STUDY_PINS = (("lucor_inv_1", "A"), ("lucor_nand2_1", "A"), ("lucor_nand2_1", "B"), ("lucor_nor2_1", "A"),
              ("lucor_nor2_1", "B"), ("lucor_aoi21_1", "A1"), ("lucor_aoi21_1", "A2"), ("lucor_aoi21_1", "B1"),
              ("lucor_mux2_1", "A0"), ("lucor_mux2_1", "S"))
# spans every case's load (measured 1.2 .. 3.0 fF: NOR2 A held rising to MUX2 S switching)
LUMPED_FF = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5)
T0_S = 0.2e-9          # the driver's input ramp starts here
TSTOP_S = 1.2e-9       # the slowest net (8 receivers) settles by ~0.6 ns
# Numerics: the check settings at the paths' step (paths.PATH_STEP_S) for the
# driver decks, the characterisation's for the charge decks.  Refinement
# study on the 58 cases (measured at tt, worst relative movement of c_eq /
# c_th / c_whole / c_eq_slew): step/4 0.039 / 0.111 / 0.084 / 0.078 %;
# the other method 0.026 / 0.132 / 0.077 / 0.084 %; reltol/10 0.016 / 0.001 /
# 0.001 / 0.081 %; gmin 1e-18 and 0, gmin stepping off, abstol and vntol / 10
# at most 0.001 % -- every one within the 0.2 % timing budget.
TOL = 0.05             # c_th vs c_eq: the charge to the delay threshold is the delay's load


@dataclass(frozen=True)
class Case:
    cell: str
    pin: str
    state: tuple
    edge: str            # the net's (the receiver pin's) edge


def _receiver(k: int, cell: str, pin: str, state: tuple, rcv_load: float, vdd: float) -> list:
    """Netlist lines of receiver k on the net (through probe VPROBE<k>), its
    side inputs at `state`, its output loaded by `rcv_load` (F)."""
    c = CELLS[cell]
    ports = {pin: f"rcv{k}", c.outputs[0]: f"rcv{k}_out", "VPWR": "VPWR", "VGND": "VGND"}
    conns = " ".join(ports.get(p, f"side{k}_{p}") for p in c.ports)
    return [f"VPROBE{k} net rcv{k} 0", f"XRCV{k} {conns} {c.name}",
            *(f"VSIDE{k}_{p} side{k}_{p} 0 {fmt(vdd * v)}" for p, v in state), f"CRCV{k} rcv{k}_out 0 {fmt(rcv_load)}"]


def _deck(env, cells_file: Path, edge: str, case: Case | None = None, cload: float = 0.0,
          rcv_load: float = 0.0, held: tuple = (), n_held: int = 0) -> Deck:
    """The driver into one lumped capacitor `cload` (F), or into `case`'s
    receiver, its output loaded by `rcv_load` (F), and `n_held` more of the
    same pin with the side inputs at `held`."""
    c = env.corner
    vdd = c.voltage
    tr = c.driver.full_swing_time(c.transition_grid[len(c.transition_grid) // 2]) * env.t
    v0, v1 = (vdd, 0) if edge == "rise" else (0, vdd)        # the driver inverts
    ramp = f"VRAMP in 0 pwl(0 {fmt(v0)} {fmt(T0_S)} {fmt(v0)} {fmt(T0_S + tr)} {fmt(v1)})"
    if case is None:
        load, title = f"CNET net 0 {fmt(cload)}", f"{DRIVER} into {cload * 1e15:.3g} fF, net {edge}"
    else:
        lines = _receiver(0, case.cell, case.pin, case.state, rcv_load, vdd)
        for k in range(1, n_held + 1):
            lines += _receiver(k, case.cell, case.pin, held, rcv_load, vdd)
        load = "\n".join(lines)
        title = f"{DRIVER} into {case.cell} {case.pin} when {when_string(dict(case.state)) or '-'}, net {edge}"
        if n_held:
            title += f", and {n_held} more when {when_string(dict(held))}"
    meas, echo = _measure(env, [("in", "fall" if edge == "rise" else "rise"), ("net", edge)])
    text = render_template("pincap_check.sp", title=title, models=env.models, cells=str(cells_file),
                           temp=fmt(env.corner.temperature),
                           options=env.check.options(), vdd=fmt(vdd), ramp=ramp, driver=f"XDRV in net VPWR VGND {DRIVER}",
                           load=load, tstep=fmt(PATH_STEP_S * env.check.step_scale), tstop=fmt(TSTOP_S), meas=meas,
                           echo=echo)
    return Deck(name=title, text=text, expect=(("path", 4),))


def run_pincap_check(env, data: dict, work: Path, executor=None, cache=None, pins=CI_PINS) -> pd.DataFrame:
    """One row per (pin, side state, edge) of `pins` (every state of each):
    the driver's equivalents c_eq (delay) and c_eq_slew (transition), the
    receiver's charges c_th, c_slew and c_whole, capacitance units, and
    their relative errors.  `data`: CellData of the receivers (their load
    grids: the charge decks' and the receiver's output load is the centre)."""
    from ..cells.table import subckt_library
    work.mkdir(parents=True, exist_ok=True)
    cells_file = (work / "pincap_cells.spice").resolve()
    cells_file.write_text(subckt_library([CELLS[DRIVER]] + [CELLS[c] for c in sorted({c for c, _ in pins})]))
    corner = env.corner
    slew = corner.transition_grid[len(corner.transition_grid) // 2]
    edges = ("rise", "fall")
    lumped = {(e, cf): _deck(env, cells_file, e, cload=cf * 1e-15) for e in edges for cf in LUMPED_FF}
    rcv, alone = {}, {}
    for cell, pin in pins:
        d = data[cell]
        load = d.loads[len(d.loads) // 2]
        for p, state, sw in charge_states(CELLS[cell]):
            if p != pin:
                continue
            alone[(cell, pin, state)] = (sw, charge_deck(env, CELLS[cell], pin, state, slew, load))
            for e in edges:
                k = Case(cell, pin, state, e)
                rcv[k] = _deck(env, cells_file, e, k, rcv_load=load * env.c)
    decks = list(lumped.values()) + list(rcv.values()) + [dk for _, dk in alone.values()]
    res = dict(zip([dk.name for dk in decks], run_decks(decks, executor, cache)))
    charges = {key: reduce_charge(env, CELLS[key[0]], key[1], key[2], sw, res[dk.name], dk.name)
               for key, (sw, dk) in alone.items()}

    def measured(deck, which):          # the net's 50 % delay from the driver's input, or its 20-80 time
        t_in, _, t_net, s_net = res[deck.name]["path"]
        return t_net - t_in if which == "delay" else s_net

    def equivalent(k, deck, which):
        x = np.array(LUMPED_FF) * 1e-15 / env.c
        y = np.array([measured(lumped[(k.edge, cf)], which) for cf in LUMPED_FF])
        if not (np.diff(y) > 0).all():
            raise RuntimeError(f"{DRIVER}: {which} not increasing with the lumped load ({k.edge}): {y}")
        v = measured(deck, which)
        if not y[0] <= v <= y[-1]:
            raise RuntimeError(f"{deck.name}: {which} {v:.4g} s outside the lumped sweep {y[0]:.4g}..{y[-1]:.4g} s")
        return float(np.interp(v, y, x))
    rows = []
    for k, deck in rcv.items():
        c_eq, c_eq_slew = equivalent(k, deck, "delay"), equivalent(k, deck, "slew")
        ch: PinCharge = charges[(k.cell, k.pin, k.state)]
        i = 0 if k.edge == "rise" else 1
        c_th, c_sw, c_whole = ch.capacitance(env)[i], ch.slew_window(env)[i], ch.whole_edge(env)[i]
        rows.append(dict(cell=k.cell, pin=k.pin, when=ch.when, state="switching" if ch.switching else "held",
                         edge=k.edge, c_eq=c_eq, c_th=c_th, c_whole=c_whole, c_eq_slew=c_eq_slew, c_slew=c_sw,
                         err_th=(c_th - c_eq) / c_eq, err_whole=(c_whole - c_eq) / c_eq,
                         err_slew=(c_sw - c_eq_slew) / c_eq_slew, err_whole_slew=(c_whole - c_eq_slew) / c_eq_slew))
    return pd.DataFrame(rows)


def summary(df: pd.DataFrame) -> pd.DataFrame:
    """Worst and median |error| of each measure against the driver's
    equivalent, by the receiver's state (switching / held)."""
    rows = []
    for meas, err, eq in (("c_th (to the delay threshold)", "err_th", "delay"),
                          ("c_whole (whole edge)", "err_whole", "delay"),
                          ("c_slew (between the slew thresholds)", "err_slew", "transition"),
                          ("c_whole (whole edge)", "err_whole_slew", "transition")):
        for state, g in df.groupby("state"):
            e = g[err]
            rows.append(dict(measure=meas, against=eq, state=state, cases=len(g), worst=e.iloc[e.abs().argmax()],
                             median_abs=e.abs().median()))
    return pd.DataFrame(rows)


def write_report(df: pd.DataFrame, fan: pd.DataFrame, path: Path, sim_time: float) -> None:
    def pct(v):
        return f"{100 * v:+.2f}%"
    lines = ["# Pin capacitance against a real driver", "",
             "Generated by `make pincap` (lucor/correlate/pincap.py). Each receiver input in each state of its side "
             "inputs (output switching with the pin, or held), both edges, at tt. The receiver alone "
             "(characterisation numerics, ramp of the grid's centre transition, output at the cell's centre load): "
             "its input charge up to the ramp's delay-threshold crossing over the voltage moved by then (`c_th`), "
             "between the slew-threshold crossings over the voltage between them (`c_slew`), and over the whole "
             f"edge / VDD (`c_whole`, the definition of the library's pin capacitance and ranges). A real driver "
             f"({DRIVER}, input ramp of the centre transition, check settings) into the receiver's pin and into "
             f"lumped capacitors ({', '.join(f'{c:g}' for c in LUMPED_FF)} fF): the capacitor with the driver's same "
             "50 % delay (`c_eq`) and the same 20-80 % transition (`c_eq_slew`). Errors are (measure - equivalent) "
             "/ equivalent.", "", f"ngspice: {len(df)} cases, analysis time {sim_time:.0f} s.", "",
             "| measure | against the driver's | state | cases | worst | median abs |", "|---|---|---|---|---|---|"]
    for r in summary(df).itertuples():
        lines.append(f"| {r.measure} | {r.against} | {r.state} | {r.cases} | {pct(r.worst)} | {100 * r.median_abs:.2f}% |")
    lines += ["", "## Every case (fF)", "",
              "| cell | pin | when | state | edge | c_eq | c_th | c_whole | c_eq_slew | c_slew | c_th err | c_whole err "
              "| c_slew err | c_whole err (transition) |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in df.itertuples():
        f = [f"{1e3 * v:.3f}" for v in (r.c_eq, r.c_th, r.c_whole, r.c_eq_slew, r.c_slew)]
        lines.append(f"| {r.cell} | {r.pin} | {r.when or '-'} | {r.state} | {r.edge} | {' | '.join(f)} | "
                     f"{pct(r.err_th)} | {pct(r.err_whole)} | {pct(r.err_slew)} | {pct(r.err_whole_slew)} |")
    lines += ["", "## The min analysis on a net", "",
              f"{DRIVER} into one receiver on the path (its output switching) and `held` more of the same pin whose side "
              "inputs hold their outputs, against the same driver into (held + 1) x a capacitance-range low end: the "
              "library's (the smallest charge up to the delay threshold over the states) and the smallest whole-edge "
              "charge (Lucor's earlier low end), and the smallest delay load over the switching states only (the path's "
              "own receiver's). Errors are the driver's delay, (lumped - real) / real: positive is "
              "STA's min-analysis delay later than the net's (optimistic for hold).", "",
              "| cell | pin | edge | held | real delay ps | library low end (delay threshold) | whole-edge low end | "
              "switching states' low end |", "|---|---|---|---|---|---|---|---|"]
    for r in fan.itertuples():
        lines.append(f"| {r.cell} | {r.pin} | {r.edge} | {r.held} | {r.delay_ps:.2f} | {pct(r.err_th)} | "
                     f"{pct(r.err_whole)} | {pct(r.err_switching)} |")
    path.write_text("\n".join(lines) + "\n")


# The min analysis on a net: one receiver on the path (switching) and n_held
# more of the same pin whose side inputs hold their outputs (the pins whose
# held and switching loads differ most); STA's lumped load is (n + 1) x the
# pin's capacitance-range low end.
FANOUT = (("lucor_nand2_1", "A", (("B", 1),), (("B", 0),)), ("lucor_nor2_1", "A", (("B", 0),), (("B", 1),)))
FANOUT_HELD = (0, 1, 3, 7)


def run_fanout_check(env, data: dict, work: Path, executor=None, cache=None, cases=FANOUT,
                     counts=FANOUT_HELD) -> pd.DataFrame:
    """One row per (pin, edge, held receivers): the driver's delay into the
    real receivers and into (n + 1) x each low end -- the library's range
    low end (`err_th`: the smallest delay load, CellData.delay_load), the
    smallest whole-edge charge over the states (`err_whole`: the low end
    Lucor wrote before) and the smallest delay load over the switching states
    (`err_switching`: the path's own receiver's) -- as errors (positive: STA's min-analysis delay
    later than the net's, optimistic for hold)."""
    from ..cells.table import subckt_library
    work.mkdir(parents=True, exist_ok=True)
    cells_file = (work / "pincap_cells.spice").resolve()
    cells_file.write_text(subckt_library([CELLS[DRIVER]] + [CELLS[c] for c in sorted({c[0] for c in cases})]))
    plan, decks = [], {}
    for cell, pin, on, held in cases:
        d = data[cell]
        load = d.loads[len(d.loads) // 2]
        for i, edge in enumerate(("rise", "fall")):
            lows = {"th": d.delay_load[pin][i],
                    "whole": min(v[1 + i] for k, v in d.pin_cap.items() if k == pin or k.startswith(f"{pin}@")),
                    "switching": min(c.capacitance(env)[i] for c in d.charges if c.pin == pin and c.switching)}
            for n in counts:
                real = _deck(env, cells_file, edge, Case(cell, pin, on, edge), rcv_load=load * env.c, held=held,
                             n_held=n)
                lumped = {k: _deck(env, cells_file, edge, cload=(n + 1) * c * env.c) for k, c in lows.items()}
                decks.update({real.name: real, **{dk.name: dk for dk in lumped.values()}})
                plan.append((cell, pin, edge, n, real.name, {k: dk.name for k, dk in lumped.items()}))
    res = dict(zip(decks, run_decks(list(decks.values()), executor, cache)))

    def delay(name):
        t_in, _, t_net, _ = res[name]["path"]
        return t_net - t_in
    rows = []
    for cell, pin, edge, n, real, lumped in plan:
        d_real = delay(real)
        rows.append(dict(cell=cell, pin=pin, edge=edge, held=n, delay_ps=d_real * 1e12,
                         err_th=delay(lumped["th"]) / d_real - 1, err_whole=delay(lumped["whole"]) / d_real - 1,
                         err_switching=delay(lumped["switching"]) / d_real - 1))
    return pd.DataFrame(rows)
