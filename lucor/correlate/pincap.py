"""Pin capacitance against a real driver (issue 19).

Lucor's pin capacitance of a combinational input is the input charge up to
the time its ramp crosses the delay threshold over the voltage it has moved
by then (lucor/characterise/combinational.py PinCharge.capacitance): the
lumped capacitor that gives the pin's driver the same delay.  This check
measures that claim with the check family's settings: a library cell
(DRIVER, input ramp of the grid's centre transition) drives the receiver's
pin, side inputs held in one state, output loaded by its centre load; the
same driver drives lumped capacitors (LUMPED_FF); the capacitor with the
same 50 % delay (interpolated) is compared with the Liberty's per-state
value and with the whole-edge charge / VDD (the definition it replaced)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from ..cells.table import CELLS, when_string
from ..characterise.common import fmt
from ..sim.runner import Deck, render_template, run_decks
from .paths import PATH_STEP_S, _measure

DRIVER = "lucor_inv_1"
# receivers (cell, pin, side state): the pins whose held and switching loads
# differ most (NAND2 A, NOR2 A) in both states, and an inverter
CASES = (("lucor_inv_1", "A", ()),
         ("lucor_nand2_1", "A", (("B", 0),)), ("lucor_nand2_1", "A", (("B", 1),)),
         ("lucor_nor2_1", "A", (("B", 0),)), ("lucor_nor2_1", "A", (("B", 1),)))
LUMPED_FF = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0)     # spans every case's load (measured 1.2..2.0 fF)
T0_S = 0.2e-9          # the driver's input ramp starts here
TSTOP_S = 1.2e-9
TOL = 0.05             # Liberty value vs the lumped equivalent


@dataclass(frozen=True)
class Case:
    cell: str
    pin: str
    state: tuple
    edge: str            # the net's (the receiver pin's) edge


def _deck(env, cells_file: Path, edge: str, case: Case | None = None, cload: float = 0.0,
          rcv_load: float = 0.0) -> Deck:
    """The driver into one lumped capacitor `cload` (F), or into `case`'s
    receiver, its output loaded by `rcv_load` (F)."""
    c = env.corner
    vdd = c.voltage
    tr = c.driver.full_swing_time(c.transition_grid[len(c.transition_grid) // 2]) * env.t
    v0, v1 = (vdd, 0) if edge == "rise" else (0, vdd)        # the driver inverts
    ramp = f"VRAMP in 0 pwl(0 {fmt(v0)} {fmt(T0_S)} {fmt(v0)} {fmt(T0_S + tr)} {fmt(v1)})"
    if case is None:
        load, title = f"CNET net 0 {fmt(cload)}", f"{DRIVER} into {cload * 1e15:.3g} fF, net {edge}"
    else:
        cell = CELLS[case.cell]
        ports = {case.pin: "rcv", cell.outputs[0]: "rcv_out", "VPWR": "VPWR", "VGND": "VGND"}
        conns = " ".join(ports.get(p, f"side_{p}") for p in cell.ports)
        load = "\n".join(["VPROBE net rcv 0", f"XRCV {conns} {cell.name}",
                          *(f"VSIDE_{p} side_{p} 0 {fmt(vdd * v)}" for p, v in case.state),
                          f"CRCV rcv_out 0 {fmt(rcv_load)}"])
        title = f"{DRIVER} into {case.cell} {case.pin} when {when_string(dict(case.state)) or '-'}, net {edge}"
    meas, echo = _measure(env, [("in", "fall" if edge == "rise" else "rise"), ("net", edge)])
    text = render_template("pincap_check.sp", title=title, models=env.models, cells=str(cells_file),
                           options=env.check.options(), vdd=fmt(vdd), ramp=ramp, driver=f"XDRV in net VPWR VGND {DRIVER}",
                           load=load, tstep=fmt(PATH_STEP_S * env.check.step_scale), tstop=fmt(TSTOP_S), meas=meas,
                           echo=echo)
    return Deck(name=title, text=text, expect=(("path", 4),))


def _charge(d, case: Case):
    """The receiver's PinCharge of `case` (its characterised state)."""
    when = when_string(dict(case.state))
    (ch,) = [c for c in d.charges if c.pin == case.pin and c.when == when]
    return ch


def run_pincap_check(env, data: dict, work: Path, executor=None, cache=None, cases=CASES) -> pd.DataFrame:
    """One row per (case, edge): the lumped capacitor with the driver's same
    delay (c_eq), the Liberty's value of that state (c_th) and the whole
    edge's charge / VDD (c_whole), capacitance units, and their errors."""
    from ..cells.table import subckt_library
    work.mkdir(parents=True, exist_ok=True)
    cells_file = work / "pincap_cells.spice"
    cells_file.write_text(subckt_library([CELLS[DRIVER]] + [CELLS[c] for c in sorted({k[0] for k in cases})]))
    edges = ("rise", "fall")
    lumped = {(e, cf): _deck(env, cells_file, e, cload=cf * 1e-15) for e in edges for cf in LUMPED_FF}
    rcv = {}
    for cell, pin, state in cases:
        d = data[cell]
        for e in edges:
            k = Case(cell, pin, state, e)
            rcv[k] = _deck(env, cells_file, e, k, rcv_load=d.loads[len(d.loads) // 2] * env.c)
    decks = list(lumped.values()) + list(rcv.values())
    res = dict(zip([dk.name for dk in decks], run_decks(decks, executor, cache)))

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
        ch = _charge(data[k.cell], k)
        i = 0 if k.edge == "rise" else 1
        c_th, c_sw, c_whole = ch.capacitance(env)[i], ch.slew_window(env)[i], ch.whole_edge(env)[i]
        rows.append(dict(cell=k.cell, pin=k.pin, when=ch.when, state="switching" if ch.switching else "held",
                         edge=k.edge, c_eq=c_eq, c_th=c_th, c_whole=c_whole, c_eq_slew=c_eq_slew, c_slew=c_sw,
                         err_th=(c_th - c_eq) / c_eq, err_whole=(c_whole - c_eq) / c_eq,
                         err_slew=(c_sw - c_eq_slew) / c_eq_slew, err_whole_slew=(c_whole - c_eq_slew) / c_eq_slew))
    return pd.DataFrame(rows)
